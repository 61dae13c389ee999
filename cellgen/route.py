# ----------------------------------------------------------------------------
# route.py  in-cell routing with CP-SAT and its objective
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from cellgen.clauses import (drawn_shapes, gate_poly, keep_clear, metal1_spacing,
                             metal2_across, metal2_spacing, shapes_apart, via_spacing)
from cellgen.grid import M1, M2, build_grid, covering_nets
from cellgen.nets import RouteError, connect, net_variables
from cellgen.netlist import SUPPLIES
from cellgen.points import MIN_POINTS, via_enclosures, via_in_cell, via_metal2
from cellgen.shapes import Box
from cellgen.solve import ROUTE_SETTINGS, Budget, solve_lexicographic

__all__ = ["Routing", "RouteError", "route"]


@dataclass
class Routing:
    name:   str
    wires:  list = field(default_factory=list)
    metal2: list = field(default_factory=list)
    vias:   list = field(default_factory=list)
    pads:   list = field(default_factory=list)
    poly:   list = field(default_factory=list)
    points: dict = field(default_factory=dict)
    report: object = None


# ---------------------------------------------------------------- access points
def point_fits(template, width, fixed, net, x, box):
    t = template
    if not via_in_cell(t, width, x, box):
        return False
    for other, shape in fixed:
        gap = box.distance(shape)
        if other != net and gap < t.m1_space:
            return False
        if other == net and not box.touches(shape) and gap < t.m1_space:
            return False
    return True


def access_points(model, grid, nets, pins, template):
    """A literal for each Via1 that a block router could drop on a pin."""
    t = template
    points = {}
    for net in pins:
        for v in grid.metal1():
            _, i, j = v
            x, y = grid.xs[i], grid.ys[j]
            if x % t.m2_pitch:
                continue
            options = []
            for box in via_enclosures(t, x, y):
                if not point_fits(t, grid.width, grid.fixed, net, x, box):
                    continue
                var = model.NewBoolVar("")
                model.AddImplication(var, nets.occ[v, net])
                keep_clear(model, grid, nets, t, var, net, box, v)
                shapes_apart(model, nets, [(var, net, box, v)], nets.drawn, t, notch=True)
                options.append(var)
            if not options:
                continue
            point = model.NewBoolVar(f"ap_{net}_{x}_{y}")
            model.AddMaxEquality(point, options)
            metal2_clear(model, grid, nets, t, point, x, y)
            points[net, i, j] = point
    return points


def metal2_clear(model, grid, nets, template, point, x, y):
    """In-cell Metal2 and Via1 of any net are obstructions to a block router."""
    t = template
    pad = via_metal2(t, x, y)
    for u in grid.metal2():
        if grid.box[u].distance(pad) < t.m2_space:
            model.Add(nets.used[u] == 0).OnlyEnforceIf(point)


# ---------------------------------------------------------------- objective
def objective(grid, nets, points, pins, template):
    t = template
    counts = {net: sum(p for (n, _, _), p in points.items() if n == net) for net in pins}
    length = sum(nets.wire[e, n] * ((grid.edge_box[e].x1 - grid.edge_box[e].x0
                                     + grid.edge_box[e].y1 - grid.edge_box[e].y0
                                     - 2 * t.wire) // t.grid)
                 for e in grid.edges for n in nets.routed)
    metal2 = sum(nets.occ[v, n] for v in grid.metal2() for n in nets.routed)
    rank = {v: index + 1 for index, v in enumerate(grid.nodes)}
    order = sum(nets.occ[v, n] * rank[v] * (1 + index)
                for v in grid.nodes for index, n in enumerate(nets.routed))
    order += sum(literal * (k + 1) for k, literal in enumerate(nets.contact.values()))
    order += sum(literal * (k + 1) for k, literal in enumerate(nets.bar.values()))
    return counts, [("points", sum(counts.values()), "max"), ("metal2", metal2, "min"),
                    ("length", length, "min"), ("order", order, "min")]


# ---------------------------------------------------------------- model
def route(name, shapes, ports, template, budget=Budget(), metal2=False, across=False):
    t     = template
    model = cp_model.CpModel()
    pins  = [p for p in ports if p not in SUPPLIES]
    grid  = build_grid(shapes, t, metal2=metal2, across=across)
    try:
        nets = net_variables(model, grid, shapes, t)
    except RouteError as error:
        raise RouteError(f"{name}: {error}") from error

    metal1_spacing(model, grid, nets, t)
    metal2_spacing(model, grid, nets, t)
    metal2_across(model, grid, nets, t)
    via_spacing(model, grid, nets, t)
    drawn_shapes(model, grid, nets, t)
    gate_poly(model, grid, nets, t)
    connect(model, grid, shapes, nets, t)
    points = access_points(model, grid, nets, pins, t)

    # weakest is held only below each pin's count, and a solution found at
    # the limit may set it lower. The stage reports the least count instead.
    counts, stages = objective(grid, nets, points, pins, t)
    if pins:
        weakest = model.NewIntVar(0, len(grid.nodes), "weakest")
        for net in pins:
            model.Add(weakest <= counts[net])
        stages.insert(0, ("weakest", weakest, "max", [counts[net] for net in pins]))
    engine, report = solve_lexicographic(model, stages, name=f"{name} routing", budget=budget,
                                         least=MIN_POINTS if pins else None,
                                         settings=ROUTE_SETTINGS)
    return result(name, grid, nets, points, pins, engine, report, t)


# ---------------------------------------------------------------- result
def result(name, grid, nets, points, pins, engine, report, template):
    t = template
    routing = Routing(name=name, report=report)
    for v in grid.nodes:
        for net in nets.routed:
            if not engine.Value(nets.occ[v, net]):
                continue
            if v[0] == M2:
                routing.metal2.append((net, grid.box[v]))
            elif net not in covering_nets(grid.box[v], grid.fixed):
                routing.wires.append((net, grid.box[v]))
    for e in grid.edges:
        for net in nets.routed:
            if engine.Value(nets.wire[e, net]):
                target = routing.metal2 if e[0][0] == M2 else routing.wires
                target.append((net, grid.edge_box[e]))
    for literal, net, shape, node in nets.drawn:
        if engine.Value(literal):
            routing.wires.append((net, shape))
    half = t.via // 2
    for (i, j, net), literal in nets.via.items():
        if engine.Value(literal):
            x, y = grid.xs[i], grid.ys[j]
            routing.vias.append((net, Box(x - half, y - half, x + half, y + half)))
    heights = {index: [] for index in range(len(grid.pieces))}
    for k, option in enumerate(grid.contacts):
        if engine.Value(nets.contact[k]):
            piece = grid.pieces[option.pieces[0]]
            routing.pads.append((option.net, piece.x, option.y))
            heights[option.pieces[0]].append(option.y)
    for k, option in enumerate(grid.bars):
        if engine.Value(nets.bar[k]):
            routing.poly.append((option.net, option.poly))
            for p in option.pieces:
                heights[p].append(option.y)
    half_pad, half_gate = t.poly_pad // 2, t.gate_length // 2
    for index, piece in enumerate(grid.pieces):
        low  = piece.low if piece.low is not None else min(heights[index]) - half_pad
        high = piece.high if piece.high is not None else max(heights[index]) + half_pad
        routing.poly.append((piece.net, Box(piece.x - half_gate, low, piece.x + half_gate, high)))
    for (net, i, j), point in points.items():
        if engine.Value(point):
            routing.points.setdefault(net, []).append((grid.xs[i], grid.ys[j]))
    for net in pins:
        routing.points.setdefault(net, [])
    return routing
