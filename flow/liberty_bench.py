"""An independent Liberty bench: one cell's Liberty file at one corner, re-measured on its
extracted netlist with decks and measurement code of its own (nothing of flow.characterize).

    python -m flow.liberty_bench --cell ls_up_x1 --lib build/lib/lib/ls_up_x1_typ.lib \
        --netlist build/ext/ls_up_x1.spice [--measured FILE] [--out-dir build/bench]

Two steps, so that the tests' edited copies of a Liberty (its twins) cost no simulation:
- measure() simulates the cell once (per cell and corner) and returns, and saves as JSON
  (build/bench/<cell>_<corner>.json), the measured figures in SI units (s, F, J, W, V);
- compare() is pure: it reads a Liberty file, converts its figures to SI with the file's own
  units and returns one Row per checked figure and the list of failures.
The CLI measures (or reads --measured), compares, prints the rows, writes the summary
`<out-dir>/<cell>_<corner>.bench` (`cell`, `corner`, then `worst <entry> <ratio>` per entry
type in ENTRIES order: the ratio of the point farthest from 1, 5 significant digits, so
1.0000 and not 1) and exits 1 on any failure.

Definitions, all read from the Liberty under test (measure() simulates under them; compare()
fails when the file it is given states other ones than those measured):
- corner: default_operating_conditions (else the one operating_conditions group) and the
  library name's suffix (<cell>_<corner>) must name the same corner of spec/signoff.toml
  (flow.spec.corners()), which gives the MOS process; the voltage_map entries must be that
  corner's voltages and nom_temperature (and the operating conditions' temperature) its
  temperature, else BenchError. Supplies: each pg_pin at the voltage_map value of its
  voltage_name; ground pins are the bench's node 0 and must be at 0 V.
- a signal swings between its related_ground_pin and related_power_pin voltages.
- delay: output crossing output_threshold_pct_{rise,fall} (of the output's swing, the
  output's edge) minus input crossing input_threshold_pct_{rise,fall} (the input's edge);
  transition: time between slew_lower/upper_threshold_pct_{rise,fall} of the edge, divided
  by slew_derate_from_library. Absent thresholds take the Liberty defaults (50 %, 20 %, 80 %,
  derate 1). Output crossings are the last ones in the edge's direction within the edge's
  window (a glitch before the real edge does not count); the input is an ideal ramp.
- stimulus of a table point: the related input is a linear ramp whose lower-to-upper slew
  threshold time is index_1 x derate (full swing = that / (upper - lower) %); a capacitor of
  index_2 on the output (through a 0 V ammeter); side inputs held at the recipe arc's `when`
  (when given) and, for inputs it leaves free, at the first input state in truth-table order
  (Liberty pin order, first pin the lowest bit) that sensitises the arc in simulation.
  The input rises, the window settles, the input falls, the window settles: one transient
  gives one output rise and one output fall, whatever the sense.
- internal energy of an output edge (rise_power, fall_power): energy drawn from every
  pg_pin source over the edge's window (trapezoidal integral of the sampled power), minus
  on a rising output the energy its supply gave the load (output supply voltage x the
  charge through the load's ammeter, not C V^2), minus the leakage power (the DC power of
  the input state before the edge) x the window. Unit: capacitive_load_unit x
  voltage_unit^2 (pF V^2 = pJ).
- settled (unsettled()): what the supply power's excess over the DC power of the state the
  edge reaches would still add after the window, estimated from its decay over the window's
  last two tenths, is at most SETTLE_REL (a fifth of the tolerance) of the edge's energy;
  and the output stays within SETTLE_V_REL of its rail over the last tenth. Likewise the
  input current for the pin capacitance. BenchError otherwise: a window too short is
  reported, never extrapolated. Windows: WINDOW_BASE_S + WINDOW_PER_RAMP x ramp +
  WINDOW_S_PER_F x load. Why not 0.1 %: after the input falls, the KSF's internal nodes
  settle with a time constant of ~7 ns at slow (0.4 % of the fall energy still to come
  8 ns after the edge, 0.07 % at 20 ns), and then a node pulled up through a subthreshold
  NMOS creeps on with a current ~ 1/t: at slow another ~0.2 % of the fall energy (and of
  the input's charge) per decade of time, for microseconds. No window settles that to 0.1 %;
  the bench's windows keep it, and its estimate, under 1 %.
- pin capacitance: charge the input's source delivers over a settled edge, minus its DC
  current before the edge x window, / swing; the average of rise and fall. Slew: the middle
  index_1 value of the pin's first arc (else of the cell's first table); output unloaded;
  other inputs as for that arc (so the output switches, as in use). rise_capacitance /
  fall_capacitance, when present, against the one edge each.
- leakage_power: DC power of all pg_pin sources (or its related_pg_pin's alone) in every
  input state its `when` holds, averaged; every input state must be covered by a group.
  cell_leakage_power: the mean over the input states (the kit's convention); absent, it is a
  failure ("missing"), not a crash.
- function: the output's DC level (within LEVEL_REL of its swing from a rail: 0 or 1;
  between: no level, which matches no function) in every input state against the Liberty `function` evaluated there
  (evaluate(): ! and ' invert, ^ xor, & * and juxtaposition and, | + or; in that precedence,
  as in the Liberty reference; 0 and 1 constants).
- arcs: an input sensitises an output when toggling it in some DC state toggles the output;
  timing_sense positive_unate when in every sensitising state the output follows the input,
  negative_unate when it always inverts it, non_unate otherwise (the transient must agree);
  timing_type combinational when every transient edge settles to the DC level of the state it
  reaches (no memory, no clock; a timing group without timing_type is combinational). Every
  simulated arc needs one unconditional timing() and internal_power() group and every
  timing() group a simulated arc.
- points checked per table: the four index corners and one interior point off the diagonal
  (grid_points), so that a transposed table is caught where transposing changes it.
- tolerance (within()): |Liberty - simulated| <= REL_TOL x |simulated|, or TIME_ABS_S for
  timing figures when that is larger. Ratio = Liberty / simulated.

Latches (a cell with a `latch (IQ, IQN) { enable; data_in; }` group; the enable and the data
pin are read from it, the enable active high unless written "!EN"/"EN'"; one output):
- states: the latch is bistable while the enable is inactive, so no DC operating point
  stands for a held state. Each held state (data, enable, stored), the kit's six of
  sg13g2_dlhq_1 (held_list()), is set by a sequence from a transparent start (enable
  active, data = the value to store): the enable goes inactive, the data moves; then the
  state is held LEAK_HOLD_S (held_job()). Its supply power and input currents are averaged
  over the hold's last tenth; BenchError when that power differs by more than
  LEAK_SETTLE_REL from its average a decade earlier, or, for the two transparent states,
  by more than LEAK_OP_REL from their DC operating point (which is unique there). Why 1 ms:
  at typ the held states' power is still 2 % above its end value at 100 us and within
  0.2 % of the DC operating point at 1 ms (runs/lbx_exp1_typ, 2026-12-17, cores 6-7).
- function: the output in every held state against the Liberty function with IQ = the
  stored value, IQN its inverse; the latch rows: the file's enable, data_in and polarity
  are those measured under, and every held state's output is its stored value (the latch
  holds). The transparent DC states (enable active) must have the output follow the data.
- leakage_power: a group's `when` over the held states' (data, enable, output) levels,
  averaged; every held state covered; cell_leakage_power their mean (the kit's convention).
- data arc (transparent): as a combinational arc (EdgeJob) with the enable held active
  (the recipe's `when` if given, else the latch group's active level).
- enable arc (the edge to the active level: rising_edge for an active-high enable): one
  sequence per table point (enable_job()): from (data 1, enable active) the enable goes
  inactive, the data falls, the enable goes active (the output falls), inactive, the data
  rises, active (the output rises); each edge one window (as above), the enable's edges at
  the point's slew, the point's load on the output. cell_rise/rise_transition when the
  output rises, cell_fall/fall_transition when it falls; rise_power/fall_power the
  internal energy of that edge's window as above, the leakage being the held state's before
  the edge. timing_type is rising_edge (falling_edge) when the output moves (leaves its rail
  by more than LEVEL_REL) only in windows where the enable rises (falls); timing_sense
  non_unate when it rises on one and falls on another.
- pin capacitance: the data pin as a combinational input (enable active); the enable pin
  from an unloaded enable_job() at the middle slew of its arc's table: rise the mean over
  its two active-going edges (the output switches on them), fall over its two others; the
  static current is the held state's before the edge.
- timing checks, the bench's own criterion: the capture boundary. A capture transient
  (capture_job()) starts transparent with the old data value; the data moves to the new
  value (at the constrained slew) and the enable goes inactive (at the related slew), the
  data's threshold crossing `sep` before the enable's. The only criterion is the rail the
  output ends at, CAPTURE_TAIL_S after the last edge: the new value's or the old one's
  (neither: BenchError, undecided). CHECK_STEPS halvings of the bracket
  [-(CAPTURE_BRACKET_S + ramps), +(...)] (its ends must end old and new, else BenchError)
  give the least separation that captures (setup boundary) and the least delay of the data
  after the enable that keeps the old value (hold boundary = minus the largest separation
  that does not capture; setup + hold boundaries = 0 within the bisection's step). The
  Liberty's setup_rise/setup_fall (rise_constraint: data rising) at each of the four
  corners of its table must lie in [boundary - CHECK_BELOW_S, boundary + SETUP_TOL_S],
  hold likewise with HOLD_TOL_REL x |boundary| (check_within()). min_pulse_width (the enable's active
  pulse, threshold to threshold, the data set to the new value one window before,
  pulse_job(); a pulse too short to reach the rail is a triangle at the ramps' rates):
  the least width that writes the new value, the larger over both new values, at the first
  and last index of its table, in [width - CHECK_BELOW_S, width + PULSE_TOL_S]. The
  characteriser (flow/characterize.py, README "Constraint criteria") judges setup by a
  10 % push-out of the data-to-output delay and hold by a 10 % glitch of the output, so
  its values lie above the pure capture boundary. TOLERANCES, measured on ls_dlat_x1's
  draft extraction (scratch script applying the characteriser's two criteria to the
  bench's capture transients at the four table corners, both data edges, 13 halvings of a 4.1 ns bracket,
  2026-12-17, cores 6-7): the push-out setup lies 0.2-2.1 ps above the capture boundary at
  typ (the output's delay grows sharply only within ps of the boundary), so SETUP_TOL_S is
  10 ps (that, plus the two bisections' steps and time steps); the glitch hold lies
  114-236 ps above the hold boundary at typ, 194-207 ps at slow (data rising), i.e. 12-27 %
  of |hold boundary|, so HOLD_TOL_REL is 0.35: a hold doubled falls below the boundary
  and a hold halved lies >= 50 % of |boundary| above it, both caught, as is setup swapped
  for hold (the boundaries are opposite, 0.4-1.6 ns apart from 0). On the sized cell a slow
  enable edge (1 ns) with a fast data edge (0.05 ns) brings the hold boundary near 0, where
  the glitch hold lies 97 ps above it at typ (-70 ps over -167 ps) and 74 ps at fast (+86 ps
  over +12 ps) (`python -m flow.liberty_bench` on build/lib/lib/ls_dlat_x1_{typ,fast}.lib,
  2026-12-17, 2 cores each): a tolerance relative to |boundary| alone fails the Liberty
  there, so the hold's is at least HOLD_TOL_ABS_S, 120 ps. A factor of 2 in hold is then
  caught where |hold| >= 240 ps; nearer 0 the hold is checked to 120 ps (UNMET.md,
  gap-latch-hold-near-zero). min_pulse_width is
  judged as the characteriser judges it (one boundary: the pulse writes or not), so
  PULSE_TOL_S is 10 ps, the steps alone. Below the boundary CHECK_BELOW_S (2 ps, the
  timing floor) for the same steps. Transients of these checks take steps of at most
  CHECK_STEP_S (20 ps: the boundary moves by <= 1.1 ps against 5 ps, runs/lbx_exp3_typ_*).
  Ratio of a check row = Liberty / the bench's boundary.
ngspice (flow.spice.run.run_deck) runs one thread each, WORKERS at a time, each in its own
folder under runs/<run_name>/ (default lbench_<cell>_<corner>), method gear (trapezoidal
integration rings on the forced steps, and its source currents then have a false mean);
the time step is at most STEP_S, and at most ramp / RAMP_POINTS inside an input ramp.
Halving STEP_S to 2.5 ps moves delays by <= 0.05 ps, transitions by <= 0.7 ps (ls_up_x4
fast, its 74 ps fall; <= 0.46 ps for ls_up_x1 fast, 0.21 ps at slow), energies by <= 4e-4
and the pin capacitance by <= 8e-4 (relative): well inside 2 ps and 5 %.
"""
from __future__ import annotations

