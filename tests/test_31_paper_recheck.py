"""Every figure of every paper report's extracted section against an independent bench
(tests/paper_recheck.py: its own decks, measures and report reader, apart from
flow/paper_bench.py; its module doc gives the method, the tolerances and the differences
measured between the two benches).

Run: cd /work/main && taskset -c 6,7 .venv/bin/python -m pytest -q -p no:cacheprovider
tests/test_31_paper_recheck.py

- Each reports/<cell>_paper.md: every row (mos_tt and mos_ss; the cell extracted, the kit
  cell from the kit's SPICE, for LH and the latch the Magic-extracted kit cell), every
  column, the rows' arithmetic, the area table, the conditions and the ratio sentence.
  One ngspice run per distinct deck, two at a time (one concurrent.futures pool of 2 for
  the module; the kit rows of ls_up_x1's and ls_up_x4's reports are the same decks).
- The shared case c-paper-report-figures/ls_up_x1_paper_internal_wrong.md ("P internal"
  holding each row's P_VDDH) fails, naming the extracted mos_tt row's internal power
  (11.68 reported, about 0.80 simulated); a missing case file fails.
- Twins of each committed report, made here: each figure column doubled in each row (a
  figure of zero, ls_dn_x1's P_VDDH, cannot be doubled: it becomes 1 in its unit), each
  column holding another column of its unit's value in each row, t_LH/t_HL and P_VDD/P_VDDH
  swapped in each row, each row removed, each figure column removed, each figure garbled
  (a decimal comma), the area table's figures and the ratio sentence's ratios doubled: each
  fails, naming what it changed; the unchanged report passes. Twins run no deck (a doubled
  setup or hold is refuted by the verdicts already simulated, the criterion being
  monotone); a twin needing one would run it through the same pool.
Missing kit, build files or reports fail (never skip).
"""
import re

import pytest

import paper_recheck as pr
from flow import cells
from flow.kit import SHARED, NoKit, kit_root

PAPER = pr.report_cells()
CASE = SHARED / "cases" / "c-paper-report-figures" / "ls_up_x1_paper_internal_wrong.md"
CASE_CELL = "ls_up_x1"


@pytest.fixture(scope="module")
def bench():
    """One pool of two ngspice for the module; every committed report's decks submitted at
    once (a report that cannot be read is left to its own test to name)."""
    try:
        kit_root()
    except NoKit as err:
        pytest.fail(f"nokit: {err}")
    b = pr.Bench(2)
    for cell in PAPER:
        try:
            pr.prepare(pr.report_path(cell), cell, b)
        except (pr.ReportError, pr.BenchError):
            pass
    yield b
    b.close()


# ------------------------------------------------------------------ twin helpers


def section_lines(text: str) -> tuple:
    """(index of the first section line, index past its last) in text.splitlines()."""
    lines = text.splitlines()
    a = lines.index(pr.SECTION_BEGIN)
    b = lines.index(pr.SECTION_END, a)
    return a, b


def figure_cells(text: str):
    """[(line index, header, cells)] of the figure-table rows of the section."""
    lines = text.splitlines()
    a, b = section_lines(text)
    out, header = [], None
    for i in range(a, b):
        line = lines[i]
        if not line.startswith("|"):
            header = None
            continue
        cells = [c.strip() for c in line.strip().removesuffix("|").split("|")[1:]]
        if header is None:
            header = cells
        elif header[0] == "corner" and not set("".join(cells)) <= set("-"):
            out.append((i, header, cells))
    return out


def put(text: str, index: int, cells: list) -> str:
    lines = text.splitlines()
    lines[index] = "| " + " | ".join(cells) + " |"
    return "\n".join(lines) + "\n"


def edit(text: str, corner: str, row: str, col: str, fn) -> str:
    for i, header, cells in figure_cells(text):
        if (cells[0], cells[1]) == (corner, row):
            k = header.index(col)
            cells[k] = fn(cells[k])
            return put(text, i, cells)
    raise KeyError((corner, row))


def _scaled(num: str, factor: float) -> str:
    d = len(num.split(".")[1]) if "." in num else 0
    out = f"{float(num) * factor:.{d}f}"
    if float(out) == float(num):                 # zero: doubling leaves it as it is
        out = f"{1:.{d}f}"
    return out


def double(text: str) -> str:
    """A figure cell doubled (each figure of 'low / high'; the number of 'NN.NN %')."""
    return re.sub(r"-?\d+\.\d+", lambda m: _scaled(m.group(0), 2.0), text)


def rows_of(text: str) -> list:
    return [(c[0], c[1]) for _, _, c in figure_cells(text)]


def columns_of(text: str) -> list:
    return figure_cells(text)[0][1][2:]


def value_of(text: str, corner: str, row: str, col: str) -> str:
    for _, header, cells in figure_cells(text):
        if (cells[0], cells[1]) == (corner, row):
            return cells[header.index(col)]
    raise KeyError((corner, row))


def named(bad: list, corner: str, row: str, col: str) -> bool:
    return any(f"{corner} {row} {col}:" in b for b in bad)


