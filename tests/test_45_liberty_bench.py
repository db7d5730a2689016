"""The independent Liberty bench (flow.liberty_bench) on every registry cell at every corner.

- measure() of build/ext/<cell>.spice under the definitions of the fresh
  build/lib/lib/<cell>_<corner>.lib, saved as build/bench/<cell>_<corner>.json: `make views`
  made it; it is reused when its hashes name exactly these two files, else measured afresh
  (module fixture, once per cell and corner); compare() of that Liberty passes, and
  build/bench/<cell>_<corner>.bench is written.
- Twins: copies of that Liberty with one edit of its text (in tmp_path), compared with the
  same measurement, no simulation:
  * for every entry type, one measured point set to exactly 1.055 x its simulated value
    fails and 1.045 x passes, every other row unchanged;
  * the 2 ps floor, on a synthetic small simulated value (20 ps, where 5 % is 1 ps): a
    Liberty value 2.1 ps away fails, 1.9 ps away passes;
  * a table x 2, cell_rise and cell_fall swapped, timing_sense flipped, a table transposed,
    a wrong function, cell_leakage_power = the min over the input states: each fails.
- Definitions: another threshold than the one measured under fails; a voltage_map or
  nom_temperature that is not the corner's (spec/signoff.toml) stops the bench.
- The CLI on a twin exits 1 and writes its summary; evaluate(), grid_points() and
  unsettled() on their own; a window too short (1 ns at slow, the pin capacitance) fails
  loudly.
Missing build files or kit fail with a message (nokit: ... for the kit), never skip.
"""
import copy
import math
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from unmet import miss
from flow import cells, spec
from flow import liberty_bench as lb
from flow.kit import REPO, SHARED, NoKit, fresh_run_dir, kit_root

CORNERS = list(spec.corners())
LIB_DIR = REPO / "build" / "lib" / "lib"
LATCHES = [c for c in cells.names() if cells.recipe(c).kind == "latch"]
CASES = [(c, k) for c in cells.names() if c not in LATCHES for k in CORNERS]
LATCH_CASES = [(c, k) for c in LATCHES for k in CORNERS]
NO_CASE = ("<no cells/*.recipe>", "")
COMB_ENTRIES = [e for e in lb.ENTRIES if e not in lb.CHECK_ENTRIES]   # a combinational cell's


def need(path):
    if not path.is_file():
        pytest.fail(f"{path} missing: run `make views` before the tests")
    return path


class Case:
    """One cell at one corner: its fresh Liberty, the measurement and the clean comparison."""

    def __init__(self, cell, corner, lib, measured):
        self.cell, self.corner, self.lib, self.measured = cell, corner, lib, measured
        self.base = lb.compare(lib, measured)
        self.lc = lb.read_cell(lib, cell)


@pytest.fixture(scope="module", params=CASES or [NO_CASE], ids=lambda c: "_".join(c))
def case(request):
    cell, corner = request.param
    if request.param == NO_CASE:
        pytest.fail(f"the registry is empty: no *.recipe in {cells.CELLS_DIR}")
    return measured_case(cell, corner)


def measured_case(cell: str, corner: str) -> "Case":
    """The cell's Liberty at the corner with its measurement: `make views` measured this
    Liberty on this netlist (and stopped had it failed); its saved measurement is reused when
    it names exactly these files, else measured afresh."""
    try:
        kit_root()
    except NoKit as err:
        pytest.fail(f"nokit: {err}")
    lib = need(LIB_DIR / f"{cell}_{corner}.lib")
    net = need(REPO / f"build/ext/{cell}.spice")
    out = lb.BENCH_DIR / f"{cell}_{corner}.json"
    saved = lb.load_measured(out) if out.is_file() else {}
    if (saved.get("liberty_sha256"), saved.get("netlist_sha256")) != (lb.file_sha256(lib),
                                                                      lb.file_sha256(net)):
        lb.measure(lib, net, cell, lb.recipe_when(cell), out=out,
                   run_name=f"test45_{cell}_{corner}")
    return Case(cell, corner, lib, lb.load_measured(out))


# ---------------------------------------------------------------- Liberty text edits

def line_offset(text: str, line: int) -> int:
    return sum(len(l) + 1 for l in text.split("\n")[:line - 1])


def table_group(path, case, kind, arc=0):
    """The Group of one table of the case's arc number `arc` (as read_cell orders them)."""
    la = lb.read_cell(path, case.cell).arcs[arc]
    return (la.timing if kind in lb.TIMING else la.power)[0].one(kind)


def file_values(group) -> list:
    return [lb.numbers([row]) for row in group.complex_attr("values")[0]]


def set_values(text: str, group, rows: list) -> str:
    """The text with the table group's values attribute replaced by `rows` (file order)."""
    start = line_offset(text, group.line)
    m = re.compile(r"values\s*\((.*?)\)\s*;", re.S).search(text, start)
    body = ", ".join('"' + ", ".join(f"{v:.12g}" for v in row) + '"' for row in rows)
    return text[:m.start()] + f"values ({body});" + text[m.end():]


