"""DELIBERATE TEST BUG: a KLayout script that damages a copy of a GDS, never the product.

Breaks: the seam of an abutment array. Every mirrored instance of the array's top cell (the
second column, whose right edges meet the first column's on one seam) is moved right by
`gap_nm`, so the two columns no longer touch: the 3.3 V NWells that reach the seam from both
sides no longer merge.
"""
import klayout.db as db


def apply(src_gds, top_name: str, out_gds, gap_nm: int) -> int:
    """A copy of src_gds with top_name's mirrored instances moved gap_nm to the right,
    written to out_gds; how many were moved (ValueError if none)."""
    ly = db.Layout()
    ly.read(str(src_gds))
    if not ly.has_cell(top_name):
        raise KeyError(f"{top_name} not in {src_gds}")
    top = ly.cell(top_name)
    shift = db.Trans(db.Vector(int(round(gap_nm * 0.001 / ly.dbu)), 0))
    moved = [inst for inst in top.each_inst() if inst.trans.is_mirror()]
    if not moved:
        raise ValueError(f"{top_name}: no mirrored instance to move off the seam")
    for inst in moved:
        inst.transform(shift)
    ly.write(str(out_gds))
    return len(moved)
