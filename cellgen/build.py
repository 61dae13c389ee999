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

from cellgen.area import meet_metal1_area
from cellgen.cluster import (CLUSTER_FINGERS, Built, ClusterError, canonical, lay_out,
                             order_parts, renamed, sub_netlists)
from cellgen.draw import Drawing, bare_cell, logic_cell, write_gds
from cellgen.fold import fold, FoldError
from cellgen.join import join, JoinError
from cellgen.lef import cell_lef, lef_file, site_lef
from cellgen.netlist import read_netlist, NetlistError
from cellgen.notch import fill_notches, keep_points
from cellgen.outcome import Outcome, write_outcome
from cellgen.place import least_width, place
from cellgen.points import MIN_POINTS, access_points
from cellgen.route import route, RouteError
from cellgen.rules import load_rules, RuleError
from cellgen.shapes import derive, GeometryError
from cellgen.solve import Budget, ReportError, SolveError, report_csv
from cellgen.template import make_template

# a width with no placement left to route widens the cell by a site, this
# many times
WIDENINGS = 5
VIEWS    = (("gds", "gds"), ("lef", "lef"), ("access", "csv"), ("solver", "csv"))


class BuildError(Exception):
    def __init__(self, causes):
        causes = [causes] if isinstance(causes, str) else list(causes)
        super().__init__("; ".join(causes))
        self.causes = causes


ERRORS = (NetlistError, FoldError, GeometryError, SolveError, RouteError, BuildError,
          ReportError, JoinError, ClusterError)


def remaining(budget, models):
    return budget.less([report for _, report in models])


def within_width(name, width, template, what):
    """A cell wider than the template's widest cell leaves diffusion past
    LU.a and LU.b from the ties of the taps on either side."""
    if width > template.widest_cell:
        raise BuildError(f"{name}: {what} is {width} nm wide, past the {template.widest_cell} nm "
                         f"that LU.a and LU.b allow between two hv_tap cells")


# ---------------------------------------------------------------- one cell
def generate(netlist, template, budget=Budget(), metal2=True, models=None):
    """Return the drawing, pin directions, solver reports as (model, report)
    pairs and access points of one cell.

    A placement that cannot be routed with two access points on every pin,
    on Metal1 alone and then with Metal2, is refused and the placer asked
    again until the budget is spent. A width with no placement left to
    route is widened by a site. models, where given,
    gathers the reports as they come, so that a caller keeps them on
    failure.
    """
    models = [] if models is None else models
    if not netlist.devices:
        return bare_cell(netlist.name, template), {}, models, {}
    fingers = fold(netlist, template)
    if len(fingers) > CLUSTER_FINGERS:
        return generate_clustered(netlist, template, fingers, budget=budget, models=models)
    within_width(netlist.name, least_width(fingers, template), template, "its least placement")
    sites, refused, failures, widened, attempt, width = 0, [], [], 0, 0, 0
    while True:
        attempt += 1
        try:
            placement = place(netlist.name, fingers, netlist.ports, template, min_sites=sites,
                              budget=remaining(budget, models), exclude=refused)
        except SolveError as error:
            if error.report is not None:
                models.append((f"placement {attempt}", error.report))
            spent = remaining(budget, models).spent
            if not refused or widened == WIDENINGS or spent:
                raise BuildError(failures + [str(error)]) from error

            # every placement at this width is refused: try them all again
            # with a site more room for the wiring
            failures.append(f"{netlist.name}: no placement left to route at {width} nm")
            widened, sites, refused = widened + 1, width // template.site + 1, []
            continue
        models.append((f"placement {attempt}", placement.report))
        width = placement.width
        try:
            within_width(netlist.name, width, template, f"placement {attempt}")
        except BuildError as error:
            raise BuildError(failures + error.causes) from error
        shapes = derive(placement, template)
        routing = route_layers(netlist, shapes, template, budget, f"routing {attempt}",
                               f" at {placement.width} nm", models, failures, metal2)
        if routing is None:
            refused.append(placement.assignment)
        else:
            read_back(netlist.name, routing, netlist.signals)
            drawing = logic_cell(netlist.name, shapes, routing, template)
            try:
                finish_metal1(drawing, routing.points, netlist.signals, template)
            except GeometryError as error:
                # Metal1 that no fill or lengthening makes legal, such as a pad
                # joined to its net by Metal2 alone, refuses the placement
                failures.append(f"{error} at {placement.width} nm")
                refused.append(placement.assignment)
            else:
                routing.report.drawn = True
                break
        if remaining(budget, models).spent:
            failures.append(f"{netlist.name}: the budget of {budget} is spent")
            raise BuildError(failures)
    ends = {n for f in fingers for n in (f.left, f.right)}
    directions = {p: ("OUTPUT" if p in ends else "INPUT") for p in netlist.signals}
    recount(drawing, routing.points, netlist.signals, template)
    return drawing, directions, models, routing.points


