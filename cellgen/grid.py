# ----------------------------------------------------------------------------
# grid.py  routing graph of a placed cell
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as kdb

from cellgen.points import via_enclosures, via_in_cell
from cellgen.shapes import Box

M1, M2 = "Metal1", "Metal2"


@dataclass(frozen=True)
class Option:
    kind:   str
    net:    str
    node:   object
    y:      int
    metal:  object
    poly:   object
    pieces: tuple


@dataclass
class Grid:
    width:    int
    xs:       list
    ys:       list
    nodes:    list = field(default_factory=list)
    box:      dict = field(default_factory=dict)
    edges:    list = field(default_factory=list)
    edge_box: dict = field(default_factory=dict)
    vias:     list = field(default_factory=list)
    fixed:    list = field(default_factory=list)
    pieces:   list = field(default_factory=list)
    contacts: list = field(default_factory=list)
    bars:     list = field(default_factory=list)

    def metal1(self):
        return [v for v in self.nodes if v[0] == M1]

    def metal2(self):
        return [v for v in self.nodes if v[0] == M2]


# ---------------------------------------------------------------- boxes
def square(template, x, y):
    h = template.wire // 2
    return Box(x - h, y - h, x + h, y + h)


def metal2_pad(template, x, y):
    h = template.via // 2 + template.via_m2_side
    return Box(x - h, y - template.m2_end, x + h, y + template.m2_end)


def hull(a, b):
    return Box(min(a.x0, b.x0), min(a.y0, b.y0), max(a.x1, b.x1), max(a.y1, b.y1))


def joins(box, shape, wire):
    """Two touching boxes merge cleanly when they share at least a wire width."""
    span_x = min(box.x1, shape.x1) - max(box.x0, shape.x0)
    span_y = min(box.y1, shape.y1) - max(box.y0, shape.y0)
    return span_x >= wire or span_y >= wire


def covering_nets(box, fixed):
    """Nets whose fixed Metal1, taken together, covers the box."""
    touching = {}
    for net, shape in fixed:
        if box.touches(shape):
            touching.setdefault(net, []).append(shape)
    found = set()
    for net, shapes in touching.items():
        if any(s.x0 <= box.x0 and s.x1 >= box.x1 and s.y0 <= box.y0 and s.y1 >= box.y1
               for s in shapes):
            found.add(net)
            continue
        union = kdb.Region([kdb.Box(s.x0, s.y0, s.x1, s.y1) for s in shapes])
        if (kdb.Region(kdb.Box(box.x0, box.y0, box.x1, box.y1)) - union).is_empty():
            found.add(net)
    return found


def usable_by(box, fixed, space, wire):
    """Nets that may draw this Metal1 box: None for every net, else a set."""
    within = covering_nets(box, fixed)
    if len(within) == 1:
        # inside drawn metal, where other boxes of that net may touch it anywhere
        net = next(iter(within))
        clear = all(n == net or box.distance(shape) >= space for n, shape in fixed)
        return within if clear else set()
    touching, near = {}, False
    for net, shape in fixed:
        if box.touches(shape):
            touching.setdefault(net, []).append(shape)
        elif box.distance(shape) < space:
            near = True
    if near or len(touching) > 1:
        return set()
    if not touching:
        return None

    # one shape of the net must join the box cleanly; the others belong to
    # the same drawn metal as that one
    net, shapes = next(iter(touching.items()))
    if not any(joins(box, shape, wire) for shape in shapes):
        return set()
    return {net}


def fits(box, net, fixed, template):
    allowed = usable_by(box, fixed, template.m1_space, template.wire)
    return allowed is None or net in allowed


# ---------------------------------------------------------------- grid
def fixed_shapes(shapes, template):
    t = template
    fixed = [(s.net, s.box) for s in shapes.strips]
    fixed += [(net, rail_box(t, shapes.width, net)) for net in ("VSS", "VDD")]
    return fixed


