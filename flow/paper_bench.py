"""The paper's measurement bench (Kursun/Secareanu/Friedman, Sec. 3), first form.

1 MHz, 50 % square wave on the input (50 ps edges), 1 pF on the output, VDD 1.2 V,
VDDH 3.3 V. Each pin swings to the supply of its domain in the cell's recipe
(flow.cells.Recipe: an LH cell's input swings to VDD and its output to VDDH, an HL cell the
other way); the recipe has one input and one output.
- delay: 50 % of the input's swing to 50 % of the output's, mean of the output-rising and
  output-falling delays;
- power: full-cycle average of the power drawn from the cell's VDD and VDDH sources
  (each cell has its own input source; its power, the charging of the cell's input gates,
  is reported apart and not counted in the total);
- internal power: that total less C * V_out^2 * f, the energy the output's supply spends
  charging the load each cycle (V_out: the output domain's voltage);
- efficiency: C * V_out^2 * f over the total power.
The cell under test (any netlist + subckt + pin roles: schematic CDL or extracted) and a kit
cell of the same level-shifter type run side by side in the same deck, each with its own
supply sources: for LH the kit's sg13g2_LevelUp, for HL the core of sg13g2_LevelDown (its
four transistors without its sg13g2_SecondaryProtection instance, driven on its inner net
padres), both read from the kit's io SPICE when the deck is written.

Usage: python -m flow.paper_bench NETLIST [--subckt ls_up_x1] [--pins "A X VDD VDDH VSS"]
       [--recipe FILE] [--corner mos_tt] [--tag NAME] [--cload 1e-12] [--tmax 1e-10]
(--recipe: the cell's recipe, checked against the .cdl beside it by bslice --describe;
default the registry's recipe of --subckt. --cload: the load on the output of both cells,
in farads; default the paper's 1 pF)
Writes runs/<tag>/paper_bench.json and .md and prints the table.
       python -m flow.paper_bench --report [--cell ls_up_x4]
re-runs the bench on build/ext/<cell>.spice (default ls_up_x1) at mos_tt and mos_ss (kit cell
beside it, plus, for LH, the Magic-extracted kit cell) and rewrites the "extracted" section of
reports/<cell>_paper.md, with areas (LEF SIZE; the kit cell's GDS outline) and widths.

A latch (recipe kind latch, LH: ls_dlat_x1) runs beside the kit pair sg13g2_dlhq_1 (stdcell
SPICE, GATE on a 1.2 V clock) -> sg13g2_LevelUp (io SPICE), 1 pF on LevelUp's output:
- the paper deck (run_bench, run_latch_bench): the clock held high (transparent), D the 1 MHz
  square wave; delay and power as above (D in A's place, Q in X's);
- CLK->Q: D takes its new value while the clock is low, then the clock rises;
- setup and hold of D against the clock's falling edge, by bisection (CONSTRAINT_CRITERION).
From the command line a latch runs all three (latch_bench); --report --cell ls_dlat_x1 adds
the pair with the Magic-extracted LevelUp to every deck and runs one ngspice at a time.
"""
import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from flow import cells
from flow.kit import REPO, fresh_run_dir, kit_root, run_stamp
from flow.spice.netlist import (Subckt, instance_line, ngspice_netlist, ngspice_subckt,
                                parse_mos, read_subckt)
from flow.spice.run import (SimError, full_swing_high, full_swing_low, measures, model_header,
                            run_deck)

VDD = 1.2
VDDH = 3.3
CLOAD = 1e-12
FREQ = 1e6
EDGE = 50e-12
PERIOD = 1.0 / FREQ
T0 = PERIOD / 4              # first A rise; the first cycle only sets the latch state
T_MEAS = T0 + PERIOD         # the measured cycle: A rises at T_MEAS, falls half a period later
T_STOP = T_MEAS + PERIOD + PERIOD / 20
# Max step 0.1 ns: power and delay within ~1 % of a 0.05 ns run (checked at mos_tt). That is
# 1 % of the total power: an HL cell's internal power is about 3 % of its total at 1 pF
# (0.3 % at 15 pF), and at 0.1 ns ls_dn_x1's read 0.052 uW where 0.02, 0.01 and 0.005 ns
# runs agree on 0.044 (+-0.001): give such a bench --tmax 1e-11.
TMAX = 1e-10

REF_NAME = "sg13g2_LevelUp"
REF_ROLES = ["VDD", "VDDH", "VSS", "A", "X"]   # .subckt sg13g2_LevelUp vdd iovdd vss i o
# The kit cell is renamed in the deck, so an extracted sg13g2_LevelUp can be the cell under test.
REF_DECK_NAME = "kitref_sg13g2_levelup"
# HL: the core of sg13g2_LevelDown (hv inverter on VDD, then an lv inverter), built from the
# kit's subckt when the deck is written: its MOS lines, without the sg13g2_SecondaryProtection
# instance that stands between the pad and the inner net padres, which the bench drives.
HL_REF_NAME = "sg13g2_LevelDown core"
HL_REF_KIT_CELL = "sg13g2_LevelDown"
HL_REF_DROPPED = "sg13g2_SecondaryProtection"
HL_REF_PORTS = ["vdd", "vss", "iovdd", "padres", "core"]   # iovdd touches no core device
HL_REF_ROLES = ["VDD", "VSS", "VDDH", "A", "X"]
HL_REF_DECK_NAME = "kitref_sg13g2_leveldown_core"
DOMAIN_VOLTS = {"VDD": VDD, "VDDH": VDDH}


def ref_netlist() -> Path:
    return kit_root() / "libs.ref/sg13g2_io/spice/sg13g2_io.spi"


def leveldown_core() -> Subckt:
    """sg13g2_LevelDown's transistors as a subckt of their own (HL_REF_PORTS), read from the
    kit's io SPICE; ValueError when the kit cell holds anything but its transistors and the
    one protection instance, or its core does not use exactly those ports."""
    full = read_subckt(ref_netlist(), HL_REF_KIT_CELL)
    body = [l for l in full.lines if not l.lstrip().startswith("*")]
    mos = [parse_mos(l) for l in body if parse_mos(l)]
    rest = [l for l in body if not parse_mos(l)]
    if len(rest) != 1 or rest[0].split()[-1] != HL_REF_DROPPED or len(mos) != 4:
        raise ValueError(f"{HL_REF_KIT_CELL} in {ref_netlist()}: expected 4 transistors and one "
                         f"{HL_REF_DROPPED}, found {len(mos)} and {rest}")
    nets = {n for m in mos for n in (m.d, m.g, m.s, m.b)}
    inner = nets - set(HL_REF_PORTS)
    if set(HL_REF_PORTS) - {"iovdd"} - nets or len(inner) != 1:
        raise ValueError(f"{HL_REF_KIT_CELL} core nets {sorted(nets)} do not fit "
                         f"ports {HL_REF_PORTS} and one inner net")
    return Subckt(f"{HL_REF_KIT_CELL}_core", list(HL_REF_PORTS), [l for l in body if parse_mos(l)], mos)


@dataclass(frozen=True)
class KitRef:
    """The kit cell run beside the cell under test."""
    name: str          # its row in the tables
    deck_name: str     # its subckt name in the deck
    roles: tuple       # the pin role of each of its ports, in port order (A in, X out)
    load: object       # () -> its Subckt, read from the kit

    def subckt(self) -> Subckt:
        return self.load()


KIT_REFS = {"LH": KitRef(REF_NAME, REF_DECK_NAME, tuple(REF_ROLES),
                         lambda: read_subckt(ref_netlist(), REF_NAME)),
            "HL": KitRef(HL_REF_NAME, HL_REF_DECK_NAME, tuple(HL_REF_ROLES), leveldown_core)}


@dataclass(frozen=True)
class Shift:
    """What the bench takes from the recipe: the input and output pins, the supply each
    swings to, and the kit cell of the same level-shifter type."""
    inp: str
    out: str
    in_domain: str
    out_domain: str
    ref: KitRef

    @property
    def v_in(self) -> float:
        return DOMAIN_VOLTS[self.in_domain]

    @property
    def v_out(self) -> float:
        return DOMAIN_VOLTS[self.out_domain]


def shift_of(recipe) -> Shift:
    """The bench's view of a level-shifter recipe (one input, one output, LH or HL)."""
    if recipe.level_shifter not in KIT_REFS:
        raise ValueError(f"{recipe.cell}: level_shifter {recipe.level_shifter}, the paper bench "
                         f"needs one of {sorted(KIT_REFS)}")
    if len(recipe.inputs) != 1 or len(recipe.outputs) != 1:
        raise ValueError(f"{recipe.cell}: the paper bench needs one input and one output, "
                         f"not {recipe.inputs} -> {recipe.outputs}")
    i, o = recipe.pin(recipe.inputs[0]), recipe.pin(recipe.outputs[0])
    want = ("VDD", "VDDH") if recipe.level_shifter == "LH" else ("VDDH", "VDD")
    if (i.domain, o.domain) != want:
        raise ValueError(f"{recipe.cell}: {recipe.level_shifter} with input on {i.domain} and "
                         f"output on {o.domain}")
    return Shift(i.name, o.name, i.domain, o.domain, KIT_REFS[recipe.level_shifter])


