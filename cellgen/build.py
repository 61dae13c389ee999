# ----------------------------------------------------------------------------
# build.py  netlist to GDS, LEF and solver report
# ----------------------------------------------------------------------------

import argparse
import multiprocessing
import os
import sys
import traceback
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from cellgen.cluster import (CLUSTER_FINGERS, Built, ClusterError, canonical, lay_out,
                             order_parts, renamed, sub_netlists)
from cellgen.draw import Drawing, bare_cell, logic_cell, write_gds
from cellgen.fold import fold, FoldError
from cellgen.join import join, JoinError
from cellgen.lef import cell_lef, lef_file, site_lef
from cellgen.netlist import read_netlist, NetlistError
from cellgen.place import place
from cellgen.points import access_points
from cellgen.route import route, RouteError
from cellgen.rules import load_rules, RuleError
from cellgen.shapes import derive, GeometryError
from cellgen.solve import CONFLICT_CAP, ReportError, SolveError, report_csv
from cellgen.template import make_template

MIN_POINTS = 2
ATTEMPTS   = 6


class BuildError(Exception):
    pass


ERRORS = (NetlistError, FoldError, GeometryError, SolveError, RouteError, BuildError,
          ReportError, JoinError, ClusterError)


@dataclass(frozen=True)
class Outcome:
    name:  str
    line:  str = None
    error: str = None
    trace: str = None


# ---------------------------------------------------------------- one cell
def generate(netlist, template, conflicts=CONFLICT_CAP, metal2=True):
    """Return the drawing, pin directions, solver reports as (model, report)
    pairs and access points of one cell.

    A placement that cannot be routed, on Metal1 alone and then with Metal2,
    is refused and the placer asked again; one with a pin short of access
    points is widened by a site. Every solve of the cell draws on one budget
    of conflicts, so a cell that cannot be routed stops within it.
    """
    if not netlist.devices:
        return bare_cell(netlist.name, template), {}, [], {}
    fingers = fold(netlist, template)
    if len(fingers) > CLUSTER_FINGERS:
        return generate_clustered(netlist, template, fingers, conflicts=conflicts)
    sites, refused, failures, spent, models = 0, [], [], 0, []
    for attempt in range(1, ATTEMPTS + 1):
        try:
            placement = place(netlist.name, fingers, netlist.ports, template, min_sites=sites,
                              conflicts=conflicts - spent, exclude=refused)
        except SolveError as error:
            if not failures:
                raise
            raise BuildError("; ".join(failures + [str(error)])) from error
        spent += placement.report.conflicts
        models.append((f"placement {attempt}", placement.report))
        shapes = derive(placement, template)
        routing, spent = route_layers(netlist, shapes, template, conflicts, spent,
                                      f"routing {attempt}", f" at {placement.width} nm",
                                      models, failures, metal2)
        if routing is None:
            refused.append(placement.assignment)
        else:
            pin, count = weakest_pin(routing.points, netlist.signals)
            if count >= MIN_POINTS:
                break
            failures.append(f"{netlist.name}: pin {pin} has {count} access points "
                            f"at {placement.width} nm")
            sites = placement.width // template.site + 1
        if spent >= conflicts:
            failures.append(f"{netlist.name}: the budget of {conflicts} conflicts is spent")
            raise BuildError("; ".join(failures))
    else:
        raise BuildError("; ".join(failures))
    ends = {n for f in fingers for n in (f.left, f.right)}
    directions = {p: ("OUTPUT" if p in ends else "INPUT") for p in netlist.signals}
    drawing = logic_cell(netlist.name, shapes, routing, template)
    recount(drawing, routing.points, netlist.signals, template)
    return drawing, directions, models, routing.points


