"""DELIBERATE TEST BUG: a KLayout script that damages a copy of a GDS, never the product.

Breaks: a node loses its only contact. Of the Conts that are the only one of their conductor
piece (a poly strap with its gate fingers, or a source/drain diffusion between gates), the
one whose piece carries a terminal of every finger of some transistor is removed: that
transistor's gate or diffusion is cut off its net (an LVS and a function fault).
The choice is made from the cell's own geometry and labels; nothing is tied to one layout.
"""
from dataclasses import dataclass

import klayout.db as db

from planted import ACTIV, CONT, GATPOLY, LABEL_DATATYPES, METALS, PSD, THICKGATEOX, VIAS_ABOVE, flat_copy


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
    """Remove the contact only_contact() names from a flat cell (apply flattens a copy)."""
    choice = only_contact(ly, cell)
    li = ly.find_layer(*CONT)
    gone = [s for s in cell.shapes(li).each() if s.polygon.bbox() == choice.contact]
    if len(gone) != 1:
        raise ValueError(f"{cell.name}: {len(gone)} Cont shapes at {choice.contact}, expected 1")
    cell.shapes(li).erase(gone[0])
    return choice


def apply(src_gds, cell_name, out_gds) -> OnlyContact:
    """A flat copy of cell_name from src_gds without the contact only_contact() names,
    written to out_gds; what was removed."""
    ly, top = flat_copy(src_gds, cell_name)
    choice = drop_only_contact(ly, top)
    ly.write(str(out_gds))
    return choice