def recipe_of(subckt: str, recipe=None):
    """The recipe the bench reads: `recipe` (a flow.cells.Recipe, or a recipe file whose
    schematic is the .cdl beside it and whose cell is `subckt`), else the registry's `subckt`."""
    if recipe is None:
        if subckt not in cells.names():
            raise ValueError(f"{subckt} is no registry cell: give its recipe (--recipe)")
        return cells.recipe(subckt)
    if isinstance(recipe, (str, Path)):
        path = Path(recipe).resolve()
        return cells.recipe_file(path, path.with_suffix(".cdl"), subckt)
    return recipe


def _measures(tag: str, io: Shift) -> str:
    """Measure statements for one cell: input a_<tag>, output x_<tag>, its own sources."""
    half = PERIOD / 2
    t1, t2 = T_MEAS, T_MEAS + PERIOD
    v50 = io.v_out / 2
    return "\n".join([
        f".meas tran {tag}_tlh trig v(a_{tag}) val={io.v_in/2} rise=1 td={t1 - 1e-9} "
        f"targ v(x_{tag}) val={v50} rise=1 td={t1 - 1e-9}",
        f".meas tran {tag}_thl trig v(a_{tag}) val={io.v_in/2} fall=1 td={t1 + half - 1e-9} "
        f"targ v(x_{tag}) val={v50} fall=1 td={t1 + half - 1e-9}",
        f".meas tran {tag}_ivdd avg i(v{tag}_vdd) from={t1} to={t2}",
        f".meas tran {tag}_ivddh avg i(v{tag}_vddh) from={t1} to={t2}",
        f".meas tran {tag}_pin avg par('-v(a_{tag})*i(v{tag}_a)') from={t1} to={t2}",
        # X levels at the end of each half cycle (full-swing check)
        f".meas tran {tag}_xhigh find v(x_{tag}) at={t1 + half - 2e-9}",
        f".meas tran {tag}_xlow find v(x_{tag}) at={t2 - 2e-9}",
        f".meas tran {tag}_xmax max v(x_{tag}) from={t1} to={t2}",
        f".meas tran {tag}_xmin min v(x_{tag}) from={t1} to={t2}",
    ]) + "\n"


def _cell_block(tag: str, sub, roles, io: Shift, pins: tuple, name: str = "",
                cload: float = CLOAD) -> str:
    """Sources, instance and load of one cell; pins: the roles of its input and output (the
    recipe's pin names for the cell under test, A and X for the kit cell)."""
    nets = {pins[0]: f"a_{tag}", pins[1]: f"x_{tag}", "VDD": f"{tag}_vdd",
            "VDDH": f"{tag}_vddh", "VSS": "0"}
    return "\n".join([
        # each cell has its own input source, so its input power can be told apart
        f"v{tag}_a a_{tag} 0 pulse(0 {io.v_in} {T0} {EDGE} {EDGE} {PERIOD/2 - EDGE} {PERIOD})",
        f"v{tag}_vdd {tag}_vdd 0 {VDD}",
        f"v{tag}_vddh {tag}_vddh 0 {VDDH}",
        instance_line(f"x{tag}", sub, roles, nets, name),
        f"c{tag}_load x_{tag} 0 {cload}",
    ]) + "\n"


def build_deck(netlist: Path, subckt: str, roles: list, corner: str,
               with_ref: bool = True, cload: float = CLOAD, recipe=None,
               tmax: float = TMAX) -> str:
    """The deck; recipe: see recipe_of (its pin domains set the swings, its level-shifter
    type the kit cell); tmax: the transient's largest time step."""
    io = shift_of(recipe_of(subckt, recipe))
    dut = read_subckt(netlist, subckt)
    parts = [f"* paper bench: {subckt} from {netlist}, corner {corner}\n",
             model_header(corner), ".temp 27\n",
             # Gear: trapezoidal integration rings on the flat half-periods (seen as
             # sign-flipping uA supply currents), which would blur the average power.
             ".option method=gear\n",
             ngspice_netlist(netlist)]
    if with_ref:
        ref = io.ref.subckt()
        parts.append(ngspice_subckt(ref, rename=io.ref.deck_name))
    parts.append(_cell_block("dut", dut, roles, io, (io.inp, io.out), cload=cload))
    parts.append(_measures("dut", io))
    if with_ref:
        parts.append(_cell_block("ref", ref, list(io.ref.roles), io, ("A", "X"),
                                 io.ref.deck_name, cload))
        parts.append(_measures("ref", io))
    parts.append(f".tran 1p {T_STOP} 0 {tmax}\n.end\n")
    return "".join(parts)


def figures(meas: dict, tag: str, cload: float = CLOAD, vout: float = VDDH) -> dict:
    """Per-cell figures from the measures; a missing measure (e.g. no output edge) -> None.
    vout: the voltage of the output's domain (load power, full swing)."""
    g = lambda k: meas.get(f"{tag}_{k}")
    out = {"tlh_s": g("tlh"), "thl_s": g("thl"),
           "x_high_v": g("xhigh"), "x_low_v": g("xlow"),
           "x_max_v": g("xmax"), "x_min_v": g("xmin")}
    out["delay_s"] = (None if out["tlh_s"] is None or out["thl_s"] is None
                      else (out["tlh_s"] + out["thl_s"]) / 2)
    if g("ivdd") is not None and g("ivddh") is not None:
        # Source current is positive into the + node; a delivering source reads negative.
        p_vdd = -g("ivdd") * VDD
        p_vddh = -g("ivddh") * VDDH
        out.update(p_vdd_w=p_vdd, p_vddh_w=p_vddh, p_total_w=p_vdd + p_vddh,
                   p_load_w=cload * vout ** 2 * FREQ,
                   p_internal_w=p_vdd + p_vddh - cload * vout ** 2 * FREQ)
        # No supply power, no efficiency: a behavioural stand-in (tests/cases) drives X
        # from ideal sources and draws nothing from VDD or VDDH.
        out["efficiency"] = (out["p_load_w"] / out["p_total_w"] if out["p_total_w"] > 0
                             else None)
    # Power drawn from the ideal input source (charging the cell's input gates); not in
    # p_total (the paper's circuit power), reported so the two cells' inputs can be compared.
    out["p_input_w"] = g("pin")
    out["full_swing"] = (out["x_high_v"] is not None and out["x_low_v"] is not None
                         and full_swing_high(out["x_high_v"], vout)
                         and full_swing_low(out["x_low_v"], vout))
    return out


def run_bench(netlist, subckt="ls_up_x1", roles=None, corner="mos_tt", tag=None,
              with_ref=True, cload=CLOAD, recipe=None, tmax=TMAX) -> dict:
    """recipe: see recipe_of (default: the registry's recipe of `subckt`); tmax: see TMAX."""
    kit_root()
    netlist = Path(netlist).resolve()
    rec = recipe_of(subckt, recipe)
    if is_latch(rec):
        # A latch's paper deck (clock held high); its CLK->Q and constraints: latch_bench.
        return run_latch_bench(netlist, subckt, roles, corner, tag, with_ref, cload, rec, tmax)
    io = shift_of(rec)
    run_dir = fresh_run_dir(tag or f"paper_bench_{subckt}_{corner}")
    deck = build_deck(netlist, subckt, roles or [], corner, with_ref, cload, rec, tmax)
    meas = measures(run_deck(run_dir, deck))
    result = {"netlist": str(netlist), "subckt": subckt, "corner": corner,
              "recipe": str(rec.recipe_path), "level_shifter": rec.level_shifter,
              "conditions": {"vdd": VDD, "vddh": VDDH, "cload_f": cload, "freq_hz": FREQ,
                             "edge_s": EDGE, "tmax_s": tmax, "input": f"{io.inp} on {io.in_domain}",
                             "output": f"{io.out} on {io.out_domain}",
                             "power_from": "VDD and VDDH sources of the cell",
                             "efficiency": f"C*{io.out_domain}^2*f / (P_VDD + P_VDDH)"},
              "cells": {}, "run_dir": str(run_dir)}
    dut_key = subckt if subckt not in (REF_NAME, io.ref.name) else f"{subckt} (under test)"
    result["cells"][dut_key] = figures(meas, "dut", cload, io.v_out)
    if with_ref:
        result["cells"][io.ref.name] = figures(meas, "ref", cload, io.v_out)
    (run_dir / "paper_bench.json").write_text(json.dumps(result, indent=2))
    (run_dir / "paper_bench.md").write_text(markdown(result))
    return result


