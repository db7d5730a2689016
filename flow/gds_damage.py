"""Deliberately damaged copies of a GDS, so tests can prove DRC and LVS catch real faults.

spacing cut:  find the closest same-layer pair near its space rule and move one shape so
              the gap becomes half the rule (a DRC fault).
short:        join the nets of two pin labels with vias and a metal path (an LVS fault).
only contact: remove the one Cont of a poly strap or diffusion that has exactly one, where
              that leaves some transistor (all its fingers) without that terminal's net
              (an LVS and a function fault).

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
# Front end (sg13g2.map): Activ, GatPoly, Cont, pSD (P+ diffusion), ThickGateOx (3.3 V devices).
ACTIV, GATPOLY, CONT, PSD, THICKGATEOX = (1, 0), (5, 0), (6, 0), (14, 0), (44, 0)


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


# ---- the only contact of a node ---------------------------------------------------------

@dataclass
class OnlyContact:
    contact: db.Box      # the Cont removed (dbu)
    piece: str           # "gate" (a poly strap with its gate fingers) or "diffusion"
    net: str             # the net the contact joined the piece to (its label, else net<id>)
    lost: list           # [(type, gate net, (S/D nets))]: transistor classes left with no finger
    lost_gate_um2: float # their gate area
    candidates: int      # contacts that were the only one of their piece and lost a class


def _net_name(net) -> str:
    return net.name or f"net{net.cluster_id}"


def only_contact(ly: db.Layout, cell: db.Cell) -> OnlyContact:
    """The Cont to remove: among the contacts that are the only one of their conductor piece
    (a poly strap with its gate fingers, or a source/drain diffusion between gates), the one
    whose piece carries a terminal of every finger of some transistor. A transistor here is
    the set of gate fingers of one type (n/p, thin/thick oxide) with one gate net and one pair
    of source/drain nets, as the cell's own connectivity (Cont, Metal1..Metal5 and their vias,
    pin labels) joins them; fingers in parallel elsewhere would keep the function, so such a
    contact is no candidate. Of the candidates, the one that strands the most gate area; ties
    go to the lowest, then leftmost contact. Read-only: drop_only_contact removes it.
    ValueError when no contact qualifies."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))

    def layer(ld, name):
        li = ly.find_layer(*ld)
        if li is None:
            li = ly.layer(*ld)      # absent in this cell: an empty layer keeps the code uniform
        return l2n.make_layer(li, name)

    act, poly, cont = layer(ACTIV, "activ"), layer(GATPOLY, "gatpoly"), layer(CONT, "cont")
    sd = act - poly
    l2n.register(sd, "sd")
    conductors = [sd, poly, cont]
    l2n.connect(sd, cont)
    l2n.connect(poly, cont)
    below = cont
    for k, metal in enumerate(METALS):
        m = layer((metal, 0), f"metal{k + 1}")
        l2n.connect(below, m)
        for dt in LABEL_DATATYPES:
            li = ly.find_layer(metal, dt)
            if li is not None:
                l2n.connect(m, l2n.make_text_layer(li, f"label{k + 1}_{dt}"))
        conductors.append(m)
        if k < len(VIAS_ABOVE):
            below = layer((VIAS_ABOVE[k], 0), f"via{k + 1}")
            l2n.connect(m, below)
            conductors.append(below)
    for c in conductors:
        l2n.connect(c)
    l2n.extract_netlist()

    def flat(ld):
        li = ly.find_layer(*ld)
        return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))

    f_act, f_poly, f_cont = flat(ACTIV), flat(GATPOLY).merged(), flat(CONT)
    f_psd, f_tgo = flat(PSD), flat(THICKGATEOX)
    f_sd = (f_act - f_poly).merged()
    fingers = (f_act & f_poly).merged()
    sd_pieces, poly_pieces = list(f_sd.each()), list(f_poly.each())

    def net_at(region, poly):
        # a point inside the piece: the centre of its first trapezoid is always interior
        inner = db.Region(poly).decompose_trapezoids_to_region()
        pt = next(inner.each()).bbox().center()
        net = l2n.probe_net(region, pt)
        return _net_name(net) if net is not None else None

    nets = {}
    for kind, region, pieces in (("gate", poly, poly_pieces), ("diffusion", sd, sd_pieces)):
        for k, pc in enumerate(pieces):
            nets[(kind, k)] = net_at(region, pc)

    def index_of(pieces, reg):
        return [k for k, pc in enumerate(pieces) if not db.Region(pc).interacting(reg).is_empty()]

    devices = []        # (class key, gate piece index, sd piece indices, gate area dbu^2)
    for f in fingers.each():
        fr = db.Region(f)
        gate = index_of(poly_pieces, fr)
        sds = index_of(sd_pieces, fr)
        if len(gate) != 1 or len(sds) != 2:
            continue        # not a transistor finger (no two diffusions beside it)
        kind = ("p" if not f_psd.interacting(fr).is_empty() else "n") + \
               ("hv" if not f_tgo.interacting(fr).is_empty() else "lv")
        key = (kind, nets[("gate", gate[0])], tuple(sorted(nets[("diffusion", s)] for s in sds)))
        devices.append((key, gate[0], sds, f.area()))
    if not devices:
        raise ValueError(f"{cell.name}: no transistor fingers (Activ crossed by GatPoly)")

    best = None
    count = 0
    for kind, pieces in (("gate", poly_pieces), ("diffusion", sd_pieces)):
        for k, pc in enumerate(pieces):
            conts = f_cont.interacting(db.Region(pc))
            if conts.count() != 1:
                continue
            hit = [d for d in devices if (d[1] == k if kind == "gate" else k in d[2])]
            hit_keys = {d[0] for d in hit}
            lost = sorted(key for key in hit_keys
                          if all(d in hit for d in devices if d[0] == key))
            if not lost:
                continue
            count += 1
            area = sum(d[3] for d in devices if d[0] in lost)
            box = next(conts.each()).bbox()
            rank = (-area, box.bottom, box.left)
            if best is None or rank < best[0]:
                best = (rank, box, kind, nets[(kind, k)], lost, area)
    if best is None:
        raise ValueError(f"{cell.name}: no contact is the only one of a piece that alone "
                         "carries a transistor's terminal")
    _, box, kind, net, lost, area = best
    return OnlyContact(box, kind, net, lost, area * ly.dbu ** 2, count)


