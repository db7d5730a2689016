"""A cell's Verilog model under Icarus: its statements, its function and its delays.

    python -m flow.verilog_model --cell ls_up_x1 [--verilog build/lib/verilog/ls_up_x1.v]
        [--liberty build/lib/lib/ls_up_x1_typ.lib] [--use-power-pins]

Statements (statement_misses): the file is read statement by statement, comments aside,
in the grammar bslice writes:

    `timescale 1ns/1ps   `celldefine   module NAME ( PORTS ) ; ITEMS endmodule   `endcelldefine
    PORTS := `ifdef USE_POWER_PINS { inout SUPPLY , } `endif { input|output SIGNAL [,] }
    ITEMS := { assign OUTPUT = EXPR ; | specify { ( IN =>|+=>|-=> OUT ) = ( RISE , FALL ) ; } endspecify }

The module is the recipe's cell; the ports under USE_POWER_PINS are the recipe's supplies
(inout, recipe order), the others its signal pins (input/output as the recipe says, recipe
order); one assign per output; one specify path per recipe arc, its polarity (if given) the
arc's sense. The timescale is 1ns/1ps: the delays are ns, and the delay check below allows
1 ps because Icarus keeps them to 1 ps. Any other statement, directive or token is a miss.

Function (simulate): the testbench (from the recipe) drives every input with
flow.func_check.pattern(recipe), one state every BIT_NS; each input change is placed at the
50 % point of func_check's input ramp (bit start + EDGE_NS/2). Every output is sampled at
func_check's instants (end of each bit - 0.05 ns), so the sequences compare one to one with
the ngspice samples of run_pattern, and with expected() (the recipe's truth table). Ports
are connected by name. The model's specify delays are honoured (-gspecify), so a model whose
delay exceeded a bit would show up as a wrong sample. Samples are 0, 1, or None for x/z.

Delays (measure_delays, delay_misses): per recipe arc, the side inputs held at the arc's
`when` (0 where it names none), the related input is set to 0, then 1, then 0, each for
STEP_NS; the first change of the arc's output after each input edge, and before the next,
is the delay of that edge: an output rise is the arc's cell_rise, a fall its cell_fall. Each
edge must move the output once, the way the arc's sense says (positive_unate: the same way
as the input). Both must agree within DELAY_TOL_PS with the typ Liberty's cell_rise /
cell_fall at the table's middle point (index_1[n1 // 2], index_2[n2 // 2], read with
flow.liberty_check, never from the model's comment): the model prints 4 decimals of ns
(0.05 ps) and Icarus rounds to its 1 ps precision (0.5 ps).

A latch (recipe kind "latch"; python -m flow.verilog_model --cell ls_dlat_x1 [--char
build/char/ls_dlat_x1_typ.char]): the module may also hold `parameter real NAME = VALUE;`
(the five of CHECK_PARAMS, each once), the declarations of LATCH_DECLS (and `wire
<data>_late`), always/initial blocks (procedural code, judged by simulation, not read) and
internal assigns; its specify block holds one level path per combinational arc, the edge
path `(posedge EN => (OUT +: DATA))` (`-:` for a negative data arc) of the rising_edge arc,
`$setuphold(negedge EN, posedge|negedge DATA, SETUP_RISE|SETUP_FALL, HOLD_RISE|HOLD_FALL,
notifier)` for each data edge and `$width(posedge EN, MPW, 0, notifier)`. Then
(latch_misses): the parameters equal the typ .char's checks at the constraint axis' middle
point (to the printed 4 decimals) and the typ Liberty's (within DELAY_TOL_PS); the model on
func_check.latch_sequence (its windows from the typ .char) samples latch_expected; and the
window twins (window_twins: a data edge TWIN_PS inside / outside the hold limit and the setup
limit, each data direction, and an enable pulse TWIN_PS narrower / wider than the minimum
pulse width): the inside ones must sample x, the outside ones the stored value. The delay
bench (delay_edges) measures the data arc transparent (the enable high, as its `when` says)
and the enable arc by its rising edge with the data set before it to 1, then 0.

USE_POWER_PINS (power_pins=True): iverilog gets -DUSE_POWER_PINS and the testbench connects
the power pins to 1 and the ground pins to 0; without it they are left out, as a netlist
without power pins does.
"""
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flow import cells, comments  # noqa: E402
from flow import liberty_check as lc  # noqa: E402
from flow import func_check as fc  # noqa: E402
from flow.func_check import BIT_NS, EDGE_NS, pattern, sample_times_ns  # noqa: E402
from flow.kit import REPO, fresh_run_dir  # noqa: E402

