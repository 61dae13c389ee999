# ----------------------------------------------------------------------------
# tapcell.py  tapcell -distance for a block of built cells
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from cellgen.diffusion import DiffusionError, widest_run
from cellgen.netlist import NetlistError, read_netlist
from cellgen.rules import RuleError, load_rules
from cellgen.template import make_template, tap_distance


def logic_layouts(layouts, cells_folder):
    """The layouts whose cell netlist holds a transistor (no tap or fill)."""
    logic = []
    for path in layouts:
        netlist = Path(cells_folder) / f"{Path(path).stem}.spice"
        if not netlist.is_file():
            raise RuleError(f"{Path(path).name} has no netlist in {cells_folder}")
        if read_netlist(netlist).devices:
            logic.append(path)
    if not logic:
        raise RuleError("no built cell holds a transistor")
    return logic


def block_distance(layouts, cells_folder, rules):
    """Return tapcell's -distance in nm for a block made of the given cells."""
    _, width = widest_run(logic_layouts(layouts, cells_folder), rules.layer("Activ"))
    return tap_distance(make_template(rules), width)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cellgen.tapcell")
    parser.add_argument("--cells", default="cells", help="folder of the cell netlists")
    parser.add_argument("layouts", nargs="+", help="built GDS of every cell of the block")
    args = parser.parse_args(argv)

    try:
        distance = block_distance([Path(p) for p in args.layouts], args.cells, load_rules())
    except (RuleError, DiffusionError, NetlistError) as error:
        print(f"tapcell: {error}", file=sys.stderr)
        return 1
    print(f"{distance / 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