def committed(cell):
    path = pr.report_path(cell)
    if not path.is_file():
        pytest.fail(f"{path} missing")
    return path.read_text()


def run_twin(tmp_path, cell, bench, text, name="twin"):
    path = tmp_path / f"{cell}_{name}.md"
    path.write_text(text)
    return pr.recheck(path, cell, bench)


# ------------------------------------------------------------------ the committed reports


def test_reports_found():
    assert PAPER and all(c in cells.names() for c in PAPER), PAPER
    shifters = [c for c in cells.names() if cells.recipe(c).level_shifter in ("LH", "HL")]
    assert set(shifters) <= set(PAPER), (shifters, PAPER)


@pytest.mark.parametrize("cell", PAPER)
def test_report_figures_reproduce(cell, bench):
    committed(cell)
    bad = pr.recheck(pr.report_path(cell), cell, bench)
    assert bad == [], "\n".join(bad)


def test_shared_case_internal_power_fails(bench):
    """P internal holding each row's P_VDDH: every row's internal power is named (and the
    ratio sentence derived from it), nothing else; the extracted mos_tt row reads 11.68
    against about 0.80 simulated."""
    if not CASE.is_file():
        pytest.fail(f"shared case {CASE} missing")
    bad = pr.recheck(CASE, CASE_CELL, bench)
    row = f"mos_tt {pr.ext_row(CASE_CELL)} P internal (uW): report 11.6842, simulated "
    hit = [b for b in bad if b.startswith(row)]
    assert hit, "\n".join(bad)
    sim = float(hit[0][len(row):].split()[0])
    assert 0.75 < sim < 0.85, hit
    text = CASE.read_text()
    for corner, name in rows_of(text):
        assert named(bad, corner, name, "P internal (uW)"), (corner, name, bad)
    assert all("P internal" in b or "internal power" in b for b in bad), "\n".join(bad)


# ------------------------------------------------------------------ twins


@pytest.mark.parametrize("cell", PAPER)
def test_unchanged_copy_passes(cell, bench, tmp_path):
    assert run_twin(tmp_path, cell, bench, committed(cell)) == []


def _columns(cell):
    return pr.LATCH_COLUMNS[2:] if pr.report_kind(cell) == "latch" else pr.SHIFT_COLUMNS[2:]


@pytest.mark.parametrize("cell, col", [(c, k) for c in PAPER for k in _columns(c)])
def test_doubled_figure_fails(cell, col, bench, tmp_path):
    """The column doubled in one row, for every row (every row kind, both corners)."""
    text = committed(cell)
    missed = []
    for corner, row in rows_of(text):
        twin = edit(text, corner, row, col, double)
        assert twin != text
        bad = run_twin(tmp_path, cell, bench, twin)
        if not named(bad, corner, row, col):
            missed.append((corner, row, value_of(text, corner, row, col), bad))
    assert missed == [], missed


@pytest.mark.parametrize("cell", PAPER)
def test_other_columns_value_fails(cell, bench, tmp_path):
    """Each column holding another column's figure (same unit) in each row fails, naming
    the row: the column itself where the two figures differ by more than its band, else
    the row's arithmetic (e.g. the kit pair's CLK->Q rise holding its D->Q t_LH, 0.8 %
    apart, fails as CLK->Q != the mean of rise and fall). A twin whose figure is the same
    text as the original (ls_dn_x1's P total and P_VDD) is no twin and is not made."""
    text = committed(cell)
    kinds = {}
    for col in columns_of(text):
        kinds.setdefault(pr.COLUMN_KEYS[col][1].replace("cons", "ps"), []).append(col)
    missed, made = [], 0
    for corner, row in rows_of(text):
        for group in kinds.values():
            for col in group:
                for other in group:
                    value = value_of(text, corner, row, other)
                    if other == col or value == value_of(text, corner, row, col):
                        continue
                    made += 1
                    bad = run_twin(tmp_path, cell, bench, edit(text, corner, row, col,
                                                               lambda _: value))
                    if not any(x.startswith(f"{corner} {row} ") for x in bad):
                        missed.append((corner, row, col, other, bad))
    assert made and missed == [], missed


SWAPS = {"shifter": [("t_LH (ps)", "t_HL (ps)"), ("P_VDD (uW)", "P_VDDH (uW)")],
         "latch": [("D->Q t_LH (ps)", "D->Q t_HL (ps)"), ("P_VDD (uW)", "P_VDDH (uW)")]}


@pytest.mark.parametrize("cell, swap", [(c, i) for c in PAPER for i in range(2)])
def test_swapped_columns_fail(cell, swap, bench, tmp_path):
    a, b = SWAPS["latch" if pr.report_kind(cell) == "latch" else "shifter"][swap]
    text = committed(cell)
    missed = []
    for corner, row in rows_of(text):
        va, vb = value_of(text, corner, row, a), value_of(text, corner, row, b)
        twin = edit(edit(text, corner, row, a, lambda _: vb), corner, row, b, lambda _: va)
        bad = run_twin(tmp_path, cell, bench, twin)
        if not (named(bad, corner, row, a) and named(bad, corner, row, b)):
            missed.append((corner, row, bad))
    assert missed == [], missed


