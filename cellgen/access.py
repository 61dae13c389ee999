# ----------------------------------------------------------------------------
# access.py  OpenROAD access points of every pin
# ----------------------------------------------------------------------------

import argparse
import json
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from cellgen.rules import KITS, kit_root, load_rules, RuleError
from cellgen.template import SITE_NAME, make_template

KIT          = "ihp-sg13g2"
KIT_LEF      = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_SITE     = "CoreSite"
KIT_CELLS    = ("sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_buf_2", "sg13g2_nand2_1", "sg13g2_nor2_1",
                "sg13g2_xor2_1", "sg13g2_dfrbp_1", "sg13g2_tiehi", "sg13g2_tielo")
KIT_PREFIX   = "sg13g2_"
PREFIX       = "hv_"
SITE_LEF     = "hv_site.lef"
LAYERS       = ("Metal1", "Metal2")
ORIENTATIONS = ("R0", "MX")
GAP_SITES    = 2
MIN_ON_GRID  = 2
OPENROAD     = "openroad"
HELPER       = Path(__file__).with_name("access_openroad.py")

LIBRARY = "library"
KIT_ROW = "kit"

SOLVER_HEADER = "pin,metal1_tracks,metal2_tracks,points"
REPORT_HEADER = ("library,cell,orientation,pin,openroad_points,openroad_on_grid,"
                 "openroad_metal2_tracks,solver_points,solver_metal1_tracks,"
                 "solver_metal2_tracks,agrees,status")


class AccessError(Exception):
    pass


@dataclass(frozen=True)
class Solver:
    metal1_tracks: int
    metal2_tracks: int
    points:        int


@dataclass(frozen=True)
class Row:
    library:     str
    cell:        str
    orientation: str
    pin:         str
    total:       int
    on_grid:     int
    tracks:      int
    solver:      Solver = None

    @property
    def agrees(self):
        return None if self.solver is None else self.solver.points == self.on_grid

    @property
    def status(self):
        if self.library != LIBRARY:
            return "reference"
        return "pass" if self.on_grid >= MIN_ON_GRID else "fail"