def set_simple(text: str, group, name: str, value: str) -> str:
    """The text with the first `name : ...;` at or after the group's line set to value."""
    start = line_offset(text, group.line)
    m = re.compile(rf"\b{name}\s*:\s*[^;]*;").search(text, start)
    assert m, (name, group.kind, group.args)
    return text[:m.start()] + f"{name} : {value};" + text[m.end():]


def set_cell_leakage(text: str, case, value: float) -> str:
    """cell_leakage_power set to value (Liberty units), added to the cell group if absent."""
    cell = lb.read_cell(case.lib, case.cell).cell
    if "cell_leakage_power" in cell.simple:
        return set_simple(text, cell, "cell_leakage_power", f"{value:.12g}")
    start = line_offset(text, cell.line)
    brace = text.index("{", start) + 1
    return text[:brace] + f"\n    cell_leakage_power : {value:.12g};" + text[brace:]


def write(tmp_path, case, text):
    path = tmp_path / case.lib.name
    path.write_text(text)
    return path


def verdicts(cmp) -> dict:
    """{(entry, where): ok}; every row's key is unique."""
    out = {(r.entry, r.where): r.ok for r in cmp.rows}
    assert len(out) == len(cmp.rows), [(r.entry, r.where) for r in cmp.rows]
    return out


def only_change(case, twin, key, ok: bool):
    """The twin's row `key` has verdict ok, every other row that of the clean Liberty."""
    got, base = verdicts(twin), verdicts(case.base)
    assert set(got) == set(base)
    assert got[key] is ok, (key, [r for r in twin.rows if (r.entry, r.where) == key])
    others = {k: v for k, v in got.items() if k != key}
    assert others == {k: v for k, v in base.items() if k != key}


def failing(cmp, entry) -> list:
    return [r for r in cmp.rows if r.entry == entry and not r.ok]


def rows_of(cmp, entry) -> list:
    return [r for r in cmp.rows if r.entry == entry]


# ---------------------------------------------------------------- the bench on the build

def test_bench_passes_on_the_fresh_liberty(case):
    assert case.measured["cell"] == case.cell
    assert case.base.corner == case.corner
    for entry in COMB_ENTRIES:
        if entry != "cell_leakage_power" or "cell_leakage_power" in case.lc.cell.simple:
            assert rows_of(case.base, entry), f"no {entry} row"
    for kind in lb.KINDS:   # five points of every table of every arc
        assert len(rows_of(case.base, kind)) == 5 * len(case.lc.arcs), kind
    path = lb.write_summary(case.base)
    assert path == lb.BENCH_DIR / f"{case.cell}_{case.corner}.bench"
    assert case.base.ok, "\n" + lb.table_text(case.base)


def test_summary_format(case):
    text = lb.summary(case.base)
    lines = text.splitlines()
    assert lines[:2] == [f"cell {case.cell}", f"corner {case.corner}"]
    entries = []
    for line in lines[2:]:
        word, entry, ratio = line.split()
        assert word == "worst"
        entries.append(entry)
        assert ratio == f"{float(ratio):#.5g}"
        want = max((r.ratio for r in rows_of(case.base, entry)), key=lambda x: abs(x - 1))
        assert float(ratio) == pytest.approx(want, rel=1e-4)
    assert entries == [e for e in lb.ENTRIES if e in entries]
    present = set(lb.ENTRIES) - ({"cell_leakage_power"} - set(case.lc.cell.simple)) \
        - set(lb.CHECK_ENTRIES)     # a combinational cell has no timing checks
    assert set(entries) == present


# ---------------------------------------------------------------- 1.055 x fails, 1.045 x passes

def measured_point(measured, la, tab, i, j) -> dict:
    """The measured point of the Liberty arc `la` at table index (i, j)."""
    arc = next(a for a in measured["arcs"] if (a["related"], a["pin"]) == (la.related, la.pin))
    return next(p for p in arc["points"] if lb._close(p["slew_s"], tab.slews_s[i])
                and lb._close(p["load_f"], tab.loads_f[j]))


def row_where(cmp, kind, la, i, j) -> str:
    head = f"{la.related}->{la.pin} [{i},{j}] "
    return next(r.where for r in cmp.rows if r.entry == kind and r.where.startswith(head))


def largest_point(case, kind, arc=0):
    """(i, j, simulated SI, where) of the measured point of a table with the largest value."""
    la = case.lc.arcs[arc]
    tab = case.lc.tables(la)[kind]
    pts = lb.grid_points(len(tab.slews_s), len(tab.loads_f))
    i, j = max(pts, key=lambda ij: measured_point(case.measured, la, tab, *ij)[kind])
    sim = measured_point(case.measured, la, tab, i, j)[kind]
    return i, j, sim, row_where(case.base, kind, la, i, j)


