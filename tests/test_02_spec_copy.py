"""spec/signoff.toml is a copy of the shared spec (flow.spec.drift), so every check that
"compares with the spec" compares with the spec and not with an edited copy:
- the project's copy is the shared file, value for value and byte for byte;
- the shared case c-spec-drift (the late derates 1.05 -> 1.03) fails, naming both keys
  and both values, through drift() and through `python -m flow.spec --drift`;
- make_views refuses to start from a drifted copy (no view is made from it).
Twins, each a copy of the shared spec edited in one place: one value per section and in one
[[corner]] changed (1.05 -> 1.0501, the least change a key can take), its type alone
changed (1.2 -> 1.2 as a string), a key removed, a key added, a corner renamed, a comment
edited (values equal, text not): each fails, naming that key. A copy made by cp passes.
Cannot-run cases: the shared spec missing, or either file garbled, is a SpecError (exit 1),
never a pass.
"""
import re
import shutil
import subprocess
import sys

import pytest

from flow import make_views, spec
from flow.kit import REPO, SHARED

SOURCE = SHARED / "spec/signoff.toml"
CASE = SHARED / "cases/c-spec-drift/signoff_derate_1p03.toml"


def edited(tmp_path, old: str, new: str, count: int = 1):
    """A copy of the shared spec with the regex `old` replaced by `new` (once)."""
    text = SOURCE.read_text()
    out, n = re.subn(old, new, text, count=count, flags=re.M)
    assert n == count, old
    path = tmp_path / "signoff.toml"
    path.write_text(out)
    return path


def test_project_copy_is_the_shared_spec():
    assert SOURCE.is_file(), f"{SOURCE} missing"
    assert spec.SOURCE == SOURCE and spec.SPEC == REPO / "spec/signoff.toml"
    assert spec.drift() == []
    assert spec.SPEC.read_bytes() == SOURCE.read_bytes()


def test_shared_case_derate_drift_fails(tmp_path):
    assert CASE.is_file(), f"{CASE} missing"
    lines = spec.drift(CASE, SOURCE)
    assert [ln.split(":")[0] for ln in lines] == ["derate.cell_late", "derate.net_late"], lines
    assert all("1.05 in" in ln and "1.03 in" in ln for ln in lines), lines
    p = subprocess.run([sys.executable, "-m", "flow.spec", "--drift", str(CASE)], cwd=REPO,
                       capture_output=True, text=True)
    assert p.returncode == 1, p.stdout + p.stderr
    assert "DRIFT derate.cell_late: 1.05" in p.stderr and "DRIFT derate.net_late" in p.stderr


def test_make_views_refuses_a_drifted_copy(tmp_path, monkeypatch, capsys):
    """make_views with the case as the project's copy stops before any cell (it is given
    a cell that does not exist: had it gone on, that would have been the error)."""
    copy = tmp_path / "signoff.toml"
    shutil.copy(CASE, copy)
    monkeypatch.setattr(spec, "SPEC", copy)
    assert make_views.main(["--cells", "nocell"]) == 1
    err = capsys.readouterr().err
    assert "spec drift: derate.cell_late: 1.05" in err and "nocell" not in err, err


def test_drift_cli_passes_a_true_copy(tmp_path):
    copy = tmp_path / "signoff.toml"
    shutil.copy(SOURCE, copy)
    assert spec.drift(copy, SOURCE) == []
    p = subprocess.run([sys.executable, "-m", "flow.spec", "--drift", str(copy), str(SOURCE)],
                       cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 0 and "is a copy of" in p.stdout, p.stdout + p.stderr


TWINS = [
    # (id, regex on the shared text, replacement, the key drift must name)
    ("supply", r"^vddh_max\s*=.*$", "vddh_max = 3.6001", "supply.vddh_max"),
    ("soa", r"^hv_max_v\s*=.*$", "hv_max_v = 3.9601", "soa.hv_max_v"),
    ("derate", r"^cell_late\s*=.*$", "cell_late = 1.0501", "derate.cell_late"),
    ("corner", r'(name\s*=\s*"slow"[^\[]*?)^temperature\s*=.*$', r"\1temperature = 125.01",
     "corner[slow].temperature"),
    ("type", r"^vdd_nom\s*=.*$", 'vdd_nom  = "1.20"', "supply.vdd_nom"),
    ("removed", r"^vdd_min\s*=.*\n", "", "supply.vdd_min"),
    ("added", r"^(vdd_min\s*=.*)$", r"\1\nvdd_abs = 1.5", "supply.vdd_abs"),
    ("renamed", r'^name\s*=\s*"fast"', 'name        = "fast2"', "corner[fast2].vdd"),
]


@pytest.mark.parametrize("old,new,key", [t[1:] for t in TWINS], ids=[t[0] for t in TWINS])
def test_one_edit_fails_naming_its_key(tmp_path, old, new, key):
    lines = spec.drift(edited(tmp_path, old, new), SOURCE)
    assert any(ln.startswith(f"{key}: ") for ln in lines), lines
    # both sides of a changed value are named; one key changed is one line (a renamed
    # corner is every key of it, on both sides)
    if TWINS[[t[3] for t in TWINS].index(key)][0] not in ("renamed",):
        assert len(lines) == 1, lines


def test_comment_edit_fails(tmp_path):
    copy = edited(tmp_path, r"^# boundary-slice sign-off spec", "# boundary-slice sign-off spec!")
    lines = spec.drift(copy, SOURCE)
    assert len(lines) == 1 and "not its text" in lines[0], lines


def test_missing_or_garbled_files_cannot_pass(tmp_path):
    with pytest.raises(spec.SpecError, match="no sign-off spec"):
        spec.drift(spec.SPEC, tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(SOURCE.read_text().replace("[derate]", "[derate", 1))
    for copy, source in ((garbled, SOURCE), (spec.SPEC, garbled)):
        with pytest.raises(spec.SpecError):
            spec.drift(copy, source)
    p = subprocess.run([sys.executable, "-m", "flow.spec", "--drift", str(spec.SPEC),
                        str(tmp_path / "absent.toml")], cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 1 and "FAIL" in p.stderr, p.stdout + p.stderr
