"""UNMET.md, the one list of what is not met, and the tests held to it (tests/unmet.py):
- every table row has a key of a known kind, once; the title line is there;
- every xfail in tests/*.py is strict and names its `miss-` row through miss(); nothing is
  skipped (no skip, skipif or importorskip); every `miss-` row is named by a test;
- no `cell-` or `drive-` row names a cell the registry holds (a row leaves in the commit
  that builds it).
Twins: made-up rows and test sources, each wrong in one way, must each be reported."""
import pytest

from flow import cells
from unmet import UNMET, UnmetError, miss, rows, xfail_problems

TESTS = UNMET.parent / "tests"


def test_unmet_reads_as_rows():
    table = rows()
    assert table, "UNMET.md holds no row"
    assert all(line.startswith(f"| `{key}` |") for key, (_, line) in table.items())


def test_every_xfail_is_strict_and_names_its_row():
    sources = {p.name: p.read_text() for p in sorted(TESTS.glob("*.py"))}
    assert "test_20_signoff_cell.py" in sources
    assert xfail_problems(sources, rows()) == []


def test_pytest_makes_xfail_strict():
    """The ini file makes any xfail strict too, so an unexpected pass fails the run."""
    text = (UNMET.parent / "pytest.ini").read_text()
    assert "xfail_strict = true" in text, text


def test_no_row_for_a_registry_cell():
    built = set(cells.names())
    stale = [key for key in rows() if key.split("-", 1)[0] in ("cell", "drive") and key.split("-", 1)[1] in built]
    assert not stale, f"rows for cells the registry holds: {stale}"


# ---- twins -------------------------------------------------------------------------------

GOOD_ROWS = """# What is not met

| key | what |
|---|---|
| `miss-one` | a miss |
| `cell-ls_zz_x1` | a cell |
"""


def _table(tmp_path, text):
    path = tmp_path / "UNMET.md"
    path.write_text(text)
    return rows(path)


def test_rows_twin_good(tmp_path):
    assert list(_table(tmp_path, GOOD_ROWS)) == ["miss-one", "cell-ls_zz_x1"]


@pytest.mark.parametrize("text, number", [
    (GOOD_ROWS + "| no key | here |\n", "U-02"),
    (GOOD_ROWS + "| `nokind` | here |\n", "U-03"),
    (GOOD_ROWS + "| `wish-one` | here |\n", "U-03"),
    (GOOD_ROWS + "| `miss-one` | again |\n", "U-04"),
    (GOOD_ROWS.replace("# What is not met", "# Figures"), "U-05"),
    ("", "U-05"),
])
def test_rows_twin_bad(tmp_path, text, number):
    with pytest.raises(UnmetError, match=number):
        _table(tmp_path, text)


def test_rows_missing_file(tmp_path):
    with pytest.raises(UnmetError, match="U-01"):
        rows(tmp_path / "UNMET.md")


def test_miss_refuses_an_absent_row(tmp_path):
    path = tmp_path / "UNMET.md"
    path.write_text(GOOD_ROWS)
    assert miss("one", path).startswith("UNMET miss-one:")
    with pytest.raises(UnmetError, match="U-06"):
        miss("two", path)


GOOD_SOURCE = '''
import pytest
from unmet import miss

@pytest.mark.xfail(strict=True, reason=miss("one"))
def test_a():
    assert False
'''


@pytest.mark.parametrize("source, word", [
    (GOOD_SOURCE.replace("strict=True, ", ""), "without strict=True"),
    (GOOD_SOURCE.replace("strict=True", "strict=False"), "without strict=True"),
    (GOOD_SOURCE.replace('miss("one")', '"UNMET miss-one"'), "not miss("),
    (GOOD_SOURCE.replace('miss("one")', 'miss("two")'), "miss-two, which UNMET.md does not hold"),
    (GOOD_SOURCE + "\ndef test_b():\n    pytest.xfail('later')\n", "cannot be strict"),
    (GOOD_SOURCE + "\n@pytest.mark.skip(reason='x')\ndef test_b():\n    pass\n", "skip"),
    (GOOD_SOURCE + "\n@pytest.mark.skipif(True, reason='x')\ndef test_b():\n    pass\n", "skipif"),
    (GOOD_SOURCE + "\ndef test_b():\n    pytest.skip('x')\n", "skip"),
    (GOOD_SOURCE + "\nnp = pytest.importorskip('numpy')\n", "importorskip"),
    (GOOD_SOURCE.replace("@pytest.mark.xfail(strict=True, reason=miss(\"one\"))", ""), "miss-one is named by no"),
])
def test_xfail_problems_twin_bad(tmp_path, source, word):
    table = _table(tmp_path, GOOD_ROWS)
    problems = xfail_problems({"test_x.py": source}, table)
    assert problems and any(word in p for p in problems), problems


def test_xfail_problems_twin_good(tmp_path):
    assert xfail_problems({"test_x.py": GOOD_SOURCE}, _table(tmp_path, GOOD_ROWS)) == []