def scaled_twin(case, tmp_path, entry, factor):
    """(twin path, row key) of the Liberty with one point of `entry` = factor x simulated."""
    text = case.lib.read_text()
    d = case.lc.defs
    m = case.measured
    if entry in lb.KINDS:
        i, j, sim, where = largest_point(case, entry)
        if entry in lb.TIMING:
            assert lb.REL_TOL * sim > lb.TIME_ABS_S + 0.1e-12, "5 % must exceed the floor"
        unit = d.time_s if entry in lb.TIMING else d.energy_j
        group = table_group(case.lib, case, entry)
        assert case.lc.lib.one("lu_table_template" if entry in lb.TIMING
                               else "power_lut_template", group.args[0]) \
            .simple["variable_1"] in lb.SLEW_VARS     # file rows are slews
        rows = file_values(group)
        rows[i][j] = factor * sim / unit
        return write(tmp_path, case, set_values(text, group, rows)), (entry, where)
    if entry == "capacitance":
        pin = case.lc.inputs[0]
        sim = (m["pins"][pin]["rise_f"] + m["pins"][pin]["fall_f"]) / 2
        text = set_simple(text, case.lc.pins[pin], "capacitance", f"{factor * sim / d.cap_f:.12g}")
        return write(tmp_path, case, text), (entry, pin)
    states = {s["state"]: sum(s["supply_w"].values()) for s in m["states"]}
    if entry == "leakage_power":
        g = case.lc.cell.find("leakage_power")[0]
        assert "related_pg_pin" not in g.simple, "the key below names no pg_pin"
        held = [lb.state_key(st, m["inputs"]) for st in lb.states(m["inputs"])
                if lb.evaluate(g.simple["when"], st)]
        sim = sum(states[k] for k in held) / len(held)
        text = set_simple(text, g, "value", f"{factor * sim / d.leak_w:.12g}")
        return write(tmp_path, case, text), (entry, f"when {g.simple['when']}")
    assert entry == "cell_leakage_power"
    sim = sum(states.values()) / len(states)
    return write(tmp_path, case, set_cell_leakage(text, case, factor * sim / d.leak_w)), \
        (entry, case.cell)


@pytest.mark.parametrize("entry", COMB_ENTRIES)
def test_one_point_at_1055_fails_and_at_1045_passes(case, tmp_path, entry):
    for factor, ok in ((1.055, False), (1.045, True), (1 / 1.055, False), (1 / 1.045, True)):
        (tmp_path / str(factor)).mkdir()
        path, key = scaled_twin(case, tmp_path / str(factor), entry, factor)
        twin = lb.compare(path, case.measured)
        row = next(r for r in twin.rows if (r.entry, r.where) == key)
        assert row.ratio == pytest.approx(factor, rel=1e-9)
        only_change(case, twin, key, ok)
    if entry == "cell_leakage_power" and "cell_leakage_power" not in case.lc.cell.simple:
        # the clean Liberty lacks it: a failure, 'missing' (the twins add it)
        assert [r.note for r in failing(case.base, entry)] == ["missing"]


# ---------------------------------------------------------------- the 2 ps floor

def test_time_floor_is_2ps(case, tmp_path):
    """A synthetic small simulated value (20 ps: 5 % is 1 ps) at one measured point."""
    small = 20e-12
    kind = "cell_rise"
    i, j, _, where = largest_point(case, kind)
    measured = copy.deepcopy(case.measured)
    la = case.lc.arcs[0]
    measured_point(measured, la, case.lc.tables(la)[kind], i, j)[kind] = small
    group = table_group(case.lib, case, kind)
    for delta_ps, ok in ((2.1, False), (1.9, True), (-2.1, False), (-1.9, True)):
        rows = file_values(group)
        rows[i][j] = (small + delta_ps * 1e-12) / case.lc.defs.time_s
        path = write(tmp_path, case, set_values(case.lib.read_text(), group, rows))
        row = next(r for r in lb.compare(path, measured).rows if (r.entry, r.where) ==
                   (kind, where))
        assert row.ok is ok, (delta_ps, row)
        assert abs(row.ratio - 1) > lb.REL_TOL      # beyond 5 %: the floor decides
    assert not lb.within("cell_fall", small + 2.1e-12, small)
    assert lb.within("cell_fall", small - 1.9e-12, small)
    assert not lb.within("rise_power", 1.055, 1.0)   # no floor for energy
    assert lb.within("fall_transition", 2.04e-9, 2e-9)


# ---------------------------------------------------------------- damaged tables and attributes

def test_table_doubled_fails(case, tmp_path):
    group = table_group(case.lib, case, "cell_fall")
    rows = [[2 * v for v in row] for row in file_values(group)]
    twin = lb.compare(write(tmp_path, case, set_values(case.lib.read_text(), group, rows)),
                      case.measured)
    assert len(failing(twin, "cell_fall")) == len(rows_of(twin, "cell_fall")) == 5
    assert not twin.ok


