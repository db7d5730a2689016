"""DELIBERATE TEST BUG: a script that damages a copy of a SPICE netlist, never the product.

Breaks: two ports trade places. Two forms, each on a copy of one subcircuit:
- `devices`: every device terminal on the one port is moved to the other and back, the
  .SUBCKT line kept: the devices see D as the clock and CLK as the data (the form of the
  kit inverter's pins-swapped LVS case). LVS, which pairs pins by name, must fail; so must a
  simulation that drives the ports in the .SUBCKT line's order.
- `order`: only the .SUBCKT line's two names are exchanged, every device kept. The netlist is
  the same circuit under the same names: LVS, pairing pins by name, cannot see it; a
  simulation that connects the ports by position must.
"""
import re
from pathlib import Path


def swap_ports(text: str, subckt: str, port_a: str, port_b: str, form: str) -> str:
    """The netlist text with port_a and port_b exchanged in `subckt` (form `devices` or
    `order`, above). ValueError when the subcircuit or either port is not found."""
    if form not in ("devices", "order"):
        raise ValueError(f"form {form!r} is not devices or order")
    lines = text.splitlines(keepends=True)
    head = next((k for k, l in enumerate(lines)
                 if re.match(rf"\.subckt\s+{re.escape(subckt)}\s", l, re.I)), None)
    if head is None:
        raise ValueError(f"no .SUBCKT {subckt}")
    ports = lines[head].split()[2:]
    if port_a not in ports or port_b not in ports:
        raise ValueError(f"{port_a} or {port_b} not a port of {subckt}: {ports}")
    swap = {port_a: port_b, port_b: port_a}
    if form == "order":
        words = lines[head].split()
        lines[head] = " ".join(swap.get(w, w) for w in words) + "\n"
        return "".join(lines)
    k = head + 1
    while k < len(lines) and not re.match(r"\.ends", lines[k], re.I):
        if lines[k].strip() and not lines[k].lstrip().startswith("*"):
            words = lines[k].split()
            # The element name and its model/parameters stay; the nodes (up to the model) swap.
            cut = next((i for i, w in enumerate(words[1:], 1)
                        if "=" in w or re.match(r"sg13_|nokit_", w)), len(words))
            lines[k] = " ".join([words[0]] + [swap.get(w, w) for w in words[1:cut]] + words[cut:]) + "\n"
        k += 1
    return "".join(lines)


def apply(netlist, subckt: str, port_a: str, port_b: str, form: str, dest) -> Path:
    """Write the damaged copy of `netlist` to dest; returns dest."""
    dest = Path(dest)
    dest.write_text(swap_ports(Path(netlist).read_text(), subckt, port_a, port_b, form))
    return dest
