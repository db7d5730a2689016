"""Post-extraction simulation of every registry cell (build/ext/<cell>.spice, from `make views`).

- Function: ngspice (flow.func_check.run_pattern, func_check's input pattern for the recipe)
  on the extracted netlist at mos_tt and mos_ss, 1.2 / 3.3 V; each sample of each output is
  read as 1 at >= 95 % of its domain's voltage, 0 at <= 5 %, else None (not full swing). The
  sequences must equal the Verilog model's (build/lib/verilog/<cell>.v under Icarus,
  flow.verilog_model, same pattern and instants), and the model's must be the recipe's function.
- Static current (flow.static_current): per input state of the recipe, reached by real edges
  of every input and held 20 us, static = sum of |I| of the supplies at the end of the hold;
  the off-device leakage is the sum of |Id| (0 V ammeters on both channel ends; the drain is
  the higher end of an nmos, the lower of a pmos) over the transistors whose gate-source
  voltage (source = the other end) is below 0.3 V, from the same transient. Check: static
  <= 10 x that sum, and every output at the state's rail.
- Static-current twins: the extracted netlist with a resistor from its output's supply to
  VSS that puts the tightest state at 10.5x / 9.5x the off-device leakage measured without
  it (tests/damage/net_supply_shunt.py, on a copy): 10.5x must fail, 9.5x pass.
- Damaged (every KSF cell, ls_up_x1 and ls_up_x4): the generator built with
  tests/damage/src_mn3_drain_open.diff (MN3's drain n4 left open) draws the cell into a run
  folder, Magic-extracted (flow.extract): X cannot fall after A falls, so the same comparison
  (and the static check at A=0) fails.
- Damaged (every registry cell): the only contact of a node removed from the cell's GDS
  (tests/damage/gds_only_contact_removed.py: the one Cont of a poly strap or diffusion that alone
  carries a transistor's terminal), Magic-extracted: the same comparison fails, or, for a
  floating gate whose stage still switches, the static-current check (test_20 has its kit
  LVS).
- Paper bench (flow.paper_bench, the cell beside the kit cell of its level-shifter type:
  sg13g2_LevelUp, or sg13g2_LevelDown's core) re-run at mos_tt on the extracted netlist of
  every cell with a report (reports/<cell>_paper.md; every LH and HL registry cell has one),
  at the report's time step: full swing, and the committed report's extracted delay and total
  power agree within 1 %.
Missing build files or kit: the test fails with a message (never skips).
"""
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

import planted
from flow import cells, paper_bench, static_current, verilog_model
from flow.extract import extract
from flow.func_check import FUNC_CORNERS, pattern, run_pattern, sequences
from flow.kit import REPO, NoKit, fresh_run_dir, kit_root
from flow.spice.netlist import prepare_netlist

# Cells with a paper-bench report (python -m flow.paper_bench --report --cell CELL).
PAPER = sorted(p.name[: -len("_paper.md")] for p in (REPO / "reports").glob("*_paper.md"))
CORNERS = {"mos_tt": "typ", "mos_ss": "ss_nom"}     # func_check corners at 1.2 / 3.3 V
SHUNT = planted.script("net_supply_shunt")
ONLY_CONTACT = planted.script("gds_only_contact_removed")


def need_kit():
    try:
        return kit_root()
    except NoKit as err:
        pytest.fail(f"nokit: {err}")


def need(path):
    if not path.is_file():
        pytest.fail(f"{path} missing: run `make views` before the tests")
    return path


def ext(cell):
    return need(REPO / f"build/ext/{cell}.spice")


def verilog(cell):
    return need(REPO / f"build/lib/verilog/{cell}.v")


def spice_samples(netlist, recipe, tag: str) -> dict:
    """{process: {output: sampled logic sequence}} at mos_tt and mos_ss, two ngspice at a time."""
    run_dir = fresh_run_dir(tag)
    dut = prepare_netlist(netlist, run_dir / "dut.sp")
    with ThreadPoolExecutor(max_workers=2) as pool:
        futs = {p: pool.submit(run_pattern, dut, recipe, FUNC_CORNERS[c], run_dir / c)
                for p, c in CORNERS.items()}
        return {p: sequences(f.result()) for p, f in futs.items()}


@pytest.fixture(scope="module")
def cell(recipe):
    return recipe


@pytest.fixture(scope="module")
def model_samples(cell):
    samples = verilog_model.simulate(verilog(cell.cell), cell,
                                     run_name=f"test30_vmodel_{cell.cell}")
    # the model itself must follow the recipe, or the comparison below would prove nothing
    assert samples == verilog_model.expected(cell), samples
    return samples


