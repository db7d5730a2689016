"""Schematic-level ngspice checks of the registry cells' CDLs (kit SG13G2 models).

Layout limits and the static-current check run on every registry cell (cells/<cell>.cdl
with its recipe; a latch in each of its held states, flow.static_current); the swing, the paper bench beside sg13g2_LevelUp, the damaged CDLs of
tests/cases and the extracted-form netlist are ls_up_x1's circuit and stay on it.
Twins at each gate's limit: the paper bench's full-swing check on behavioural stand-ins
(tests/cases/ls_up_x1_swing_*.spi: high level at 94 / 96 % of VDDH, low level at 6 / 4 %),
and the static-current ratio on every registry cell's schematic with a resistor from its
output's supply to VSS that puts the tightest state at 10.5x / 9.5x (RATIO_LIMIT 10) of the
off-device leakage measured without it.
Each simulating test calls kit_root() first: with no kit it prints `nokit` and fails (never
skips). Each ngspice run has its own run folder (runs/test_sch_*).
"""
import re
from pathlib import Path

import pytest

import planted
from flow.kit import REPO, kit_root
from flow import cells, paper_bench, static_current
from flow.spice.netlist import ngspice_subckt, read_subckt
from flow.spice.run import FULL_SWING_HIGH, FULL_SWING_LOW

SHUNT = planted.script("net_supply_shunt")   # the static check's twins, on a copy of a netlist

CDL = REPO / "cells" / "ls_up_x1.cdl"
CASES = REPO / "tests" / "cases"
VDDH = paper_bench.VDDH


def _um(v: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)(u|n)?", v.strip().lower())
    return float(m.group(1)) * {"u": 1.0, "n": 1e-3, None: 1e6}[m.group(2)]


