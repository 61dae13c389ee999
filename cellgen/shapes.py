# ----------------------------------------------------------------------------
# shapes.py  device geometry of a placed cell
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from cellgen.place import ROWS


class GeometryError(Exception):
    pass


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def touches(self, other):
        return self.x0 <= other.x1 and other.x0 <= self.x1 and self.y0 <= other.y1 and other.y0 <= self.y1

    def distance(self, other):
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0)
        return (dx * dx + dy * dy) ** 0.5


@dataclass
class Strip:
    net:      str
    row:      str
    x:        int
    contacts: list
    box:      Box


@dataclass
class GateColumn:
    net:        str
    x:          int
    rows:       tuple
    poly_low:   int
    poly_high:  int
    candidates: tuple


@dataclass
class DeviceShapes:
    width:   int
    activ:   list = field(default_factory=list)
    strips:  list = field(default_factory=list)
    gates:   list = field(default_factory=list)


def snap(value, grid):
    return (value // grid) * grid


def row_span(template, row, w):
    if row == "n":
        return template.n_diff_bottom, template.n_diff_bottom + w
    return template.p_diff_top - w, template.p_diff_top


def derive(placement, template):
    t = template
    shapes = DeviceShapes(width=placement.width)
    xs     = placement.columns
    count  = len(xs)

    for r in ROWS:
        slots = placement.rows[r]
        for c, slot in enumerate(slots):
            if slot is None:
                continue
            y0, y1 = row_span(t, r, slot.finger.w)

            # ---------------------------------------------------- left end
            if c > 0 and slots[c - 1] is not None and placement.joints[r, c - 1] != "break":
                mid  = snap((xs[c - 1] + xs[c]) // 2, t.grid)
                if placement.joints[r, c - 1] == "plain":
                    left = mid
                else:
                    left = mid + t.activ_past_contact
            else:
                left = xs[c] - t.contact_to_gate - t.activ_past_contact
                add_strip(shapes, t, r, slot.left, xs[c] - t.contact_to_gate, y0, y1)

            # ---------------------------------------------------- right end
            if c + 1 < count and slots[c + 1] is not None and placement.joints[r, c] != "break":
                nxt = slots[c + 1]
                mid = snap((xs[c] + xs[c + 1]) // 2, t.grid)
                if placement.joints[r, c] == "plain":
                    right = mid
                else:
                    right = mid - t.activ_past_contact
                    ny0, ny1 = row_span(t, r, nxt.finger.w)
                    jy0, jy1 = max(y0, ny0), min(y1, ny1)
                    shapes.activ.append(Box(mid - t.activ_past_contact, jy0, mid + t.activ_past_contact, jy1))
                    add_strip(shapes, t, r, slot.right, mid, jy0, jy1)
            else:
                right = xs[c] + t.contact_to_gate + t.activ_past_contact
                add_strip(shapes, t, r, slot.right, xs[c] + t.contact_to_gate, y0, y1)
            shapes.activ.append(Box(left, y0, right, y1))

    # ------------------------------------------------------------ gate columns
    for c, x in enumerate(xs):
        here = {r: placement.rows[r][c] for r in ROWS if placement.rows[r][c] is not None}
        net  = {s.finger.gate for s in here.values()}
        if len(net) != 1:
            raise GeometryError(f"column {c} has gates {sorted(net)}")
        low_activ  = t.n_diff_bottom + here["n"].finger.w if "n" in here else t.n_diff_top
        high_activ = t.p_diff_top - here["p"].finger.w if "p" in here else t.p_diff_bottom
        candidates = tuple(y for y in t.m1_tracks
                           if y - t.gate_contact_to_activ >= low_activ
                           and y + t.gate_contact_to_activ <= high_activ)
        if not candidates:
            raise GeometryError(f"column {c} has no room for a gate contact")
        poly_low  = t.n_diff_bottom - t.gate_extension if "n" in here else None
        poly_high = t.p_diff_top + t.gate_extension if "p" in here else None
        shapes.gates.append(GateColumn(net=net.pop(), x=x, rows=tuple(sorted(here)),
                                       poly_low=poly_low, poly_high=poly_high,
                                       candidates=candidates))
    snap_strips(shapes, t)
    return shapes


def contact_stack(t, x, y0, y1):
    """Contacts at x, centred in the diffusion from y0 to y1."""
    cont  = t.contact
    inner = y1 - y0 - 2 * t.activ_past_contact
    if inner < 0:
        raise GeometryError(f"diffusion of {y1 - y0} nm holds no contact")
    count = inner // t.contact_pitch + 1
    total = count * cont + (count - 1) * (t.contact_pitch - cont)
    start = snap(y0 + (y1 - y0 - total) // 2, t.grid)
    return [Box(x - cont // 2, start + i * t.contact_pitch,
                x + cont // 2, start + i * t.contact_pitch + cont) for i in range(count)]


def add_strip(shapes, t, row, net, x, y0, y1):
    contacts = contact_stack(t, x, y0, y1)
    box = Box(x - t.wire // 2, contacts[0].y0 - t.contact_endcap,
              x + t.wire // 2, contacts[-1].y1 + t.contact_endcap)
    if net == "VSS":
        if row != "n":
            raise GeometryError(f"VSS on a pFET at x={x} is not drawn")
        box = Box(box.x0, 0, box.x1, box.y1)
    if net == "VDD":
        if row != "p":
            raise GeometryError(f"VDD on an nFET at x={x} is not drawn")
        box = Box(box.x0, box.y0, box.x1, t.height)
    shapes.strips.append(Strip(net=net, row=row, x=x, contacts=contacts, box=box))


def snap_strips(shapes, t):
    """Stretch each strip over any track that it would pass closer than M1.b."""
    half = t.wire // 2
    for strip in shapes.strips:
        box = strip.box
        for y in t.m1_tracks:
            node = Box(box.x0, y - half, box.x1, y + half)
            if not node.overlaps(box) and node.distance(box) < t.m1_space:
                box = Box(box.x0, min(box.y0, node.y0), box.x1, max(box.y1, node.y1))
        strip.box = box
