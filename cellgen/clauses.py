# ----------------------------------------------------------------------------
# clauses.py  layout rules between shapes closer than the grid
# ----------------------------------------------------------------------------

from cellgen.grid import M1, M2


# ---------------------------------------------------------------- Metal1 grid
def metal1_spacing(model, grid, nets, template):
    """Nodes of one track closer than M1.b hold one net, joined by wire."""
    t = template
    reach = t.wire + t.m1_space
    xs = grid.xs
    for j in range(len(grid.ys)):
        for i in range(len(xs)):
            for k in range(i + 1, len(xs)):
                if xs[k] - xs[i] >= reach:
                    break
                u, v = (M1, i, j), (M1, k, j)
                for net in nets.names:
                    model.Add(nets.occ[u, net] + nets.used[v] - nets.occ[v, net] <= 1)
                    if net not in nets.routed:
                        continue
                    if k == i + 1:
                        between = nets.wire[(u, v), net]
                    else:
                        between = nets.occ[(M1, i + 1, j), net]
                    model.AddBoolOr([nets.occ[u, net].Not(), nets.occ[v, net].Not(), between])


# ---------------------------------------------------------------- Metal2 grid
def metal2_spacing(model, grid, nets, template):
    """Metal2 pads of one track closer than Mn.b hold one net, joined by wire,
    and every Metal2 pad has a wire so that the shape meets Mn.d."""
    t = template
    for v in grid.metal2():
        _, i, j = v
        near = [e for e in grid.edges if v in e and e[0][0] == M2]
        for net in nets.routed:
            model.AddBoolOr([nets.occ[v, net].Not()] + [nets.wire[e, net] for e in near])
        for k in range(j + 1, len(grid.ys)):
            u = (M2, i, k)
            if grid.box[v].distance(grid.box[u]) >= t.m2_space:
                break
            for net in nets.names:
                model.Add(nets.occ[v, net] + nets.used[u] - nets.occ[u, net] <= 1)
                if net not in nets.routed:
                    continue
                if k == j + 1:
                    model.AddBoolOr([nets.occ[v, net].Not(), nets.occ[u, net].Not(),
                                     nets.wire[(v, u), net]])
                else:
                    model.AddBoolOr([nets.occ[v, net].Not(), nets.occ[u, net].Not(),
                                     nets.occ[(M2, i, j + 1), net]])


def metal2_across(model, grid, nets, template):
    """A Metal2 wire across tracks comes closer than Mn.b to the pads of the
    rows beside it, which hold its own net, joined to its ends, or nothing."""
    t = template
    for e in grid.edges:
        a, b = e
        if a[0] != M2 or a[2] != b[2]:
            continue
        for i in (a[1], b[1]):
            for m in (a[2] - 1, a[2] + 1):
                u = (M2, i, m)
                if u not in grid.box or grid.edge_box[e].distance(grid.box[u]) >= t.m2_space:
                    continue
                low, high = sorted(((M2, i, a[2]), u), key=lambda v: v[2])
                for net in nets.routed:
                    across = nets.wire[e, net]
                    model.Add(nets.used[u] - nets.occ[u, net] == 0).OnlyEnforceIf(across)
                    model.AddBoolOr([across.Not(), nets.occ[u, net].Not(),
                                     nets.wire[(low, high), net]])


def via_spacing(model, grid, nets, template):
    t = template
    half = t.via // 2
    for a, (i, j) in enumerate(grid.vias):
        for (k, m) in grid.vias[a + 1:]:
            dx = abs(grid.xs[i] - grid.xs[k]) - 2 * half
            dy = abs(grid.ys[j] - grid.ys[m]) - 2 * half
            if max(dx, 0) ** 2 + max(dy, 0) ** 2 >= t.via_space ** 2:
                continue
            for n1 in nets.routed:
                for n2 in nets.routed:
                    model.AddBoolOr([nets.via[i, j, n1].Not(), nets.via[k, m, n2].Not()])