@pytest.mark.parametrize("cell", PAPER)
def test_removed_row_fails(cell, bench, tmp_path):
    text = committed(cell)
    for i, _, cells in figure_cells(text):
        lines = text.splitlines()
        del lines[i]
        with pytest.raises(pr.ReportError) as err:
            run_twin(tmp_path, cell, bench, "\n".join(lines) + "\n")
        assert repr((cells[0], cells[1])) in str(err.value), err.value


@pytest.mark.parametrize("cell", PAPER)
def test_removed_column_fails(cell, bench, tmp_path):
    text = committed(cell)
    for col in columns_of(text):
        lines = text.splitlines()
        a, b = section_lines(text)
        header = None
        for i in range(a, b):
            if not lines[i].startswith("|"):
                header = None
                continue
            cells = [c.strip() for c in lines[i].strip().removesuffix("|").split("|")[1:]]
            header = header or cells
            if header[0] == "corner":
                k = header.index(col)
                lines[i] = "| " + " | ".join(cells[:k] + cells[k + 1:]) + " |"
        with pytest.raises(pr.ReportError) as err:
            run_twin(tmp_path, cell, bench, "\n".join(lines) + "\n")
        assert repr(col) in str(err.value), (col, err.value)


@pytest.mark.parametrize("cell", PAPER)
def test_garbled_number_fails(cell, bench, tmp_path):
    text = committed(cell)
    for corner, row in rows_of(text):
        for col in columns_of(text):
            twin = edit(text, corner, row, col, lambda v: v.replace(".", ",", 1))
            with pytest.raises(pr.ReportError) as err:
                run_twin(tmp_path, cell, bench, twin)
            assert f"{(corner, row)} {col}:" in str(err.value), err.value


@pytest.mark.parametrize("cell", PAPER)
def test_missing_report_or_section_fails(cell, bench, tmp_path):
    with pytest.raises(pr.ReportError, match="no such report"):
        pr.recheck(tmp_path / "absent.md", cell, bench)
    text = committed(cell)
    with pytest.raises(pr.ReportError, match="no extracted section"):
        run_twin(tmp_path, cell, bench, text.replace(pr.SECTION_BEGIN, ""))
    a, b = section_lines(text)
    lines = text.splitlines()
    # a table row the reader cannot place (one cell short)
    i = figure_cells(text)[0][0]
    lines[i] = lines[i].rsplit("|", 2)[0] + "|"
    with pytest.raises(pr.ReportError, match="cells, its header"):
        run_twin(tmp_path, cell, bench, "\n".join(lines) + "\n")


@pytest.mark.parametrize("cell", PAPER)
def test_area_table_and_sentences_twins_fail(cell, bench, tmp_path):
    """Each number of the area table doubled (per row), each ratio of the mos_tt sentence
    doubled, and (latch) each figure of the "D to sg13g2_dlhq_1's own Q" sentences doubled:
    each fails, naming the area row, the ratio or the pair."""
    text = committed(cell)
    lines = text.splitlines()
    a, b = section_lines(text)
    missed = []
    for i in range(a, b):
        if not lines[i].startswith("| ") or not any(
                lines[i].startswith(f"| {name} | ") for name, _ in pr.area_facts(cell)):
            continue
        cells = [c.strip() for c in lines[i].strip().removesuffix("|").split("|")[1:]]
        for k in (2, 3, 4):
            for m in re.finditer(r"\d+(?:\.\d+)?", cells[k]):
                new = cells[k][:m.start()] + _scaled(m.group(0), 2) + cells[k][m.end():]
                twin = list(lines)
                twin[i] = "| " + " | ".join(cells[:k] + [new] + cells[k + 1:]) + " |"
                bad = run_twin(tmp_path, cell, bench, "\n".join(twin) + "\n")
                if not any(f"area row {(cells[0], cells[1])}" in x for x in bad):
                    missed.append((cells[:2], k, m.group(0), bad))
    sentence = next(i for i in range(a, b) if lines[i].startswith("At mos_tt the extracted"))
    for m in re.finditer(r"(\d+\.\d+)x", lines[sentence]):
        twin = list(lines)
        twin[sentence] = (lines[sentence][:m.start()] + _scaled(m.group(1), 2)
                          + lines[sentence][m.end(1):])
        bad = run_twin(tmp_path, cell, bench, "\n".join(twin) + "\n")
        if not any("ratio sentence" in x for x in bad):
            missed.append(("ratio", m.group(0), bad))
    if pr.report_kind(cell) == "latch":
        own = [i for i in range(a, b) if lines[i].startswith("D to sg13g2_dlhq_1's own Q")]
        assert len(own) == len(pr.CORNERS), own
        for i in own:
            for m in re.finditer(r"\d+\.\d+", lines[i]):
                twin = list(lines)
                twin[i] = lines[i][:m.start()] + _scaled(m.group(0), 2) + lines[i][m.end():]
                bad = run_twin(tmp_path, cell, bench, "\n".join(twin) + "\n")
                if not any("own Q" in x for x in bad):
                    missed.append(("own Q", i, m.group(0), bad))
    assert missed == [], missed
