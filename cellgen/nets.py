# ----------------------------------------------------------------------------
# nets.py  net variables and connectivity of the routing model
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from cellgen.grid import M1, M2, covering_nets, fits, rail_box, rail_stubs, via_options
from cellgen.netlist import SUPPLIES


class RouteError(Exception):
    pass


@dataclass
class Nets:
    names:    list
    routed:   list
    occ:      dict = field(default_factory=dict)
    used:     dict = field(default_factory=dict)
    wire:     dict = field(default_factory=dict)
    contact:  dict = field(default_factory=dict)
    bar:      dict = field(default_factory=dict)
    via:      dict = field(default_factory=dict)
    stub:     dict = field(default_factory=dict)
    drawn:    list = field(default_factory=list)


def loose_supplies(shapes, template):
    """Supplies that reach a gate, or a strip away from their rail. These are
    routed as nets, with the rail as one of their terminals."""
    t = template
    loose = {g.net for g in shapes.gates if g.net in SUPPLIES}
    loose |= {s.net for s in shapes.strips
              if s.net in SUPPLIES and not s.box.touches(rail_box(t, shapes.width, s.net))}
    return loose


# ---------------------------------------------------------------- occupancy
def net_variables(model, grid, shapes, template):
    """One literal for each net on each node, edge, contact, bar and Via1."""
    t      = template
    loose  = loose_supplies(shapes, t)
    names  = sorted({s.net for s in shapes.strips} | {g.net for g in shapes.gates} | loose)
    routed = [n for n in names if n not in SUPPLIES or n in loose]
    nets   = Nets(names=names, routed=routed)

    for v in grid.nodes:
        covered = covering_nets(grid.box[v], grid.fixed) if v[0] == M1 else set()
        for net in names:
            var = model.NewBoolVar(f"occ_{v}_{net}")
            if v[0] == M1 and not fits(grid.box[v], net, grid.fixed, t):
                model.Add(var == 0)
            if covered:
                model.Add(var == (1 if net in covered else 0))
            elif net not in routed:
                model.Add(var == 0)
            nets.occ[v, net] = var
        model.AddAtMostOne(nets.occ[v, n] for n in names)
        nets.used[v] = sum(nets.occ[v, n] for n in names)

    for e in grid.edges:
        for net in names:
            var = model.NewBoolVar("")
            if net not in routed or (e[0][0] == M1 and not fits(grid.edge_box[e], net, grid.fixed, t)):
                model.Add(var == 0)
            model.AddImplication(var, nets.occ[e[0], net])
            model.AddImplication(var, nets.occ[e[1], net])
            nets.wire[e, net] = var

    # ------------------------------------------------------------ gate contacts and bars
    for index, option in enumerate(grid.contacts):
        var = model.NewBoolVar(f"contact_{index}")
        model.AddImplication(var, nets.occ[option.node, option.net])
        nets.contact[index] = var
        nets.drawn.append((var, option.net, option.metal, option.node))
    for index, option in enumerate(grid.bars):
        nets.bar[index] = model.NewBoolVar(f"bar_{index}")
    for index, piece in enumerate(grid.pieces):
        reach = [nets.contact[k] for k, o in enumerate(grid.contacts) if index in o.pieces]
        reach += [nets.bar[k] for k, o in enumerate(grid.bars) if index in o.pieces]
        if not reach:
            raise RouteError(f"gate at x={piece.x} has no legal contact")
        model.AddBoolOr(reach)

    # ------------------------------------------------------------ rail stubs
    for net in sorted(loose):
        for index, (node, box) in enumerate(rail_stubs(grid, t, net)):
            var = model.NewBoolVar(f"stub_{net}_{index}")
            model.AddImplication(var, nets.occ[node, net])
            nets.stub[net, index] = (var, node)
            nets.drawn.append((var, net, box, node))

    # ------------------------------------------------------------ Via1
    for i, j in grid.vias:
        for net in routed:
            var = model.NewBoolVar(f"via_{i}_{j}_{net}")
            model.AddImplication(var, nets.occ[(M1, i, j), net])
            model.AddImplication(var, nets.occ[(M2, i, j), net])
            options = []
            for box in via_options(grid, t, net, i, j):
                enclosure = model.NewBoolVar("")
                model.AddImplication(enclosure, var)
                nets.drawn.append((enclosure, net, box, (M1, i, j)))
                options.append(enclosure)
            if options:
                model.AddBoolOr(options).OnlyEnforceIf(var)
            else:
                model.Add(var == 0)
            nets.via[i, j, net] = var
    return nets


# ---------------------------------------------------------------- connectivity
def connect(model, grid, shapes, nets, template):
    """Each routed net is one flow from its first terminal to every used
    node. A supply's first terminal is its rail, which holds the strips
    that run into it and the stubs that the router may draw."""
    for net in nets.routed:
        on_rail, terminals = [], []
        if net in SUPPLIES:
            rail = rail_box(template, grid.width, net)
            on_rail = [s for s in shapes.strips if s.net == net and s.box.touches(rail)]
            terminals = [("rail", on_rail)]
        terminals += [("strip", s) for s in shapes.strips if s.net == net and s not in on_rail]
        terminals += [("piece", k) for k, p in enumerate(grid.pieces) if p.net == net]
        vertices  = [v for v in grid.nodes] + [("terminal", k) for k in range(len(terminals))]
        arcs = []
        for e in grid.edges:
            arcs.append((e[0], e[1], nets.wire[e, net]))
        for i, j in grid.vias:
            arcs.append(((M1, i, j), (M2, i, j), nets.via[i, j, net]))
        piece_terminal = {}
        for k, (kind, term) in enumerate(terminals):
            if kind == "piece":
                piece_terminal[term] = k
                continue
            boxes = [s.box for s in term] if kind == "rail" else [term.box]
            for v in grid.metal1():
                if any(grid.box[v].touches(box) for box in boxes):
                    arcs.append((("terminal", k), v, nets.occ[v, net]))
            if kind == "rail":
                for (supply, _), (literal, node) in sorted(nets.stub.items()):
                    if supply == net:
                        arcs.append((("terminal", k), node, literal))
        for index, option in enumerate(grid.contacts):
            if option.net == net:
                arcs.append((("terminal", piece_terminal[option.pieces[0]]), option.node,
                             nets.contact[index]))
        for index, option in enumerate(grid.bars):
            if option.net == net:
                a, b = (piece_terminal[p] for p in option.pieces)
                arcs.append((("terminal", a), ("terminal", b), nets.bar[index]))
        flow(model, vertices, arcs, terminals, nets, net)


def flow(model, vertices, arcs, terminals, nets, net):
    big = len(vertices)
    inflow  = {v: [] for v in vertices}
    outflow = {v: [] for v in vertices}
    for a, b, literal in arcs:
        for tail, head in ((a, b), (b, a)):
            f = model.NewIntVar(0, big, "")
            model.Add(f <= big * literal)
            outflow[tail].append(f)
            inflow[head].append(f)
    nodes = [v for v in vertices if v[0] != "terminal"]
    total = sum(nets.occ[v, net] for v in nodes)
    for v in nodes:
        model.Add(sum(inflow[v]) - sum(outflow[v]) == nets.occ[v, net])
    for k in range(len(terminals)):
        v = ("terminal", k)
        if k == 0:
            model.Add(sum(outflow[v]) - sum(inflow[v]) == total + len(terminals) - 1)
        else:
            model.Add(sum(inflow[v]) - sum(outflow[v]) == 1)
