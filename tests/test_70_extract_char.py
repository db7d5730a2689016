"""Extraction, characterisation, functional-check, static-current and Verilog-model drivers.

Kit cells stand in for the drivers' own checks: sg13g2_buf_1 (lv only, one supply), the io
library's sg13g2_LevelUp (1.2 -> 3.3 V, lv + hv devices, non-inverting), sg13g2_LevelUpInv
(inverting: the functional check must reject it against a non-inverting recipe and pass it
against an inverting one) and sg13g2_nand2_1 (two inputs, negative-unate arcs with a side
input, ports in another order than its recipe). They are not registry cells, so their
recipes are written here (kit_recipe); the registry cells (cells.names()) are checked on
their schematic and on their own Magic extraction.
"""
import dataclasses
import re

import pytest

from flow import cells, static_current, verilog_model
from flow import characterize as ch
from flow.cells import Arc, Pin, Recipe
from flow.extract import ExtractError, extract, schematic_model_counts
from flow import func_check as func_check_mod
from flow.func_check import func_check, pattern
from flow.kit import NoKit, REPO, fresh_run_dir, kit_root
from flow.spice.netlist import prepare_netlist
from flow.spice.run import FULL_SWING_HIGH

try:
    KIT = kit_root()
except NoKit:
    KIT = None


@pytest.fixture(autouse=True)
def _kit():
    """Every test here needs the kit: without it the test fails saying `nokit` (never skips)."""
    if KIT is None:
        pytest.fail("nokit: no SG13G2 kit under $PDK_ROOT")


LS_PORTS = ["A", "X", "VDD", "VDDH", "VSS"]
LEVELUP_MAP = {"A": "i", "X": "o", "VDD": "vdd", "VDDH": "iovdd", "VSS": "vss"}


def kit_recipe(cell, inputs=("A",), out="X", function="A", truth=(0, 1), arcs=None,
               supplies=("VDD", "VDDH"), slews=(0.05, 0.3), loads=(0.005, 0.05),
               ports=None) -> Recipe:
    """A kit stand-in's recipe: inputs in the VDD domain, the output in the last supply's."""
    pins = ([Pin(p, "input", "VDD") for p in inputs] + [Pin(out, "output", supplies[-1])]
            + [Pin(s, "power", s) for s in supplies] + [Pin("VSS", "ground", "VSS")])
    arcs = arcs or [Arc(inputs[0], out, "positive_unate")]
    return Recipe(cell=cell, kind="combinational",
                  level_shifter="LH" if supplies[-1] == "VDDH" else "none",
                  ports=list(ports or [p.name for p in pins]), pins=pins, inputs=list(inputs),
                  outputs=[out], functions={out: function}, truth={out: list(truth)},
                  arcs=arcs, slews_ns=list(slews), loads_pf=list(loads))


LEVELUP = kit_recipe("sg13g2_LevelUp")
LEVELUP_INV = kit_recipe("sg13g2_LevelUpInv", function="!A", truth=(1, 0),
                         arcs=[Arc("A", "X", "negative_unate")])
BUF_1 = kit_recipe("sg13g2_buf_1", supplies=("VDD",))
NAND2 = kit_recipe("sg13g2_nand2_1", inputs=("A", "B"), out="Y", function="!(A&B)",
                   truth=(1, 1, 1, 0), supplies=("VDD",),
                   arcs=[Arc("A", "Y", "negative_unate", (("B", 1),)),
                         Arc("B", "Y", "negative_unate", (("A", 1),))])


def stdcell_gds():
    return KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def io_gds():
    return KIT / "libs.ref/sg13g2_io/gds/sg13g2_io.gds"


def io_cdl():
    return KIT / "libs.ref/sg13g2_io/cdl/sg13g2_io.cdl"


def kit_subckt(cdl, name: str, dest):
    """One subckt of a kit CDL copied alone (the kit files hold many cells)."""
    text = cdl.read_text()
    start = text.index(f".SUBCKT {name} ")
    dest.write_text(text[start:text.index(".ENDS", start) + 5] + "\n")
    return dest


@pytest.fixture(scope="module")
def buf1():
    return extract(stdcell_gds(), "sg13g2_buf_1", ["A", "X", "VDD", "VSS"],
                   expect_devices=4, run_name="test_extract_buf_1")


