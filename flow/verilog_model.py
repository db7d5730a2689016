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
from flow import cells  # noqa: E402
from flow import liberty_check as lc  # noqa: E402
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


def _bench(recipe, power_pins: bool, start: dict, events: list, extra=()) -> str:
    """A testbench: inputs as regs, outputs as wires, the model by name; one initial block
    sets the inputs to `start` {pin: 0/1} at time 0, then runs `events` [(time ns,
    statement)] in time order; `extra` lines after it."""
    decl, conns = _ports(recipe, power_pins)
    lines = [f"`timescale {TIMESCALE}", "module tb;",
             *(f"  reg {p};" for p in recipe.inputs), *(f"  wire {p};" for p in recipe.outputs),
             *decl, f"  {recipe.cell} dut ({conns});", "  initial begin",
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


# ---------------------------------------------------------------- delays

def delay_testbench(recipe, power_pins: bool = False) -> str:
    """Per arc k: side inputs at the arc's `when`, the related input 0, 1, 0 for STEP_NS
    each; prints `EDGE k value time` at each related-input edge and `OUT name value time`
    at every output change (times in ns, to the 1 ps precision)."""
    events, t = [], 0.0
    start = None
    for k, arc in enumerate(recipe.arcs):
        state = {p: 0 if p == arc.related else dict(arc.when).get(p, 0) for p in recipe.inputs}
        if start is None:
            start = state
        else:
            events += [(t, f"{p} = 1'b{v};") for p, v in state.items()]
        for value in (1, 0):
            t += STEP_NS
            events.append((t, f"{arc.related} = 1'b{value};"))
            events.append((t, f'$display("EDGE {k} {value} %.3f", $realtime);'))
        t += STEP_NS
    events.append((t, '$display("END %.3f", $realtime);'))
    watch = [f'  always @({o}) $display("OUT {o} %b %.3f", {o}, $realtime);'
             for o in recipe.outputs]
    return _bench(recipe, power_pins, start, events, watch)


def measure_delays(verilog, recipe, power_pins: bool = False,
                   run_name: str | None = None) -> tuple:
    """({arc index: {"cell_rise": ns, "cell_fall": ns}}, [misses of the edges]) of the model
    under delay_testbench (module doc)."""
    out = _run(verilog, delay_testbench(recipe, power_pins),
               run_name or f"vdelay_{recipe.cell}", power_pins)
    edges = [(int(k), int(v), float(t)) for k, v, t in
             re.findall(r"^EDGE (\d+) (\d) (\S+)$", out, re.M)]
    changes = [(o, v, float(t)) for o, v, t in re.findall(r"^OUT (\S+) (\S+) (\S+)$", out, re.M)]
    if len(edges) != 2 * len(recipe.arcs):
        raise ModelError(f"expected {2 * len(recipe.arcs)} input edges, got {len(edges)}: {out!r}")
    delays, misses = {}, []
    for n, (k, value, t0) in enumerate(edges):
        arc = recipe.arcs[k]
        t1 = edges[n + 1][2] if n + 1 < len(edges) else t0 + STEP_NS
        seen = [(v, t) for o, v, t in changes if o == arc.pin and t0 <= t < t1]
        name = f"{arc.related} {'rise' if value else 'fall'} -> {arc.pin}"
        want = value if arc.sense == "positive_unate" else 1 - value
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


def _tokens(text: str) -> list:
    """(token, line) pairs, comments removed; a directive's line is one token."""
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    out = []
    for lineno, line in enumerate(text.splitlines(), start=1):
        line = line.split("//", 1)[0].strip()
        if line.startswith("`"):
            out.append((" ".join(line.split()), lineno))
            continue
        out += [(m.group(0), lineno) for m in _TOKEN.finditer(line)]
    return out


def statement_misses(verilog, recipe) -> list:
    """Misses of the model file's statements against the recipe (module doc)."""
    toks = _tokens(Path(verilog).read_text())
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

    def until(stop):
        nonlocal pos
        got = []
        while pos < len(toks) and toks[pos][0] != stop:
            got.append(toks[pos][0])
            pos += 1
        take(stop)
        return got

    supplies = [(n, "inout") for n in recipe.supplies()]
    signals = [(p.name, p.direction) for p in recipe.pins if p.direction in ("input", "output")]
    directives = []
    module = ports = None
    assigns, paths = [], []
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
                assigns.append(body[0] if len(body) > 2 and body[1] == "=" else f"line {line}")
            elif tok == "specify":
                take()
                while peek() not in (None, "endspecify"):
                    line = toks[pos][1]
                    body = until(";")
                    m = re.fullmatch(r"\( (\w+) ([-+]?=>) (\w+) \) = \( [\d.]+ , [\d.]+ \)",
                                     " ".join(body))
                    if not m:
                        misses.append(f"line {line}: specify statement {' '.join(body)!r}")
                    else:
                        paths.append(m.groups())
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
    want_paths = sorted((a.related, a.pin) for a in recipe.arcs)
    if sorted((i, o) for i, _, o in paths) != want_paths:
        misses.append(f"specify paths {[(i, o) for i, _, o in paths]}, want {want_paths}")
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
    ap.add_argument("--use-power-pins", action="store_true",
                    help=f"compile with -D{POWER_DEFINE}, supplies tied to 1 / 0")
    args = ap.parse_args(argv)
    verilog = args.verilog or VERILOG_DIR / f"{args.cell}.v"
    liberty = args.liberty or LIB_DIR / f"{args.cell}_typ.lib"
    try:
        recipe = cells.recipe(args.cell)
        misses = statement_misses(verilog, recipe)
        samples = simulate(verilog, recipe, power_pins=args.use_power_pins)
        misses += delay_misses(verilog, liberty, recipe, power_pins=args.use_power_pins)
    except (ModelError, cells.RecipeError, lc.LibertyError, OSError) as err:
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