def test_rise_fall_swapped_fails(case, tmp_path):
    text = case.lib.read_text()
    rise = table_group(case.lib, case, "cell_rise")
    fall = table_group(case.lib, case, "cell_fall")
    r, f = file_values(rise), file_values(fall)
    # later group first, so the earlier group's line still points at it
    for g, rows in sorted(((rise, f), (fall, r)), key=lambda x: -x[0].line):
        text = set_values(text, g, rows)
    twin = lb.compare(write(tmp_path, case, text), case.measured)
    la = case.lc.arcs[0]
    arc = next(a for a in case.measured["arcs"] if (a["related"], a["pin"]) ==
               (la.related, la.pin))
    apart = [p for p in arc["points"]
             if abs(p["cell_rise"] / p["cell_fall"] - 1) > 2.2 * lb.REL_TOL]
    assert apart, "rise and fall delays too close for a swap to show"
    for kind in ("cell_rise", "cell_fall"):
        assert len(failing(twin, kind)) >= len(apart), kind


def test_timing_sense_flipped_fails(case, tmp_path):
    timing = case.lc.arcs[0].timing[0]
    sense = timing.simple["timing_sense"]
    flipped = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}[sense]
    text = set_simple(case.lib.read_text(), timing, "timing_sense", flipped)
    twin = lb.compare(write(tmp_path, case, text), case.measured)
    assert [r.liberty for r in failing(twin, "timing_sense")] == [flipped]
    assert [r.ok for r in rows_of(case.base, "timing_sense")] == [True]


def test_transposed_table_fails(case, tmp_path):
    """The table whose transposition moves a measured point most (a near-symmetric delay
    table transposes within the tolerance, harmlessly)."""
    tables = case.lc.tables(case.lc.arcs[0])

    def moved(kind):
        t = tables[kind].values
        n = len(t)
        pts = lb.grid_points(n, len(t[0]))
        return max(abs(t[j][i] / t[i][j] - 1) for i, j in pts)

    kind = max(lb.KINDS, key=moved)
    assert moved(kind) > 4 * lb.REL_TOL, (kind, moved(kind))
    group = table_group(case.lib, case, kind)
    rows = file_values(group)
    assert len(rows) == len(rows[0]), "square table"
    rows = [list(col) for col in zip(*rows)]
    twin = lb.compare(write(tmp_path, case, set_values(case.lib.read_text(), group, rows)),
                      case.measured)
    t = tables[kind].values
    la = case.lc.arcs[0]
    # every point that transposing moves by more than twice the tolerance fails
    want = {row_where(case.base, kind, la, i, j) for i, j in lb.grid_points(len(t), len(t))
            if abs(t[j][i] / t[i][j] - 1) > 2 * lb.REL_TOL}
    assert want and want <= {r.where for r in failing(twin, kind)}, kind
    assert not failing(case.base, kind)


def test_wrong_function_fails(case, tmp_path):
    out = case.lc.outputs[0]
    expr = case.lc.pins[out].simple["function"]
    text = set_simple(case.lib.read_text(), case.lc.pins[out], "function", f'"!({expr})"')
    twin = lb.compare(write(tmp_path, case, text), case.measured)
    assert [r.where for r in failing(twin, "function")] == [out]
    assert not failing(case.base, "function")


def test_cell_leakage_min_over_states_fails(case, tmp_path):
    values = [float(g.simple["value"]) for g in case.lc.cell.find("leakage_power")]
    mean = sum(values) / len(values)
    assert min(values) < (1 - 1.2 * lb.REL_TOL) * mean, "states too alike to tell min from mean"
    twin = lb.compare(write(tmp_path, case, set_cell_leakage(case.lib.read_text(), case,
                                                             min(values))), case.measured)
    assert [r.entry for r in failing(twin, "cell_leakage_power")] == ["cell_leakage_power"]
    good = lb.compare(write(tmp_path, case, set_cell_leakage(case.lib.read_text(), case, mean)),
                      case.measured)
    assert not failing(good, "cell_leakage_power")


def test_other_definitions_fail(case, tmp_path):
    """A threshold other than the one measured under fails the comparison; a voltage_map or
    a temperature that is not the corner's stops the bench (BenchError)."""
    text = case.lib.read_text()
    m = re.search(r"input_threshold_pct_rise\s*:\s*[^;]*;", text)
    twin = lb.compare(write(tmp_path, case, text[:m.start()] + "input_threshold_pct_rise : 40;"
                            + text[m.end():]), case.measured)
    assert [r.entry for r in twin.failures if r.entry == "definitions"] == ["definitions"]
    vdd = case.lc.defs.supplies["VDD"]
    bad_v = re.sub(r"voltage_map\s*\(\s*VDD\s*,\s*[^)]*\)", f"voltage_map (VDD, {vdd + 0.1:g})",
                   text)
    assert bad_v != text
    with pytest.raises(lb.BenchError, match="voltage_map VDD"):
        lb.compare(write(tmp_path, case, bad_v), case.measured)
    bad_t = re.sub(r"nom_temperature\s*:\s*[^;]*;", "nom_temperature : 77;", text)
    with pytest.raises(lb.BenchError, match="nom_temperature"):
        lb.compare(write(tmp_path, case, bad_t), case.measured)


