"""DELIBERATE TEST BUG: a KLayout script that damages a copy of a GDS, never the product.

Breaks: one space rule. Of the pairs of facing, axis-parallel edges of different shapes on
one layer (Metal1 unless told) spaced between the rule and twice it, the closest is taken and
one of its shapes is moved toward the other until their space is half the rule: a single
spacing violation, on a flat copy of the cell.
"""
from dataclasses import dataclass

import klayout.db as db

from flow.kit import rule_um
from planted import flat_copy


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
    Edits the cell's own shapes only: pass a flat cell (apply flattens a copy)."""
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


def apply(src_gds, cell_name, out_gds, layer=(8, 0), rule_id="M1.b") -> SpacingCut:
    """A flat copy of cell_name from src_gds with its space `rule_id` cut, written to out_gds."""
    ly, top = flat_copy(src_gds, cell_name)
    cut = cut_spacing(ly, top, layer, rule_um(rule_id))
    ly.write(str(out_gds))
    return cut