def test_cdl_within_the_kit_models(recipe):
    """The schematics these benches simulate are the ones bslice accepts: its --describe
    (the `recipe` fixture) refuses a device outside the valid W/L range of its kit model file
    (test_12 has a twin 5 nm outside each limit and one on it), so the figures here are
    figures of devices the models cover."""
    sub = read_subckt(REPO / "cells" / f"{recipe.cell}.cdl", recipe.cell)
    assert sub.ports == recipe.ports
    assert sub.mos, f"{recipe.cell}: no transistors"
    assert {m.model for m in sub.mos} <= {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


def test_ls_up_x1_devices_and_ports():
    sub = read_subckt(CDL, "ls_up_x1")
    names = sorted(m.name for m in sub.mos)
    assert names == sorted(["MI1N", "MI1P", "MN1", "MN2", "MN3", "MP1", "MP2", "MP3",
                            "MP4", "MI2N", "MI2P"])
    assert sub.ports == ["A", "X", "VDD", "VDDH", "VSS"]


def test_m_lines_become_kit_subckt_calls():
    sub = read_subckt(CDL, "ls_up_x1")
    text = ngspice_subckt(sub)
    assert "xmn1 n2 a vss vss sg13_hv_nmos" in text.lower()
    assert not re.search(r"^M", text, re.M)


@pytest.mark.parametrize("corner", ["mos_tt", "mos_ss"])
def test_full_swing(corner):
    kit_root()
    res = paper_bench.run_bench(CDL, "ls_up_x1", [], corner, tag=f"test_sch_swing_{corner}",
                                with_ref=False)
    c = res["cells"]["ls_up_x1"]
    assert c["x_high_v"] >= FULL_SWING_HIGH * VDDH, c
    assert c["x_low_v"] <= FULL_SWING_LOW * VDDH, c
    # both output edges happened in the measured cycle
    assert c["tlh_s"] is not None and 0 < c["tlh_s"] < 20e-9, c
    assert c["thl_s"] is not None and 0 < c["thl_s"] < 20e-9, c


def test_full_swing_fails_on_weak_pull_down():
    """Negative control: the swing check must catch a cell that cannot flip."""
    kit_root()
    res = paper_bench.run_bench(CASES / "ls_up_x1_weak_mn1.cdl", "ls_up_x1", [], "mos_tt",
                                tag="test_sch_swing_neg", with_ref=False)
    assert not res["cells"]["ls_up_x1"]["full_swing"]


# The swing twins: (case, level measured, fraction of VDDH it sits at, full swing expected).
SWING_TWINS = [("ls_up_x1_swing_high_94.spi", "x_high_v", 0.94, False),
               ("ls_up_x1_swing_high_96.spi", "x_high_v", 0.96, True),
               ("ls_up_x1_swing_low_06.spi", "x_low_v", 0.06, False),
               ("ls_up_x1_swing_low_04.spi", "x_low_v", 0.04, True)]


def test_swing_twins_straddle_the_threshold():
    """94 / 96 % sit one point either side of FULL_SWING_HIGH, 6 / 4 % of FULL_SWING_LOW, and
    each expects the verdict of its side."""
    limit = {"x_high_v": FULL_SWING_HIGH, "x_low_v": FULL_SWING_LOW}
    for _, level, frac, swing in SWING_TWINS:
        assert abs(abs(frac - limit[level]) - 0.01) < 1e-12, (level, frac)
        assert swing == (frac > limit[level] if level == "x_high_v" else frac < limit[level])
    assert {(lv, ok) for _, lv, _, ok in SWING_TWINS} == {(lv, ok) for lv in limit for ok in (True, False)}


@pytest.mark.parametrize("case,level,frac,swing", SWING_TWINS)
def test_full_swing_twin(case, level, frac, swing):
    """The paper bench (flow.paper_bench.run_bench, its netlist preparation and measures) on a
    behavioural stand-in whose level sits just past or just inside the full-swing threshold;
    the other level at its rail, both edges in the measured cycle."""
    kit_root()
    res = paper_bench.run_bench(CASES / case, "ls_up_x1", [], "mos_tt",
                                tag=f"test_sch_swing_twin_{Path(case).stem}", with_ref=False)
    c = res["cells"]["ls_up_x1"]
    assert c[level] == pytest.approx(frac * VDDH, abs=1e-3), c
    other = "x_low_v" if level == "x_high_v" else "x_high_v"
    assert c[other] == pytest.approx(0.0 if other == "x_low_v" else VDDH, abs=1e-3), c
    assert 0 < c["tlh_s"] < 20e-9 and 0 < c["thl_s"] < 20e-9, c
    assert c["full_swing"] is swing, c


@pytest.fixture(scope="module")
def schematic_static():
    """get(recipe, corner): run_static of the cell's schematic, each (cell, corner) run once,
    so the ratio twins add their resistor to the very figures test_static_current checked."""
    runs = {}

    def get(recipe, corner):
        key = (recipe.cell, corner)
        if key not in runs:
            kit_root()
            runs[key] = static_current.run_static(REPO / "cells" / f"{recipe.cell}.cdl", recipe, [],
                                                  corner, tag=f"test_sch_static_{recipe.cell}_{corner}")
        return runs[key]
    return get


@pytest.mark.parametrize("corner", ["mos_tt", "mos_ss"])
def test_static_current(recipe, corner, schematic_static):
    res = schematic_static(recipe, corner)
    # a latch: its held states (inputs and output), each set by a sequence
    assert [s["state"] for s in res["states"]] == static_current.held_states(recipe)
    for s in res["states"]:
        assert s["at_rail"], s["outputs_v"]
        assert any(d["off"] for d in s["devices"])
        assert s["off_leakage_sum_a"] > 0
        # no DC path: supply current of the order of the off-device leakage
        assert s["static_a"] <= static_current.RATIO_LIMIT * s["off_leakage_sum_a"], \
            (s["static_a"], s["off_leakage_sum_a"])
        assert s["static_a"] < 1e-9      # leakage level (pA), not a fight (uA)
    assert res["pass"]


@pytest.mark.parametrize("ratio", SHUNT.TWIN_RATIOS)
def test_static_current_ratio_twin(recipe, ratio, schematic_static, check_ratio_twin):
    """cells/<cell>.cdl with a resistor drawing the output supply's current up to `ratio` x
    the off-device leakage in the tightest state: 10.5x must fail, 9.5x pass."""
    measured = schematic_static(recipe, "mos_tt")
    assert measured["pass"], static_current.summary(measured)
    ohms, twin = SHUNT.apply(
        REPO / "cells" / f"{recipe.cell}.cdl", recipe, measured, ratio,
        f"test_sch_static_twin_{recipe.cell}_{ratio:g}x")
    check_ratio_twin(measured, twin, ratio)


@pytest.mark.parametrize("case", ["ls_up_x1_weak_mn1.cdl", "ls_up_x1_leak_x.cdl"])
def test_static_current_check_fails_on_dc_path(case):
    """Negative controls: a fight (weak MN1) and a resistive leak on X (X still at rail)."""
    kit_root()
    res = static_current.run_static(CASES / case, cells.recipe("ls_up_x1"), [], "mos_tt",
                                    tag=f"test_sch_static_neg_{Path(case).stem}")
    a1 = res["states"][1]
    assert a1["state"] == {"A": 1}
    assert a1["static_a"] > 10 * a1["off_leakage_sum_a"]
    assert not res["pass"]


@pytest.mark.parametrize("corner", ["mos_tt", "mos_ss"])
def test_paper_bench_with_kit_level_up(corner):
    kit_root()
    res = paper_bench.run_bench(CDL, "ls_up_x1", [], corner, tag=f"test_sch_bench_{corner}")
    ours = res["cells"]["ls_up_x1"]
    ref = res["cells"][paper_bench.REF_NAME]
    p_load = paper_bench.CLOAD * VDDH ** 2 * paper_bench.FREQ
    for c in (ours, ref):
        assert c["full_swing"], c
        assert 0 < c["delay_s"] < 20e-9, c
        # the supply must at least pay C*VDDH^2*f; internal loss is positive
        assert c["p_total_w"] > p_load, c
        assert 0.5 < c["efficiency"] < 1.0, c
    # Sizing target: a reasonable delay at 1 pF, within 2x of the kit cell in the same deck.
    assert ours["delay_s"] < 2 * ref["delay_s"], (ours["delay_s"], ref["delay_s"])
    md = (Path(res["run_dir"]) / "paper_bench.md").read_text()
    assert "| ls_up_x1 |" in md and f"| {paper_bench.REF_NAME} |" in md


def test_benches_read_extracted_form_with_pin_order():
    """X-lines, parasitic C and another port order (tests/cases/ls_up_x1_extracted_form.spi)."""
    kit_root()
    net = CASES / "ls_up_x1_extracted_form.spi"
    pins = ["VSS", "VDDH", "X", "A", "VDD"]
    res = paper_bench.run_bench(net, "ls_up_x1", pins, "mos_tt", tag="test_sch_xform_bench",
                                with_ref=False)
    c = res["cells"]["ls_up_x1"]
    assert c["full_swing"] and 0 < c["delay_s"] < 20e-9, c
    st = static_current.run_static(net, cells.recipe("ls_up_x1"), pins, "mos_tt",
                                   tag="test_sch_xform_static")
    assert st["pass"] and len(st["states"][0]["devices"]) == 11
    with pytest.raises(ValueError):
        paper_bench.build_deck(net, "ls_up_x1", pins[:4], "mos_tt")


def test_paper_bench_hl_deck_takes_swings_and_kit_cell_from_the_recipe():
    """An HL recipe (tests/cases/ls_dn_x1_ksf): the input swings to VDDH and is timed at half
    of it, the output is timed at half of VDD, and the kit cell beside it is sg13g2_LevelDown's
    core (its four transistors from the kit file, no protection instance), driven on padres."""
    kit_root()
    rec = CASES / "ls_dn_x1_ksf.recipe"
    deck = paper_bench.build_deck(CASES / "ls_dn_x1_ksf.cdl", "ls_dn_x1", [], "mos_tt",
                                  recipe=rec)
    assert f"vdut_a a_dut 0 pulse(0 {paper_bench.VDDH} " in deck
    assert f"vref_a a_ref 0 pulse(0 {paper_bench.VDDH} " in deck
    tlh = next(l for l in deck.splitlines() if l.startswith(".meas tran dut_tlh"))
    assert f"val={paper_bench.VDDH / 2} " in tlh and f"targ v(x_dut) val={paper_bench.VDD / 2} " in tlh
    core = deck.split(f".subckt {paper_bench.HL_REF_DECK_NAME} ", 1)[1].split(".ends", 1)[0]
    assert core.split("\n", 1)[0].split() == paper_bench.HL_REF_PORTS
    assert len([l for l in core.splitlines() if l.startswith("X")]) == 4
    assert "SecondaryProtection" not in deck and "secondprot" not in deck.lower()
    assert f"xref ref_vdd 0 ref_vddh a_ref x_ref {paper_bench.HL_REF_DECK_NAME}" in deck
    # the load-power term is the output domain's: C * VDD^2 * f for HL
    meas = {"ref_ivdd": -2e-6, "ref_ivddh": 0.0, "ref_xhigh": 1.2, "ref_xlow": 0.0}
    fig = paper_bench.figures(meas, "ref", 1e-12, paper_bench.VDD)
    assert fig["p_load_w"] == pytest.approx(1e-12 * paper_bench.VDD ** 2 * paper_bench.FREQ)
    assert fig["full_swing"]
