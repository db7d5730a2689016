"""Is a written slice drawn as its template says? Its GDS, LEF and datasheet read against the
template's numbers.

    python -m flow.template_check --cell NAME [--gds G] [--lef L] [--datasheet D] [--template T]
(at least one of --gds / --lef; --template defaults to templates/sg13g2_slice.tmpl.)

Kit DRC, kit LVS and the LEF check (flow/lef_check.py: LEF against GDS) all pass a slice
whose VDDH track is 0.30 um wide where the template says 0.38, and bslice writes the
template's 0.380 into the datasheet whatever it drew: nothing else reads a written slice
against the template (shared case c-template-geometry). This check does, with its own
reader of the template; it does not ask bslice what the template means.

Template (read_template): `key value...` lines, `#` to the end of a line a comment. Each
key is one of bslice's (src/tech/slice_template.cc), given once, with the value of its kind:
a length in um on the 1 nm grid, a metal layer name (flow.lef_check.METAL_LAYERS), a whole
number of rows, taps among ntap1 / ptap1. A line that does not read so, or a key this check
uses that is missing, stops the check (InputError naming file, line, key): never a pass.

Checks, each a miss (CLI exit 1 on any miss or input error, 0 when there is none), in
integer nanometres (the kit's database unit; a GDS of another unit is refused):
  - GDS (the cell named for the slice, flattened): prBoundary (189/4) one box at 0,0, height
    pitch_um, width W a whole number of site_width_um;
  - GDS and LEF: the pin shapes of the supplies, by net (GDS: the X/25 label on an X/2
    shape, else the labelled metal it is joined to, flow.lef_check.gds_pin_shapes; LEF: the
    PIN's RECTs): VSS exactly two rail_layer boxes 0..W centred on y = 0 and y = pitch, VDD
    one centred on pitch/2, each rail_width_um wide; VDDH exactly one vddh_layer box 0..W,
    vddh_width_um wide centred on vddh_track_y_um; no supply pin on another layer; in the
    GDS a drawn (X/0) box coincides with each. Every signal pin shape (a non-supply net; at
    least one) is on pin_layer, centred on x = pin_track_offset_um + k x pin_track_pitch_um;
    LEF SIZE is pitch_um high and whole sites wide;
  - GDS wells: the 1.2 V NWell is the NWell (31/0, merged) starting at the left edge; a
    3.3 V NWell is one lying wholly under ThickGateOx (44/0). Not "any NWell overlapping
    ThickGateOx": ls_dn_x1's 1.2 V NWell reaches into the ThickGateOx, holding a thick-oxide
    PMOS on VDD. With a 3.3 V NWell its left edge is at least nwell_gap_um right of the
    1.2 V NWell's right edge and its right edge is W - hv_nwell_edge_um; without one the
    1.2 V NWell ends at least nwell_gap_um - hv_nwell_edge_um from the right edge (the
    mirrored neighbour's 3.3 V NWell). Any other NWell is a miss;
  - GDS taps, for each of the template's taps: a ptap is an Activ (1/0, merged) inside pSD
    (14/0), overlapping no NWell and no GatPoly (5/0); an ntap an Activ inside NWell,
    overlapping no pSD and no GatPoly; at least one of each;
  - datasheet (the "## Template (...)" table as src/views/datasheet.cc writes it): rows
    pitch, width, rails, VDDH, pins, NWell gap and taps are there once each, in that
    writer's form, and state the template's values and the drawn width (GDS boundary, LEF
    SIZE); its NWell gap row's form (with / without a 3.3 V NWell) is the GDS's.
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
from flow.lef_check import (DRAW_DT, METAL_LAYERS, PIN_DT, PR_BOUNDARY,  # noqa: E402
                            gds_pin_shapes, read_lef)

# The kit's layers (sg13g2.lyp: <name>.drawing source) beside lef_check's metals.
ACTIV, GATPOLY, PSD, NWELL, THICKGATEOX = (1, 0), (5, 0), (14, 0), (31, 0), (44, 0)
SUPPLIES = ("VSS", "VDD", "VDDH")
LENGTHS = {"pitch_um", "site_width_um", "rail_width_um", "vddh_track_y_um", "vddh_width_um",
           "pin_track_pitch_um", "pin_track_offset_um", "nwell_gap_um", "hv_nwell_edge_um",
           "core_psd_reach_um", "signal_track_pitch_um"}
LAYER_KEYS = {"rail_layer", "vddh_layer", "pin_layer"}
TAPS = {"ntap1", "ptap1"}
KNOWN = LENGTHS | LAYER_KEYS | {"kit", "rows", "taps"}
USED = KNOWN - {"kit", "core_psd_reach_um", "signal_track_pitch_um"}
POSITIVE = {"pitch_um", "site_width_um", "pin_track_pitch_um", "rail_width_um", "vddh_width_um"}
_LENGTH = re.compile(r"\d+(\.\d*)?|\.\d+")


class InputError(RuntimeError):
    """An input the check cannot read (file, line and key named): a failure, never a pass."""


@dataclass
class Template:
    path: Path
    words: dict = field(default_factory=dict)   # key -> [value words]
    line: dict = field(default_factory=dict)    # key -> line number

    def nm(self, key: str) -> int:
        return round(float(self.words[key][0]) * 1000)

    def say(self, *keys) -> str:
        return "template " + " ".join(f"{k} {' '.join(self.words[k])}" for k in keys)


def read_template(path) -> Template:
    """The template's key/value lines (module doc); InputError on anything else."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise InputError(f"template {path}: cannot read ({exc.strerror or exc})") from exc
    t = Template(path)
    for no, raw in enumerate(text.splitlines(), start=1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        key, vals, where = words[0], words[1:], f"template {path}:{no}: key '{words[0]}'"
        if key not in KNOWN:
            raise InputError(f"{where} is no template key")
        if key in t.words:
            raise InputError(f"{where} given twice (first on line {t.line[key]})")
        if not vals or (key != "taps" and len(vals) != 1):
            raise InputError(f"{where} wants {'one value' if key != 'taps' else 'its taps'}: "
                             f"{raw.strip()!r}")
        v = vals[0]
        if key in LENGTHS:
            if not _LENGTH.fullmatch(v) or abs(float(v) * 1000 - round(float(v) * 1000)) > 1e-6:
                raise InputError(f"{where} is not a length in um on the 1 nm grid: {v!r}")
            if key in POSITIVE and float(v) <= 0:
                raise InputError(f"{where} must be more than 0: {v!r}")
        elif key in LAYER_KEYS and v not in METAL_LAYERS:
            raise InputError(f"{where} is not a metal layer: {v!r}")
        elif key == "rows" and (not v.isdigit() or int(v) < 1):
            raise InputError(f"{where} is not a whole number of rows: {v!r}")
        elif key == "taps" and not set(vals) <= TAPS:
            raise InputError(f"{where}: {sorted(set(vals) - TAPS)} are not among {sorted(TAPS)}")
        t.words[key], t.line[key] = vals, no
    missing = sorted(USED - set(t.words))
    if missing:
        raise InputError(f"template {path}: " + ", ".join(f"missing key '{k}'" for k in missing))
    if t.nm("pitch_um") % int(t.words["rows"][0]):
        raise InputError(f"template {path}:{t.line['pitch_um']}: key 'pitch_um' is no whole nm per row")
    return t


def _um(nm: int) -> str:
    return f"{nm / 1000:.3f}"


def _box(box) -> str:
    x1, y1, x2, y2 = box
    return f"y {_um(y1)}..{_um(y2)} um ({_um(y2 - y1)} um wide), x {_um(x1)}..{_um(x2)} um"


# ---------------------------------------------------------------- GDS and LEF alike

def _size_misses(t: Template, view: str, w: int, h: int) -> list:
    out = []
    if h != t.nm("pitch_um"):
        out.append(f"{view} height {_um(h)} um, {t.say('pitch_um')}")
    if w <= 0 or w % t.nm("site_width_um"):
        out.append(f"{view} width {_um(w)} um = {w / t.nm('site_width_um'):.4f} sites, not a whole "
                   f"number of {t.say('site_width_um')}")
    return out


def _pin_misses(t: Template, w: int, pins: list, drawn=None) -> list:
    """pins: [(layer, net, (x1, y1, x2, y2) nm, what)]; drawn: {layer: {box}} (GDS) or None."""
    h, rw, vw = t.nm("pitch_um"), t.nm("rail_width_um"), t.nm("vddh_width_um")
    rail, vddh = t.words["rail_layer"][0], t.words["vddh_layer"][0]
    vy = t.nm("vddh_track_y_um")
    band = lambda y, width: (0, y - width // 2, w, y - width // 2 + width)
    rails = t.say("rail_width_um")
    want = {"VSS": [(rail, band(0, rw), "VSS rail at y=0", f"{rails} centred on y=0"),
                    (rail, band(h, rw), "VSS rail at y=pitch",
                     f"{rails} centred on y = pitch_um {t.words['pitch_um'][0]}")],
            "VDD": [(rail, band(h // 2, rw), "VDD rail", f"{rails} centred on pitch_um/2 = {_um(h // 2)}")],
            "VDDH": [(vddh, band(vy, vw), "VDDH track", t.say("vddh_track_y_um", "vddh_width_um"))]}
    out, signals = [], 0
    for net, items in want.items():
        found = [(b, what) for layer, n, b, what in pins if n == net and layer == items[0][0]]
        key = "rail_layer" if net != "VDDH" else "vddh_layer"
        out += [f"{net}: {what} {_box(b)} on {layer}, {t.say(key)}"
                for layer, n, b, what in pins if n == net and layer != items[0][0]]
        for layer, box, item, says in items:
            full = f"({_box(box)} for W {_um(w)})"
            if not found:
                out.append(f"{item}: no {layer} pin shape of net {net}, {says} {full}")
                continue
            b, what = min(found, key=lambda f: abs(f[0][1] + f[0][3] - box[1] - box[3]))
            found.remove((b, what))
            if b != box:
                out.append(f"{item}: {what} {_box(b)}, {says} {full}")
            if drawn is not None and box not in drawn.get(layer, set()):
                across = [d for d in drawn.get(layer, set())
                          if d[1] < box[3] and d[3] > box[1] and 2 * (d[2] - d[0]) >= w]
                out.append(f"{item}: no drawn {layer} {METAL_LAYERS[layer]}/{DRAW_DT} shape is the "
                           f"{item}; across it: {'; '.join(_box(d) for d in sorted(across)) or 'none'}"
                           f"; {says} {full}")
        out += [f"{net}: {what} {_box(b)} is no template {'rail' if net != 'VDDH' else 'track'}"
                for b, what in found]
    off, pitch, layer_m2 = t.nm("pin_track_offset_um"), t.nm("pin_track_pitch_um"), t.words["pin_layer"][0]
    for layer, net, b, what in pins:
        if net in SUPPLIES:
            continue
        signals += 1
        if layer != layer_m2:
            out.append(f"pin {net}: {what} on {layer}, {t.say('pin_layer')}")
        x2 = b[0] + b[2]                     # twice the centre: a half-nm centre stays exact
        if (x2 - 2 * off) % (2 * pitch):
            near = off + round((x2 / 2 - off) / pitch) * pitch
            out.append(f"pin {net}: {what} centred at x={x2 / 2000:.4f} um, off the tracks x = offset + "
                       f"k x pitch ({t.say('pin_track_offset_um', 'pin_track_pitch_um')}; nearest x={_um(near)})")
    if not signals:
        out.append("pins: no signal pin shape at all")
    return out


# ---------------------------------------------------------------- GDS

def _region(ly: db.Layout, top: db.Cell, layer: tuple) -> db.Region:
    li = ly.find_layer(*layer)
    return db.Region() if li is None else db.Region(top.begin_shapes_rec(li))


def gds_misses(t: Template, cell: str, path) -> tuple:
    """(misses, drawn width nm or None, has a 3.3 V NWell) of the GDS cell `cell`."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"GDS {path}: no such file")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as exc:
        raise InputError(f"GDS {path}: cannot read ({exc})") from exc
    if not ly.has_cell(cell):
        raise InputError(f"GDS {path}: no cell {cell} (cells: {[c.name for c in ly.each_cell()]})")
    if abs(ly.dbu - 0.001) > 1e-12:
        raise InputError(f"GDS {path}: database unit {ly.dbu} um, not the kit's 0.001 um")
    top = ly.cell(cell)
    bnd = _region(ly, top, PR_BOUNDARY).merged()
    pb = f"prBoundary {PR_BOUNDARY[0]}/{PR_BOUNDARY[1]}"
    if bnd.count() != 1 or not bnd[0].is_box():
        return [f"{pb}: {bnd.count()} shapes, want one box (no width to check the rest against)"], None, None
    b = bnd.bbox()
    out = _size_misses(t, pb, b.width(), b.height())
    if (b.left, b.bottom) != (0, 0):
        out.append(f"{pb} starts at ({_um(b.left)}, {_um(b.bottom)}) um, want 0, 0")
    w = b.right

    pins, drawn = [], {}
    for lname, poly, net, how in gds_pin_shapes(ly, top):
        bb = poly.bbox()
        what = f"{lname} {METAL_LAYERS[lname]}/{PIN_DT} shape"
        if not poly.is_box() or net is None:
            out.append(f"{what} {_box((bb.left, bb.bottom, bb.right, bb.top))}: "
                       f"{'not a rectangle' if net is not None else how or 'no net'}")
        else:
            pins.append((lname, net, (bb.left, bb.bottom, bb.right, bb.top), what))
    for lname in {p[0] for p in pins}:
        drawn[lname] = {(p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)
                        for p in _region(ly, top, (METAL_LAYERS[lname], DRAW_DT)).each() if p.is_box()}
    out += _pin_misses(t, w, pins, drawn)

    # Wells: the 1.2 V NWell from the left edge, 3.3 V NWells wholly under ThickGateOx.
    nw, tgo = _region(ly, top, NWELL).merged(), _region(ly, top, THICKGATEOX)
    lv, hv = [], []
    for poly in nw.each():
        bb = poly.bbox()
        if bb.left <= 0:
            lv.append(bb)
        elif (db.Region(poly) - tgo).is_empty():
            hv.append(bb)
        else:
            out.append(f"NWell x {_um(bb.left)}..{_um(bb.right)} um: neither the 1.2 V NWell (from x=0) "
                       f"nor a 3.3 V NWell (under ThickGateOx)")
    gap, edge = t.nm("nwell_gap_um"), t.nm("hv_nwell_edge_um")
    if not lv:
        out.append("NWell gap: no 1.2 V NWell starting at the left edge (x=0)")
    lv_x1 = max((bb.right for bb in lv), default=0)
    for bb in hv:
        if bb.left - lv_x1 < gap:
            out.append(f"NWell gap: 3.3 V NWell x {_um(bb.left)}..{_um(bb.right)} um starts "
                       f"{_um(bb.left - lv_x1)} um right of the 1.2 V NWell's right edge {_um(lv_x1)} um, "
                       f"{t.say('nwell_gap_um')} (at least)")
        if bb.right != w - edge:
            out.append(f"3.3 V NWell right edge: at x={_um(bb.right)} um, {_um(w - bb.right)} um from the "
                       f"right edge {_um(w)}, {t.say('hv_nwell_edge_um')} (at x={_um(w - edge)})")
    if lv and not hv and w - lv_x1 < gap - edge:
        out.append(f"NWell gap: no 3.3 V NWell and the 1.2 V NWell ends at x={_um(lv_x1)} um, "
                   f"{_um(w - lv_x1)} um from the right edge {_um(w)}, {t.say('nwell_gap_um', 'hv_nwell_edge_um')} "
                   f"(at least {_um(gap - edge)} for a mirrored neighbour's 3.3 V NWell)")

    activ, gp, psd = _region(ly, top, ACTIV).merged(), _region(ly, top, GATPOLY), _region(ly, top, PSD)
    taps = {"ptap1": ("ptap", activ.inside(psd).not_overlapping(nw).not_overlapping(gp),
                      "Activ 1/0 inside pSD 14/0, off NWell 31/0 and GatPoly 5/0"),
            "ntap1": ("ntap", activ.inside(nw).not_overlapping(psd).not_overlapping(gp),
                      "Activ 1/0 inside NWell 31/0, off pSD 14/0 and GatPoly 5/0")}
    for tap in t.words["taps"]:
        name, found, how = taps[tap]
        if found.is_empty():
            out.append(f"taps: no {name} ({how}), {t.say('taps')}")
    return out, w, bool(hv)


# ---------------------------------------------------------------- LEF

def lef_misses(t: Template, cell: str, path) -> tuple:
    """(misses, SIZE width nm or None) of MACRO `cell` in the LEF file."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"LEF {path}: no such file")
    try:
        f = read_lef(path)
    except (OSError, UnicodeDecodeError) as exc:
        raise InputError(f"LEF {path}: cannot read ({exc})") from exc
    if cell not in f.macros:
        raise InputError(f"LEF {path}: no MACRO {cell} (macros: {sorted(f.macros)})")
    m = f.macros[cell]
    out = [f"LEF {path} {p}" for p in f.problems]
    if not m.size or len(m.size) != 2:
        return out + ["LEF SIZE: missing (no width to check the rest against)"], None
    w, h = round(m.size[0] * 1000), round(m.size[1] * 1000)
    out += _size_misses(t, "LEF SIZE", w, h)
    pins = [(layer, p.name, tuple(round(v * 1000) for v in r), f"LEF pin {p.name} RECT (line {line})")
            for p in m.pins.values() for port in p.ports for layer, r, line in port]
    return out + _pin_misses(t, w, pins), w


# ---------------------------------------------------------------- datasheet

_N = r"(-?\d+(?:\.\d+)?)"
_ROWS = {
    "pitch": rf"{_N} um = (\d+) rows of {_N} um",
    "width": rf"(\d+) sites of {_N} um = {_N} um",
    "rails": rf"(\w+), {_N} um: VSS at y={_N} and y={_N}, VDD at y={_N}",
    "VDDH": rf"(\w+) track at y={_N}, {_N} um wide, full width",
    "pins": rf"signals on (\w+) tracks x = {_N} \+ k x {_N} um",
    "NWell gap": rf"{_N} um between the 1\.2 V and the 3\.3 V NWell \(NW\.b1\); (?:the 3\.3 V NWell runs to the "
                 rf"right edge and merges .*|3\.3 V NWell {_N} um from the right edge .*)"
                 rf"|no 3\.3 V NWell \(no PMOS body is VDDH\); the 1\.2 V NWell ends at least {_N} um from the "
                 rf"right edge, {_N} um \(NW\.b1\) from a mirrored neighbour's 3\.3 V NWell",
    "taps": r".*",
}


def datasheet_misses(t: Template, path, widths: dict, has_hv) -> list:
    """Misses of the datasheet's Template table; widths {view: drawn width nm}."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise InputError(f"datasheet {path}: cannot read ({exc})") from exc
    start = next((k for k, l in enumerate(lines) if l.startswith("## Template (")), None)
    if start is None:
        return [f"datasheet {path}: no '## Template (...)' table"]
    rows, out = {}, []
    for no in range(start + 2, len(lines) + 1):
        line = lines[no - 1]
        if line.startswith("#"):
            break
        cols = [c.strip() for c in line.split("|")]
        if len(cols) < 4 or cols[1] in ("item", "---"):
            continue
        if cols[1] in rows:
            out.append(f"datasheet {path}:{no}: row {cols[1]} given twice")
        rows[cols[1]] = (no, " | ".join(cols[2:-1]))
    nm = lambda s: round(float(s) * 1000)
    h, rws = t.nm("pitch_um"), int(t.words["rows"][0])
    for item, pattern in _ROWS.items():
        if item not in rows:
            out.append(f"datasheet {path}: no row '{item}' in the Template table")
            continue
        no, value = rows[item]
        where = f"datasheet {path}:{no} ({item})"
        m = re.fullmatch(pattern, value)
        if m is None:
            out.append(f"{where}: {value!r} is not the row bslice writes")
            continue
        g = m.groups()
        um = lambda v: f"{_um(v)} um"
        if item == "pitch":
            want = [("pitch", nm(g[0]), h, um, ["pitch_um"]), ("rows", int(g[1]), rws, str, ["rows"]),
                    ("row height", nm(g[2]), h // rws, um, ["pitch_um", "rows"])]
        elif item == "width":
            want = [("site", nm(g[1]), t.nm("site_width_um"), um, ["site_width_um"]),
                    (f"width, {g[0]} sites x {g[1]} um =", nm(g[2]), int(g[0]) * nm(g[1]), um, [])]
            want += [(f"width, the {view}'s", nm(g[2]), wv, um, []) for view, wv in widths.items()
                     if wv is not None]
        elif item == "rails":
            want = [("layer", g[0], t.words["rail_layer"][0], str, ["rail_layer"]),
                    ("width", nm(g[1]), t.nm("rail_width_um"), um, ["rail_width_um"]),
                    ("VSS y", nm(g[2]), 0, um, []), ("VSS y", nm(g[3]), h, um, ["pitch_um"]),
                    ("VDD y", nm(g[4]), h // 2, um, ["pitch_um"])]
        elif item == "VDDH":
            want = [("layer", g[0], t.words["vddh_layer"][0], str, ["vddh_layer"]),
                    ("y", nm(g[1]), t.nm("vddh_track_y_um"), um, ["vddh_track_y_um"]),
                    ("width", nm(g[2]), t.nm("vddh_width_um"), um, ["vddh_width_um"])]
        elif item == "pins":
            want = [("layer", g[0], t.words["pin_layer"][0], str, ["pin_layer"]),
                    ("offset", nm(g[1]), t.nm("pin_track_offset_um"), um, ["pin_track_offset_um"]),
                    ("pitch", nm(g[2]), t.nm("pin_track_pitch_um"), um, ["pin_track_pitch_um"])]
        elif item == "NWell gap":
            gap, edge, says_hv = t.nm("nwell_gap_um"), t.nm("hv_nwell_edge_um"), g[0] is not None
            if has_hv is not None and says_hv != has_hv:
                out.append(f"{where}: {'a' if says_hv else 'no'} 3.3 V NWell, the GDS has "
                           f"{'one' if has_hv else 'none'}")
            want = ([("gap", nm(g[0]), gap, um, ["nwell_gap_um"]),
                     ("3.3 V NWell to the right edge", nm(g[1] or "0"), edge, um, ["hv_nwell_edge_um"])]
                    if says_hv else
                    [("1.2 V NWell to the right edge", nm(g[2]), gap - edge, um,
                      ["nwell_gap_um", "hv_nwell_edge_um"]),
                     ("gap", nm(g[3]), gap, um, ["nwell_gap_um"])])
        else:
            want = [("tap", tap if re.search(rf"\b{tap}\b", value) else "none", tap, str, ["taps"])
                    for tap in t.words["taps"]]
        for label, got, exp, fmt, keys in want:
            if got != exp:
                out.append(f"{where}: {label} {fmt(got)}, want {fmt(exp)}"
                           + (f" ({t.say(*keys)})" if keys else ""))
    return out


def check(template, cell: str, gds=None, lef=None, datasheet=None) -> list:
    """Misses of the written slice's GDS / LEF / datasheet against the template (module doc);
    [] when it is drawn as the template says. InputError on an input it cannot read."""
    if gds is None and lef is None:
        raise InputError("give a GDS or a LEF (or both)")
    t = read_template(template)
    misses, widths, has_hv = [], {}, None
    if gds is not None:
        m, widths["GDS"], has_hv = gds_misses(t, cell, gds)
        misses += [f"GDS: {x}" for x in m]
    if lef is not None:
        m, widths["LEF"] = lef_misses(t, cell, lef)
        misses += m
    if datasheet is not None:
        misses += datasheet_misses(t, datasheet, widths, has_hv)
    return misses


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--gds")
    ap.add_argument("--lef")
    ap.add_argument("--datasheet")
    ap.add_argument("--template", default=str(cells.TEMPLATE))
    a = ap.parse_args(argv)
    try:
        misses = check(a.template, a.cell, a.gds, a.lef, a.datasheet)
    except InputError as exc:
        print(f"ERROR {exc}", file=sys.stderr)
        print(f"template_check {a.cell}: FAIL")
        return 1
    for miss in misses:
        print(f"MISS {miss}")
    print(f"template_check {a.cell}: {'FAIL' if misses else 'PASS'}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