import argparse
import bisect
import hashlib
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flow import cells, spec  # noqa: E402
from flow.kit import REPO, fresh_run_dir  # noqa: E402
from flow.liberty_check import Group, LibertyError, numbers, parse  # noqa: E402
from flow.spice.netlist import instance_line, prepare_netlist, read_subckt  # noqa: E402
from flow.spice.run import SimError, model_header, num, read_ascii_raw, run_deck  # noqa: E402

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")
KINDS = TIMING + POWER
CHECK_ENTRIES = ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "min_pulse_width")
ENTRIES = KINDS + ("capacitance", "leakage_power", "cell_leakage_power") + CHECK_ENTRIES
REL_TOL = 0.05
TIME_ABS_S = 2e-12
WORKERS = 2                 # the machine is shared: at most 2 ngspice at once
STEP_S = 5e-12              # largest time step (module doc: halving it)
RAMP_POINTS = 20            # see ramp_points()
T0_S = 0.2e-9               # first edge; the DC operating point holds before it
WINDOW_BASE_S = 20e-9       # window of an edge: base + per ramp x ramp + per farad x load
WINDOW_PER_RAMP = 4.0
WINDOW_S_PER_F = 1e4        # 10 ns per pF
TAIL_FRAC = 0.1             # settle checks look at the window's last tenths
SETTLE_REL = REL_TOL / 5
SETTLE_V_REL = 0.01         # of the output swing
LEVEL_REL = 0.1             # of a swing: a DC level this near a rail is a logic level
SLEW_VARS = ("input_net_transition", "input_transition_time")
LOAD_VARS = ("total_output_net_capacitance",)
BENCH_DIR = REPO / "build" / "bench"
# latches (module doc, "Latches")
LEAK_HOLD_S = 1.0           # a held state's transient: the edges, then a hold this long
LEAK_POINTS = 2000          # its largest step: LEAK_HOLD_S / LEAK_POINTS
LEAK_TAIL = 0.1             # supply power averaged over the hold's last tenth ...
LEAK_SETTLE_REL = 0.05      # ... within this of its average a decade earlier
LEAK_OP_REL = 0.01          # a held transparent state's power within this of its DC power
CAPTURE_TAIL_S = 10e-9      # a capture transient ends this long after its last edge
CAPTURE_BRACKET_S = 4e-9    # separations searched: +-(this + both ramps); slow
                            # needs > 2 ns (data falling: setup beyond 2.05 ns)
PULSE_PREP_S = 5e-9         # a pulse transient's edges before the pulse: this + 4 ramps
PULSE_BRACKET_S = 2e-9      # pulse widths searched: 0 .. this + both ramps
CHECK_STEPS = 14            # halvings of a bracket (~0.5 ps over 8 ns)
CHECK_STEP_S = 20e-12       # largest time step of a capture or pulse transient
SETUP_TOL_S = 10e-12        # setup: at most this above the capture boundary (TOLERANCES)
HOLD_TOL_REL = 0.35         # hold: at most this x |boundary| above the hold boundary (idem),
HOLD_TOL_ABS_S = 120e-12    # ... or this, whichever is more (a boundary near 0: TOLERANCES)
PULSE_TOL_S = 10e-12        # min_pulse_width: at most this above the least writing pulse
CHECK_BELOW_S = 2e-12       # either: at most this below it
LIBERTY_DEFAULTS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
                    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
                    "slew_lower_threshold_pct_rise": 20.0,
                    "slew_lower_threshold_pct_fall": 20.0,
                    "slew_upper_threshold_pct_rise": 80.0,
                    "slew_upper_threshold_pct_fall": 80.0,
                    "slew_derate_from_library": 1.0}


class BenchError(RuntimeError):
    """The Liberty cannot be benched as stated, or the simulation misbehaved."""


# ---------------------------------------------------------------- units and definitions

_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def unit_si(text: str, base: str) -> float:
    """SI value of a Liberty unit string such as "1ns", "10ps", "1nW", "1V", "1mV"."""
    m = re.fullmatch(rf"\s*(\d+(?:\.\d*)?)\s*([fpnumk]?){base}\s*", text or "", re.I)
    if not m:
        raise BenchError(f"unit {text!r} is not a multiple of {base}")
    return float(m.group(1)) * _SCALE[m.group(2).lower()]


def cap_unit_si(lib: Group) -> float:
    args = lib.complex_attr("capacitive_load_unit")
    if len(args) != 1 or len(args[0]) != 2:
        raise BenchError(f"capacitive_load_unit {args} is not (number, unit)")
    return float(args[0][0]) * unit_si(f"1{args[0][1].strip()}", "F")


@dataclass(frozen=True)
class Definitions:
    """What the Liberty says its figures mean; SI units."""
    library: str
    corner: str
    process: str
    temperature: float
    supplies: dict          # pg_pin -> volts
    grounds: tuple          # pg_pins of ground type
    thresholds: dict        # LIBERTY_DEFAULTS keys -> value
    time_s: float           # time_unit
    cap_f: float            # capacitive_load_unit
    volt_v: float           # voltage_unit
    leak_w: float           # leakage_power_unit

    @property
    def energy_j(self) -> float:
        return self.cap_f * self.volt_v ** 2

    def measured_under(self) -> dict:
        """The definitions a measurement depends on (units do not: it is kept in SI)."""
        return {"corner": self.corner, "process": self.process,
                "temperature": self.temperature, "supplies": dict(self.supplies),
                "thresholds": dict(self.thresholds)}


def _float(g: Group, name: str):
    return float(g.simple[name]) if name in g.simple else None


def definitions(lib: Group, cell: Group) -> Definitions:
    """Definitions of `cell` in `lib` (module doc); BenchError when the file's corner is not
    a spec corner or its voltages or temperature are not that corner's."""
    corners = spec.corners()
    named = []
    oc_name = lib.simple.get("default_operating_conditions")
    ocs = lib.find("operating_conditions")
    if oc_name is None and len(ocs) == 1 and ocs[0].args:
        oc_name = ocs[0].args[0]
    if oc_name is not None:
        named.append(("operating_conditions", oc_name))
    suffix = lib.args[0].rsplit("_", 1)[-1] if lib.args else ""
    if suffix in corners:
        named.append(("library name suffix", suffix))
    if not named:
        raise BenchError(f"library {lib.args}: neither its operating_conditions nor its name "
                         f"names a corner of {sorted(corners)}")
    if len({n for _, n in named}) != 1:
        raise BenchError(f"library {lib.args[0]}: {named} disagree on the corner")
    name = named[0][1]
    if name not in corners:
        raise BenchError(f"corner {name!r} ({named[0][0]}) not in spec {sorted(corners)}")
    corner = corners[name]
    vmap = {}
    for args in lib.complex_attr("voltage_map"):
        if len(args) != 2:
            raise BenchError(f"voltage_map {args} is not (name, volts)")
        vmap[args[0]] = float(args[1])
    volt_v = unit_si(lib.simple.get("voltage_unit", "1V"), "V")
    for vname, v in vmap.items():
        try:
            want = corner.volts(vname)
        except SimError as err:
            raise BenchError(f"voltage_map {vname}: {err}") from None
        if abs(v * volt_v - want) > 1e-9:
            raise BenchError(f"voltage_map {vname} = {v} but corner {name} has {want} V "
                             f"(spec/signoff.toml)")
    temps = [("nom_temperature", _float(lib, "nom_temperature"))]
    for oc in ocs:
        if not oc_name or (oc.args and oc.args[0] == oc_name):
            temps.append((f"operating_conditions({oc.args[0]}) temperature",
                          _float(oc, "temperature")))
    for what, t in temps:
        if t is None or abs(t - corner.temp) > 1e-9:
            raise BenchError(f"{what} = {t} but corner {name} is at {corner.temp} C")
    supplies, grounds = {}, []
    for pg in cell.find("pg_pin"):
        vname = pg.simple.get("voltage_name")
        if vname not in vmap:
            raise BenchError(f"pg_pin({pg.args[0]}) voltage_name {vname} not in voltage_map")
        supplies[pg.args[0]] = vmap[vname] * volt_v
        if "ground" in pg.simple.get("pg_type", ""):
            grounds.append(pg.args[0])
            if supplies[pg.args[0]] != 0.0:
                raise BenchError(f"ground pg_pin({pg.args[0]}) at {supplies[pg.args[0]]} V: "
                                 f"the bench's ground is node 0")
    if not grounds:
        raise BenchError(f"cell {cell.args[0]}: no ground pg_pin")
    thresholds = {k: float(lib.simple.get(k, d)) for k, d in LIBERTY_DEFAULTS.items()}
    return Definitions(library=lib.args[0], corner=name, process=corner.process,
                       temperature=corner.temp, supplies=supplies, grounds=tuple(grounds),
                       thresholds=thresholds,
                       time_s=unit_si(lib.simple.get("time_unit", ""), "s"),
                       cap_f=cap_unit_si(lib), volt_v=volt_v,
                       leak_w=unit_si(lib.simple.get("leakage_power_unit", ""), "W"))


# ---------------------------------------------------------------- Liberty boolean functions

_BOOL_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()])")


def _bool_tokens(expr: str) -> list:
    out, pos = [], 0
    expr = expr.strip()
    while pos < len(expr):
        m = _BOOL_TOKEN.match(expr, pos)
        if not m:
            raise BenchError(f"function {expr!r}: cannot read {expr[pos:]!r}")
        out.append(m.group(1))
        pos = m.end()
    return out


