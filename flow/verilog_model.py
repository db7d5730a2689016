"""Simulate a cell's Verilog model with Icarus under func_check's input pattern.

    python -m flow.verilog_model --cell ls_up_x1 [--verilog build/lib/verilog/ls_up_x1.v]

The testbench (from the recipe) drives every input with flow.func_check.pattern(recipe), one
state every BIT_NS; each input change is placed at the 50 % point of func_check's input ramp
(bit start + EDGE_NS/2). Every output is sampled at func_check's instants (end of each bit
- 0.05 ns), so the sequences compare one to one with the ngspice samples of run_pattern.
Ports are connected by name and the power pins left out (the model declares them only
under USE_POWER_PINS). The model's specify delays are honoured (-gspecify), so a model whose
delay exceeded a bit would show up as a wrong sample. Samples are 0, 1, or None for x/z.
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
from flow.func_check import BIT_NS, EDGE_NS, pattern, sample_times_ns  # noqa: E402
from flow.kit import REPO, fresh_run_dir  # noqa: E402

VERILOG_DIR = REPO / "build" / "lib" / "verilog"


class ModelError(RuntimeError):
    pass


def testbench(recipe, states=None, bit_ns: float = BIT_NS) -> str:
    """A Verilog testbench: inputs follow the states, each output printed at each instant."""
    states = states or pattern(recipe)
    conns = ", ".join(f".{p}({p})" for p in recipe.inputs + recipe.outputs)
    lines = ["`timescale 1ns/1ps", "module tb;",
             *(f"  reg {p};" for p in recipe.inputs), *(f"  wire {p};" for p in recipe.outputs),
             f"  {recipe.cell} dut ({conns});",
             "  initial begin",
             *(f"    {p} = 1'b{states[0][p]};" for p in recipe.inputs)]
    events = []
    for k, st in enumerate(states[1:], start=1):
        for p in recipe.inputs:
            if st[p] != states[k - 1][p]:
                events.append((k * bit_ns + EDGE_NS / 2, f"{p} = 1'b{st[p]};"))
    for k, t in enumerate(sample_times_ns(len(states), bit_ns)):
        for o in recipe.outputs:
            events.append((t, f'$display("SAMPLE {o} {k} %b", {o});'))
    t_now = 0.0
    for t, stmt in sorted(events, key=lambda e: e[0]):
        lines.append(f"    #{t - t_now:.3f} {stmt}")
        t_now = t
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def simulate(verilog, recipe, states=None, bit_ns: float = BIT_NS,
             run_name: str | None = None) -> dict:
    """Compile model + testbench with iverilog, run vvp; {output: [sample per bit]}."""
    states = states or pattern(recipe)
    verilog = Path(verilog).resolve()
    if not verilog.is_file():
        raise ModelError(f"no Verilog model at {verilog} (run `make views` first)")
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("iverilog/vvp not on PATH")
    run_dir = fresh_run_dir(run_name or f"vmodel_{recipe.cell}")
    tb = run_dir / "tb.v"
    tb.write_text(testbench(recipe, states, bit_ns))
    comp = subprocess.run(["iverilog", "-g2005", "-gspecify", "-o", "sim.vvp", str(verilog),
                           tb.name], cwd=run_dir, capture_output=True, text=True, timeout=120)
    (run_dir / "iverilog.out").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise ModelError(f"iverilog failed (rc {comp.returncode}): {comp.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", "sim.vvp"], cwd=run_dir, capture_output=True,
                         text=True, timeout=120)
    (run_dir / "vvp.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ModelError(f"vvp failed (rc {run.returncode}): {run.stderr.strip()}")
    found = {(o, int(k)): v for o, k, v in re.findall(r"^SAMPLE (\S+) (\d+) (\S+)$",
                                                      run.stdout, re.M)}
    want = [(o, k) for o in recipe.outputs for k in range(len(states))]
    if sorted(found) != sorted(want):
        raise ModelError(f"expected {len(want)} samples, got {len(found)}: {run.stdout!r}")
    return {o: [int(found[(o, k)]) if found[(o, k)] in ("0", "1") else None
                for k in range(len(states))] for o in recipe.outputs}


def expected(recipe, states=None) -> dict:
    """{output: [recipe.value per bit]}: what a correct model samples."""
    states = states or pattern(recipe)
    return {o: [recipe.value(o, st) for st in states] for o in recipe.outputs}


def _main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True, help="a registry cell (cells/<cell>.recipe)")
    ap.add_argument("--verilog", help="default build/lib/verilog/<cell>.v")
    args = ap.parse_args(argv)
    try:
        recipe = cells.recipe(args.cell)
        samples = simulate(args.verilog or VERILOG_DIR / f"{args.cell}.v", recipe)
    except (ModelError, cells.RecipeError) as err:
        print(f"verilog_model: FAIL {err}", file=sys.stderr)
        return 1
    states = pattern(recipe)
    for p in recipe.inputs:
        print(f"{p}:", " ".join(str(st[p]) for st in states))
    for o, seq in samples.items():
        print(f"{o}:", " ".join("x" if s is None else str(s) for s in seq))
    bad = samples != expected(recipe, states)
    print(f"verilog_model: {'FAIL (differs from the recipe)' if bad else 'PASS'}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(_main())