def test_cli_fails_on_a_twin(case, tmp_path, capsys):
    group = table_group(case.lib, case, "rise_power")
    rows = [[2 * v for v in row] for row in file_values(group)]
    path = write(tmp_path, case, set_values(case.lib.read_text(), group, rows))
    measured = lb.save_measured(case.measured, tmp_path / "measured.json")
    code = lb._main(["--cell", case.cell, "--lib", str(path), "--netlist", "unused",
                     "--measured", str(measured), "--out-dir", str(tmp_path / "out")])
    out = capsys.readouterr().out
    assert code == 1
    assert re.search(r"^rise_power .* FAIL", out, re.M), out
    summary = (tmp_path / "out" / f"{case.cell}_{case.corner}.bench").read_text()
    ratio = float(re.search(r"^worst rise_power (\S+)$", summary, re.M).group(1))
    assert ratio == pytest.approx(2.0, rel=0.06)


# ---------------------------------------------------------------- pure pieces

@pytest.mark.parametrize("expr,truth", [
    ("A", "0101"), ("!A", "1010"), ("A'", "1010"), ("A B", "0001"), ("A&B", "0001"),
    ("A*B", "0001"), ("A|B", "0111"), ("A+B", "0111"), ("A^B", "0110"), ("!(A&B)", "1110"),
    ("(A+B)'", "1000"), ("!A+B", "1011"), ("A^B&B", "0010"), ("A+B^B", "0101"), ("1", "1111"),
    ("0", "0000"), ("A B'", "0100"), ("!!A", "0101"),
])
def test_evaluate_liberty_boolean(expr, truth):
    got = "".join(str(lb.evaluate(expr, st)) for st in lb.states(["A", "B"]))
    assert got == truth


def test_evaluate_rejects_bad_expressions():
    for bad in ("A +", "(A", "A)", "C", "A # B"):
        with pytest.raises(lb.BenchError):
            lb.evaluate(bad, {"A": 1, "B": 0})


def test_grid_points_off_the_diagonal():
    assert lb.grid_points(5, 5) == [(0, 0), (0, 4), (2, 3), (4, 0), (4, 4)]
    assert lb.grid_points(4, 6) == [(0, 0), (0, 5), (2, 4), (3, 0), (3, 5)]
    assert lb.grid_points(2, 2) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert lb.grid_points(3, 3) == [(0, 0), (0, 2), (1, 1), (2, 0), (2, 2)]


def test_unsettled_estimate():
    """An exponential excess of total 1: after a window of n time constants e^-n is left;
    the estimate is that times (e^x - 1) / x, x = n/10 (it takes the last tenth's average
    for the end value), so never less. An excess that does not decay counts a window more."""
    tau = 1e-9
    t = [k * 1e-12 for k in range(12001)]
    y = [math.exp(-x / tau) / tau for x in t]
    for n in (3, 5, 8, 12):
        got = lb.unsettled(t, y, 0.0, 1.0, 0.0, n * tau)
        x = lb.TAIL_FRAC * n
        assert got == pytest.approx(math.exp(-n) * (math.exp(x) - 1) / x, rel=1e-3), n
    flat = [0.5 for _ in t]
    assert lb.unsettled(t, flat, 0.0, 1e-9, 0.0, 10e-9) == pytest.approx(5.0)
    assert lb.unsettled(t, flat, 0.5, 1e-9, 0.0, 10e-9) == 0.0


def test_a_short_window_fails_loudly(monkeypatch):
    """The pin capacitance of the first registry cell at slow over a 1 ns window (as short
    as the characteriser's was): the input current has not settled, and the bench says so."""
    try:
        kit_root()
    except NoKit as err:
        pytest.fail(f"nokit: {err}")
    if not CASES:
        pytest.fail(f"the registry is empty: no *.recipe in {cells.CELLS_DIR}")
    cell = CASES[0][0]
    lc = lb.read_cell(need(LIB_DIR / f"{cell}_slow.lib"), cell)
    run_dir = fresh_run_dir(f"test45_short_window_{cell}")
    b = lb.open_bench(lc, need(REPO / f"build/ext/{cell}.spice"), run_dir)
    with ThreadPoolExecutor(max_workers=lb.WORKERS) as pool:
        dc = lb.dc_states(b, run_dir, pool)
    pin = lc.inputs[0]
    side = {p: 0 for p in lc.inputs if p != pin}
    monkeypatch.setattr(lb, "WINDOW_BASE_S", 1e-9)
    job = lb.EdgeJob(pin, tuple(side.items()), 0.1e-9, None, 0.0, lb.STEP_S)
    assert job.window(lc.defs) < 1.6e-9
    raw = lb.run_edges(b, job, run_dir / "pin")
    with pytest.raises(lb.BenchError, match="input current has not settled"):
        lb.pin_figures(b, job, raw, dc, side, "short window")


# ---------------------------------------------------------------- latches

@pytest.fixture(scope="module", params=LATCH_CASES or [NO_CASE], ids=lambda c: "_".join(c))
def latch_case(request):
    """A latch at one corner, as `case` (the same reuse of the saved measurement)."""
    cell, corner = request.param
    if request.param == NO_CASE:
        pytest.fail(f"no latch in the registry ({cells.CELLS_DIR}): the latch bench is "
                    f"untested")
    c = measured_case(cell, corner)
    assert c.lc.latch, f"{c.lib}: no latch group"
    return c