@pytest.fixture(scope="module")
def levelup():
    return extract(io_gds(), "sg13g2_LevelUp", LS_PORTS, LEVELUP_MAP,
                   run_name="test_extract_LevelUp", schematic=io_cdl())


@pytest.fixture(scope="module")
def levelup_table(levelup):
    out = ch.characterize(levelup.spice, LEVELUP, "typ", run_name="test_char_LevelUp_typ")
    return out, ch.read_table(out)


@pytest.fixture(scope="module")
def nand2():
    """The kit schematic of sg13g2_nand2_1 (ports Y A B VDD VSS, matched by name)."""
    run = fresh_run_dir("test_kit_nand2_1")
    return kit_subckt(KIT / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl",
                      "sg13g2_nand2_1", run / "nand2.cdl")


# ---------------------------------------------------------------- extraction

def test_extract_buf1_devices_ports_caps(buf1):
    assert buf1.model_counts() == {"sg13_lv_nmos": 2, "sg13_lv_pmos": 2}
    text = buf1.spice.read_text()
    assert ".subckt sg13g2_buf_1 A X VDD VSS" in text
    assert text.count("\nX") == 4 and "**" not in text
    assert buf1.caps_fF[("A", "VSS")] > 0.01
    assert 0.5 < buf1.total_cap_fF < 50
    gates = {d.g for d in buf1.devices}
    assert "A" in gates and len(gates) == 2      # A drives the first stage, one inner net


def test_extract_levelup_hv_devices_match_kit_schematic(levelup):
    assert levelup.model_counts() == schematic_model_counts(io_cdl(), "sg13g2_LevelUp")
    hv = [d for d in levelup.devices if d.model.startswith("sg13_hv_")]
    assert len(hv) == 6 and all(d.params["l"] == "0.45u" for d in hv)
    assert all(d.b in ("VSS", "VDDH") for d in hv)
    assert levelup.total_cap_fF > 1.0


def test_extract_rejects_missing_pin_label():
    with pytest.raises(ExtractError, match="VDDH"):
        extract(stdcell_gds(), "sg13g2_buf_1", LS_PORTS, run_name="test_extract_nolabel")


def test_extract_rejects_wrong_device_count():
    with pytest.raises(ExtractError, match="expected 5"):
        extract(stdcell_gds(), "sg13g2_buf_1", ["A", "X", "VDD", "VSS"], expect_devices=5,
                run_name="test_extract_badcount")


# ---------------------------------------------------------------- functional check

def test_func_check_levelup_passes_all_corners(levelup):
    res = func_check(levelup.spice, LEVELUP, ("typ", "ss_nom", "slow"),
                     run_name="test_func_LevelUp")
    for corner, rows in res.items():
        vout = {"typ": 3.3, "ss_nom": 3.3, "slow": 3.0}[corner]
        assert [r.expect for r in rows] == [0, 1, 1, 0, 1, 0, 0, 1]
        assert all(r.ok for r in rows), (corner, rows)
        highs = [r.volts for r in rows if r.expect]
        assert min(highs) >= FULL_SWING_HIGH * vout


def test_func_check_rejects_inverting_cell():
    inv = extract(io_gds(), "sg13g2_LevelUpInv", LS_PORTS, LEVELUP_MAP,
                  run_name="test_extract_LevelUpInv", schematic=io_cdl())
    as_buffer = dataclasses.replace(LEVELUP, cell="sg13g2_LevelUpInv")
    res = func_check(inv.spice, as_buffer, ("typ",), run_name="test_func_LevelUpInv")
    assert not any(r.ok for r in res["typ"])
    res = func_check(inv.spice, LEVELUP_INV, ("typ",), run_name="test_func_LevelUpInv_inv")
    assert all(r.ok for r in res["typ"])


def test_func_check_single_supply_buffer(buf1):
    res = func_check(buf1.spice, BUF_1, ("typ",), run_name="test_func_buf_1")
    assert all(r.ok for r in res["typ"])
    assert max(r.volts for r in res["typ"]) == pytest.approx(1.2, abs=0.06)


def test_pattern_walks_every_state_twice():
    states = pattern(NAND2)
    keys = [(s["A"], s["B"]) for s in states]
    assert len(keys) == 8 and sorted(keys) == sorted([(0, 0), (1, 0), (0, 1), (1, 1)] * 2)
    # Gray order: exactly one input changes from each bit to the next
    assert all(sum(a != b for a, b in zip(p, q)) == 1 for p, q in zip(keys, keys[1:]))
    assert [s["A"] for s in pattern(LEVELUP)] == [0, 1, 1, 0, 1, 0, 0, 1]


