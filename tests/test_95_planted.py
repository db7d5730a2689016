"""The deliberate test bugs (tests/damage/, applied by tests/planted.py), as files:
- each is one file of a known kind (src_*.diff, gds_*.py, net_*.py) whose first line says it
  is a deliberate test bug and whose comments then say what it breaks ("Breaks:");
- a src patch touches src/ only, applies to a copy without fuzz and builds into a generator
  of its own (once a session: the tests that plant them have built most by then);
- every fault file is planted by some test (named in a tests/test_*.py file), and has a row in
  README.md's table ("Deliberate test bugs": the copy it patches, the cells, the check that
  fails it)."""
import re

import pytest

import planted

KINDS = {"src_": ".diff", "gds_": ".py", "net_": ".py"}
FILES = sorted(p.name for p in planted.FAULTS.iterdir() if p.is_file())
PATCHES = [f for f in FILES if f.startswith("src_")]


def test_fault_files_present():
    assert PATCHES and any(f.startswith("gds_") for f in FILES) and any(f.startswith("net_") for f in FILES), FILES


@pytest.mark.parametrize("name", FILES)
def test_fault_file_kind_and_header(name):
    kind = next((k for k in KINDS if name.startswith(k)), None)
    assert kind and name.endswith(KINDS[kind]), f"{name}: not one of {KINDS}"
    lines = (planted.FAULTS / name).read_text().splitlines()
    assert planted.HEADER in lines[0], f"{name}: first line {lines[0]!r}"
    assert any(line.lstrip("# ").startswith("Breaks:") for line in lines[1:12]), f"{name}: no 'Breaks:' line"


@pytest.mark.parametrize("name", FILES)
def test_fault_file_is_planted_by_a_test(name):
    stem = name.rsplit(".", 1)[0]
    users = [p.name for p in sorted(planted.FAULTS.parent.glob("test_*.py"))
             if p.name != "test_95_planted.py" and (f'"{name}"' in p.read_text() or f'"{stem}"' in p.read_text())]
    assert users, f"no test plants {name}"


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_touches_src_only(patch):
    text = (planted.FAULTS / patch).read_text()
    targets = re.findall(r"^\+\+\+ (\S+)", text, re.M)
    assert targets and all(t.startswith("b/src/") for t in targets), targets
    assert re.findall(r"^--- (\S+)", text, re.M) == [t.replace("b/", "a/", 1) for t in targets]


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_builds(patch):
    binary = planted.patched_generator(patch)
    assert binary.is_file() and binary.stat().st_size > 0


def test_shared_tree_is_the_source_again_after_every_patch():
    """Every patch is reversed after its build in the tree the patched builds share: its src/
    and CMakeLists.txt are the repository's, file for file (a patch left in would be built
    into every later patched generator)."""
    for patch in PATCHES:
        planted.patched_generator(patch)
    tree = planted.shared_tree()
    repo = planted.FAULTS.parents[1]
    want = {p.relative_to(repo): p.read_bytes() for p in [repo / "CMakeLists.txt",
                                                          *(repo / "src").rglob("*")] if p.is_file()}
    got = {p.relative_to(tree): p.read_bytes() for p in [tree / "CMakeLists.txt",
                                                         *(tree / "src").rglob("*")] if p.is_file()}
    assert sorted(got) == sorted(want)
    assert [f for f in want if got[f] != want[f]] == []


@pytest.mark.parametrize("name", FILES)
def test_fault_file_in_readme_table(name):
    """README.md's table names each fault with the copy it patches and the check that fails it."""
    readme = (planted.FAULTS.parents[1] / "README.md").read_text()
    assert re.search(rf"^\| `{re.escape(name)}`", readme, re.M), f"README.md's table has no row for {name}"


def test_missing_fault_file_fails():
    with pytest.raises(pytest.fail.Exception, match="no fault file"):
        planted.fault("src_absent.diff")


def test_garbled_patch_fails(tmp_path):
    """A patch whose context no longer matches the source (one context line changed) is
    refused, not applied nearby: the build never starts."""
    text = (planted.FAULTS / PATCHES[0]).read_text().splitlines(keepends=True)
    k = next(i for i, line in enumerate(text) if line.startswith(" ") and line.strip()
             and i > 0 and text[i - 1].startswith("@@"))
    text[k] = " // garbled\n"
    bad = tmp_path / "src_garbled.diff"
    bad.write_text("".join(text))
    with pytest.raises(pytest.fail.Exception, match="does not apply"):
        planted.build_patched(bad)