VERILOG_DIR = REPO / "build" / "lib" / "verilog"
LIB_DIR = REPO / "build" / "lib" / "lib"
STEP_NS = 50.0          # one input state of the delay bench; far above any model delay
DELAY_TOL_PS = 1.0
TIMESCALE = "1ns/1ps"
POWER_DEFINE = "USE_POWER_PINS"
SUPPLY_LEVEL = {"power": 1, "ground": 0}
EDGE_TABLE = {1: "cell_rise", 0: "cell_fall"}        # output value after the edge -> table
POLARITY = {"+=>": "positive_unate", "-=>": "negative_unate"}
# A latch model's timing-check parameters: name -> func_check.char_checks key.
CHECK_PARAMS = {"SETUP_RISE": "setup_rise", "SETUP_FALL": "setup_fall", "HOLD_RISE": "hold_rise",
                "HOLD_FALL": "hold_fall", "MPW": "mpw"}
CHECK_TOL_NS = 0.5e-4  # the model prints 4 decimals of ns; the .char 5 significant digits
# The declarations of a latch model (and `wire <data>_late`, its delayed data).
LATCH_DECLS = {"localparam": {"LATE_RISE", "LATE_FALL"}, "reg": {"IQ", "notifier"},
               "wire": {"IQN"}, "real": {"t_open", "t_close", "t_rise", "t_fall"}}
TWIN_PS = 2.0          # the window twins' distance from a limit (Icarus keeps 1 ps)


class ModelError(RuntimeError):
    pass


# ---------------------------------------------------------------- Icarus

def _ports(recipe, power_pins: bool) -> tuple:
    """(declarations, connections) of the testbench for the model's ports."""
    decl, conns = [], [f".{p}({p})" for p in recipe.inputs + recipe.outputs]
    if power_pins:
        for name in recipe.supplies():
            decl.append(f"  wire {name} = 1'b{SUPPLY_LEVEL[recipe.pin(name).direction]};")
            conns.append(f".{name}({name})")
    return decl, ", ".join(conns)


