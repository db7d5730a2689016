"""DELIBERATE TEST BUG: a KLayout script that damages a copy of a GDS, never the product.

Breaks: two nets are joined. From the labels of the two nets (each on the metal it labels),
via stacks rise to a route metal (the higher of the two, or the one above when both are on
one metal) and an L-shaped path on it joins them: a short, for LVS to find. DRC is not the
point: the path is 0.30 um wide and runs wherever the two labels lie.
"""
import klayout.db as db

from planted import LABEL_DATATYPES, METALS, VIAS_ABOVE, flat_copy

SHORT_WIDTH_UM = 0.30                 # wide enough to be a real conductor
VIA_SIZE_UM = 0.19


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
    """Join the nets labelled net_a and net_b in `cell`; returns the route metal's GDS layer."""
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


def apply(src_gds, cell_name, out_gds, net_a, net_b) -> int:
    """A flat copy of cell_name from src_gds with net_a and net_b shorted, written to out_gds;
    the route metal's GDS layer."""
    ly, top = flat_copy(src_gds, cell_name)
    metal = short_nets(ly, top, net_a, net_b)
    ly.write(str(out_gds))
    return metal
