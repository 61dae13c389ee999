# ----------------------------------------------------------------------------
# cluster.py  large cells built from routed clusters of devices
# ----------------------------------------------------------------------------

from dataclasses import dataclass, replace

from ortools.sat.python import cp_model

from cellgen.netlist import Netlist, SUPPLIES
from cellgen.shapes import Box
from cellgen.solve import Budget, solve_lexicographic

# Above this many fingers one placement and one routing model grow too large
# to close, so the cell is built cluster by cluster.
CLUSTER_FINGERS = 16


class ClusterError(Exception):
    pass


# ---------------------------------------------------------------- clusters
def clusters(devices):
    """Devices joined through signal diffusion nets, in netlist order."""
    owner = list(range(len(devices)))

    def root(i):
        while owner[i] != i:
            owner[i] = owner[owner[i]]
            i = owner[i]
        return i

    seen = {}
    for index, d in enumerate(devices):
        for net in (d.drain, d.source):
            if net in SUPPLIES:
                continue
            if net in seen:
                owner[root(index)] = root(seen[net])
            else:
                seen[net] = index
    groups = {}
    for index, d in enumerate(devices):
        groups.setdefault(root(index), []).append(d)
    return [tuple(g) for _, g in sorted(groups.items())]


def sub_netlists(netlist):
    """One netlist a cluster, whose ports are the nets it shares."""
    parts = []
    groups = clusters(netlist.devices)
    for k, group in enumerate(groups):
        inner = {n for d in group for n in (d.drain, d.gate, d.source)}
        outer = {n for g in groups if g is not group for d in g for n in (d.drain, d.gate, d.source)}
        ports = tuple(n for n in sorted(inner) if n not in SUPPLIES
                      and (n in outer or n in netlist.ports)) + ("VDD", "VSS")
        parts.append(Netlist(name=f"{netlist.name}_c{k}", ports=ports, devices=group))
    return parts


def canonical(part):
    """The cluster with its signal nets renamed in order of first use, so
    that clusters of one shape give one netlist and are routed once."""
    names = {}
    for d in part.devices:
        for net in (d.drain, d.gate, d.source):
            if net not in SUPPLIES and net not in names:
                names[net] = f"net{len(names)}"
    rename = lambda net: names.get(net, net)
    devices = tuple(replace(d, name=f"X{index}", drain=rename(d.drain), gate=rename(d.gate),
                            source=rename(d.source)) for index, d in enumerate(part.devices))
    ports = tuple(sorted((rename(p) for p in part.ports if p not in SUPPLIES),
                         key=lambda n: int(n[3:]))) + ("VDD", "VSS")
    shape = Netlist(name="cluster", ports=ports, devices=devices)
    return shape, {new: old for old, new in names.items()}


def renamed(drawing, names):
    metal = {names.get(n, n): boxes for n, boxes in drawing.metal.items()}
    return replace(drawing, metal=metal)


# ---------------------------------------------------------------- drawings
def mirrored(box, width):
    return Box(width - box.x1, box.y0, width - box.x0, box.y1)


def shifted(box, dx):
    return Box(box.x0 + dx, box.y0, box.x1 + dx, box.y1)


def placed(drawing, mirror, dx):
    """Every box of a drawing, mirrored in x when asked, then shifted."""
    def move(box):
        return shifted(mirrored(box, drawing.width) if mirror else box, dx)
    metal  = {n: [move(b) for b in boxes] for n, boxes in drawing.metal.items()}
    metal2 = {n: [move(b) for b in boxes] for n, boxes in drawing.metal2.items()}
    layers = {n: [move(b) for b in boxes] for n, boxes in drawing.layers.items()}
    return metal, metal2, layers


def pin_centre(drawing, net, mirror):
    boxes = drawing.metal[net]
    x = (min(b.x0 for b in boxes) + max(b.x1 for b in boxes)) // 2
    return drawing.width - x if mirror else x