def _run(verilog, tb_text: str, run_name: str, power_pins: bool) -> str:
    """Compile the model with a testbench under iverilog (-gspecify; -DUSE_POWER_PINS with
    power pins), run vvp in a fresh run folder; its stdout."""
    verilog = Path(verilog).resolve()
    if not verilog.is_file():
        raise ModelError(f"no Verilog model at {verilog} (run `make views` first)")
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("iverilog/vvp not on PATH")
    run_dir = fresh_run_dir(run_name)
    tb = run_dir / "tb.v"
    tb.write_text(tb_text)
    define = [f"-D{POWER_DEFINE}"] if power_pins else []
    comp = subprocess.run(["iverilog", "-g2005", "-gspecify", *define, "-o", "sim.vvp",
                           str(verilog), tb.name], cwd=run_dir, capture_output=True, text=True,
                          timeout=120)
    (run_dir / "iverilog.out").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise ModelError(f"iverilog failed (rc {comp.returncode}): {comp.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", "sim.vvp"], cwd=run_dir, capture_output=True,
                         text=True, timeout=120)
    (run_dir / "vvp.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ModelError(f"vvp failed (rc {run.returncode}): {run.stderr.strip()}")
    return run.stdout


def _bench(recipe, power_pins: bool, start: dict, events: list, extra=(), params=None) -> str:
    """A testbench: inputs as regs, outputs as wires, the model by name; one initial block
    sets the inputs to `start` {pin: 0/1} at time 0, then runs `events` [(time ns,
    statement)] in time order; `extra` lines after it. `params` {NAME: value} overrides the
    model's parameters on its instance (a latch's CHECK_PARAMS: the model annotated with
    another corner's windows, as an SDF would); ModelError for a name not in CHECK_PARAMS."""
    decl, conns = _ports(recipe, power_pins)
    bad = sorted(set(params or {}) - set(CHECK_PARAMS))
    if bad:
        raise ModelError(f"parameters {bad} are not the model's {sorted(CHECK_PARAMS)}")
    over = ", ".join(f".{k}({float(v)!r})" for k, v in sorted((params or {}).items()))
    inst = f"  {recipe.cell} {'#(' + over + ') ' if over else ''}dut ({conns});"
    lines = [f"`timescale {TIMESCALE}", "module tb;",
             *(f"  reg {p};" for p in recipe.inputs), *(f"  wire {p};" for p in recipe.outputs),
             *decl, inst, "  initial begin",
             *(f"    {p} = 1'b{start[p]};" for p in recipe.inputs)]
    t_now = 0.0
    for t, stmt in sorted(events, key=lambda e: e[0]):
        lines.append(f"    #{t - t_now:.3f} {stmt}")
        t_now = t
    lines += ["    $finish;", "  end", *extra, "endmodule", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- function

def testbench(recipe, states=None, bit_ns: float = BIT_NS, power_pins: bool = False) -> str:
    """A Verilog testbench: inputs follow the states, each output printed at each instant."""
    states = states or pattern(recipe)
    events = []
    for k, st in enumerate(states[1:], start=1):
        for p in recipe.inputs:
            if st[p] != states[k - 1][p]:
                events.append((k * bit_ns + EDGE_NS / 2, f"{p} = 1'b{st[p]};"))
    for k, t in enumerate(sample_times_ns(len(states), bit_ns)):
        for o in recipe.outputs:
            events.append((t, f'$display("SAMPLE {o} {k} %b", {o});'))
    return _bench(recipe, power_pins, states[0], events)


def simulate(verilog, recipe, states=None, bit_ns: float = BIT_NS,
             run_name: str | None = None, power_pins: bool = False) -> dict:
    """Compile model + testbench with iverilog, run vvp; {output: [sample per bit]}."""
    states = states or pattern(recipe)
    out = _run(verilog, testbench(recipe, states, bit_ns, power_pins),
               run_name or f"vmodel_{recipe.cell}", power_pins)
    found = {(o, int(k)): v for o, k, v in re.findall(r"^SAMPLE (\S+) (\d+) (\S+)$", out, re.M)}
    want = [(o, k) for o in recipe.outputs for k in range(len(states))]
    if sorted(found) != sorted(want):
        raise ModelError(f"expected {len(want)} samples, got {len(found)}: {out!r}")
    return {o: [int(found[(o, k)]) if found[(o, k)] in ("0", "1") else None
                for k in range(len(states))] for o in recipe.outputs}


def expected(recipe, states=None) -> dict:
    """{output: [recipe.value per bit]}: what a correct model samples."""
    states = states or pattern(recipe)
    return {o: [recipe.value(o, st) for st in states] for o in recipe.outputs}


def simulate_events(verilog, recipe, start: dict, events: list, samples: list,
                    run_name: str | None = None, power_pins: bool = False,
                    params=None) -> dict:
    """The model under a sequence of input events [(t ns, pin, 0/1)] from `start` {pin: 0/1};
    {output: [sample at each of `samples` (ns): 0, 1 or None for x/z]}. `params`: _bench's."""
    evs = [(t, f"{p} = 1'b{v};") for t, p, v in events]
    for k, t in enumerate(samples):
        for o in recipe.outputs:
            evs.append((t, f'$display("SAMPLE {o} {k} %b", {o});'))
    out = _run(verilog, _bench(recipe, power_pins, start, evs, params=params),
               run_name or f"vmodel_{recipe.cell}", power_pins)
    found = {(o, int(k)): v for o, k, v in re.findall(r"^SAMPLE (\S+) (\d+) (\S+)$", out, re.M)}
    want = [(o, k) for o in recipe.outputs for k in range(len(samples))]
    if sorted(found) != sorted(want):
        raise ModelError(f"expected {len(want)} samples, got {len(found)}: {out!r}")
    return {o: [int(found[(o, k)]) if found[(o, k)] in ("0", "1") else None
                for k in range(len(samples))] for o in recipe.outputs}


# ---------------------------------------------------------------- latch windows

def window_twins(recipe, checks: dict) -> list:
    """The latch's check twins, each (name, LatchSequence, slot, flag): a data edge TWIN_PS
    inside / outside the hold limit, inside / outside the setup limit (each direction of
    the data edge), an enable pulse TWIN_PS narrower / wider than mpw. `slot` is the slot
    whose sample must be x (flag True) or the stored value (flag False). Slot 0 stores
    the first value transparently (the enable high from time 0); slot 1 closes the latch
    as late as func_check.SETTLE_NS allows, with the twin's edge near the close; slot 2
    reopens, slot 3 closes far from any edge. ModelError when a setup time does not fit."""
    en, d = recipe.latch["enable"], recipe.latch["data_in"]
    ns, out = TWIN_PS * 1e-3, []
    s = fc.SLOT_NS
    for first in (0, 1):                 # the data edge of slot 1 goes to 1 - first
        nd = 1 - first
        hold, setup = fc._hold(checks, nd), fc._setup(checks, nd)
        close = 2 * s - fc.SETTLE_NS        # the latest close slot 1 allows
        if close - setup - ns <= s:
            raise ModelError(f"a setup time of {setup} ns does not fit a {s} ns slot")
        for name, at, flag in ((f"hold_inside_{nd}", close + hold - ns, True),
                               (f"hold_outside_{nd}", close + hold + ns, False),
                               (f"setup_inside_{nd}", close - setup + ns, True),
                               (f"setup_outside_{nd}", close - setup - ns, False)):
            ev = [(close, en, 0), (at, d, nd), (2 * s + fc.EVENT_NS, en, 1),
                  (3 * s + fc.EVENT_NS, en, 0)]
            out.append((name, _twin_seq(recipe, first, ev, checks), 1, flag))
    for name, width, flag in (("mpw_inside", checks["mpw"] - ns, True),
                              ("mpw_outside", checks["mpw"] + ns, False)):
        rise = 2 * s + fc.EVENT_NS
        ev = [(s + fc.EVENT_NS, en, 0), (s + fc.EVENT_NS + 0.2, d, 1), (rise, en, 1),
              (rise + width, en, 0)]
        out.append((name, _twin_seq(recipe, 0, ev, checks), 2, flag))
    return out


def _twin_seq(recipe, first: int, events: list, checks: dict):
    en, d = recipe.latch["enable"], recipe.latch["data_in"]
    n = 4
    return fc.LatchSequence({d: first, en: 1}, sorted(events), ["twin"] * n,
                            sample_times_ns(n, fc.SLOT_NS), n * fc.SLOT_NS, None, dict(checks))


def twin_misses(verilog, recipe, checks: dict, power_pins: bool = False,
                run_name: str | None = None) -> list:
    """Misses of the model on window_twins: a twin that must flag and samples a 0/1 at its
    slot, or one that must not and does not sample latch_expected's value there (or samples
    x anywhere)."""
    misses = []
    for name, seq, slot, flag in window_twins(recipe, checks):
        got = simulate_events(verilog, recipe, seq.start, seq.events, seq.samples,
                              run_name=f"{run_name or 'vtwin_' + recipe.cell}_{name}",
                              power_pins=power_pins)
        want = fc.latch_expected(recipe, seq)
        for o in recipe.outputs:
            if flag and got[o][slot] is not None:
                misses.append(f"twin {name}: {o} samples {got[o]}, want x at slot {slot}")
            if flag and want[o][slot] is not None:
                misses.append(f"twin {name}: latch_expected {want[o]} does not flag slot {slot}")
            if not flag and (got[o] != want[o] or None in got[o]):
                misses.append(f"twin {name}: {o} samples {got[o]}, want {want[o]}")
    return misses


def model_params(verilog) -> dict:
    """{NAME: value} of the model's `parameter real NAME = VALUE;` declarations."""
    return {n: float(v) for n, v in re.findall(
        r"^\s*parameter\s+real\s+(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*;",
        Path(verilog).read_text(), re.M)}


def liberty_checks(liberty, recipe) -> dict:
    """The typ Liberty's checks at the constraint tables' middle point, keyed as
    func_check.char_checks: the data pin's setup_falling / hold_falling timing() groups
    (rise_constraint, fall_constraint; index_1 the data slew, index_2 the enable's), the
    enable's min_pulse_width rise_constraint."""
    lib = lc.parse(liberty)
    tu = lc.time_unit_ns(lib)
    cell = lib.one("cell", recipe.cell)
    en, d = recipe.latch["enable"], recipe.latch["data_in"]
    out = {}
    for key, (pin, typ, table) in {"setup_rise": (d, "setup_falling", "rise_constraint"),
                                   "setup_fall": (d, "setup_falling", "fall_constraint"),
                                   "hold_rise": (d, "hold_falling", "rise_constraint"),
                                   "hold_fall": (d, "hold_falling", "fall_constraint"),
                                   "mpw": (en, "min_pulse_width", "rise_constraint")}.items():
        found = [t for t in cell.one("pin", pin).find("timing")
                 if t.simple.get("timing_type") == typ and t.simple.get("related_pin") == en]
        if len(found) != 1:
            raise lc.LibertyError(f"{liberty}: pin {pin}: {len(found)} {typ} timing() groups")
        tab = found[0].one(table)
        tmpl = lib.one("lu_table_template", tab.args[0])
        idx = lc.numbers(tab.complex_attr("index_1")[0] if tab.complex_attr("index_1")
                         else tmpl.complex_attr("index_1")[0])
        vals = lc.numbers(tab.complex_attr("values")[0])
        n, m = len(idx), len(idx) // 2
        if len(vals) != (n if key == "mpw" else n * n):
            raise lc.LibertyError(f"{liberty}: {pin} {typ} {table}: {len(vals)} values, "
                                  f"index_1 {n}")
        out[key] = (vals[m] if key == "mpw" else vals[m * n + m]) * tu
    return out


def check_misses(verilog, recipe, char, liberty) -> list:
    """Misses of the model's timing-check parameters against the typ .char (the printed 4
    decimals) and the typ Liberty (DELAY_TOL_PS), each at its middle point."""
    params = model_params(verilog)
    misses = []
    if sorted(params) != sorted(CHECK_PARAMS):
        misses.append(f"parameters {sorted(params)}, want {sorted(CHECK_PARAMS)}")
    ref = {"char": (fc.char_checks(char, recipe), CHECK_TOL_NS),
           "liberty": (liberty_checks(liberty, recipe), DELAY_TOL_PS * 1e-3)}
    for name, key in CHECK_PARAMS.items():
        if name not in params:
            continue
        for what, (vals, tol) in ref.items():
            if abs(params[name] - vals[key]) > tol + 1e-9:
                misses.append(f"{name} {params[name]} ns, the typ {what} {vals[key]} ns "
                              f"(limit {tol * 1e3:g} ps)")
    return misses


def latch_misses(verilog, recipe, char, liberty, power_pins: bool = False,
                 run_name: str | None = None) -> list:
    """Everything this module checks of a latch's model beyond its statements and delays:
    its timing-check parameters against the typ .char and Liberty (check_misses), its
    samples on func_check.latch_sequence (the windows from the typ .char) against
    latch_expected, and the window twins (twin_misses)."""
    name = run_name or f"vlatch_{recipe.cell}"
    misses = check_misses(verilog, recipe, char, liberty)
    checks = fc.char_checks(char, recipe)
    seq = fc.latch_sequence(recipe, checks)
    got = simulate_events(verilog, recipe, seq.start, seq.events, seq.samples,
                          run_name=f"{name}_seq", power_pins=power_pins)
    want = fc.latch_expected(recipe, seq)
    for o in recipe.outputs:
        bad = [k for k in range(len(seq.samples)) if got[o][k] is None or got[o][k] != want[o][k]]
        if bad:
            misses.append(f"{o} on the latch sequence: slots {bad} ({[seq.kinds[k] for k in bad]})"
                          f" sample {[got[o][k] for k in bad]}, want {[want[o][k] for k in bad]}")
    return misses + twin_misses(verilog, recipe, checks, power_pins, f"{name}_twin")


# ---------------------------------------------------------------- delays

def delay_edges(recipe) -> tuple:
    """(start state, events [(t ns, pin, 0/1)], edges [(arc index, t ns, name, output value
    after the edge)]) of the delay bench. A combinational arc k (a latch's data arc, its
    `when` holding the enable high): side inputs at the arc's `when` (0 where it names
    none), the related input 0, then 1, then 0, each for STEP_NS. A latch's rising_edge arc:
    the enable low, the data set to 1, the enable rises (the output takes its value), falls,
    the data set to 0, the enable rises again: each change STEP_NS after the one before,
    every data change far from an enable edge."""
    events, edges, t = [], [], 0.0
    start = None
    for k, arc in enumerate(recipe.arcs):
        if arc.type == "rising_edge":
            d = recipe.latch["data_in"]
            state = {p: 0 for p in recipe.inputs}
        else:
            state = {p: 0 if p == arc.related else dict(arc.when).get(p, 0)
                     for p in recipe.inputs}
        if start is None:
            start = state
        else:
            events += [(t, p, v) for p, v in state.items()]
        if arc.type == "rising_edge":
            for value in (1, 0):
                for pin, v in ((d, value), (arc.related, 1)):
                    t += STEP_NS
                    events.append((t, pin, v))
                edges.append((k, t, f"{arc.related} rise ({d}={value}) -> {arc.pin}",
                              recipe.latch_output(arc.pin, value)))
                t += STEP_NS
                events.append((t, arc.related, 0))
        else:
            for value in (1, 0):
                t += STEP_NS
                events.append((t, arc.related, value))
                edges.append((k, t, f"{arc.related} {'rise' if value else 'fall'} -> {arc.pin}",
                              value if arc.sense == "positive_unate" else 1 - value))
        t += STEP_NS
    return start, events, edges, t


def delay_testbench(recipe, power_pins: bool = False) -> str:
    """delay_edges as a testbench: prints `EDGE n time` at each measured edge n and `OUT
    name value time` at every output change (times in ns, to the 1 ps precision)."""
    start, events, edges, t_end = delay_edges(recipe)
    evs = [(t, f"{p} = 1'b{v};") for t, p, v in events]
    evs += [(t, f'$display("EDGE {n} %.3f", $realtime);') for n, (_, t, _, _) in enumerate(edges)]
    evs.append((t_end, '$display("END %.3f", $realtime);'))
    watch = [f'  always @({o}) $display("OUT {o} %b %.3f", {o}, $realtime);'
             for o in recipe.outputs]
    return _bench(recipe, power_pins, start, evs, watch)


def measure_delays(verilog, recipe, power_pins: bool = False,
                   run_name: str | None = None) -> tuple:
    """({arc index: {"cell_rise": ns, "cell_fall": ns}}, [misses of the edges]) of the model
    under delay_testbench (module doc)."""
    _, _, edges, _ = delay_edges(recipe)
    out = _run(verilog, delay_testbench(recipe, power_pins),
               run_name or f"vdelay_{recipe.cell}", power_pins)
    seen_edges = [(int(n), float(t)) for n, t in re.findall(r"^EDGE (\d+) (\S+)$", out, re.M)]
    changes = [(o, v, float(t)) for o, v, t in re.findall(r"^OUT (\S+) (\S+) (\S+)$", out, re.M)]
    if [n for n, _ in seen_edges] != list(range(len(edges))):
        raise ModelError(f"expected {len(edges)} input edges, got {len(seen_edges)}: {out!r}")
    delays, misses = {}, []
    for n, (k, _, name, want) in enumerate(edges):
        arc = recipe.arcs[k]
        t0 = seen_edges[n][1]
        t1 = seen_edges[n + 1][1] if n + 1 < len(edges) else t0 + STEP_NS
        seen = [(v, t) for o, v, t in changes if o == arc.pin and t0 <= t < t1]
        if [v for v, _ in seen] != [str(want)]:
            misses.append(f"{name}: output changes {seen}, want one to {want} ({arc.sense})")
            continue
        # the times are whole ps: round the float subtraction back to them
        delays.setdefault(k, {})[EDGE_TABLE[want]] = round(seen[0][1] - t0, 6)
    return delays, misses


def delay_misses(verilog, liberty, recipe, power_pins: bool = False,
                 run_name: str | None = None) -> list:
    """Misses of the model's simulated delays against the Liberty's middle table point."""
    delays, misses = measure_delays(verilog, recipe, power_pins, run_name)
    for k, arc in enumerate(recipe.arcs):
        for table, got in sorted(delays.get(k, {}).items()):
            want, slew, load = lc.middle_value(liberty, table, recipe, arc)
            if abs(got - want) * 1e3 > DELAY_TOL_PS + 1e-6:
                misses.append(f"{arc.related} -> {arc.pin} {table}: model {got * 1e3:.1f} ps, "
                              f"{Path(liberty).name} {want * 1e3:.2f} ps at slew {slew} ns, "
                              f"load {load} pF (limit {DELAY_TOL_PS} ps)")
    return misses


# ---------------------------------------------------------------- statements

_TOKEN = re.compile(r"`\w+|[A-Za-z_][A-Za-z0-9_$]*|\d+(\.\d+)?|[-+]?=>|\S")


def _tokens(text: str, where: str = "<text>") -> list:
    """(token, line) pairs, comments removed (flow.comments); a directive's line is one
    token. ModelError on a block comment that never ends."""
    try:
        text = comments.strip(text, where)
    except comments.CommentError as err:
        raise ModelError(str(err)) from None
    out = []
    for lineno, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if line.startswith("`"):
            out.append((" ".join(line.split()), lineno))
            continue
        out += [(m.group(0), lineno) for m in _TOKEN.finditer(line)]
    return out


def statement_misses(verilog, recipe) -> list:
    """Misses of the model file's statements against the recipe (module doc)."""
    toks = _tokens(Path(verilog).read_text(), str(verilog))
    pos, misses = 0, []

    def peek():
        return toks[pos][0] if pos < len(toks) else None

    def take(want=None, what=""):
        nonlocal pos
        tok, line = toks[pos] if pos < len(toks) else ("end of file", toks[-1][1] if toks else 0)
        pos += 1
        if want is not None and tok != want:
            misses.append(f"line {line}: {tok!r} where {want!r} ({what}) belongs")
        return tok

    def _skip_procedural():
        """An always/initial item: up to its last `;` or `end` at the top level (an `else`
        continues it)."""
        nonlocal pos
        pos += 1
        depth, done = 0, False
        while pos < len(toks):
            tok = toks[pos][0]
            if done and depth == 0 and tok != "else":
                return
            pos += 1
            if tok == "else":
                done = False
            elif tok == "begin":
                depth += 1
            elif tok == "end":
                depth -= 1
                done = depth == 0
            elif tok == ";" and depth == 0:
                done = True

    def until(stop):
        nonlocal pos
        got = []
        while pos < len(toks) and toks[pos][0] != stop:
            got.append(toks[pos][0])
            pos += 1
        take(stop)
        return got

    latch = recipe.kind == "latch"
    supplies = [(n, "inout") for n in recipe.supplies()]
    signals = [(p.name, p.direction) for p in recipe.pins if p.direction in ("input", "output")]
    directives = []
    module = ports = None
    assigns, paths, params, checks = [], [], [], []
    while pos < len(toks):
        tok, line = toks[pos]
        if tok.startswith("`"):
            pos += 1
            directives.append(tok)
            if tok not in (f"`timescale {TIMESCALE}", "`celldefine", "`endcelldefine"):
                misses.append(f"line {line}: directive {tok!r}")
            continue
        if tok != "module":
            misses.append(f"line {line}: unknown statement starting {tok!r}")
            until(";")
            continue
        take()
        module = take()
        take("(", "port list")
        ports = {"power": [], "signal": []}
        while peek() not in (None, ")"):
            tok, line = toks[pos]
            if tok == f"`ifdef {POWER_DEFINE}":
                take()
                while peek() not in (None, "`endif", ")"):
                    d, n = take(), take()
                    ports["power"].append((n, d))
                    if peek() == ",":
                        take()
                take("`endif", f"end of the {POWER_DEFINE} ports")
            elif tok in ("input", "output", "inout"):
                d, n = take(), take()
                ports["signal"].append((n, d))
                if peek() == ",":
                    take()
            else:
                misses.append(f"line {line}: {tok!r} in the port list")
                take()
        take(")", "end of the port list")
        take(";", "end of the module header")
        while peek() not in (None, "endmodule"):
            tok, line = toks[pos]
            if tok == "assign":
                take()
                body = until(";")
                target = body[0] if len(body) > 2 and body[1] == "=" else None
                # a latch model assigns internal nets too (its delayed data)
                if not (latch and target not in recipe.outputs and "=" in body):
                    assigns.append(target or f"line {line}")
            elif latch and tok == "parameter":
                take()
                body = " ".join(until(";"))
                m = re.fullmatch(r"real (\w+) = (- )?[\d.]+", body)
                if not m:
                    misses.append(f"line {line}: parameter {body!r}")
                else:
                    params.append(m.group(1))
            elif latch and tok in ("localparam", "reg", "wire", "real"):
                take()
                body = until(";")
                decl = body[1:] if body[:1] == ["real"] else body    # localparam real NAME
                names = [b for k, b in enumerate(decl) if k == 0 or decl[k - 1] == ","]
                known = LATCH_DECLS[tok] | ({f"{recipe.latch['data_in']}_late"}
                                            if tok == "wire" else set())
                if not set(names) <= known:
                    misses.append(f"line {line}: unknown module item {tok} {' '.join(body)!r} "
                                  f"(a latch model declares {tok} {sorted(known)})")
            elif latch and tok in ("always", "initial"):
                _skip_procedural()
            elif tok == "specify":
                take()
                while peek() not in (None, "endspecify"):
                    line = toks[pos][1]
                    body = " ".join(until(";"))
                    m = re.fullmatch(r"\( (\w+) ([-+]?=>) (\w+) \) = \( [\d.]+ , [\d.]+ \)", body)
                    e = latch and re.fullmatch(r"\( posedge (\w+) => \( (\w+) ([-+]) : (\w+) \) \) "
                                               r"= \( [\d.]+ , [\d.]+ \)", body)
                    c = latch and (re.fullmatch(r"\$ (setuphold) \( negedge (\w+) , (posedge|negedge) "
                                                r"(\w+) , (\w+) , (\w+) , notifier \)", body)
                                   or re.fullmatch(r"\$ (width) \( posedge (\w+) , (\w+) , 0 , "
                                                   r"notifier \)", body))
                    if m:
                        paths.append(m.groups())
                    elif e:
                        paths.append((e.group(1), "posedge", e.group(2)))
                        data = next((a for a in recipe.arcs if a.related == e.group(4)
                                     and a.pin == e.group(2)), None)
                        sense = {"+": "positive_unate", "-": "negative_unate"}[e.group(3)]
                        if e.group(4) != recipe.latch["data_in"] or data is None or \
                                data.sense != sense:
                            misses.append(f"line {line}: edge path {body!r}: the data arc "
                                          f"{recipe.latch['data_in']} -> {e.group(2)} is "
                                          f"{data.sense if data else 'missing'}")
                    elif c:
                        checks.append(c.groups())
                    else:
                        misses.append(f"line {line}: specify statement {body!r}")
                take("endspecify")
            else:
                misses.append(f"line {line}: unknown module item starting {tok!r}")
                until(";")
        take("endmodule")
    if module != recipe.cell:
        misses.append(f"module {module}, want {recipe.cell}")
    want_dirs = [f"`timescale {TIMESCALE}", "`celldefine", "`endcelldefine"]
    if directives != want_dirs:
        misses.append(f"directives {directives}, want {want_dirs}")
    if ports is not None:
        if ports["power"] != supplies:
            misses.append(f"ports under `ifdef {POWER_DEFINE} {ports['power']}, want {supplies}")
        if ports["signal"] != signals:
            misses.append(f"ports {ports['signal']}, want {signals}")
    if sorted(assigns) != sorted(recipe.outputs):
        misses.append(f"assign statements to {assigns}, want one to each of {recipe.outputs}")
    want_paths = sorted((a.related, a.pin, "posedge" if a.type == "rising_edge" else "level")
                        for a in recipe.arcs)
    got_paths = sorted((i, o, "posedge" if op == "posedge" else "level") for i, op, o in paths)
    if got_paths != want_paths:
        misses.append(f"specify paths {got_paths}, want {want_paths}")
    if latch:
        en, d = recipe.latch["enable"], recipe.latch["data_in"]
        want_checks = sorted([("setuphold", en, "posedge", d, "SETUP_RISE", "HOLD_RISE"),
                              ("setuphold", en, "negedge", d, "SETUP_FALL", "HOLD_FALL"),
                              ("width", en, "MPW")])
        if sorted(checks) != want_checks:
            misses.append(f"timing checks {sorted(checks)}, want {want_checks}")
        if sorted(params) != sorted(CHECK_PARAMS):
            misses.append(f"parameters {params}, want one each of {sorted(CHECK_PARAMS)}")
    for i, op, o in paths:
        arc = next((a for a in recipe.arcs if (a.related, a.pin) == (i, o)), None)
        if arc is not None and op in POLARITY and POLARITY[op] != arc.sense:
            misses.append(f"specify path ({i} {op} {o}): polarity of {POLARITY[op]}, the arc is "
                          f"{arc.sense}")
    return misses


# ---------------------------------------------------------------- CLI

def _main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True, help="a registry cell (cells/<cell>.recipe)")
    ap.add_argument("--verilog", help="default build/lib/verilog/<cell>.v")
    ap.add_argument("--liberty", help="default build/lib/lib/<cell>_typ.lib")
    ap.add_argument("--char", help="a latch: its typ .char, default build/char/<cell>_typ.char")
    ap.add_argument("--use-power-pins", action="store_true",
                    help=f"compile with -D{POWER_DEFINE}, supplies tied to 1 / 0")
    args = ap.parse_args(argv)
    verilog = args.verilog or VERILOG_DIR / f"{args.cell}.v"
    liberty = args.liberty or LIB_DIR / f"{args.cell}_typ.lib"
    try:
        recipe = cells.recipe(args.cell)
        if recipe.kind == "latch":
            char = args.char or REPO / "build" / "char" / f"{args.cell}_typ.char"
            misses = statement_misses(verilog, recipe)
            misses += latch_misses(verilog, recipe, char, liberty, args.use_power_pins)
            misses += delay_misses(verilog, liberty, recipe, power_pins=args.use_power_pins)
            for m in misses:
                print("  " + m)
            print(f"verilog_model: {'FAIL' if misses else 'PASS'}")
            return 1 if misses else 0
        misses = statement_misses(verilog, recipe)
        samples = simulate(verilog, recipe, power_pins=args.use_power_pins)
        misses += delay_misses(verilog, liberty, recipe, power_pins=args.use_power_pins)
    except (ModelError, cells.RecipeError, lc.LibertyError, fc.CheckError, fc.SimError,
            OSError) as err:
        print(f"verilog_model: FAIL {err}", file=sys.stderr)
        return 1
    states = pattern(recipe)
    for p in recipe.inputs:
        print(f"{p}:", " ".join(str(st[p]) for st in states))
    for o, seq in samples.items():
        print(f"{o}:", " ".join("x" if s is None else str(s) for s in seq))
    if samples != expected(recipe, states):
        misses.append("the sampled outputs differ from the recipe's function")
    for m in misses:
        print("  " + m)
    print(f"verilog_model: {'FAIL' if misses else 'PASS'}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(_main())
