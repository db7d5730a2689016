"""Does a cell's LEF file say what its GDS and its recipe say? Every statement is read and checked.

    python -m flow.lef_check CELL.lef CELL.gds [--cell NAME] [--cdl CELL.cdl]
(NAME: a registry cell, cells/<NAME>.recipe; default the LEF's only macro.)

Reading (read_lef): the file is split into tokens (`#` to the end of a line is a comment;
a quoted string is one token) and read statement by statement in this grammar, the subset
bslice writes:

    file   := { VERSION v ; | BUSBITCHARS "ab" ; | DIVIDERCHAR "c" ;
               | UNITS { DATABASE MICRONS n ; } END UNITS | MACRO } END LIBRARY
    MACRO  := MACRO name { CLASS c ; | ORIGIN x y ; | FOREIGN name [x y [orient]] ;
               | SIZE w BY h ; | SYMMETRY s... ; | SITE name ; | PIN | OBS } END name
    PIN    := PIN name { DIRECTION d ; | USE u ; | SHAPE s ; | PORT geom END } END name
    OBS    := OBS geom END          geom := { LAYER name ; | RECT x1 y1 x2 y2 ; }

Any other statement (a keyword this reader does not know, such as PROPERTY or POLYGON, or
a known one with other words, such as LAYER ... SPACING), a statement given twice where
once is meant, a missing `;`, an END naming another pin or macro, or anything after END
LIBRARY is a miss: a statement nobody reads is a claim nobody checked.

Checks, each a miss when it fails (CLI exit 1 on any miss, 0 when there is none):
  - VERSION 5.8, BUSBITCHARS "[]", DIVIDERCHAR "/" (the format bslice writes and the
    kit's LEFs use); UNITS, if given, DATABASE MICRONS = 1 / the GDS database unit; every
    number (ORIGIN, FOREIGN, SIZE, RECT) lies on that grid (1 nm), so a change of 1 nm or
    more is a change of the geometry and none is lost to rounding;
  - exactly one MACRO, named for the cell, with CLASS BLOCK (README: the slice is placed as
    a block), FOREIGN naming the GDS cell at 0 0 (orientation N if given), SIZE equal to
    the GDS prBoundary (189/4), ORIGIN moving the boundary to start at 0 0, SYMMETRY X Y
    (flow/array.py flips slices about x in alternate rows and mirrors the second column
    about y), and no SITE (a block is placed by coordinates, not on rows: macro_place.tcl);
  - the PINs are exactly the cell's recipe pins (flow.cells; the registry's recipe unless
    one is given), each with its DIRECTION and USE: input INPUT SIGNAL, output OUTPUT
    SIGNAL, power INOUT POWER, ground INOUT GROUND, SHAPE ABUTMENT for the supplies (rails
    that abut the rows') and no SHAPE for a signal; with a CDL, its .SUBCKT ports and
    *.PININFO directions must be those pins and directions too;
  - per pin and metal layer: its RECTs (of all its PORTs) are the GDS shapes on that metal's
    pin datatype (X/2) that belong to the pin's net, one RECT per shape (as multisets), and
    every X/2 shape in the GDS belongs to exactly one LEF pin;
  - OBS, per metal layer: its RECTs are the GDS drawn shapes (X/0) on that layer, one RECT
    per shape (as multisets), leaving out exactly the shapes that coincide with a pin shape
    (X/2) of that layer; every drawn metal of the cell is then either a pin's or an
    obstruction. Shape for shape, not area for area: a union comparison would miss a RECT
    moved inside another (the OBS holds overlapping Metal2 straps).
A pin shape's net is the X/25 label lying on it; a shape without a label takes the net of
the labelled metal it is joined to through drawn Metal1..Metal5 and Via1..Via4. A pin
shape with neither is a miss: the LEF would claim a net the GDS does not show. A GDS metal
shape that is not a rectangle is a miss (a LEF RECT cannot state it).
"""
from __future__ import annotations

