# ----------------------------------------------------------------------------
# arrange.py  staggered rows of built cells for the kit's DRC
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from cellgen.draw import TAP_NAME
from cellgen.measure import MeasureError, open_cell
from cellgen.rules import load_rules, RuleError
from cellgen.template import CELL_HEIGHT, make_template, tap_room

TOP = "arrangement"
GAP = 10000


class ArrangeError(Exception):
    pass


@dataclass(frozen=True)
class Block:
    """One ordered pair in three rows; parted where a tap stands between them."""
    left:   tuple
    right:  tuple
    box:    kdb.Box
    parted: bool = False

    @property
    def name(self):
        return " | ".join(f"{name}{' MY' if flipped else ''}" for name, flipped in (self.left, self.right))


# ---------------------------------------------------------------- cells
def read_cells(build, names, rules):
    """Copy each built cell into one layout: (layout, {name: cell}, {name: width})."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    boundary = rules.layer("prBoundary", "boundary")
    cells, widths = {}, {}
    for name in names:
        path = Path(build) / "gds" / f"{name}.gds"
        try:
            source, found = open_cell(path, name)
        except MeasureError as error:
            raise ArrangeError(str(error)) from error
        outline = kdb.Region(found.begin_shapes_rec(source.layer(*boundary))).bbox()
        if outline.empty() or outline.left != 0 or outline.bottom != 0 or outline.height() != CELL_HEIGHT:
            raise ArrangeError(f"{name}: the boundary in {path} is not a row cell's, {outline}")
        cell = layout.create_cell(name)
        cell.copy_tree(found)
        cells[name], widths[name] = cell, outline.width()
    return layout, cells, widths


def row_cells(build, netlists):
    """Every cell with a layout in build/gds. Each netlist must have one."""
    built = {path.stem for path in (Path(build) / "gds").glob("*.gds")}
    wanted = {path.stem for path in Path(netlists).glob("*.spice")}
    missing = sorted(wanted - built)
    if missing:
        raise ArrangeError(f"no layout in {Path(build) / 'gds'} for {', '.join(missing)}")
    return sorted(built)


# ---------------------------------------------------------------- rows
def place(top, cell, width, x, y, mirrored, flipped):
    """One cell in the box from (x, y) to (x + width, y + height). mirrored is
    MY, about the cell's vertical axis; flipped is MX, as in a flipped row."""
    rotation = 2 if mirrored else 0
    dx = x + width if mirrored else x
    dy = y + CELL_HEIGHT if flipped else y
    top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(rotation, mirrored != flipped, dx, dy)))


def lay_row(top, cells, widths, entries, x, y, flipped):
    for name, mirrored in entries:
        place(top, cells[name], widths[name], x, y, mirrored, flipped)
        x += widths[name]


def lay_block(top, cells, widths, tap, left, right, x, y, room):
    """left then right in a row, with right then left in the flipped rows that
    share its VDD and its VSS rail, and a tap closing each row. The cells meet
    at one junction x in all three rows. A pair wider than room never stands
    between two taps of a block, so a tap parts it at the junction.
    Returns the block's box and whether it is parted."""
    ends = [(tap, False)], [(tap, True)]
    parted = widths[left[0]] + widths[right[0]] > room
    middle = [(tap, False)] if parted else []
    junction = x + widths[tap] + max(widths[left[0]], widths[right[0]])
    lay_row(top, cells, widths, ends[0] + [left] + middle + [right] + ends[1],
            junction - widths[tap] - widths[left[0]], y, False)
    for level in (y + CELL_HEIGHT, y - CELL_HEIGHT):
        lay_row(top, cells, widths, ends[0] + [right] + middle + [left] + ends[1],
                junction - widths[tap] - widths[right[0]], level, True)
    width = (3 if parted else 2) * widths[tap] + 2 * max(widths[left[0]], widths[right[0]])
    return kdb.Box(x, y - CELL_HEIGHT, x + width, y + 2 * CELL_HEIGHT), parted


def arrange(build, names, rules):
    """Every ordered pair of the named cells, each cell as drawn and mirrored,
    in blocks of three rows, a pair too wide for one gap between taps parted
    by a tap. Returns (layout, top cell, blocks)."""
    taps = [name for name in names if TAP_NAME.search(name)]
    if not taps:
        raise ArrangeError(f"no tap among {', '.join(names)}")
    layout, cells, widths = read_cells(build, names, rules)
    top = layout.create_cell(TOP)
    oriented = [(name, mirrored) for name in names for mirrored in (False, True)]
    pairs = [(left, right) for left in oriented for right in oriented]

    pitch_x = 3 * widths[taps[0]] + 2 * max(widths.values()) + GAP
    room = tap_room(make_template(rules))
    pitch_y = 3 * CELL_HEIGHT + GAP
    columns = max(1, int(len(pairs) ** 0.5))
    blocks = []
    for index, (left, right) in enumerate(pairs):
        x, y = (index % columns) * pitch_x, (index // columns) * pitch_y
        box, parted = lay_block(top, cells, widths, taps[0], left, right, x, y, room)
        blocks.append(Block(left, right, box, parted))
    return layout, top, blocks


def block_of(blocks, box):
    """The block that holds the centre of a marker box, or else the nearest."""
    centre = box.center()

    def distance(block):
        b = block.box
        return max(b.left - centre.x, centre.x - b.right, 0) + max(b.bottom - centre.y, centre.y - b.top, 0)

    return min(blocks, key=distance)


def write(layout, top, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    top.flatten(True)
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    options.select_cell(top.cell_index())
    layout.write(str(path), options)


# ---------------------------------------------------------------- command
def main(argv=None):
    parser = argparse.ArgumentParser(description="staggered rows of built cells for the kit's DRC")
    parser.add_argument("--build", default="build")
    parser.add_argument("--cells", nargs="*", help="cell names (default: every cell in BUILD/gds)")
    parser.add_argument("--netlists", default="cells", help="folder of the NAME.spice netlists")
    parser.add_argument("--out", default=None, help="GDS to write (default BUILD/arrange/arrangement.gds)")
    args = parser.parse_args(argv)
    out = Path(args.out) if args.out else Path(args.build) / "arrange" / f"{TOP}.gds"
    try:
        rules = load_rules()
        names = args.cells or row_cells(args.build, args.netlists)
        layout, top, blocks = arrange(args.build, names, rules)
        write(layout, top, out)
    except (RuleError, ArrangeError) as error:
        print(f"arrange: {error}", file=sys.stderr)
        return 1
    print(f"arrange: {len(blocks)} blocks of {len(names)} cells in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
