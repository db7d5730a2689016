"""The paper bench's latch part (flow.paper_bench: latch_bench, reports/ls_dlat_x1_paper.md).

One short ngspice deck: the CLK->Q deck on the schematic of ls_dlat_x1 beside the kit pair
sg13g2_dlhq_1 -> sg13g2_LevelUp (runs/test16_clkq). The rest is Python on fixed inputs: the
bisection (a stub criterion; unequal thresholds in both key orders, so a swap of the keys'
results or of the bracket's ends fails), the setup/hold criterion on measures just inside
and just past its 10 % rail limit, a removed measure, the decks' text, and the report
section's rows as tests/test_30_cell_sim.py reads them.
Each kit-reading test calls kit_root() first: with no kit it fails (never skips).
"""
import re

import pytest

from flow import cells, paper_bench as pb
from flow.kit import REPO, fresh_run_dir, kit_root
from flow.spice.run import SimError, measures, run_deck

CELL = "ls_dlat_x1"
CDL = REPO / "cells" / f"{CELL}.cdl"


def _units(with_ref=True):
    kit_root()
    return pb.latch_units(CDL, CELL, [], cells.recipe(CELL), with_ref)


# ------------------------------------------------------------------ bisection


def _stub(thresholds, calls):
    def evaluate(pairs):
        calls.append(len(pairs))
        return [s >= thresholds[k] for k, s in pairs]
    return evaluate


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_bisection_finds_each_keys_least_passing_separation(order):
    thresholds = {"a": 0.3e-9, "b": 1.9e-9}
    brackets = {k: (-3e-9, 7e-9) for k in order}
    calls = []
    found = pb.bisect_many(_stub(thresholds, calls), brackets, steps=12)
    step = 10e-9 / 2 ** 12
    for k in order:
        assert thresholds[k] <= found[k] < thresholds[k] + step, (k, found)
    assert calls == [4] + [2] * 12          # both ends in one deck, then one deck a step


@pytest.mark.parametrize("lo_passes, hi_passes", [(True, True), (False, False), (True, False)])
def test_bisection_refuses_a_bracket_that_does_not_decide(lo_passes, hi_passes):
    def evaluate(pairs):
        n = len(pairs) // 2
        return [lo_passes] * n + [hi_passes] * n
    with pytest.raises(SimError, match="does not decide"):
        pb.bisect_many(evaluate, {"a": (-1e-9, 1e-9)}, steps=3)


def test_bisection_refuses_a_short_verdict_list():
    with pytest.raises(SimError, match="verdicts"):
        pb.bisect_many(lambda pairs: [False], {"a": (-1e-9, 1e-9)}, steps=3)


# ------------------------------------------------------------------ criterion


def _meas(s, role, start, end, mx, mn):
    return {f"{s}_{role}_start": start, f"{s}_{role}_end": end,
            f"{s}_{role}_max": mx, f"{s}_{role}_min": mn}


def _ours():
    return _units(with_ref=False)[1][0]


@pytest.mark.parametrize("end_frac, passes", [(0.905, True), (0.895, False)])
def test_setup_passes_only_when_q_ends_within_10_percent_of_the_new_rail(end_frac, passes):
    job = pb.ConstraintJob(_ours(), "setup", 1, 1e-9)
    v = pb.VDDH
    meas = _meas("s", "q", 0.0, end_frac * v, end_frac * v, 0.0)
    assert pb.constraint_pass(meas, job, "s", "test") is passes


@pytest.mark.parametrize("peak_frac, passes", [(0.095, True), (0.105, False)])
def test_hold_fails_when_q_leaves_its_old_rail_by_more_than_10_percent(peak_frac, passes):
    job = pb.ConstraintJob(_ours(), "hold", 1, 1e-9)        # old value 0
    v = pb.VDDH
    meas = _meas("s", "q", 0.0, 0.0, peak_frac * v, 0.0)
    assert pb.constraint_pass(meas, job, "s", "test") is passes


