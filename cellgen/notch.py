# ----------------------------------------------------------------------------
# notch.py  same-net Metal1 notches filled
# ----------------------------------------------------------------------------

import klayout.db as kdb

from cellgen.area import all_points, in_room, keeps_points
from cellgen.points import enclosures_at, via_enclosures, via_in_cell
from cellgen.shapes import Box, GeometryError

# fills that one net may take before the step gives up on it
FILLS = 8


def merged(boxes):
    return kdb.Region([kdb.Box(b.x0, b.y0, b.x1, b.y1) for b in boxes]).merged()


def faults(region, space):
    """Edge pairs of one net's Metal1 closer than M1.b, as the kit's deck
    measures M1.b."""
    return region.space_check(space, False, kdb.Metrics.Euclidian)


def ordered(pairs):
    return sorted(pairs.each(), key=lambda p: (p.bbox().left, p.bbox().bottom,
                                               p.bbox().right, p.bbox().top))


def candidates(pair, wire):
    """Boxes that close the gap of an edge pair: the strip where the two
    edges face each other, that strip widened to a wire, and the box that
    holds both edges, which leaves no narrow neck where the edges barely
    overlap."""
    edge = pair.bbox()
    whole = Box(edge.left, edge.bottom, edge.right, edge.top)
    a, b = pair.first, pair.second
    if a.dy() == 0 and b.dy() == 0:
        low, high = max(min(a.x1, a.x2), min(b.x1, b.x2)), min(max(a.x1, a.x2), max(b.x1, b.x2))
        across = (min(a.y1, b.y1), max(a.y1, b.y1))
        horizontal = True
    elif a.dx() == 0 and b.dx() == 0:
        low, high = max(min(a.y1, a.y2), min(b.y1, b.y2)), min(max(a.y1, a.y2), max(b.y1, b.y2))
        across = (min(a.x1, b.x1), max(a.x1, b.x1))
        horizontal = False
    else:
        return [whole]
    if high <= low:
        return [whole]

    def strip(lo, hi):
        if horizontal:
            return Box(lo, across[0], hi, across[1])
        return Box(across[0], lo, across[1], hi)

    found = [strip(low, high)]
    if high - low < wire:
        grow = wire - (high - low)
        found.append(strip(low - grow // 2, high + grow - grow // 2))
    return found + [whole] if whole not in found else found


def width_faults(region, template):
    return region.width_check(template.wire, False, kdb.Metrics.Euclidian).polygons()


def clean(drawing, net, fill, template, pins, before, fewer=False):
    """The fill keeps M1.b from other nets and half of M1.b from the side
    edges, adds no space, notch or width fault to its net, and takes no
    access point from any pin. With fewer set, it must also leave its net
    fewer spaces and notches."""
    t = template
    if not in_room(drawing, net, fill, t):
        return False
    own = drawing.metal[net]
    old, new = merged(own), merged(own + [fill])
    old_spaces = faults(old, t.m1_space).polygons()
    new_spaces = faults(new, t.m1_space).polygons()
    if not (new_spaces - old_spaces).is_empty():
        return False
    if fewer and new_spaces.count() >= old_spaces.count():
        return False
    if not (width_faults(new, t) - width_faults(old, t)).is_empty():
        return False
    return keeps_points(drawing, net, [fill], t, pins, before)


def closes(drawing, net, fill, template, pins, before):
    """A clean fill that leaves its net fewer spaces and notches."""
    return clean(drawing, net, fill, template, pins, before, fewer=True)


def fill_notches(drawing, pins, template):
    """Fill every space or notch under M1.b between Metal1 of one net.

    The routing model keeps the drawn shapes of different nets M1.b apart,
    but two drawn shapes of one net, such as the Via1 enclosures on two
    tracks of a column, may face each other across a narrower gap. A gap
    that no fill can close stops the build, because the kit's deck would
    refuse the cell.
    """
    t = template
    for net in sorted(drawing.metal):
        for count in range(FILLS + 1):
            found = ordered(faults(merged(drawing.metal[net]), t.m1_space))
            if not found:
                break
            if count == FILLS:
                raise GeometryError(f"{drawing.name}: Metal1 of net {net} still has a gap under "
                                    f"M1.b at {found[0].bbox()} after {FILLS} fills")
            before = all_points(drawing, pins, t)
            fill = None
            for pair in found:
                fill = next((box for box in candidates(pair, t.wire)
                             if closes(drawing, net, box, t, pins, before)), None)
                if fill is not None:
                    break
            if fill is None:
                raise GeometryError(f"{drawing.name}: Metal1 of net {net} leaves a gap under "
                                    f"M1.b at {found[0].bbox()} that no fill can close")
            drawing.metal[net] = drawing.metal[net] + [fill]


# ---------------------------------------------------------------- counted points
def open_gaps(region, box, space):
    """Faults of a region under M1.b that lie within M1.b of the box."""
    near = kdb.Region(kdb.Box(box.x0, box.y0, box.x1, box.y1).enlarged(space, space))
    return [pair for pair in ordered(faults(region, space))
            if not kdb.Region(pair.polygon(0)).interacting(near).is_empty()]


def widen_for(drawing, pin, box, template, pins, before):
    """Clean fills of the pin after which the Via1 enclosure box lands
    without a notch, or None. The enclosure itself is never drawn."""
    t = template
    original = drawing.metal[pin]
    try:
        for _ in range(FILLS):
            found = open_gaps(merged(drawing.metal[pin] + [box]), box, t.m1_space)
            if not found:
                return drawing.metal[pin][len(original):]
            fill = next((candidate for pair in found for candidate in candidates(pair, t.wire)
                         if len(open_gaps(merged(drawing.metal[pin] + [candidate, box]), box,
                                          t.m1_space)) < len(found)
                         and clean(drawing, pin, candidate, t, pins, before)), None)
            if fill is None:
                return None
            drawing.metal[pin] = drawing.metal[pin] + [fill]
        return None
    finally:
        drawing.metal[pin] = original


def keep_points(drawing, points, pins, template):
    """Make every access point that the solver counted land on the drawing.

    The routing model holds a point's Via1 enclosure clear of a drawn shape
    of its own net on its track once the two are joined by wire, but the
    wire is narrower than a contact pad or an enclosure, and the two can
    still face each other across a notch above or below it. Such a point is
    made good by filling the notch in the pin, where the fill keeps every
    rule of the drawing step above.
    """
    t = template
    for pin in pins:
        for x, y in sorted(points.get(pin, [])):
            others = [b for net, boxes in drawing.metal.items() if net != pin for b in boxes]
            if enclosures_at(drawing.metal[pin], others, drawing.width, t, x, y):
                continue
            before = all_points(drawing, pins, t)
            for box in via_enclosures(t, x, y):
                if not via_in_cell(t, drawing.width, x, box) or \
                        any(box.distance(o) < t.m1_space for o in others):
                    continue
                fills = widen_for(drawing, pin, box, t, pins, before)
                if fills:
                    drawing.metal[pin] = drawing.metal[pin] + fills
                    break