# ---------------------------------------------------------------- order
def order_parts(name, built, template, budget=Budget(), exclude=()):
    """Order and flip of the routed clusters that keeps shared nets short;
    exclude lists orders, as {cluster: (position, mirrored)}, already refused,
    and every flip of a refused sequence is refused with it."""
    count  = len(built)
    widths = [b.drawing.width for b in built]
    total  = sum(widths)
    model  = cp_model.CpModel()
    at = {(k, i): model.NewBoolVar(f"at_{k}_{i}") for k in range(count) for i in range(count)}
    mirror = [model.NewBoolVar(f"mirror_{k}") for k in range(count)]
    for k in range(count):
        model.AddExactlyOne(at[k, i] for i in range(count))
    for i in range(count):
        model.AddExactlyOne(at[k, i] for k in range(count))

    # a row read from the right is the same row, so only one reading is
    # offered, and a refused sequence goes with every flip of its clusters
    model.Add(sum(k * at[k, 0] for k in range(count))
              < sum(k * at[k, count - 1] for k in range(count)))
    for refused in exclude:
        for reverse in (False, True):
            model.AddBoolOr([at[k, count - 1 - i if reverse else i].Not()
                             for k, (i, _) in refused.items()])

    # ------------------------------------------------------------ starts
    # A cluster starts after the widths of the clusters before it, so each
    # pin's place is linear in the order and the flips, which keeps the LP
    # relaxation of the net span tight.
    position = [sum(i * at[k, i] for i in range(count)) for k in range(count)]
    before = {}
    for j in range(count):
        for k in range(j + 1, count):
            before[j, k] = model.NewBoolVar(f"before_{j}_{k}")
            before[k, j] = before[j, k].Not()
            model.Add(position[j] < position[k]).OnlyEnforceIf(before[j, k])
            model.Add(position[j] > position[k]).OnlyEnforceIf(before[k, j])
    start = [model.NewIntVar(0, total, f"start_{k}") for k in range(count)]
    for k in range(count):
        model.Add(start[k] == sum(widths[j] * before[j, k] for j in range(count) if j != k))

    # ------------------------------------------------------------ net span
    shared = sorted({n for b in built for n in b.netlist.ports if n not in SUPPLIES})
    low  = {n: model.NewIntVar(0, total, f"low_{n}") for n in shared}
    high = {n: model.NewIntVar(0, total, f"high_{n}") for n in shared}
    for n in shared:
        model.Add(high[n] >= low[n])
    for k, b in enumerate(built):
        for n in b.netlist.ports:
            if n in SUPPLIES:
                continue
            plain, flipped = pin_centre(b.drawing, n, 0), pin_centre(b.drawing, n, 1)
            x = start[k] + plain + (flipped - plain) * mirror[k]
            model.Add(low[n] <= x)
            model.Add(high[n] >= x)
    spans = sum(high[n] - low[n] for n in shared)

    order = sum((k + 1) * (i + 1) * at[k, i] for k in range(count) for i in range(count))
    order += sum((k + 1) * mirror[k] for k in range(count))
    engine, report = solve_lexicographic(model, [
        ("span", spans, "min"),
        ("order", order, "min"),
    ], name=f"{name} cluster order", budget=budget)
    sequence = sorted((i, k) for k in range(count) for i in range(count) if engine.Value(at[k, i]))
    return [(k, engine.Value(mirror[k]), engine.Value(start[k])) for _, k in sequence], report


# ---------------------------------------------------------------- row
def lay_out(built, sequence):
    """Metal1 of each placed cluster, in row order, and every other layer
    of the row merged."""
    width  = sum(b.drawing.width for b in built)
    metal, layers = [], {}
    for k, mirror, dx in sequence:
        part_metal, metal2, part_layers = placed(built[k].drawing, mirror, dx)
        if metal2:
            raise ClusterError(f"cluster {built[k].netlist.name} uses Metal2, which the joining "
                               f"route cannot see")
        metal.append(part_metal)
        for layer in sorted(part_layers):
            layers.setdefault(layer, []).extend(part_layers[layer])
    return width, metal, layers


# ---------------------------------------------------------------- whole cell
@dataclass
class Built:
    netlist: object
    drawing: object