def finish_metal1(drawing, points, pins, template):
    """Notches filled, counted points kept clear and every piece of Metal1
    lengthened to M1.d, in that order."""
    fill_notches(drawing, pins, template)
    keep_points(drawing, points, pins, template)
    meet_metal1_area(drawing, pins, template)


def generate_clustered(netlist, template, fingers, budget=Budget(), models=None):
    """Route each cluster as a cell of its own on Metal1, then order the
    clusters and join their shared nets on Metal2. An order whose joining
    route fails is refused and the order model asked again."""
    models = [] if models is None else models
    built, failures, routed = [], [], {}
    parts = sub_netlists(netlist)
    folded = [fold(part, template) for part in parts]
    for part, part_fingers in zip(parts, folded):
        if len(part_fingers) > CLUSTER_FINGERS:
            names = ", ".join(d.name for d in part.devices)
            raise BuildError(f"{netlist.name}: the static gate of {names} folds into "
                             f"{len(part_fingers)} fingers, more than the {CLUSTER_FINGERS} "
                             f"that one routing model takes")
    least = sum(least_width(part_fingers, template) for part_fingers in folded)
    within_width(netlist.name, least, template, "the row of its clusters at their least placements")
    for part in parts:
        shape, names = canonical(part)
        if shape not in routed:
            k = len(routed)
            part_models = []
            try:
                drawing, _, _, _ = generate(replace(shape, name=f"{netlist.name}_shape{k}"),
                                            template, budget=remaining(budget, models),
                                            metal2=False, models=part_models)
            finally:
                models += [(f"shape {k} {label}", r) for label, r in part_models]
            routed[shape] = drawing
        built.append(Built(netlist=part, drawing=renamed(routed[shape], names)))
    within_width(netlist.name, sum(b.drawing.width for b in built), template,
                 "the row of its routed clusters")

    refused, joined, attempt = [], None, 0
    while True:
        attempt += 1
        try:
            sequence, order_report = order_parts(netlist.name, built, template,
                                                 budget=remaining(budget, models),
                                                 exclude=refused)
        except SolveError as error:
            if error.report is not None:
                models.append((f"order {attempt}", error.report))
            raise BuildError(failures + [str(error)]) from error
        models.append((f"order {attempt}", order_report))
        width, metal, layers = lay_out(built, sequence)
        try:
            joined = join(netlist.name, metal, width, netlist.signals, template,
                          budget=remaining(budget, models))
        except (SolveError, JoinError) as error:
            # a cluster's Via1 sites depend on its neighbours, so a join
            # without one is a fault of the order, as an infeasible one is
            report = getattr(error, "report", None)
            if report is not None:
                models.append((f"joining {attempt}", report))
            failures.append(f"{error} in order {attempt}")
            joined = None
        else:
            models.append((f"joining {attempt}", joined.report))
            pin, count = read_back(netlist.name, joined, netlist.signals)
            if count >= MIN_POINTS:
                joined.report.drawn = True
                break
            failures.append(f"{netlist.name}: pin {pin} has {count} access points in order {attempt}")
            joined = None
        if remaining(budget, models).spent:
            failures.append(f"{netlist.name}: the budget of {budget} is spent")
            break
        refused.append({k: (i, mirror) for i, (k, mirror, _) in enumerate(sequence)})
    if joined is None:
        raise BuildError(failures)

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
    finish_metal1(drawing, joined.points, netlist.signals, template)
    recount(drawing, joined.points, netlist.signals, template)

    ends = {n for f in fingers for n in (f.left, f.right)}
    directions = {p: ("OUTPUT" if p in ends else "INPUT") for p in netlist.signals}
    return drawing, directions, models, joined.points


# Metal1 alone, then Metal2 on its tracks, then Metal2 also across to the
# next track, each only where the one before fails
LAYERS = (("metal1", False, False), ("metal2", True, False), ("across", True, True))


def route_layers(netlist, shapes, template, budget, label, where, models, failures,
                 metal2=True):
    """Route on Metal1 alone, then with Metal2, within what is left of the
    budget, until a routing gives every pin two access points. Each solve
    goes into models and each failure into failures."""
    for layers, with_metal2, across in LAYERS if metal2 else LAYERS[:1]:
        left = remaining(budget, models)
        if left.spent:
            break
        model = f"{label} {layers}"
        suffix = {"metal1": "", "metal2": " with Metal2", "across": " with Metal2 across"}[layers]
        try:
            routing = route(netlist.name, shapes, netlist.ports, template,
                            budget=left, metal2=with_metal2, across=across)
        except (SolveError, RouteError) as error:
            report = getattr(error, "report", None)
            if report is not None:
                models.append((model, report))
            failures.append(f"{error}{where}{suffix}")
            continue
        models.append((model, routing.report))
        if routing.report.status == "REFUSED":
            pin, count = read_back(netlist.name, routing, netlist.signals)
            failures.append(f"{netlist.name}: pin {pin} has {count} access points{where}{suffix}")
            continue
        return routing
    return None