import argparse
import re
import sys
from collections import Counter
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
# LEF DIRECTION, USE and SHAPE of a recipe pin, by the pin's direction.
PIN_KIND = {"input": ("INPUT", "SIGNAL", None), "output": ("OUTPUT", "SIGNAL", None),
            "power": ("INOUT", "POWER", "ABUTMENT"), "ground": ("INOUT", "GROUND", "ABUTMENT")}
PININFO_DIR = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
VERSION, BUSBITCHARS, DIVIDERCHAR = "5.8", '"[]"', '"/"'
CLASS, SYMMETRY = ["BLOCK"], {"X", "Y"}
_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)")


# ---------------------------------------------------------------- reading

@dataclass
class LefPin:
    name: str
    line: int = 0
    direction: str = ""
    use: str = ""
    shape: str = None
    ports: list = field(default_factory=list)    # per PORT: [(layer, (x1, y1, x2, y2) um, line)]

    @property
    def rects(self) -> dict:
        """{layer: [(x1, y1, x2, y2) um]} over every PORT."""
        out = {}
        for port in self.ports:
            for layer, r, _ in port:
                out.setdefault(layer, []).append(r)
        return out


@dataclass
class LefMacro:
    name: str
    line: int = 0
    cls: list = None
    origin: tuple = None                         # (x, y) um
    foreign: tuple = None                        # (name, x, y, orient or None)
    size: tuple = None                           # (w, h) um
    symmetry: list = None
    site: str = None
    pins: dict = field(default_factory=dict)
    obs: list = None                             # [(layer, (x1, y1, x2, y2) um, line)]


@dataclass
class LefFile:
    version: str = None
    busbitchars: str = None
    dividerchar: str = None
    database_microns: float = None
    macros: dict = field(default_factory=dict)
    end_library: bool = False
    numbers: list = field(default_factory=list)  # (value um, line) of every coordinate read
    problems: list = field(default_factory=list)  # statements read but not understood


def _tokens(text: str) -> list:
    out = []
    for lineno, line in enumerate(text.splitlines(), start=1):
        for m in re.finditer(r'"[^"]*"|[^\s"]+', line):
            if m.group(0).startswith("#"):
                break
            out.append((m.group(0), lineno))
    return out


class _Reader:
    """A cursor over the tokens; statement() takes the words up to the next `;`."""

    def __init__(self, lef: LefFile, text: str):
        self.lef, self.toks, self.pos = lef, _tokens(text), 0

    def peek(self):
        return self.toks[self.pos][0] if self.pos < len(self.toks) else None

    def line(self) -> int:
        return self.toks[min(self.pos, len(self.toks) - 1)][1] if self.toks else 0

    def problem(self, line: int, text: str) -> None:
        self.lef.problems.append(f"line {line}: {text}")

    def statement(self) -> tuple:
        """(words before `;`, line); a missing `;` is a problem (the words to the end)."""
        line, words = self.line(), []
        while self.pos < len(self.toks) and self.toks[self.pos][0] != ";":
            words.append(self.toks[self.pos][0])
            self.pos += 1
        if self.pos >= len(self.toks):
            self.problem(line, f"{' '.join(words[:3])} ... has no ';'")
        self.pos += 1
        return words, line

    def word(self) -> tuple:
        """The next token alone (a statement without `;`: MACRO name, PIN name, END ...)."""
        tok = self.toks[self.pos] if self.pos < len(self.toks) else (None, self.line())
        self.pos += 1
        return tok

    def unknown(self, where: str) -> None:
        words, line = self.statement()
        self.problem(line, f"unknown statement {' '.join(words)!r} in {where}")

    def nums(self, words: list, line: int, what: str) -> list:
        out = []
        for w in words:
            if not _NUMBER.fullmatch(w):
                self.problem(line, f"{what}: {w!r} is not a number")
                return None
            out.append(float(w))
            self.lef.numbers.append((float(w), line))
        return out

    def once(self, obj, attr: str, value, line: int, what: str) -> None:
        if getattr(obj, attr) is not None:
            self.problem(line, f"{what} given twice")
        setattr(obj, attr, value)

    def end(self, name: str, where: str) -> bool:
        """Reads `END name`; False, with a problem, when it names another."""
        _, line = self.word()
        got, _ = self.word()
        if got != name:
            self.problem(line, f"END {got} closes {where}")
            return False
        return True


