"""Contact cuts in the heads of a drawn cell's poly resistors, read from its GDS."""

import os

import klayout.db as db

POLY = (66, 20)
RESISTOR = (66, 13)  # poly resistor marker over each body
LICON = (66, 44)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def head_cuts(layout, cell):
    """Cut count of every resistor head, sorted: the poly beyond each body, with the licon on it."""
    bodies = region(layout, cell, RESISTOR).merged()
    if bodies.is_empty():
        raise ValueError(f"{cell.name}: no poly resistor bodies")
    poly = region(layout, cell, POLY)
    cuts = region(layout, cell, LICON) & poly
    counts = []
    for head in (poly - bodies).merged().interacting(bodies).each():
        counts.append(cuts.interacting(db.Region(head)).count())
    if len(counts) < 2 * bodies.count():
        raise ValueError(f"{cell.name}: {bodies.count()} resistor bodies but {len(counts)} heads")
    return sorted(counts)


def read_head_cuts(path):
    """head_cuts of the top cell of a GDS file."""
    if not os.path.isfile(path):
        raise OSError(f"no layout {path}")
    layout = db.Layout()
    layout.read(path)
    return head_cuts(layout, layout.top_cell())
