"""Deliberately damaged copies of a GDS, so tests can prove DRC and LVS catch real faults.

spacing cut:  find the closest same-layer pair near its space rule and move one shape so
              the gap becomes half the rule (a DRC fault).
short:        join the nets of two pin labels with vias and a metal path (an LVS fault).

All work on any cell from its own geometry and labels; nothing is tied to one layout.
Line pairs: a small layout of two-line structures at, or one grid step under, a width and
a space rule, so a test can show the kit deck passes the one and names the rule of the other.
"""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from flow.kit import rule_um

# SG13G2 metal stack (sg13g2.map): drawing X/0, label X/25, and the via above each metal.
METALS = [8, 10, 30, 50, 67]          # Metal1..Metal5
VIAS_ABOVE = [19, 29, 49, 66]         # Via1..Via4 (Via k joins METALS[k] and METALS[k+1])
LABEL_DATATYPES = (25, 0)
SHORT_WIDTH_UM = 0.30                 # wide enough to be a real conductor, DRC is not the point
VIA_SIZE_UM = 0.19


def _flat_copy(src_gds: Path, cell_name: str):
    """Layout holding only a flattened copy of cell_name, so every shape is editable."""
    src = db.Layout()
    src.read(str(src_gds))
    if not src.has_cell(cell_name):
        raise KeyError(f"{cell_name} not in {src_gds}")
    ly = db.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell(cell_name)
    top.copy_tree(src.cell(cell_name))
    top.flatten(True)
    return ly, top


@dataclass
class SpacingCut:
    layer: tuple
    rule_um: float
    old_space_um: float
    new_space_um: float
    moved_bbox: db.Box
    shift: db.Vector


def _owner(polys, edge):
    mid = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
    return next(p for p in polys if p.inside(mid))


def cut_spacing(ly: db.Layout, cell: db.Cell, layer=(8, 0), rule=0.18) -> SpacingCut:
    """Move one polygon of `layer` toward its nearest neighbour so their space is rule/2.

    Takes the closest pair of facing, axis-parallel edges whose space is at least the rule
    (the drawn minimum or near it), so the result is a clean, single spacing violation.
    Edits the cell's own shapes only: pass a flat cell (damage_spacing flattens a copy)."""
    li = ly.find_layer(*layer)
    if li is None:
        raise ValueError(f"no layer {layer}")
    rule_dbu = int(round(rule / ly.dbu))
    merged = db.Region(cell.shapes(li)).merged()
    polys = list(merged.each())
    # Probe at twice the rule: pairs found there but not below the rule are drawn-clean.
    pairs = merged.space_check(2 * rule_dbu)
    best = None
    for ep in pairs.each():
        e1, e2 = ep.first, ep.second
        dist = ep.distance()
        if dist < rule_dbu:
            continue
        vertical = e1.dx() == 0 and e2.dx() == 0
        horizontal = e1.dy() == 0 and e2.dy() == 0
        if not (vertical or horizontal):
            continue
        gap = abs(e2.p1.x - e1.p1.x) if vertical else abs(e2.p1.y - e1.p1.y)
        if gap != dist:          # edges only meet corner to corner; not a facing pair
            continue
        if _owner(polys, e1) is _owner(polys, e2):   # a notch: no shape to move apart
            continue
        if best is None or dist < best[0]:
            best = (dist, e1, e2, vertical)
    if best is None:
        raise ValueError(f"no facing pair on {layer} spaced between {rule} and {2 * rule} um")
    dist, e1, e2, vertical = best
    owner = _owner(polys, e1)
    step = dist - rule_dbu // 2
    if vertical:
        shift = db.Vector(step if e2.p1.x > e1.p1.x else -step, 0)
    else:
        shift = db.Vector(0, step if e2.p1.y > e1.p1.y else -step)
    cell.shapes(li).clear()
    for p in polys:
        cell.shapes(li).insert(p.moved(shift) if p is owner else p)
    return SpacingCut(layer, rule, dist * ly.dbu, (dist - step) * ly.dbu, owner.bbox(), shift)


def _pin_anchor(ly: db.Layout, cell: db.Cell, net: str):
    """(metal index, label point) of the first label named `net` lying on its metal."""
    for k, metal in enumerate(METALS):
        draw = ly.find_layer(metal, 0)
        if draw is None:
            continue
        region = db.Region(cell.begin_shapes_rec(draw))
        for dt in LABEL_DATATYPES:
            lab = ly.find_layer(metal, dt)
            if lab is None:
                continue
            it = cell.begin_shapes_rec(lab)
            while not it.at_end():
                s = it.shape()
                if s.is_text() and s.text_string == net:
                    pt = it.trans() * s.text_pos
                    probe = db.Region(db.Box(pt, pt).enlarged(1, 1))
                    if not region.interacting(probe).is_empty():
                        return k, pt
                it.next()
    raise KeyError(f"no label {net!r} on a drawn metal in {cell.name}")