def _geometry(r: _Reader, where: str) -> list:
    """LAYER / RECT statements up to END (read here); [(layer, rect um, line)]."""
    out, layer = [], None
    while r.peek() is not None:
        key = r.peek()
        if key == "END":
            r.word()
            return out
        if key == "LAYER":
            words, line = r.statement()
            if len(words) != 2:
                r.problem(line, f"LAYER statement {' '.join(words)!r} in {where}: want LAYER name")
            layer = words[1] if len(words) > 1 else None
            if layer is not None and layer not in METAL_LAYERS:
                r.problem(line, f"LAYER {layer} in {where} is not a metal layer")
        elif key == "RECT":
            words, line = r.statement()
            vals = r.nums(words[1:], line, "RECT") if len(words) == 5 else None
            if len(words) != 5:
                r.problem(line, f"RECT statement {' '.join(words)!r} in {where}: want 4 numbers")
            elif layer is None:
                r.problem(line, f"RECT before LAYER in {where}")
            elif vals is not None:
                out.append((layer, tuple(vals), line))
        else:
            r.unknown(where)
    r.problem(r.line(), f"{where} has no END")
    return out


def _pin(r: _Reader, macro: LefMacro) -> None:
    r.word()
    name, line = r.word()
    if name in macro.pins:
        r.problem(line, f"PIN {name} given twice")
    pin = macro.pins[name] = LefPin(name, line)
    where = f"PIN {name}"
    while r.peek() is not None:
        key = r.peek()
        if key == "END":
            r.end(name, where)
            return
        if key == "PORT":
            r.word()
            pin.ports.append(_geometry(r, f"{where} PORT"))
        elif key in ("DIRECTION", "USE", "SHAPE"):
            words, line = r.statement()
            if len(words) != 2:
                r.problem(line, f"{key} statement {' '.join(words)!r} in {where}")
            elif key == "SHAPE":
                r.once(pin, "shape", words[1], line, f"SHAPE of {where}")
            else:
                attr = key.lower()
                if getattr(pin, attr):
                    r.problem(line, f"{key} of {where} given twice")
                setattr(pin, attr, words[1])
        else:
            r.unknown(where)
    r.problem(r.line(), f"{where} has no END")


def _macro(r: _Reader) -> None:
    r.word()
    name, line = r.word()
    if name in r.lef.macros:
        r.problem(line, f"MACRO {name} given twice")
    m = r.lef.macros[name] = LefMacro(name, line)
    where = f"MACRO {name}"
    while r.peek() is not None:
        key = r.peek()
        if key == "END":
            r.end(name, where)
            return
        if key == "PIN":
            _pin(r, m)
        elif key == "OBS":
            r.word()
            if m.obs is not None:
                r.problem(r.line(), f"OBS of {where} given twice")
            m.obs = (m.obs or []) + _geometry(r, f"{where} OBS")
        elif key in ("CLASS", "ORIGIN", "FOREIGN", "SIZE", "SYMMETRY", "SITE"):
            words, line = r.statement()
            what, args = f"{key} of {where}", words[1:]
            if key == "CLASS":
                r.once(m, "cls", args, line, what)
            elif key == "SYMMETRY":
                r.once(m, "symmetry", args, line, what)
            elif key == "SITE":
                r.once(m, "site", " ".join(args), line, what)
            elif key == "ORIGIN":
                v = r.nums(args, line, what) if len(args) == 2 else None
                if len(args) != 2:
                    r.problem(line, f"{what}: want ORIGIN x y")
                r.once(m, "origin", tuple(v) if v else (), line, what)
            elif key == "SIZE":
                ok = len(args) == 3 and args[1] == "BY"
                v = r.nums(args[0::2], line, what) if ok else None
                if not ok:
                    r.problem(line, f"{what}: want SIZE w BY h")
                r.once(m, "size", tuple(v) if v else (), line, what)
            else:                       # FOREIGN name [x y [orient]]; the point is 0 0 if left out
                pt = [0.0, 0.0]
                if len(args) not in (1, 3, 4):
                    r.problem(line, f"{what}: want FOREIGN name [x y [orient]]")
                    pt = [None, None]
                elif len(args) > 1:
                    pt = r.nums(args[1:3], line, what) or [None, None]
                r.once(m, "foreign", (args[0] if args else None, *pt,
                                      args[3] if len(args) == 4 else None), line, what)
        else:
            r.unknown(where)
    r.problem(r.line(), f"{where} has no END")