def test_func_check_two_inputs(nand2):
    """Every state of a two-input cell, and the check rejects a wrong truth table."""
    res = func_check(nand2, NAND2, ("typ", "slow"), run_name="test_func_nand2")
    for corner, rows in res.items():
        assert len(rows) == len(pattern(NAND2)) and all(r.ok for r in rows), (corner, rows)
    as_and = dataclasses.replace(NAND2, functions={"Y": "(A&B)"}, truth={"Y": [0, 0, 0, 1]})
    res = func_check(nand2, as_and, ("typ",), run_name="test_func_nand2_as_and")
    assert not any(r.ok for r in res["typ"])


# ---------------------------------------------------------------- static current

def test_static_current_two_inputs(nand2):
    res = static_current.run_static(nand2, NAND2, [], "mos_tt", tag="test_static_nand2")
    assert [s["state"] for s in res["states"]] == NAND2.states()
    for s in res["states"]:
        assert s["at_rail"] and s["off_leakage_sum_a"] > 0, s
        assert s["static_a"] <= static_current.RATIO_LIMIT * s["off_leakage_sum_a"], s
    assert res["pass"]
    # the same netlist held against a wrong truth table: outputs are not at its rails
    as_and = dataclasses.replace(NAND2, truth={"Y": [0, 0, 0, 1]})
    res = static_current.run_static(nand2, as_and, [], "mos_tt", tag="test_static_nand2_bad")
    assert not any(s["at_rail"] for s in res["states"]) and not res["pass"]


# ---------------------------------------------------------------- Verilog model

def test_verilog_model_two_inputs(tmp_path):
    """The kit's sg13g2_nand2_1 model (positional ports Y, A, B) under the recipe's
    testbench follows the recipe; against a wrong truth table the comparison fails."""
    text = (KIT / "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v").read_text()
    m = re.search(r"module sg13g2_nand2_1 \(.*?endmodule", text, re.S)
    assert m, "no sg13g2_nand2_1 in the kit's Verilog"
    model = tmp_path / "nand2.v"
    model.write_text("`timescale 1ns/10ps\n" + m.group(0) + "\n")
    got = verilog_model.simulate(model, NAND2, run_name="test_vmodel_nand2")
    assert got == verilog_model.expected(NAND2), got
    as_and = dataclasses.replace(NAND2, truth={"Y": [0, 0, 0, 1]})
    assert got != verilog_model.expected(as_and)


# ---------------------------------------------------------------- characterisation

def test_table_format_and_physics(levelup_table):
    path, t = levelup_table
    keys = [line.split()[0] + (" " + line.split()[1] if line.startswith("table") else "")
            for line in path.read_text().splitlines()]
    assert keys == ["cell", "corner", "process", "vdd", "vddh", "temp", "index_1", "index_2",
                    "arc", "table cell_rise", "table cell_fall", "table rise_transition",
                    "table fall_transition", "table rise_power", "table fall_power",
                    "pin_cap", "leakage", "leakage", "range", "range", "limit", "limit"]
    assert (t["process"], t["vdd"], t["vddh"], t["temp"]) == ("mos_tt", 1.2, 3.3, 25)
    assert t["arcs"][0]["line"] == "arc A X positive_unate"
    table = t["arcs"][0]["table"]
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        v = table[kind]
        assert len(v) == 4 and all(0.01 < x < 5 for x in v), (kind, v)
        assert v[1] > v[0] and v[3] > v[2], kind          # more load, slower
    # 10x the load: the output edge slows by at least 0.1 ns at 3.3 V
    assert table["rise_transition"][1] - table["rise_transition"][0] > 0.1
    assert all(0.01 < e < 2 for e in table["rise_power"] + table["fall_power"])
    assert 0.005 < t["pin_cap"]["A"] < 0.1                  # pF: ~9 um of gate on A
    assert set(t["leakage"]) == {"A=0", "A=1"}
    assert t["range"] == {"VDD": (1.08, 1.32), "VDDH": (3.0, 3.6)}          # spec/signoff.toml
    assert t["limit"] == {"max_transition": 1.0, "max_capacitance": 0.3}
    assert all(0 < v < 1e3 for v in t["leakage"].values())