def markdown(result: dict) -> str:
    if result.get("kind") == "latch":
        return latch_markdown(result)
    f = lambda v, s, d: "n/a" if v is None else f"{v * s:.{d}f}"
    cond = result["conditions"]
    cload = cond["cload_f"]
    rows = [f"Corner {result['corner']}, VDD {VDD} V, VDDH {VDDH} V, {FREQ/1e6:g} MHz, "
            f"C_L {cload*1e12:g} pF, max step {cond['tmax_s']*1e12:g} ps, input {cond['input']}, "
            f"output {cond['output']}; power from "
            f"VDD+VDDH sources; efficiency = {cond['efficiency'].split(' / ')[0]} / P.",
            "",
            "| cell | t_LH (ps) | t_HL (ps) | delay (ps) | P_VDD (uW) | P_VDDH (uW) | "
            "P total (uW) | P internal (uW) | efficiency | P from A source (uW) | X low / high (V) |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, c in result["cells"].items():
        rows.append(f"| {name} | {f(c['tlh_s'], 1e12, 0)} | {f(c['thl_s'], 1e12, 0)} | "
                    f"{f(c['delay_s'], 1e12, 0)} | {f(c.get('p_vdd_w'), 1e6, 3)} | "
                    f"{f(c.get('p_vddh_w'), 1e6, 3)} | {f(c.get('p_total_w'), 1e6, 3)} | "
                    f"{f(c.get('p_internal_w'), 1e6, 3)} | {f(c.get('efficiency'), 100, 1)} % | "
                    f"{f(c.get('p_input_w'), 1e6, 4)} | "
                    f"{f(c['x_low_v'], 1, 3)} / {f(c['x_high_v'], 1, 3)} |")
    return "\n".join(rows) + "\n"


# ---------------------------------------------------------------- the report's extracted section

REPORT_CELL = "ls_up_x1"     # --report's default cell; --cell names another level shifter


def report_path(cell: str = REPORT_CELL) -> Path:
    return REPO / "reports" / f"{cell}_paper.md"


def ext_netlist(cell: str = REPORT_CELL) -> Path:
    return REPO / "build" / "ext" / f"{cell}.spice"


def ext_row(cell: str = REPORT_CELL) -> str:
    return f"{cell} (extracted)"


REPORT = report_path()
LEF = REPO / "build" / "lib" / "lef" / "ls_up_x1.lef"
REPORT_CORNERS = ("mos_tt", "mos_ss")
SECTION_BEGIN = "<!-- extracted:begin (python -m flow.paper_bench --report) -->"
SECTION_END = "<!-- extracted:end -->"
EXT_ROW = ext_row()
REF_EXT_ROW = "sg13g2_LevelUp (Magic-extracted)"
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "um": 1e-6, "m": 1e-3, "": 1.0}


def _si(text: str) -> float:
    import re
    m = re.fullmatch(r"([-+0-9.eE]+)(um|[fpnum]?)", text.strip().lower())
    if not m:
        raise ValueError(f"bad value {text!r}")
    return float(m.group(1)) * _SCALE[m.group(2)]


def total_width_um(netlist, subckt: str) -> float:
    """Sum of W * m over the transistors of `subckt` (w is the device's total width;
    an extracted netlist lists each finger as its own device)."""
    sub = read_subckt(Path(netlist), subckt)
    return sum(_si(m.params["w"]) * float(m.params.get("m", 1)) for m in sub.mos) * 1e6


def lef_size_um(lef=LEF, macro: str = "ls_up_x1") -> tuple:
    import re
    text = Path(lef).read_text()
    m = re.search(rf"MACRO {macro}\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", text, re.S)
    if not m:
        raise ValueError(f"no SIZE for {macro} in {lef}")
    return float(m.group(1)), float(m.group(2))


def gds_extent_um(gds, cell: str) -> dict:
    """{"prBoundary": (w, h) or None, "bbox": (w, h)} of a GDS cell in um; prBoundary is
    layer 189/4, bbox covers all its layers."""
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(gds))
    c = layout.cell(cell)
    if c is None:
        raise ValueError(f"cell {cell} not in {gds}")
    size = lambda box: (box.width() * layout.dbu, box.height() * layout.dbu)
    li = layout.find_layer(189, 4)
    pr = c.bbox_per_layer(li) if li is not None else kdb.Box()
    return {"prBoundary": None if pr.empty() else size(pr), "bbox": size(c.bbox())}


def _extract_levelup(cell: str):
    """The kit cell extracted in a run folder of the report's own (`cell`'s), so reports of
    two cells can run side by side."""
    from flow.extract import extract
    root = kit_root()
    ex = extract(root / "libs.ref/sg13g2_io/gds/sg13g2_io.gds", REF_NAME,
                 ["A", "X", "VDD", "VDDH", "VSS"],
                 {"A": "i", "X": "o", "VDD": "vdd", "VDDH": "iovdd", "VSS": "vss"},
                 run_name=f"paper_report_extract_LevelUp_{cell}",
                 schematic=root / "libs.ref/sg13g2_io/cdl/sg13g2_io.cdl")
    return ex.spice


# The report's largest time step per level-shifter type: an HL cell's internal power is a few
# % of its total (TMAX), so its report runs at 0.02 ns; LH reports keep the bench's default.
# At 0.02 ns ls_dn_x1's extracted figures (1 pF, mos_tt / mos_ss) are those of a 0.01 ns run
# to 0.6 ps and 0.0001 uW, the LevelDown core's to 0.5 ps and 0.0002 uW (run_bench at commit
# 520f385, 2026-12-17), in half the time.
REPORT_TMAX = {"LH": TMAX, "HL": 2e-11}


def report_shift(cell: str) -> Shift:
    return shift_of(cells.recipe(cell))


def ref_name(cell: str) -> str:
    """The kit cell's row in the cell's report (sg13g2_LevelUp, the LevelDown core, or for a
    latch the kit pair sg13g2_dlhq_1 + sg13g2_LevelUp)."""
    if is_latch(cells.recipe(cell)):
        return LATCH_REF_NAME
    return report_shift(cell).ref.name


def report_runs(corners=REPORT_CORNERS, cell: str = REPORT_CELL) -> dict:
    """{corner: {row name: figures}} for the extracted section; two ngspice at a time. LH: the
    Magic-extracted kit cell runs too; HL: the kit's LevelDown is drawn with its protection, so
    no extraction of its core alone is run."""
    from concurrent.futures import ThreadPoolExecutor
    netlist = ext_netlist(cell)
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} missing: run `make views` first")
    rec = cells.recipe(cell)
    io = shift_of(rec)
    tmax = REPORT_TMAX[rec.level_shifter]
    ref_ext = _extract_levelup(cell) if rec.level_shifter == "LH" else None
    out = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {c: (pool.submit(run_bench, netlist, cell, [], c,
                                f"paper_report_ext_{cell}_{c}", True, CLOAD, rec, tmax),
                    ref_ext and pool.submit(run_bench, ref_ext, REF_NAME, [], c,
                                            f"paper_report_refext_{cell}_{c}", False, CLOAD,
                                            rec, tmax)) for c in corners}
        for c, (ours, ref) in jobs.items():
            r1 = ours.result()
            out[c] = {ext_row(cell): r1["cells"][cell], io.ref.name: r1["cells"][io.ref.name]}
            if ref:
                out[c][REF_EXT_ROW] = ref.result()["cells"][f"{REF_NAME} (under test)"]
    return out


def _row(corner: str, name: str, c: dict) -> str:
    f = lambda v, s, d: "n/a" if v is None else f"{v * s:.{d}f}"
    return (f"| {corner} | {name} | {f(c['tlh_s'], 1e12, 1)} | {f(c['thl_s'], 1e12, 1)} | "
            f"{f(c['delay_s'], 1e12, 1)} | {f(c.get('p_vdd_w'), 1e6, 4)} | "
            f"{f(c.get('p_vddh_w'), 1e6, 4)} | {f(c.get('p_total_w'), 1e6, 4)} | "
            f"{f(c.get('p_internal_w'), 1e6, 4)} | {f(c.get('efficiency'), 100, 2)} % | "
            f"{f(c['x_low_v'], 1, 3)} / {f(c['x_high_v'], 1, 3)} |")