def weakest_pin(points, pins):
    """The pin with the fewest access points, first in pin order on a tie."""
    if not pins:
        return None, MIN_POINTS
    counts = [(len(points.get(p, [])), index, p) for index, p in enumerate(pins)]
    count, _, pin = min(counts)
    return pin, count


def read_back(name, routing, pins):
    """The weakest pin of a routing and its count, which must be the value
    that the routing's weakest stage reported for the same solution."""
    pin, count = weakest_pin(routing.points, pins)
    reported = routing.report.value("weakest")
    if pins and reported != count:
        raise BuildError(f"{name}: the weakest stage of {routing.report.name} reported "
                         f"{reported} access points, but pin {pin} has {count} in its solution")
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


def build_cell(path, rules, template, out, budget=Budget(), models=None):
    """Write the views and reports of one cell and return its summary line."""
    netlist = read_netlist(path)
    drawing, directions, models, points = generate(netlist, template, budget, models=models)
    solver = report_csv(models)
    out = Path(out)
    for folder, _ in VIEWS:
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


def clear_views(out, name):
    """A cell that fails leaves none of its views from an earlier build."""
    for folder, suffix in VIEWS:
        (Path(out) / folder / f"{name}.{suffix}").unlink(missing_ok=True)


# ---------------------------------------------------------------- pool
def cpu_count():
    """Cores this process may run on, which a CPU mask can make fewer than
    the machine has."""
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0)) or 1
    return os.cpu_count() or 1


def weight(path):
    """Devices in the netlist, as a guess at how long the cell takes."""
    try:
        return len(read_netlist(path).devices)
    except NetlistError:
        return 0


def build_task(path, out, rules, template, budget=Budget()):
    """Build one netlist and write its outcome file, built or not."""
    name, models = Path(path).stem, []
    try:
        outcome = Outcome(name, line=build_cell(path, rules, template, out, budget, models))
    except ERRORS as error:
        causes = error.causes if isinstance(error, BuildError) else [str(error)]
        outcome = Outcome(name, error=str(error), causes=causes)
    except Exception as error:
        outcome = crashed(path, error)
    outcome = replace(outcome, models=tuple(models))
    if outcome.error is not None:
        clear_views(out, name)
    write_outcome(out, path, budget, outcome)
    return outcome


def crashed(path, error):
    trace = "".join(traceback.format_exception(error)).rstrip()
    message = f"{type(error).__name__}: {error}"
    return Outcome(Path(path).stem, error=message, causes=[message], trace=trace)


def crash_recorded(path, out, budget, error):
    """A crash outside build_task, such as a worker that died, still leaves
    an outcome file where the folder allows one."""
    outcome = crashed(path, error)
    try:
        write_outcome(out, path, budget, outcome)
    except OSError as failure:
        message = f"{outcome.error}; no outcome file: {failure}"
        outcome = replace(outcome, error=message, causes=(message,))
    return outcome


def run_builds(tasks, rules, template, jobs=1, budget=Budget()):
    """Build each (netlist, folder) task and yield its Outcome in task order.

    With more than one job the tasks go to a pool of processes, largest
    netlist first. A task that crashes yields its traceback as the error.
    """
    jobs = min(jobs, len(tasks))
    if jobs <= 1:
        for path, out in tasks:
            try:
                outcome = build_task(path, out, rules, template, budget)
            except Exception as error:
                outcome = crash_recorded(path, out, budget, error)
            yield outcome
        return

    # Workers are spawned, not forked, so that none inherits the solver and
    # layout state of the caller. A spawned worker also draws its own string
    # hash seed, so output that hung on set order would differ from the
    # sequential build.
    order = sorted(range(len(tasks)), key=lambda i: (-weight(tasks[i][0]), i))
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=jobs, mp_context=context) as pool:
        futures = {i: pool.submit(build_task, *tasks[i], rules, template, budget) for i in order}
        for i, (path, _) in enumerate(tasks):
            try:
                outcome = futures[i].result()
            except Exception as error:
                outcome = crash_recorded(path, tasks[i][1], budget, error)
            yield outcome


def main(argv=None):
    parser = argparse.ArgumentParser(description="generate 3.3 V cells")
    parser.add_argument("cells", nargs="+", help="cells/NAME.spice files")
    parser.add_argument("--out", default="build")
    parser.add_argument("-j", "--jobs", type=int, default=cpu_count(),
                        help="processes in the pool, one CP-SAT worker each")
    parser.add_argument("--cases", action="store_true",
                        help="the generator's own cases: a netlist that fails is recorded in "
                             "its outcome file and does not fail the run, a crash still does")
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
            continue
        print(f"cellgen: {outcome.name}: {outcome.error}", file=sys.stderr, flush=True)
        if outcome.trace:
            print(outcome.trace, file=sys.stderr, flush=True)
        if outcome.status == "crashed" or not args.cases:
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
