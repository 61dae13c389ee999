# ----------------------------------------------------------------------------
# characterise.py  extracted cells to Liberty and Verilog, in a pool
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

from cellgen.netlist import SUPPLIES
from char.constraint import ConstraintError, Searches, constraint_groups
from char.liberty import Cell, Pin, Power, Timing, LibertyError, library_text, sense_of, worst
from char.logic import LogicError, function_of, read_functions
from char.measure import (CAP_SLEW_NS, SLEWS_NS, cap_result, first_jobs, later_jobs, leak_result,
                          passive_result, state_result, subckt, table_result)
from char.spice import SpiceError, corners, run
from char.verilog import VerilogError, write_models

GENERATOR = "char.characterise"
ERRORS    = (SpiceError, LogicError, LibertyError, VerilogError, ConstraintError, OSError)


class CharError(Exception):
    pass


def library_name(corner):
    return f"hv_cells_{corner.name}"


def area_um2(lef):
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", Path(lef).read_text(), re.M)
    if not match:
        raise CharError(f"{lef}: no SIZE")
    return float(match.group(1)) * float(match.group(2))


# ---------------------------------------------------------------- one run
def execute(job, out):
    values = run(job.deck, job.folder(out), job.expected, job.context.get("optional", ()))
    return job, values


# ---------------------------------------------------------------- assembly
def assemble(cell, function, ports, area, results, constraints=None):
    """One Liberty cell from the results of its runs at one corner.

    A flop's constraints are {Point: ns} of its searches at the corner.
    """
    leakage = leak_result(*results["leak"], function)
    caps, passive = {}, {}
    for job, values in results["caps"]:
        if job.context["slew"] == SLEWS_NS.index(CAP_SLEW_NS):
            caps = cap_result(job, values)
        for key, energies in passive_result(job, values, function).items():
            passive.setdefault(key, [None] * len(SLEWS_NS))[job.context["slew"]] = energies
    groups = {}
    for job, values in results["tables"]:
        context = job.context
        arc = context["arc"]
        key = (arc.output, arc.pin, arc.kind)
        runs = groups.setdefault(key, {})
        edge = runs.setdefault((arc.side, context["rising_input"], context["output_rises"]),
                               {"arc": arc, "rows": [None] * len(SLEWS_NS)})
        edge["rows"][context["slew"]] = table_result(job, values)
    pins = []
    for name in [port for port in ports if port not in SUPPLIES]:
        if name in function.outputs:
            pin = Pin(name, "output", function=function.outputs[name])
        elif name in function.inputs:
            pin = Pin(name, "input", capacitance=caps.get(name),
                      clock=function.flop is not None and name == function.flop.clocked_on)
            if pin.capacitance is None:
                raise CharError(f"{cell}: no capacitance of input {name}")
            for (moved, condition), rows in sorted(passive.items()):
                if moved != name:
                    continue
                if None in rows:
                    raise CharError(f"{cell}: energy of {name} when {condition} lacks a slew")
                pin.powers.append(Power(None, {"rise_power": [row[0] for row in rows],
                                               "fall_power": [row[1] for row in rows]}, condition))
        else:
            raise CharError(f"{cell}: port {name} is neither an input nor an output of its function")
        pins.append(pin)
    by_name = {pin.name: pin for pin in pins}
    for (output, related, kind), runs in sorted(groups.items()):
        timing_tables, power_tables = {}, {}
        for rises, delay, slew, energy in ((True, "cell_rise", "rise_transition", "rise_power"),
                                           (False, "cell_fall", "fall_transition", "fall_power")):
            candidates = []
            for (side, rising_input, output_rises), edge in sorted(runs.items()):
                if output_rises != rises:
                    continue
                if None in edge["rows"]:
                    raise CharError(f"{cell}: {output} from {related} lacks a slew row")
                candidates.append({name: [row[name] for row in edge["rows"]]
                                   for name in ("delay", "slew", "energy")})
            if candidates:
                picked = worst(candidates)
                timing_tables[delay] = picked["delay"]
                timing_tables[slew] = picked["slew"]
                power_tables[energy] = picked["energy"]
        arcs = [edge["arc"] for edge in runs.values()]
        sense = "non_unate" if kind == "rising_edge" else sense_of([arc.positive for arc in arcs])
        by_name[output].timings.append(Timing(related, kind, sense, timing_tables))
        by_name[output].powers.append(Power(related, power_tables))
    if function.flop is not None:
        if not constraints:
            raise CharError(f"{cell}: no constraints of the flop")
        try:
            for pin, related, kind, tables in constraint_groups(constraints, function.flop):
                by_name[pin].timings.append(Timing(related, kind, None, tables))
        except ConstraintError as error:
            raise CharError(f"{cell}: {error}") from error
    return Cell(cell, area, leakage, pins, function.flop, function.filler)