def check_group(path, case, ttype):
    """The timing() group of type ttype (setup_falling, hold_falling, min_pulse_width)."""
    found = [c.group for c in lb.read_cell(path, case.cell).checks if c.timing_type == ttype]
    assert len(found) == 1, ttype
    return found[0]


def arc_timing(path, case, related):
    return next(a for a in lb.read_cell(path, case.cell).arcs if a.related == related).timing[0]


def twin_of(case, tmp_path, text):
    return lb.compare(write(tmp_path, case, text), case.measured)


def test_latch_bench_passes_on_the_fresh_liberty(latch_case):
    case = latch_case
    assert case.measured["latch"]["enable"] == case.lc.latch["enable"]
    for entry in lb.ENTRIES:
        assert rows_of(case.base, entry), f"no {entry} row"
    for kind in lb.KINDS:   # five points of both arcs' tables
        assert len(rows_of(case.base, kind)) == 5 * len(case.lc.arcs) == 10, kind
    for entry in lb.CHECK_ENTRIES:   # four corners of each table, mpw's two ends
        assert len(rows_of(case.base, entry)) == (2 if entry == "min_pulse_width" else 4)
    assert [r.liberty for r in rows_of(case.base, "timing_type")] == \
        ["combinational", "rising_edge"]
    assert len(rows_of(case.base, "leakage_power")) == 6
    path = lb.write_summary(case.base)
    assert path == lb.BENCH_DIR / f"{case.cell}_{case.corner}.bench"
    assert case.base.ok, "\n" + lb.table_text(case.base)


def test_latch_summary_lists_the_checks_in_order(latch_case):
    lines = lb.summary(latch_case.base).splitlines()
    entries = [line.split()[1] for line in lines[2:]]
    assert entries == list(lb.ENTRIES)
    assert entries[-5:] == ["setup_rise", "setup_fall", "hold_rise", "hold_fall",
                            "min_pulse_width"]
    for line in lines[2:]:
        _, entry, ratio = line.split()
        want = max((r.ratio for r in rows_of(latch_case.base, entry)),
                   key=lambda x: abs(x - 1))
        assert float(ratio) == pytest.approx(want, rel=1e-4)


def scaled_check(case, tmp_path, ttype, kind, fn):
    """The Liberty with every value of one constraint table replaced by fn(value)."""
    group = check_group(case.lib, case, ttype).one(kind)
    rows = [[fn(v) for v in row] for row in file_values(group)]
    return twin_of(case, tmp_path, set_values(case.lib.read_text(), group, rows))


def test_latch_setup_doubled_fails(latch_case, tmp_path):
    for kind, entry in (("rise_constraint", "setup_rise"), ("fall_constraint", "setup_fall")):
        (tmp_path / kind).mkdir()
        twin = scaled_check(latch_case, tmp_path / kind, "setup_falling", kind, lambda v: 2 * v)
        assert len(failing(twin, entry)) == 4, entry


def _hold_twins(case, tmp_path):
    """(factor index, entry, the twin's comparison) of the hold tables doubled and halved."""
    for k, fn in enumerate((lambda v: 2 * v, lambda v: v / 2)):
        for kind, entry in (("rise_constraint", "hold_rise"), ("fall_constraint", "hold_fall")):
            (tmp_path / f"{k}{kind}").mkdir()
            yield k, entry, scaled_check(case, tmp_path / f"{k}{kind}", "hold_falling", kind, fn)


def test_latch_hold_doubled_and_halved_fail(latch_case, tmp_path):
    """A hold table doubled or halved fails the bench: at every point whose boundary lies
    2 x HOLD_TOL_ABS_S or more from 0 (there the window is relative and a factor of 2 leaves
    it), so at least at one point of every table."""
    for k, entry, twin in _hold_twins(latch_case, tmp_path):
        rows = [r for r in twin.rows if r.entry == entry]
        far = [r for r in rows if abs(r.simulated) >= 2 * lb.HOLD_TOL_ABS_S]
        assert far, (k, entry, rows)
        assert all(not r.ok for r in far), (k, entry, far)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=miss("latch-hold-near-zero"))
def test_latch_hold_doubled_and_halved_fail_at_every_point(tmp_path):
    """A hold table doubled or halved must fail the bench at every tabled point, of every
    latch at every corner. Near a boundary of 0 (a slow CLK edge: typ and fast) the bench's
    hold window is HOLD_TOL_ABS_S wide and a factor of 2 stays inside it."""
    assert LATCH_CASES, "no latch in the registry"
    for cell, corner in LATCH_CASES:
        (tmp_path / corner).mkdir()
        for k, entry, twin in _hold_twins(measured_case(cell, corner), tmp_path / corner):
            assert len(failing(twin, entry)) == 4, (cell, corner, k, entry)


HOLD_CENTRE = SHARED / "cases/c-latch-hold-centre"


