"""Does a cell's LEF macro describe its GDS? Size, pins, pin shapes, class, directions.

    python -m flow.lef_check CELL.lef CELL.gds [--cell NAME] [--cdl CELL.cdl]
(NAME: a registry cell, cells/<NAME>.recipe; default the LEF's only macro.)

Checks, each a miss when it fails (CLI exit 1 on any miss, 0 when there is none):
  - the macro exists, CLASS BLOCK, FOREIGN names the GDS cell at the origin;
  - SIZE equals the GDS prBoundary (189/4), and the boundary, moved by ORIGIN, starts at 0 0;
  - the PINs are exactly the cell's recipe pins (flow.cells; the registry's recipe unless one
    is given), each with its DIRECTION and USE: input INPUT SIGNAL, output OUTPUT SIGNAL,
    power INOUT POWER, ground INOUT GROUND; with a CDL, its .SUBCKT ports and *.PININFO
    directions must be those pins and directions too;
  - per pin and metal layer: the union of the LEF RECTs equals the union of the GDS shapes
    on that metal's pin datatype (X/2) that belong to the pin's net (XOR empty), and every
    X/2 shape in the GDS belongs to exactly one LEF pin.
A pin shape's net is the X/25 label lying on it; a shape without a label takes the net of
the labelled metal it is joined to through drawn Metal1..Metal5 and Via1..Via4. A pin
shape with neither is a miss: the LEF would claim a net the GDS does not show.
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flow import cells  # noqa: E402

PR_BOUNDARY = (189, 4)
PIN_DT, LABEL_DT, DRAW_DT = 2, 25, 0
# sg13g2.map: LEF layer name -> GDS layer number; Via k joins METAL_ORDER[k] and [k+1].
METAL_LAYERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
                "TopMetal1": 126, "TopMetal2": 134}
METAL_ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = [19, 29, 49, 66]
# LEF DIRECTION and USE of a recipe pin, by the pin's direction.
PIN_KIND = {"input": ("INPUT", "SIGNAL"), "output": ("OUTPUT", "SIGNAL"),
            "power": ("INOUT", "POWER"), "ground": ("INOUT", "GROUND")}
PININFO_DIR = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


@dataclass
class LefPin:
    name: str
    direction: str = ""
    use: str = ""
    rects: dict = field(default_factory=dict)   # layer name -> [(x1, y1, x2, y2) um]


@dataclass
class LefMacro:
    name: str
    cls: str = ""
    origin: tuple = (0.0, 0.0)
    foreign: tuple = None                         # (name, x, y)
    size: tuple = None                            # (w, h) um
    pins: dict = field(default_factory=dict)


def parse_lef(path) -> dict:
    """{macro name: LefMacro} from a LEF file (MACRO/PIN/PORT/RECT subset; OBS ignored)."""
    macros = {}
    macro = pin = None
    layer = None
    in_obs = False
    text = Path(path).read_text()
    for raw in text.splitlines():
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        w = line.replace(";", " ").split()
        key = w[0]
        if key == "MACRO":
            macro = macros.setdefault(w[1], LefMacro(w[1]))
            pin, in_obs = None, False
        elif macro is None:
            continue
        elif key == "END" and len(w) > 1 and w[1] == macro.name:
            macro = None
        elif key == "OBS":
            in_obs, pin = True, None
        elif key == "PIN" and not in_obs:
            pin = macro.pins.setdefault(w[1], LefPin(w[1]))
            layer = None
        elif key == "END" and pin is not None and len(w) > 1 and w[1] == pin.name:
            pin = None
        elif key == "END" and len(w) == 1 and in_obs:
            in_obs = False
        elif in_obs:
            continue
        elif pin is not None:
            if key == "DIRECTION":
                pin.direction = w[1]
            elif key == "USE":
                pin.use = w[1]
            elif key == "LAYER":
                layer = w[1]
            elif key == "RECT":
                if layer is None:
                    raise ValueError(f"{path}: RECT before LAYER in pin {pin.name}")
                vals = [float(v) for v in w[1:5]]
                pin.rects.setdefault(layer, []).append(tuple(vals))
        elif key == "CLASS":
            macro.cls = " ".join(w[1:])
        elif key == "ORIGIN":
            macro.origin = (float(w[1]), float(w[2]))
        elif key == "FOREIGN":
            macro.foreign = (w[1], float(w[2]) if len(w) > 2 else 0.0,
                             float(w[3]) if len(w) > 3 else 0.0)
        elif key == "SIZE":
            macro.size = (float(w[1]), float(w[3]))
    return macros


def cdl_pins(cdl, cell: str) -> dict:
    """{port: DIRECTION} from the .SUBCKT line and *.PININFO of `cell` in a CDL."""
    text = Path(cdl).read_text()
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise KeyError(f"no .SUBCKT {cell} in {cdl}")
    ports = m.group(1).split()
    info = {}
    for pm in re.finditer(r"^\*\.PININFO\s+(.*)$", text, re.M | re.I):
        for item in pm.group(1).split():
            name, _, d = item.partition(":")
            info[name] = PININFO_DIR.get(d.upper(), "?")
    return {p: info.get(p, "?") for p in ports}


def _metal_nets(ly: db.Layout, cell: db.Cell):
    """LayoutToNetlist over drawn Metal1..5 + Via1..4 with X/25 labels; (l2n, {metal: layer})."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    regs = {}
    for name in METAL_ORDER:
        num = METAL_LAYERS[name]
        regs[name] = l2n.make_layer(ly.layer(num, DRAW_DT), f"{name}_draw")
        l2n.connect(regs[name])
        lab = l2n.make_text_layer(ly.layer(num, LABEL_DT), f"{name}_label")
        l2n.connect(regs[name], lab)
    for k, via in enumerate(VIAS):
        v = l2n.make_layer(ly.layer(via, DRAW_DT), f"via{k + 1}")
        l2n.connect(v)
        l2n.connect(regs[METAL_ORDER[k]], v)
        l2n.connect(v, regs[METAL_ORDER[k + 1]])
    l2n.extract_netlist()
    return l2n, regs