def short_nets(ly: db.Layout, cell: db.Cell, net_a: str, net_b: str) -> int:
    """Join the nets labelled net_a and net_b: via stacks at both labels up to a route
    metal, then an L-shaped path on it. Returns the route metal's GDS layer number."""
    ka, pa = _pin_anchor(ly, cell, net_a)
    kb, pb = _pin_anchor(ly, cell, net_b)
    route = max(ka, kb) if ka != kb else ka + 1
    if route >= len(METALS):
        raise ValueError("no metal above both pins to route the short on")
    half_via = int(round(VIA_SIZE_UM / ly.dbu / 2))
    half_w = int(round(SHORT_WIDTH_UM / ly.dbu / 2))
    for k, p in ((ka, pa), (kb, pb)):
        for level in range(k, route):
            via = ly.layer(VIAS_ABOVE[level], 0)
            cell.shapes(via).insert(db.Box(p, p).enlarged(half_via, half_via))
            upper = ly.layer(METALS[level + 1], 0)
            cell.shapes(upper).insert(db.Box(p, p).enlarged(half_w, half_w))
    corner = db.Point(pb.x, pa.y)
    metal = ly.layer(METALS[route], 0)
    for q1, q2 in ((pa, corner), (corner, pb)):
        cell.shapes(metal).insert(db.Box(q1, q2).enlarged(half_w, half_w))
    return METALS[route]


# ---- line pairs: width and space rules at, or past, their limit ----------------------------

@dataclass(frozen=True)
class LinePair:
    """Two parallel vertical lines on one layer: the left `left_nm` wide, the right `right_nm`,
    `space_nm` apart, both `length_nm` long."""
    layer: tuple
    left_nm: int
    right_nm: int
    space_nm: int
    length_nm: int


def draw_line_pairs(out_gds, top_name: str, pairs: list, apart_nm: int) -> list:
    """One cell holding the pairs left to right, `apart_nm` between neighbours; returns each
    pair's bounding box in um (left, bottom, right, top), in the pairs' order. Integer nm."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(top_name)
    x, boxes = 0, []
    for p in pairs:
        li = ly.layer(*p.layer)
        top.shapes(li).insert(db.Box(x, 0, x + p.left_nm, p.length_nm))
        x2 = x + p.left_nm + p.space_nm
        top.shapes(li).insert(db.Box(x2, 0, x2 + p.right_nm, p.length_nm))
        boxes.append((x * ly.dbu, 0.0, (x2 + p.right_nm) * ly.dbu, p.length_nm * ly.dbu))
        x = x2 + p.right_nm + apart_nm
    ly.write(str(out_gds))
    return boxes


def damage_spacing(src_gds, cell_name, out_gds, layer=(8, 0), rule_id="M1.b") -> SpacingCut:
    ly, top = _flat_copy(Path(src_gds), cell_name)
    cut = cut_spacing(ly, top, layer, rule_um(rule_id))
    ly.write(str(out_gds))
    return cut


def damage_short(src_gds, cell_name, out_gds, net_a, net_b) -> int:
    ly, top = _flat_copy(Path(src_gds), cell_name)
    metal = short_nets(ly, top, net_a, net_b)
    ly.write(str(out_gds))
    return metal


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="kind", required=True)
    sp = sub.add_parser("spacing")
    sp.add_argument("gds"), sp.add_argument("cell"), sp.add_argument("out")
    sp.add_argument("--layer", default="8/0", help="layer/datatype, default Metal1 8/0")
    sp.add_argument("--rule", default="M1.b", help="space rule id, default M1.b")
    sh = sub.add_parser("short")
    sh.add_argument("gds"), sh.add_argument("cell"), sh.add_argument("out")
    sh.add_argument("net_a"), sh.add_argument("net_b")
    a = ap.parse_args(argv)
    if a.kind == "spacing":
        layer = tuple(int(v) for v in a.layer.split("/"))
        cut = damage_spacing(a.gds, a.cell, a.out, layer, a.rule)
        print(f"spacing cut on {a.layer}: {cut.old_space_um:.3f} -> {cut.new_space_um:.3f} um "
              f"(rule {a.rule} = {cut.rule_um}), moved {cut.moved_bbox} by {cut.shift}")
    else:
        metal = damage_short(a.gds, a.cell, a.out, a.net_a, a.net_b)
        print(f"short {a.net_a}-{a.net_b} routed on layer {metal}/0")
    return 0


if __name__ == "__main__":
    sys.exit(main())