def evaluate(expr: str, values: dict) -> int:
    """Value (0/1) of a Liberty boolean expression for pin values {pin: 0/1}; BenchError
    for a syntax error or a pin without a value."""
    toks = _bool_tokens(expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def primary():
        t = peek()
        if t is None:
            raise BenchError(f"function {expr!r}: ends too early")
        if t == "!":
            take()
            return 1 - primary()
        if t == "(":
            take()
            v = or_expr()
            if take_if(")") is None:
                raise BenchError(f"function {expr!r}: missing )")
            return postfix(v)
        if t in ("0", "1"):
            take()
            return postfix(int(t))
        if re.fullmatch(r"[A-Za-z_].*", t):
            take()
            if t not in values:
                raise BenchError(f"function {expr!r}: no pin {t} among {sorted(values)}")
            return postfix(int(values[t]))
        raise BenchError(f"function {expr!r}: unexpected {t!r}")

    def postfix(v):
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def take_if(t):
        return take() if peek() == t else None

    def xor_expr():
        v = primary()
        while take_if("^") is not None:
            v ^= primary()
        return v

    def and_expr():
        v = xor_expr()
        while True:
            t = peek()
            if t in ("&", "*"):
                take()
            elif t is None or t in ("|", "+", ")", "^", "'"):
                return v
            v &= xor_expr()      # juxtaposition (a space) is an and too

    def or_expr():
        v = and_expr()
        while peek() in ("|", "+"):
            take()
            v |= and_expr()
        return v

    v = or_expr()
    if pos != len(toks):
        raise BenchError(f"function {expr!r}: unexpected {toks[pos]!r}")
    return v


# ---------------------------------------------------------------- the cell in the Liberty

@dataclass
class Table:
    """A 2-D table in (slew, load) order whatever the template's variable order; axes SI,
    values in the Liberty's own unit."""
    slews_s: list
    loads_f: list
    values: list            # values[i][j]: slews_s[i], loads_f[j]


def read_table(lib: Group, tab: Group, defs: Definitions) -> Table:
    """A table group through its template (its own index_1/2 override the template's)."""
    tmpl_name = tab.args[0] if tab.args else ""
    tmpls = [g for g in lib.groups if g.kind in ("lu_table_template", "power_lut_template")
             and g.args and g.args[0] == tmpl_name]
    if len(tmpls) != 1:
        raise BenchError(f"{tab.kind}: template {tmpl_name!r} found {len(tmpls)} times")
    tmpl = tmpls[0]
    axes = []
    for k in (1, 2):
        var = tmpl.simple.get(f"variable_{k}")
        own = tab.complex_attr(f"index_{k}") or tmpl.complex_attr(f"index_{k}")
        if var is None or not own:
            raise BenchError(f"{tab.kind} ({tmpl_name}): no variable_{k}/index_{k}")
        axes.append((var, numbers(own[0])))
    if tmpl.simple.get("variable_3"):
        raise BenchError(f"{tab.kind} ({tmpl_name}): 3-D tables are not benched")
    vals = [numbers([row]) for row in (tab.complex_attr("values") or [[]])[0]]
    n1, n2 = len(axes[0][1]), len(axes[1][1])
    if len(vals) != n1 or any(len(r) != n2 for r in vals):
        raise BenchError(f"{tab.kind} (line {tab.line}): values are not {n1} x {n2}")
    (v1, i1), (v2, i2) = axes
    if v1 in SLEW_VARS and v2 in LOAD_VARS:
        slews, loads, grid = i1, i2, vals
    elif v1 in LOAD_VARS and v2 in SLEW_VARS:
        slews, loads = i2, i1
        grid = [[vals[j][i] for j in range(n1)] for i in range(n2)]
    else:
        raise BenchError(f"{tab.kind} ({tmpl_name}): variables {v1}, {v2} are not an input "
                         f"transition and an output capacitance")
    return Table([s * defs.time_s for s in slews], [c * defs.cap_f for c in loads], grid)


def grid_points(n1: int, n2: int) -> list:
    """(i, j) checked in an n1 x n2 table: the four corners and one interior point off the
    diagonal where the table has one (n1//2, n2//2 + 1), else (n1//2, n2//2 - 1)."""
    pts = [(0, 0), (0, n2 - 1), (n1 - 1, 0), (n1 - 1, n2 - 1)]
    if n1 >= 3 and n2 >= 3:
        i = n1 // 2
        for j in (n2 // 2 + 1, n2 // 2 - 1, n2 // 2):
            if 1 <= j <= n2 - 2 and (i != j or j == n2 // 2):
                pts.append((i, j))
                break
    return sorted(set(pts))


@dataclass
class LibArc:
    related: str
    pin: str
    timing: list            # unconditional timing() groups of the arc
    power: list             # unconditional internal_power() groups of the arc


@dataclass
class LibCell:
    """What the bench reads of one cell of a Liberty file."""
    lib: Group
    cell: Group
    defs: Definitions
    inputs: list            # input pins, file order
    outputs: list
    pins: dict              # name -> pin Group
    arcs: list              # [LibArc]
    latch: dict | None = None   # {"enable", "data_in", "active"} of a latch (IQ, IQN) group
    checks: list = field(default_factory=list)  # [LibCheck] of the input pins

    def swing(self, pin: str) -> tuple:
        """(low, high) volts of a signal pin: its related ground and power pins."""
        g = self.pins[pin]
        lo, hi = g.simple.get("related_ground_pin"), g.simple.get("related_power_pin")
        if lo not in self.defs.supplies or hi not in self.defs.supplies:
            raise BenchError(f"pin {pin}: related pins {lo}/{hi} are not pg_pins "
                             f"{sorted(self.defs.supplies)}")
        return self.defs.supplies[lo], self.defs.supplies[hi]

    def tables(self, arc: LibArc) -> dict:
        """{kind: Table} of the arc's six tables that the file has."""
        out = {}
        for groups, kinds in ((arc.timing, TIMING), (arc.power, POWER)):
            for g in groups[:1]:
                for kind in kinds:
                    found = g.find(kind)
                    if len(found) == 1:
                        out[kind] = read_table(self.lib, found[0], self.defs)
        return out


def _related(g: Group) -> list:
    return g.simple.get("related_pin", "").split()


def read_cell(lib_path, cell: str | None = None) -> LibCell:
    """`cell` of a Liberty file (its only cell when None), its definitions and arcs: one
    LibArc per (related pin, output) named by the output's timing() or internal_power()
    groups."""
    lib = parse(lib_path)
    groups = [g for g in lib.find("cell") if g.args]
    if cell is None:
        if len(groups) != 1:
            raise BenchError(f"{lib_path}: cells {[c.args[0] for c in groups]}; name one")
        c = groups[0]
    else:
        found = [g for g in groups if g.args[0] == cell]
        if len(found) != 1:
            raise BenchError(f"{lib_path}: no cell {cell}")
        c = found[0]
    defs = definitions(lib, c)
    pins = {g.args[0]: g for g in c.find("pin") if g.args}
    inputs = [n for n, g in pins.items() if g.simple.get("direction") == "input"]
    outputs = [n for n, g in pins.items() if g.simple.get("direction") == "output"]
    arcs = []
    for o in outputs:
        related = []
        for g in pins[o].find("timing") + pins[o].find("internal_power"):
            related += [r for r in _related(g) if r not in related]
        for r in related:
            arcs.append(LibArc(r, o,
                               [g for g in pins[o].find("timing")
                                if r in _related(g) and "when" not in g.simple],
                               [g for g in pins[o].find("internal_power")
                                if r in _related(g) and "when" not in g.simple]))
    latch = read_latch(c, inputs, lib_path)
    checks = []
    for p in inputs:
        for g in pins[p].find("timing"):
            ttype = g.simple.get("timing_type", "combinational")
            if ttype in CHECK_TYPES:
                checks.append(LibCheck(p, " ".join(_related(g)), ttype, g))
    return LibCell(lib, c, defs, inputs, outputs, pins, arcs, latch, checks)


CHECK_TYPES = ("setup_falling", "hold_falling", "setup_rising", "hold_rising", "min_pulse_width")
CONSTRAINED_VARS = ("constrained_pin_transition",)
RELATED_VARS = ("related_pin_transition",)


@dataclass
class LibCheck:
    """A timing check of an input pin: one timing() group of timing_type in CHECK_TYPES."""
    pin: str                # the constrained pin
    related: str
    timing_type: str
    group: Group


@dataclass
class CheckTable:
    """A constraint table in (constrained slew, related slew) order whatever the template's
    order; a 1-D table (min_pulse_width) has related_s [] and one column."""
    constrained_s: list
    related_s: list
    values: list            # values[i][j], the Liberty's own unit


def read_latch(cell: Group, inputs: list, lib_path) -> dict | None:
    """{"enable", "data_in", "active"} of the cell's latch (IQ, IQN) group (active 1: the
    enable is written plain, the latch transparent while it is high; 0: written "!EN" or
    "EN'"); None without one."""
    groups = cell.find("latch")
    if not groups:
        return None
    if len(groups) != 1:
        raise BenchError(f"{lib_path}: cell {cell.args[0]} has {len(groups)} latch groups")
    g = groups[0]
    en, data = g.simple.get("enable", "").strip(), g.simple.get("data_in", "").strip()
    m = re.fullmatch(r"(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*(')?", en)
    if not m or m.group(2) not in inputs:
        raise BenchError(f"{lib_path} line {g.line}: latch enable {en!r} is not an input pin "
                         f"of {inputs} (or its inverse)")
    if data not in inputs or data == m.group(2):
        raise BenchError(f"{lib_path} line {g.line}: latch data_in {data!r} is not another "
                         f"input pin of {inputs}")
    return {"enable": m.group(2), "data_in": data,
            "active": 0 if (m.group(1) or m.group(3)) else 1, "args": list(g.args)}


def read_check_table(lib: Group, tab: Group, defs: Definitions) -> CheckTable:
    """A rise_constraint/fall_constraint group through its template: variables
    constrained_pin_transition and (2-D) related_pin_transition, in either order."""
    tmpl_name = tab.args[0] if tab.args else ""
    tmpls = [g for g in lib.groups if g.kind == "lu_table_template"
             and g.args and g.args[0] == tmpl_name]
    if len(tmpls) != 1:
        raise BenchError(f"{tab.kind} (line {tab.line}): template {tmpl_name!r} found "
                         f"{len(tmpls)} times")
    tmpl = tmpls[0]
    axes = []
    for k in (1, 2, 3):
        var = tmpl.simple.get(f"variable_{k}")
        if var is None:
            break
        own = tab.complex_attr(f"index_{k}") or tmpl.complex_attr(f"index_{k}")
        if not own:
            raise BenchError(f"{tab.kind} ({tmpl_name}): no index_{k}")
        axes.append((var, [v * defs.time_s for v in numbers(own[0])]))
    vals = [numbers([row]) for row in (tab.complex_attr("values") or [[]])[0]]
    names = [v for v, _ in axes]
    if names == ["constrained_pin_transition"]:
        n = len(axes[0][1])
        if len(vals) != 1 or len(vals[0]) != n:
            raise BenchError(f"{tab.kind} (line {tab.line}): values are not 1 x {n}")
        return CheckTable(axes[0][1], [], [[v] for v in vals[0]])
    if sorted(names) != ["constrained_pin_transition", "related_pin_transition"]:
        raise BenchError(f"{tab.kind} ({tmpl_name}): variables {names} are not the "
                         f"constrained and the related pin's transition")
    (v1, i1), (_, i2) = axes
    n1, n2 = len(i1), len(i2)
    if len(vals) != n1 or any(len(r) != n2 for r in vals):
        raise BenchError(f"{tab.kind} (line {tab.line}): values are not {n1} x {n2}")
    if v1 == "constrained_pin_transition":
        return CheckTable(i1, i2, vals)
    return CheckTable(i2, i1, [[vals[j][i] for j in range(n1)] for i in range(n2)])


def states(inputs: list) -> list:
    """Every input assignment {pin: 0/1}, truth-table order (first pin the lowest bit)."""
    return [{p: (k >> b) & 1 for b, p in enumerate(inputs)} for k in range(1 << len(inputs))]


def state_key(state: dict, inputs: list) -> str:
    return ",".join(f"{p}={int(state[p])}" for p in inputs)


# ---------------------------------------------------------------- waveforms

def _index(t: list, x: float) -> int:
    """Index k with t[k] <= x < t[k+1] (clamped)."""
    return min(max(bisect.bisect_right(t, x) - 1, 0), len(t) - 2)


def value_at(t: list, y: list, x: float) -> float:
    k = _index(t, x)
    return y[k] + (y[k + 1] - y[k]) * (x - t[k]) / (t[k + 1] - t[k])


def integral(t: list, y: list, a: float, b: float) -> float:
    """Trapezoidal integral of the piecewise-linear y over [a, b]."""
    ka, kb = _index(t, a), _index(t, b)
    ya, yb = value_at(t, y, a), value_at(t, y, b)
    if ka == kb:
        return (ya + yb) / 2 * (b - a)
    s = (ya + y[ka + 1]) / 2 * (t[ka + 1] - a) + (y[kb] + yb) / 2 * (b - t[kb])
    for k in range(ka + 1, kb):
        s += (y[k] + y[k + 1]) / 2 * (t[k + 1] - t[k])
    return s


def average(t: list, y: list, a: float, b: float) -> float:
    return integral(t, y, a, b) / (b - a)


def crossings(t: list, y: list, level: float, rising: bool, a: float, b: float) -> list:
    """Times in [a, b] where y crosses `level` in the given direction (linear between
    samples)."""
    out = []
    for k in range(_index(t, a), _index(t, b) + 1):
        y0, y1 = y[k], y[k + 1]
        if (rising and y0 < level <= y1) or (not rising and y0 > level >= y1):
            x = t[k] + (level - y0) / (y1 - y0) * (t[k + 1] - t[k])
            if a <= x <= b:
                out.append(x)
    return out


def crossing(t, y, level, rising, a, b, last: bool, what: str) -> float:
    found = crossings(t, y, level, rising, a, b)
    if not found:
        raise BenchError(f"{what}: no {'rising' if rising else 'falling'} crossing of "
                         f"{level:.4g} V in [{a:.4g}, {b:.4g}] s")
    return found[-1] if last else found[0]


# ---------------------------------------------------------------- decks

def _node(pin: str) -> str:
    return f"s_{pin.lower()}"


def _rail(pg: str) -> str:
    return f"r_{pg.lower()}"


@dataclass(frozen=True)
class Bench:
    """One cell at one corner: the shared ngspice copy of the netlist and the deck heads."""
    lc: LibCell
    dut: Path
    subckt: object

    def head(self, title: str) -> str:
        d = self.lc.defs
        lines = [f"* liberty_bench {d.library} {self.lc.cell.args[0]}: {title}\n",
                 model_header(d.process), f".include {self.dut}\n", f".temp {num(d.temperature)}\n",
                 ".options method=gear reltol=1e-4\n"]
        for pg, v in d.supplies.items():
            if pg not in d.grounds:
                lines.append(f"vr_{pg.lower()} {_rail(pg)} 0 {num(v)}\n")
        nets = {p: _node(p) for p in self.lc.pins}
        nets.update({pg: ("0" if pg in d.grounds else _rail(pg)) for pg in d.supplies})
        try:
            lines.append(instance_line("Xdut", self.subckt, [], nets) + "\n")
        except ValueError as err:
            raise BenchError(f"netlist against the Liberty's pins: {err}") from None
        return "".join(lines)

    def rail_sources(self) -> dict:
        """{source: volts} of the non-ground pg_pins."""
        d = self.lc.defs
        return {f"vr_{pg.lower()}": v for pg, v in d.supplies.items() if pg not in d.grounds}

    def pg_of(self, src: str) -> str:
        return next(pg for pg in self.lc.defs.supplies if f"vr_{pg.lower()}" == src)


def dc_deck(b: Bench, state: dict) -> str:
    lc = b.lc
    lines = [b.head(f"DC {state_key(state, lc.inputs)}")]
    for p in lc.inputs:
        lo, hi = lc.swing(p)
        lines.append(f"vs_{p.lower()} {_node(p)} 0 {num(hi if state[p] else lo)}\n")
    vecs = ([f"v({_node(o)})" for o in lc.outputs] + [f"i({s})" for s in b.rail_sources()]
            + [f"i(vs_{p.lower()})" for p in lc.inputs])
    lines.append(".control\nop\nset filetype=ascii\nwrite dc.raw " + " ".join(vecs)
                 + "\n.endc\n.end\n")
    return "".join(lines)


@dataclass(frozen=True)
class EdgeJob:
    """A transient: `related` rises at T0_S, falls a window later; side inputs held."""
    related: str
    side: tuple             # ((pin, 0/1), ...)
    slew_s: float
    load_pin: str | None    # the output loaded (None: no load)
    load_f: float
    step_s: float

    def ramps(self, defs: Definitions) -> tuple:
        """Full-swing ramp times (rise, fall) whose slew-threshold time is slew x derate."""
        th = defs.thresholds
        out = []
        for e in ("rise", "fall"):
            span = (th[f"slew_upper_threshold_pct_{e}"] - th[f"slew_lower_threshold_pct_{e}"])
            out.append(self.slew_s * th["slew_derate_from_library"] / (span / 100.0))
        return tuple(out)

    def window(self, defs: Definitions) -> float:
        return WINDOW_BASE_S + WINDOW_PER_RAMP * max(self.ramps(defs)) + \
            WINDOW_S_PER_F * self.load_f

    def times(self, defs: Definitions) -> tuple:
        """(rise start, fall start, end)."""
        w = self.window(defs)
        return T0_S, T0_S + w, T0_S + 2 * w


def ramp_points(t0: float, ramp: float, v0: float, v1: float) -> list:
    """(t, v) of a linear ramp from v0 at t0 to v1 at t0 + ramp, written as RAMP_POINTS
    collinear segments: every PWL corner is an ngspice breakpoint, so the time step inside
    the ramp is at most ramp / RAMP_POINTS (a fast ramp sampled by STEP_S alone shifts the
    delays by up to 0.8 ps)."""
    return [(t0 + ramp * k / RAMP_POINTS, v0 + (v1 - v0) * k / RAMP_POINTS)
            for k in range(RAMP_POINTS + 1)]


def edge_deck(b: Bench, job: EdgeJob) -> str:
    lc, d = b.lc, b.lc.defs
    lo, hi = lc.swing(job.related)
    ramp_r, ramp_f = job.ramps(d)
    t_r, t_f, t_end = job.times(d)
    lines = [b.head(f"{job.related} edges, slew {job.slew_s:.4g} s, "
                    f"load {job.load_f:.4g} F on {job.load_pin}")]
    pwl = [(0.0, lo)] + ramp_points(t_r, ramp_r, lo, hi) + ramp_points(t_f, ramp_f, hi, lo)
    lines.append(f"vs_{job.related.lower()} {_node(job.related)} 0 PWL("
                 + " ".join(f"{num(t)} {num(v)}" for t, v in pwl) + ")\n")
    for p, v in job.side:
        slo, shi = lc.swing(p)
        lines.append(f"vs_{p.lower()} {_node(p)} 0 {num(shi if v else slo)}\n")
    vecs = [f"v({_node(p)})" for p in lc.inputs + lc.outputs]
    vecs += [f"i({s})" for s in b.rail_sources()] + [f"i(vs_{job.related.lower()})"]
    if job.load_pin:
        o = job.load_pin.lower()
        lines.append(f"vl_{o} {_node(job.load_pin)} l_{o} 0\ncl_{o} l_{o} 0 {num(job.load_f)}\n")
        vecs.append(f"i(vl_{o})")
    lines.append(f".control\ntran {num(job.step_s)} {num(t_end)} 0 {num(job.step_s)}\n"
                 f"set filetype=ascii\nwrite tran.raw " + " ".join(vecs) + "\n.endc\n.end\n")
    return "".join(lines)


# ---------------------------------------------------------------- runs

def run_dc(b: Bench, state: dict, run_dir: Path) -> dict:
    """{outputs_v: {pin: V}, supply_w: {pg_pin: W drawn}, input_a: {pin: A delivered}}."""
    run_deck(run_dir, dc_deck(b, state))
    raw = read_ascii_raw(run_dir / "dc.raw")
    lc = b.lc
    return {"state": state_key(state, lc.inputs),
            "outputs_v": {o: raw[f"v({_node(o)})"][0] for o in lc.outputs},
            "supply_w": {b.pg_of(s): -v * raw[f"i({s})"][0]
                         for s, v in b.rail_sources().items()},
            "input_a": {p: -raw[f"i(vs_{p.lower()})"][0] for p in lc.inputs}}


def run_edges(b: Bench, job: EdgeJob, run_dir: Path) -> dict:
    """The transient's vectors ({name: [values]}, "time" first)."""
    run_deck(run_dir, edge_deck(b, job))
    return read_ascii_raw(run_dir / "tran.raw")


def unsettled(t, y, static, total, a, z) -> float:
    """Share of `total` (an edge's energy or charge) that y (power or current) still adds
    after the window [a, z] ends. The excess of y over its static (DC) value is averaged over
    the window's last two TAIL_FRAC parts (e1, then e2); an excess that decays (same sign,
    |e2| < |e1|) goes on for its decay time tau = TAIL_FRAC (z - a) / ln(e1 / e2), so what
    remains is about |e2| x tau; one that does not decay (or changes sign) is taken to
    last a whole window at the larger of |e1|, |e2|."""
    part = TAIL_FRAC * (z - a)
    e1 = average(t, y, z - 2 * part, z - part) - static
    e2 = average(t, y, z - part, z) - static
    if e1 * e2 > 0 and abs(e2) < abs(e1):
        rest = abs(e2) * part / math.log(e1 / e2)
    else:
        rest = max(abs(e1), abs(e2)) * (z - a)
    return rest / max(abs(total), 1e-300)


def edge_energy(res: dict, problems: list, where: str, oe: str, t, power, raw, out: str,
                window: tuple, w_before: float, w_after: float, up: bool, rails: tuple, vout,
                tail_len: float) -> None:
    """An output edge's internal energy into res[<oe>_power] (module doc: the supplies' energy
    over the window less the settled power of the state before it, less the load's share on
    a rising output) and its unsettled share into res[<oe>_unsettled]; into problems when
    the supply power or the output has not settled by the window's end (the output judged
    over the last TAIL_FRAC x tail_len)."""
    a, z = window
    olo, ohi = rails
    e_gross = integral(t, power, a, z) - w_before * (z - a)
    e_load = ohi * integral(t, raw[f"i(vl_{out.lower()})"], a, z) if up else 0.0
    res[f"{oe}_power"] = e_gross - e_load
    share = unsettled(t, power, w_after, e_gross, a, z)
    res[f"{oe}_unsettled"] = share
    if share > SETTLE_REL:
        problems.append(f"{where}: the supply power has not settled at the window's "
                        f"end ({share:.3g} of the edge's energy > {SETTLE_REL:g})")
    rail = ohi if up else olo
    dev = max(abs(vout[k] - rail)
              for k in range(_index(t, z - TAIL_FRAC * tail_len), _index(t, z) + 1))
    if dev > SETTLE_V_REL * (ohi - olo):
        problems.append(f"{where}: {out} {dev:.3g} V off its rail in the window's tail")


def edge_figures(b: Bench, job: EdgeJob, raw: dict, dc: dict, side: dict, where: str) -> dict:
    """Both output edges of one arc transient: the six table figures (s, J), whether the
    output moves up on the input's rise and on its fall, and `memory`: the edges whose
    settled output is not the DC level of the state they reach."""
    lc, d = b.lc, b.lc.defs
    t = raw["time"]
    out = job.load_pin
    olo, ohi = lc.swing(out)
    ilo, ihi = lc.swing(job.related)
    oswing = ohi - olo
    vin, vout = raw[f"v({_node(job.related)})"], raw[f"v({_node(out)})"]
    srcs = b.rail_sources()
    power = [-sum(v * raw[f"i({s})"][k] for s, v in srcs.items()) for k in range(len(t))]
    t_r, t_f, t_end = job.times(d)
    w = t_f - t_r
    th = d.thresholds
    res, dirs, problems, memory = {}, [], [], []
    for in_edge, (a, z) in (("rise", (t_r, t_f)), ("fall", (t_f, t_end))):
        v0, v1 = value_at(t, vout, a), value_at(t, vout, z)
        if abs(v1 - v0) < 0.5 * oswing:
            raise BenchError(f"{where}: {out} does not switch on the {in_edge} of "
                             f"{job.related} ({v0:.3g} -> {v1:.3g} V)")
        up = v1 > v0
        dirs.append(up)
        oe = "rise" if up else "fall"
        t_in = crossing(t, vin, ilo + th[f"input_threshold_pct_{in_edge}"] / 100 * (ihi - ilo),
                        in_edge == "rise", a, z, False, f"{where} input")
        t_out = crossing(t, vout, olo + th[f"output_threshold_pct_{oe}"] / 100 * oswing, up,
                         a, z, True, f"{where} output")
        t_lo = crossing(t, vout, olo + th[f"slew_lower_threshold_pct_{oe}"] / 100 * oswing, up,
                        a, z, True, f"{where} output")
        t_hi = crossing(t, vout, olo + th[f"slew_upper_threshold_pct_{oe}"] / 100 * oswing, up,
                        a, z, True, f"{where} output")
        res[f"cell_{oe}"] = t_out - t_in
        res[f"{oe}_transition"] = abs(t_hi - t_lo) / th["slew_derate_from_library"]
        old = dc[state_key(dict(side, **{job.related: 0 if in_edge == "rise" else 1}),
                           lc.inputs)]
        st = dc[state_key(dict(side, **{job.related: 1 if in_edge == "rise" else 0}),
                          lc.inputs)]
        # leakage: the settled (DC) power of the state before the edge, over the window
        edge_energy(res, problems, f"{where} {oe}", oe, t, power, raw, out, (a, z),
                    sum(old["supply_w"].values()), sum(st["supply_w"].values()), up,
                    (olo, ohi), vout, w)
        if st["level"][out] != int(up):
            memory.append(f"{where}: the input's {in_edge} settles {out} at {int(up)}, "
                          f"DC {st['level'][out]}")
    if problems:
        raise BenchError("; ".join(problems))
    return dict(res, moves_up=dirs, memory=memory)


def pin_figures(b: Bench, job: EdgeJob, raw: dict, dc: dict, side: dict, where: str) -> dict:
    """Charge the input's source delivers over each settled edge, minus its static (DC)
    current before the edge x window; (rise, fall) capacitance in F."""
    lc = b.lc
    t = raw["time"]
    lo, hi = lc.swing(job.related)
    i_del = [-i for i in raw[f"i(vs_{job.related.lower()})"]]
    t_r, t_f, t_end = job.times(lc.defs)
    w = t_f - t_r
    caps, problems = {}, []
    for e, (a, z) in (("rise", (t_r, t_f)), ("fall", (t_f, t_end))):
        before, after = (0, 1) if e == "rise" else (1, 0)
        static = {v: dc[state_key(dict(side, **{job.related: v}), lc.inputs)]["input_a"]
                  [job.related] for v in (0, 1)}
        q = integral(t, i_del, a, z) - static[before] * (z - a)
        share = unsettled(t, i_del, static[after], q, a, z)
        caps[f"{e}_unsettled"] = share
        if share > SETTLE_REL:
            problems.append(f"{where} {e}: the input current has not settled at the window's "
                            f"end ({share:.3g} of the edge's charge > {SETTLE_REL:g})")
        caps[e] = abs(q) / (hi - lo)
    if problems:
        raise BenchError("; ".join(problems))
    return caps


# ---------------------------------------------------------------- measure

def _levels(lc: LibCell, st: dict) -> dict:
    """Logic level of each output in a DC result: 1 above half its swing; None when not
    within LEVEL_REL of a rail."""
    out = {}
    for o, v in st["outputs_v"].items():
        lo, hi = lc.swing(o)
        rel = (v - lo) / (hi - lo)
        out[o] = 1 if rel >= 1 - LEVEL_REL else 0 if rel <= LEVEL_REL else None
    return out


def sensitising(lc: LibCell, dc: dict, related: str, out: str) -> dict:
    """{side-state key: +1 (output follows) / -1 (inverts)} over the side states in which
    toggling `related` toggles `out` in DC."""
    found = {}
    for st in states(lc.inputs):
        if st[related]:
            continue
        hi = dict(st, **{related: 1})
        a, b = dc[state_key(st, lc.inputs)]["level"][out], dc[state_key(hi, lc.inputs)]["level"][out]
        if a is not None and b is not None and a != b:
            side = {p: v for p, v in st.items() if p != related}
            found[json.dumps(side, sort_keys=True)] = 1 if b > a else -1
    return found


def _side_state(lc: LibCell, sens: dict, when: dict) -> dict:
    """The side inputs of an arc: `when`'s values, the rest from the first sensitising
    state (truth-table order) that agrees with them."""
    for key in sens:
        side = json.loads(key)
        if all(side.get(p) == v for p, v in when.items()):
            return side
    raise BenchError(f"no input state with {when} sensitises the arc")


def open_bench(lc: LibCell, netlist, run_dir: Path) -> Bench:
    """The Bench of a Liberty cell on its netlist (ngspice copy in run_dir)."""
    dut = prepare_netlist(netlist, run_dir / "dut.sp")
    try:
        return Bench(lc, dut, read_subckt(dut, lc.cell.args[0]))
    except ValueError as err:
        raise BenchError(str(err)) from None


def dc_states(b: Bench, run_dir: Path, pool) -> dict:
    """{state key: run_dc() result + `level` {output: 0/1/None}} of every input state."""
    dc = {}
    sts = states(b.lc.inputs)
    for r in pool.map(lambda ks: run_dc(b, ks[1], run_dir / f"dc{ks[0]}"), enumerate(sts)):
        r["level"] = _levels(b.lc, r)
        dc[r["state"]] = r
    return dc


def measure(lib_path, netlist, cell: str | None = None, when: dict | None = None,
            out: Path | None = None, run_name: str | None = None,
            step_s: float = STEP_S) -> dict:
    """Simulate everything compare() checks for `cell` of the Liberty file (module doc);
    return the measured figures (SI) and write them as JSON to `out` (default
    build/bench/<cell>_<corner>.json). when: {"A->X": {side pin: 0/1}} (a recipe's arc
    `when`), else the first sensitising side state."""
    t_start = time.monotonic()
    lc = read_cell(lib_path, cell)
    d = lc.defs
    cname = lc.cell.args[0]
    run_dir = fresh_run_dir(run_name or f"lbench_{cname}_{d.corner}")
    b = open_bench(lc, netlist, run_dir)
    when = when or {}
    if lc.latch:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            part = measure_latch(lc, b, run_dir, when, step_s, pool)
        measured = {"bench": "flow.liberty_bench", "cell": cname, "library": d.library,
                    "liberty": str(lib_path), "netlist": str(netlist),
                    "liberty_sha256": file_sha256(lib_path),
                    "netlist_sha256": file_sha256(netlist),
                    "measured_under": d.measured_under(), "step_s": step_s,
                    "inputs": lc.inputs, "outputs": lc.outputs, **part,
                    "seconds": round(time.monotonic() - t_start, 1), "run_dir": str(run_dir)}
        save_measured(measured, out or BENCH_DIR / f"{cname}_{d.corner}.json")
        return measured
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        dc = dc_states(b, run_dir, pool)
        # arcs: what the simulation finds, each with the points of its Liberty tables
        arcs, jobs = [], []
        for o in lc.outputs:
            for r in lc.inputs:
                sens = sensitising(lc, dc, r, o)
                if not sens:
                    continue
                signs = set(sens.values())
                sense = ("positive_unate" if signs == {1} else
                         "negative_unate" if signs == {-1} else "non_unate")
                side = _side_state(lc, sens, when.get(f"{r}->{o}", {}))
                lib_arc = next((a for a in lc.arcs if (a.related, a.pin) == (r, o)), None)
                pts = set()
                for tab in (lc.tables(lib_arc).values() if lib_arc else ()):
                    for i, j in grid_points(len(tab.slews_s), len(tab.loads_f)):
                        pts.add((tab.slews_s[i], tab.loads_f[j]))
                arc = {"related": r, "pin": o, "side": side, "sense": sense, "points": []}
                arcs.append(arc)
                for k, (s, c) in enumerate(sorted(pts)):
                    job = EdgeJob(r, tuple(sorted(side.items())), s, o, c, step_s)
                    run = f"arc_{r.lower()}_{o.lower()}_{k}"
                    jobs.append((arc, job, run, pool.submit(run_edges, b, job, run_dir / run)))
        pin_jobs = {}
        first_table = next((t for a in lc.arcs for t in lc.tables(a).values()), None)
        for p in lc.inputs:
            mine = [a for a in arcs if a["related"] == p]
            tabs = [t for a in lc.arcs if a.related == p for t in lc.tables(a).values()]
            tab = tabs[0] if tabs else first_table
            if tab is None:
                raise BenchError(f"{lib_path}: no table gives an input slew for pin {p}")
            side = mine[0]["side"] if mine else {q: 0 for q in lc.inputs if q != p}
            job = EdgeJob(p, tuple(sorted(side.items())), tab.slews_s[len(tab.slews_s) // 2],
                          None, 0.0, step_s)
            run = f"pin_{p.lower()}"
            pin_jobs[p] = (job, side, run, pool.submit(run_edges, b, job, run_dir / run))
        for arc, job, run, fut in jobs:
            fig = edge_figures(b, job, fut.result(), dc, arc["side"], f"{run_dir / run}")
            fig.update(slew_s=job.slew_s, load_f=job.load_f, window_s=job.window(d))
            arc["points"].append(fig)
        pins = {}
        for p, (job, side, run, fut) in pin_jobs.items():
            caps = pin_figures(b, job, fut.result(), dc, side, f"{run_dir / run}")
            pins[p] = {"slew_s": job.slew_s, "window_s": job.window(d),
                       "rise_f": caps["rise"], "fall_f": caps["fall"],
                       "rise_unsettled": caps["rise_unsettled"],
                       "fall_unsettled": caps["fall_unsettled"]}
    moves = {(True, False): "positive_unate", (False, True): "negative_unate"}
    for arc in arcs:
        seen = {moves.get(tuple(p.pop("moves_up")), "non_unate") for p in arc["points"]}
        if seen and seen != {arc["sense"]}:
            raise BenchError(f"arc {arc['related']}->{arc['pin']}: the transients show "
                             f"{sorted(seen)}, the DC states {arc['sense']}")
        arc["memory"] = [m for p in arc["points"] for m in p.pop("memory")]
        arc["timing_type"] = "combinational" if not arc["memory"] else "not combinational"
    measured = {"bench": "flow.liberty_bench", "cell": cname, "library": d.library,
                "liberty": str(lib_path), "netlist": str(netlist),
                "liberty_sha256": file_sha256(lib_path), "netlist_sha256": file_sha256(netlist),
                "measured_under": d.measured_under(), "step_s": step_s,
                "inputs": lc.inputs, "outputs": lc.outputs,
                "states": list(dc.values()), "arcs": arcs, "pins": pins,
                "runs": len(dc) + len(jobs) + len(pin_jobs),
                "seconds": round(time.monotonic() - t_start, 1), "run_dir": str(run_dir)}
    save_measured(measured, out or BENCH_DIR / f"{cname}_{d.corner}.json")
    return measured


def file_sha256(path) -> str:
    """Content hash of a file: a saved measurement names exactly the files it was made on."""
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def save_measured(measured: dict, path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(measured, indent=1) + "\n")
    return path


def load_measured(path) -> dict:
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as err:
        raise BenchError(f"measured file {path}: {err}") from None


# ---------------------------------------------------------------- latches: sequences

def full_ramp(defs: Definitions, slew_s: float, edge: str) -> float:
    """Full-swing ramp time whose slew-threshold time of `edge` (rise/fall) is slew x derate."""
    th = defs.thresholds
    span = th[f"slew_upper_threshold_pct_{edge}"] - th[f"slew_lower_threshold_pct_{edge}"]
    return slew_s * th["slew_derate_from_library"] / (span / 100.0)


def edge_window(defs: Definitions, ramp_s: float, load_f: float) -> float:
    """The window of one edge, as EdgeJob.window() (module doc)."""
    return WINDOW_BASE_S + WINDOW_PER_RAMP * ramp_s + WINDOW_S_PER_F * load_f


@dataclass(frozen=True)
class SeqJob:
    """A latch transient: the inputs start at `start` (the enable at its active level, so the
    DC operating point is unique: the latch follows its data), then each edge (pin, start
    time, full ramp, new 0/1) in time order. step_s None: a long hold, ngspice's own steps
    (at most t_end / LEAK_POINTS) after the edges."""
    title: str
    start: tuple            # ((pin, 0/1), ...) of every input
    edges: tuple            # ((pin, t_start_s, ramp_s, to), ...): to 0/1, or a fraction
                            # of the swing (a pulse's turning point)
    load_pin: str | None
    load_f: float
    t_end: float
    step_s: float | None
    brief: bool = False     # save the signals only (a capture verdict needs no currents)


def seq_deck(b: Bench, job: SeqJob) -> str:
    lc = b.lc
    lines = [b.head(job.title)]
    start = dict(job.start)
    for p in lc.inputs:
        lo, hi = lc.swing(p)
        v = start[p]
        pts = [(0.0, lo + v * (hi - lo))]
        for _, t0, ramp, to in sorted((e for e in job.edges if e[0] == p), key=lambda e: e[1]):
            if to == v or t0 < pts[-1][0]:
                raise BenchError(f"{job.title}: edge of {p} at {t0:.4g} s does not follow on")
            pts += ramp_points(t0, ramp, lo + v * (hi - lo), lo + to * (hi - lo))
            v = to
        if len(pts) == 1:
            lines.append(f"vs_{p.lower()} {_node(p)} 0 {num(pts[0][1])}\n")
        else:
            lines.append(f"vs_{p.lower()} {_node(p)} 0 PWL("
                         + " ".join(f"{num(t)} {num(v)}" for t, v in pts) + ")\n")
    vecs = [f"v({_node(p)})" for p in lc.inputs + lc.outputs]
    if not job.brief:
        vecs += [f"i({s})" for s in b.rail_sources()]
        vecs += [f"i(vs_{p.lower()})" for p in lc.inputs]
    if job.load_pin:
        o = job.load_pin.lower()
        lines.append(f"vl_{o} {_node(job.load_pin)} l_{o} 0\ncl_{o} l_{o} 0 {num(job.load_f)}\n")
        if not job.brief:
            vecs.append(f"i(vl_{o})")
    if job.step_s:
        tran = f"tran {num(job.step_s)} {num(job.t_end)} 0 {num(job.step_s)}"
    else:
        tran = f"tran {num(job.t_end / LEAK_POINTS)} {num(job.t_end)}"
    lines.append(f".control\n{tran}\nset filetype=ascii\nwrite tran.raw " + " ".join(vecs)
                 + "\n.endc\n.end\n")
    return "".join(lines)


def run_seq(b: Bench, job: SeqJob, run_dir: Path) -> dict:
    run_deck(run_dir, seq_deck(b, job))
    return read_ascii_raw(run_dir / "tran.raw")


def _power(b: Bench, raw: dict) -> list:
    srcs = b.rail_sources()
    return [-sum(v * raw[f"i({s})"][k] for s, v in srcs.items()) for k in range(len(raw["time"]))]


def _rail_level(lc: LibCell, pin: str, volts: float):
    lo, hi = lc.swing(pin)
    rel = (volts - lo) / (hi - lo)
    return 1 if rel >= 1 - LEVEL_REL else 0 if rel <= LEVEL_REL else None


def held_list(lc: LibCell) -> list:
    """(data, enable, stored) of every state a latch holds, in the kit's order (the
    sg13g2_dlhq_1 leakage groups): with the enable inactive both stored values, with it
    active the stored value is the data."""
    act = lc.latch["active"]
    return [(d, e, s) for d in (0, 1) for e in (0, 1)
            for s in ((0, 1) if e != act else (d,))]


def held_job(lc: LibCell, d: int, e: int, s: int) -> SeqJob:
    """The sequence that leaves the latch in (data d, enable e, stored s) and holds it
    LEAK_HOLD_S: enable active with the data at s (enable inactive) or at !d (enable active),
    then the enable goes inactive if e is, then the data moves to d: each edge a middle-slew
    ramp, one edge window apart."""
    en, dp, act = lc.latch["enable"], lc.latch["data_in"], lc.latch["active"]
    slew = latch_slew(lc)
    w = edge_window(lc.defs, full_ramp(lc.defs, slew, "rise"), 0.0)
    d0 = s if e != act else 1 - d
    edges, t = [], T0_S
    if e != act:
        edges.append((en, t, full_ramp(lc.defs, slew, "fall" if act else "rise"), e))
        t += w
    if d != d0:
        edges.append((dp, t, full_ramp(lc.defs, slew, "rise" if d else "fall"), d))
    return SeqJob(f"hold {dp}={d} {en}={e} stored {s}", ((en, act), (dp, d0)), tuple(edges),
                  None, 0.0, LEAK_HOLD_S, None)


def latch_slew(lc: LibCell) -> float:
    """The middle index_1 slew of the cell's first table: the ramp of a sequence's edges
    that are not measured."""
    tab = next((t for a in lc.arcs for t in lc.tables(a).values()), None)
    if tab is None:
        raise BenchError(f"cell {lc.cell.args[0]}: no table gives an input slew")
    return tab.slews_s[len(tab.slews_s) // 2]


def held_figures(b: Bench, raw: dict, d: int, e: int, s: int) -> dict:
    """The held state's supply power (W per pg_pin), input currents and output levels,
    averaged over the hold's last LEAK_TAIL; BenchError when the power a decade earlier
    differs from it by more than LEAK_SETTLE_REL (the hold is too short)."""
    lc = b.lc
    t = raw["time"]
    z = t[-1]
    a = z * (1 - LEAK_TAIL)
    # a decade earlier: an excess that decays as 1/t (or faster) is a ninth of the change
    a0, z0 = a / 10, z / 10
    supply = {b.pg_of(src): -v * average(t, raw[f"i({src})"], a, z)
              for src, v in b.rail_sources().items()}
    before = sum(-v * average(t, raw[f"i({src})"], a0, z0)
                 for src, v in b.rail_sources().items())
    total = sum(supply.values())
    drift = abs(before - total) / max(abs(total), 1e-300)
    outs = {o: raw[f"v({_node(o)})"][-1] for o in lc.outputs}
    en, dp = lc.latch["enable"], lc.latch["data_in"]
    rec = {"data": d, "enable": e, "stored": s, "supply_w": supply, "drift": drift,
           "input_a": {p: -average(t, raw[f"i(vs_{p.lower()})"], a, z) for p in lc.inputs},
           "outputs_v": outs, "level": {o: _rail_level(lc, o, v) for o, v in outs.items()}}
    rec["state"] = dict({dp: d, en: e}, **rec["level"])
    if drift > LEAK_SETTLE_REL:
        raise BenchError(f"held state {dp}={d} {en}={e} stored {s}: the supply power still "
                         f"moves by {drift:.3g} of itself over the hold's last decade "
                         f"(> {LEAK_SETTLE_REL:g})")
    return rec


def enable_job(lc: LibCell, slew_s: float, load_f: float, step_s: float) -> tuple:
    """(SeqJob, windows) of an enable arc point: from (data 1, enable active) the enable goes
    inactive, the data falls, the enable goes active (the output falls), inactive, the data
    rises, active (the output rises); each edge one window. windows: [(pin, to, a, z)]."""
    en, dp, act = lc.latch["enable"], lc.latch["data_in"], lc.latch["active"]
    d = lc.defs
    seq = [(en, 1 - act), (dp, 0), (en, act), (en, 1 - act), (dp, 1), (en, act)]
    ramps = {(p, to): full_ramp(d, slew_s, "rise" if to else "fall") for p, to in seq}
    w = edge_window(d, max(ramps.values()), load_f)
    edges, windows, t = [], [], T0_S
    for p, to in seq:
        edges.append((p, t, ramps[(p, to)], to))
        windows.append((p, to, t, t + w))
        t += w
    return SeqJob(f"{en} edges, slew {slew_s:.4g} s, load {load_f:.4g} F",
                  ((en, act), (dp, 1)), tuple(edges), lc.outputs[0] if load_f else None,
                  load_f, t, step_s), windows


def _held_of(held: dict, d: int, e: int, s: int) -> dict:
    return held[f"{d}{e}{s}"]


def latch_steps(lc: LibCell, windows: list):
    """Each window (pin, new level, start, end) of an enable sequence with the latch's
    (data, enable, stored) before and after its edge, from the sequences' start (the enable
    active, data and stored value 1)."""
    en, dp, act = lc.latch["enable"], lc.latch["data_in"], lc.latch["active"]
    state = {dp: 1, en: act, "s": 1}
    for p, to, a, z in windows:
        before = (state[dp], state[en], state["s"])
        state[p] = to
        if state[en] == act:
            state["s"] = state[dp]
        yield p, to, a, z, before, (state[dp], state[en], state["s"])


def enable_figures(b: Bench, job: SeqJob, windows: list, raw: dict, held: dict,
                   where: str) -> dict:
    """The enable arc's table figures from one enable_job transient (s, J): the output's edge
    in each window where the enable goes active; `moves`: the windows in which the output
    left its rail ((pin, to, direction) of each)."""
    lc, d = b.lc, b.lc.defs
    en, dp, act = lc.latch["enable"], lc.latch["data_in"], lc.latch["active"]
    out = lc.outputs[0]
    t = raw["time"]
    olo, ohi = lc.swing(out)
    oswing = ohi - olo
    vout = raw[f"v({_node(out)})"]
    power = _power(b, raw)
    th = d.thresholds
    res, moves, problems = {}, [], []
    for p, to, a, z, before, after in latch_steps(lc, windows):
        v0, v1 = value_at(t, vout, a), value_at(t, vout, z)
        dev = max(abs(vout[k] - v0) for k in range(_index(t, a), _index(t, z) + 1))
        if dev > LEVEL_REL * oswing:
            moves.append([p, to, "up" if v1 > v0 else "down" if v1 < v0 else "glitch"])
        if not (p == en and to == act):
            continue
        if abs(v1 - v0) < 0.5 * oswing:
            problems.append(f"{where}: {out} does not switch when {en} goes to {to} "
                            f"({v0:.3g} -> {v1:.3g} V)")
            continue
        up = v1 > v0
        oe = "rise" if up else "fall"
        ie = "rise" if to else "fall"
        vin = raw[f"v({_node(en)})"]
        ilo, ihi = lc.swing(en)
        t_in = crossing(t, vin, ilo + th[f"input_threshold_pct_{ie}"] / 100 * (ihi - ilo),
                        to == 1, a, z, False, f"{where} input")
        t_out, t_lo, t_hi = (crossing(t, vout, olo + th[k] / 100 * oswing, up, a, z, True,
                                      f"{where} output")
                             for k in (f"output_threshold_pct_{oe}",
                                       f"slew_lower_threshold_pct_{oe}",
                                       f"slew_upper_threshold_pct_{oe}"))
        res[f"cell_{oe}"] = t_out - t_in
        res[f"{oe}_transition"] = abs(t_hi - t_lo) / th["slew_derate_from_library"]
        old, new = _held_of(held, *before), _held_of(held, *after)
        edge_energy(res, problems, f"{where} {oe}", oe, t, power, raw, out, (a, z),
                    sum(old["supply_w"].values()), sum(new["supply_w"].values()), up,
                    (olo, ohi), vout, z - a)
    if problems:
        raise BenchError("; ".join(problems))
    return dict(res, moves=moves)


def enable_pin_figures(b: Bench, job: SeqJob, windows: list, raw: dict, held: dict,
                       where: str) -> dict:
    """The enable pin's capacitance from an unloaded enable_job transient: charge its source
    delivers over each of its edges minus the held state's static current x window, / swing;
    rise and fall each the mean of its two edges (the output switches on one kind)."""
    lc = b.lc
    en, dp, act = lc.latch["enable"], lc.latch["data_in"], lc.latch["active"]
    t = raw["time"]
    lo, hi = lc.swing(en)
    i_del = [-i for i in raw[f"i(vs_{en.lower()})"]]
    caps, problems = {"rise": [], "fall": []}, []
    for p, to, a, z, before, after in latch_steps(lc, windows):
        if p != en:
            continue
        old = _held_of(held, *before)["input_a"][en]
        new = _held_of(held, *after)["input_a"][en]
        q = integral(t, i_del, a, z) - old * (z - a)
        share = unsettled(t, i_del, new, q, a, z)
        if share > SETTLE_REL:
            problems.append(f"{where} {en}->{to}: the input current has not settled at the "
                            f"window's end ({share:.3g} of the edge's charge > {SETTLE_REL:g})")
        caps["rise" if to else "fall"].append(abs(q) / (hi - lo))
    if problems:
        raise BenchError("; ".join(problems))
    return {e: sum(v) / len(v) for e, v in caps.items()}


# ---------------------------------------------------------------- latches: timing checks

def capture_job(lc: LibCell, rising: bool, d_slew: float, en_slew: float, sep_s: float,
                hi_s: float, load_f: float, step_s: float) -> SeqJob:
    """The data moves from old to new (rising: 0 -> 1) while the enable goes inactive,
    the data's threshold crossing sep_s before the enable's (negative: after); hi_s, the
    bracket's largest separation, fixes where the enable's edge lies."""
    en, dp, act = lc.latch["enable"], lc.latch["data_in"], lc.latch["active"]
    d = lc.defs
    th = d.thresholds
    rd = full_ramp(d, d_slew, "rise" if rising else "fall")
    rc = full_ramp(d, en_slew, "fall" if act else "rise")
    # the ramps are linear: a threshold at p % of the swing is crossed p % into the ramp
    fd = th[f"input_threshold_pct_{'rise' if rising else 'fall'}"] / 100
    fc = th[f"input_threshold_pct_{'fall' if act else 'rise'}"] / 100
    fd = fd if rising else 1 - fd
    fc = 1 - fc if act else fc
    t_c = T0_S + rd + max(hi_s, 0.0) + fc * rc
    t_d = t_c - sep_s
    edges = ((en, t_c - fc * rc, rc, 1 - act), (dp, t_d - fd * rd, rd, int(rising)))
    t_end = max(t_c + rc, t_d + rd) + CAPTURE_TAIL_S
    return SeqJob(f"capture: {dp} {'rises' if rising else 'falls'} {sep_s:.6g} s before {en} "
                  f"goes inactive", ((en, act), (dp, 1 - int(rising))), edges, lc.outputs[0],
                  load_f, t_end, step_s, brief=True)


def pulse_job(lc: LibCell, new: int, en_slew: float, width_s: float, load_f: float,
              step_s: float) -> SeqJob:
    """From (data !new, enable active) the enable goes inactive, the data moves to new, the
    enable pulses active for width_s, threshold crossing to threshold crossing: each ramp at
    its full-swing rate, a pulse too short to reach the rail turning where the two ramps
    meet (a triangle; width 0 touches the threshold)."""
    en, dp, act = lc.latch["enable"], lc.latch["data_in"], lc.latch["active"]
    d = lc.defs
    th = d.thresholds
    r_on = full_ramp(d, en_slew, "rise" if act else "fall")
    r_off = full_ramp(d, en_slew, "fall" if act else "rise")
    rd = full_ramp(d, en_slew, "rise" if new else "fall")
    # no energy is measured: a window long enough for the edge to be over and settled
    w = PULSE_PREP_S + WINDOW_PER_RAMP * max(r_on, r_off, rd)
    # fractions of the swing, counted from the inactive rail towards the active one
    p_on = th[f"input_threshold_pct_{'rise' if act else 'fall'}"] / 100
    p_off = th[f"input_threshold_pct_{'fall' if act else 'rise'}"] / 100
    p_on, p_off = (p_on, p_off) if act else (1 - p_on, 1 - p_off)
    t_on = T0_S + 2 * w + p_on * r_on          # the on ramp's threshold crossing
    # the ramps' turning point: (t_on + x, p_on + x / r_on) = (t_off - y, p_off + y / r_off)
    x = (width_s + (p_off - p_on) * r_off) / (1 + r_off / r_on)
    peak = p_on + x / r_on
    if peak >= 1.0:
        pulse = ((en, t_on - p_on * r_on, r_on, act),
                 (en, t_on + width_s - (1 - p_off) * r_off, r_off, 1 - act))
    else:
        if peak < 0.0 or x < -p_on * r_on:
            raise BenchError(f"pulse width {width_s:.4g} s: no pulse crosses the thresholds")
        top = peak if act else 1 - peak
        pulse = ((en, t_on - p_on * r_on, peak * r_on, top),
                 (en, t_on + x, peak * r_off, 1 - act))
    edges = ((en, T0_S, r_off, 1 - act), (dp, T0_S + w, rd, new)) + pulse
    return SeqJob(f"pulse: {en} active {width_s:.6g} s, {dp}={new}",
                  ((en, act), (dp, 1 - new)), edges, lc.outputs[0], load_f,
                  pulse[1][1] + pulse[1][2] + CAPTURE_TAIL_S, step_s, brief=True)


def verdict(b: Bench, job: SeqJob, run_dir: Path, want: int) -> str:
    """"new" when the output ends at level `want` (its value at the transient's end within
    LEVEL_REL of that rail), "old" at the other; BenchError when it ends at neither
    (undecided)."""
    raw = run_seq(b, job, run_dir)
    out = b.lc.outputs[0]
    lvl = _rail_level(b.lc, out, raw[f"v({_node(out)})"][-1])
    if lvl is None:
        raise BenchError(f"{job.title}: {out} ends at neither rail ({run_dir})")
    return "new" if lvl == want else "old"


def bisect_bracket(run, lo: float, hi: float, want_lo: str, want_hi: str, what: str) -> tuple:
    """(lo, hi, runs): CHECK_STEPS halvings of [lo, hi] keeping run(lo) == want_lo and
    run(hi) == want_hi; BenchError when the bracket's ends do not give those."""
    got_lo, got_hi = run(lo), run(hi)
    if (got_lo, got_hi) != (want_lo, want_hi):
        raise BenchError(f"{what}: the bracket [{lo:.4g}, {hi:.4g}] s gives {got_lo}, "
                         f"{got_hi}; wanted {want_lo}, {want_hi}: the check cannot decide")
    for _ in range(CHECK_STEPS):
        mid = (lo + hi) / 2
        if run(mid) == want_hi:
            hi = mid
        else:
            lo = mid
    return lo, hi, CHECK_STEPS + 2


def capture_boundary(b: Bench, rising: bool, d_slew: float, en_slew: float, load_f: float,
                     step_s: float, run_dir: Path, follows: int) -> dict:
    """The capture boundary of one data edge: the separation (enable's threshold crossing
    minus the data's) above which the latch ends with the new value, below which with the
    old one (module doc)."""
    d = b.lc.defs
    rd = full_ramp(d, d_slew, "rise")
    rc = full_ramp(d, en_slew, "fall")
    lo, hi = -(CAPTURE_BRACKET_S + rd + rc), CAPTURE_BRACKET_S + rd + rc
    count = [0]

    def run(sep):
        count[0] += 1
        job = capture_job(b.lc, rising, d_slew, en_slew, sep, hi, load_f, step_s)
        return verdict(b, job, run_dir / f"s{count[0]:02d}", int(rising) == follows)

    lo, hi, runs = bisect_bracket(run, lo, hi, "old", "new",
                          f"capture boundary, data {'rising' if rising else 'falling'}, "
                          f"slews {d_slew:.4g}/{en_slew:.4g} s")
    return {"rising": rising, "d_slew_s": d_slew, "en_slew_s": en_slew, "load_f": load_f,
            "setup_s": hi, "hold_s": -lo, "runs": runs}


def pulse_boundary(b: Bench, en_slew: float, load_f: float, step_s: float,
                   run_dir: Path, follows: int) -> dict:
    """The least active pulse width (threshold to threshold) that writes the new value,
    for either new value; min_pulse_width is the larger."""
    d = b.lc.defs
    r = full_ramp(d, en_slew, "rise") + full_ramp(d, en_slew, "fall")
    per = {}
    runs = 0
    for new in (0, 1):
        count = [0]

        def run(width, new=new, count=count):
            count[0] += 1
            job = pulse_job(b.lc, new, en_slew, width, load_f, step_s)
            return verdict(b, job, run_dir / f"n{new}_{count[0]:02d}", new == follows)

        lo, hi, k = bisect_bracket(run, 0.0, PULSE_BRACKET_S + r, "old", "new",
                           f"pulse width, new value {new}, slew {en_slew:.4g} s")
        per[str(new)] = hi
        runs += k
    return {"en_slew_s": en_slew, "load_f": load_f, "width_s": max(per.values()),
            "per_value_s": per, "runs": runs}


def _arc_points(lc: LibCell, related: str, out: str) -> list:
    """(slew, load) of the points compare() checks in the Liberty arc's tables."""
    lib_arc = next((a for a in lc.arcs if (a.related, a.pin) == (related, out)), None)
    pts = set()
    for tab in (lc.tables(lib_arc).values() if lib_arc else ()):
        for i, j in grid_points(len(tab.slews_s), len(tab.loads_f)):
            pts.add((tab.slews_s[i], tab.loads_f[j]))
    return sorted(pts)


def check_points(lc: LibCell) -> tuple:
    """What the Liberty's timing checks ask to simulate: ({(rising, data slew, enable slew)}
    of the corners of its setup and hold tables, [enable slews] of the first and last index
    of its min_pulse_width tables)."""
    en, dp = lc.latch["enable"], lc.latch["data_in"]
    caps, pulses = set(), set()
    for c in lc.checks:
        for kind in ("rise_constraint", "fall_constraint"):
            for g in c.group.find(kind):
                tab = read_check_table(lc.lib, g, lc.defs)
                if c.timing_type == "min_pulse_width" and c.pin == en:
                    pulses |= {tab.constrained_s[0], tab.constrained_s[-1]}
                elif c.pin == dp and c.related == en and tab.related_s:
                    for i, j in corner_points(len(tab.constrained_s), len(tab.related_s)):
                        caps.add((kind == "rise_constraint", tab.constrained_s[i],
                                  tab.related_s[j]))
    return sorted(caps), sorted(pulses)


def corner_points(n1: int, n2: int) -> list:
    """The four index corners of an n1 x n2 table (module doc: why not grid_points)."""
    return sorted({(0, 0), (0, n2 - 1), (n1 - 1, 0), (n1 - 1, n2 - 1)})


def measure_latch(lc: LibCell, b: Bench, run_dir: Path, when: dict, step_s: float,
                  pool, check_step_s: float = CHECK_STEP_S) -> dict:
    """What compare() checks of a latch (module doc, "Latches"): the measured dict's cell-
    specific part (states, held, latch, arcs, pins, checks, runs)."""
    en, dp, act = lc.latch["enable"], lc.latch["data_in"], lc.latch["active"]
    if sorted(lc.inputs) != sorted([en, dp]) or len(lc.outputs) != 1:
        raise BenchError(f"latch {lc.cell.args[0]}: inputs {lc.inputs}, outputs "
                         f"{lc.outputs}; the bench takes the enable, the data and one output")
    out = lc.outputs[0]
    runs = 0
    # transparent: the enable active, one DC operating point per data value
    dc = {}
    trans = [{en: act, dp: v} for v in (0, 1)]
    for r in pool.map(lambda st: run_dc(b, st, run_dir / f"dc_{dp.lower()}{st[dp]}"), trans):
        r["level"] = _levels(lc, r)
        dc[r["state"]] = r
    runs += len(trans)
    lv = [dc[state_key(st, lc.inputs)]["level"][out] for st in trans]
    if lv not in ([0, 1], [1, 0]):
        raise BenchError(f"{out} is {lv} with {en}={act} and {dp}=0, 1: the latch is not "
                         f"transparent while its enable {en} is {act}")
    follows = lv[1]
    held_f = {f"{d}{e}{s}": pool.submit(run_seq, b, held_job(lc, d, e, s),
                                        run_dir / f"held_{d}{e}{s}")
              for d, e, s in held_list(lc)}
    # the data arc, transparent: as a combinational arc (EdgeJob)
    side = dict(when.get(f"{dp}->{out}", {})) or {en: act}
    if side != {en: act}:
        raise BenchError(f"arc {dp}->{out}: side state {side} is not the transparent "
                         f"{en}={act}")
    data_arc = {"related": dp, "pin": out, "side": side,
                "sense": "positive_unate" if follows else "negative_unate", "points": []}
    jobs = []
    for k, (s, c) in enumerate(_arc_points(lc, dp, out)):
        job = EdgeJob(dp, tuple(sorted(side.items())), s, out, c, step_s)
        run = f"arc_{dp.lower()}_{out.lower()}_{k}"
        jobs.append((job, run, pool.submit(run_edges, b, job, run_dir / run)))
    # the enable arc: one sequence per point
    en_arc = {"related": en, "pin": out, "side": {}, "points": []}
    en_jobs = []
    for k, (s, c) in enumerate(_arc_points(lc, en, out)):
        job, windows = enable_job(lc, s, c, step_s)
        run = f"arc_{en.lower()}_{out.lower()}_{k}"
        en_jobs.append((s, job, windows, run, pool.submit(run_seq, b, job, run_dir / run)))
    # pin capacitances: the data pin transparent (EdgeJob), the enable pin by a sequence
    tabs = {p: [t for a in lc.arcs if a.related == p for t in lc.tables(a).values()]
            for p in (dp, en)}
    slew = {p: (t[0] if t else None) for p, t in tabs.items()}
    for p in slew:
        if slew[p] is None:
            raise BenchError(f"no table of an arc from {p} gives its input slew")
        slew[p] = slew[p].slews_s[len(slew[p].slews_s) // 2]
    pjob = EdgeJob(dp, tuple(sorted(side.items())), slew[dp], None, 0.0, step_s)
    pfut = pool.submit(run_edges, b, pjob, run_dir / f"pin_{dp.lower()}")
    ejob, ewin = enable_job(lc, slew[en], 0.0, step_s)
    efut = pool.submit(run_seq, b, ejob, run_dir / f"pin_{en.lower()}")
    # results
    held = {k: held_figures(b, f.result(), *(int(x) for x in k)) for k, f in held_f.items()}
    runs += len(held_f)
    for st in trans:
        h = held[f"{st[dp]}{act}{st[dp]}"]
        w_dc = sum(dc[state_key(st, lc.inputs)]["supply_w"].values())
        w_h = sum(h["supply_w"].values())
        if abs(w_h - w_dc) > LEAK_OP_REL * abs(w_dc):
            raise BenchError(f"held state {dp}={st[dp]} {en}={act}: {w_h:.4g} W after the "
                             f"hold, {w_dc:.4g} W at its DC operating point (> "
                             f"{LEAK_OP_REL:g} apart): the hold is too short")
    for job, run, fut in jobs:
        fig = edge_figures(b, job, fut.result(), dc, side, f"{run_dir / run}")
        fig.update(slew_s=job.slew_s, load_f=job.load_f, window_s=job.window(lc.defs))
        data_arc["points"].append(fig)
    seen = {{(True, False): "positive_unate", (False, True): "negative_unate"}
            .get(tuple(p.pop("moves_up")), "non_unate") for p in data_arc["points"]}
    if seen and seen != {data_arc["sense"]}:
        raise BenchError(f"arc {dp}->{out}: the transients show {sorted(seen)}, the DC "
                         f"states {data_arc['sense']}")
    data_arc["memory"] = [m for p in data_arc["points"] for m in p.pop("memory")]
    data_arc["timing_type"] = "combinational" if not data_arc["memory"] else \
        "not combinational"
    moved = []
    for slew_s, job, windows, run, fut in en_jobs:
        fig = enable_figures(b, job, windows, fut.result(), held, f"{run_dir / run}")
        moved += [tuple(m) for m in fig.pop("moves")]
        fig.update(slew_s=slew_s, load_f=job.load_f)
        en_arc["points"].append(fig)
    ups = {m[2] for m in moved if (m[0], m[1]) == (en, act)}
    others = sorted({f"{m[0]}->{m[1]} ({m[2]})" for m in moved if (m[0], m[1]) != (en, act)})
    en_arc["sense"] = "non_unate" if ups == {"up", "down"} else \
        ("positive_unate" if ups == {"up"} else "negative_unate") if act else \
        ("negative_unate" if ups == {"up"} else "positive_unate")
    en_arc["memory"] = [f"{out} also moves on {o}" for o in others]
    en_arc["timing_type"] = ("rising_edge" if act else "falling_edge") if not others else \
        "not an edge arc"
    caps = pin_figures(b, pjob, pfut.result(), dc, side, f"{run_dir}/pin_{dp.lower()}")
    ecaps = enable_pin_figures(b, ejob, ewin, efut.result(), held,
                               f"{run_dir}/pin_{en.lower()}")
    pins = {dp: {"slew_s": slew[dp], "rise_f": caps["rise"], "fall_f": caps["fall"]},
            en: {"slew_s": slew[en], "rise_f": ecaps["rise"], "fall_f": ecaps["fall"]}}
    runs += len(jobs) + len(en_jobs) + 2
    # timing checks: bisections, WORKERS at a time (each runs its transients in turn)
    cap_pts, pulse_pts = check_points(lc)
    load = min((c for s, c in _arc_points(lc, en, out)), default=0.0)
    with ThreadPoolExecutor(max_workers=WORKERS) as bis:
        cfut = [bis.submit(capture_boundary, b, r, sd, se, load, check_step_s,
                           run_dir / f"cap_{'r' if r else 'f'}{k}", follows)
                for k, (r, sd, se) in enumerate(cap_pts)]
        pfuts = [bis.submit(pulse_boundary, b, se, load, check_step_s, run_dir / f"mpw{k}",
                            follows)
                 for k, se in enumerate(pulse_pts)]
        captures = [f.result() for f in cfut]
        pulses = [f.result() for f in pfuts]
    runs += sum(c["runs"] for c in captures) + sum(p["runs"] for p in pulses)
    holds = all(h["level"][out] == ((h["stored"] if follows else 1 - h["stored"]))
                for h in held.values())
    return {"states": list(dc.values()), "held": list(held.values()),
            "latch": {"enable": en, "data_in": dp, "active": act, "follows": follows,
                      "holds": holds},
            "arcs": [data_arc, en_arc], "pins": pins,
            "checks": {"capture": captures, "pulse": pulses}, "runs": runs}


# ---------------------------------------------------------------- compare

@dataclass
class Row:
    entry: str              # one of ENTRIES, or function / timing_sense / timing_type / ...
    where: str
    liberty: object         # SI value, or text
    simulated: object
    ok: bool
    note: str = ""

    @property
    def ratio(self):
        if isinstance(self.liberty, float) and isinstance(self.simulated, float) \
                and self.simulated != 0.0:
            return self.liberty / self.simulated
        return None


@dataclass
class Comparison:
    cell: str
    corner: str
    rows: list = field(default_factory=list)

    @property
    def failures(self) -> list:
        return [r for r in self.rows if not r.ok]

    @property
    def ok(self) -> bool:
        return not self.failures


def within(entry: str, liberty: float, simulated: float) -> bool:
    """The bench's tolerance (module doc), SI values."""
    lim = REL_TOL * abs(simulated)
    if entry in TIMING:
        lim = max(lim, TIME_ABS_S)
    return abs(liberty - simulated) <= lim


def _num_row(entry, where, lib_si, sim_si) -> Row:
    return Row(entry, where, float(lib_si), float(sim_si), within(entry, lib_si, sim_si))


def _missing(entry, where, sim=None, note="missing") -> Row:
    return Row(entry, where, None, sim, False, note)


def _close(a: float, b: float) -> bool:
    return abs(a - b) <= 1e-9 * max(abs(a), abs(b), 1e-30)


def compare(lib_path, measured: dict, cell: str | None = None) -> Comparison:
    """Check the Liberty file against `measured` (measure()'s result); no simulation."""
    lc = read_cell(lib_path, cell or measured.get("cell"))
    d = lc.defs
    cname = lc.cell.args[0]
    cmp = Comparison(cname, d.corner)
    rows = cmp.rows
    if measured.get("cell") != cname:
        rows.append(Row("definitions", "cell", cname, measured.get("cell"), False,
                        "measured for another cell"))
    if json.dumps(measured.get("measured_under"), sort_keys=True) != \
            json.dumps(d.measured_under(), sort_keys=True):
        rows.append(Row("definitions", "corner/supplies/thresholds", d.measured_under(),
                        measured.get("measured_under"), False,
                        "the Liberty's definitions differ from those measured under"))
    if sorted(lc.inputs) != sorted(measured["inputs"]) or \
            sorted(lc.outputs) != sorted(measured["outputs"]):
        rows.append(Row("pins", cname, lc.inputs + lc.outputs,
                        measured["inputs"] + measured["outputs"], False))
        return cmp
    inputs = measured["inputs"]
    dc = {s["state"]: s for s in measured["states"]}
    if measured.get("latch") is not None or lc.latch is not None:
        compare_latch(lc, measured, rows)
        return cmp
    # function
    for o in lc.outputs:
        expr = lc.pins[o].simple.get("function")
        sim = "".join("x" if dc[state_key(st, inputs)]["level"][o] is None
                      else str(dc[state_key(st, inputs)]["level"][o]) for st in states(inputs))
        if expr is None:
            rows.append(_missing("function", o, sim))
            continue
        try:
            lib = "".join(str(evaluate(expr, st)) for st in states(inputs))
        except BenchError as err:
            rows.append(Row("function", o, expr, sim, False, str(err)))
            continue
        rows.append(Row("function", o, f"{expr} ({lib})", sim, lib == sim,
                        f"truth table over {','.join(inputs)} (first pin lowest bit)"))
    arc_rows(lc, measured, rows)
    pin_rows(lc, measured, rows)
    # leakage
    all_states = states(inputs)

    def power_w(st, pg=None):
        w = dc[state_key(st, inputs)]["supply_w"]
        if pg is None:
            return sum(w.values())
        if pg not in w:
            raise BenchError(f"related_pg_pin {pg} is not a measured supply {sorted(w)}")
        return w[pg]

    covered = set()
    for g in lc.cell.find("leakage_power"):
        cond = g.simple.get("when")
        where = f"when {cond}" if cond else "no when"
        if g.simple.get("related_pg_pin"):
            where += f" {g.simple['related_pg_pin']}"
        try:
            held = [st for st in all_states if cond is None or evaluate(cond, st)]
            if not held:
                raise BenchError(f"when {cond!r} holds in no input state")
            sim = sum(power_w(st, g.simple.get("related_pg_pin")) for st in held) / len(held)
        except BenchError as err:
            rows.append(Row("leakage_power", where, g.simple.get("value"), None, False,
                            str(err)))
            continue
        covered |= {state_key(st, inputs) for st in held}
        if "value" not in g.simple:
            rows.append(_missing("leakage_power", where, sim))
        else:
            rows.append(_num_row("leakage_power", where, float(g.simple["value"]) * d.leak_w,
                                 sim))
    for st in all_states:
        if state_key(st, inputs) not in covered:
            rows.append(_missing("leakage_power", state_key(st, inputs), power_w(st),
                                 "no leakage_power group holds in this state"))
    mean = sum(power_w(st) for st in all_states) / len(all_states)
    if "cell_leakage_power" not in lc.cell.simple:
        rows.append(_missing("cell_leakage_power", cname, mean))
    else:
        rows.append(_num_row("cell_leakage_power", cname,
                             float(lc.cell.simple["cell_leakage_power"]) * d.leak_w, mean))
    return cmp


def arc_rows(lc: LibCell, measured: dict, rows: list) -> None:
    """timing_sense, timing_type and the table points of every arc (compare())."""
    d = lc.defs
    # arcs
    sim_arcs = {(a["related"], a["pin"]): a for a in measured["arcs"]}
    for la in lc.arcs:
        if (la.related, la.pin) not in sim_arcs:
            rows.append(Row("arc", f"{la.related}->{la.pin}", "present", "no such arc", False,
                            "the related pin never toggles the output in simulation"))
    for (r, o), arc in sim_arcs.items():
        name = f"{r}->{o}"
        la = next((a for a in lc.arcs if (a.related, a.pin) == (r, o)), None)
        if la is None or len(la.timing) != 1:
            rows.append(_missing("arc", name, arc["sense"],
                                 f"{0 if la is None else len(la.timing)} unconditional "
                                 f"timing() groups (one wanted)"))
            continue
        tg = la.timing[0]
        sense = tg.simple.get("timing_sense")
        rows.append(Row("timing_sense", name, sense, arc["sense"], sense == arc["sense"]))
        ttype = tg.simple.get("timing_type", "combinational")
        rows.append(Row("timing_type", name, ttype, arc["timing_type"],
                        ttype == arc["timing_type"], "; ".join(arc.get("memory", []))))
        if len(la.power) != 1:
            rows.append(_missing("internal_power", name, None,
                                 f"{len(la.power)} unconditional internal_power() groups"))
        tables = lc.tables(la)
        for kind in KINDS:
            if kind not in tables:
                rows.append(_missing(kind, name))
                continue
            tab = tables[kind]
            unit = d.time_s if kind in TIMING else d.energy_j
            for i, j in grid_points(len(tab.slews_s), len(tab.loads_f)):
                s, c = tab.slews_s[i], tab.loads_f[j]
                where = (f"{name} [{i},{j}] slew {s / d.time_s:.4g} load "
                         f"{c / d.cap_f:.4g}")
                pt = next((p for p in arc["points"]
                           if _close(p["slew_s"], s) and _close(p["load_f"], c)), None)
                if pt is None:
                    rows.append(_missing(kind, where, None, "point not measured: this "
                                         "table's index differs from the one measured"))
                    continue
                rows.append(_num_row(kind, where, tab.values[i][j] * unit, pt[kind]))


def pin_rows(lc: LibCell, measured: dict, rows: list) -> None:
    """The input pins' capacitance (compare())."""
    d = lc.defs
    # pin capacitance
    for p in lc.inputs:
        pin = lc.pins[p]
        m = measured["pins"].get(p)
        if m is None:
            rows.append(_missing("capacitance", p, None, "not measured"))
            continue
        avg = (m["rise_f"] + m["fall_f"]) / 2
        if "capacitance" not in pin.simple:
            rows.append(_missing("capacitance", p, avg))
        else:
            rows.append(_num_row("capacitance", p, float(pin.simple["capacitance"]) * d.cap_f,
                                 avg))
        for e in ("rise", "fall"):
            if f"{e}_capacitance" in pin.simple:
                rows.append(_num_row("capacitance", f"{p} {e}",
                                     float(pin.simple[f"{e}_capacitance"]) * d.cap_f,
                                     m[f"{e}_f"]))


def check_tol(entry: str, boundary: float) -> float:
    """How far above the bench's boundary a timing check may lie (module doc, TOLERANCES)."""
    if entry.startswith("hold_"):
        return max(HOLD_TOL_REL * abs(boundary), HOLD_TOL_ABS_S)
    return {"min_pulse_width": PULSE_TOL_S, "setup_rise": SETUP_TOL_S,
            "setup_fall": SETUP_TOL_S}[entry]


def check_within(entry: str, liberty: float, boundary: float) -> bool:
    """A timing check's value against the bench's boundary (module doc, "Latches"): at most
    CHECK_BELOW_S below it, at most the entry's tolerance above it."""
    tol = check_tol(entry, boundary)
    return boundary - CHECK_BELOW_S <= liberty <= boundary + tol


def compare_latch(lc: LibCell, measured: dict, rows: list) -> None:
    """compare() of a latch: its latch group, function, arcs, pins, leakage and timing
    checks (module doc, "Latches")."""
    d = lc.defs
    name = lc.cell.args[0]
    lat = measured.get("latch")
    if lat is None:
        rows.append(Row("latch", name, "latch group", "no latch measured", False,
                        "measured as a combinational cell"))
        return
    if lc.latch is None:
        rows.append(_missing("latch", name, f"enable {lat['enable']}, data_in "
                                            f"{lat['data_in']}"))
    else:
        for k in ("enable", "data_in", "active"):
            rows.append(Row("latch", k, lc.latch[k], lat[k], lc.latch[k] == lat[k]))
    rows.append(Row("latch", "holds", "holds while the enable is inactive",
                    "holds" if lat["holds"] else "does not hold", bool(lat["holds"]),
                    "a held state's output is not its stored value"))
    held = measured["held"]
    # function: the output in every held state against the Liberty function of (IQ, IQN)
    for o in lc.outputs:
        expr = lc.pins[o].simple.get("function")
        sim = "".join("x" if h["level"][o] is None else str(h["level"][o]) for h in held)
        if expr is None:
            rows.append(_missing("function", o, sim))
            continue
        try:
            lib = "".join(str(evaluate(expr, {"IQ": h["stored"], "IQN": 1 - h["stored"]}))
                          for h in held)
        except BenchError as err:
            rows.append(Row("function", o, expr, sim, False, str(err)))
            continue
        rows.append(Row("function", o, f"{expr} ({lib})", sim, lib == sim,
                        "over the held states (data, enable, stored) in the kit's order"))
    arc_rows(lc, measured, rows)
    pin_rows(lc, measured, rows)
    # leakage: the held states, each with its output level
    covered = set()

    def key(h):
        return ",".join(f"{p}={v}" for p, v in h["state"].items())

    for g in lc.cell.find("leakage_power"):
        cond = g.simple.get("when")
        where = f"when {cond}" if cond else "no when"
        pg = g.simple.get("related_pg_pin")
        if pg:
            where += f" {pg}"
        try:
            hs = [h for h in held if cond is None or evaluate(cond, h["state"])]
            if not hs:
                raise BenchError(f"when {cond!r} holds in no held state")
            if pg and pg not in hs[0]["supply_w"]:
                raise BenchError(f"related_pg_pin {pg} is not a measured supply")
            sim = sum(h["supply_w"][pg] if pg else sum(h["supply_w"].values())
                      for h in hs) / len(hs)
        except BenchError as err:
            rows.append(Row("leakage_power", where, g.simple.get("value"), None, False,
                            str(err)))
            continue
        covered |= {key(h) for h in hs}
        if "value" not in g.simple:
            rows.append(_missing("leakage_power", where, sim))
        else:
            rows.append(_num_row("leakage_power", where, float(g.simple["value"]) * d.leak_w,
                                 sim))
    for h in held:
        if key(h) not in covered:
            rows.append(_missing("leakage_power", key(h), sum(h["supply_w"].values()),
                                 "no leakage_power group holds in this state"))
    mean = sum(sum(h["supply_w"].values()) for h in held) / len(held)
    if "cell_leakage_power" not in lc.cell.simple:
        rows.append(_missing("cell_leakage_power", name, mean))
    else:
        rows.append(_num_row("cell_leakage_power", name,
                             float(lc.cell.simple["cell_leakage_power"]) * d.leak_w, mean))
    check_rows(lc, measured, rows)


def check_rows(lc: LibCell, measured: dict, rows: list) -> None:
    """setup_rise ... min_pulse_width rows: the Liberty's setup and hold tables at their
    four corners, min_pulse_width at its first and last index, against the bench's
    boundaries; a missing group, table or point is a failing row."""
    d = lc.defs
    lat = measured["latch"]
    en, dp, act = lat["enable"], lat["data_in"], lat["active"]
    edge = "falling" if act else "rising"
    captures = measured["checks"]["capture"]
    for base in ("setup", "hold"):
        ttype = f"{base}_{edge}"
        groups = [c for c in lc.checks
                  if (c.timing_type, c.pin, c.related) == (ttype, dp, en)]
        for dirn in ("rise", "fall"):
            entry = f"{base}_{dirn}"
            kind = f"{dirn}_constraint"
            where0 = f"{dp} {ttype} {en} {kind}"
            if len(groups) != 1:
                rows.append(_missing(entry, where0, None,
                                     f"{len(groups)} timing() groups (one wanted)"))
                continue
            found = groups[0].group.find(kind)
            if len(found) != 1:
                rows.append(_missing(entry, where0))
                continue
            try:
                tab = read_check_table(lc.lib, found[0], d)
                if not tab.related_s:
                    raise BenchError(f"{kind} (line {found[0].line}): a 1-D table")
            except BenchError as err:
                rows.append(Row(entry, where0, None, None, False, str(err)))
                continue
            for i, j in corner_points(len(tab.constrained_s), len(tab.related_s)):
                sd, se = tab.constrained_s[i], tab.related_s[j]
                where = (f"{where0} [{i},{j}] {dp} slew {sd / d.time_s:.4g} {en} slew "
                         f"{se / d.time_s:.4g}")
                m = next((c for c in captures if c["rising"] == (dirn == "rise")
                          and _close(c["d_slew_s"], sd) and _close(c["en_slew_s"], se)), None)
                if m is None:
                    rows.append(_missing(entry, where, None, "point not measured: this "
                                         "table's index differs from the one measured"))
                    continue
                lib = tab.values[i][j] * d.time_s
                sim = m[f"{base}_s"]
                rows.append(Row(entry, where, lib, sim, check_within(entry, lib, sim)))
    kind = "rise_constraint" if act else "fall_constraint"
    where0 = f"{en} min_pulse_width {kind}"
    groups = [c for c in lc.checks if (c.timing_type, c.pin) == ("min_pulse_width", en)]
    found = groups[0].group.find(kind) if len(groups) == 1 else []
    if len(found) != 1:
        rows.append(_missing("min_pulse_width", where0, None,
                             f"{len(groups)} timing() groups, {len(found)} {kind}"))
        return
    try:
        tab = read_check_table(lc.lib, found[0], d)
        if tab.related_s:
            raise BenchError(f"{kind} (line {found[0].line}): not a 1-D table")
    except BenchError as err:
        rows.append(Row("min_pulse_width", where0, None, None, False, str(err)))
        return
    n = len(tab.constrained_s)
    for i in sorted({0, n - 1}):
        se = tab.constrained_s[i]
        where = f"{where0} [{i}] {en} slew {se / d.time_s:.4g}"
        m = next((p for p in measured["checks"]["pulse"] if _close(p["en_slew_s"], se)), None)
        if m is None:
            rows.append(_missing("min_pulse_width", where, None, "point not measured: this "
                                 "table's index differs from the one measured"))
            continue
        lib = tab.values[i][0] * d.time_s
        rows.append(Row("min_pulse_width", where, lib, m["width_s"],
                        check_within("min_pulse_width", lib, m["width_s"])))


# ---------------------------------------------------------------- reports

def worst(cmp: Comparison) -> dict:
    """{entry: ratio farthest from 1} over the numeric rows, ENTRIES order."""
    out = {}
    for entry in ENTRIES:
        ratios = [r.ratio for r in cmp.rows if r.entry == entry and r.ratio is not None]
        if ratios:
            out[entry] = max(ratios, key=lambda x: abs(x - 1))
    return out


def summary(cmp: Comparison) -> str:
    """The .bench text read by bslice's datasheet writer (module doc)."""
    lines = [f"cell {cmp.cell}", f"corner {cmp.corner}"]
    lines += [f"worst {e} {r:#.5g}" for e, r in worst(cmp).items()]
    return "\n".join(lines) + "\n"


def write_summary(cmp: Comparison, out_dir=BENCH_DIR) -> Path:
    path = Path(out_dir) / f"{cmp.cell}_{cmp.corner}.bench"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(summary(cmp))
    return path


def _show(v, entry: str) -> str:
    if isinstance(v, float):
        if entry in TIMING or entry in CHECK_ENTRIES:
            return f"{v * 1e12:.2f} ps"
        if entry in POWER:
            return f"{v * 1e15:.4g} fJ"
        if entry == "capacitance":
            return f"{v * 1e15:.4g} fF"
        if entry.endswith("leakage_power"):
            return f"{v * 1e9:.4g} nW"
    return "-" if v is None else str(v)


def table_text(cmp: Comparison) -> str:
    rows = [("entry", "where", "liberty", "simulated", "ratio", "verdict")]
    for r in cmp.rows:
        rows.append((r.entry, r.where, _show(r.liberty, r.entry), _show(r.simulated, r.entry),
                     "" if r.ratio is None else f"{r.ratio:.4f}",
                     ("PASS" if r.ok else "FAIL") + (f" ({r.note})" if r.note and not r.ok
                                                     else "")))
    widths = [max(len(row[k]) for row in rows) for k in range(5)]
    return "\n".join("  ".join(c.ljust(w) for c, w in zip(row[:5], widths)) + "  " + row[5]
                     for row in rows) + "\n"


def recipe_when(cell: str) -> dict:
    """{"A->X": when} of the registry recipe's arcs (the side states the tables describe)."""
    return {f"{a.related}->{a.pin}": dict(a.when) for a in cells.recipe(cell).arcs}


def _main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--lib", required=True, help="the Liberty file to check")
    ap.add_argument("--netlist", required=True, help="the extracted netlist (build/ext)")
    ap.add_argument("--measured", help="measured JSON to reuse instead of simulating")
    ap.add_argument("--out-dir", default=str(BENCH_DIR))
    args = ap.parse_args(argv)
    try:
        if args.measured:
            measured = load_measured(args.measured)
        else:
            lc = read_cell(args.lib, args.cell)
            measured = measure(args.lib, args.netlist, args.cell, recipe_when(args.cell),
                               out=Path(args.out_dir) / f"{args.cell}_{lc.defs.corner}.json")
            print(f"liberty_bench: measured in {measured['seconds']} s "
                  f"({measured['runs']} ngspice runs, {measured['run_dir']})")
        cmp = compare(args.lib, measured, args.cell)
        print(table_text(cmp), end="")
        path = write_summary(cmp, args.out_dir)
        print(summary(cmp), end="")
        print(f"liberty_bench {args.cell} {cmp.corner}: "
              f"{'PASS' if cmp.ok else f'FAIL ({len(cmp.failures)})'} (summary {path})")
        return 0 if cmp.ok else 1
    except (BenchError, LibertyError, SimError, cells.RecipeError) as err:
        print(f"liberty_bench: FAIL {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(_main())