@pytest.mark.parametrize("dip_frac, passes", [(0.905, True), (0.895, False)])
def test_hold_of_a_falling_d_judges_the_dip_from_the_high_rail(dip_frac, passes):
    job = pb.ConstraintJob(_ours(), "hold", 0, 1e-9)        # old value 1
    v = pb.VDDH
    meas = _meas("s", "q", v, v, v, dip_frac * v)
    assert pb.constraint_pass(meas, job, "s", "test") is passes


def test_pair_needs_both_outputs():
    """The kit pair is judged on dlhq_1's Q (M, 1.2 V) and LevelUp's output (Q, 3.3 V)."""
    pair = _units()[1][1]
    job = pb.ConstraintJob(pair, "setup", 1, 1e-9)
    good = {**_meas("s", "m", 0.0, pb.VDD, pb.VDD, 0.0), **_meas("s", "q", 0.0, pb.VDDH, pb.VDDH, 0.0)}
    assert pb.constraint_pass(good, job, "s", "test") is True
    bad = {**good, "s_m_end": 0.5 * pb.VDD}
    assert pb.constraint_pass(bad, job, "s", "test") is False


def test_constraint_refuses_a_missing_measure_and_a_wrong_start():
    job = pb.ConstraintJob(_ours(), "hold", 1, 1e-9)
    meas = _meas("s", "q", 0.0, 0.0, 0.0, 0.0)
    for key in ("s_q_start", "s_q_end", "s_q_max"):      # a D-rising hold reads these three
        with pytest.raises(SimError, match=key):
            pb.constraint_pass({k: v for k, v in meas.items() if k != key}, job, "s", "test")
    with pytest.raises(SimError, match="starts at"):
        pb.constraint_pass({**meas, "s_q_start": 0.5 * pb.VDDH}, job, "s", "test")


# ------------------------------------------------------------------ decks


def test_paper_deck_holds_each_clock_high_and_loads_the_pairs_level_up():
    kit_root()
    deck = pb.build_latch_deck(CDL, CELL, [], "mos_tt")
    lines = deck.splitlines()
    assert "vdut_clk c_dut 0 3.3" in lines                 # CLK on VDDH, held high
    assert "vref_clk c_ref 0 1.2" in lines                 # dlhq_1's GATE on 1.2 V, held high
    assert "xdut a_dut c_dut x_dut dut_vdd dut_vddh 0 ls_dlat_x1" in lines
    # dlhq_1 (Q D GATE VDD VSS): Q on m_ref; LevelUp (vdd iovdd vss i o): i on m_ref, o loaded
    assert f"xrefl m_ref a_ref c_ref ref_vdd 0 {pb.LATCH_KIT_DECK_NAME}" in lines
    assert f"xrefu ref_vdd ref_vddh 0 m_ref x_ref {pb.REF_DECK_NAME}" in lines
    assert "cdut_load x_dut 0 1e-12" in lines and "cref_load x_ref 0 1e-12" in lines


def test_short_decks_stop_off_the_step_grid():
    """The CLK->Q and constraint decks run TRAN_TAIL past their last measure (see TRAN_TAIL)."""
    defs, units = _units()
    head = pb._latch_head("t", "mos_tt", defs)
    kq = pb.build_clkq_deck(head, units)
    cn = pb.build_constraint_deck(head, [pb.ConstraintJob(units[0], "setup", 1, 1e-9)])
    for deck, stop in ((kq, pb.KQ_STOP), (cn, pb.CN_STOP)):
        tran = [l for l in deck.splitlines() if l.startswith(".tran")]
        assert tran == [f".tran 1p {stop + pb.TRAN_TAIL} 0 {pb.SHORT_TMAX}"], tran


def test_latch_pins_refuse_a_combinational_cell():
    assert pb.latch_pins(cells.recipe(CELL)) == pb.LatchPins("D", "CLK", "Q", "VDDH")
    with pytest.raises(ValueError, match="needs a latch"):
        pb.latch_pins(cells.recipe("ls_up_x1"))


