# ----------------------------------------------------------------------------
# route.py  in-cell routing on a track grid with CP-SAT
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from cellgen.netlist import SUPPLIES
from cellgen.points import via_enclosures, via_in_cell
from cellgen.shapes import Box
from cellgen.solve import CONFLICT_CAP, solve_lexicographic


class RouteError(Exception):
    pass


@dataclass
class Routing:
    name:      str
    wires:     list = field(default_factory=list)
    pads:      list = field(default_factory=list)
    points:    dict = field(default_factory=dict)
    report:    object = None


# ---------------------------------------------------------------- grid
def grid_columns(shapes, template):
    t = template
    xs = {s.x for s in shapes.strips} | {g.x for g in shapes.gates}
    xs |= {k * t.m2_pitch for k in range(1, shapes.width // t.m2_pitch)}
    return sorted(xs)


def inside(box, shape):
    return shape.x0 <= box.x0 and shape.x1 >= box.x1 and shape.y0 <= box.y0 and shape.y1 >= box.y1


def node_box(template, x, y):
    h = template.wire // 2
    return Box(x - h, y - h, x + h, y + h)


def pad_box(template, x, y):
    h = template.wire // 2
    e = template.contact // 2 + template.contact_endcap
    return Box(x - e, y - h, x + e, y + h)


def fixed_shapes(shapes, template):
    t = template
    h = t.rail_width // 2
    fixed = [(s.net, s.box) for s in shapes.strips]
    fixed.append(("VSS", Box(0, -h, shapes.width, h)))
    fixed.append(("VDD", Box(0, t.height - h, shapes.width, t.height + h)))
    return fixed


def joins(box, shape, wire):
    """Two touching boxes merge cleanly when they share at least a wire width."""
    span_x = min(box.x1, shape.x1) - max(box.x0, shape.x0)
    span_y = min(box.y1, shape.y1) - max(box.y0, shape.y0)
    return span_x >= wire or span_y >= wire


def usable_by(box, fixed, space, wire):
    """Nets that may draw this box: None for every net, else a set."""
    over, near = set(), False
    for net, shape in fixed:
        if box.touches(shape):
            if not joins(box, shape, wire):
                return set()
            over.add(net)
        elif box.distance(shape) < space:
            near = True
    if near or len(over) > 1:
        return set()
    return over or None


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


def keep_clear(model, literal, shape, i, j, net, xs, box, occ, used, wire, space):
    """A shape wider than the wire at node (i, j): other nets keep away, the net joins up."""
    for k in range(len(xs)):
        if k == i or box[(k, j)].distance(shape) >= space:
            continue
        model.Add(used[(k, j)] - occ[(k, j), net] == 0).OnlyEnforceIf(literal)
        for m in range(min(i, k), max(i, k)):
            model.AddBoolOr([literal.Not(), occ[(k, j), net].Not(), wire[((m, j), (m + 1, j)), net]])


# ---------------------------------------------------------------- model
def route(name, shapes, ports, template, conflicts=CONFLICT_CAP):
    t      = template
    model  = cp_model.CpModel()
    xs     = grid_columns(shapes, t)
    ys     = list(t.m1_tracks)
    fixed  = fixed_shapes(shapes, t)
    pins   = [p for p in ports if p not in SUPPLIES]
    nets   = sorted({s.net for s in shapes.strips} | {g.net for g in shapes.gates})
    routed = [n for n in nets if n not in SUPPLIES]
    space  = t.m1_space
    reach  = t.wire + space

    nodes = [(i, j) for i in range(len(xs)) for j in range(len(ys))]
    box   = {(i, j): node_box(t, xs[i], ys[j]) for (i, j) in nodes}
    edges = [((i, j), (i + 1, j)) for i in range(len(xs) - 1) for j in range(len(ys))]
    edges += [((i, j), (i, j + 1)) for i in range(len(xs)) for j in range(len(ys) - 1)]
    edge_box = {e: Box(min(box[e[0]].x0, box[e[1]].x0), min(box[e[0]].y0, box[e[1]].y0),
                       max(box[e[0]].x1, box[e[1]].x1), max(box[e[0]].y1, box[e[1]].y1))
                for e in edges}

    # ------------------------------------------------------------ occupancy
    occ = {}
    for v in nodes:
        allowed = usable_by(box[v], fixed, space, t.wire)
        covered = [n for n, s in fixed if inside(box[v], s)]
        for net in nets:
            var = model.NewBoolVar(f"occ_{v}_{net}")
            if allowed is not None and net not in allowed:
                model.Add(var == 0)
            if covered:
                model.Add(var == (1 if net in covered else 0))
            elif net in SUPPLIES:
                model.Add(var == 0)
            occ[v, net] = var
        model.AddAtMostOne(occ[v, n] for n in nets)
    used = {v: sum(occ[v, n] for n in nets) for v in nodes}

    wire = {}
    for e in edges:
        allowed = usable_by(edge_box[e], fixed, space, t.wire)
        for net in nets:
            var = model.NewBoolVar("")
            if net in SUPPLIES or (allowed is not None and net not in allowed):
                model.Add(var == 0)
            model.AddImplication(var, occ[e[0], net])
            model.AddImplication(var, occ[e[1], net])
            wire[e, net] = var

    # ------------------------------------------------------------ spacing
    for j in range(len(ys)):
        for i in range(len(xs)):
            for k in range(i + 1, len(xs)):
                if xs[k] - xs[i] >= reach:
                    break
                u, v = (i, j), (k, j)
                for net in nets:
                    model.Add(occ[u, net] + used[v] - occ[v, net] <= 1)
                    if net in SUPPLIES:
                        continue
                    if k == i + 1:
                        model.AddBoolOr([occ[u, net].Not(), occ[v, net].Not(), wire[(u, v), net]])
                    else:
                        model.AddBoolOr([occ[u, net].Not(), occ[v, net].Not(), occ[(i + 1, j), net]])

    # ------------------------------------------------------------ gate contacts
    column = {x: i for i, x in enumerate(xs)}
    row    = {y: j for j, y in enumerate(ys)}
    choice = {}
    for g in shapes.gates:
        options = []
        for y in g.candidates:
            i, j = column[g.x], row[y]
            pad = pad_box(t, g.x, y)
            allowed = usable_by(pad, fixed, space, t.wire)
            if allowed is not None and g.net not in allowed:
                continue
            var = model.NewBoolVar(f"pad_{g.x}_{y}")
            model.AddImplication(var, occ[(i, j), g.net])
            keep_clear(model, var, pad, i, j, g.net, xs, box, occ, used, wire, space)
            choice[g.x, y] = var
            options.append(var)
        if not options:
            raise RouteError(f"{name}: gate at x={g.x} has no legal contact")
        model.AddExactlyOne(options)

    # ------------------------------------------------------------ connectivity
    for net in routed:
        terminals = [("strip", s) for s in shapes.strips if s.net == net]
        terminals += [("gate", g) for g in shapes.gates if g.net == net]
        big = len(nodes) + len(terminals)
        inflow  = {v: [] for v in nodes}
        outflow = {v: [] for v in nodes}
        term_in, term_out = [[] for _ in terminals], [[] for _ in terminals]
        for e in edges:
            for a, b in (e, e[::-1]):
                f = model.NewIntVar(0, big, "")
                model.Add(f <= big * wire[e, net])
                outflow[a].append(f)
                inflow[b].append(f)
        for index, (kind, term) in enumerate(terminals):
            if kind == "strip":
                links = [(v, None) for v in nodes if box[v].touches(term.box)]
            else:
                links = [((column[term.x], row[y]), choice[term.x, y])
                         for y in term.candidates if (term.x, y) in choice]
            for v, gate in links:
                for forward in (True, False):
                    f = model.NewIntVar(0, big, "")
                    if gate is not None:
                        model.Add(f <= big * gate)
                    else:
                        model.Add(f <= big * occ[v, net])
                    if forward:
                        term_out[index].append(f)
                        inflow[v].append(f)
                    else:
                        term_in[index].append(f)
                        outflow[v].append(f)
        for v in nodes:
            model.Add(sum(inflow[v]) - sum(outflow[v]) == occ[v, net])
        total = sum(occ[v, net] for v in nodes)
        for index in range(len(terminals)):
            if index == 0:
                model.Add(sum(term_out[0]) - sum(term_in[0]) == total + len(terminals) - 1)
            else:
                model.Add(sum(term_in[index]) - sum(term_out[index]) == 1)

    # ------------------------------------------------------------ access points
    points = {}
    for net in pins:
        for i, x in enumerate(xs):
            if x % t.m2_pitch:
                continue
            for j, y in enumerate(ys):
                options = []
                for via in via_enclosures(t, x, y):
                    if not point_fits(t, shapes.width, fixed, net, x, via):
                        continue
                    var = model.NewBoolVar("")
                    model.AddImplication(var, occ[(i, j), net])
                    keep_clear(model, var, via, i, j, net, xs, box, occ, used, wire, space)
                    options.append(var)
                if options:
                    point = model.NewBoolVar(f"ap_{net}_{x}_{y}")
                    model.AddMaxEquality(point, options)
                    points[net, i, j] = (point, options)

    counts = {net: sum(p for (n, _, _), (p, _) in points.items() if n == net) for net in pins}
    weakest = model.NewIntVar(0, len(nodes), "weakest")
    for net in pins:
        model.Add(weakest <= counts[net])

    length = sum(wire[e, n] * ((edge_box[e].x1 - edge_box[e].x0 + edge_box[e].y1 - edge_box[e].y0
                                - 2 * t.wire) // t.grid)
                 for e in edges for n in routed)
    order  = sum(occ[v, n] * (1 + v[0] * len(ys) + v[1]) * (1 + index)
                 for v in nodes for index, n in enumerate(routed))

    stages = [("weakest", weakest, "max"), ("points", sum(counts.values()), "max"),
              ("length", length, "min"), ("order", order, "min")]
    engine, report = solve_lexicographic(model, stages, name=f"{name} routing",
                                         conflicts=conflicts)

    # ------------------------------------------------------------ result
    result = Routing(name=name, report=report)
    for v in nodes:
        for net in routed:
            if engine.Value(occ[v, net]) and not any(
                    inside(box[v], s) for n, s in fixed if n == net):
                result.wires.append((net, box[v]))
    for e in edges:
        for net in routed:
            if engine.Value(wire[e, net]):
                result.wires.append((net, edge_box[e]))
    for (x, y), var in choice.items():
        if engine.Value(var):
            net = next(g.net for g in shapes.gates if g.x == x)
            result.pads.append((net, x, y))
    for (net, i, j), (point, options) in points.items():
        if engine.Value(point):
            result.points.setdefault(net, []).append((xs[i], ys[j]))
    for net in pins:
        result.points.setdefault(net, [])
    return result


