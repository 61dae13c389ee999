# ----------------------------------------------------------------------------
# routed_cells.py  does the routed block use every row cell
# ----------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from collections import Counter
from pathlib import Path


class CheckError(Exception):
    pass


# ---------------------------------------------------------------- inputs
def library_cells(config):
    try:
        data = tomllib.loads(Path(config).read_text())
        cells = data["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CheckError(f"cannot read the cell list of {config}: {error}") from error
    if not cells or not all(isinstance(c, str) for c in cells):
        raise CheckError(f"{config} lists no cells")
    return list(cells)


def pending_uses(pending, name):
    """Cells whose uses item is listed in the pending file, with the reason."""
    try:
        lines = Path(pending).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {pending}: {error}") from error

    listed = {}
    pattern = re.compile(rf"^{re.escape(name)}:routed:(?:uses/)?(\S+)\s+(\S.*)$")
    for line in lines:
        match = pattern.match(line.strip())
        if match:
            listed[match.group(1)] = match.group(2)
    return listed


def instances(design, top):
    """Count the instances of each cell in the COMPONENTS of a routed DEF."""
    try:
        text = Path(design).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {design}: {error}") from error

    name = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.MULTILINE)
    if not name or name.group(1) != top:
        raise CheckError(f"{design} holds no design {top}")

    section = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS\b",
                        text, re.MULTILINE | re.DOTALL)
    if not section:
        raise CheckError(f"{design} has no COMPONENTS section")

    counts = Counter()
    for statement in section.group(2).split(";"):
        words = statement.split()
        if not words:
            continue
        if words[0] != "-" or len(words) < 3:
            raise CheckError(f"{design}: cannot read the component '{statement.strip()[:60]}'")
        counts[words[2]] += 1

    declared = int(section.group(1))
    if sum(counts.values()) != declared:
        raise CheckError(f"{design}: {sum(counts.values())} components read, {declared} declared")
    if not counts:
        raise CheckError(f"{design}: design {top} holds no cell")
    return counts


# ---------------------------------------------------------------- check
def check(cells, counts, listed):
    """Return the lines of the report and the number of failures."""
    lines, failures = [], 0
    for cell in cells:
        used = counts.get(cell, 0)
        if used and cell in listed:
            lines.append(f"FAIL   {cell:<18} {used:4d}  used, but listed as pending: remove the row")
            failures += 1
        elif used:
            lines.append(f"pass   {cell:<18} {used:4d}")
        elif cell in listed:
            lines.append(f"listed {cell:<18} {used:4d}  {listed[cell]}")
        else:
            lines.append(f"FAIL   {cell:<18} {used:4d}  not in the routed netlist")
            failures += 1

    foreign = sorted(set(counts) - set(cells))
    for cell in foreign:
        lines.append(f"FAIL   {cell:<18} {counts[cell]:4d}  not a cell of the library")
        failures += 1
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="routed_cells.py")
    parser.add_argument("--config",  default="signoff/hvcells.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--top",     required=True, help="module name of the routed block")
    parser.add_argument("design",    help="routed DEF of the block")
    args = parser.parse_args(argv)

    try:
        cells   = library_cells(args.config)
        listed  = pending_uses(args.pending, Path(args.config).stem)
        counts  = instances(args.design, args.top)
    except CheckError as error:
        print(f"routed_cells: {error}", file=sys.stderr)
        return 2

    lines, failures = check(cells, counts, listed)
    print("\n".join(lines))
    print(f"routed_cells: {args.top}: {failures} failures, "
          f"{sum(c in listed and not counts.get(c) for c in cells)} listed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