def test_verilog_model_delay_is_honoured(cell, tmp_path):
    """The Icarus run sees the model's specify delays: a copy whose every arc's delay
    exceeds a bit period gives wrong samples."""
    slow = tmp_path / f"{cell.cell}.v"
    text = verilog(cell.cell).read_text()
    for arc in cell.arcs:
        text, n = re.subn(rf"(\({arc.related} [-+]?=> {arc.pin}\) = )\([^)]*\);",
                          r"\g<1>(5.0, 5.0);", text)
        same = sum((a.related, a.pin) == (arc.related, arc.pin) for a in cell.arcs)
        assert n == same, f"specify path ({arc.related} => {arc.pin}) found {n} times"
    slow.write_text(text)
    got = verilog_model.simulate(slow, cell, run_name=f"test30_vmodel_slow_{cell.cell}")
    assert got != verilog_model.expected(cell), got


def test_extracted_matches_verilog_model(cell, model_samples):
    need_kit()
    got = spice_samples(ext(cell.cell), cell, f"test30_func_ext_{cell.cell}")
    for process, samples in got.items():
        assert samples == model_samples, (process, samples, model_samples)


@pytest.fixture(scope="module")
def extracted_static():
    """get(recipe, corner): run_static of the cell's extracted netlist, each (cell, corner)
    run once, so the ratio twins add their resistor to the figures checked below."""
    runs = {}

    def get(recipe, corner):
        key = (recipe.cell, corner)
        if key not in runs:
            need_kit()
            runs[key] = static_current.run_static(ext(recipe.cell), recipe, [], corner,
                                                  tag=f"test30_static_{recipe.cell}_{corner}")
        return runs[key]
    return get


@pytest.mark.parametrize("corner", ["mos_tt", "mos_ss"])
def test_extracted_static_current(cell, corner, extracted_static):
    res = extracted_static(cell, corner)
    assert [s["state"] for s in res["states"]] == cell.states()
    for s in res["states"]:
        assert s["at_rail"], (s["state"], s["outputs_v"])
        assert s["off_leakage_sum_a"] > 0 and any(d["off"] for d in s["devices"])
        assert s["static_a"] <= static_current.RATIO_LIMIT * s["off_leakage_sum_a"], \
            (s["state"], s["static_a"], s["off_leakage_sum_a"])
    assert res["pass"]


@pytest.mark.parametrize("ratio", SHUNT.TWIN_RATIOS)
def test_extracted_static_current_ratio_twin(cell, ratio, extracted_static, check_ratio_twin):
    """build/ext/<cell>.spice with a resistor drawing the output supply's current up to
    `ratio` x the off-device leakage in the tightest state: 10.5x must fail, 9.5x pass."""
    measured = extracted_static(cell, "mos_tt")
    assert measured["pass"], static_current.summary(measured)
    _, twin = SHUNT.apply(ext(cell.cell), cell, measured, ratio,
                                            f"test30_static_twin_{cell.cell}_{ratio:g}x")
    check_ratio_twin(measured, twin, ratio)


# ------------------------------------------------------- the only contact of a node removed

@pytest.fixture(scope="module")
def only_contact_netlist(cell):
    """(what was removed, Magic extraction of the cell's GDS without it)."""
    need_kit()
    c = cell.cell
    run_dir = fresh_run_dir(f"test30_only_contact_{c}")
    gds = run_dir / f"{c}.gds"
    choice = ONLY_CONTACT.apply(need(REPO / f"build/lib/gds/{c}.gds"), c, gds)
    ex = extract(gds, c, list(cell.ports), run_name=f"test30_only_contact_extract_{c}")
    return choice, ex.spice


def test_only_contact_removed_fails_the_comparison(cell, model_samples, only_contact_netlist):
    """The comparison of test_extracted_matches_verilog_model fails on the cell without the
    only contact of a node (a transistor's whole gate or diffusion cut off its net). A gate
    cut off its net floats, and ngspice holds it near 0 V (gmin): a PMOS so cut stays on, and
    where an NMOS wins against it (ls_dn_x1's MI1P against MI1N, gate A at 3.3 V) the outputs
    still follow the inputs; the static-current check must then fail (the two fight in the
    state where the NMOS is on)."""
    choice, netlist = only_contact_netlist
    assert choice.lost, choice
    got = spice_samples(netlist, cell, f"test30_func_only_contact_{cell.cell}")
    if all(samples != model_samples for samples in got.values()):
        return
    assert choice.piece == "gate", (choice, got)
    res = static_current.run_static(netlist, cell, [], "mos_tt",
                                    tag=f"test30_static_only_contact_{cell.cell}")
    assert not res["pass"], static_current.summary(res)


# ------------------------------------------------------- the KSF circuit (ls_up_x1, ls_up_x4)
# Registry cells drawn from the KSF circuit (they have its MN3, the n4 pull-down).
KSF = [c for c in cells.names() if re.search(r"^MN3 ", cells.files(c)[1].read_text(), re.M)]


@pytest.fixture(scope="module", params=KSF)
def ksf(request):
    return cells.recipe(request.param)


@pytest.fixture(scope="module")
def open_n4_netlist(ksf):
    need_kit()
    c = ksf.cell
    run_dir = fresh_run_dir(f"test30_open_n4_{c}")
    r = planted.run_generator("src_mn3_drain_open.diff", c, run_dir / "views")
    assert r.returncode == 0, f"the generator with src_mn3_drain_open.diff refused {c}: {r.stderr}"
    ex = extract(run_dir / "views/gds" / f"{c}.gds", c, list(ksf.ports),
                 run_name=f"test30_open_n4_extract_{c}")
    return ex.spice