@pytest.mark.parametrize("name", ["ls_dlat_x1_typ_hold_centre_half.lib",
                                  "ls_dlat_x1_typ_hold_centre_double.lib"])
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=miss("latch-constraint-interior"))
def test_shared_case_hold_centre_fails(name):
    """The shared case c-latch-hold-centre: typ's Liberty with hold_falling rise_constraint's
    middle point (D and CLK slew 0.2 ns, -0.344 ns) halved or doubled must fail the independent
    bench there (on the typ measurement `make views` made). The bench re-simulates each 3x3
    check table's four corners only: no row stands for [1,1], so it passes (a listed miss). A
    missing case file fails, never xfails."""
    path = HOLD_CENTRE / name
    if not path.is_file():
        pytest.fail(f"{path} missing")
    cmp = lb.compare(path, measured_case("ls_dlat_x1", "typ").measured)
    centre = [r for r in cmp.rows if r.entry == "hold_rise" and "[1,1]" in r.where]
    assert centre and not all(r.ok for r in centre), [r.where for r in cmp.rows
                                                      if r.entry == "hold_rise"]


def test_latch_setup_and_hold_swapped_fails(latch_case, tmp_path):
    case = latch_case
    text = case.lib.read_text()
    groups = {t: check_group(case.lib, case, t) for t in ("setup_falling", "hold_falling")}
    tables = {(t, k): file_values(g.one(k)) for t, g in groups.items()
              for k in ("rise_constraint", "fall_constraint")}
    edits = []
    for (t, k), rows in tables.items():
        other = "hold_falling" if t == "setup_falling" else "setup_falling"
        edits.append((groups[t].one(k), tables[(other, k)]))
    for g, rows in sorted(edits, key=lambda e: -e[0].line):   # later first: lines stay valid
        text = set_values(text, g, rows)
    twin = twin_of(case, tmp_path, text)
    for entry in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
        assert len(failing(twin, entry)) == 4, entry


def test_latch_min_pulse_width_halved_fails(latch_case, tmp_path):
    twin = scaled_check(latch_case, tmp_path, "min_pulse_width", "rise_constraint",
                        lambda v: v / 2)
    assert len(failing(twin, "min_pulse_width")) == 2


def test_latch_enable_arc_rise_fall_swapped_fails(latch_case, tmp_path):
    case = latch_case
    tg = arc_timing(case.lib, case, case.lc.latch["enable"])
    rise, fall = tg.one("cell_rise"), tg.one("cell_fall")
    r, f = file_values(rise), file_values(fall)
    text = case.lib.read_text()
    for g, rows in sorted(((rise, f), (fall, r)), key=lambda x: -x[0].line):
        text = set_values(text, g, rows)
    twin = twin_of(case, tmp_path, text)
    en = case.lc.latch["enable"]
    arc = next(a for a in case.measured["arcs"] if a["related"] == en)
    apart = [p for p in arc["points"] if abs(p["cell_rise"] / p["cell_fall"] - 1)
             > 2.2 * lb.REL_TOL]
    assert apart, "the enable arc's rise and fall delays are too close for a swap to show"
    for kind in ("cell_rise", "cell_fall"):
        bad = [r for r in failing(twin, kind) if r.where.startswith(f"{en}->")]
        assert len(bad) >= len(apart), kind


def test_latch_enable_and_data_swapped_fails(latch_case, tmp_path):
    case = latch_case
    en, dp = case.lc.latch["enable"], case.lc.latch["data_in"]
    text = case.lib.read_text()
    m = re.search(r"latch\s*\([^)]*\)\s*\{[^}]*\}", text)
    body = m.group(0)
    swapped = re.sub(r'enable\s*:\s*"[^"]*"', f'enable : "{dp}"', body)
    swapped = re.sub(r'data_in\s*:\s*"[^"]*"', f'data_in : "{en}"', swapped)
    assert swapped != body
    twin = twin_of(case, tmp_path, text[:m.start()] + swapped + text[m.end():])
    assert sorted(r.where for r in failing(twin, "latch")) == ["data_in", "enable"]


def test_latch_rising_edge_as_falling_edge_fails(latch_case, tmp_path):
    case = latch_case
    tg = arc_timing(case.lib, case, case.lc.latch["enable"])
    twin = twin_of(case, tmp_path, set_simple(case.lib.read_text(), tg, "timing_type",
                                              "falling_edge"))
    assert [r.liberty for r in failing(twin, "timing_type")] == ["falling_edge"]


def test_latch_without_its_timing_checks_fails(latch_case, tmp_path):
    """The setup, hold and min_pulse_width timing() groups removed: each check entry fails
    ("missing"), none passes."""
    case = latch_case
    text = case.lib.read_text()
    for ttype in ("min_pulse_width", "hold_falling", "setup_falling"):
        g = check_group(write(tmp_path, case, text), case, ttype)
        start = text.rindex("timing", 0, line_offset(text, g.line) + len(text.split("\n")[g.line - 1]))
        depth, k = 0, text.index("{", start)
        while True:
            depth += {"{": 1, "}": -1}.get(text[k], 0)
            k += 1
            if depth == 0:
                break
        text = text[:start] + text[k:]
    twin = twin_of(case, tmp_path, text)
    assert not lb.read_cell(tmp_path / case.lib.name, case.cell).checks
    for entry in lb.CHECK_ENTRIES:
        rows = rows_of(twin, entry)
        assert rows and not any(r.ok for r in rows), entry
    assert not twin.ok


