"""DELIBERATE TEST BUG: a script that damages a copy of a SPICE netlist, never the product.

Breaks: one device's W or L moves by a small step in a copy of one subcircuit: the first MOS
device line of the subcircuit (the device is the file's, chosen by position, not by name, so
the same fault lands on every cell), its `w` or `l` value times (1 + `rel`), written in um
with ten decimals. The layout is not touched: the copy describes a device of another size than
the one drawn, which LVS must fail once the step is past the LVS setup's tolerance (the kit
deck compares W and L with KLayout's default relative 1e-6: SG13G2 kit notes for
boundary-slice, section LVS); a step within it must still match (the twin).
"""
import re
from pathlib import Path

from flow.spice.netlist import si_value


def size_step(text: str, subckt: str, param: str, rel: float) -> tuple:
    """(new text, device name, old um, new um): `param` ("w" or "l") of the first M line of
    `subckt` times (1 + rel). ValueError when the subcircuit, a device or the parameter is
    missing."""
    if param not in ("w", "l"):
        raise ValueError(f"param {param!r} is not w or l")
    lines = text.splitlines(keepends=True)
    head = next((k for k, l in enumerate(lines)
                 if re.match(rf"\.subckt\s+{re.escape(subckt)}\s", l, re.I)), None)
    if head is None:
        raise ValueError(f"no .SUBCKT {subckt}")
    k = head + 1
    while k < len(lines) and not re.match(r"\.ends", lines[k], re.I):
        if re.match(r"m", lines[k].lstrip(), re.I):
            words = lines[k].split()
            for i, w in enumerate(words):
                key, _, value = w.partition("=")
                if key.lower() == param and value:
                    old = si_value(value) * 1e6
                    new = old * (1 + rel)
                    words[i] = f"{key}={new:.10f}u"
                    lines[k] = " ".join(words) + "\n"
                    return "".join(lines), words[0], old, new
            raise ValueError(f"{words[0]} has no {param}=")
        k += 1
    raise ValueError(f"no M device in .SUBCKT {subckt}")


def apply(netlist, subckt: str, param: str, rel: float, dest) -> tuple:
    """Write the damaged copy of `netlist` to dest; returns (device, old um, new um)."""
    text, device, old, new = size_step(Path(netlist).read_text(), subckt, param, rel)
    Path(dest).write_text(text)
    return device, old, new
