"""DELIBERATE TEST BUG: a script that damages a copy of a SPICE netlist, never the product.

Breaks: the static-current check's margin. A resistor (RTWIN) from the supply of the recipe's
first output to VSS is added inside the cell's subcircuit, sized from a run_static result of
the same netlist so that its tightest state draws exactly `ratio` times its off-device leakage
(every other state less): the check's twins just past its limit (must fail) and just inside
(must pass).
"""
from pathlib import Path

from flow.kit import fresh_run_dir
from flow.static_current import RATIO_LIMIT, corner_of, run_static

# The twins: the tightest state 5 % past / inside the check's limit.
TWIN_RATIOS = (RATIO_LIMIT * 1.05, RATIO_LIMIT * 0.95)


def shunt_for_ratio(result: dict, recipe, ratio: float) -> tuple:
    """(ohms, supply pin): the resistor that puts the tightest state of a measured run_static
    result at exactly `ratio` times its off-device leakage. It draws V/R more from that supply;
    with x = V/R a state's static current is sum_other|I| + |I_sup - x| (a delivering source
    reads negative), so x = ratio * off - sum_other|I| + I_sup. ValueError when a state is
    already past it."""
    domain = recipe.pin(recipe.outputs[0]).domain
    src = f"v{domain.lower()}"
    volts = corner_of(result["corner"]).volts(domain)
    xs = []
    for s in result["states"]:
        i_sup = s["i_supply_a"][src]
        others = sum(abs(i) for k, i in s["i_supply_a"].items() if k != src)
        xs.append(ratio * s["off_leakage_sum_a"] - others + i_sup)
    x = min(xs)
    if x <= 0:
        raise ValueError(f"{recipe.cell}: a state is already at or past {ratio}x its off leakage")
    return volts / x, domain


def with_lines(path, subckt: str, lines: list, dest) -> Path:
    """A copy of the netlist file at dest with `lines` added to subckt `subckt` (before its
    .ends). ValueError without that subckt."""
    text = Path(path).read_text().splitlines()
    inside = False
    for k, line in enumerate(text):
        toks = line.split()
        key = toks[0].lower() if toks else ""
        if key == ".subckt" and len(toks) > 1 and toks[1].lower() == subckt.lower():
            inside = True
        elif inside and key == ".ends":
            dest = Path(dest)
            dest.write_text("\n".join(text[:k] + list(lines) + text[k:]) + "\n")
            return dest
    raise ValueError(f"subckt {subckt} (with its .ends) not found in {path}")


def apply(netlist, recipe, measured: dict, ratio: float, tag: str) -> tuple:
    """(ohms, run_static result) of a copy of `netlist` (the one `measured` came from, subckt
    recipe.cell) with the resistor added, written to the run folder `tag`."""
    ohms, supply = shunt_for_ratio(measured, recipe, ratio)
    vss = next(p for p in recipe.supplies() if recipe.pin(p).direction == "ground")
    shunted = with_lines(netlist, recipe.cell, [f"RTWIN {supply} {vss} {ohms:.9g}"],
                         fresh_run_dir(tag) / f"{recipe.cell}_shunt.sp")
    return ohms, run_static(shunted, recipe, [], measured["corner"], tag=tag)