def test_latch_one_check_point_just_past_its_limits_fails(latch_case, tmp_path):
    """One corner of each constraint table set just past / just inside the window
    [boundary - CHECK_BELOW_S, boundary + tolerance]: only that row's verdict changes."""
    case = latch_case
    d = case.lc.defs
    caps = case.measured["checks"]["capture"]
    for ttype, kind, entry in (("setup_falling", "rise_constraint", "setup_rise"),
                               ("hold_falling", "fall_constraint", "hold_fall"),
                               ("min_pulse_width", "rise_constraint", "min_pulse_width")):
        group = check_group(case.lib, case, ttype).one(kind)
        tab = lb.read_check_table(case.lc.lib, group, d)
        if entry == "min_pulse_width":
            bound = next(p["width_s"] for p in case.measured["checks"]["pulse"]
                         if lb._close(p["en_slew_s"], tab.constrained_s[0]))
        else:
            m = next(c for c in caps if c["rising"] == (kind == "rise_constraint")
                     and lb._close(c["d_slew_s"], tab.constrained_s[0])
                     and lb._close(c["en_slew_s"], tab.related_s[0]))
            bound = m[f"{entry.split('_')[0]}_s"]
        tol = lb.check_tol(entry, bound)
        for delta, ok in ((tol + 0.5e-12, False), (tol - 0.5e-12, True),
                          (-lb.CHECK_BELOW_S - 0.5e-12, False),
                          (-lb.CHECK_BELOW_S + 0.5e-12, True)):
            rows = file_values(group)
            rows[0][0] = (bound + delta) / d.time_s
            folder = tmp_path / f"{entry}{delta}"
            folder.mkdir()
            twin = twin_of(case, folder, set_values(case.lib.read_text(), group, rows))
            key = next((r.entry, r.where) for r in twin.rows if r.entry == entry
                       and "[0" in r.where and (r.where.endswith(
                           f"slew {tab.constrained_s[0] / d.time_s:.4g}")
                           or "[0,0]" in r.where))
            only_change(case, twin, key, ok)


# ---------------------------------------------------------------- latch pieces

def test_worst_of_checks_takes_the_ratio_farthest_from_one():
    for order in ((0.9, 1.2), (1.2, 0.9)):
        cmp = lb.Comparison("c", "typ", [lb.Row("setup_rise", str(k), v, 1.0, True)
                                         for k, v in enumerate(order)])
        assert lb.worst(cmp) == {"setup_rise": 1.2}
    for order in ((0.7, 1.2), (1.2, 0.7)):
        cmp = lb.Comparison("c", "typ", [lb.Row("hold_fall", str(k), v, 1.0, True)
                                         for k, v in enumerate(order)])
        assert lb.worst(cmp) == {"hold_fall": 0.7}


def test_check_within_window():
    """Just inside / just past both ends, for a positive and a negative boundary; a hold
    doubled or halved and a setup doubled are outside (HOLD_TOL_REL < 0.5)."""
    for b in (500e-12, -500e-12):
        for entry, tol in (("setup_rise", lb.SETUP_TOL_S),
                           ("hold_fall", lb.HOLD_TOL_REL * abs(b)),
                           ("min_pulse_width", lb.PULSE_TOL_S)):
            assert lb.check_tol(entry, b) == tol
            assert lb.check_within(entry, b + tol - 0.1e-12, b)
            assert not lb.check_within(entry, b + tol + 0.1e-12, b)
            assert lb.check_within(entry, b - lb.CHECK_BELOW_S + 0.1e-12, b)
            assert not lb.check_within(entry, b - lb.CHECK_BELOW_S - 0.1e-12, b)
    hold = -500e-12
    assert not lb.check_within("hold_rise", hold / 2, hold)
    assert not lb.check_within("hold_rise", hold * 2, hold)
    assert not lb.check_within("setup_rise", 2 * 500e-12, 500e-12)


@pytest.mark.parametrize("b", [12e-12, -167e-12])
def test_hold_window_near_zero_is_absolute(b):
    """A hold boundary near 0 (a slow enable edge): the window above it is HOLD_TOL_ABS_S, not
    0.35 x |boundary|; just inside passes, just past fails, on both signs."""
    tol = lb.check_tol("hold_rise", b)
    assert tol == lb.HOLD_TOL_ABS_S > lb.HOLD_TOL_REL * abs(b)
    assert lb.check_within("hold_rise", b + tol - 0.1e-12, b)
    assert not lb.check_within("hold_rise", b + tol + 0.1e-12, b)
    assert not lb.check_within("hold_rise", b - lb.CHECK_BELOW_S - 0.1e-12, b)


def test_corner_points():
    assert lb.corner_points(3, 3) == [(0, 0), (0, 2), (2, 0), (2, 2)]
    assert lb.corner_points(2, 4) == [(0, 0), (0, 3), (1, 0), (1, 3)]
