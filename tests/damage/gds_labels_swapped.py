"""DELIBERATE TEST BUG: a KLayout script that damages a copy of a GDS, never the product.

Breaks: two pins trade names. Every label text of the one net becomes the other's and back
(on every label layer, where each label lies): the layout's pin that the schematic calls D
now carries the name CLK, as if the layout's labels had been placed on each other's pins.
LVS pairs pins by name and must find the mismatch; an extraction of the copy names its ports
by these labels, so a simulation of it drives the wrong pins.
"""
import klayout.db as db

from planted import flat_copy


def swap_labels(ly: db.Layout, cell: db.Cell, net_a: str, net_b: str) -> int:
    """Exchange the texts net_a and net_b of every label in `cell`; the number of labels
    renamed. ValueError when either name labels nothing (no swap is made then)."""
    found = {net_a: [], net_b: []}
    for li in ly.layer_indexes():
        for shape in cell.shapes(li).each(db.Shapes.STexts):
            if shape.text_string in found:
                found[shape.text_string].append(shape)
    missing = [n for n, shapes in found.items() if not shapes]
    if missing:
        raise ValueError(f"no label {missing} in {cell.name}")
    for name, other in ((net_a, net_b), (net_b, net_a)):
        for shape in found[name]:
            shape.text_string = other
    return len(found[net_a]) + len(found[net_b])


def apply(src_gds, cell_name, out_gds, net_a, net_b) -> int:
    """A flat copy of cell_name with the labels of net_a and net_b exchanged, written to
    out_gds; the number of labels renamed."""
    ly, top = flat_copy(src_gds, cell_name)
    n = swap_labels(ly, top, net_a, net_b)
    ly.write(str(out_gds))
    return n
