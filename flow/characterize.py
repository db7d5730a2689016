"""NLDM characterisation of every arc of a cell (its flow.cells.Recipe) with ngspice.

    python -m flow.characterize --netlist build/ext/ls_up_x1.spice --cell ls_up_x1 \
        --corner typ [--out FILE]
    python -m flow.characterize ... --check-arc cell_rise 2 3 --table FILE [--arc 0]
    python -m flow.characterize ... --check-constraint 0 0 rise --table FILE   (a latch)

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
A latch (recipe.kind "latch", e.g. ls_dlat_x1: D, enable CLK, Q = IQ) adds to and changes this:
    arc D Q positive_unate CLK=1        the transparent arc, tables over D slew x load
    arc CLK Q non_unate rising_edge     tables over CLK slew x load: cell_rise = Q rising after
                                        CLK rises (D set high while CLK was low), etc.
    index_c <first middle last of slews_ns>
    check setup_falling D CLK rise_constraint <9 values>   row-major D slew x CLK slew
    check setup_falling D CLK fall_constraint <9 values>   (index_c x index_c); rise = D rising
    check hold_falling D CLK rise_constraint <9 values>
    check hold_falling D CLK fall_constraint <9 values>
    check min_pulse_width CLK CLK rise_constraint <3 values>   per CLK slew (index_c)
    pin_cap D <pF> / pin_cap CLK <pF>
    leakage D=0,CLK=0,Q=0 <nW>          the six recipe.held_states(), in that order
The transparent arc is the arcs' bench with CLK held high (its `when`). The CLK->Q bench: from
the transparent state with D low, CLK falls, D rises (middle of slews_ns) LATCH_D_LEAD_NS
before CLK rises (Q rises: delay CLK 50 % to Q 50 %, rise_power the CLK-rise window's energy
as above); then CLK falls, D falls, CLK rises (Q falls). Constraints, with the first load on
Q, by bisection (bisect(): a fixed number of steps over a fixed bracket; a bracket end that
does not fail/pass as it must is an error and no value is written):
  - setup (D edge before CLK's falling edge; value t(CLK 50 %) - t(D 50 %)): the least
    separation at which Q ends on the new value's rail (within 10 % of the swing,
    CONSTRAINT_AFTER_NS = 5 ns after CLK has fallen) and the D->Q delay (D 50 % to Q 50 %)
    is at most 1.10 x the transparent D->Q delay of the same point (the bracket-end run with
    D 4 ns ahead of the edge, where Q must have completed its edge before CLK falls);
  - hold (D edge after CLK's falling edge; value t(D 50 %) - t(CLK 50 %), may be negative):
    the least separation at which Q keeps its old value: it never leaves its old rail by
    more than 10 % of the swing and ends there;
  - min_pulse_width (CLK high, 50 % to 50 %): the least width that writes the new value (D
    set long before the pulse): Q ends on the new rail 5 ns after CLK falls; the larger of
    D rising and D falling.
Held-state leakage: a transient sets the state (CLK high with D at the stored value, CLK low,
D to its final value) and runs on until every node has settled (the DC solution of the held
state), every output on the state's rail; D's capacitance is measured with CLK high (Q
switches), CLK's with D low from the transparent state.
"""
from __future__ import annotations

import argparse
import re
import resource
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
    if recipe.kind == "latch":
        # A latch's output follows its state, not its inputs (recipe.value() has no answer):
        # its data arc is measured transparent, every other input held by the arc's `when`.
        free = [p for p in recipe.inputs if p != arc.related and p not in when]
        if free:
            raise SimError(f"{recipe.cell}: the latch arc {arc.related}->{arc.pin} leaves "
                           f"{', '.join(free)} free (its `when` must hold every other input)")
        return when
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

# Time steps of an arc bench: at most ARC_TMAX_PS anywhere, and at most ramp / RAMP_SEGMENTS
# inside the input's ramps, which are written as that many collinear PWL segments (every PWL
# corner is an ngspice breakpoint). A cap of ramp / 25 over the whole run instead held a
# 0.02 ns slew's run (ramp 25 ps) to 1 ps steps through 64 ns of settled output: ls_up_x4's
# point (0.02 ns, 0.4 pF) took 44.5 s against 8.3 s at 0.1 ns, and the two fastest slews were
# 62 % of the cell's arc runs (runs/views_char_ls_up_x4_typ, commit e5ba1d7, 2026-12-18).
ARC_TMAX_PS = 5.0
RAMP_SEGMENTS = 25