def drop_only_contact(ly: db.Layout, cell: db.Cell) -> OnlyContact:
    """Remove the contact only_contact() names from a flat cell (damage_only_contact
    flattens a copy)."""
    choice = only_contact(ly, cell)
    li = ly.find_layer(*CONT)
    gone = [s for s in cell.shapes(li).each() if s.polygon.bbox() == choice.contact]
    if len(gone) != 1:
        raise ValueError(f"{cell.name}: {len(gone)} Cont shapes at {choice.contact}, expected 1")
    cell.shapes(li).erase(gone[0])
    return choice


def damage_only_contact(src_gds, cell_name, out_gds) -> OnlyContact:
    ly, top = _flat_copy(Path(src_gds), cell_name)
    choice = drop_only_contact(ly, top)
    ly.write(str(out_gds))
    return choice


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
    oc = sub.add_parser("only-contact")
    oc.add_argument("gds"), oc.add_argument("cell"), oc.add_argument("out")
    a = ap.parse_args(argv)
    if a.kind == "only-contact":
        c = damage_only_contact(a.gds, a.cell, a.out)
        print(f"removed the only Cont {c.contact} of a {c.piece} piece on {c.net}; "
              f"transistors left without it: {c.lost} ({c.lost_gate_um2:.3f} um2 of gate; "
              f"{c.candidates} candidates)")
    elif a.kind == "spacing":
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
