"""Functional check of a cell's netlist against its recipe: input patterns, outputs sampled per bit.

    python -m flow.func_check --netlist build/ext/ls_up_x1.spice --cell ls_up_x1 \
        [--corners typ ss_nom slow] [--bit-ns 4]

The inputs walk pattern(recipe): a single-input cell gets PATTERN, which holds 1,1 and 0,0
so a keeper must hold a state across a bit; a multi-input cell walks every input state in
Gray-code order (one input changes per bit), twice, so every state is entered from a
neighbour and every input switches both ways. Each output is sampled at the end of each bit
and compared with recipe.value(); a sample counts only at full swing of the output's domain:
high >= 95 %, low <= 5 % (flow.spice.run.FULL_SWING_HIGH / _LOW). Prints one table per corner; exit 1 on any mismatch.
"""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flow import cells  # noqa: E402
from flow.characterize import CORNERS, WORKERS  # noqa: E402
from flow.kit import fresh_run_dir  # noqa: E402
from flow.spice.netlist import prepare_netlist  # noqa: E402
from flow.spice.run import (Corner, SimError, assignment, bench_head, dut_line,  # noqa: E402
                            full_swing_high, full_swing_low, input_volts, measures, num,
                            run_deck)

PATTERN = (0, 1, 1, 0, 1, 0, 0, 1)
BIT_NS = 4.0
EDGE_NS = 0.1          # input 0-100 % ramp
SAMPLE_BEFORE_NS = 0.05
LOAD_PF = 0.02
FUNC_CORNERS = {
    "typ": CORNERS["typ"],
    # mos_ss devices at nominal 1.2/3.3 V, as the brief asks; "slow" adds low supply + 125 C.
    "ss_nom": Corner("ss_nom", "mos_ss", 1.2, 3.3, 25.0),
    "slow": CORNERS["slow"],
}


class Sample(NamedTuple):
    bit: int
    state: dict        # input values during the bit
    pin: str           # output sampled
    expect: int        # recipe.value(pin, state)
    volts: float
    level: object      # 1 / 0 at full swing, None in between
    ok: bool


def pattern(recipe) -> list:
    """Input states, one a bit (see module doc)."""
    if len(recipe.inputs) == 1:
        return [{recipe.inputs[0]: b} for b in PATTERN]
    n = len(recipe.inputs)
    gray = [i ^ (i >> 1) for i in range(1 << n)]
    return [{p: (g >> k) & 1 for k, p in enumerate(recipe.inputs)} for g in gray * 2]


def sample_times_ns(n_bits: int, bit_ns: float = BIT_NS) -> list:
    """The sampling instant of each bit: just before the next bit starts."""
    return [(k + 1) * bit_ns - SAMPLE_BEFORE_NS for k in range(n_bits)]


def input_pwl(recipe, corner: Corner, pin: str, states: list, bit_ns: float) -> str:
    """PWL of one input: its value per bit, each change a linear EDGE_NS ramp at bit start."""
    level = states[0][pin]
    pts = ["0", num(input_volts(recipe, corner, pin, level))]
    for k, st in enumerate(states[1:], start=1):
        if st[pin] != level:
            t = k * bit_ns
            pts += [f"{num(t)}n", num(input_volts(recipe, corner, pin, level)),
                    f"{num(t + EDGE_NS)}n", num(input_volts(recipe, corner, pin, st[pin]))]
            level = st[pin]
    return f"v{pin.lower()} {recipe.nodes()[pin]} 0 PWL({' '.join(pts)})\n"


def level(volts: float, vout: float):
    return 1 if full_swing_high(volts, vout) else 0 if full_swing_low(volts, vout) else None


def run_pattern(dut: Path, recipe, corner: Corner, run_dir: Path, states=None,
                bit_ns: float = BIT_NS, roles=()) -> list:
    """[Sample] per bit and output (bit order, then recipe output order) for one corner;
    dut is an ngspice copy of the netlist (flow.spice.netlist.prepare_netlist)."""
    states = states or pattern(recipe)
    nodes = recipe.nodes()
    t_end = len(states) * bit_ns
    deck = [bench_head(f"func {recipe.cell} {corner.name}", dut, recipe, corner)]
    deck += [input_pwl(recipe, corner, p, states, bit_ns) for p in recipe.inputs]
    deck.append(dut_line(dut, recipe, roles))
    deck += [f"CL{o.lower()} {nodes[o]} 0 {num(LOAD_PF)}p\n" for o in recipe.outputs]
    deck.append(f".tran 2p {num(t_end)}n 0 5p\n")
    names = {}
    for k, t in enumerate(sample_times_ns(len(states), bit_ns)):
        for o in recipe.outputs:
            names[(k, o)] = f"v{o.lower()}_{k}"
            deck.append(f".meas tran {names[(k, o)]} FIND v({nodes[o]}) AT={num(t)}n\n")
    deck.append(".end\n")
    m = measures(run_deck(run_dir, "".join(deck)), names.values(), run_dir)
    rows = []
    for (k, o), name in names.items():
        expect = recipe.value(o, states[k])
        lev = level(m[name], corner.volts(recipe.pin(o).domain))
        rows.append(Sample(k, states[k], o, expect, m[name], lev, lev == expect))
    return rows


def sequences(rows) -> dict:
    """{output: [level per bit]} of run_pattern's rows."""
    out = {}
    for r in rows:
        out.setdefault(r.pin, []).append(r.level)
    return out


def func_check(netlist, recipe, corners=("typ", "ss_nom", "slow"), run_name: str | None = None,
               bit_ns: float = BIT_NS, roles=()) -> dict:
    """{corner: [Sample]}; runs the corners WORKERS at a time, each in its own folder."""
    run_dir = fresh_run_dir(run_name or f"func_{recipe.cell}")
    dut = prepare_netlist(netlist, run_dir / "dut.sp")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {c: pool.submit(run_pattern, dut, recipe, FUNC_CORNERS[c], run_dir / c,
                                  None, bit_ns, roles) for c in corners}
        return {c: f.result() for c, f in futures.items()}


def format_table(recipe, results: dict) -> str:
    lines = []
    for name, rows in results.items():
        c = FUNC_CORNERS[name]
        lines.append(f"corner {name} ({c.process}, VDD {c.vdd} V, VDDH {c.vddh} V, {c.temp} C)")
        lines.append("  bit  inputs      out  expect  V       ok")
        for r in rows:
            lines.append(f"  {r.bit:3d}  {assignment(recipe, r.state):10s}  {r.pin:3s}  "
                         f"{r.expect:6d}  {r.volts:6.3f}  {'ok' if r.ok else 'MISMATCH'}")
    return "\n".join(lines)


def _main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--cell", required=True, help="a registry cell (cells/<cell>.recipe)")
    ap.add_argument("--corners", nargs="+", default=["typ", "ss_nom", "slow"],
                    choices=sorted(FUNC_CORNERS))
    ap.add_argument("--bit-ns", type=float, default=BIT_NS)
    args = ap.parse_args(argv)
    try:
        recipe = cells.recipe(args.cell)
        results = func_check(args.netlist, recipe, args.corners, bit_ns=args.bit_ns)
    except (SimError, cells.RecipeError) as err:
        print(f"func_check: FAIL {err}", file=sys.stderr)
        return 1
    print(format_table(recipe, results))
    bad = sum(not r.ok for rows in results.values() for r in rows)
    print(f"func_check: {'PASS' if bad == 0 else f'FAIL ({bad} mismatches)'}")
    return 0 if bad == 0 else 1


if __name__ == "__main__":
    sys.exit(_main())