def generate_clustered(netlist, template, fingers, conflicts=CONFLICT_CAP, attempts=ATTEMPTS):
    """Route each cluster as a cell of its own on Metal1, then order the
    clusters and join their shared nets on Metal2. An order whose joining
    route fails is refused and the order model asked again."""
    built, models, spent, failures, routed = [], [], 0, [], {}
    for part in sub_netlists(netlist):
        shape, names = canonical(part)
        if shape not in routed:
            k = len(routed)
            drawing, _, part_models, _ = generate(replace(shape, name=f"{netlist.name}_shape{k}"),
                                                  template, conflicts=conflicts - spent,
                                                  metal2=False)
            spent += sum(r.conflicts for _, r in part_models)
            routed[shape] = drawing
            models += [(f"shape {k} {label}", r) for label, r in part_models]
        built.append(Built(netlist=part, drawing=renamed(routed[shape], names)))

    refused, joined = [], None
    for attempt in range(1, attempts + 1):
        sequence, order_report = order_parts(netlist.name, built, template,
                                             conflicts=conflicts - spent, exclude=refused)
        spent += order_report.conflicts
        models.append((f"order {attempt}", order_report))
        width, metal, layers = lay_out(built, sequence)
        try:
            joined = join(netlist.name, metal, width, netlist.signals, template,
                          conflicts=conflicts - spent)
        except (SolveError, JoinError) as error:
            # a cluster's Via1 sites depend on its neighbours, so a join
            # without one is a fault of the order, as an infeasible one is
            report = getattr(error, "report", None)
            if report is not None:
                spent += report.conflicts
                models.append((f"joining {attempt}", report))
            failures.append(f"{error} in order {attempt}")
            joined = None
        else:
            spent += joined.report.conflicts
            models.append((f"joining {attempt}", joined.report))
            pin, count = weakest_pin(joined.points, netlist.signals)
            if count >= MIN_POINTS:
                break
            failures.append(f"{netlist.name}: pin {pin} has {count} access points in order {attempt}")
            joined = None
        if spent >= conflicts:
            failures.append(f"{netlist.name}: the budget of {conflicts} conflicts is spent")
            break
        refused.append({k: (i, mirror) for i, (k, mirror, _) in enumerate(sequence)})
    if joined is None:
        raise BuildError("; ".join(failures))

    drawing = Drawing(name=netlist.name, width=width)
    for part in metal:
        for net in sorted(part):
            drawing.metal.setdefault(net, []).extend(part[net])
    for layer in sorted(layers):
        drawing.layers.setdefault(layer, []).extend(layers[layer])
    for net, box in joined.metal1:
        drawing.metal.setdefault(net, []).append(box)
    for net, box in joined.metal2:
        drawing.metal2.setdefault(net, []).append(box)
    for _, box in joined.vias:
        drawing.layers.setdefault("Via1", []).append(box)
    recount(drawing, joined.points, netlist.signals, template)

    ends = {n for f in fingers for n in (f.left, f.right)}
    directions = {p: ("OUTPUT" if p in ends else "INPUT") for p in netlist.signals}
    return drawing, directions, models, joined.points


def route_layers(netlist, shapes, template, conflicts, spent, label, where, models, failures,
                 metal2=True):
    """Route on Metal1 alone, then with Metal2, within what is left of the
    budget. Each solve goes into models and each failure into failures."""
    for with_metal2 in ((False, True) if metal2 else (False,)):
        if spent >= conflicts:
            break
        model = f"{label} " + ("metal2" if with_metal2 else "metal1")
        try:
            routing = route(netlist.name, shapes, netlist.ports, template,
                            conflicts=conflicts - spent, metal2=with_metal2)
        except (SolveError, RouteError) as error:
            report = getattr(error, "report", None)
            if report is not None:
                spent += report.conflicts
                models.append((model, report))
            failures.append(f"{error}{where}" + (" with Metal2" if with_metal2 else ""))
            continue
        models.append((model, routing.report))
        return routing, spent + routing.report.conflicts
    return None, spent


def weakest_pin(points, pins):
    """The pin with the fewest access points, first in pin order on a tie."""
    if not pins:
        return None, MIN_POINTS
    counts = [(len(points.get(p, [])), index, p) for index, p in enumerate(pins)]
    count, _, pin = min(counts)
    return pin, count


def recount(drawing, points, pins, template):
    """Every access point that the solver counted must be there in the drawn
    Metal1. The solver's rules are the stricter, so the drawing may hold a
    few more, which the OpenROAD report shows."""
    metal2 = [b for boxes in drawing.metal2.values() for b in boxes]
    for pin in pins:
        others = [b for net, boxes in drawing.metal.items() if net != pin for b in boxes]
        drawn = set(access_points(drawing.metal[pin], others, drawing.width, template,
                                  metal2, drawing.layers.get("Via1", [])))
        missing = sorted(set(points.get(pin, [])) - drawn)
        if missing:
            raise BuildError(f"{drawing.name}: pin {pin} has no access point at {missing} as drawn, "
                             f"but the solver counted them")