def test_check_arc_resimulates_and_catches_a_wrong_value(levelup, levelup_table, tmp_path):
    path, _ = levelup_table
    tabled, sim, ok = ch.check_arc(path, levelup.spice, LEVELUP, "cell_rise", 1, 1,
                                   run_name="test_arccheck_LevelUp")
    assert ok and tabled > 0.3 and abs(sim - tabled) < 0.002
    bad = tmp_path / "bad.char"
    lines = path.read_text().splitlines()
    for k, line in enumerate(lines):
        if line.startswith("table cell_fall"):
            vals = line.split()
            vals[2 + 3] = ch.fmt(float(vals[2 + 3]) * 1.2)
            lines[k] = " ".join(vals)
    bad.write_text("\n".join(lines) + "\n")
    _, _, ok = ch.check_arc(bad, levelup.spice, LEVELUP, "cell_fall", 1, 1,
                            run_name="test_arccheck_LevelUp_bad")
    assert not ok


def test_characterize_is_deterministic(levelup):
    one_point = dataclasses.replace(LEVELUP, slews_ns=[0.1], loads_pf=[0.02])
    texts = [ch.characterize(levelup.spice, one_point, "fast",
                             run_name=f"test_char_det_{k}").read_text() for k in (0, 1)]
    assert texts[0] == texts[1]
    assert "corner fast\nprocess mos_ff\nvdd 1.32\nvddh 3.6\ntemp -40\n" in texts[0]


def test_characterize_two_inputs_negative_unate(nand2):
    """Every arc (with its side input), every input's capacitance, every state's leakage;
    the output rises on the input's fall."""
    out = ch.characterize(nand2, NAND2, "typ", run_name="test_char_nand2")
    t = ch.read_table(out)
    assert [a["line"] for a in t["arcs"]] == ["arc A Y negative_unate B=1",
                                              "arc B Y negative_unate A=1"]
    for arc in t["arcs"]:
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            v = arc["table"][kind]
            assert len(v) == 4 and all(0.001 < x < 2 for x in v), (kind, v)
            assert v[1] > v[0] and v[3] > v[2], kind
    assert set(t["pin_cap"]) == {"A", "B"} and all(0 < c < 0.05 for c in t["pin_cap"].values())
    assert list(t["leakage"]) == ["A=0,B=0", "A=1,B=0", "A=0,B=1", "A=1,B=1"]
    assert all(0 < v < 1e3 for v in t["leakage"].values())
    tabled, sim, ok = ch.check_arc(out, nand2, NAND2, "cell_rise", 1, 0, arc=1,
                                   run_name="test_arccheck_nand2")
    assert ok, (tabled, sim)
    with pytest.raises(ch.SimError):          # the file's arc 1 is not the recipe's arc 0
        swapped = dataclasses.replace(NAND2, arcs=NAND2.arcs[::-1])
        ch.check_arc(out, nand2, swapped, "cell_rise", 1, 0, arc=0,
                     run_name="test_arccheck_nand2_swapped")


def test_side_state_refuses_an_arc_that_cannot_switch():
    wrong = Arc("A", "Y", "negative_unate", (("B", 0),))   # with B=0, Y stays 1
    with pytest.raises(ch.SimError):
        ch.side_state(NAND2, wrong)
    assert ch.side_state(NAND2, NAND2.arcs[0]) == {"B": 1}


def test_parasitics_slow_the_extracted_cell(levelup):
    """Same point on the kit schematic and on the extraction: the extracted C adds delay."""
    run = fresh_run_dir("test_char_sch_vs_ext")
    sch = kit_subckt(io_cdl(), "sg13g2_LevelUp", run / "levelup.cdl")
    points = {}
    for name, net, roles in (("sch", sch, ("A", "VDDH", "X", "VDD", "VSS")),
                             ("ext", levelup.spice, ())):
        dut = prepare_netlist(net, run / f"{name}.sp")
        points[name] = ch.simulate_arc_point(ch.ArcJob(
            dut, LEVELUP, LEVELUP.arcs[0], ch.CORNERS["typ"], 0.1, 0.02, run / name,
            roles=roles))
    for kind in ("cell_rise", "cell_fall"):
        assert points["ext"][kind] > 1.05 * points["sch"][kind], (kind, points)
        assert points["ext"][kind] < 2.0 * points["sch"][kind], (kind, points)