def extracted_section(runs: dict, cell: str = REPORT_CELL) -> str:
    root = kit_root()
    rec = cells.recipe(cell)
    io = shift_of(rec)
    lh = rec.level_shifter == "LH"
    kit_cell = REF_NAME if lh else HL_REF_KIT_CELL
    ref_sub = io.ref.subckt()
    w, h = lef_size_um(REPO / "build" / "lib" / "lef" / f"{cell}.lef", cell)
    ours_gds = gds_extent_um(REPO / "build" / "lib" / "gds" / f"{cell}.gds", cell)
    ref_gds = gds_extent_um(root / "libs.ref/sg13g2_io/gds/sg13g2_io.gds", kit_cell)
    if ref_gds["prBoundary"]:
        ref_kind, (rw, rh) = "GDS prBoundary 189/4", ref_gds["prBoundary"]
    else:
        ref_kind, (rw, rh) = "GDS bbox of all layers (it has no prBoundary)", ref_gds["bbox"]
    gw, gh = ours_gds["bbox"]
    netlist = ext_netlist(cell)
    n_dev = len(read_subckt(netlist, cell).mos)
    w_ours = total_width_um(netlist, cell)
    w_ref = sum(_si(m.params["w"]) * float(m.params.get("m", 1)) for m in ref_sub.mos) * 1e6
    tmax = REPORT_TMAX[rec.level_shifter]
    if lh:
        beside = (f"{REF_NAME} is the kit io SPICE in the same deck; the Magic-extracted kit cell "
                  "(same extraction flow, from the kit GDS) runs alone in its own deck.")
    else:
        beside = (f"{io.ref.name} is the four transistors of the kit's {HL_REF_KIT_CELL} (io "
                  f"SPICE, without its {HL_REF_DROPPED}, driven on its inner net padres) in the "
                  "same deck; no extraction of that core alone is run (the kit draws it with "
                  "its protection).")
    lines = [SECTION_BEGIN, "## Extracted layout (paper bench, first form)", "",
             "Written by " + run_stamp("python -m flow.paper_bench --report"
                                       + ("" if cell == REPORT_CELL else f" --cell {cell}"))
             + " (two ngspice at once; re-run it after a layout change; "
             "tests/test_31_paper_recheck.py re-simulates every row with its own bench (tests/paper_recheck.py, apart from this one) and holds every figure of this section to it).",
             f"Netlist: `build/ext/{cell}.spice` (Magic, devices + C, {n_dev} devices) of "
             f"`build/lib/gds/{cell}.gds`. The bench (1 MHz, 1 pF, 50 ps edges, "
             f"VDD {VDD} V, VDDH {VDDH} V, 27 C, Gear, max step {tmax * 1e9:g} ns"
             + ("" if lh else f"; input {io.inp} on {io.in_domain}, output {io.out} on "
                f"{io.out_domain}, load power C*{io.out_domain}^2*f")
             + f"); {beside}", "",
             "| corner | cell | t_LH (ps) | t_HL (ps) | delay (ps) | P_VDD (uW) | P_VDDH (uW) | "
             "P total (uW) | P internal (uW) | efficiency | X low / high (V) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, rows in runs.items():
        for name, c in rows.items():
            lines.append(_row(corner, name, c))
    ref_dev = (f"io SPICE, {len(ref_sub.mos)} devices" if lh else
               f"io SPICE, its {len(ref_sub.mos)} core devices")
    lines += ["", "| cell | outline | W x H (um) | area (um^2) | total transistor W (um) |",
              "|---|---|---|---|---|",
              f"| {cell} | LEF SIZE (build/lib/lef) | {w:.3f} x {h:.3f} | {w * h:.2f} | "
              f"{w_ours:.2f} (extracted, {n_dev} devices) |",
              f"| {cell} | GDS bbox of all layers | {gw:.3f} x {gh:.3f} | {gw * gh:.2f} | |",
              f"| {kit_cell} | {ref_kind} | {rw:.3f} x {rh:.3f} | {rw * rh:.2f} | "
              f"{w_ref:.2f} ({ref_dev}) |", ""]
    if lh:
        lines.append("sg13g2_LevelUp has no LEF and no prBoundary: its outline is the bounding box "
                     "of all its shapes in `libs.ref/sg13g2_io/gds/sg13g2_io.gds` (NWell and "
                     "ThickGateOx overhang the Activ/Metal1 extent; in the io ring it sits inside a pad "
                     f"cell). The {cell} rows give its LEF SIZE and, like for like, its own GDS bbox.")
    else:
        lines.append(f"{kit_cell}'s outline is that of the whole kit cell in "
                     "`libs.ref/sg13g2_io/gds/sg13g2_io.gds`, its "
                     f"{HL_REF_DROPPED} included: it bounds the core's area from above, it is not "
                     f"the core's. The {cell} rows give its LEF SIZE and its own GDS bbox.")
    lines.append("")
    tt = runs.get("mos_tt")
    if tt:
        o, r = tt[ext_row(cell)], tt[io.ref.name]
        area = (f"in {w * h / (rw * rh):.2f}x its area (LEF SIZE vs kit bbox) and " if lh else
                f"in {w * h / (rw * rh):.2f}x the whole kit cell's area (LEF SIZE vs kit bbox) and ")
        lines.append(f"At mos_tt the extracted {cell} is {o['delay_s'] / r['delay_s']:.2f}x the "
                     f"kit cell's delay (io SPICE) and {o['p_internal_w'] / r['p_internal_w']:.2f}x "
                     f"its internal power, {area}"
                     f"{w_ours / w_ref:.2f}x its transistor width.")
    lines.append(SECTION_END)
    return "\n".join(lines) + "\n"


def write_report(path=None, corners=REPORT_CORNERS, cell: str = REPORT_CELL) -> str:
    """Replace (or append) the extracted section of the cell's report; return the section."""
    path = report_path(cell) if path is None else path
    if is_latch(cells.recipe(cell)):
        section = latch_section(latch_report_runs(corners, cell), cell)
    else:
        section = extracted_section(report_runs(corners, cell), cell)
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    if SECTION_BEGIN in text and SECTION_END in text:
        head, rest = text.split(SECTION_BEGIN, 1)
        tail = rest.split(SECTION_END, 1)[1].lstrip("\n")
        text = head + section + ("\n" + tail if tail else "")
    else:
        text = text.rstrip("\n") + "\n\n" + section
    path.write_text(text)
    return section


def read_report_rows(path=REPORT) -> dict:
    """{(corner, cell): {column: text}} from the extracted section's figure table."""
    text = Path(path).read_text()
    if SECTION_BEGIN not in text:
        raise ValueError(f"{path}: no extracted section")
    body = text.split(SECTION_BEGIN, 1)[1].split(SECTION_END, 1)[0]
    rows, header = {}, None
    for line in body.splitlines():
        if not line.startswith("|"):
            header = None if not line.strip() else header
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if cells[0] == "corner":
            header = cells
        elif header and not set(cells[0]) <= set("-"):
            rows[(cells[0], cells[1])] = dict(zip(header, cells))
    return rows


# ---------------------------------------------------------------- latches

# A level-shifting latch (recipe kind "latch", LH: D on VDD, Q on VDDH, Q = IQ) against the
# kit's pair that does its job: sg13g2_dlhq_1 (the core latch, its GATE on a 1.2 V clock,
# from the kit's stdcell SPICE) whose Q drives sg13g2_LevelUp (io SPICE), 1 pF on LevelUp's
# output. Every deck holds all cells side by side, each with its own sources:
# - the paper deck (run_latch_bench): the paper's method with the clock held high, so the
#   latch is transparent: D a 1 MHz square wave, D->Q delay and power measured exactly as a
#   combinational cell's (_measures, figures); the clock is a DC source, not in the power;
# - the CLK->Q deck: D takes its new value while the clock is low, then the clock rises;
# - the constraint decks: setup and hold of D against the clock's falling edge, by a
#   bisection whose every step is one deck with all cells and cases.
LATCH_KIT_CELL = "sg13g2_dlhq_1"
LATCH_KIT_DECK_NAME = "kitref_sg13g2_dlhq_1"
LATCH_KIT_ROLES = ("Q", "D", "CLK", "VDD", "VSS")   # .subckt sg13g2_dlhq_1 Q D GATE VDD VSS
LATCH_REF_NAME = "sg13g2_dlhq_1 + sg13g2_LevelUp"
LATCH_REF_EXT_NAME = "sg13g2_dlhq_1 + sg13g2_LevelUp (Magic-extracted)"
REF_EXT_DECK_NAME = "kitext_sg13g2_levelup"
# The short decks (CLK->Q, constraints) resolve edges of 50 ps: max step 10 ps.
SHORT_TMAX = 1e-11
# Their transient runs this far past the last measure: ngspice-45 aborted the CLK->Q deck
# at its stop time ("Timestep too small ... at time = 6e-08") whenever the stop time was a
# whole number of 10 ps steps (60 ns, 59.7 ns; any cell's supply branch); 60.0037 ns ran,
# as did 20 ps and 100 ps steps (CLK->Q within 0.3 % of the 10 ps run at 20 ps).
TRAN_TAIL = 3.7e-12
# CLK->Q deck: the clock is high from t = 0 (the operating point sets the old value), falls
# (50 %) at KQ_FALL; D takes its new value at KQ_D; the clock rises at KQ_RISE.
KQ_FALL, KQ_D, KQ_RISE, KQ_STOP = 5e-9, 10e-9, 20e-9, 60e-9
# Constraint decks: the clock is high from t = 0 and falls (50 %) at CN_EDGE; D's edge (50 %)
# is at CN_EDGE - s for setup (s = t(CLK 50 %) - t(D 50 %)) and CN_EDGE + s for hold
# (s = t(D 50 %) - t(CLK 50 %)); Q is judged from CN_START to CN_STOP.
CN_START, CN_EDGE, CN_STOP = 2e-9, 10e-9, 50e-9
# Separations (s) at which setup must fail (first) and pass (second); hold likewise. Setup
# fails at -3 ns (D moves after the clock fell) and passes at 7 ns; hold fails at -7 ns (D
# moves well before the clock falls, so it is written) and passes at 3 ns.
SETUP_BRACKET = (-3e-9, 7e-9)
HOLD_BRACKET = (-7e-9, 3e-9)
BISECT_STEPS = 12             # 10 ns / 2^12 = 2.4 ps
# A node is on a rail when within this fraction of its swing (the characteriser's criterion).
RAIL_FRACTION = 0.10
CONSTRAINT_CRITERION = (
    "setup: the least s = t(CLK 50 %) - t(D 50 %) at which every observed output ends "
    f"({(CN_STOP - CN_EDGE) * 1e9:g} ns after the clock's falling edge) within "
    f"{RAIL_FRACTION:.0%} of its swing of the new value's rail; hold: the least "
    "s = t(D 50 %) - t(CLK 50 %) at which every observed output never leaves its old rail by "
    f"more than {RAIL_FRACTION:.0%} of its swing and ends there. Observed outputs: the cell's "
    f"Q; for the kit pair both {LATCH_KIT_CELL}'s Q and LevelUp's output.")


def stdcell_netlist() -> Path:
    return kit_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def stdcell_lef() -> Path:
    return kit_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def is_latch(recipe) -> bool:
    return recipe.kind == "latch"


@dataclass(frozen=True)
class LatchPins:
    d: str
    clk: str
    q: str
    clk_domain: str


def latch_pins(recipe) -> LatchPins:
    """The latch bench's view of a recipe: data D on VDD, enable CLK, one output on VDDH
    that follows the stored value (IQ); ValueError naming the recipe otherwise."""
    if not is_latch(recipe):
        raise ValueError(f"{recipe.cell}: kind {recipe.kind}, the latch bench needs a latch")
    if recipe.level_shifter != "LH":
        raise ValueError(f"{recipe.cell}: level_shifter {recipe.level_shifter}; the latch "
                         f"bench's kit pair ({LATCH_REF_NAME}) is LH")
    if len(recipe.outputs) != 1 or len(recipe.inputs) != 2:
        raise ValueError(f"{recipe.cell}: the latch bench needs inputs data and enable and one "
                         f"output, not {recipe.inputs} -> {recipe.outputs}")
    d, clk, q = recipe.latch["data_in"], recipe.latch["enable"], recipe.outputs[0]
    if (recipe.pin(d).domain, recipe.pin(q).domain) != ("VDD", "VDDH"):
        raise ValueError(f"{recipe.cell}: data {d} on {recipe.pin(d).domain} and output {q} on "
                         f"{recipe.pin(q).domain}, the bench needs VDD and VDDH")
    if recipe.latch_output(q, 1) != 1:
        raise ValueError(f"{recipe.cell}: output {q} is the inverted state; the bench needs IQ")
    return LatchPins(d, clk, q, recipe.pin(clk).domain)


@dataclass(frozen=True)
class LatchUnit:
    """One cell of the latch decks: the cell under test or a kit pair."""
    name: str          # its row in the tables
    tag: str           # its prefix in the deck
    clk_v: float       # its clock's swing
    observe: tuple     # ((net role, volts), ...): "Q" (carries the load), "M" (dlhq_1's Q)
    place: object      # (instance name, {role: net}) -> its instance lines


def _latch_nets(s: str) -> dict:
    return {"D": f"d_{s}", "CLK": f"c_{s}", "Q": f"q_{s}", "M": f"m_{s}",
            "VDD": f"{s}_vdd", "VDDH": f"{s}_vddh"}


def latch_units(netlist: Path, cell: str, roles: list, recipe, with_ref: bool = True,
                ref_ext=None) -> tuple:
    """(subckt definitions for the deck, [LatchUnit]): the cell under test, then (with_ref)
    the kit pair, then (ref_ext: a Magic-extracted sg13g2_LevelUp netlist, ports A X VDD
    VDDH VSS) the pair with that LevelUp."""
    pins = latch_pins(recipe)
    dut = read_subckt(netlist, cell)
    defs = [ngspice_netlist(netlist)]

    def ours(inst, n):
        return instance_line(inst, dut, roles, {pins.d: n["D"], pins.clk: n["CLK"],
                                                pins.q: n["Q"], "VDD": n["VDD"],
                                                "VDDH": n["VDDH"], "VSS": "0"}) + "\n"

    units = [LatchUnit(cell, "dut", DOMAIN_VOLTS[pins.clk_domain], (("Q", VDDH),), ours)]
    if not with_ref:
        return "".join(defs), units
    dl = read_subckt(stdcell_netlist(), LATCH_KIT_CELL)
    lu = read_subckt(ref_netlist(), REF_NAME)
    defs += [ngspice_subckt(dl, rename=LATCH_KIT_DECK_NAME), ngspice_subckt(lu, rename=REF_DECK_NAME)]

    def pair(level_up, lu_roles, lu_deck_name):
        def place(inst, n):
            return (instance_line(f"{inst}l", dl, list(LATCH_KIT_ROLES),
                                  {"Q": n["M"], "D": n["D"], "CLK": n["CLK"], "VDD": n["VDD"],
                                   "VSS": "0"}, LATCH_KIT_DECK_NAME) + "\n"
                    + instance_line(f"{inst}u", level_up, lu_roles,
                                    {"A": n["M"], "X": n["Q"], "VDD": n["VDD"],
                                     "VDDH": n["VDDH"], "VSS": "0"}, lu_deck_name) + "\n")
        return place

    observe = (("M", VDD), ("Q", VDDH))
    units.append(LatchUnit(LATCH_REF_NAME, "ref", VDD, observe, pair(lu, REF_ROLES, REF_DECK_NAME)))
    if ref_ext is not None:
        ext = read_subckt(Path(ref_ext), REF_NAME)
        defs.append(ngspice_subckt(ext, rename=REF_EXT_DECK_NAME))
        units.append(LatchUnit(LATCH_REF_EXT_NAME, "rex", VDD, observe,
                               pair(ext, [], REF_EXT_DECK_NAME)))
    return "".join(defs), units


def _latch_head(title: str, corner: str, defs: str) -> str:
    return "".join([f"* {title}, corner {corner}\n", model_header(corner), ".temp 27\n",
                    ".option method=gear\n", defs])


def _steps(volts: float, start: int, edges) -> str:
    """pwl of a source at `start` (0/1 of volts) that moves to each (t 50 %, value) of edges
    in a linear edge of EDGE centred on t."""
    pts, level = [(0.0, start * volts)], start * volts
    for t, value in edges:
        pts += [(t - EDGE / 2, level), (t + EDGE / 2, value * volts)]
        level = value * volts
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"


def _unit_block(u: LatchUnit, s: str, d_src: str, clk_src: str, cload: float) -> str:
    n = _latch_nets(s)
    return "\n".join([f"v{s}_d {n['D']} 0 {d_src}", f"v{s}_clk {n['CLK']} 0 {clk_src}",
                      f"v{s}_vdd {n['VDD']} 0 {VDD}", f"v{s}_vddh {n['VDDH']} 0 {VDDH}",
                      u.place(f"x{s}", n).rstrip("\n"), f"c{s}_load {n['Q']} 0 {cload}"]) + "\n"


def build_latch_deck(netlist, cell: str, roles: list, corner: str, with_ref: bool = True,
                     cload: float = CLOAD, recipe=None, tmax: float = TMAX, ref_ext=None) -> str:
    """The paper deck of a latch: clock held high, D a 1 MHz square wave (as A of a
    combinational cell: T0, PERIOD, EDGE), nets a_<tag> (D) and x_<tag> (Q) so that
    _measures and figures read it as they read a combinational cell."""
    rec = recipe_of(cell, recipe)
    pins = latch_pins(rec)
    defs, units = latch_units(Path(netlist), cell, roles, rec, with_ref, ref_ext)
    io = Shift(pins.d, pins.q, "VDD", "VDDH", None)
    parts = [_latch_head(f"paper bench (latch, transparent): {cell} from {netlist}", corner, defs)]
    t1 = T_MEAS
    for u in units:
        t = u.tag
        n = {"D": f"a_{t}", "CLK": f"c_{t}", "Q": f"x_{t}", "M": f"m_{t}",
             "VDD": f"{t}_vdd", "VDDH": f"{t}_vddh"}
        parts.append("\n".join([
            f"v{t}_a a_{t} 0 pulse(0 {VDD} {T0} {EDGE} {EDGE} {PERIOD/2 - EDGE} {PERIOD})",
            f"v{t}_clk c_{t} 0 {u.clk_v}",          # held high: transparent
            f"v{t}_vdd {t}_vdd 0 {VDD}", f"v{t}_vddh {t}_vddh 0 {VDDH}",
            u.place(f"x{t}", n).rstrip("\n"), f"c{t}_load x_{t} 0 {cload}"]) + "\n")
        parts.append(_measures(t, io))
        parts.append(f".meas tran {t}_pclk avg par('-v(c_{t})*i(v{t}_clk)') from={t1} to={t1 + PERIOD}\n")
        if any(r == "M" for r, _ in u.observe):
            parts.append(
                f".meas tran {t}_mtlh trig v(a_{t}) val={VDD/2} rise=1 td={t1 - 1e-9} "
                f"targ v(m_{t}) val={VDD/2} rise=1 td={t1 - 1e-9}\n"
                f".meas tran {t}_mthl trig v(a_{t}) val={VDD/2} fall=1 td={t1 + PERIOD/2 - 1e-9} "
                f"targ v(m_{t}) val={VDD/2} fall=1 td={t1 + PERIOD/2 - 1e-9}\n")
    parts.append(f".tran 1p {T_STOP} 0 {tmax}\n.end\n")
    return "".join(parts)


def run_latch_bench(netlist, subckt: str, roles=None, corner: str = "mos_tt", tag=None,
                    with_ref: bool = True, cload: float = CLOAD, recipe=None,
                    tmax: float = TMAX, ref_ext=None) -> dict:
    """The paper deck of a latch (see build_latch_deck); its figures per cell as run_bench's,
    plus p_clk_w (the held clock source's power, not in the total) and, for a kit pair,
    latch_tlh_s / latch_thl_s (D to dlhq_1's own Q)."""
    kit_root()
    netlist = Path(netlist).resolve()
    rec = recipe_of(subckt, recipe)
    pins = latch_pins(rec)
    run_dir = fresh_run_dir(tag or f"paper_bench_{subckt}_{corner}")
    _, units = latch_units(netlist, subckt, roles or [], rec, with_ref, ref_ext)
    deck = build_latch_deck(netlist, subckt, roles or [], corner, with_ref, cload, rec, tmax,
                            ref_ext)
    meas = measures(run_deck(run_dir, deck))
    result = {"kind": "latch", "netlist": str(netlist), "subckt": subckt, "corner": corner,
              "recipe": str(rec.recipe_path), "level_shifter": rec.level_shifter,
              "conditions": {"vdd": VDD, "vddh": VDDH, "cload_f": cload, "freq_hz": FREQ,
                             "edge_s": EDGE, "tmax_s": tmax,
                             "input": f"{pins.d} on VDD, {pins.clk} held high",
                             "output": f"{pins.q} on VDDH",
                             "power_from": "VDD and VDDH sources of the cell (the pair's: "
                                           "dlhq_1 and LevelUp on one VDD, LevelUp on VDDH)",
                             "efficiency": "C*VDDH^2*f / (P_VDD + P_VDDH)"},
              "cells": {}, "run_dir": str(run_dir)}
    for u in units:
        fig = figures(meas, u.tag, cload, VDDH)
        fig["p_clk_w"] = meas.get(f"{u.tag}_pclk")
        if any(r == "M" for r, _ in u.observe):
            fig["latch_tlh_s"] = meas.get(f"{u.tag}_mtlh")
            fig["latch_thl_s"] = meas.get(f"{u.tag}_mthl")
        result["cells"][u.name] = fig
    (run_dir / "paper_bench.json").write_text(json.dumps(result, indent=2))
    (run_dir / "paper_bench.md").write_text(markdown(result))
    return result


def _on_rail(v: float, volts: float, value: int) -> bool:
    return abs(v - value * volts) <= RAIL_FRACTION * volts


def _need(meas: dict, key: str, where) -> float:
    if key not in meas:
        raise SimError(f"measure {key} missing in {where}")
    return meas[key]


def build_clkq_deck(head: str, units: list, cload: float = CLOAD) -> str:
    """Per cell two instances, Q rising (suffix k1) and falling (k0): see KQ_FALL."""
    parts = [head]
    for u in units:
        for new in (1, 0):
            s = f"{u.tag}_k{new}"
            n = _latch_nets(s)
            parts.append(_unit_block(u, s, _steps(VDD, 1 - new, [(KQ_D, new)]),
                                     _steps(u.clk_v, 1, [(KQ_FALL, 0), (KQ_RISE, 1)]), cload))
            edge = "rise" if new else "fall"
            parts.append(f".meas tran {s}_dly trig v({n['CLK']}) val={u.clk_v / 2} rise=1 "
                         f"td={KQ_RISE - 1e-9} targ v({n['Q']}) val={VDDH / 2} {edge}=1 "
                         f"td={KQ_RISE - 1e-9}\n")
            for role, _ in u.observe:
                o, node = role.lower(), n[role]
                parts.append(f".meas tran {s}_{o}_start find v({node}) at={KQ_FALL - 0.5e-9}\n"
                             f".meas tran {s}_{o}_held find v({node}) at={KQ_RISE - 0.1e-9}\n"
                             f".meas tran {s}_{o}_end find v({node}) at={KQ_STOP}\n")
    parts.append(f".tran 1p {KQ_STOP + TRAN_TAIL} 0 {SHORT_TMAX}\n.end\n")
    return "".join(parts)


def clkq_figures(meas: dict, units: list, where) -> dict:
    """{cell: {clkq_rise_s, clkq_fall_s, clkq_s}}; SimError when a cell did not start on its
    old value, did not hold it while the clock was low, or did not end on the new one."""
    out = {}
    for u in units:
        fig = {}
        for new in (1, 0):
            s = f"{u.tag}_k{new}"
            for role, volts in u.observe:
                o = role.lower()
                for key, value, what in (("start", 1 - new, "start on"), ("held", 1 - new, "hold"),
                                         ("end", new, "end on")):
                    v = _need(meas, f"{s}_{o}_{key}", where)
                    if not _on_rail(v, volts, value):
                        raise SimError(f"{u.name}: {role} did not {what} {value} in the CLK->Q "
                                       f"deck ({s}: {v:.3f} V) in {where}")
            fig["clkq_rise_s" if new else "clkq_fall_s"] = _need(meas, f"{s}_dly", where)
        fig["clkq_s"] = (fig["clkq_rise_s"] + fig["clkq_fall_s"]) / 2
        out[u.name] = fig
    return out


@dataclass(frozen=True)
class ConstraintJob:
    unit: LatchUnit
    check: str         # "setup" or "hold"
    new: int           # D's new value (1: D rising)
    sep: float         # s, seconds (see CN_EDGE)

    @property
    def d_edge(self) -> float:
        return CN_EDGE - self.sep if self.check == "setup" else CN_EDGE + self.sep


def build_constraint_deck(head: str, jobs: list, cload: float = CLOAD) -> str:
    """One instance per job (suffix <tag>_<index>): clock falls at CN_EDGE, D at job.d_edge."""
    parts = [head]
    for i, j in enumerate(jobs):
        s = f"{j.unit.tag}_{i}"
        n = _latch_nets(s)
        parts.append(_unit_block(j.unit, s, _steps(VDD, 1 - j.new, [(j.d_edge, j.new)]),
                                 _steps(j.unit.clk_v, 1, [(CN_EDGE, 0)]), cload))
        for role, _ in j.unit.observe:
            o, node = role.lower(), n[role]
            parts.append(f".meas tran {s}_{o}_start find v({node}) at={CN_START}\n"
                         f".meas tran {s}_{o}_end find v({node}) at={CN_STOP}\n"
                         f".meas tran {s}_{o}_max max v({node}) from={CN_START} to={CN_STOP}\n"
                         f".meas tran {s}_{o}_min min v({node}) from={CN_START} to={CN_STOP}\n")
    parts.append(f".tran 1p {CN_STOP + TRAN_TAIL} 0 {SHORT_TMAX}\n.end\n")
    return "".join(parts)


def constraint_pass(meas: dict, job: ConstraintJob, s: str, where) -> bool:
    """Whether job (instance suffix s) meets its criterion (CONSTRAINT_CRITERION) on every
    observed output; SimError when a measure is missing or an output did not start on its
    old value (the deck, not the cell, is wrong then)."""
    old = 1 - job.new
    ok = True
    for role, volts in job.unit.observe:
        o = role.lower()
        start = _need(meas, f"{s}_{o}_start", where)
        if not _on_rail(start, volts, old):
            raise SimError(f"{job.unit.name}: {role} starts at {start:.3f} V, not on its old "
                           f"value {old} ({s}, {job.check}) in {where}")
        end = _need(meas, f"{s}_{o}_end", where)
        if job.check == "setup":
            ok = ok and _on_rail(end, volts, job.new)
        else:
            far = (_need(meas, f"{s}_{o}_max", where) if old == 0
                   else volts - _need(meas, f"{s}_{o}_min", where))
            ok = ok and _on_rail(end, volts, old) and far <= RAIL_FRACTION * volts
    return ok


def bisect_many(evaluate, brackets: dict, steps: int = BISECT_STEPS) -> dict:
    """{key: the least separation found to pass}, for every key at once. brackets: {key: (lo,
    hi)}, the criterion fails at lo and passes at hi; evaluate([(key, s), ...]) -> [passes,
    ...] (one deck a call). First both ends are run: SimError when an end does not fail or
    pass as expected (the check cannot decide, no value); then `steps` halvings, each keeping
    the half whose ends differ; the value is the passing end."""
    keys = list(brackets)
    ends = evaluate([(k, brackets[k][0]) for k in keys] + [(k, brackets[k][1]) for k in keys])
    if len(ends) != 2 * len(keys):
        raise SimError(f"bisection: {len(ends)} verdicts for {2 * len(keys)} cases")
    bad = [f"{k}: s={brackets[k][0]:.4g} {'passes' if ends[i] else 'fails'}, "
           f"s={brackets[k][1]:.4g} {'passes' if ends[len(keys) + i] else 'fails'}"
           for i, k in enumerate(keys) if ends[i] or not ends[len(keys) + i]]
    if bad:
        raise SimError("bisection bracket does not decide (must fail at its low end and pass "
                       "at its high end): " + "; ".join(bad))
    lo = {k: brackets[k][0] for k in keys}
    hi = {k: brackets[k][1] for k in keys}
    for _ in range(steps):
        mid = {k: (lo[k] + hi[k]) / 2 for k in keys}
        verdicts = evaluate([(k, mid[k]) for k in keys])
        if len(verdicts) != len(keys):
            raise SimError(f"bisection: {len(verdicts)} verdicts for {len(keys)} cases")
        for k, ok in zip(keys, verdicts):
            (hi if ok else lo)[k] = mid[k]
    return hi


CONSTRAINT_CASES = (("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0))
CONSTRAINT_KEYS = {("setup", 1): "setup_rise_s", ("setup", 0): "setup_fall_s",
                   ("hold", 1): "hold_rise_s", ("hold", 0): "hold_fall_s"}


def constraint_figures(run_dir: Path, head: str, units: list, cload: float = CLOAD,
                       steps: int = BISECT_STEPS) -> tuple:
    """({cell: {setup_rise_s, setup_fall_s, hold_rise_s, hold_fall_s}}, decks run): every
    cell's four cases bisected together, one deck (constraint_NN.cir in run_dir) a step."""
    by_key = {(u.name, c, new): u for u in units for c, new in CONSTRAINT_CASES}
    brackets = {k: SETUP_BRACKET if k[1] == "setup" else HOLD_BRACKET for k in by_key}
    count = [0]

    def evaluate(pairs):
        jobs = [ConstraintJob(by_key[k], k[1], k[2], s) for k, s in pairs]
        name = f"constraint_{count[0]:02d}"
        count[0] += 1
        out = run_deck(run_dir, build_constraint_deck(head, jobs, cload), name)
        meas = measures(out)
        where = run_dir / f"{name}.cir"
        return [constraint_pass(meas, j, f"{j.unit.tag}_{i}", where) for i, j in enumerate(jobs)]

    found = bisect_many(evaluate, brackets, steps)
    out = {u.name: {} for u in units}
    for (name, c, new), s in found.items():
        out[name][CONSTRAINT_KEYS[(c, new)]] = s
    return out, count[0]


def latch_bench(netlist, subckt: str, roles=None, corner: str = "mos_tt", tag=None,
                with_ref: bool = True, cload: float = CLOAD, recipe=None, tmax: float = TMAX,
                ref_ext=None) -> dict:
    """The paper deck (run_latch_bench), then the CLK->Q deck and the constraint decks in
    the same run folder; every cell's figures gain clkq_* and setup_*/hold_*; the result's
    "runs" gives each part's decks and wall seconds."""
    import time
    t0 = time.monotonic()
    result = run_latch_bench(netlist, subckt, roles, corner, tag, with_ref, cload, recipe,
                             tmax, ref_ext)
    t1 = time.monotonic()
    run_dir = Path(result["run_dir"])
    netlist = Path(result["netlist"])
    rec = recipe_of(subckt, recipe)
    defs, units = latch_units(netlist, subckt, roles or [], rec, with_ref, ref_ext)
    head = _latch_head(f"latch bench: {subckt} from {netlist}", corner, defs)
    kq = clkq_figures(measures(run_deck(run_dir, build_clkq_deck(head, units, cload), "clkq")),
                      units, run_dir / "clkq.cir")
    t2 = time.monotonic()
    cons, n_decks = constraint_figures(run_dir, head, units, cload)
    t3 = time.monotonic()
    for u in units:
        result["cells"][u.name].update(kq[u.name])
        result["cells"][u.name].update(cons[u.name])
    result["constraints"] = {"criterion": CONSTRAINT_CRITERION, "setup_bracket_s": SETUP_BRACKET,
                             "hold_bracket_s": HOLD_BRACKET, "steps": BISECT_STEPS,
                             "resolution_s": (SETUP_BRACKET[1] - SETUP_BRACKET[0]) / 2 ** BISECT_STEPS,
                             "edge_s": EDGE, "short_tmax_s": SHORT_TMAX}
    result["runs"] = {"paper": {"decks": 1, "seconds": round(t1 - t0, 1)},
                      "clkq": {"decks": 1, "seconds": round(t2 - t1, 1)},
                      "constraints": {"decks": n_decks, "seconds": round(t3 - t2, 1)}}
    (run_dir / "paper_bench.json").write_text(json.dumps(result, indent=2))
    (run_dir / "paper_bench.md").write_text(markdown(result))
    return result


def latch_markdown(result: dict) -> str:
    f = lambda v, s, d: "n/a" if v is None else f"{v * s:.{d}f}"
    cond = result["conditions"]
    rows = [f"Corner {result['corner']}, VDD {VDD} V, VDDH {VDDH} V, {FREQ/1e6:g} MHz on D, "
            f"C_L {cond['cload_f']*1e12:g} pF, max step {cond['tmax_s']*1e12:g} ps, input "
            f"{cond['input']}, output {cond['output']}; power from {cond['power_from']}.", "",
            "| cell | D->Q t_LH (ps) | D->Q t_HL (ps) | delay (ps) | CLK->Q rise / fall (ps) | "
            "setup D rise / fall (ps) | hold D rise / fall (ps) | P total (uW) | "
            "P internal (uW) | Q low / high (V) |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for name, c in result["cells"].items():
        pair = lambda a, b: f"{f(c.get(a), 1e12, 1)} / {f(c.get(b), 1e12, 1)}"
        rows.append(f"| {name} | {f(c['tlh_s'], 1e12, 1)} | {f(c['thl_s'], 1e12, 1)} | "
                    f"{f(c['delay_s'], 1e12, 1)} | {pair('clkq_rise_s', 'clkq_fall_s')} | "
                    f"{pair('setup_rise_s', 'setup_fall_s')} | {pair('hold_rise_s', 'hold_fall_s')} | "
                    f"{f(c.get('p_total_w'), 1e6, 4)} | {f(c.get('p_internal_w'), 1e6, 4)} | "
                    f"{f(c['x_low_v'], 1, 3)} / {f(c['x_high_v'], 1, 3)} |")
    return "\n".join(rows) + "\n"


def latch_report_runs(corners=REPORT_CORNERS, cell: str = REPORT_CELL) -> dict:
    """{corner: latch_bench result} on build/ext/<cell>.spice, the kit pair and the pair with
    the Magic-extracted LevelUp in every deck; one ngspice at a time."""
    netlist = ext_netlist(cell)
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} missing: run `make views` first")
    rec = cells.recipe(cell)
    latch_pins(rec)
    ref_ext = _extract_levelup(cell)
    return {c: latch_bench(netlist, cell, [], c, f"paper_report_ext_{cell}_{c}", True, CLOAD,
                           rec, REPORT_TMAX[rec.level_shifter], ref_ext) for c in corners}


def _latch_row(corner: str, name: str, c: dict) -> str:
    f = lambda v, s, d: "n/a" if v is None else f"{v * s:.{d}f}"
    ps = lambda k: f(c.get(k), 1e12, 1)
    return (f"| {corner} | {name} | {ps('tlh_s')} | {ps('thl_s')} | {ps('delay_s')} | "
            f"{ps('clkq_rise_s')} | {ps('clkq_fall_s')} | {ps('clkq_s')} | "
            f"{ps('setup_rise_s')} | {ps('setup_fall_s')} | {ps('hold_rise_s')} | "
            f"{ps('hold_fall_s')} | {f(c.get('p_vdd_w'), 1e6, 4)} | "
            f"{f(c.get('p_vddh_w'), 1e6, 4)} | {f(c.get('p_total_w'), 1e6, 4)} | "
            f"{f(c.get('p_internal_w'), 1e6, 4)} | "
            f"{f(c['x_low_v'], 1, 3)} / {f(c['x_high_v'], 1, 3)} |")


def latch_section(runs: dict, cell: str) -> str:
    """The extracted section of a latch's report: a table per corner (the cell under test,
    the kit pair, the pair with the Magic-extracted LevelUp), the areas, the run times."""
    root = kit_root()
    rec = cells.recipe(cell)
    pins = latch_pins(rec)
    w, h = lef_size_um(REPO / "build" / "lib" / "lef" / f"{cell}.lef", cell)
    gw, gh = gds_extent_um(REPO / "build" / "lib" / "gds" / f"{cell}.gds", cell)["bbox"]
    dw, dh = lef_size_um(stdcell_lef(), LATCH_KIT_CELL)
    lu_gds = gds_extent_um(root / "libs.ref/sg13g2_io/gds/sg13g2_io.gds", REF_NAME)
    if lu_gds["prBoundary"]:
        lu_kind, (lw, lh) = "GDS prBoundary 189/4", lu_gds["prBoundary"]
    else:
        lu_kind, (lw, lh) = "GDS bbox of all layers (it has no prBoundary)", lu_gds["bbox"]
    netlist = ext_netlist(cell)
    n_dev = len(read_subckt(netlist, cell).mos)
    w_ours = total_width_um(netlist, cell)
    w_dl = total_width_um(stdcell_netlist(), LATCH_KIT_CELL)
    w_lu = total_width_um(ref_netlist(), REF_NAME)
    n_dl = len(read_subckt(stdcell_netlist(), LATCH_KIT_CELL).mos)
    n_lu = len(read_subckt(ref_netlist(), REF_NAME).mos)
    any_run = next(iter(runs.values()))
    cons = any_run["constraints"]
    rows_of = lambda r: [(ext_row(cell) if name == cell else name, c) for name, c in r["cells"].items()]
    lines = [SECTION_BEGIN, "## Extracted layout (paper bench, latch)", "",
             "Written by " + run_stamp(f"python -m flow.paper_bench --report --cell {cell}")
             + " (one ngspice at a time; re-run it after a layout change; "
             "tests/test_31_paper_recheck.py re-simulates every row with its own bench (tests/paper_recheck.py, apart from this one) and holds every figure of this section to it).",
             f"Netlist: `build/ext/{cell}.spice` (Magic, devices + C, {n_dev} devices) of "
             f"`build/lib/gds/{cell}.gds`; {LATCH_REF_NAME}: the kit's {LATCH_KIT_CELL} "
             f"(stdcell SPICE, its GATE on a {VDD} V clock) whose Q drives {REF_NAME} (io "
             f"SPICE); the third row is the same pair with the Magic-extracted {REF_NAME} "
             "(from the kit GDS, same extraction flow). All three are in every deck, each with "
             f"its own sources; VDD {VDD} V, VDDH {VDDH} V, 27 C, Gear, {CLOAD * 1e12:g} pF on "
             f"{pins.q} (on LevelUp's output for the pairs), {EDGE * 1e12:g} ps edges.", "",
             f"- delay: the paper deck, {pins.clk} held high (transparent; {pins.clk} at "
             f"{VDDH} V, GATE at {VDD} V), {pins.d} a {FREQ / 1e6:g} MHz square wave; 50 % "
             f"{pins.d} to 50 % {pins.q}, mean of {pins.q} rising (t_LH) and falling (t_HL); "
             f"max step {any_run['conditions']['tmax_s'] * 1e9:g} ns.",
             f"- power: that deck's second full {pins.d} cycle, drawn from the cell's VDD and "
             f"VDDH sources (the pair: {LATCH_KIT_CELL} and LevelUp on one VDD source, LevelUp "
             f"on VDDH); internal = total - C*VDDH^2*f ({CLOAD * VDDH ** 2 * FREQ * 1e6:.2f} "
             "uW). The D and clock sources' power is not in the total.",
             f"- CLK->Q: {pins.d} takes its new value while the clock is low, then the clock "
             f"rises; 50 % clock to 50 % {pins.q}; one deck, max step {SHORT_TMAX * 1e12:g} ps.",
             f"- setup / hold (against the clock's falling edge, per {pins.d} direction): "
             f"{cons['criterion']} Bisection: brackets {SETUP_BRACKET[0] * 1e9:g} to "
             f"{SETUP_BRACKET[1] * 1e9:g} ns (setup) and {HOLD_BRACKET[0] * 1e9:g} to "
             f"{HOLD_BRACKET[1] * 1e9:g} ns (hold), both ends checked, then {BISECT_STEPS} "
             f"halvings (resolution {cons['resolution_s'] * 1e12:.1f} ps), the passing end "
             f"given; one deck a step, all cells and cases in it; max step "
             f"{SHORT_TMAX * 1e12:g} ps. The pairs' setup and hold are {LATCH_KIT_CELL}'s "
             f"(GATE at {VDD} V): LevelUp only follows its Q.", ""]
    head = ("| corner | cell | D->Q t_LH (ps) | D->Q t_HL (ps) | delay (ps) | CLK->Q rise (ps) | "
            "CLK->Q fall (ps) | CLK->Q (ps) | setup D rise (ps) | setup D fall (ps) | "
            "hold D rise (ps) | hold D fall (ps) | P_VDD (uW) | P_VDDH (uW) | P total (uW) | "
            "P internal (uW) | Q low / high (V) |")
    for corner, r in runs.items():
        t = r["runs"]
        lines += [f"{corner}: run folder `runs/{Path(r['run_dir']).name}`, paper deck "
                  f"{t['paper']['seconds']:.0f} s, CLK->Q deck {t['clkq']['seconds']:.0f} s, "
                  f"{t['constraints']['decks']} constraint decks "
                  f"{t['constraints']['seconds']:.0f} s.", "", head, "|" + "---|" * 17]
        lines += [_latch_row(corner, name, c) for name, c in rows_of(r)]
        own = [f"{name}: {c['latch_tlh_s'] * 1e12:.1f} / {c['latch_thl_s'] * 1e12:.1f} ps"
               for name, c in r["cells"].items()
               if c.get("latch_tlh_s") is not None and c.get("latch_thl_s") is not None]
        if own:
            lines += ["", f"D to {LATCH_KIT_CELL}'s own Q (rise / fall, inside the pairs' D->Q "
                      "delay): " + "; ".join(own) + "."]
        lines.append("")
    pair_area = dw * dh + lw * lh
    lines += ["| cell | outline | W x H (um) | area (um^2) | total transistor W (um) |",
              "|---|---|---|---|---|",
              f"| {cell} | LEF SIZE (build/lib/lef) | {w:.3f} x {h:.3f} | {w * h:.2f} | "
              f"{w_ours:.2f} (extracted, {n_dev} devices) |",
              f"| {cell} | GDS bbox of all layers | {gw:.3f} x {gh:.3f} | {gw * gh:.2f} | |",
              f"| {LATCH_KIT_CELL} | kit LEF SIZE (sg13g2_stdcell.lef) | {dw:.3f} x {dh:.3f} | "
              f"{dw * dh:.2f} | {w_dl:.2f} (stdcell SPICE, {n_dl} devices) |",
              f"| {REF_NAME} | {lu_kind} | {lw:.3f} x {lh:.3f} | {lw * lh:.2f} | "
              f"{w_lu:.2f} (io SPICE, {n_lu} devices) |",
              f"| {LATCH_REF_NAME} | sum of the two | | {pair_area:.2f} | {w_dl + w_lu:.2f} |", "",
              f"{REF_NAME} has no LEF and no prBoundary: its outline is the bounding box of all "
              "its shapes in `libs.ref/sg13g2_io/gds/sg13g2_io.gds`. The pair's area is the sum "
              "of two outlines, not of a placed pair. The pair's clock is the 1.2 V core clock; "
              f"{cell}'s {pins.clk} is a {DOMAIN_VOLTS[pins.clk_domain]:g} V clock, whose level "
              "shifter (one for many bits) is in neither figure.", ""]
    tt = runs.get("mos_tt")
    if tt:
        o, r = tt["cells"][cell], tt["cells"][LATCH_REF_NAME]
        lines.append(f"At mos_tt the extracted {cell} is {o['delay_s'] / r['delay_s']:.2f}x the "
                     f"kit pair's D->Q delay (schematic SPICE), {o['clkq_s'] / r['clkq_s']:.2f}x "
                     f"its CLK->Q delay and {o['p_internal_w'] / r['p_internal_w']:.2f}x its "
                     f"internal power, in {w * h / pair_area:.2f}x the two kit outlines' area "
                     f"and {w_ours / (w_dl + w_lu):.2f}x their transistor width.")
    lines.append(SECTION_END)
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", nargs="?")
    ap.add_argument("--subckt", default="ls_up_x1")
    ap.add_argument("--pins", default="", help="role of each subckt port in order, "
                    "e.g. 'A X VDD VDDH VSS'; default: match port names")
    ap.add_argument("--corner", default="mos_tt")
    ap.add_argument("--tag", default=None)
    ap.add_argument("--no-ref", action="store_true")
    ap.add_argument("--recipe", default=None,
                    help="the cell's recipe file (its schematic: the .cdl beside it); "
                         "default the registry's recipe of --subckt")
    ap.add_argument("--cload", type=float, default=CLOAD,
                    help=f"load on the output in farads (default {CLOAD:g}, the paper's 1 pF)")
    ap.add_argument("--tmax", type=float, default=TMAX,
                    help=f"largest time step in seconds (default {TMAX:g}; see TMAX)")
    ap.add_argument("--report", action="store_true",
                    help="re-run the benches on build/ext/CELL.spice (mos_tt, mos_ss) and "
                         "rewrite the extracted section of reports/CELL_paper.md")
    ap.add_argument("--cell", default=REPORT_CELL, help="the registry cell of --report (an LH or "
                    "HL level shifter, or an LH latch such as ls_dlat_x1)")
    a = ap.parse_args(argv)
    if a.report:
        print(write_report(cell=a.cell))
        return 0
    if not a.netlist:
        ap.error("NETLIST is required (or --report)")
    if is_latch(recipe_of(a.subckt, a.recipe)):
        res = latch_bench(a.netlist, a.subckt, a.pins.split(), a.corner, a.tag, not a.no_ref,
                          a.cload, a.recipe, a.tmax)
    else:
        res = run_bench(a.netlist, a.subckt, a.pins.split(), a.corner, a.tag, not a.no_ref,
                        a.cload, a.recipe, a.tmax)
    print(markdown(res))
    print(json.dumps(res, indent=2))
    return 0


if __name__ == "__main__":
    sys.exit(main())
