# ----------------------------------------------------------------------------
# measure.py  enclosures and spaces read back from a drawn cell
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb

SIDES = ("left", "bottom", "right", "top")


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- reading
def open_cell(path, name):
    """The layout of a built GDS and its cell of that name, on a 1 nm grid."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{name}: no layout {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{name}: cannot read {path}: {error}") from error
    cell = layout.cell(name)
    if cell is None:
        raise MeasureError(f"{name}: {path} holds no cell {name}")
    if layout.dbu != 0.001:
        raise MeasureError(f"{name}: {path} has a database unit of {layout.dbu} um, not 1 nm")
    return layout, cell


def read_cell(path, name, rules, layers=("Activ", "pSD", "NWell", "GatPoly")):
    """The merged drawing of each named layer of one cell in a GDS, in nm."""
    layout, cell = open_cell(path, name)
    found = {}
    for layer in layers:
        index = layout.find_layer(*rules.layer(layer))
        region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
        found[layer] = region.merged()
    return found


# ---------------------------------------------------------------- measures
def margins(inner, outer):
    """How far the one box of outer over inner reaches past each side of inner:
    (left, bottom, right, top), negative where it stops short."""
    pieces = list(outer.interacting(kdb.Region(inner)).each())
    if not pieces:
        raise MeasureError(f"nothing lies over {inner}")
    if len(pieces) > 1:
        raise MeasureError(f"{len(pieces)} shapes lie over {inner}, not one")
    if not pieces[0].is_box():
        raise MeasureError(f"the shape over {inner} is not a box: {pieces[0]}")
    box = pieces[0].bbox()
    return (inner.left - box.left, inner.bottom - box.bottom,
            box.right - inner.right, box.top - inner.top)


def space(inner, outer, reach):
    """The least distance from a box to any shape of outer, 0 where they touch
    or overlap, and reach where nothing lies nearer."""
    near = kdb.Region(inner)
    if not outer.interacting(near).is_empty():
        return 0
    pairs = near.separation_check(outer, reach)
    return min((pair.distance() for pair in pairs.each()), default=reach)


def shortfalls(measured, least):
    """The sides of a margins tuple that fall below their least values."""
    return [(side, value, limit) for side, value, limit in zip(SIDES, measured, least) if value < limit]
