"""flow/bench.py's reading of bslice's `bslice-stats:` line and its table, on literal sample
lines (no bslice, no kit, no timing: speed figures live in `make bench`, never in a test);
and reports/bench.md, the committed record of a `make bench` run: a row for every registry
cell and the stress cell, its solver columns those of this commit's bslice (the stats `make
views` keeps in build/lib/place/<cell>.stats; the stress cell's in test_20)."""
import pytest

from flow import bench, cells
from flow.kit import REPO
from flow.bench import BenchError, Row, format_report, format_table, parse_stats

LINE = ("bslice-stats: cell=ls_up_x1 devices=11 terminals=22 nets=6 sites=24 bound_sites=22 "
        "dtime=1.234 m2_um=54.820")


def test_stats_line_read_with_types():
    out = "some earlier line\n" + LINE + "\n"
    assert parse_stats(out, "ls_up_x1") == {
        "cell": "ls_up_x1", "devices": 11, "terminals": 22, "nets": 6, "sites": 24,
        "bound_sites": 22, "dtime": 1.234, "m2_um": 54.82}
    s = parse_stats(LINE)
    assert type(s["dtime"]) is float and type(s["m2_um"]) is float


def test_stats_keys_in_any_order():
    shuffled = ("bslice-stats: m2_um=7 dtime=5 bound_sites=3 sites=3 nets=1 terminals=4 "
                "devices=2 cell=tst_inv2_x1")
    s = parse_stats(shuffled, "tst_inv2_x1")
    assert (s["sites"], s["bound_sites"], s["m2_um"]) == (3, 3, 7.0)


TODAY = "bslice: ls_up_x1 25 sites (12.000 x 7.560 um), width bound 11.040 um, Metal2 columns 54.820 um, 812 shapes"


@pytest.mark.parametrize("stdout, words", [
    (TODAY + "\n", ["no 'bslice-stats:' line", "25 sites"]),                 # today's bslice
    ("", ["no 'bslice-stats:' line", "<empty>"]),
    (LINE + "\n" + LINE + "\n", ["2 'bslice-stats:' lines"]),
    (LINE.replace(" m2_um=54.820", ""), ["missing m2_um"]),
    (LINE.replace("dtime=", "dtime "), ["'dtime' is not key=value"]),
    (LINE + " seconds=3", ["unknown key 'seconds'"]),
    (LINE + " nets=6", ["key 'nets' given twice"]),
    (LINE.replace("sites=24", "sites=24.5"), ["sites='24.5' is not a int"]),
    (LINE.replace("devices=11", "devices=-11"), ["devices='-11' is not a int"]),
    (LINE.replace("m2_um=54.820", "m2_um=nan"), ["m2_um='nan' is not a float"]),
    (LINE.replace("bound_sites=22", "bound_sites=25"), ["lower bound 25 sites above", "24"]),
    (" " + LINE, ["no 'bslice-stats:' line"]),                             # not at line start
])
def test_bad_stats_refused(stdout, words):
    with pytest.raises(BenchError) as err:
        parse_stats(stdout, "ls_up_x1")
    for w in words:
        assert w in str(err.value), str(err.value)


def test_stats_of_another_cell_refused():
    with pytest.raises(BenchError, match="cell ls_up_x1, the run was tst_stress_x2"):
        parse_stats(LINE, "tst_stress_x2")


def rows():
    a = Row(parse_stats(LINE), 3.14159, {"typ": (40.04, 79.96), "slow": (51.0, 101.5), "fast": (38.25, 75.0)}, 1.004)
    b = Row(parse_stats(LINE.replace("ls_up_x1", "tst_stress_x2").replace("devices=11", "devices=26")), 120.5)
    return [a, b]


def test_table_rows():
    lines = format_table(rows()).splitlines()
    assert len(lines) == 4
    assert lines[0] == ("| cell | devices | terminals | nets | sites | bound_sites | dtime | m2_um | bslice cpu s "
                        "| width cpu s | char typ s wall/cpu | char slow s wall/cpu | char fast s wall/cpu |")
    assert lines[1] == "|" + "|".join(["---"] * 13) + "|"
    assert lines[2] == ("| ls_up_x1 | 11 | 22 | 6 | 24 | 22 | 1.234 | 54.820 | 3.14 | 1.00 "
                        "| 40.0 / 80.0 | 51.0 / 101.5 | 38.2 / 75.0 |")
    assert lines[3] == "| tst_stress_x2 | 26 | 22 | 6 | 24 | 22 | 1.234 | 54.820 | 120.50 | - | - | - | - |"
    assert all(ln.count("|") == 14 for ln in lines)