def test_ksf_cells_found():
    assert {"ls_up_x1", "ls_up_x4"} <= set(KSF), KSF


def test_open_n4_fails_the_comparison(ksf, open_n4_netlist):
    """The comparison of test_extracted_matches_verilog_model (whose model samples equal
    verilog_model.expected) fails on the damaged cell."""
    got = spice_samples(open_n4_netlist, ksf, f"test30_func_open_n4_{ksf.cell}")
    a = [st["A"] for st in pattern(ksf)]
    falls = [k for k in range(1, len(a)) if a[k - 1] == 1 and a[k] == 0]
    for process, samples in got.items():
        assert samples != verilog_model.expected(ksf), process
        # X cannot fall: wherever the model has X low after a falling A, X stays high
        assert falls and all(samples["X"][k] == 1 for k in falls), (process, samples)


def test_open_n4_fails_the_static_check(ksf, open_n4_netlist):
    res = static_current.run_static(open_n4_netlist, ksf, [], "mos_tt",
                                    tag=f"test30_static_open_n4_{ksf.cell}")
    a0 = res["states"][0]
    assert a0["state"] == {"A": 0} and not a0["at_rail"], a0["outputs_v"]
    assert not res["pass"]


def _num(text: str) -> float:
    return float(text.split()[0])


def test_every_level_shifter_has_a_paper_report():
    shifters = [c for c in cells.names() if cells.recipe(c).level_shifter in ("LH", "HL")]
    assert shifters and set(shifters) <= set(PAPER), (shifters, PAPER)


@pytest.fixture(scope="module", params=PAPER)
def tt_bench(request):
    need_kit()
    c = request.param
    res = paper_bench.run_bench(ext(c), c, [], "mos_tt", tag=f"test30_paper_tt_{c}",
                                tmax=paper_bench.report_tmax(c))
    assert res["cells"][c]["full_swing"], res["cells"][c]
    return c, res


def report_mismatches(report, res, cell) -> list:
    """Figures of the report's extracted mos_tt rows that differ from a fresh run by > 1 %."""
    rows = paper_bench.read_report_rows(report)
    bad = []
    ref = paper_bench.ref_name(cell)
    for name, key in ((paper_bench.ext_row(cell), cell), (ref, ref)):
        row = rows.get(("mos_tt", name))
        if row is None:
            bad.append(f"no mos_tt row {name!r} (python -m flow.paper_bench --report --cell {cell})")
            continue
        c = res["cells"][key]
        for col, fresh in (("delay (ps)", c["delay_s"] * 1e12),
                           ("P total (uW)", c["p_total_w"] * 1e6)):
            if abs(_num(row[col]) - fresh) > 0.01 * abs(fresh):
                bad.append(f"{name} {col}: report {row[col]} vs fresh {fresh:.4g}")
    return bad


def test_report_extracted_tt_figures_reproduce(tt_bench):
    cell, res = tt_bench
    assert report_mismatches(need(paper_bench.report_path(cell)), res, cell) == []


def test_report_check_catches_a_stale_figure(tt_bench, tmp_path):
    """A copy of the report with the extracted tt delay 2 % off fails the same check."""
    cell, res = tt_bench
    report = need(paper_bench.report_path(cell))
    text = report.read_text()
    row = paper_bench.read_report_rows(report)[("mos_tt", paper_bench.ext_row(cell))]
    old = row["delay (ps)"]
    line = next(l for l in text.splitlines()
                if l.startswith(f"| mos_tt | {paper_bench.ext_row(cell)} |"))
    cols = line.split("|")
    idx = list(row).index("delay (ps)") + 1          # cols[0] is before the first "|"
    assert cols[idx].strip() == old
    cols[idx] = f" {float(old) * 1.02:.1f} "
    stale = tmp_path / "report.md"
    stale.write_text(text.replace(line, "|".join(cols)))
    bad = report_mismatches(stale, res, cell)
    assert len(bad) == 1 and "delay" in bad[0], bad


@pytest.mark.parametrize("cell", PAPER)
def test_report_area_is_the_lef_size(cell):
    """The report's area is the committed LEF's SIZE (regenerate after a change)."""
    report = need(paper_bench.report_path(cell))
    w, h = paper_bench.lef_size_um(need(REPO / f"lib/lef/{cell}.lef"), cell)
    text = report.read_text().split(paper_bench.SECTION_BEGIN, 1)[-1]
    m = re.search(rf"^\| {cell} \| LEF SIZE[^|]*\| ([0-9.]+) x ([0-9.]+) \| ([0-9.]+) \|",
                  text, re.M)
    assert m, f"{report}: no LEF SIZE row in the extracted section"
    assert (float(m.group(1)), float(m.group(2))) == (w, h)
    assert abs(float(m.group(3)) - w * h) <= 0.01