def test_clkq_deck_on_the_schematic_beside_the_kit_pair():
    """One short deck: both cells end on the new value after the clock rises, held the old one
    while it was low (clkq_figures raises otherwise), within 10 ns at 1 pF."""
    defs, units = _units()
    head = pb._latch_head("test16 clkq", "mos_tt", defs)
    run_dir = fresh_run_dir("test16_clkq")
    meas = measures(run_deck(run_dir, pb.build_clkq_deck(head, units), "clkq"))
    figs = pb.clkq_figures(meas, units, run_dir)
    assert set(figs) == {CELL, pb.LATCH_REF_NAME}
    for name, f in figs.items():
        for k in ("clkq_rise_s", "clkq_fall_s"):
            assert 0 < f[k] < 10e-9, (name, f)
        assert f["clkq_s"] == pytest.approx((f["clkq_rise_s"] + f["clkq_fall_s"]) / 2)
    # A cell that did not hold while the clock was low is refused, not measured.
    moved = {**meas, "dut_k1_q_held": pb.VDDH}
    with pytest.raises(SimError, match="did not hold"):
        pb.clkq_figures(moved, units, run_dir)
    gone = {k: v for k, v in meas.items() if k != "ref_k0_m_end"}
    with pytest.raises(SimError, match="ref_k0_m_end"):
        pb.clkq_figures(gone, units, run_dir)


# ------------------------------------------------------------------ report


def _fake_run(corner):
    fig = lambda d: {"tlh_s": d, "thl_s": d, "delay_s": d, "clkq_rise_s": d, "clkq_fall_s": d,
                     "clkq_s": d, "setup_rise_s": 1e-10, "setup_fall_s": 2e-10,
                     "hold_rise_s": -1e-10, "hold_fall_s": -2e-10, "p_vdd_w": 1e-8,
                     "p_vddh_w": 1.2e-5, "p_total_w": 1.201e-5, "p_internal_w": 1.1e-6,
                     "x_low_v": 0.0, "x_high_v": 3.3}
    return {"run_dir": f"runs/x_{corner}", "conditions": {"tmax_s": pb.TMAX},
            "constraints": {"criterion": pb.CONSTRAINT_CRITERION,
                            "resolution_s": 10e-9 / 2 ** pb.BISECT_STEPS},
            "runs": {"paper": {"decks": 1, "seconds": 1}, "clkq": {"decks": 1, "seconds": 1},
                     "constraints": {"decks": 13, "seconds": 1}},
            "cells": {CELL: fig(3e-9), pb.LATCH_REF_NAME: {**fig(2.5e-9), "latch_tlh_s": 1e-10,
                                                           "latch_thl_s": 1e-10}}}


def test_report_section_names_its_run_and_reads_as_test_30_reads_it(tmp_path):
    """The section (build/lib views of the cell, fake figures) names `--cell ls_dlat_x1`, and
    test_30's row reader and area regex find the extracted and kit rows in it."""
    kit_root()
    section = pb.latch_section({c: _fake_run(c) for c in ("mos_tt", "mos_ss")}, CELL)
    assert f"python -m flow.paper_bench --report --cell {CELL}" in section
    report = tmp_path / "r.md"
    report.write_text("# head\n\n" + section)
    rows = pb.read_report_rows(report)
    for corner in ("mos_tt", "mos_ss"):
        ours = rows[(corner, pb.ext_row(CELL))]
        assert (ours["delay (ps)"], ours["P total (uW)"]) == ("3000.0", "12.0100")
        assert rows[(corner, pb.ref_name(CELL))]["delay (ps)"] == "2500.0"
        assert ours["setup D rise (ps)"] == "100.0" and ours["hold D fall (ps)"] == "-200.0"
    w, h = pb.lef_size_um(REPO / "build" / "lib" / "lef" / f"{CELL}.lef", CELL)
    m = re.search(rf"^\| {CELL} \| LEF SIZE[^|]*\| ([0-9.]+) x ([0-9.]+) \| ([0-9.]+) \|",
                  section, re.M)
    assert m and (float(m.group(1)), float(m.group(2))) == (w, h)