# ---------------------------------------------------------------- readers
def read_points(text, cells, orientation):
    """Points of each signal pin in master coordinates, by cell and pin.

    Every cell needs a section from `cell NAME ORIENTATION` to the matching
    `end` line. A pin is listed by a `pin` line even when it has no point.
    """
    found, cell, pins = {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            if cell is None and len(words) == 3 and words[0] == "cell":
                if words[1] not in cells or words[1] in found or words[2] != orientation:
                    raise ValueError
                cell, pins = words[1], {}
            elif cell and len(words) == 2 and words[0] == "pin" and words[1] not in pins:
                pins[words[1]] = []
            elif cell and len(words) == 4 and words[0] == "point" and words[1] in pins:
                pins[words[1]].append((int(words[2]), int(words[3])))
            elif cell and words == ["end", cell, orientation]:
                found[cell], cell = pins, None
            else:
                raise ValueError
        except ValueError:
            raise AccessError(f"{orientation} report: unparsed line {number}: {line!r}") from None
    if cell is not None:
        raise AccessError(f"{orientation} report: section {cell} has no end")
    missing = [c for c in cells if c not in found]
    if missing:
        raise AccessError(f"{orientation} report: no section for {', '.join(missing)}")
    return found


def read_solver(text, cell):
    lines = text.splitlines()
    if not lines or lines[0] != SOLVER_HEADER:
        raise AccessError(f"{cell}: solver access report has no header {SOLVER_HEADER}")
    counts = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if (len(fields) != 4 or not fields[0] or fields[0] in counts
                or not all(f.isdigit() for f in fields[1:])):
            raise AccessError(f"{cell}: unparsed line {number} of the solver access report: "
                              f"{line!r}")
        counts[fields[0]] = Solver(*(int(f) for f in fields[1:]))
    return counts


def read_file(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise AccessError(f"cannot read {path}: {error.strerror}") from None


# ---------------------------------------------------------------- counts
def on_grid_points(points, metal1_pitch, metal2_pitch):
    return sorted({(x, y) for x, y in points if x % metal2_pitch == 0 and y % metal1_pitch == 0})


def check_pins(cell, orientation, pins, counts):
    for pin in pins:
        if pin not in counts:
            raise AccessError(f"{cell}: pin {pin} has no row in the solver access report")
    for pin in counts:
        if pin not in pins:
            raise AccessError(f"{cell}: pin {pin} has no row in the OpenROAD {orientation} report")


def make_rows(library, orientation, found, solvers, template):
    """Rows of one orientation. Kit rows have no solver counts (solvers None)."""
    rows = []
    for cell, pins in found.items():
        counts = {}
        if solvers is not None:
            counts = solvers[cell]
            check_pins(cell, orientation, pins, counts)
        for pin, points in pins.items():
            on_grid = on_grid_points(points, template.m1_pitch, template.m2_pitch)
            rows.append(Row(library, cell, orientation, pin, len(points), len(on_grid),
                            len({x for x, _ in on_grid}), counts.get(pin)))
    return rows


def weakest(rows):
    """The library row with the fewest on-grid points, first in row order on a tie."""
    judged = [r for r in rows if r.library == LIBRARY]
    return min(judged, key=lambda r: r.on_grid) if judged else None


def failures(rows):
    failed = [f"{r.cell} {r.orientation}: pin {r.pin} has {r.on_grid} on-grid access "
              f"points, fewer than {MIN_ON_GRID}" for r in rows if r.status == "fail"]
    if weakest(rows) is None:
        failed.append("no library pin to judge")
    return failed


def kit_counterpart(cell):
    if not cell.startswith(PREFIX):
        return None
    name = KIT_PREFIX + cell[len(PREFIX):]
    return name if name in KIT_CELLS else None


def means(rows, cell):
    mine    = [r for r in rows if r.cell == cell]
    on_grid = sum(r.on_grid for r in mine) / len(mine)
    total   = sum(r.total for r in mine) / len(mine)
    return f"{on_grid:.1f} on-grid, {total:.1f} in all"


# ---------------------------------------------------------------- OpenROAD
def run_openroad(job, folder, name):
    """Run the helper on one job and return the text of its report."""
    openroad = shutil.which(OPENROAD)
    if openroad is None:
        raise AccessError(f"{OPENROAD} is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    job_path = folder / f"{name}.json"
    points   = folder / f"{name}.txt"
    log      = folder / f"{name}.log"
    points.unlink(missing_ok=True)
    job_path.write_text(json.dumps(dict(job, points=str(points.resolve())), indent=2) + "\n")

    command = [openroad, "-no_init", "-no_splash", "-threads", "1", "-exit",
               "-python", str(HELPER), str(job_path.resolve())]
    with log.open("w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        lines = [line for line in read_file(log).splitlines() if line.strip()]
        last = lines[-1] if lines else "no output"
        raise AccessError(f"{OPENROAD} failed on {name} with exit {result.returncode}: {last}")
    return read_file(points)


def job(lefs, site, cells, orientation, tech_lef, template):
    return {"tech_lef": str(tech_lef), "lefs": [str(p) for p in lefs], "site": site,
            "orientation": orientation, "cells": list(cells), "gap_sites": GAP_SITES,
            "metal1": LAYERS[0], "metal2": LAYERS[1],
            "metal1_pitch": template.m1_pitch, "metal2_pitch": template.m2_pitch}


def survey(build, template, kit):
    lef_folder = build / "lef"
    site_lef   = lef_folder / SITE_LEF
    if not site_lef.is_file():
        raise AccessError(f"no site LEF {site_lef}")
    cells = sorted(p.stem for p in lef_folder.glob("*.lef") if p.name != SITE_LEF)
    if not cells:
        raise AccessError(f"no cell LEF in {lef_folder}")
    solvers = {c: read_solver(read_file(build / "access" / f"{c}.csv"), c) for c in cells}

    tech_lef  = kit / KITS[KIT]["tech_lef"]
    cell_lefs = [site_lef] + [lef_folder / f"{c}.lef" for c in cells]
    libraries = ((LIBRARY, cell_lefs,       SITE_NAME, cells,     solvers),
                 (KIT_ROW, [kit / KIT_LEF], KIT_SITE,  KIT_CELLS, None))
    rows = []
    for library, lefs, site, names, counts in libraries:
        for orientation in ORIENTATIONS:
            text  = run_openroad(job(lefs, site, names, orientation, tech_lef, template),
                                 build / "access" / "openroad", f"{library}_{orientation}")
            found = read_points(text, names, orientation)
            rows += make_rows(library, orientation, found, counts, template)
    order = {c: i for i, c in enumerate(list(cells) + list(KIT_CELLS))}
    return sorted(rows, key=lambda r: (order[r.cell], ORIENTATIONS.index(r.orientation)))


# ---------------------------------------------------------------- reports
def report_csv(rows):
    lines = ["# pin_access.csv  written by cellgen/access.py, copied to reports/ by make views",
             REPORT_HEADER]
    for r in rows:
        solver = ("-", "-", "-") if r.solver is None else (r.solver.points, r.solver.metal1_tracks,
                                                           r.solver.metal2_tracks)
        agrees = {None: "-", True: "yes", False: "no"}[r.agrees]
        lines.append(",".join(str(v) for v in (r.library, r.cell, r.orientation, r.pin, r.total,
                                                r.on_grid, r.tracks, *solver, agrees, r.status)))
    return "\n".join(lines) + "\n"


def summary(rows):
    lines = [f"{'cell':<16} {'orient':<6} {'pin':<4} {'total':>5} {'on-grid':>7} "
             f"{'metal2':>6} {'solver':>6}  status"]
    for r in rows:
        solver = "-" if r.solver is None else str(r.solver.points)
        lines.append(f"{r.cell:<16} {r.orientation:<6} {r.pin:<4} {r.total:>5} {r.on_grid:>7} "
                     f"{r.tracks:>6} {solver:>6}  {r.status}")
    for cell in dict.fromkeys(r.cell for r in rows if r.library == LIBRARY):
        kit  = kit_counterpart(cell)
        text = f"{cell}: mean a pin {means(rows, cell)}"
        if kit:
            text += f"; {kit}: {means(rows, kit)}"
        lines.append(text)
    for r in rows:
        if r.agrees is False:
            lines.append(f"{r.cell} {r.orientation} {r.pin}: solver {r.solver.points}, "
                         f"OpenROAD {r.on_grid} on-grid")
    return "\n".join(lines)


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(description="OpenROAD access points of every pin")
    parser.add_argument("--build", default="build", help="folder written by cellgen.build")
    args  = parser.parse_args(argv)
    build = Path(args.build)
    try:
        template = make_template(load_rules(KIT))
        rows = survey(build, template, kit_root(KIT))
    except (AccessError, RuleError) as error:
        print(f"access: {error}", file=sys.stderr)
        return 1

    (build / "access" / "pin_access.csv").write_text(report_csv(rows))
    print(summary(rows))
    failed = failures(rows)
    for text in failed:
        print(f"access: {text}", file=sys.stderr)
    if failed:
        return 1
    pin = weakest(rows)
    print(f"pin access PASS: weakest pin {pin.cell} {pin.pin} ({pin.orientation}) "
          f"with {pin.on_grid} on-grid points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
