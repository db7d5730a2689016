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
from flow.spice.run import full_swing_high, full_swing_low, measures, model_header, run_deck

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


def report_tmax(cell: str) -> float:
    """The largest time step of the cell's report runs (and of the test that re-runs them)."""
    return REPORT_TMAX[cells.recipe(cell).level_shifter]


def ref_name(cell: str) -> str:
    """The kit cell's row in the cell's report (sg13g2_LevelUp or the LevelDown core)."""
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
             f"tests/test_30_cell_sim.py re-runs the mos_tt bench on build/ext/{cell}.spice "
             f"and holds the {cell} (extracted) delay and P total below to 1 %).",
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
    ap.add_argument("--cell", default=REPORT_CELL, help="the registry cell of --report (an LH or HL level shifter)")
    a = ap.parse_args(argv)
    if a.report:
        print(write_report(cell=a.cell))
        return 0
    if not a.netlist:
        ap.error("NETLIST is required (or --report)")
    res = run_bench(a.netlist, a.subckt, a.pins.split(), a.corner, a.tag, not a.no_ref,
                    a.cload, a.recipe, a.tmax)
    print(markdown(res))
    print(json.dumps(res, indent=2))
    return 0


if __name__ == "__main__":
    sys.exit(main())