def read_lef(path) -> LefFile:
    """Every statement of a LEF file (module doc); what it cannot place is in .problems."""
    lef = LefFile()
    r = _Reader(lef, Path(path).read_text())
    while r.peek() is not None:
        key = r.peek()
        if lef.end_library:
            words, line = r.statement()
            r.problem(line, f"{' '.join(words)!r} after END LIBRARY")
        elif key == "MACRO":
            _macro(r)
        elif key == "END":
            _, line = r.word()
            got, _ = r.word()
            if got != "LIBRARY":
                r.problem(line, f"END {got} at file level, want END LIBRARY")
            lef.end_library = True
        elif key == "UNITS":
            r.word()
            while r.peek() not in (None, "END"):
                words, line = r.statement()
                if words[:2] != ["DATABASE", "MICRONS"] or len(words) != 3 or \
                        not _NUMBER.fullmatch(words[2]):
                    r.problem(line, f"unknown statement {' '.join(words)!r} in UNITS")
                else:
                    r.once(lef, "database_microns", float(words[2]), line, "DATABASE MICRONS")
            r.end("UNITS", "UNITS")
        elif key in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
            words, line = r.statement()
            if len(words) != 2:
                r.problem(line, f"{key} statement {' '.join(words)!r}")
            else:
                r.once(lef, key.lower(), words[1], line, key)
        else:
            r.unknown("the file")
    if not lef.end_library:
        lef.problems.append("no END LIBRARY")
    return lef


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


# ---------------------------------------------------------------- the GDS side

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


def _shapes(ly: db.Layout, cell: db.Cell, num: int, dt: int) -> list:
    """db.Polygons (database units) of every box, polygon and path on num/dt, flattened."""
    li = ly.find_layer(num, dt)
    out = []
    if li is None:
        return out
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_box() or s.is_polygon() or s.is_path():
            out.append(s.polygon.transformed(it.trans()))
        it.next()
    return out


def gds_pin_shapes(ly: db.Layout, cell: db.Cell):
    """[(layer name, db.Polygon in dbu, net or None, how)] for every X/2 pin shape."""
    l2n = regs = None
    out = []
    for lname, num in METAL_LAYERS.items():
        labels = _labels(ly, cell, num)
        for poly in _shapes(ly, cell, num, PIN_DT):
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
    return out


def expected_pins(recipe) -> dict:
    """{pin: (DIRECTION, USE, SHAPE or None)} the LEF must have for the recipe's cell."""
    return {p.name: PIN_KIND[p.direction] for p in recipe.pins}


# ---------------------------------------------------------------- checks

def _header_misses(lef: LefFile, dbu: float) -> list:
    misses = []
    for attr, want in (("version", VERSION), ("busbitchars", BUSBITCHARS),
                       ("dividerchar", DIVIDERCHAR)):
        got = getattr(lef, attr)
        if got != want:
            misses.append(f"{attr.upper()} {got or 'missing'}, want {want}")
    grid = round(1 / dbu)
    if lef.database_microns is not None and lef.database_microns != grid:
        misses.append(f"UNITS DATABASE MICRONS {lef.database_microns:g} != {grid}, the GDS's "
                      f"database unit {dbu} um")
    for v, line in lef.numbers:
        if abs(v * grid - round(v * grid)) > 1e-6:
            misses.append(f"line {line}: {v} is off the {dbu} um grid")
    return misses