def ramp_pwl(t0: float, ramp: float, v0: float, v1: float, step_div: float = 1.0) -> list:
    """(ns, V) corners of a linear ramp from v0 at t0 to v1 at t0 + ramp in RAMP_SEGMENTS x
    step_div collinear segments (the first corner is where the level starts to move)."""
    n = max(1, round(RAMP_SEGMENTS * step_div))
    return [(t0 + ramp * k / n, v0 + (v1 - v0) * k / n) for k in range(n + 1)]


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
    tmax_ps = ARC_TMAX_PS / job.step_div
    _, sources = supply_sources(r, c)
    pwl = ([(0.0, first)] + ramp_pwl(t_r, ramp, first, second, job.step_div)
           + ramp_pwl(t_f, ramp, second, first, job.step_div))
    deck = [bench_head(f"arc {r.cell} {arc.related}->{arc.pin} {c.name} slew={job.slew_ns}ns "
                       f"load={job.load_pf}pF", job.netlist, r, c),
            ".options method=gear reltol=1e-4\n",
            dc_inputs(r, c, side_state(r, arc)),
            f"v{arc.related.lower()} {a} 0 {_pwl(pwl)}\n",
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
    spans = {"r": (t_r, t_f), "f": (t_f, t_end)}
    meas += supply_measures(sources, spans, tail)
    deck += [f".meas tran {m}\n" for m in meas]
    deck.append(".end\n")
    windows = {e: (b - a) * 1e-9 for e, (a, b) in spans.items()}
    return "".join(deck), [m.split()[0] for m in meas], vout, sources, windows


def simulate_arc_point(job: ArcJob) -> dict:
    """All six figures of one (slew, load) point of one arc: ns for timing, pJ for energy."""
    deck, names, vout, sources, windows = arc_deck(job)
    m = measures(run_deck(job.run_dir, deck), names, job.run_dir)
    if not (full_swing_high(m["vx_r"], vout) and full_swing_low(m["vx_f"], vout)):
        raise SimError(f"{job.arc.pin} did not settle to the rails (vx_r={m['vx_r']:.3f}, "
                       f"vx_f={m['vx_f']:.3f}) in {job.run_dir}")
    return point_figures(m, job.load_pf, vout, sources, windows)


def supply_measures(sources, spans: dict, tail: float) -> list:
    """The .meas lines of each supply source over each edge window e: (start, end) ns: the
    charge it delivers (q<src>_<e>) and its settled current over the window's last `tail` ns
    (i<src>_<e>)."""
    meas = []
    for src in sources:
        meas += [f"q{src}_{e} INTEG i({src}) FROM={num(a)}n TO={num(b)}n" for e, (a, b) in spans.items()]
        meas += [f"i{src}_{e} AVG i({src}) FROM={num(b - tail)}n TO={num(b)}n" for e, (a, b) in spans.items()]
    return meas


def point_figures(m: dict, load_pf: float, vout: float, sources: dict, windows: dict) -> dict:
    """The six figures of a table point from its measures (ta/tx/t10/t90 and the supplies'
    charges and settled currents of the r and f windows): ns for timing, pJ for energy."""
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
            energy -= load_pf * 1e-12 * vout ** 2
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
            slew_ns: float = 0.1, roles=(), held: dict | None = None,
            first_high: bool = False) -> float:
    """Input capacitance (pF) of `pin`: the charge its source delivers over a settled rise
    and takes back over a settled fall (averaged; the DC input current at the end of each
    edge's window taken out), no load; the other inputs `held`, by default as for the first
    arc from `pin` (so the output switches, as it does in use), or low when no arc starts
    there. first_high: the pin starts high and falls first (a latch's enable, so that the
    operating point is the transparent state, not a guess between two held ones)."""
    if held is None:
        arcs = [a for a in recipe.arcs if a.related == pin]
        held = side_state(recipe, arcs[0]) if arcs else \
            {p: 0 for p in recipe.inputs if p != pin}
    v = corner.volts(recipe.pin(pin).domain)
    src = f"v{pin.lower()}"
    ramp = slew_ns / 0.8
    lo, hi = (v, 0.0) if first_high else (0, v)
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
            f"{src} {recipe.nodes()[pin]} 0 PWL(0 {num(lo)} {num(t_r)}n {num(lo)} "
            f"{num(t_r + ramp)}n {num(hi)} {num(t_f)}n {num(hi)} {num(t_f + ramp)}n {num(lo)})\n",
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
    # Rise: the source delivers charge (i < 0); fall: it takes it back (i > 0). The "r"
    # window is the first edge, a fall when first_high.
    sign = -1.0 if first_high else 1.0
    return sign * (-q["r"] + q["f"]) / 2 / v * 1e12


# ---------------------------------------------------------------- latch (recipe.kind "latch")

# The enable-arc deck sets D this long before the enable rises (D's level shifter must have
# settled, or the CLK->Q delay would include D's): checked against the setup table, which
# bounds how long D needs to reach the latch (_characterize_latch raises if a setup time at
# the middle D slew is not shorter).
LATCH_D_LEAD_NS = 4.0
# After the enable falls, D moves this much later (the latch has closed).
LATCH_CLOSE_NS = 1.0
# Time step cap of the enable-arc bench: the arcs' ARC_TMAX_PS, its ramps one PWL segment
# each (not RAMP_SEGMENTS), as measured below. That bench is long (twice: D moved, settled,
# enable edge, window) and ngspice already cuts its step to a tenth of a ramp at the ramp's corners (breakpoints). Measured on the enable arc at 0.02 ns /
# 0.001 pF, typ: a 5 ps cap differs from 1 ps by 0.03 ps in cell_rise, 0.24 ps in
# rise_transition, 0.1 % in power (4 s against 16 s a run; scratch script on the draft
# extraction, 2026-12-17, taskset -c 4,5).
LATCH_TMAX_PS = 5.0
# Where a latch bench stops: past its last measure by 0.1 ns and this fraction of a step. In
# the quiet tail ngspice-45 steps at exactly the cap on a grid that starts at a source corner;
# with the benches' round times that grid met a round stop time to within 5e-21 s, and the
# step ngspice then tried stopped the run ("Timestep too small ... 6.25e-24", 6 of 25 points
# of the enable arc at typ with a 5 ps or 4 ps cap, 2026-12-17). A fraction far from every
# simple one keeps the stop time off that grid; those decks then ran.
STOP_OFF_GRID = 0.381966

