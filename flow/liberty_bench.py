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
ENTRIES = KINDS + ("capacitance", "leakage_power", "cell_leakage_power")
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
    return LibCell(lib, c, defs, inputs, outputs, pins, arcs)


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
        e_gross = integral(t, power, a, z) - sum(old["supply_w"].values()) * (z - a)
        e_load = 0.0
        if up:
            e_load = ohi * integral(t, raw[f"i(vl_{out.lower()})"], a, z)
        res[f"{oe}_power"] = e_gross - e_load
        share = unsettled(t, power, sum(st["supply_w"].values()), e_gross, a, z)
        res[f"{oe}_unsettled"] = share
        if share > SETTLE_REL:
            problems.append(f"{where} {oe}: the supply power has not settled at the window's "
                            f"end ({share:.3g} of the edge's energy > {SETTLE_REL:g})")
        rail = ohi if up else olo
        dev = max(abs(vout[k] - rail)
                  for k in range(_index(t, z - TAIL_FRAC * w), _index(t, z) + 1))
        if dev > SETTLE_V_REL * oswing:
            problems.append(f"{where} {oe}: {out} {dev:.3g} V off its rail in the window's tail")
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
        if entry in TIMING:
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