def _box_misses(what: str, lef_rects: list, gds_boxes: list, to_dbu, dbu: float) -> list:
    """LEF RECTs [(x1, y1, x2, y2) um] against GDS boxes (dbu) as multisets."""
    fmt = lambda b: f"RECT {b[0] * dbu:.3f} {b[1] * dbu:.3f} {b[2] * dbu:.3f} {b[3] * dbu:.3f}"
    lef = Counter(tuple(to_dbu(v) for v in r) for r in lef_rects)
    gds = Counter((b.left, b.bottom, b.right, b.top) for b in gds_boxes)
    out = [f"{what}: LEF {fmt(b)} is no GDS shape" for b in sorted((lef - gds).elements())]
    out += [f"{what}: GDS shape {fmt(b)} has no LEF RECT" for b in sorted((gds - lef).elements())]
    return out


def _macro_misses(m: LefMacro, top: db.Cell, ly: db.Layout, cell: str, to_dbu) -> tuple:
    """(misses, shift GDS -> LEF coordinates) of the macro's own statements."""
    dbu = ly.dbu
    misses = []
    if m.cls != CLASS:
        misses.append(f"CLASS {' '.join(m.cls) if m.cls else 'missing'}, want {' '.join(CLASS)}")
    if m.origin is None or len(m.origin) != 2:
        misses.append("no ORIGIN x y")
        origin = (0.0, 0.0)
    else:
        origin = m.origin
    shift = db.Trans(to_dbu(origin[0]), to_dbu(origin[1]))   # GDS -> LEF macro coordinates
    if m.foreign is None or m.foreign[0] != cell:
        misses.append(f"FOREIGN {m.foreign} does not name {cell}")
    elif m.foreign[1] is None or (to_dbu(m.foreign[1]), to_dbu(m.foreign[2])) != (0, 0) \
            or m.foreign[3] not in (None, "N"):
        misses.append(f"FOREIGN {cell} not at 0 0 N: {m.foreign[1:]}")
    if m.symmetry is None or sorted(m.symmetry) != sorted(SYMMETRY):
        misses.append(f"SYMMETRY {' '.join(m.symmetry) if m.symmetry else 'missing'}, "
                      f"want {' '.join(sorted(SYMMETRY))}")
    if m.site is not None:
        misses.append(f"SITE {m.site}: a CLASS BLOCK slice is placed by coordinates, on no site")
    li = ly.find_layer(*PR_BOUNDARY)
    bnd = db.Box() if li is None else top.bbox_per_layer(li)
    if bnd.empty():
        misses.append(f"GDS {cell} has no prBoundary {PR_BOUNDARY[0]}/{PR_BOUNDARY[1]}")
    elif not m.size:
        misses.append("no SIZE w BY h")
    else:
        b = shift * bnd
        if (b.width(), b.height()) != (to_dbu(m.size[0]), to_dbu(m.size[1])):
            misses.append(f"SIZE {m.size[0]} BY {m.size[1]} != prBoundary "
                          f"{b.width() * dbu:.3f} x {b.height() * dbu:.3f}")
        if (b.left, b.bottom) != (0, 0):
            misses.append(f"prBoundary starts at ({b.left * dbu:.3f}, {b.bottom * dbu:.3f}) "
                          f"after ORIGIN {origin}, want (0, 0)")
    return misses, shift


def _pin_misses(m: LefMacro, recipe, cell: str, cdl) -> list:
    misses = []
    expected = expected_pins(recipe)
    if cdl is not None:
        ports = cdl_pins(cdl, cell)
        for port, direction in ports.items():
            if port not in expected:
                misses.append(f"CDL port {port} has no expected DIRECTION/USE")
            elif direction != expected[port][0]:
                misses.append(f"pin {port}: CDL *.PININFO says {direction}, "
                              f"expected {expected[port][0]}")
        extra = set(expected) - set(ports)
        if extra:
            misses.append(f"expected pins {sorted(extra)} are not CDL ports")
    for name, (direction, use, shape) in expected.items():
        p = m.pins.get(name)
        if p is None:
            misses.append(f"pin {name} missing from the LEF")
            continue
        if p.direction != direction:
            misses.append(f"pin {name}: DIRECTION {p.direction or 'missing'}, want {direction}")
        if p.use != use:
            misses.append(f"pin {name}: USE {p.use or 'missing'}, want {use}")
        if p.shape != shape:
            misses.append(f"pin {name}: SHAPE {p.shape or 'none'}, want {shape or 'none'}")
        if not p.ports or not all(p.ports):
            misses.append(f"pin {name}: a PORT without RECT, or no PORT")
    for name in sorted(set(m.pins) - set(expected)):
        misses.append(f"pin {name} in the LEF is not an expected pin")
    return misses