# ---------------------------------------------------------------- pool
def characterise(cells, out, jobs):
    """Run every cell at every corner; give {corner: [Cell]}."""
    functions = read_functions()
    found = corners()
    netlists = {cell: Path(out) / "extracted" / f"{cell}.spice" for cell in cells}
    for cell, netlist in netlists.items():
        if not netlist.is_file():
            raise CharError(f"{cell}: no extracted netlist {netlist}")
    results = {(cell, corner.name): {"tables": [], "caps": []} for cell in cells for corner in found}
    searches = {cell: Searches(cell, netlists[cell], function_of(cell, functions), found)
                for cell in cells if function_of(cell, functions).flop}
    pending, started = set(), time.time()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        order = sorted(((cell, corner) for cell in cells for corner in found),
                       key=lambda item: -netlists[item[0]].stat().st_size)
        for cell, corner in order:
            for job in first_jobs(cell, corner, netlists[cell], function_of(cell, functions)):
                pending.add(pool.submit(execute, job, out))
        while pending:
            done, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                job, values = future.result()
                slot = results[(job.cell, job.corner.name)]
                if job.kind == "state":
                    voltages = state_result(job, values)
                    function = function_of(job.cell, functions)
                    for later in later_jobs(job.cell, job.corner, netlists[job.cell], function, voltages):
                        pending.add(pool.submit(execute, later, out))
                    for later in searches[job.cell].start(job.corner, voltages):
                        pending.add(pool.submit(execute, later, out))
                elif job.kind == "constraint":
                    try:
                        following = searches[job.cell].take(job, values)
                    except ConstraintError as error:
                        raise CharError(f"{job.cell}: {error}") from error
                    for later in following:
                        pending.add(pool.submit(execute, later, out))
                elif job.kind == "table":
                    slot["tables"].append((job, values))
                elif job.kind == "cap":
                    slot["caps"].append((job, values))
                else:
                    slot[job.kind] = (job, values)
    libraries = {}
    for corner in found:
        libraries[corner] = []
        for cell in cells:
            ports, _ = subckt(netlists[cell], cell)
            area = area_um2(Path(out) / "lef" / f"{cell}.lef")
            constraints = searches[cell].values(corner) if cell in searches else None
            libraries[corner].append(assemble(cell, function_of(cell, functions), ports, area,
                                              results[(cell, corner.name)], constraints))
    return libraries, time.time() - started


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise extracted cells into Liberty")
    parser.add_argument("--out", default="build")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    parser.add_argument("cells", nargs="+", help="schematics cells/NAME.spice or cell names")
    args = parser.parse_args(argv)
    cells = [Path(cell).stem for cell in args.cells]
    for stale in [*(Path(args.out) / "lib").glob("*.lib"), *(Path(args.out) / "verilog").glob("*.v")]:
        stale.unlink()
    shutil.rmtree(Path(args.out) / "char", ignore_errors=True)
    try:
        libraries, seconds = characterise(cells, args.out, args.jobs)
        lib_folder = Path(args.out) / "lib"
        lib_folder.mkdir(parents=True, exist_ok=True)
        written = {}
        for corner, cell_views in libraries.items():
            path = lib_folder / f"{library_name(corner)}.lib"
            path.write_text(library_text(library_name(corner), corner, cell_views, GENERATOR))
            written[corner.process] = path
        if "tt" not in written:
            raise CharError("no typical corner to take the Verilog delays from")
        ports = {cell: [port for port in subckt(Path(args.out) / "extracted" / f"{cell}.spice", cell)[0]
                        if port not in SUPPLIES] for cell in cells}
        write_models(written["tt"], cells, Path(args.out) / "verilog", ports)
    except ERRORS + (CharError,) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    for path in written.values():
        print(f"wrote {path}")
    print(f"characterised {len(cells)} cells at {len(libraries)} corners in {seconds:.0f} s "
          f"with {args.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
