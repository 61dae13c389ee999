# ----------------------------------------------------------------------------
# shapes.py  device geometry of a placed cell
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from cellgen.place import ROWS
from cellgen.template import row_span, signal_ceiling, signal_floor

RAILS = {"n": "VSS", "p": "VDD"}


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
class GatePiece:
    net:     str
    x:       int
    column:  int
    rows:    tuple
    low:     object
    high:    object
    floor:   int
    ceiling: int
    split:   bool


@dataclass
class DeviceShapes:
    width:   int
    activ:   list = field(default_factory=list)
    strips:  list = field(default_factory=list)
    gates:   list = field(default_factory=list)


def snap(value, grid):
    return (value // grid) * grid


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

    # ------------------------------------------------------------ gate pieces
    for c, x in enumerate(xs):
        here = {r: placement.rows[r][c] for r in ROWS if placement.rows[r][c] is not None}
        nets = {s.finger.gate for s in here.values()}
        floor   = row_reach(placement, t, "n", c) + t.gate_contact_to_activ
        ceiling = row_reach(placement, t, "p", c) - t.gate_contact_to_activ
        if len(nets) == 1:
            groups = [tuple(sorted(here))]
        else:
            groups = [("n",), ("p",)]
        for rows in groups:
            piece_floor, piece_ceiling = floor, ceiling
            if len(groups) == 2 and rows == ("n",):
                piece_ceiling = ceiling - t.poly_pad - t.poly_space
            if len(groups) == 2 and rows == ("p",):
                piece_floor = floor + t.poly_pad + t.poly_space
            if piece_floor > piece_ceiling:
                raise GeometryError(f"column {c} has no room for a gate contact")
            shapes.gates.append(GatePiece(
                net=here[rows[0]].finger.gate, x=x, column=c, rows=rows,
                low=t.n_diff_bottom - t.gate_extension if "n" in rows else None,
                high=t.p_diff_top + t.gate_extension if "p" in rows else None,
                floor=piece_floor, ceiling=piece_ceiling, split=len(groups) == 2))
    snap_strips(shapes, t)
    return shapes


def row_reach(placement, t, row, c):
    """Inner edge of the diffusion of a row in columns c - 1 to c + 1."""
    spans = [row_span(t, row, slot.finger.w)
             for slot in placement.rows[row][max(0, c - 1):c + 2] if slot is not None]
    if row == "n":
        return max((y1 for _, y1 in spans), default=t.n_diff_top)
    return min((y0 for y0, _ in spans), default=t.p_diff_bottom)


def contact_stack(t, x, y0, y1, low=None, high=None):
    """Contacts at x, centred in the diffusion from y0 to y1, with their
    Metal1 kept between low and high where these are given."""
    cont   = t.contact
    margin = t.activ_past_contact - cont // 2
    bottom, top = y0 + margin, y1 - margin
    if low is not None:
        bottom = max(bottom, low + t.contact_endcap)
    if high is not None:
        top = min(top, high - t.contact_endcap)
    inner = top - bottom - cont
    if inner < 0:
        raise GeometryError(f"diffusion of {y1 - y0} nm holds no contact")
    count = inner // t.contact_pitch + 1
    total = count * cont + (count - 1) * (t.contact_pitch - cont)
    start = snap(bottom + (top - bottom - total) // 2, t.grid)
    return [Box(x - cont // 2, start + i * t.contact_pitch,
                x + cont // 2, start + i * t.contact_pitch + cont) for i in range(count)]


def add_strip(shapes, t, row, net, x, y0, y1):
    # The strip of the row's own supply runs into its rail. Any other strip
    # keeps M1.b from the rail, a supply of the other row included, which
    # the router joins to its rail as a net.
    rail = RAILS[row]
    low  = signal_floor(t, row) if net != rail else None
    high = signal_ceiling(t, row) if net != rail else None
    contacts = contact_stack(t, x, y0, y1, low, high)
    box = Box(x - t.wire // 2, contacts[0].y0 - t.contact_endcap,
              x + t.wire // 2, contacts[-1].y1 + t.contact_endcap)
    if net == rail == "VSS":
        box = Box(box.x0, 0, box.x1, box.y1)
    if net == rail == "VDD":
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