def check(lef, gds, cell: str = None, cdl=None, recipe=None) -> list:
    """Misses (strings) of the LEF file against GDS cell `cell` and the cell's recipe
    (default: the registry's, cells.recipe(cell)); [] when they agree (module doc)."""
    f = read_lef(lef)
    if cell is None:
        if len(f.macros) != 1:
            return [f"{lef}: {len(f.macros)} macros, name the cell"]
        cell = next(iter(f.macros))
    if cell not in f.macros:
        return [f"{lef}: no MACRO {cell}"] + f.problems
    m = f.macros[cell]
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(cell):
        return [f"{gds}: no cell {cell}"]
    top = ly.cell(cell)
    dbu = ly.dbu

    def to_dbu(v):
        return int(round(v / dbu))

    misses = list(f.problems) + _header_misses(f, dbu)
    misses += [f"MACRO {name}: not the cell {cell}" for name in f.macros if name != cell]
    macro_misses, shift = _macro_misses(m, top, ly, cell, to_dbu)
    misses += macro_misses
    if recipe is None:
        recipe = cells.recipe(cell)
    if recipe.cell != cell:
        return misses + [f"recipe of {recipe.cell} given for cell {cell}"]
    misses += _pin_misses(m, recipe, cell, cdl)

    # Pins, per (net, layer): the LEF RECTs against the GDS X/2 shapes of that net.
    gds_pins, pin_boxes = {}, {}
    for lname, poly, net, how in gds_pin_shapes(ly, top):
        box = poly.transformed(shift).bbox()
        where = f"{lname} {PIN_DT} shape {box.to_dtype(dbu)}"
        pin_boxes.setdefault(lname, set()).add(poly.bbox())
        if not poly.is_box():
            misses.append(f"{where}: not a rectangle")
        elif net is None:
            misses.append(f"{where}: no net ({how or 'no label on it, no labelled metal joined'})")
        elif net not in m.pins:
            misses.append(f"{where}: net {net} ({how}) is not a LEF pin")
        else:
            gds_pins.setdefault((net, lname), []).append(box)
    lef_pins = {}
    for name, p in m.pins.items():
        for lname, rects in p.rects.items():
            lef_pins.setdefault((name, lname), []).extend(rects)
    for name, lname in sorted(set(gds_pins) | set(lef_pins)):
        misses += _box_misses(f"pin {name} {lname}", lef_pins.get((name, lname), []),
                              gds_pins.get((name, lname), []), to_dbu, dbu)

    # OBS, per layer: the drawn metal that is not a pin shape.
    gds_obs = {}
    for lname, num in METAL_LAYERS.items():
        for poly in _shapes(ly, top, num, DRAW_DT):
            if not poly.is_box():
                misses.append(f"{lname} drawn shape {poly.bbox().transformed(shift).to_dtype(dbu)}: "
                              f"not a rectangle")
            elif poly.bbox() not in pin_boxes.get(lname, set()):
                gds_obs.setdefault(lname, []).append(poly.transformed(shift).bbox())
    lef_obs = {}
    for lname, r, _ in m.obs or []:
        lef_obs.setdefault(lname, []).append(r)
    for lname in sorted(set(gds_obs) | set(lef_obs)):
        misses += _box_misses(f"OBS {lname}", lef_obs.get(lname, []), gds_obs.get(lname, []),
                              to_dbu, dbu)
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
