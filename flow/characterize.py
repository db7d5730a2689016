"""NLDM characterisation of every arc of a cell (its flow.cells.Recipe) with ngspice.

    python -m flow.characterize --netlist build/ext/ls_up_x1.spice --cell ls_up_x1 \
        --corner typ [--out FILE]
    python -m flow.characterize ... --check-arc cell_rise 2 3 --table FILE [--arc 0]

Thresholds (Liberty): delay at 50 % of each pin's own rail; transition 10-90 %, slew_derate 1.
Per arc of recipe.arcs the related input is an ideal linear ramp between 0 and its domain's
voltage whose 10-90 % time is the index_1 slew (full ramp = slew/0.8); the side inputs are
held at the arc's `when` values (inputs it leaves free at the first values, in truth-table
order, that let the output follow the related input). The output always rises first: the
input of a positive_unate arc rises then falls, that of a negative_unate arc falls then
rises. Output thresholds and rails are those of the output pin's domain. Axes are the
recipe's slews_ns x loads_pf.
Internal energy (rise_power/fall_power, pJ) = energy drawn from the cell's supply sources
over the edge's window, minus C_load*Vout^2 on rise (the charge that ends up in/through the
load), minus the static (leakage) power times the window. Leakage is from .op in every input
state (recipe.states()); the pin capacitance of each input from the charge its source delivers
over a settled rise and a settled fall (PIN_CAP_HOLD_NS each, the input's DC current taken
out; a window whose last PIN_CAP_TAIL_NS still moves more than 1 % of the charge is an
error), no load. Each ngspice run is single-threaded in its own folder
(flow.spice.run); runs go WORKERS at a time.

The .char file (read by bslice's Liberty writer), 5 significant digits:
    cell/corner/process/vdd/vddh/temp lines, index_1 <slews ns>, index_2 <loads pF>,
    per arc: `arc <related> <pin> <sense> [B=1,C=0]` then the six `table <kind> ...` lines
    (row-major, slews x loads), then `pin_cap <input> <pF>` per input and
    `leakage <A=0,B=1> <nW>` per input state, then from spec/signoff.toml (flow.spec) the
    operating range of each supply domain, `range <VDD|VDDH> <min V> <max V>`, and the design
    limits `limit max_transition <ns>` and `limit max_capacitance <pF>`.
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flow import cells, spec  # noqa: E402
from flow.kit import fresh_run_dir  # noqa: E402
from flow.spice.netlist import prepare_netlist  # noqa: E402
from flow.spice.run import (Corner, SimError, assignment, bench_head, dc_inputs,  # noqa: E402
                            dut_line, full_swing_high, full_swing_low, measures, num,
                            run_deck, supply_sources)

CORNERS = spec.corners()   # spec/signoff.toml: name -> Corner

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
         "rise_power", "fall_power")
WORKERS = 2  # machine shared by several workers: at most 2 ngspice at once
# Pin capacitance: each edge is held this long, and its charge must have settled over the
# tail (at ss, 125 C the Miller charge of the first stage still flows ns after the ramp).
PIN_CAP_HOLD_NS, PIN_CAP_TAIL_NS, PIN_CAP_SETTLED = 20.0, 5.0, 0.01
ARC_CHECK_REL, ARC_CHECK_ABS_NS = 0.05, 0.002


def fmt(v: float) -> str:
    return f"{v:.5g}"


# ---------------------------------------------------------------- recipe -> bench

def side_state(recipe, arc) -> dict:
    """Values of the inputs other than arc.related that sensitise the arc: its `when`
    values, and for inputs it leaves free the first values (truth-table order) with which
    the output follows (positive_unate) or inverts (negative_unate) the related input."""
    when = dict(arc.when)
    want = (0, 1) if arc.sense == "positive_unate" else (1, 0)
    for state in recipe.states():
        if state[arc.related] or any(state[k] != v for k, v in when.items()):
            continue
        got = (recipe.value(arc.pin, state), recipe.value(arc.pin, {**state, arc.related: 1}))
        if got == want:
            return {k: v for k, v in state.items() if k != arc.related}
    raise SimError(f"{recipe.cell}: no input state makes {arc.pin} {arc.sense} in "
                   f"{arc.related} with {assignment(recipe, when) or 'no side inputs'}")


# ---------------------------------------------------------------- one arc point

@dataclass(frozen=True)
class ArcJob:
    netlist: Path          # ngspice copy of the cell (prepare_netlist)
    recipe: object         # flow.cells.Recipe
    arc: object            # flow.cells.Arc, one of recipe.arcs
    corner: Corner
    slew_ns: float
    load_pf: float
    run_dir: Path
    roles: tuple = ()
    step_div: float = 1.0  # >1 refines the time step (independent re-simulation)


def arc_deck(job: ArcJob) -> tuple:
    c, r, arc = job.corner, job.recipe, job.arc
    nodes = r.nodes()
    a, x = nodes[arc.related], nodes[arc.pin]
    vin = c.volts(r.pin(arc.related).domain)
    vout = c.volts(r.pin(arc.pin).domain)
    positive = arc.sense == "positive_unate"
    first, second = (0.0, vin) if positive else (vin, 0.0)
    edge_r, edge_f = ("RISE=1", "FALL=1") if positive else ("FALL=1", "RISE=1")
    ramp = job.slew_ns / 0.8
    # Hold long enough for the slowest point to settle (checked below, not assumed).
    hold = 8.0 + 4.0 * ramp + 60.0 * job.load_pf
    t_r = 2.0
    t_f = t_r + hold
    t_end = t_f + hold
    tmax_ps = min(5.0, ramp * 1000 / 25) / job.step_div
    _, sources = supply_sources(r, c)
    deck = [bench_head(f"arc {r.cell} {arc.related}->{arc.pin} {c.name} slew={job.slew_ns}ns "
                       f"load={job.load_pf}pF", job.netlist, r, c),
            ".options method=gear reltol=1e-4\n",
            dc_inputs(r, c, side_state(r, arc)),
            f"v{arc.related.lower()} {a} 0 PWL(0 {num(first)} {num(t_r)}n {num(first)} "
            f"{num(t_r + ramp)}n {num(second)} {num(t_f)}n {num(second)} "
            f"{num(t_f + ramp)}n {num(first)})\n",
            dut_line(job.netlist, r, job.roles),
            f"CL {x} 0 {num(job.load_pf)}p\n",
            f".tran {num(tmax_ps)}p {num(t_end + 0.1)}n 0 {num(tmax_ps)}p\n"]
    half_a, lo, mid, hi = vin / 2, 0.1 * vout, 0.5 * vout, 0.9 * vout
    tail = 0.5  # ns averaged for the settled state at the end of each window
    meas = [
        f"ta_r WHEN v({a})={num(half_a)} {edge_r}", f"tx_r WHEN v({x})={num(mid)} RISE=1",
        f"t10_r WHEN v({x})={num(lo)} RISE=1", f"t90_r WHEN v({x})={num(hi)} RISE=1",
        f"ta_f WHEN v({a})={num(half_a)} {edge_f}", f"tx_f WHEN v({x})={num(mid)} FALL=1",
        f"t90_f WHEN v({x})={num(hi)} FALL=1", f"t10_f WHEN v({x})={num(lo)} FALL=1",
        f"vx_r FIND v({x}) AT={num(t_f)}n", f"vx_f FIND v({x}) AT={num(t_end)}n",
    ]
    for src in sources:
        meas += [f"q{src}_r INTEG i({src}) FROM={num(t_r)}n TO={num(t_f)}n",
                 f"q{src}_f INTEG i({src}) FROM={num(t_f)}n TO={num(t_end)}n",
                 f"i{src}_r AVG i({src}) FROM={num(t_f - tail)}n TO={num(t_f)}n",
                 f"i{src}_f AVG i({src}) FROM={num(t_end - tail)}n TO={num(t_end)}n"]
    deck += [f".meas tran {m}\n" for m in meas]
    deck.append(".end\n")
    windows = {"r": (t_f - t_r) * 1e-9, "f": (t_end - t_f) * 1e-9}
    return "".join(deck), [m.split()[0] for m in meas], vout, sources, windows


def simulate_arc_point(job: ArcJob) -> dict:
    """All six figures of one (slew, load) point of one arc: ns for timing, pJ for energy."""
    deck, names, vout, sources, windows = arc_deck(job)
    m = measures(run_deck(job.run_dir, deck), names, job.run_dir)
    if not (full_swing_high(m["vx_r"], vout) and full_swing_low(m["vx_f"], vout)):
        raise SimError(f"{job.arc.pin} did not settle to the rails (vx_r={m['vx_r']:.3f}, "
                       f"vx_f={m['vx_f']:.3f}) in {job.run_dir}")
    res = {
        "cell_rise": (m["tx_r"] - m["ta_r"]) * 1e9,
        "cell_fall": (m["tx_f"] - m["ta_f"]) * 1e9,
        "rise_transition": (m["t90_r"] - m["t10_r"]) * 1e9,
        "fall_transition": (m["t10_f"] - m["t90_f"]) * 1e9,
    }
    for e in ("r", "f"):
        # Source current is negative when the supply delivers: energy = -V * integral(i).
        energy = 0.0
        for src, v in sources.items():
            energy += -v * m[f"q{src}_{e}"] + v * m[f"i{src}_{e}"] * windows[e]
        if e == "r":
            energy -= job.load_pf * 1e-12 * vout ** 2
        res["rise_power" if e == "r" else "fall_power"] = energy * 1e12
    return res


# ---------------------------------------------------------------- static figures

_PRINT = re.compile(r"^\s*((?:i|v)\([a-z0-9_]+\))\s*=\s*([-+0-9.eE]+)", re.I | re.M)


def leakage(netlist: Path, recipe, corner: Corner, state: dict, run_dir: Path,
            roles=()) -> float:
    """Leakage (nW, all supplies) in one input state from .op; every output must sit on
    its side of half its rail, or the state is not the one the table claims."""
    nodes = recipe.nodes()
    _, sources = supply_sources(recipe, corner)
    probes = [f"i({s})" for s in sources] + [f"v({nodes[o]})" for o in recipe.outputs]
    deck = [bench_head(f"leakage {recipe.cell} {corner.name} {assignment(recipe, state)}",
                       netlist, recipe, corner),
            dc_inputs(recipe, corner, state), dut_line(netlist, recipe, roles),
            ".control\nop\nprint " + " ".join(probes) + "\n.endc\n.end\n"]
    out = run_deck(run_dir, "".join(deck))
    vals = {k.lower(): float(v) for k, v in _PRINT.findall(out)}
    missing = [p for p in probes if p not in vals]
    if missing:
        raise SimError(f"op print missing {missing} in {run_dir}")
    for o in recipe.outputs:
        vout = corner.volts(recipe.pin(o).domain)
        high = vals[f"v({nodes[o]})"] > 0.5 * vout
        if high != bool(recipe.value(o, state)):
            raise SimError(f"{assignment(recipe, state)}: {o}={vals[f'v({nodes[o]})']:.3f} V "
                           f"at the operating point in {run_dir}")
    return -sum(v * vals[f"i({s})"] for s, v in sources.items()) * 1e9


def pin_cap(netlist: Path, recipe, corner: Corner, pin: str, run_dir: Path,
            slew_ns: float = 0.1, roles=()) -> float:
    """Input capacitance (pF) of `pin`: the charge its source delivers over a settled rise
    and takes back over a settled fall (averaged; the DC input current at the end of each
    edge's window taken out), no load; the other inputs as for the first arc from `pin` (so
    the output switches, as it does in use), or low when no arc starts there."""
    arcs = [a for a in recipe.arcs if a.related == pin]
    held = side_state(recipe, arcs[0]) if arcs else \
        {p: 0 for p in recipe.inputs if p != pin}
    v = corner.volts(recipe.pin(pin).domain)
    src = f"v{pin.lower()}"
    ramp = slew_ns / 0.8
    t_r, hold, tail = 2.0, PIN_CAP_HOLD_NS, PIN_CAP_TAIL_NS
    t_f = t_r + hold
    meas = []
    for e, t0 in (("r", t_r), ("f", t_f)):
        t1 = t0 + hold - 0.1
        meas += [f"q_{e} INTEG i({src}) FROM={num(t0 - 0.1)}n TO={num(t1)}n",
                 f"qt_{e} INTEG i({src}) FROM={num(t1 - tail)}n TO={num(t1)}n",
                 f"idc_{e} AVG i({src}) FROM={num(t1 - 1.0)}n TO={num(t1)}n"]
    deck = [bench_head(f"pin cap {recipe.cell} {pin} {corner.name}", netlist, recipe, corner),
            dc_inputs(recipe, corner, held),
            f"{src} {recipe.nodes()[pin]} 0 PWL(0 0 {num(t_r)}n 0 {num(t_r + ramp)}n {num(v)} "
            f"{num(t_f)}n {num(v)} {num(t_f + ramp)}n 0)\n",
            dut_line(netlist, recipe, roles),
            f".tran 5p {num(t_f + hold)}n 0 5p\n",
            *(f".meas tran {m}\n" for m in meas),
            ".end\n"]
    m = measures(run_deck(run_dir, "".join(deck)), [x.split()[0] for x in meas], run_dir)
    q = {}
    for e in ("r", "f"):
        window = (hold - 0.1 + 0.1) * 1e-9
        q[e] = m[f"q_{e}"] - m[f"idc_{e}"] * window
        moving = m[f"qt_{e}"] - m[f"idc_{e}"] * tail * 1e-9
        if abs(moving) > PIN_CAP_SETTLED * abs(q[e]):
            raise SimError(f"pin cap {pin}: the {e} edge's charge still moves by {moving:.3g} C "
                           f"of {q[e]:.3g} C over its last {tail} ns in {run_dir}")
    # Rise: the source delivers charge (i < 0); fall: it takes it back (i > 0).
    return (-q["r"] + q["f"]) / 2 / v * 1e12


# ---------------------------------------------------------------- the table

def characterize(netlist, recipe, corner: str | Corner, out: Path | None = None,
                 run_name: str | None = None) -> Path:
    """Simulate every arc over the recipe's slews x loads, the leakage of every input state
    and every input's capacitance (WORKERS ngspice at a time); write the .char file
    (module doc) and return its path."""
    corner = CORNERS[corner] if isinstance(corner, str) else corner
    run_dir = fresh_run_dir(run_name or f"char_{recipe.cell}_{corner.name}")
    dut = prepare_netlist(netlist, run_dir / "dut.sp")
    t0 = time.monotonic()
    jobs = [ArcJob(dut, recipe, arc, corner, s, l, run_dir / f"arc{k}_s{i}_l{j}")
            for k, arc in enumerate(recipe.arcs)
            for i, s in enumerate(recipe.slews_ns) for j, l in enumerate(recipe.loads_pf)]
    per_arc = len(recipe.slews_ns) * len(recipe.loads_pf)
    states = recipe.states()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        caps = {p: pool.submit(pin_cap, dut, recipe, corner, p, run_dir / f"pincap_{p.lower()}")
                for p in recipe.inputs}
        leaks = [pool.submit(leakage, dut, recipe, corner, st, run_dir / f"leak_{k}")
                 for k, st in enumerate(states)]
        points = list(pool.map(simulate_arc_point, jobs))
        caps = {p: f.result() for p, f in caps.items()}
        leaks = [f.result() for f in leaks]
    lines = [f"cell {recipe.cell}", f"corner {corner.name}", f"process {corner.process}",
             f"vdd {fmt(corner.vdd)}", f"vddh {fmt(corner.vddh)}", f"temp {fmt(corner.temp)}",
             "index_1 " + " ".join(fmt(s) for s in recipe.slews_ns),
             "index_2 " + " ".join(fmt(l) for l in recipe.loads_pf)]
    for k, arc in enumerate(recipe.arcs):
        lines.append(arc_line(recipe, arc))
        block = points[k * per_arc:(k + 1) * per_arc]
        lines += [f"table {kind} " + " ".join(fmt(p[kind]) for p in block) for kind in KINDS]
    lines += [f"pin_cap {p} {fmt(c)}" for p, c in caps.items()]
    lines += [f"leakage {assignment(recipe, st)} {fmt(v)}" for st, v in zip(states, leaks)]
    lines += [f"range {r.domain} {fmt(r.vmin)} {fmt(r.vmax)}" for r in spec.supply_ranges().values()]
    limits = spec.limits()
    lines += [f"limit max_transition {fmt(limits['max_transition_ns'])}",
              f"limit max_capacitance {fmt(limits['max_capacitance_pf'])}"]
    out = Path(out) if out else run_dir / f"{recipe.cell}_{corner.name}.char"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    (run_dir / "timing.txt").write_text(
        f"{len(jobs)} arc runs + {len(caps) + len(states)} static runs, {WORKERS} workers: "
        f"{time.monotonic() - t0:.1f} s\n")
    return out


def arc_line(recipe, arc) -> str:
    when = assignment(recipe, dict(arc.when))
    return f"arc {arc.related} {arc.pin} {arc.sense}" + (f" {when}" if when else "")


def read_table(path) -> dict:
    """Parse a .char file back: scalars, index_1/2, arcs [{line, table: {kind: row-major}}],
    pin_cap {input: pF}, leakage {state: nW}, range {domain: (min V, max V)}, limit {name:
    value}."""
    data = {"arcs": [], "pin_cap": {}, "leakage": {}, "range": {}, "limit": {}}
    for line in Path(path).read_text().splitlines():
        toks = line.split()
        if not toks:
            continue
        key = toks[0]
        if key == "arc":
            data["arcs"].append({"line": " ".join(toks), "table": {}})
        elif key == "table":
            if not data["arcs"]:
                raise SimError(f"{path}: table before any arc line")
            data["arcs"][-1]["table"][toks[1]] = [float(v) for v in toks[2:]]
        elif key in ("index_1", "index_2"):
            data[key] = [float(v) for v in toks[1:]]
        elif key in ("leakage", "pin_cap", "limit"):
            data[key][toks[1]] = float(toks[2])
        elif key == "range":
            data[key][toks[1]] = (float(toks[2]), float(toks[3]))
        elif key in ("cell", "corner", "process"):
            data[key] = toks[1]
        else:
            data[key] = float(toks[1])
    return data


def check_arc(table_path, netlist, recipe, kind: str, i: int, j: int, arc: int = 0,
              run_name: str | None = None) -> tuple:
    """Re-simulate point (i, j) of arc number `arc` with a 4x finer time step in a fresh
    folder and compare: within 5 % or 2 ps (timing). Returns (table_value, simulated, ok)."""
    data = read_table(table_path)
    corner = CORNERS[data["corner"]]
    if (corner.process, corner.vdd, corner.vddh, corner.temp) != (
            data["process"], data["vdd"], data["vddh"], data["temp"]):
        raise SimError(f"{table_path}: corner {corner.name} differs from CORNERS")
    the_arc = recipe.arcs[arc]
    if data["cell"] != recipe.cell or data["arcs"][arc]["line"] != arc_line(recipe, the_arc):
        raise SimError(f"{table_path}: arc {arc} is not {recipe.cell} {arc_line(recipe, the_arc)}")
    n2 = len(data["index_2"])
    tabled = data["arcs"][arc]["table"][kind][i * n2 + j]
    run_dir = fresh_run_dir(run_name or
                            f"arccheck_{data['cell']}_{corner.name}_{arc}_{kind}_{i}_{j}")
    dut = prepare_netlist(netlist, run_dir / "dut.sp")
    job = ArcJob(dut, recipe, the_arc, corner, data["index_1"][i], data["index_2"][j],
                 run_dir / "arc", step_div=4.0)
    sim = simulate_arc_point(job)[kind]
    abs_tol = ARC_CHECK_ABS_NS if not kind.endswith("power") else 0.0
    ok = abs(sim - tabled) <= max(ARC_CHECK_REL * abs(tabled), abs_tol)
    return tabled, sim, ok


def _main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--cell", required=True, help="a registry cell (cells/<cell>.recipe)")
    ap.add_argument("--corner", choices=sorted(CORNERS), default="typ")
    ap.add_argument("--out")
    ap.add_argument("--check-arc", nargs=3, metavar=("KIND", "I", "J"))
    ap.add_argument("--arc", type=int, default=0, help="arc number for --check-arc")
    ap.add_argument("--table", help="table file for --check-arc")
    args = ap.parse_args(argv)
    try:
        recipe = cells.recipe(args.cell)
        if args.check_arc:
            kind, i, j = args.check_arc[0], int(args.check_arc[1]), int(args.check_arc[2])
            tabled, sim, ok = check_arc(args.table, args.netlist, recipe, kind, i, j, args.arc)
            print(f"check_arc {kind}[{i},{j}] arc {args.arc}: table {fmt(tabled)} "
                  f"resim {fmt(sim)} {'PASS' if ok else 'FAIL'}")
            return 0 if ok else 1
        t0 = time.monotonic()
        out = characterize(args.netlist, recipe, args.corner, args.out)
        print(f"characterize: {out} ({time.monotonic() - t0:.1f} s)")
        return 0
    except (SimError, cells.RecipeError) as err:
        print(f"characterize: FAIL {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(_main())
