"""DELIBERATE TEST BUG: a KLayout script that damages a copy of a GDS, never the product.

Breaks: the substrate ties in the ThickGateOx. Every ptap (Activ under pSD that no GatPoly
crosses, outside NWell) that overlaps ThickGateOx is removed with its Conts, on a flat copy of
the cell; the ties outside ThickGateOx stay. The 3.3 V NMOS then have only the 1.2 V side's
ties to be near: the latch-up rule (LU.b, a device's greatest distance to a ptap) is the one
this is meant to break, once the cell is wide enough.
"""
import klayout.db as db

from planted import ACTIV, CONT, GATPOLY, PSD, THICKGATEOX, flat_copy

NWELL = (31, 0)


def apply(src_gds, cell_name, out_gds) -> int:
    """A flat copy of cell_name from src_gds without its ptaps in ThickGateOx, written to
    out_gds; how many Activ shapes went (ValueError if none)."""
    ly, top = flat_copy(src_gds, cell_name)

    def region(ld):
        li = ly.find_layer(*ld)
        return db.Region() if li is None else db.Region(top.shapes(li))

    tgo, psd, poly, nwell = region(THICKGATEOX), region(PSD), region(GATPOLY), region(NWELL)
    act_li, cont_li = ly.find_layer(*ACTIV), ly.find_layer(*CONT)
    ties, keep = [], []
    for s in top.shapes(act_li).each():
        r = db.Region(s.polygon)
        tie = not r.overlapping(tgo).is_empty() and not r.inside(psd).is_empty() and \
            r.interacting(poly).is_empty() and r.interacting(nwell).is_empty()
        (ties if tie else keep).append(s.polygon)
    if not ties:
        raise ValueError(f"{cell_name}: no ptap inside ThickGateOx")
    gone = db.Region(ties)
    conts = [s.polygon for s in top.shapes(cont_li).each() if db.Region(s.polygon).inside(gone).is_empty()]
    for li, polys in ((act_li, keep), (cont_li, conts)):
        top.shapes(li).clear()
        for q in polys:
            top.shapes(li).insert(q)
    ly.write(str(out_gds))
    return len(ties)
