"""Magic extraction (devices + parasitic C) of one GDS cell into an ngspice-ready subckt.

    python -m flow.extract --gds build/lib/gds/ls_up_x1.gds --cell ls_up_x1 \
        --ports A X VDD VDDH VSS [--pin-map A=i ...] [--expect-devices 11] [--run NAME]

The subckt keeps the port order given, so testbenches can instance it positionally.
Device lines are X-calls to the kit subcircuits (sg13_lv_nmos, sg13_hv_pmos, ...).
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flow.kit import fresh_run_dir, kit_env, kit_root  # noqa: E402
from flow.spice.netlist import si_value  # noqa: E402

KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
TCL_DIR = Path(__file__).resolve().parent / "magic"


class ExtractError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    params: dict = field(default_factory=dict)


@dataclass
class Extracted:
    cell: str
    ports: list
    spice: Path          # the ngspice-ready subckt file
    run_dir: Path
    devices: list
    caps_fF: dict        # (net_a, net_b) -> fF
    seconds: float

    def model_counts(self) -> dict:
        counts: dict = {}
        for dev in self.devices:
            counts[dev.model] = counts.get(dev.model, 0) + 1
        return counts

    @property
    def total_cap_fF(self) -> float:
        return sum(self.caps_fF.values())


def _clip_cell(gds: Path, cell: str, out: Path) -> None:
    """Write only `cell` and its children: Magic then reads a small file (the kit's io
    library takes ~35 s to read whole, its LevelUp alone well under a second)."""
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ExtractError(f"cell {cell} not in {gds}")
    keep = {top.cell_index()} | set(top.called_cells())
    for ci in [c.cell_index() for c in layout.each_cell()]:
        if ci not in keep:
            layout.delete_cell(ci)
    layout.write(str(out))


def _parse_value(text: str) -> float:
    try:
        return si_value(text)
    except ValueError as err:
        raise ExtractError(str(err)) from None


def parse_magic_spice(text: str):
    """Devices and coupling caps from Magic's flat ext2spice output."""
    devices, caps = [], {}
    for line in text.splitlines():
        toks = line.split()
        if not toks or line.startswith("*"):
            continue
        head = toks[0][0].upper()
        if head == "X":
            if len(toks) < 6:
                raise ExtractError(f"short device line: {line}")
            params = dict(t.split("=", 1) for t in toks[6:] if "=" in t)
            devices.append(Device(toks[0], toks[5], toks[1], toks[2], toks[3], toks[4], params))
        elif head == "C":
            key = tuple(sorted(toks[1:3]))
            caps[key] = caps.get(key, 0.0) + _parse_value(toks[3]) * 1e15
        elif head in "RM":
            raise ExtractError(f"unexpected element (R/M) in C-only extraction: {line}")
    return devices, caps


def _rename_nets(line: str, rename: dict) -> str:
    toks = line.split()
    if not toks or line.startswith("*"):
        return line
    head = toks[0][0].upper()
    n_nets = 4 if head == "X" else 2 if head == "C" else 0
    for i in range(1, 1 + n_nets):
        toks[i] = rename.get(toks[i], toks[i])
    return " ".join(toks)


def schematic_model_counts(cdl, cell: str) -> dict:
    """Devices per model that Magic should extract from `cell` of a CDL: Magic reports
    one device per finger, so each M line counts ng * m."""
    counts, inside = {}, False
    for line in Path(cdl).read_text().splitlines():
        toks = line.split("$", 1)[0].split()
        if not toks:
            continue
        key = toks[0].upper()
        if key == ".SUBCKT":
            inside = len(toks) > 1 and toks[1] == cell
        elif key == ".ENDS":
            inside = False
        elif inside and key[0] == "M" and len(toks) > 5:
            params = dict(t.lower().split("=", 1) for t in toks[6:] if "=" in t)
            n = int(float(params.get("ng", 1))) * int(float(params.get("m", 1)))
            counts[toks[5]] = counts.get(toks[5], 0) + n
    if not counts:
        raise ExtractError(f"no M devices of {cell} in {cdl}")
    return counts