# ---------------------------------------------------------------- the registry cells

# The schematic, without the layout's wiring, brings D to the latch sooner than the extracted
# netlist its windows come from: at the sequence's 50 ps past the typ hold limit it still
# stores the new value in hold slots 14 and 23 (typ and ss_nom), where the extracted cell
# keeps the old one. Its hold edges keep 0.5 ns past the limit (a functional check, not a
# timing one: the timing is the extracted netlist's).
SCHEMATIC_HOLD_MARGIN_NS = 0.5


def latch_function(netlist, recipe, tag, hold_margin_ns=func_check_mod.HOLD_MARGIN_NS):
    """A latch has no truth table: its netlist against its Verilog model on the fixed-seed
    sequence (flow.func_check.latch_func_check) at typ and ss_nom, on the typ .char's windows
    (the slow corner, on the slow .char's windows with the model annotated, runs on the
    extracted netlist in test_30)."""
    res = func_check_mod.latch_func_check(
        netlist, recipe, REPO / f"build/lib/verilog/{recipe.cell}.v",
        REPO / f"build/char/{recipe.cell}_typ.char", run_name=tag, hold_margin_ns=hold_margin_ns)
    assert res["pass"], res["mismatches"]


def test_schematic_functional(recipe):
    cdl = REPO / f"cells/{recipe.cell}.cdl"
    if recipe.kind == "latch":
        return latch_function(cdl, recipe, f"test_func_{recipe.cell}_sch", SCHEMATIC_HOLD_MARGIN_NS)
    res = func_check(cdl, recipe, ("typ", "ss_nom"), run_name=f"test_func_{recipe.cell}_sch")
    assert all(r.ok for rows in res.values() for r in rows), res
    # The slow PVT corner (1.08/3.0 V, 125 C) is slower than 4 ns bits: give it 12 ns bits.
    res = func_check(cdl, recipe, ("slow",), run_name=f"test_func_{recipe.cell}_sch_slow",
                     bit_ns=12.0)
    assert all(r.ok for rows in res.values() for r in rows), res


@pytest.fixture(scope="module")
def extracted(recipe):
    gds = REPO / f"build/lib/gds/{recipe.cell}.gds"
    if not gds.exists():
        pytest.fail(f"{gds} missing: run `make views`")
    return recipe, extract(gds, recipe.cell, list(recipe.ports),
                           run_name=f"test_extract_{recipe.cell}",
                           schematic=REPO / f"cells/{recipe.cell}.cdl")


def test_extracts_like_its_schematic(extracted):
    recipe, ex = extracted
    assert ex.model_counts() == schematic_model_counts(REPO / f"cells/{recipe.cell}.cdl",
                                                       recipe.cell)
    assert ex.total_cap_fF > 1.0
    # every PMOS in the well of its schematic body (a down shifter's VDDH is no body)
    pmos_bulks = {d.b for d in ex.devices if d.model.endswith("pmos")}
    bodies = cells.pmos_bodies(recipe.cell)
    powers = {p.name for p in recipe.pins if p.direction == "power"}
    assert bodies <= powers and pmos_bulks == bodies, (pmos_bulks, bodies, powers)


def test_extracted_functional(extracted):
    """This module's extraction is build/ext's (same_extraction), which test_30 runs against
    the Verilog model at typ and ss_nom on the same pattern and sequence (a latch also at the
    slow corner, with its twins). Here what test_30 does not run: a combinational cell at the
    slow corner (1.08 / 3.0 V, 125 C, 12 ns bits)."""
    recipe, ex = extracted
    assert same_extraction(REPO / f"build/ext/{recipe.cell}.spice", ex.spice), \
        "build/ext differs from a fresh extraction of build/lib/gds: run `make views`"
    if recipe.kind == "latch":
        return
    res = func_check(ex.spice, recipe, ("slow",), run_name=f"test_func_{recipe.cell}_slow",
                     bit_ns=12.0)
    assert all(r.ok for rows in res.values() for r in rows), res