# ---------------------------------------------------------------- shapes wider than a node
def keep_clear(model, grid, nets, template, literal, net, shape, node):
    """A shape at a node: other nets keep M1.b away, and the net's own metal
    near it either touches it or joins it along the track."""
    t = template
    _, i, j = node
    for e in grid.edges:
        a, b = e
        if a[0] != M1 or grid.edge_box[e].distance(shape) >= t.m1_space:
            continue
        for other in nets.names:
            if other != net:
                model.AddImplication(literal, nets.wire[e, other].Not())
        if a[2] != j or b[2] != j:
            if not grid.edge_box[e].touches(shape):
                model.AddImplication(literal, nets.wire[e, net].Not())
    for v in grid.metal1():
        if v == node or grid.box[v].distance(shape) >= t.m1_space:
            continue
        model.Add(nets.used[v] - nets.occ[v, net] == 0).OnlyEnforceIf(literal)
        if grid.box[v].touches(shape):
            continue
        _, k, m = v
        if m != j:
            model.AddImplication(literal, nets.occ[v, net].Not())
            continue
        for step in range(min(i, k), max(i, k)):
            model.AddBoolOr([literal.Not(), nets.occ[v, net].Not(),
                             nets.wire[((M1, step, j), (M1, step + 1, j)), net]])


def drawn_shapes(model, grid, nets, template):
    """Contact pads and Via1 enclosures against the grid and each other."""
    t = template
    for literal, net, shape, node in nets.drawn:
        keep_clear(model, grid, nets, t, literal, net, shape, node)
    shapes_apart(model, nets, nets.drawn, nets.drawn, t)


def shapes_apart(model, nets, first, second, template, notch=False):
    """Optional shapes of two nets closer than M1.b are never both drawn. With
    notch set, shapes of one net that come that close without touching are
    joined along their track, or never both drawn."""
    t = template
    for a, (la, na, sa, va) in enumerate(first):
        for b, (lb, nb, sb, vb) in enumerate(second):
            if first is second and b <= a:
                continue
            if sa.distance(sb) >= t.m1_space or (na == nb and (not notch or sa.touches(sb))):
                continue
            if na != nb or va[2] != vb[2]:
                model.AddBoolOr([la.Not(), lb.Not()])
                continue
            _, i, j = va
            _, k, _ = vb
            for step in range(min(i, k), max(i, k)):
                model.AddBoolOr([la.Not(), lb.Not(),
                                 nets.wire[((M1, step, j), (M1, step + 1, j)), na]])


# ---------------------------------------------------------------- GatPoly
def gate_poly(model, grid, nets, template):
    """One contact a piece, one bar a column pair, and split pieces GatPoly
    space apart."""
    t = template
    for index in range(len(grid.pieces)):
        model.AddAtMostOne(nets.contact[k] for k, o in enumerate(grid.contacts)
                           if o.pieces == (index,))
    pairs = {}
    for k, o in enumerate(grid.bars):
        pairs.setdefault(tuple(grid.pieces[p].column for p in o.pieces), []).append(nets.bar[k])
    for literals in pairs.values():
        model.AddAtMostOne(literals)

    features = {}
    for k, o in enumerate(grid.contacts):
        features.setdefault(o.pieces[0], []).append((o.y, nets.contact[k]))
    for k, o in enumerate(grid.bars):
        for p in o.pieces:
            features.setdefault(p, []).append((o.y, nets.bar[k]))
    step = t.poly_pad + t.poly_space
    by_column = {}
    for index, piece in enumerate(grid.pieces):
        by_column.setdefault(piece.column, {})[piece.rows] = index
    for pieces in by_column.values():
        if ("n",) not in pieces or ("p",) not in pieces:
            continue
        for low, a in features.get(pieces[("n",)], []):
            for high, b in features.get(pieces[("p",)], []):
                if high - low < step:
                    model.AddBoolOr([a.Not(), b.Not()])
