# ----------------------------------------------------------------------------
# access_openroad.py  pin access points inside OpenROAD
# ----------------------------------------------------------------------------

# OpenROAD runs this file with its own Python (openroad -python), so it
# imports nothing from cellgen. The job file is written by cellgen/access.py.

import json
import math
import sys
from pathlib import Path

import odb
from openroad import Design, Tech

SUPPLIES = ("POWER", "GROUND")


class JobError(Exception):
    pass


# ---------------------------------------------------------------- block
def snap_up(value, grid):
    return -(-value // grid) * grid


def place_row(db, block, job):
    site = None
    for library in db.getLibs():
        site = site or library.findSite(job["site"])
    if site is None:
        raise JobError(f"site {job['site']} is not in the LEF files")
    if site.getHeight() % job["metal1_pitch"]:
        raise JobError(f"site {job['site']} is not a whole number of Metal1 pitches high")
    step = site.getWidth()
    grid = math.lcm(step, job["metal2_pitch"])  # instance origins on Metal2 tracks
    gap  = job["gap_sites"] * step

    x, placed = snap_up(gap, grid), []
    for name in job["cells"]:
        master = db.findMaster(name)
        if master is None:
            raise JobError(f"cell {name} is not in the LEF files")
        if master.getWidth() % step or master.getHeight() != site.getHeight():
            raise JobError(f"cell {name} does not fit site {job['site']}")
        inst = odb.dbInst.create(block, master, name)
        inst.setOrient(job["orientation"])
        inst.setLocation(x, 0)
        inst.setPlacementStatus("PLACED")
        for iterm in inst.getITerms():
            if iterm.getSigType() not in SUPPLIES:
                iterm.connect(odb.dbNet.create(block, f"{name}_{iterm.getMTerm().getName()}"))
        placed.append(inst)
        x += snap_up(master.getWidth() + gap, grid)

    block.setDieArea(odb.Rect(0, 0, x, site.getHeight()))
    odb.dbRow.create(block, "row", site, 0, 0, job["orientation"], "HORIZONTAL", x // step, step)
    return placed, x, site.getHeight()


def add_tracks(db, block, job, width, height):
    tech = db.getTech()
    for name, pitch, horizontal in ((job["metal1"], job["metal1_pitch"], True),
                                    (job["metal2"], job["metal2_pitch"], False)):
        layer = tech.findLayer(name)
        if layer is None:
            raise JobError(f"layer {name} is not in the technology LEF")
        grid = odb.dbTrackGrid.create(block, layer)
        if horizontal:
            grid.addGridPatternY(0, height // pitch + 1, pitch)
        else:
            grid.addGridPatternX(0, width // pitch + 1, pitch)


# ---------------------------------------------------------------- points
def master_point(inst, point):
    """OpenROAD keeps a point relative to the instance's lower-left corner
    in the instance's orientation, so the inverse transform of the instance
    gives the master's coordinates."""
    location = inst.getLocation()
    placed = odb.Point(location[0] + point[0], location[1] + point[1])
    transform = inst.getTransform()
    transform.invert()
    transform.apply(placed)
    return placed.x(), placed.y()


def report(block, placed, job):
    for inst in placed:
        if inst.getPinAccessIdx() != 0:
            raise JobError(f"cell {inst.getName()} has pin access index {inst.getPinAccessIdx()}")
    by_master = {inst.getMaster().getName(): inst for inst in placed}

    found = {}
    for point in block.getAccessPoints():
        term = point.getMPin().getMTerm()
        cell = term.getMaster().getName()
        if cell not in by_master:
            raise JobError(f"access point on {cell}, which is not placed")
        x, y = master_point(by_master[cell], point.getPoint())
        found.setdefault((cell, term.getName()), []).append((x, y))

    lines = []
    for inst in placed:
        cell = inst.getMaster().getName()
        lines.append(f"cell {cell} {job['orientation']}")
        pins = [t.getName() for t in inst.getMaster().getMTerms() if t.getSigType() not in SUPPLIES]
        for pin in pins:
            lines.append(f"pin {pin}")
        for pin in pins:
            for x, y in sorted(found.get((cell, pin), [])):
                lines.append(f"point {pin} {x} {y}")
        lines.append(f"end {cell} {job['orientation']}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- main
def main(path):
    job  = json.loads(Path(path).read_text())
    tech = Tech()
    for lef in [job["tech_lef"]] + job["lefs"]:
        if not Path(lef).is_file():
            raise JobError(f"no LEF file {lef}")
        tech.readLef(lef)
    design = Design(tech)
    db     = tech.getDB()
    chip   = odb.dbChip.create(db, db.getTech())
    block  = odb.dbBlock.create(chip, "access")

    placed, width, height = place_row(db, block, job)
    add_tracks(db, block, job, width, height)

    # evalTclString returns the Tcl result and does not raise on an error
    if design.evalTclString("catch {pin_access -verbose 0} message") != "0":
        raise JobError(f"pin_access failed: {design.evalTclString('set message')}")

    Path(job["points"]).write_text(report(block, placed, job))


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (JobError, OSError, KeyError, ValueError) as error:
        print(f"access_openroad: {error}", file=sys.stderr)
        sys.exit(1)