# ---------------------------------------------------------------- reports
def access_csv(points, signals):
    lines = ["pin,metal1_tracks,metal2_tracks,points"]
    for pin in signals:
        found = points.get(pin, [])
        lines.append(f"{pin},{len({y for _, y in found})},{len({x for x, _ in found})},{len(found)}")
    return "\n".join(lines) + "\n"


def build_cell(path, rules, template, out):
    """Write the views and reports of one cell and return its summary line."""
    netlist = read_netlist(path)
    drawing, directions, models, points = generate(netlist, template)
    solver = report_csv(models)
    out = Path(out)
    for folder in ("gds", "lef", "access", "solver"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    write_gds(drawing, rules, template, netlist.ports, out / "gds" / f"{netlist.name}.gds")
    lef = cell_lef(drawing, template, netlist.ports, directions)
    (out / "lef" / f"{netlist.name}.lef").write_text(lef_file(netlist.name, lef))
    (out / "access" / f"{netlist.name}.csv").write_text(access_csv(points, netlist.signals))
    (out / "solver" / f"{netlist.name}.csv").write_text(solver)
    seconds = sum(r.seconds for _, r in models)
    return (f"{netlist.name}: {drawing.width / 1000:.2f} um wide, "
            + " ".join(f"{p}={len(points.get(p, []))}" for p in netlist.signals)
            + f", {seconds:.1f} s in the solver")


# ---------------------------------------------------------------- pool
def cpu_count():
    counter = getattr(os, "process_cpu_count", os.cpu_count)
    return counter() or 1


def weight(path):
    """Devices in the netlist, as a guess at how long the cell takes."""
    try:
        return len(read_netlist(path).devices)
    except NetlistError:
        return 0


def build_task(path, out, rules, template):
    name = Path(path).stem
    try:
        return Outcome(name, line=build_cell(path, rules, template, out))
    except ERRORS as error:
        return Outcome(name, error=str(error))


def crashed(path, error):
    trace = "".join(traceback.format_exception(error)).rstrip()
    return Outcome(Path(path).stem, error=f"{type(error).__name__}: {error}", trace=trace)


def run_builds(tasks, rules, template, jobs=1):
    """Build each (netlist, folder) task and yield its Outcome in task order.

    With more than one job the tasks go to a pool of processes, largest
    netlist first. A task that crashes yields its traceback as the error.
    """
    jobs = min(jobs, len(tasks))
    if jobs <= 1:
        for path, out in tasks:
            try:
                outcome = build_task(path, out, rules, template)
            except Exception as error:
                outcome = crashed(path, error)
            yield outcome
        return

    # Workers are spawned, not forked, so that none inherits the solver and
    # layout state of the caller. A spawned worker also draws its own string
    # hash seed, so output that hung on set order would differ from the
    # sequential build.
    order = sorted(range(len(tasks)), key=lambda i: (-weight(tasks[i][0]), i))
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=jobs, mp_context=context) as pool:
        futures = {i: pool.submit(build_task, *tasks[i], rules, template) for i in order}
        for i, (path, _) in enumerate(tasks):
            try:
                outcome = futures[i].result()
            except Exception as error:
                outcome = crashed(path, error)
            yield outcome


def main(argv=None):
    parser = argparse.ArgumentParser(description="generate 3.3 V cells")
    parser.add_argument("cells", nargs="+", help="cells/NAME.spice files")
    parser.add_argument("--out", default="build")
    parser.add_argument("-j", "--jobs", type=int, default=cpu_count(),
                        help="processes in the pool, one CP-SAT worker each")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        rules = load_rules()
        template = make_template(rules)
    except RuleError as error:
        print(f"cellgen: {error}", file=sys.stderr)
        return 1
    (Path(args.out) / "lef").mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "lef" / "hv_site.lef").write_text(lef_file("hv_site", site_lef(template)))
    failed = 0
    tasks  = [(path, args.out) for path in args.cells]
    for outcome in run_builds(tasks, rules, template, args.jobs):
        if outcome.error is None:
            print(outcome.line, flush=True)
        else:
            print(f"cellgen: {outcome.name}: {outcome.error}", file=sys.stderr, flush=True)
            if outcome.trace:
                print(outcome.trace, file=sys.stderr, flush=True)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