def test_report_names_cores_date_and_holds_the_table():
    text = format_report(rows(), 8, "2025-01-31", char=True)
    assert text.startswith("# Benchmark")
    assert "2025-01-31, machine with 8 cores" in text
    assert f"{bench.characterize.WORKERS} ngspice at a time" in text
    assert text.endswith(format_table(rows()))
    assert "not run (--no-char)" in format_report(rows(), 8, "2025-01-31", char=False)
    assert "cores, tree of commit abc1234." in format_report(rows(), 8, "2025-01-31", char=True,
                                                            commit="abc1234")


def test_unknown_cell_refused():
    with pytest.raises(BenchError, match="neither a registry cell"):
        bench.folder_of("no_such_cell")
    assert bench.folder_of(bench.STRESS) == bench.CASES
    assert (bench.CASES / f"{bench.STRESS}.cdl").is_file() and (bench.CASES / f"{bench.STRESS}.recipe").is_file()


# ------------------------------------------------------------------ reports/bench.md

def _views_stats(cell: str) -> dict:
    path = REPO / "build" / "lib" / "place" / f"{cell}.stats"
    assert path.is_file(), f"{path} missing: run `make views`"
    return parse_stats(path.read_text(), cell)


def test_report_rows_are_every_registry_cell_and_the_stress_cell():
    """reports/bench.md has one row per registry cell and the stress cell, and no other."""
    assert sorted(bench.read_report()) == sorted(cells.names() + [bench.STRESS])


@pytest.mark.parametrize("cell", cells.names())
def test_report_solver_figures_are_this_commits(cell):
    """The row's devices .. m2_um are what bslice prints for the cell at this commit (the
    solving run of `make views`): a report left from an older solver fails here."""
    row = bench.read_report()[cell]
    assert bench.solver_misses(row, _views_stats(cell)) == []


@pytest.mark.parametrize("column", bench.SOLVER_COLUMNS)
def test_a_stale_solver_figure_fails(tmp_path, column):
    """Each solver column of one row changed (a digit more in its last place): one miss,
    naming that column; the row as written passes."""
    cell = cells.names()[0]
    stats = _views_stats(cell)
    row = dict(zip(bench.COLUMNS, bench.format_row(Row(stats, 0.0))))
    assert bench.solver_misses(row, stats) == []
    row[column] = row[column] + "1"
    bad = bench.solver_misses(row, stats)
    assert len(bad) == 1 and f" {column}:" in bad[0], bad


def test_report_without_a_registry_row_or_garbled_fails(tmp_path):
    """A copy of the report without one registry cell's row lacks it; a row cut short, a
    header changed, a missing file: BenchError, never a pass."""
    text = bench.REPORT.read_text()
    cell = cells.names()[0]
    lines = text.splitlines(keepends=True)
    short = tmp_path / "no_row.md"
    short.write_text("".join(ln for ln in lines if not ln.startswith(f"| {cell} |")))
    assert cell not in bench.read_report(short)
    cut = tmp_path / "cut.md"
    cut.write_text("".join(ln.rsplit("|", 2)[0] + "|\n" if ln.startswith(f"| {cell} |") else ln
                           for ln in lines))
    with pytest.raises(BenchError, match="columns"):
        bench.read_report(cut)
    head = tmp_path / "head.md"
    head.write_text(text.replace("| m2_um |", "| m2 |", 1))
    with pytest.raises(BenchError, match="no table"):
        bench.read_report(head)
    with pytest.raises(BenchError, match="does not exist"):
        bench.read_report(tmp_path / "absent.md")


def test_report_names_the_commit_of_its_tree():
    """The header names the commit the bench ran on (make bench writes it)."""
    import re
    assert re.search(r"tree of commit [0-9a-f]{7,}", bench.REPORT.read_text())