def same_extraction(a, b) -> bool:
    """Two Magic netlists alike but for the order of their C lines and of the two nodes in
    each (and so the C names), which Magic writes in hash order."""
    def line(l):
        w = l.split()
        return " ".join(sorted(w[1:3]) + w[3:]) if l.startswith("C") and len(w) >= 4 else l

    def key(path):
        return sorted(line(l) for l in path.read_text().splitlines())
    return key(a) == key(b)


def test_table_and_one_arc(extracted):
    """The typ table `make views` characterised on build/ext/<cell>.spice (the same Magic
    extraction as this module's; not characterised twice): its shape, and one point
    re-simulated on this module's extraction with a 4x finer step."""
    recipe, ex = extracted
    out = REPO / f"build/char/{recipe.cell}_typ.char"
    if not out.is_file():
        pytest.fail(f"{out} missing: run `make views`")
    assert same_extraction(REPO / f"build/ext/{recipe.cell}.spice", ex.spice), \
        "build/ext differs from a fresh extraction of build/lib/gds: run `make views`"
    t = ch.read_table(out)
    points = len(recipe.slews_ns) * len(recipe.loads_pf)
    assert len(t["arcs"]) == len(recipe.arcs)
    for arc in t["arcs"]:
        assert all(len(v) == points for v in arc["table"].values())
        assert all(0 < x < 5 for x in arc["table"]["cell_rise"] + arc["table"]["cell_fall"])
    assert set(t["pin_cap"]) == set(recipe.inputs)
    states = recipe.held_states() if recipe.kind == "latch" else recipe.states()
    assert len(t["leakage"]) == len(states)
    tabled, sim, ok = ch.check_arc(out, ex.spice, recipe, "cell_fall", 2, 2,
                                   run_name=f"test_arccheck_{recipe.cell}")
    assert ok, (tabled, sim)


def test_pin_cap_window_must_settle(extracted, monkeypatch):
    """At slow (ss, 125 C) the input's charge flows for ns after its ramp (the first stage's
    Miller charge): the settled window gives the capacitance; a 1.5 ns window, which closes
    while the charge still moves, is refused rather than reported low."""
    recipe, ex = extracted
    run = fresh_run_dir(f"test_pincap_{recipe.cell}")
    dut = prepare_netlist(ex.spice, run / "dut.sp")
    pin = recipe.inputs[0]
    settled = ch.pin_cap(dut, recipe, ch.CORNERS["slow"], pin, run / "settled")
    assert 0.001 < settled < 0.1, settled
    monkeypatch.setattr(ch, "PIN_CAP_HOLD_NS", 1.5)
    monkeypatch.setattr(ch, "PIN_CAP_TAIL_NS", 0.5)
    with pytest.raises(ch.SimError, match="still moves"):
        ch.pin_cap(dut, recipe, ch.CORNERS["slow"], pin, run / "short")


# ---------------------------------------------------------------- the latch (ls_dlat_x1)

LATCH = "ls_dlat_x1"


def _boundary(b):
    """A monotone pass/fail with its boundary at b (passes at b and above), counting calls."""
    calls = []

    def passes(x):
        calls.append(x)
        return x >= b
    return passes, calls


@pytest.mark.parametrize("b", [-4.0 + 1e-3, 4.0 - 1e-3])
def test_bisect_boundary_just_inside_the_bracket(b):
    passes, calls = _boundary(b)
    got = ch.bisect(passes, -4.0, 4.0, 10)
    assert b <= got <= b + 8.0 / 2 ** 10, got
    assert len(calls) == 2 + 10          # the two ends, then the fixed number of steps


@pytest.mark.parametrize("b, end", [(-4.0 - 1e-3, "must fail"), (4.0 + 1e-3, "must pass")])
def test_bisect_boundary_past_a_bracket_end_raises(b, end):
    passes, _ = _boundary(b)
    with pytest.raises(ch.SimError, match=end):
        ch.bisect(passes, -4.0, 4.0, 10)


def test_bisect_returns_the_passing_value_nearest_the_boundary_both_orders():
    """Pass above b: the least passing value, not the greatest (4); pass below b (the bracket
    given the other way round, as hold is in setup's separation): the greatest, not -4."""
    res = 8.0 / 2 ** 10
    up = ch.bisect(lambda x: x >= 0.3, -4.0, 4.0, 10)
    assert 0.3 <= up <= 0.3 + res, up
    down = ch.bisect(lambda x: x <= 0.3, 4.0, -4.0, 10)
    assert 0.3 - res <= down <= 0.3, down