# The constraint and pulse-width benches decide pass/fail to the bisection's 7.8 ps. 20 ps steps
# agreed with 5 ps at one typ point of the draft extraction, but not everywhere: on the sized
# cell at slow (D and CLK slews 0.05 ns, D rising) 20 ps put setup one bisection step low
# (0.83594 ns, 2.4 ps under the independent bench's capture boundary of 0.83839 ns), where 10 ps
# and 5 ps both give 0.84375 ns (scratch script calling setup_hold with step_div 1, 2, 4,
# 2026-12-17, one core). 10 ps costs about 1.3x the 20 ps runs. check_constraint re-runs a
# point 4x finer.
CONSTRAINT_TMAX_PS = 10.0
CONSTRAINT_CHECK_REL, CONSTRAINT_CHECK_ABS_NS = 0.05, 0.005   # check_constraint's tolerance
# Constraint benches (LATCH_SPEC "Constraint criteria"): Q is judged this long after the
# enable's 50 % fall, on the new/old rail within this fraction of its swing; a setup's D->Q
# delay may be this many times the transparent one.
CONSTRAINT_AFTER_NS, CONSTRAINT_RAIL, SETUP_DELAY_RATIO = 5.0, 0.10, 1.10
# Separation s = t(enable 50 %) - t(D 50 %) for setup and hold (hold = -s): one fixed bracket
# for both, so the runs at its ends (and the first midpoint, s = 0) serve both bisections.
# 8 ns covers a setup and a hold of up to 4 ns either way (the draft extraction's widest,
# slow corner: setup 2.5078 ns, hold -2.1641 ns; 2026-12-17, 2 workers on taskset -c 4,5);
# 10 steps halve it to 8 ns / 2**10 = 7.8 ps.
CONSTRAINT_SEP_NS = (-4.0, 4.0)
CONSTRAINT_STEPS = 10
# Enable-high pulse width (50 % to 50 %): a pulse of 0 peaks at half the swing and cannot
# write; 4 ns is four times the widest found (slow: 1.0312 ns, the same runs). 9 steps:
# 4 ns / 2**9 = 7.8 ps, the setup's resolution.
MPW_NS = (0.0, 4.0)
MPW_STEPS = 9
# Held-state leakage: a transient sets the state in its first ns, then runs on to LEAK_END_S
# with the step free to grow (an implicit step far longer than every node's time constant is
# the DC solution of the held state, which .op cannot be told to pick), and averages the
# supply power over its last LEAK_AVG_FRACTION; the mean of the window before must agree
# within LEAK_SETTLED or the state has not settled. On a transparent state, where .op has one
# answer, both give 0.020598 nW (typ, D=0 CLK=1, draft extraction, 2026-12-17).
LEAK_END_S, LEAK_AVG_FRACTION, LEAK_SETTLED = 1.0, 0.25, 0.01
LEAK_ABSTOL_A = 1e-15   # leakage currents are pA: the default abstol (1 pA) would blur them


def _stop_ns(t_end: float, tmax_ps: float) -> float:
    return t_end + 0.1 + STOP_OFF_GRID * tmax_ps * 1e-3


def latch_assignment(recipe, state: dict) -> str:
    """`D=0,CLK=1,Q=0`: a held state over the inputs then the outputs (the .char form)."""
    return ",".join(f"{n}={int(state[n])}" for n in [*recipe.inputs, *recipe.outputs]
                    if n in state)


def latch_stored(recipe, state: dict) -> int:
    """The stored value (IQ) of a held state (its outputs' values)."""
    for stored in (0, 1):
        if all(recipe.latch_output(o, stored) == state[o] for o in recipe.outputs):
            return stored
    raise SimError(f"{recipe.cell}: no stored value gives {latch_assignment(recipe, state)}")


def bisect(passes, fail_end: float, pass_end: float, steps: int) -> float:
    """The passing value nearest the boundary of a monotone pass/fail `passes(x)` over the
    fixed bracket [fail_end, pass_end] (either order) after `steps` halvings: the least
    passing value when pass_end > fail_end, the greatest when pass_end < fail_end. A bracket
    whose fail_end passes or whose pass_end fails cannot decide: SimError."""
    if not passes(pass_end):
        raise SimError(f"fails at {pass_end:g}, the end of the bracket that must pass")
    if passes(fail_end):
        raise SimError(f"passes at {fail_end:g}, the end of the bracket that must fail")
    for _ in range(steps):
        mid = (fail_end + pass_end) / 2
        if passes(mid):
            pass_end = mid
        else:
            fail_end = mid
    return pass_end


def worst_pulse_width(widths: dict) -> float:
    """The min_pulse_width of a clock slew: the widest of the least widths that write each
    D value ({d: ns})."""
    return max(widths.values())


def _pwl(points) -> str:
    return "PWL(" + " ".join(f"{num(t)}n {num(v)}" if k else f"0 {num(v)}"
                             for k, (t, v) in enumerate(points)) + ")"


def _edges(v0: float, v1: float, edges) -> list:
    """PWL points of a level starting at v0 that ramps at each (start ns, ramp ns) to the
    other level."""
    pts, v = [(0.0, v0)], v0
    for t, ramp in edges:
        other = v1 if v == v0 else v0
        pts += [(t, v), (t + ramp, other)]
        v = other
    return pts


