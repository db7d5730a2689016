"""Abutment arrays, to prove slices tile without DRC errors at their seams.

build_array: one cell. Columns are `rows` cells stacked at the prBoundary height (R0: slices
share VSS rails); a second column is the mirror image (MY, x -> -x) placed so the two
prBoundaries touch. `flip_rows` mirrors every other row about x (MX), the convention of
ordinary standard cells with VDD on one edge, so kit cells can exercise the same driver.

build_mixed_array: several cells of one height and different widths. The construction is
the block's: there the column is right-aligned at the core's right edge (macro_place.tcl),
its 1.2 V left edges face core rows (cut row by row, so a ragged left edge is what the
block has anyway) and its 3.3 V right edges face out. So here the R0 column is right-aligned
on a straight seam x = X (X = its widest slice), and the second column is mirrored (MY) with
its right edges on the same seam: every slice's right edge meets the right edge of the
slice beside it, whatever the two widths, and the ragged edges are the two outer (core)
sides. (Left-aligned columns would make the seam ragged: a narrow slice's mirror could not
meet a wide one's right edge, and the narrow mirror's edge would face the wide slice's
interior above or below.) mixed_rows(cells) orders the rows so that every ordered pair of
cells (a, b), a == b included, is stacked (b directly above a) in both columns and side by
side (a R0 | b MY) in some row: an Euler circuit of the complete directed graph (with
loops) on the cells, the mirrored column the same circuit one step on.
"""
import argparse
import sys
from pathlib import Path

import klayout.db as db

PR_BOUNDARY = (189, 4)


def pr_boundary(ly: db.Layout, cell: db.Cell) -> db.Box:
    li = ly.find_layer(*PR_BOUNDARY)
    box = db.Box() if li is None else cell.bbox_per_layer(li)
    if box.empty():
        raise ValueError(f"{cell.name} has no prBoundary {PR_BOUNDARY[0]}/{PR_BOUNDARY[1]}")
    return box


def _prune_to(ly: db.Layout, top: db.Cell) -> None:
    """Keep only `top` and what it uses, so the file has a single top cell."""
    for other in [c.cell_index() for c in ly.top_cells() if c.cell_index() != top.cell_index()]:
        ly.prune_cell(other, -1)


def build_array(cell_gds, cell_name: str, out_gds, rows: int = 3, cols: int = 2,
                flip_rows: bool = False) -> str:
    """Write out_gds with top cell <cell>_array; returns the top cell name."""
    if rows < 1 or cols not in (1, 2):
        raise ValueError("rows >= 1 and cols in (1, 2)")
    ly = db.Layout()
    ly.read(str(cell_gds))
    if not ly.has_cell(cell_name):
        raise KeyError(f"{cell_name} not in {cell_gds}")
    cell = ly.cell(cell_name)
    bnd = pr_boundary(ly, cell)
    top_name = f"{cell_name}_array"
    if ly.has_cell(top_name):
        raise ValueError(f"{top_name} already in {cell_gds}")
    top = ly.create_cell(top_name)
    for r in range(rows):
        flip = flip_rows and r % 2 == 1
        # MX maps y -> -y: shift so the flipped boundary spans the same row slot.
        y = r * bnd.height() + ((bnd.top + bnd.bottom) if flip else 0)
        row_orient = db.Trans.M0 if flip else db.Trans.R0
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, y) * row_orient))
        if cols == 2:
            # MY: x -> -x, then shift so the mirrored left edge (-right) meets the right edge.
            mirror = db.Trans.R180 if flip else db.Trans.M90
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(2 * bnd.right, y) * mirror))
    _prune_to(ly, top)
    ly.write(str(out_gds))
    return top_name


def mixed_rows(cells) -> list:
    """[(left cell, right cell)] bottom to top, len(cells)**2 + 1 rows: the left column runs
    an Euler circuit of every ordered pair of cells (loops included) and closes it, the right
    column runs the same circuit one step on, so each ordered pair (a, b) is stacked in both
    columns and stands side by side (a | b mirrored) at least once."""
    cells = list(dict.fromkeys(cells))
    if not cells:
        raise ValueError("no cells")
    # Hierholzer on the complete digraph with loops: every vertex has in = out degree.
    unused = {a: list(cells) for a in cells}
    stack, circuit = [cells[0]], []
    while stack:
        v = stack[-1]
        if unused[v]:
            stack.append(unused[v].pop())
        else:
            circuit.append(stack.pop())
    circuit.reverse()              # n*n edges: n*n + 1 vertices, first == last
    loop = circuit[:-1]
    n = len(loop)
    return [(loop[i % n], loop[(i + 1) % n]) for i in range(n + 1)]


def build_mixed_array(gds_of: dict, rows, out_gds, top_name: str = "mixed_array") -> str:
    """Write out_gds with top cell `top_name`: rows [(left, right or None)] bottom to top,
    cells read from gds_of[cell]. Left slices R0, right edges on the seam x = X (the widest
    left slice); right slices MY, right edges on the same seam. All slices one height.
    Returns the top cell name."""
    rows = list(rows)
    if not rows:
        raise ValueError("no rows")
    ly = db.Layout()
    for cell, gds in gds_of.items():
        ly.read(str(gds))
        if not ly.has_cell(cell):
            raise KeyError(f"{cell} not in {gds}")
    if ly.has_cell(top_name):
        raise ValueError(f"{top_name} already in {list(gds_of.values())}")
    used = {c for row in rows for c in row if c is not None}
    missing = used - set(gds_of)
    if missing:
        raise KeyError(f"no GDS for {sorted(missing)}")
    bnd = {c: pr_boundary(ly, ly.cell(c)) for c in used}
    heights = {b.height() for b in bnd.values()}
    if len(heights) != 1:
        raise ValueError(f"slices of different heights: { {c: b.height() for c, b in bnd.items()} }")
    h = heights.pop()
    seam = max(bnd[left].width() for left, _ in rows)
    top = ly.create_cell(top_name)
    for r, (left, right) in enumerate(rows):
        y = r * h
        b = bnd[left]
        top.insert(db.CellInstArray(ly.cell(left).cell_index(), db.Trans(seam - b.right, y - b.bottom)))
        if right is not None:
            b = bnd[right]
            # MY maps x -> -x: the right edge b.right lands on -b.right, shifted onto the seam.
            top.insert(db.CellInstArray(ly.cell(right).cell_index(),
                                        db.Trans(db.Trans.M90, seam + b.right, y - b.bottom)))
    _prune_to(ly, top)
    ly.write(str(out_gds))
    return top_name


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Abutment array GDS of one cell, or (--mixed) of several.")
    ap.add_argument("gds", help="GDS of the cell; with --mixed, CELL=GDS pairs follow instead")
    ap.add_argument("cell", nargs="?")
    ap.add_argument("out", nargs="?")
    ap.add_argument("--rows", type=int, default=3)
    ap.add_argument("--cols", type=int, default=2)
    ap.add_argument("--flip_rows", action="store_true")
    ap.add_argument("--mixed", nargs="+", metavar="CELL=GDS",
                    help="mixed array of these cells (rows from mixed_rows); positional: OUT")
    a = ap.parse_args(argv)
    if a.mixed:
        gds_of = dict(m.split("=", 1) for m in a.mixed)
        top = build_mixed_array(gds_of, mixed_rows(list(gds_of)), a.gds)
        print(f"{a.gds}: top cell {top}")
        return 0
    if a.cell is None or a.out is None:
        ap.error("GDS CELL OUT wanted")
    top = build_array(a.gds, a.cell, a.out, a.rows, a.cols, a.flip_rows)
    print(f"{a.out}: top cell {top}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
