# ----------------------------------------------------------------------------
# join.py  Metal2 route that joins the placed clusters of a large cell
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from cellgen.grid import hull
from cellgen.netlist import SUPPLIES
from cellgen.points import MIN_POINTS, access_points, covers, enclosures_at, via_metal2
from cellgen.shapes import Box
from cellgen.solve import Budget, both, either, solve_lexicographic


class JoinError(Exception):
    pass


@dataclass(frozen=True)
class Landing:
    """A Via1 of one net on the Metal1 of one placed cluster."""
    net:       str
    part:      int
    node:      tuple
    cut:       Box
    enclosure: Box


@dataclass
class Joined:
    metal1: list = field(default_factory=list)
    metal2: list = field(default_factory=list)
    vias:   list = field(default_factory=list)
    points: dict = field(default_factory=dict)
    report: object = None


# ---------------------------------------------------------------- geometry
def node_square(template, x, y):
    h = template.m2_width // 2
    return Box(x - h, y - h, x + h, y + h)


def node_pad(template, x, y):
    """Metal2 over a Via1, with its end enclosure along the track."""
    t = template
    along  = t.via // 2 + t.via_m2_end
    across = max(t.via // 2 + t.via_m2_side, t.m2_width // 2)
    return Box(x - along, y - across, x + along, y + across)


def columns(template, width):
    """Metal2 tracks whose pads keep half of Mn.b from the cell's sides."""
    t = template
    margin = -(-t.m2_space // 2)
    along  = t.via // 2 + t.via_m2_end
    return [x for x in range(t.m2_pitch, width, t.m2_pitch)
            if x - along >= margin and x + along <= width - margin]


def rows(template):
    """The Metal1 tracks, and the lowest and highest rows where Metal2
    keeps Mn.b from a Via1 pad on either rail.

    A power grid drops Via1 stacks on the rails wherever a strap crosses
    them, without regard to the cell's obstructions. The two outer rows lie
    closer than a pitch to the next track, so the spacing clauses let only
    one net use a column of the pair.
    """
    t = template
    half = max(t.via // 2 + t.via_m2_side, t.m2_width // 2)
    reach = t.via // 2 + t.via_m2_end + t.m2_space
    low = -(-(reach + half) // t.grid) * t.grid
    high = (t.height - reach - half) // t.grid * t.grid
    return ([low] if low < t.m1_tracks[0] else []) + list(t.m1_tracks) \
        + ([high] if high > t.m1_tracks[-1] else [])


def smallest_shape(template):
    """Area of the least Metal2 shape the model allows: two pads on
    neighbouring nodes joined by a wire."""
    t = template
    pad = node_pad(t, 0, 0)
    across = pad.y1 - pad.y0
    vertical = (t.m2_width * (t.m1_pitch + t.m2_width)
                + 2 * (pad.x1 - pad.x0 - t.m2_width) * across)
    horizontal = (t.m2_pitch + pad.x1 - pad.x0) * across
    return min(vertical, horizontal)


# ---------------------------------------------------------------- inputs
def metal_by_net(placed_metal):
    """Metal1 of the placed clusters as {net: [(part, box)]}."""
    found = {}
    for part, metal in enumerate(placed_metal):
        for net in sorted(metal):
            found.setdefault(net, []).extend((part, b) for b in metal[net])
    return found


def owner(metal, net, square):
    """The cluster whose Metal1 of the net alone covers the square, or None."""
    for part in sorted({p for p, _ in metal[net]}):
        if covers([b for p, b in metal[net] if p == part], square):
            return part
    return None


def landings(metal, nets, xs, ys, template, width):
    """Every Via1 site of the nets on a cluster's Metal1, at the nodes of
    columns xs and rows ys that lie on Metal1 tracks."""
    t = template
    half, cut = t.wire // 2, t.via // 2
    found = []
    for net in nets:
        pin = [b for _, b in metal[net]]
        others = [b for n, items in metal.items() if n != net for _, b in items]
        for i, x in enumerate(xs):
            for j, y in enumerate(ys):
                if y not in t.m1_tracks:
                    continue
                part = owner(metal, net, Box(x - half, y - half, x + half, y + half))
                if part is None:
                    continue
                options = enclosures_at(pin, others, width, t, x, y)
                if options:
                    found.append(Landing(net=net, part=part, node=(i, j),
                                         cut=Box(x - cut, y - cut, x + cut, y + cut),
                                         enclosure=options[0]))
    return found


def pin_points(metal, pins, template, width):
    """Access points of the cell's pins on the clusters' Metal1, each with
    the Metal1 enclosures that would hold a block router's Via1 there."""
    t = template
    found = {}
    for pin in pins:
        boxes = [b for _, b in metal[pin]]
        others = [b for n, items in metal.items() if n != pin for _, b in items]
        found[pin] = [(x, y, enclosures_at(boxes, others, width, t, x, y))
                      for x, y in access_points(boxes, others, width, t)]
    return found


# ---------------------------------------------------------------- model
def join(name, placed_metal, width, pins, template, budget=Budget()):
    """Join every net that more than one placed cluster holds, on Metal2.

    placed_metal holds {net: [Box]} of Metal1 for each placed cluster, pins
    the cell's signal pins. Each joined net is a comb: one Via1 on each of
    its clusters, a horizontal trunk segment between each two neighbouring
    Via1, each segment on a row of its own, and a vertical branch on the
    Metal2 track of each Via1 from the segments beside it to it (Comb).
    Returns the added Metal1, Metal2 and Via1 and the access points of each
    pin that the added metal leaves open.

    Metal2 is used because no Metal1 track crosses a gate: the two tracks
    between the diffusion rows carry the gate contacts, and every output
    crosses them. All of it obstructs the block router, so the cell's pins
    come first in the objective.
    """
    t = template
    if smallest_shape(t) < t.m2_area:
        raise JoinError(f"{name}: two Via1 pads on neighbouring nodes hold "
                        f"{smallest_shape(t)} nm2 of Metal2, under Mn.d")
    metal = metal_by_net(placed_metal)
    missing = [p for p in pins if p not in metal]
    if missing:
        raise JoinError(f"{name}: pins {missing} have no Metal1 in any cluster")
    holders = {n: sorted({p for p, _ in items}) for n, items in metal.items()}
    shared = sorted(n for n, parts in holders.items() if n not in SUPPLIES and len(parts) > 1)
    xs, ys = columns(t, width), rows(t)
    sites = landings(metal, shared, xs, ys, t, width)
    for net in shared:
        bare = [p for p in holders[net] if not any(s.net == net and s.part == p for s in sites)]
        if bare:
            raise JoinError(f"{name}: net {net} has no Via1 site on cluster {bare[0]}")
    model = cp_model.CpModel()
    comb = Comb(model, xs, ys, shared, sites)

    # ------------------------------------------------------------ one Via1 a cluster
    for net in shared:
        for part in holders[net]:
            model.AddExactlyOne(comb.land[k] for k, s in enumerate(sites)
                                if s.net == net and s.part == part)

    # ------------------------------------------------------------ rules
    nodes = comb.nodes
    where = {v: (xs[v[1]], ys[v[2]]) for v in nodes}
    square = {v: node_square(t, *where[v]) for v in nodes}
    pad = {v: node_pad(t, *where[v]) for v in nodes}
    shape = {e: hull(square[e[0]], square[e[1]]) for e in comb.edges}
    metal2_apart(model, t, comb, square, pad, shape)
    for a in range(len(sites)):
        for b in range(a + 1, len(sites)):
            sa, sb = sites[a], sites[b]
            if sa.node == sb.node:
                continue
            close_cut = sa.cut.distance(sb.cut) < t.via_space
            close_metal = (sa.enclosure.distance(sb.enclosure) < t.m1_space
                           and (sa.net != sb.net or not sa.enclosure.touches(sb.enclosure)))
            if close_cut or close_metal:
                model.AddBoolOr([comb.land[a].Not(), comb.land[b].Not()])

    # ------------------------------------------------------------ the cell's pins
    candidates = pin_points(metal, pins, t, width)
    points = {}
    half = t.via // 2
    for pin in pins:
        for x, y, options in candidates[pin]:
            point = model.NewBoolVar(f"ap_{pin}_{x}_{y}")
            block_pad = via_metal2(t, x, y)
            cut = Box(x - half, y - half, x + half, y + half)
            for v in nodes:
                if block_pad.distance(square[v]) < t.m2_space:
                    model.AddImplication(point, comb.used[v].Not())
                elif block_pad.distance(pad[v]) < t.m2_space:
                    model.AddImplication(point, comb.padded[v].Not())
            for e in comb.edges:
                if block_pad.distance(shape[e]) < t.m2_space:
                    for net in shared:
                        model.AddImplication(point, comb.wire[e, net].Not())
            for k, s in enumerate(sites):
                if (s.cut.distance(cut) < t.via_space
                        or all(s.enclosure.distance(o) < t.m1_space for o in options)):
                    model.AddImplication(point, comb.land[k].Not())
            points[pin, x, y] = point

    # ------------------------------------------------------------ objective
    counts = {p: sum(v for (q, _, _), v in points.items() if q == p) for p in pins}
    metal2 = sum(comb.occ[v, n] for v in nodes for n in shared)
    rank = {v: index + 1 for index, v in enumerate(nodes)}
    order = sum(comb.occ[v, n] * rank[v] * (1 + index)
                for v in nodes for index, n in enumerate(shared))
    order += sum(literal * (k + 1) for k, literal in enumerate(comb.land))
    stages = [("points", sum(counts.values()), "max"), ("metal2", metal2, "min"),
              ("order", order, "min")]
    if pins:
        weakest = model.NewIntVar(0, len(nodes), "weakest")
        for p in pins:
            model.Add(weakest <= counts[p])
        stages.insert(0, ("weakest", weakest, "max", [counts[p] for p in pins]))
    engine, report = solve_lexicographic(model, stages, name=f"{name} joining", budget=budget,
                                         least=MIN_POINTS if pins else None)

    # ------------------------------------------------------------ result
    joined = Joined(report=report)
    for v in nodes:
        for net in shared:
            if engine.Value(comb.occ[v, net]):
                joined.metal2.append((net, square[v]))
    for e in comb.edges:
        for net in shared:
            if engine.Value(comb.wire[e, net]):
                joined.metal2.append((net, shape[e]))
                joined.metal2 += filler(t, e, net, square, pad, comb, engine)
    for k, s in enumerate(sites):
        if engine.Value(comb.land[k]):
            joined.metal2.append((s.net, pad[("M2",) + s.node]))
            joined.metal1.append((s.net, s.enclosure))
            joined.vias.append((s.net, s.cut))
    for (pin, x, y), point in points.items():
        if engine.Value(point):
            joined.points.setdefault(pin, []).append((x, y))
    for pin in pins:
        joined.points.setdefault(pin, [])
    return joined


def filler(template, edge, net, square, pad, comb, engine):
    """Metal2 that fills the notch beside a wire between rows closer than
    Mn.b where a pad on either end is wider than the wire."""
    u, v = edge
    if u[1] != v[1] or square[u].distance(square[v]) >= template.m2_space:
        return []
    padded = [pad[w] for w in edge if engine.Value(comb.padded[w])]
    if not padded:
        return []
    return [(net, Box(min(b.x0 for b in padded), square[u].y0,
                      max(b.x1 for b in padded), square[v].y1))]


class Comb:
    """Literals of the combs: the rows of the trunk segments and the Via1
    of each net, and the Metal2 nodes and wires that they cover.

    The holders of a net, in row order, are joined by one trunk segment
    between each two neighbours. Each segment lies on a row of its own
    choice, and the branch of a Via1 runs on its Metal2 track to the
    segment on either side, so a trunk may step from row to row at a Via1.
    """

    def __init__(self, model, xs, ys, nets, sites):
        self.nodes = [("M2", i, j) for i in range(len(xs)) for j in range(len(ys))]
        self.edges = []
        for _, i, j in self.nodes:
            if i + 1 < len(xs):
                self.edges.append((("M2", i, j), ("M2", i + 1, j)))
            if j + 1 < len(ys):
                self.edges.append((("M2", i, j), ("M2", i, j + 1)))
        self.land = [model.NewBoolVar(f"land_{k}") for k in range(len(sites))]

        # holders of each net from left to right, by their sites' columns,
        # which never overlap between clusters
        holders = {}
        for n in nets:
            first = {}
            for s in sites:
                if s.net == n:
                    first[s.part] = min(first.get(s.part, s.node[0]), s.node[0])
            holders[n] = sorted(first, key=lambda part: first[part])
        self.segment = {}
        for n in nets:
            for g in range(len(holders[n]) - 1):
                for j in range(len(ys)):
                    self.segment[n, g, j] = model.NewBoolVar(f"segment_{n}_{g}_{j}")
                model.AddExactlyOne(self.segment[n, g, j] for j in range(len(ys)))

        # a holder's Via1 lies at or left of a column, or at or right of it
        at_left, at_right = {}, {}
        for n in nets:
            for part in holders[n]:
                mine = [(k, s) for k, s in enumerate(sites) if s.net == n and s.part == part]
                for i in range(len(xs)):
                    at_left[n, part, i] = either(model, [self.land[k] for k, s in mine
                                                         if s.node[0] <= i])
                    at_right[n, part, i] = either(model, [self.land[k] for k, s in mine
                                                          if s.node[0] >= i])

        covers, wires = {}, {}
        for n in nets:
            for g, (a, b) in enumerate(zip(holders[n], holders[n][1:])):
                for j in range(len(ys)):
                    for i in range(len(xs)):
                        inside = both(model, [self.segment[n, g, j], at_left[n, a, i],
                                              at_right[n, b, i]])
                        covers.setdefault((("M2", i, j), n), []).append(inside)
                        if i + 1 < len(xs):
                            span = both(model, [self.segment[n, g, j], at_left[n, a, i],
                                                at_right[n, b, i + 1]])
                            wires.setdefault(((("M2", i, j), ("M2", i + 1, j)), n), []).append(span)
        # a branch runs on the Via1's Metal2 track from each segment beside
        # it to the Via1
        for k, s in enumerate(sites):
            i, r = s.node
            order = holders[s.net]
            place = order.index(s.part)
            for g in (place - 1, place):
                if not 0 <= g < len(order) - 1:
                    continue
                for j in range(len(ys)):
                    if j == r:
                        continue
                    reach = both(model, [self.land[k], self.segment[s.net, g, j]])
                    low, high = min(j, r), max(j, r)
                    for m in range(low, high + 1):
                        covers.setdefault((("M2", i, m), s.net), []).append(reach)
                        if m < high:
                            wires.setdefault(((("M2", i, m), ("M2", i, m + 1)), s.net), []).append(reach)

        self.occ, self.wire = {}, {}
        for v in self.nodes:
            for n in nets:
                self.occ[v, n] = either(model, covers.get((v, n), []))
            model.AddAtMostOne(self.occ[v, n] for n in nets)
        for e in self.edges:
            for n in nets:
                self.wire[e, n] = either(model, wires.get((e, n), []))
        self.used = {}
        for v in self.nodes:
            self.used[v] = either(model, [self.occ[v, n] for n in nets])
        self.padded = {}
        at_node = {}
        for k, s in enumerate(sites):
            at_node.setdefault(("M2",) + s.node, []).append(self.land[k])
        for v in self.nodes:
            model.AddAtMostOne(at_node.get(v, []))
            self.padded[v] = either(model, at_node.get(v, []))
        self.nets = nets
        self.sites = sites


def metal2_apart(model, template, comb, square, pad, shape):
    """Metal2 of two nets keeps Mn.b; shapes of one net that come closer
    than Mn.b are one shape through the wire between them."""
    t = template
    nets, nodes, edges = comb.nets, comb.nodes, comb.edges
    occ, used, wire, padded = comb.occ, comb.used, comb.wire, comb.padded
    for a, u in enumerate(nodes):
        for v in nodes[a + 1:]:
            if pad[u].distance(pad[v]) >= t.m2_space:
                continue
            link = (u, v) if (u, v) in shape else (v, u) if (v, u) in shape else None
            for first, second, when in ((square[u], square[v], []),
                                        (pad[u], square[v], [padded[u]]),
                                        (square[u], pad[v], [padded[v]]),
                                        (pad[u], pad[v], [padded[u], padded[v]])):
                if first.distance(second) >= t.m2_space:
                    continue
                for net in nets:
                    joined = [wire[link, net]] if link else []
                    model.AddBoolOr([occ[u, net].Not(), occ[v, net], used[v].Not(),
                                     *(w.Not() for w in when)])
                    model.AddBoolOr([occ[u, net].Not(), occ[v, net].Not(),
                                     *(w.Not() for w in when), *joined])
    for e in edges:
        for v in nodes:
            if v in e:
                continue
            for box, when in ((square[v], []), (pad[v], [padded[v]])):
                if shape[e].distance(box) >= t.m2_space:
                    continue
                for net in nets:
                    model.AddBoolOr([wire[e, net].Not(), occ[v, net], used[v].Not(),
                                     *(w.Not() for w in when)])
    for a, e in enumerate(edges):
        for f in edges[a + 1:]:
            if set(e) & set(f) or shape[e].distance(shape[f]) >= t.m2_space:
                continue
            for net in nets:
                others = sum(wire[f, n] for n in nets if n != net)
                model.Add(wire[e, net] + others <= 1)
                # one net on rows closer than Mn.b leaves a notch between them
                model.AddBoolOr([wire[e, net].Not(), wire[f, net].Not()])