def test_worst_pulse_width_is_the_wider_both_orders():
    assert ch.worst_pulse_width({1: 0.25, 0: 0.5}) == 0.5
    assert ch.worst_pulse_width({1: 0.5, 0: 0.25}) == 0.5


def test_latch_char_lines_read_back(tmp_path):
    """The constraint lines the latch writer makes, and its arc and leakage lines, parsed
    back by read_table; a check line before index_c or without values is refused."""
    r = cells.recipe(LATCH)
    idx = ch.index_c(r)
    assert idx == [r.slews_ns[0], r.slews_ns[len(r.slews_ns) // 2], r.slews_ns[-1]]
    setup = {True: [0.1 * k for k in range(9)], False: [0.2 * k for k in range(9)]}
    hold = {True: [-0.1 * k for k in range(9)], False: [-0.2 * k for k in range(9)]}
    lines = (["cell ls_dlat_x1", "corner typ", "index_1 0.02 0.1", "index_2 0.001 0.1"]
             + [ch.arc_line(r, a) for a in r.arcs[:1]] + ["table cell_rise 1 2 3 4"]
             + [ch.arc_line(r, a) for a in r.arcs[1:]] + ["table cell_rise 5 6 7 8"]
             + ch.constraint_lines(r, idx, setup, hold, [0.4, 0.5, 0.6])
             + [f"leakage {ch.latch_assignment(r, st)} {k + 1}"
                for k, st in enumerate(r.held_states())])
    path = tmp_path / "latch.char"
    path.write_text("\n".join(lines) + "\n")
    t = ch.read_table(path)
    assert [a["line"] for a in t["arcs"]] == ["arc D Q positive_unate CLK=1",
                                              "arc CLK Q non_unate rising_edge"]
    assert t["arcs"][1]["table"]["cell_rise"] == [5, 6, 7, 8]
    assert t["index_c"] == idx
    assert t["checks"][("setup_falling", "D", "CLK", "rise_constraint")] == \
        pytest.approx(setup[True])
    assert t["checks"][("setup_falling", "D", "CLK", "fall_constraint")] == \
        pytest.approx(setup[False])
    assert t["checks"][("hold_falling", "D", "CLK", "fall_constraint")] == \
        pytest.approx(hold[False])
    assert t["checks"][("min_pulse_width", "CLK", "CLK", "rise_constraint")] == [0.4, 0.5, 0.6]
    assert len(t["checks"]) == 5
    assert list(t["leakage"]) == ["D=0,CLK=0,Q=0", "D=0,CLK=0,Q=1", "D=0,CLK=1,Q=0",
                                  "D=1,CLK=0,Q=0", "D=1,CLK=0,Q=1", "D=1,CLK=1,Q=1"]
    for bad in ([l for l in lines if not l.startswith("index_c")],          # no index_c
                [l if not l.startswith("check min") else "check min_pulse_width CLK CLK"
                 for l in lines]):                                           # no values
        path.write_text("\n".join(bad) + "\n")
        with pytest.raises(ch.SimError, match="check line"):
            ch.read_table(path)


def test_latch_side_state_is_the_arc_when():
    r = cells.recipe(LATCH)
    assert ch.side_state(r, r.arcs[0]) == {"CLK": 1}
    with pytest.raises(ch.SimError, match="free"):          # the enable arc holds nothing
        ch.side_state(r, r.arcs[1])


def test_latch_setup_resimulates_finer():
    """One typ setup (and hold) point of the table `make views` wrote, re-run with a 4x
    finer step (smallest D and CLK slews, D rising): within 5 % or 5 ps; the same
    re-simulation against the setup moved by 10 % either way disagrees."""
    r = cells.recipe(LATCH)
    out = REPO / f"build/char/{LATCH}_typ.char"
    if not out.is_file():
        pytest.fail(f"{out} missing: run `make views`")
    res = ch.check_constraint(out, REPO / f"build/ext/{LATCH}.spice", r, 0, 0, rising=True,
                              run_name="test_concheck_dlat")
    assert all(ok for _, _, ok in res.values()), res
    tabled, sim, _ = res["setup_falling"]
    assert 0 < tabled < 4.0
    assert not ch.constraint_agrees(tabled * 1.1, sim)
    assert not ch.constraint_agrees(tabled * 0.9, sim)