def _labels(ly, cell, num):
    li = ly.find_layer(num, LABEL_DT)
    out = []
    if li is None:
        return out
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            out.append((s.text_string, it.trans() * s.text_pos))
        it.next()
    return out


def gds_pin_shapes(ly: db.Layout, cell: db.Cell):
    """[(layer name, db.Polygon in dbu, net or None, how)] for every X/2 pin shape."""
    l2n = regs = None
    out = []
    for lname, num in METAL_LAYERS.items():
        li = ly.find_layer(num, PIN_DT)
        if li is None:
            continue
        labels = _labels(ly, cell, num)
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_box() or s.is_polygon() or s.is_path():
                poly = s.polygon.transformed(it.trans())
                on = sorted({t for t, p in labels if poly.inside(p)})
                net, how = (on[0], "label") if len(on) == 1 else (None, "")
                if len(on) > 1:
                    how = f"labels {on} on one shape"
                elif not on and lname in METAL_ORDER:
                    if l2n is None:
                        l2n, regs = _metal_nets(ly, cell)
                    c = poly.bbox().center()
                    probe = l2n.probe_net(regs[lname], db.DPoint(c.x * ly.dbu, c.y * ly.dbu))
                    if probe is not None and probe.name:
                        net, how = probe.name, "metal connection"
                out.append((lname, poly, net, how))
            it.next()
    return out


def expected_pins(recipe) -> dict:
    """{pin: (DIRECTION, USE)} the LEF must have for the recipe's cell."""
    return {p.name: PIN_KIND[p.direction] for p in recipe.pins}


