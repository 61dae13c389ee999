# ----------------------------------------------------------------------------
# diffusion.py  widest continuous diffusion run of built cells
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb


class DiffusionError(Exception):
    pass


def widest_run(paths, layer):
    """Return the cell name and width in nm of the widest merged Activ shape."""
    paths = [Path(p) for p in paths]
    if not paths:
        raise DiffusionError("no built cells to measure")

    widest = None
    for path in paths:
        width = cell_run(path, layer)
        if widest is None or width > widest[1]:
            widest = (path.stem, width)
    return widest


def cell_run(path, layer):
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DiffusionError(f"{path.name}: cannot read the layout: {error}") from error

    tops = layout.top_cells()
    if len(tops) != 1:
        raise DiffusionError(f"{path.name}: {len(tops)} top cells, one expected")

    index = layout.find_layer(*layer)
    region = kdb.Region() if index is None else kdb.Region(tops[0].begin_shapes_rec(index))
    if region.is_empty():
        raise DiffusionError(f"{path.name}: cell {tops[0].name} holds no Activ")
    to_nm = layout.dbu * 1000
    return max(round(polygon.bbox().width() * to_nm) for polygon in region.merged().each())