def columns(shapes, template):
    t = template
    xs = {s.x for s in shapes.strips} | {g.x for g in shapes.gates}
    xs |= {k * t.m2_pitch for k in range(1, shapes.width // t.m2_pitch)}
    return sorted(xs)


def build_grid(shapes, template, metal2=False, across=False):
    t    = template
    grid = Grid(width=shapes.width, xs=columns(shapes, t), ys=list(t.m1_tracks))
    grid.fixed  = fixed_shapes(shapes, t)
    grid.pieces = list(shapes.gates)
    xs, ys = grid.xs, grid.ys

    # ------------------------------------------------------------ Metal1
    for i, x in enumerate(xs):
        for j, y in enumerate(ys):
            grid.nodes.append((M1, i, j))
            grid.box[M1, i, j] = square(t, x, y)
    for i in range(len(xs)):
        for j in range(len(ys)):
            if i + 1 < len(xs):
                grid.edges.append(((M1, i, j), (M1, i + 1, j)))
            if j + 1 < len(ys):
                grid.edges.append(((M1, i, j), (M1, i, j + 1)))

    # ------------------------------------------------------------ Metal2 and Via1
    if metal2:
        tracks = [i for i, x in enumerate(xs)
                  if x % t.m2_pitch == 0 and via_in_cell(t, shapes.width, x, square(t, x, ys[0]))]
        for i in tracks:
            for j, y in enumerate(ys):
                grid.nodes.append((M2, i, j))
                grid.box[M2, i, j] = metal2_pad(t, xs[i], y)
                grid.vias.append((i, j))
                if j + 1 < len(ys):
                    grid.edges.append(((M2, i, j), (M2, i, j + 1)))

        # short wires across to the next track, for nets that must cross
        for i, k in zip(tracks, tracks[1:]) if across else ():
            for j in (0, len(ys) - 1):
                grid.edges.append(((M2, i, j), (M2, k, j)))
    for a, b in grid.edges:
        grid.edge_box[a, b] = hull(grid.box[a], grid.box[b])

    # ------------------------------------------------------------ GatPoly
    grid.contacts = gate_contacts(grid, t)
    grid.bars     = gate_bars(grid, t)
    return grid


def feature_heights(piece, template):
    """Centres of gate contacts and GatPoly bars allowed on a piece."""
    t = template
    steps = (0, -t.split_offset, t.split_offset) if piece.split and t.split_offset else (0,)
    found = []
    for j, y in enumerate(t.m1_tracks):
        for step in steps:
            if piece.floor <= y + step <= piece.ceiling:
                found.append((y + step, j))
    return found


def gate_contacts(grid, template):
    t = template
    column = {x: i for i, x in enumerate(grid.xs)}
    half_pad  = t.contact // 2 + t.contact_endcap
    half_poly = t.poly_pad // 2
    half_gate = t.gate_length // 2
    found = []
    for index, piece in enumerate(grid.pieces):
        for y, j in feature_heights(piece, t):
            track = grid.ys[j]
            metal = Box(piece.x - half_pad, min(y, track) - t.wire // 2,
                        piece.x + half_pad, max(y, track) + t.wire // 2)
            if not fits(metal, piece.net, grid.fixed, t):
                continue
            poly = Box(piece.x - half_gate, y - half_poly, piece.x + half_gate, y + half_poly)
            found.append(Option("contact", piece.net, (M1, column[piece.x], j), y, metal, poly,
                                (index,)))
    return found


def gate_bars(grid, template):
    """GatPoly bars between neighbouring gate columns of one net."""
    t = template
    half_poly = t.poly_pad // 2
    half_gate = t.gate_length // 2
    by_column = {}
    for index, piece in enumerate(grid.pieces):
        by_column.setdefault(piece.column, []).append(index)
    found = []
    for c in sorted(by_column):
        if c + 1 not in by_column:
            continue
        for a in by_column[c]:
            for b in by_column[c + 1]:
                left, right = grid.pieces[a], grid.pieces[b]
                if left.net != right.net:
                    continue
                heights = {y for y, _ in feature_heights(left, t)} & {y for y, _ in feature_heights(right, t)}
                for y in sorted(heights):
                    poly = Box(left.x - half_gate, y - half_poly, right.x + half_gate, y + half_poly)
                    found.append(Option("bar", left.net, None, y, None, poly, (a, b)))
    return found


def rail_box(template, width, net):
    h = template.rail_width // 2
    y = 0 if net == "VSS" else template.height
    return Box(0, y - h, width, y + h)


def rail_stubs(grid, template, net):
    """Metal1 from the track nearest a rail into the rail, at each column
    where it keeps clear of fixed shapes, as (node, box) pairs."""
    t = template
    j = 0 if net == "VSS" else len(grid.ys) - 1
    y = grid.ys[j]
    found = []
    for i, x in enumerate(grid.xs):
        if net == "VSS":
            box = Box(x - t.wire // 2, 0, x + t.wire // 2, y + t.wire // 2)
        else:
            box = Box(x - t.wire // 2, y - t.wire // 2, x + t.wire // 2, t.height)
        if fits(box, net, grid.fixed, t):
            found.append(((M1, i, j), box))
    return found


def via_options(grid, template, net, i, j):
    """Metal1 enclosures of a Via1 at a node that keep clear of fixed shapes."""
    t = template
    x, y = grid.xs[i], grid.ys[j]
    return [box for box in via_enclosures(t, x, y)
            if via_in_cell(t, grid.width, x, box) and fits(box, net, grid.fixed, t)]