def check(lef, gds, cell: str = None, cdl=None, recipe=None) -> list:
    """Misses (strings) of LEF macro `cell` against GDS cell `cell` and the cell's recipe
    (default: the registry's, cells.recipe(cell)); [] when they agree."""
    macros = parse_lef(lef)
    if cell is None:
        if len(macros) != 1:
            return [f"{lef}: {len(macros)} macros, name the cell"]
        cell = next(iter(macros))
    if cell not in macros:
        return [f"{lef}: no MACRO {cell}"]
    m = macros[cell]
    misses = []
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(cell):
        return [f"{gds}: no cell {cell}"]
    top = ly.cell(cell)
    dbu = ly.dbu

    def to_dbu(v):
        return int(round(v / dbu))

    ox, oy = to_dbu(m.origin[0]), to_dbu(m.origin[1])
    shift = db.Trans(ox, oy)            # GDS coordinates -> LEF macro coordinates

    if m.cls != "BLOCK":
        misses.append(f"CLASS is {m.cls or 'missing'!r}, want BLOCK")
    if m.foreign is None or m.foreign[0] != cell:
        misses.append(f"FOREIGN {m.foreign} does not name {cell}")
    elif (to_dbu(m.foreign[1]), to_dbu(m.foreign[2])) != (0, 0):
        misses.append(f"FOREIGN {cell} not at 0 0: {m.foreign[1:]}")

    li = ly.find_layer(*PR_BOUNDARY)
    bnd = db.Box() if li is None else top.bbox_per_layer(li)
    if bnd.empty():
        misses.append(f"GDS {cell} has no prBoundary {PR_BOUNDARY[0]}/{PR_BOUNDARY[1]}")
    elif m.size is None:
        misses.append("no SIZE")
    else:
        b = shift * bnd
        want = (to_dbu(m.size[0]), to_dbu(m.size[1]))
        if (b.width(), b.height()) != want:
            misses.append(f"SIZE {m.size[0]} BY {m.size[1]} != prBoundary "
                          f"{b.width() * dbu:.3f} x {b.height() * dbu:.3f}")
        if (b.left, b.bottom) != (0, 0):
            misses.append(f"prBoundary starts at ({b.left * dbu:.3f}, {b.bottom * dbu:.3f}) "
                          f"after ORIGIN {m.origin}, want (0, 0)")

    if recipe is None:
        recipe = cells.recipe(cell)
    if recipe.cell != cell:
        return [f"recipe of {recipe.cell} given for cell {cell}"]
    expected = expected_pins(recipe)
    if cdl is not None:
        for port, direction in cdl_pins(cdl, cell).items():
            if port not in expected:
                misses.append(f"CDL port {port} has no expected DIRECTION/USE")
            elif direction != expected[port][0]:
                misses.append(f"pin {port}: CDL *.PININFO says {direction}, "
                              f"expected {expected[port][0]}")
        extra = set(expected) - set(cdl_pins(cdl, cell))
        if extra:
            misses.append(f"expected pins {sorted(extra)} are not CDL ports")
    for name, (direction, use) in expected.items():
        p = m.pins.get(name)
        if p is None:
            misses.append(f"pin {name} missing from the LEF")
            continue
        if p.direction != direction:
            misses.append(f"pin {name}: DIRECTION {p.direction or 'missing'}, want {direction}")
        if p.use != use:
            misses.append(f"pin {name}: USE {p.use or 'missing'}, want {use}")
    for name in sorted(set(m.pins) - set(expected)):
        misses.append(f"pin {name} in the LEF is not an expected pin")

    # Pin geometry, per (net, layer): union of LEF RECTs vs union of GDS X/2 shapes.
    gds_by = {}
    for lname, poly, net, how in gds_pin_shapes(ly, top):
        where = f"{lname} {PIN_DT} shape {poly.bbox().transformed(shift).to_dtype(dbu)}"
        if net is None:
            misses.append(f"{where}: no net ({how or 'no label on it, no labelled metal joined'})")
            continue
        if net not in m.pins:
            misses.append(f"{where}: net {net} ({how}) is not a LEF pin")
            continue
        gds_by.setdefault((net, lname), db.Region()).insert(poly.transformed(shift))
    lef_by = {}
    for name, p in m.pins.items():
        if not p.rects:
            misses.append(f"pin {name}: no RECT")
        for lname, rects in p.rects.items():
            if lname not in METAL_LAYERS:
                misses.append(f"pin {name}: unknown layer {lname}")
                continue
            r = lef_by.setdefault((name, lname), db.Region())
            for x1, y1, x2, y2 in rects:
                r.insert(db.Box(to_dbu(x1), to_dbu(y1), to_dbu(x2), to_dbu(y2)))
    for key in sorted(set(gds_by) | set(lef_by)):
        name, lname = key
        a = lef_by.get(key, db.Region()).merged()
        b = gds_by.get(key, db.Region()).merged()
        if a.is_empty():
            misses.append(f"pin {name}: GDS has {lname} pin shapes {b.bbox().to_dtype(dbu)}, LEF none")
        elif b.is_empty():
            misses.append(f"pin {name}: LEF {lname} RECTs {a.bbox().to_dtype(dbu)} have no GDS pin shape")
        elif not (a ^ b).is_empty():
            misses.append(f"pin {name}: LEF {lname} RECTs {a.bbox().to_dtype(dbu)} differ from GDS pin "
                          f"shapes {b.bbox().to_dtype(dbu)} (XOR area {(a ^ b).area() * dbu * dbu:.4f} um2)")
    return misses


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("lef")
    ap.add_argument("gds")
    ap.add_argument("--cell")
    ap.add_argument("--cdl")
    a = ap.parse_args(argv)
    try:
        misses = check(a.lef, a.gds, a.cell, a.cdl)
    except Exception as exc:  # unreadable input: a failed check, never a pass
        print(f"LEF CHECK ERROR: {exc}", file=sys.stderr)
        return 1
    for miss in misses:
        print(f"MISS {miss}")
    print(f"LEF {a.lef} vs {a.gds}: {len(misses)} misses")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