def d_slew_ns(recipe) -> float:
    """D's slew in the enable-arc and pulse-width benches: the middle of slews_ns."""
    return recipe.slews_ns[len(recipe.slews_ns) // 2]


def index_c(recipe) -> list:
    """The constraint axis: the first, middle and last of slews_ns."""
    s = recipe.slews_ns
    return [s[0], s[len(s) // 2], s[-1]]


def _latch_bench(recipe, corner, netlist, roles, title, sources_pwl) -> str:
    """Head of a latch bench: the DUT with its inputs driven by PWL sources {pin: PWL}."""
    nodes = recipe.nodes()
    return "".join([bench_head(title, netlist, recipe, corner),
                    ".options method=gear reltol=1e-4\n",
                    *(f"v{p.lower()} {nodes[p]} 0 {pwl}\n" for p, pwl in sources_pwl.items()),
                    dut_line(netlist, recipe, roles)])


def enable_arc_deck(job: ArcJob) -> tuple:
    """The enable (rising_edge, non_unate) arc at one (enable slew, load) point: from the
    transparent state with D low (Q low) the enable falls, D rises while the latch holds,
    the enable rises (Q rises: the rise window); then it falls, D falls, it rises (Q falls:
    the fall window)."""
    c, r, arc = job.corner, job.recipe, job.arc
    nodes = r.nodes()
    en, d = r.latch["enable"], r.latch["data_in"]
    if arc.related != en:
        raise SimError(f"{r.cell}: the rising_edge arc starts at {arc.related}, not the "
                       f"enable {en}")
    ve, vd = c.volts(r.pin(en).domain), c.volts(r.pin(d).domain)
    vout = c.volts(r.pin(arc.pin).domain)
    x = nodes[arc.pin]
    ramp, d_ramp = job.slew_ns / 0.8, d_slew_ns(r) / 0.8
    hold = 8.0 + 4.0 * ramp + 60.0 * job.load_pf     # as arc_deck's, checked below
    t_c1 = 1.0
    t_d1 = t_c1 + ramp + LATCH_CLOSE_NS
    t_r = t_d1 + d_ramp + LATCH_D_LEAD_NS
    t_c2 = t_r + hold
    t_d2 = t_c2 + ramp + LATCH_CLOSE_NS
    t_f = t_d2 + d_ramp + LATCH_D_LEAD_NS
    t_end = t_f + hold
    tmax_ps = LATCH_TMAX_PS / job.step_div
    _, sources = supply_sources(r, c)
    deck = [_latch_bench(r, c, job.netlist, job.roles,
                         f"arc {r.cell} {en}->{arc.pin} {c.name} slew={job.slew_ns}ns "
                         f"load={job.load_pf}pF",
                         {en: _pwl(_edges(ve, 0.0, [(t_c1, ramp), (t_r, ramp), (t_c2, ramp),
                                                    (t_f, ramp)])),
                          d: _pwl(_edges(0.0, vd, [(t_d1, d_ramp), (t_d2, d_ramp)]))}),
            f"CL {x} 0 {num(job.load_pf)}p\n",
            f".tran {num(tmax_ps)}p {num(_stop_ns(t_end, tmax_ps))}n 0 {num(tmax_ps)}p\n"]
    half_e, lo, mid, hi = ve / 2, 0.1 * vout, 0.5 * vout, 0.9 * vout
    tail = 0.5
    meas = [
        f"ta_r WHEN v({nodes[en]})={num(half_e)} RISE=1",
        f"ta_f WHEN v({nodes[en]})={num(half_e)} RISE=2",
        f"tx_r WHEN v({x})={num(mid)} RISE=1", f"t10_r WHEN v({x})={num(lo)} RISE=1",
        f"t90_r WHEN v({x})={num(hi)} RISE=1",
        f"tx_f WHEN v({x})={num(mid)} FALL=1", f"t90_f WHEN v({x})={num(hi)} FALL=1",
        f"t10_f WHEN v({x})={num(lo)} FALL=1",
        # Q held while D moved (before each enable rise) and settled in each window
        f"vx_h0 FIND v({x}) AT={num(t_r)}n", f"vx_r FIND v({x}) AT={num(t_c2)}n",
        f"vx_h1 FIND v({x}) AT={num(t_f)}n", f"vx_f FIND v({x}) AT={num(t_end)}n",
    ]
    spans = {"r": (t_r, t_c2), "f": (t_f, t_end)}
    meas += supply_measures(sources, spans, tail)
    deck += [f".meas tran {m}\n" for m in meas]
    deck.append(".end\n")
    windows = {e: (b - a) * 1e-9 for e, (a, b) in spans.items()}
    return "".join(deck), [m.split()[0] for m in meas], vout, sources, windows


def simulate_enable_arc_point(job: ArcJob) -> dict:
    """The six figures of one point of a latch's enable arc (as simulate_arc_point's)."""
    deck, names, vout, sources, windows = enable_arc_deck(job)
    m = measures(run_deck(job.run_dir, deck), names, job.run_dir)
    for key, high, what in (("vx_h0", False, "held low while D rose"),
                            ("vx_r", True, "risen after the enable rose"),
                            ("vx_h1", True, "held high while D fell"),
                            ("vx_f", False, "fallen after the enable rose")):
        ok = full_swing_high(m[key], vout) if high else full_swing_low(m[key], vout)
        if not ok:
            raise SimError(f"{job.arc.pin} not {what} ({key}={m[key]:.3f} V) in {job.run_dir}")
    return point_figures(m, job.load_pf, vout, sources, windows)


def simulate_point(job: ArcJob) -> dict:
    """One table point of any arc: the enable arc of a latch has its own bench."""
    if job.arc.type == "rising_edge":
        return simulate_enable_arc_point(job)
    return simulate_arc_point(job)


@dataclass(frozen=True)
class ConstraintJob:
    netlist: Path
    recipe: object
    corner: Corner
    d_slew_ns: float
    en_slew_ns: float
    rising: bool           # D rises (rise_constraint) or falls
    run_dir: Path
    roles: tuple = ()
    step_div: float = 1.0


def constraint_run(job: ConstraintJob, sep_ns: float, tag: str) -> dict:
    """One setup/hold deck: the latch transparent with D at the old value (Q there too), D
    moves to the new value with its 50 % point sep_ns before the enable's 50 % fall (after
    it when negative), Q judged CONSTRAINT_AFTER_NS after that fall. Load: the first of
    loads_pf. Returns the new value's D->Q delay (ns, None if Q never crossed 50 %), Q's end
    and extreme volts, whether Q completed its edge before the enable began to fall, and
    the swing."""
    c, r = job.corner, job.recipe
    nodes = r.nodes()
    en, d = r.latch["enable"], r.latch["data_in"]
    out = r.outputs[0]
    ve, vd = c.volts(r.pin(en).domain), c.volts(r.pin(d).domain)
    vout = c.volts(r.pin(out).domain)
    d_ramp, e_ramp = job.d_slew_ns / 0.8, job.en_slew_ns / 0.8
    # the earlier of the two ramps starts at 1 ns (the deck is as long as the separation needs)
    t_c = 1.0 + max(sep_ns + d_ramp / 2, e_ramp / 2)     # enable 50 %
    t_d = t_c - sep_ns                                   # D 50 %
    t_end = t_c + CONSTRAINT_AFTER_NS
    if t_d + d_ramp / 2 >= t_end:
        raise SimError(f"D's edge {sep_ns:g} ns after the enable ends after Q is judged")
    tmax_ps = CONSTRAINT_TMAX_PS / job.step_div
    d0, d1 = (0.0, vd) if job.rising else (vd, 0.0)
    new_high = r.latch_output(out, 1 if job.rising else 0) == 1
    x = nodes[out]
    edge = "RISE" if new_high else "FALL"
    deck = [_latch_bench(r, c, job.netlist, job.roles,
                         f"constraint {r.cell} {c.name} D {'rise' if job.rising else 'fall'} "
                         f"sD={job.d_slew_ns} sE={job.en_slew_ns} sep={sep_ns:.6g}ns",
                         {en: _pwl(_edges(ve, 0.0, [(t_c - e_ramp / 2, e_ramp)])),
                          d: _pwl(_edges(d0, d1, [(t_d - d_ramp / 2, d_ramp)]))}),
            f"CL {x} 0 {num(r.loads_pf[0])}p\n",
            f".tran {num(tmax_ps)}p {num(_stop_ns(t_end, tmax_ps))}n 0 {num(tmax_ps)}p\n"]
    meas = [f"tq WHEN v({x})={num(0.5 * vout)} {edge}=1",
            f"tq9 WHEN v({x})={num((0.9 if new_high else 0.1) * vout)} {edge}=1",
            f"vq_end FIND v({x}) AT={num(t_end)}n",
            f"vq_ext {'MAX' if new_high else 'MIN'} v({x}) FROM=0 TO={num(t_end)}n"]
    deck += [f".meas tran {m}\n" for m in meas]
    deck.append(".end\n")
    m = measures(run_deck(job.run_dir / tag, "".join(deck)), ["vq_end", "vq_ext"],
                 job.run_dir / tag)
    return {"delay": (m["tq"] * 1e9 - t_d) if "tq" in m else None,
            "done_before_close": "tq9" in m and m["tq9"] * 1e9 < t_c - e_ramp / 2,
            "end": m["vq_end"], "extreme": m["vq_ext"], "vout": vout,
            "new": vout if new_high else 0.0, "old": 0.0 if new_high else vout}


def setup_hold(job: ConstraintJob) -> tuple:
    """(setup ns, hold ns) of one (D slew, enable slew, D edge) point by bisection over
    CONSTRAINT_SEP_NS (LATCH_SPEC criteria); the runs at the bracket's ends and at any
    separation both visit are shared."""
    runs = {}

    def run(sep):
        if sep not in runs:
            runs[sep] = constraint_run(job, sep, f"sep{len(runs):02d}")
        return runs[sep]

    s_lo, s_hi = CONSTRAINT_SEP_NS
    ref = run(s_hi)
    if not ref["done_before_close"] or ref["delay"] is None:
        raise SimError(f"Q did not complete its edge before the enable fell with D "
                       f"{s_hi} ns ahead: no transparent D->Q delay in {job.run_dir}")

    def on(v, rail, res):
        return abs(v - rail) <= CONSTRAINT_RAIL * res["vout"]

    def setup_passes(sep):
        res = run(sep)
        return (on(res["end"], res["new"], res) and res["delay"] is not None
                and res["delay"] <= SETUP_DELAY_RATIO * ref["delay"])

    def hold_passes(sep):
        res = run(sep)
        return on(res["extreme"], res["old"], res) and on(res["end"], res["old"], res)

    try:
        setup = bisect(setup_passes, s_lo, s_hi, CONSTRAINT_STEPS)
        hold = -bisect(hold_passes, s_hi, s_lo, CONSTRAINT_STEPS)
    except SimError as err:
        raise SimError(f"{job.run_dir}: {err}") from None
    return setup, hold, len(runs)


def pulse_run(job: ConstraintJob, width_ns: float, tag: str) -> dict:
    """One min_pulse_width deck: from the transparent state with D at the old value the
    enable falls, D moves to the new value (middle slew), then the enable pulses high for
    width_ns (50 % to 50 %; under a full ramp the pulse is a triangle whose peak is above
    half the swing) and Q is judged CONSTRAINT_AFTER_NS after its fall."""
    c, r = job.corner, job.recipe
    nodes = r.nodes()
    en, d = r.latch["enable"], r.latch["data_in"]
    out = r.outputs[0]
    ve, vd = c.volts(r.pin(en).domain), c.volts(r.pin(d).domain)
    vout = c.volts(r.pin(out).domain)
    d_ramp, e_ramp = d_slew_ns(r) / 0.8, job.en_slew_ns / 0.8
    t_c1 = 1.0
    t_d = t_c1 + e_ramp + LATCH_CLOSE_NS
    t_p = t_d + d_ramp + LATCH_D_LEAD_NS          # the pulse's rise starts
    if width_ns >= e_ramp:
        pulse = [(t_p, 0.0), (t_p + e_ramp, ve), (t_p + width_ns, ve),
                 (t_p + width_ns + e_ramp, 0.0)]
    else:                                          # a triangle, peak (1 + w/ramp)/2 x swing
        peak = (e_ramp + width_ns) / 2
        pulse = [(t_p, 0.0), (t_p + peak, ve * peak / e_ramp), (t_p + width_ns + e_ramp, 0.0)]
    t_fall = t_p + width_ns + e_ramp / 2          # the pulse's 50 % fall
    t_end = t_fall + CONSTRAINT_AFTER_NS
    tmax_ps = CONSTRAINT_TMAX_PS / job.step_div
    d0, d1 = (0.0, vd) if job.rising else (vd, 0.0)
    new_high = r.latch_output(out, 1 if job.rising else 0) == 1
    x = nodes[out]
    en_pts = [(0.0, ve), (t_c1, ve), (t_c1 + e_ramp, 0.0)] + pulse
    deck = [_latch_bench(r, c, job.netlist, job.roles,
                         f"pulse width {r.cell} {c.name} D {'rise' if job.rising else 'fall'} "
                         f"sE={job.en_slew_ns} w={width_ns:.6g}ns",
                         {en: _pwl(en_pts), d: _pwl(_edges(d0, d1, [(t_d, d_ramp)]))}),
            f"CL {x} 0 {num(r.loads_pf[0])}p\n",
            f".tran {num(tmax_ps)}p {num(_stop_ns(t_end, tmax_ps))}n 0 {num(tmax_ps)}p\n",
            f".meas tran vq_held FIND v({x}) AT={num(t_p)}n\n",
            f".meas tran vq_end FIND v({x}) AT={num(t_end)}n\n", ".end\n"]
    m = measures(run_deck(job.run_dir / tag, "".join(deck)), ["vq_held", "vq_end"],
                 job.run_dir / tag)
    new, old = (vout, 0.0) if new_high else (0.0, vout)
    if abs(m["vq_held"] - old) > CONSTRAINT_RAIL * vout:
        raise SimError(f"Q left its old value ({m['vq_held']:.3f} V) while the latch held, "
                       f"before the pulse, in {job.run_dir / tag}")
    return {"writes": abs(m["vq_end"] - new) <= CONSTRAINT_RAIL * vout}


def pulse_width(job: ConstraintJob) -> tuple:
    """(least enable-high width that writes D's new value, runs) over MPW_NS."""
    runs = {}

    def writes(w):
        if w not in runs:
            runs[w] = pulse_run(job, w, f"w{len(runs):02d}")
        return runs[w]["writes"]

    try:
        return bisect(writes, MPW_NS[0], MPW_NS[1], MPW_STEPS), len(runs)
    except SimError as err:
        raise SimError(f"{job.run_dir}: {err}") from None


def held_leakage(netlist: Path, recipe, corner: Corner, state: dict, run_dir: Path,
                 roles=()) -> float:
    """Leakage (nW, all supplies) of one held state (held_states()): the latch transparent
    with D at the stored value, then the enable at the state's value (falls if 0), then D
    to the state's value; settled to the DC state (LEAK_*), every output on its rail."""
    nodes = recipe.nodes()
    en, d = recipe.latch["enable"], recipe.latch["data_in"]
    stored = latch_stored(recipe, state)
    if state[en] and state[d] != stored:
        raise SimError(f"{latch_assignment(recipe, state)}: a transparent latch stores D")
    ve, vd = corner.volts(recipe.pin(en).domain), corner.volts(recipe.pin(d).domain)
    ramp = 0.1 / 0.8
    en_edges = [] if state[en] else [(1.0, ramp)]
    d_edges = [] if state[d] == stored else [(3.0, ramp)]
    _, sources = supply_sources(recipe, corner)
    t_end = LEAK_END_S
    a0, a1 = t_end * (1 - LEAK_AVG_FRACTION), t_end
    b0 = t_end * (1 - 2 * LEAK_AVG_FRACTION)
    deck = [bench_head(f"leakage {recipe.cell} {corner.name} {latch_assignment(recipe, state)}",
                       netlist, recipe, corner),
            f".options method=gear reltol=1e-4 abstol={LEAK_ABSTOL_A:g}\n",
            f"v{en.lower()} {nodes[en]} 0 {_pwl(_edges(ve, 0.0, en_edges))}\n",
            f"v{d.lower()} {nodes[d]} 0 "
            f"{_pwl(_edges(vd * stored, vd * (1 - stored), d_edges))}\n",
            dut_line(netlist, recipe, roles),
            f".tran 10p {num(t_end)} 0 {num(t_end / 50)}\n"]
    meas = []
    for src in sources:
        meas += [f"i{src} AVG i({src}) FROM={num(a0)} TO={num(a1)}",
                 f"j{src} AVG i({src}) FROM={num(b0)} TO={num(a0)}"]
    meas += [f"v_{o.lower()} FIND v({nodes[o]}) AT={num(t_end)}" for o in recipe.outputs]
    deck += [f".meas tran {m}\n" for m in meas] + [".end\n"]
    m = measures(run_deck(run_dir, "".join(deck)), [x.split()[0] for x in meas], run_dir)
    for o in recipe.outputs:
        vout = corner.volts(recipe.pin(o).domain)
        v = m[f"v_{o.lower()}"]
        ok = full_swing_high(v, vout) if state[o] else full_swing_low(v, vout)
        if not ok:
            raise SimError(f"{latch_assignment(recipe, state)}: {o}={v:.3f} V in {run_dir}")
    late = -sum(v * m[f"i{s}"] for s, v in sources.items())
    before = -sum(v * m[f"j{s}"] for s, v in sources.items())
    if abs(late - before) > LEAK_SETTLED * abs(late):
        raise SimError(f"{latch_assignment(recipe, state)}: supply power still moves "
                       f"({before:.4g} W then {late:.4g} W) in {run_dir}")
    return late * 1e9


def latch_pin_cap_bench(recipe, pin: str) -> tuple:
    """(held inputs, first_high) for a latch input's capacitance: D with the enable high
    (transparent, so Q switches as in use), the enable with D low from the transparent
    state (Q stays low)."""
    en, d = recipe.latch["enable"], recipe.latch["data_in"]
    if pin == d:
        return {en: 1}, False
    if pin == en:
        return {d: 0}, True
    raise SimError(f"{recipe.cell}: latch input {pin} is neither the enable nor data_in")


# ---------------------------------------------------------------- the table

def characterize(netlist, recipe, corner: str | Corner, out: Path | None = None,
                 run_name: str | None = None) -> Path:
    """Simulate every arc over the recipe's slews x loads, the leakage of every input state
    and every input's capacitance (WORKERS ngspice at a time); a latch also its constraints
    and the leakage of its held states. Write the .char file (module doc) and return its
    path."""
    corner = CORNERS[corner] if isinstance(corner, str) else corner
    run_dir = fresh_run_dir(run_name or f"char_{recipe.cell}_{corner.name}")
    dut = prepare_netlist(netlist, run_dir / "dut.sp")
    t0 = time.monotonic()
    cpu0 = _child_cpu_s()
    jobs = [ArcJob(dut, recipe, arc, corner, s, l, run_dir / f"arc{k}_s{i}_l{j}")
            for k, arc in enumerate(recipe.arcs)
            for i, s in enumerate(recipe.slews_ns) for j, l in enumerate(recipe.loads_pf)]
    per_arc = len(recipe.slews_ns) * len(recipe.loads_pf)
    if recipe.kind == "latch":
        return _characterize_latch(dut, recipe, corner, run_dir, out, jobs, t0, cpu0)
    states = recipe.states()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        caps = {p: pool.submit(pin_cap, dut, recipe, corner, p, run_dir / f"pincap_{p.lower()}")
                for p in recipe.inputs}
        leaks = [pool.submit(leakage, dut, recipe, corner, st, run_dir / f"leak_{k}")
                 for k, st in enumerate(states)]
        points = list(pool.map(simulate_arc_point, jobs))
        caps = {p: f.result() for p, f in caps.items()}
        leaks = [f.result() for f in leaks]
    lines = _head_lines(recipe, corner) + _arc_lines(recipe, points, per_arc)
    lines += [f"pin_cap {p} {fmt(c)}" for p, c in caps.items()]
    lines += [f"leakage {assignment(recipe, st)} {fmt(v)}" for st, v in zip(states, leaks)]
    lines += _tail_lines()
    out = _write_char(recipe, corner, run_dir, out, lines)
    (run_dir / "timing.txt").write_text(
        f"{len(jobs)} arc runs + {len(caps) + len(states)} static runs, {WORKERS} workers: "
        f"{time.monotonic() - t0:.1f} s\n")
    return out


def _child_cpu_s() -> float:
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    return use.ru_utime + use.ru_stime


def _head_lines(recipe, corner) -> list:
    return [f"cell {recipe.cell}", f"corner {corner.name}", f"process {corner.process}",
            f"vdd {fmt(corner.vdd)}", f"vddh {fmt(corner.vddh)}", f"temp {fmt(corner.temp)}",
            "index_1 " + " ".join(fmt(s) for s in recipe.slews_ns),
            "index_2 " + " ".join(fmt(l) for l in recipe.loads_pf)]


def _arc_lines(recipe, points, per_arc) -> list:
    lines = []
    for k, arc in enumerate(recipe.arcs):
        lines.append(arc_line(recipe, arc))
        block = points[k * per_arc:(k + 1) * per_arc]
        lines += [f"table {kind} " + " ".join(fmt(p[kind]) for p in block) for kind in KINDS]
    return lines


def _tail_lines() -> list:
    lines = [f"range {r.domain} {fmt(r.vmin)} {fmt(r.vmax)}"
             for r in spec.supply_ranges().values()]
    limits = spec.limits()
    return lines + [f"limit max_transition {fmt(limits['max_transition_ns'])}",
                    f"limit max_capacitance {fmt(limits['max_capacitance_pf'])}"]


def _write_char(recipe, corner, run_dir, out, lines) -> Path:
    out = Path(out) if out else run_dir / f"{recipe.cell}_{corner.name}.char"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


CHECK_TYPES = ("setup_falling", "hold_falling", "min_pulse_width")


def _characterize_latch(dut, recipe, corner, run_dir, out, jobs, t0, cpu0) -> Path:
    """The latch part of characterize(): both arcs' tables, the constraints over index_c
    (setup and hold: D slew x enable slew, rise = D rising; min_pulse_width per enable slew,
    the worse D value), the pin caps and the held states' leakage."""
    en, d = recipe.latch["enable"], recipe.latch["data_in"]
    for chk in recipe.checks:
        if chk.type not in CHECK_TYPES:
            raise SimError(f"{recipe.cell}: no bench for the check {chk.type}")
        want = (en, en) if chk.type == "min_pulse_width" else (d, en)
        if (chk.pin, chk.related) != want:
            raise SimError(f"{recipe.cell}: check {chk.type} {chk.pin} {chk.related}, the "
                           f"bench measures {want[0]} against {want[1]}")
    idx = index_c(recipe)
    per_arc = len(recipe.slews_ns) * len(recipe.loads_pf)
    cjobs = [ConstraintJob(dut, recipe, corner, sd, se, rising,
                           run_dir / f"con_d{i}_e{j}_{'rise' if rising else 'fall'}")
             for rising in (True, False)
             for i, sd in enumerate(idx) for j, se in enumerate(idx)]
    pjobs = [ConstraintJob(dut, recipe, corner, d_slew_ns(recipe), se, rising,
                           run_dir / f"mpw_e{j}_{'rise' if rising else 'fall'}")
             for j, se in enumerate(idx) for rising in (True, False)]
    states = recipe.held_states()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # the bisections are the long sequential tasks: queued first
        cons = [pool.submit(setup_hold, j) for j in cjobs]
        mpws = [pool.submit(pulse_width, j) for j in pjobs]
        caps = {}
        for p in recipe.inputs:
            held, first_high = latch_pin_cap_bench(recipe, p)
            caps[p] = pool.submit(pin_cap, dut, recipe, corner, p,
                                  run_dir / f"pincap_{p.lower()}", held=held,
                                  first_high=first_high)
        leaks = [pool.submit(held_leakage, dut, recipe, corner, st, run_dir / f"leak_{k}")
                 for k, st in enumerate(states)]
        points = list(pool.map(simulate_point, jobs))
        cons = [f.result() for f in cons]
        mpws = [f.result() for f in mpws]
        caps = {p: f.result() for p, f in caps.items()}
        leaks = [f.result() for f in leaks]
    n = len(idx)
    setup = {rising: [cons[k][0] for k in range(len(cjobs)) if cjobs[k].rising == rising]
             for rising in (True, False)}
    hold = {rising: [cons[k][1] for k in range(len(cjobs)) if cjobs[k].rising == rising]
            for rising in (True, False)}
    # The enable-arc and pulse benches set D LATCH_D_LEAD_NS before the enable rises: D must
    # reach the latch in that time, which a setup time (middle D slew) bounds.
    mid = [setup[r][idx.index(d_slew_ns(recipe)) * n + j] for r in (True, False) for j in range(n)]
    if max(mid) >= LATCH_D_LEAD_NS:
        raise SimError(f"setup {max(mid):.4g} ns at D slew {d_slew_ns(recipe)} ns is not "
                       f"shorter than LATCH_D_LEAD_NS ({LATCH_D_LEAD_NS} ns): the enable-arc "
                       f"bench would start before D has settled")
    mpw = [worst_pulse_width({1: mpws[2 * j][0], 0: mpws[2 * j + 1][0]}) for j in range(n)]
    lines = _head_lines(recipe, corner) + _arc_lines(recipe, points, per_arc)
    lines += constraint_lines(recipe, idx, setup, hold, mpw)
    lines += [f"pin_cap {p} {fmt(c)}" for p, c in caps.items()]
    lines += [f"leakage {latch_assignment(recipe, st)} {fmt(v)}" for st, v in zip(states, leaks)]
    lines += _tail_lines()
    out = _write_char(recipe, corner, run_dir, out, lines)
    con_runs = sum(c[2] for c in cons)
    mpw_runs = sum(m[1] for m in mpws)
    (run_dir / "timing.txt").write_text(
        f"{len(jobs)} arc runs + {con_runs} setup/hold runs + {mpw_runs} pulse-width runs + "
        f"{len(caps) + len(states)} static runs = "
        f"{len(jobs) + con_runs + mpw_runs + len(caps) + len(states)} ngspice runs, "
        f"{WORKERS} workers: {time.monotonic() - t0:.1f} s wall, "
        f"{_child_cpu_s() - cpu0:.1f} s CPU\n")
    return out


def constraint_lines(recipe, idx, setup: dict, hold: dict, mpw: list) -> list:
    """The index_c and check lines of a latch: setup/hold {D rising (bool): row-major D slew x
    enable slew}, mpw per enable slew; one line per recipe check and kind."""
    lines = ["index_c " + " ".join(fmt(s) for s in idx)]
    for chk in recipe.checks:
        if chk.type == "min_pulse_width":
            lines.append(f"check {chk.type} {chk.pin} {chk.related} rise_constraint "
                         + " ".join(fmt(v) for v in mpw))
            continue
        table = setup if chk.type == "setup_falling" else hold
        for rising, kind in ((True, "rise_constraint"), (False, "fall_constraint")):
            lines.append(f"check {chk.type} {chk.pin} {chk.related} {kind} "
                         + " ".join(fmt(v) for v in table[rising]))
    return lines


def constraint_agrees(tabled: float, sim: float) -> bool:
    """A re-simulated constraint matches its table value: within 5 % or 5 ps."""
    return abs(sim - tabled) <= max(CONSTRAINT_CHECK_REL * abs(tabled), CONSTRAINT_CHECK_ABS_NS)


def check_constraint(table_path, netlist, recipe, i: int, j: int, rising: bool = True,
                     run_name: str | None = None) -> dict:
    """Re-run the setup/hold bisection of point (D slew index_c[i], enable slew index_c[j],
    D rising or falling) of a latch's .char with a 4x finer time step in a fresh folder:
    {check type: (table value, re-simulated, agrees)} for setup_falling and hold_falling."""
    data = read_table(table_path)
    corner = CORNERS[data["corner"]]
    if data["cell"] != recipe.cell or recipe.kind != "latch":
        raise SimError(f"{table_path}: not the latch {recipe.cell}")
    idx = data["index_c"]
    if idx != [float(fmt(v)) for v in index_c(recipe)]:
        raise SimError(f"{table_path}: index_c {idx} is not the recipe's {index_c(recipe)}")
    en, d = recipe.latch["enable"], recipe.latch["data_in"]
    kind = "rise_constraint" if rising else "fall_constraint"
    run_dir = fresh_run_dir(run_name or f"concheck_{recipe.cell}_{corner.name}_{i}_{j}_{kind}")
    dut = prepare_netlist(netlist, run_dir / "dut.sp")
    job = ConstraintJob(dut, recipe, corner, idx[i], idx[j], rising, run_dir / "con",
                        step_div=4.0)
    setup, hold, _ = setup_hold(job)
    out = {}
    for ctype, sim in (("setup_falling", setup), ("hold_falling", hold)):
        key = (ctype, d, en, kind)
        if key not in data["checks"]:
            raise SimError(f"{table_path}: no line `check {' '.join(key)}`")
        tabled = data["checks"][key][i * len(idx) + j]
        out[ctype] = (tabled, sim, constraint_agrees(tabled, sim))
    return out


def arc_line(recipe, arc) -> str:
    when = assignment(recipe, dict(arc.when))
    kind = "" if arc.type == "combinational" else f" {arc.type}"
    return f"arc {arc.related} {arc.pin} {arc.sense}" + (f" {when}" if when else "") + kind


def read_table(path) -> dict:
    """Parse a .char file back: scalars, index_1/2 (and a latch's index_c), arcs [{line,
    table: {kind: row-major}}], checks {(type, pin, related, kind): row-major} (a latch's),
    pin_cap {input: pF}, leakage {state: nW}, range {domain: (min V, max V)}, limit {name:
    value}."""
    data = {"arcs": [], "checks": {}, "pin_cap": {}, "leakage": {}, "range": {}, "limit": {}}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        toks = line.split()
        if not toks:
            continue
        key = toks[0]
        if key == "check":
            if len(toks) < 6 or "index_c" not in data:
                raise SimError(f"{path}:{n}: a check line needs type, pin, related, kind and "
                               f"values after index_c: {line!r}")
            data["checks"][tuple(toks[1:5])] = [float(v) for v in toks[5:]]
        elif key == "index_c":
            data[key] = [float(v) for v in toks[1:]]
        elif key == "arc":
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
    sim = simulate_point(job)[kind]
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
    ap.add_argument("--table", help="table file for --check-arc / --check-constraint")
    ap.add_argument("--check-constraint", nargs=3, metavar=("I", "J", "EDGE"),
                    help="a latch: re-run setup/hold at index_c point (I, J), D edge rise|fall")
    args = ap.parse_args(argv)
    try:
        recipe = cells.recipe(args.cell)
        if args.check_constraint:
            i, j, edge = args.check_constraint
            if edge not in ("rise", "fall"):
                raise SimError(f"--check-constraint EDGE is rise or fall, not {edge}")
            res = check_constraint(args.table, args.netlist, recipe, int(i), int(j),
                                   rising=edge == "rise")
            for ctype, (tabled, sim, ok) in res.items():
                print(f"check_constraint {ctype} {edge}[{i},{j}]: table {fmt(tabled)} "
                      f"resim {fmt(sim)} {'PASS' if ok else 'FAIL'}")
            return 0 if all(ok for _, _, ok in res.values()) else 1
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