def extract(gds, cell: str, ports: list, pin_map: dict | None = None,
            expect_devices: int | None = None, run_name: str | None = None,
            require_tied_bulk: bool = True, schematic=None) -> Extracted:
    """Extract `cell` from `gds` with Magic (flattened; devices + C, cthresh 0).

    ports: subckt port order (canonical names, e.g. A X VDD VDDH VSS).
    pin_map: canonical -> layout label, for cells whose labels differ (i -> A).
    schematic: CDL of the cell; the extracted devices per model must equal its
    fingers per model (and expect_devices defaults to their sum).
    Raises ExtractError when a port label is missing, a device is not a kit MOS,
    the device count differs from expect_devices, a bulk is not tied to a port,
    or no parasitic cap came out.
    """
    root = kit_root()
    gds = Path(gds).resolve()
    pin_map = dict(pin_map or {})
    run_dir = fresh_run_dir(run_name or f"extract_{cell}")
    t0 = time.monotonic()
    small = run_dir / f"{cell}.gds"
    _clip_cell(gds, cell, small)

    flat = f"{cell}_flat"
    tcl = (TCL_DIR / "extract_c.tcl").read_text()
    tcl = tcl.replace("@GDS@", str(small)).replace("@CELL@", cell).replace("@FLAT@", flat)
    (run_dir / "extract.tcl").write_text(tcl)
    rcfile = root / "libs.tech/magic/ihp-sg13g2.magicrc"
    proc = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile)],
        input=tcl, text=True, capture_output=True, cwd=run_dir, env=kit_env(), timeout=600)
    (run_dir / "magic.out").write_text(proc.stdout + proc.stderr)
    raw = run_dir / f"{flat}.spice"
    if proc.returncode != 0 or not raw.is_file():
        raise ExtractError(f"magic failed (rc {proc.returncode}); see {run_dir}/magic.out")

    text = raw.read_text()
    devices, caps = parse_magic_spice(text)
    layout_nets = {n for d in devices for n in (d.d, d.g, d.s, d.b)} | {n for k in caps for n in k}
    rename = {pin_map.get(p, p): p for p in ports}
    missing = [p for p in ports if pin_map.get(p, p) not in layout_nets]
    if missing:
        raise ExtractError(f"{cell}: port label(s) {missing} not found among extracted nets")
    for dev in devices:
        if dev.model not in KIT_MOS:
            raise ExtractError(f"{cell}: unexpected device model {dev.model} ({dev.name})")
        for attr in ("d", "g", "s", "b"):
            setattr(dev, attr, rename.get(getattr(dev, attr), getattr(dev, attr)))
        if require_tied_bulk and dev.b not in ports:
            raise ExtractError(f"{cell}: bulk of {dev.name} ({dev.model}) is net {dev.b}, "
                               "not a port: missing tap or well label")
    caps = {tuple(sorted(rename.get(n, n) for n in k)): v for k, v in caps.items()}
    got = {}
    for dev in devices:
        got[dev.model] = got.get(dev.model, 0) + 1
    if schematic is not None:
        want = schematic_model_counts(schematic, cell)
        if got != want:
            raise ExtractError(f"{cell}: extracted devices per model {got} != schematic "
                               f"fingers {want} (hv/lv mix-up or missing device)")
        expect_devices = sum(want.values()) if expect_devices is None else expect_devices
    if expect_devices is not None and len(devices) != expect_devices:
        raise ExtractError(f"{cell}: {len(devices)} devices extracted, expected {expect_devices}")
    if not caps or sum(caps.values()) <= 0.0:
        raise ExtractError(f"{cell}: no parasitic capacitance extracted")

    # Magic's trailing "**FLOATING" note is not SPICE: ngspice reads it as a parameter.
    body = [_rename_nets(l.split("**", 1)[0].rstrip(), rename) for l in text.splitlines()
            if l.strip() and not l.startswith("*")]
    out = run_dir / f"{cell}.spice"
    out.write_text(f"* {cell} extracted by Magic (devices + C, cthresh 0) from {gds.name}\n"
                   f".subckt {cell} {' '.join(ports)}\n" + "\n".join(body) + "\n.ends\n")
    return Extracted(cell, list(ports), out, run_dir, devices, caps, time.monotonic() - t0)


def _main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--ports", nargs="+", default=["A", "X", "VDD", "VDDH", "VSS"])
    ap.add_argument("--pin-map", nargs="*", default=[], help="PORT=layout_label")
    ap.add_argument("--expect-devices", type=int)
    ap.add_argument("--schematic", help="CDL: devices per model must match its fingers")
    ap.add_argument("--run")
    args = ap.parse_args(argv)
    pin_map = dict(kv.split("=", 1) for kv in args.pin_map)
    try:
        ex = extract(args.gds, args.cell, args.ports, pin_map, args.expect_devices, args.run,
                     schematic=args.schematic)
    except ExtractError as err:
        print(f"extract: FAIL {err}", file=sys.stderr)
        return 1
    counts = " ".join(f"{m}={n}" for m, n in sorted(ex.model_counts().items()))
    print(f"extract: {ex.cell} devices={len(ex.devices)} ({counts}) caps={len(ex.caps_fF)} "
          f"total_C={ex.total_cap_fF:.3f} fF time={ex.seconds:.2f}s -> {ex.spice}")
    return 0


if __name__ == "__main__":
    sys.exit(_main())
