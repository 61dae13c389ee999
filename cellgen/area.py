# ----------------------------------------------------------------------------
# area.py  Metal1 pieces lengthened to the M1.d area
# ----------------------------------------------------------------------------

import klayout.db as kdb

from cellgen.points import access_points, notched
from cellgen.shapes import Box, GeometryError


def pieces(boxes):
    """Merged pieces of one net's Metal1, as klayout polygons in a fixed order."""
    region = kdb.Region([kdb.Box(b.x0, b.y0, b.x1, b.y1) for b in boxes]).merged()
    return sorted(region.each(), key=lambda p: (p.bbox().left, p.bbox().bottom, p.area()))


def extensions(box, length, grid):
    """Boxes that lengthen the box by length along its long side: both ends
    by half, then the high end, then the low end."""
    half = -(-length // 2 // grid) * grid
    if box.x1 - box.x0 >= box.y1 - box.y0:
        return [[Box(box.x0 - half, box.y0, box.x0, box.y1), Box(box.x1, box.y0, box.x1 + half, box.y1)],
                [Box(box.x1, box.y0, box.x1 + length, box.y1)],
                [Box(box.x0 - length, box.y0, box.x0, box.y1)]]
    return [[Box(box.x0, box.y0 - half, box.x1, box.y0), Box(box.x0, box.y1, box.x1, box.y1 + half)],
            [Box(box.x0, box.y1, box.x1, box.y1 + length)],
            [Box(box.x0, box.y0 - length, box.x1, box.y0)]]


def all_points(drawing, pins, template):
    metal2 = [b for boxes in drawing.metal2.values() for b in boxes]
    vias   = drawing.layers.get("Via1", [])
    found  = {}
    for pin in pins:
        others = [b for net, boxes in drawing.metal.items() if net != pin for b in boxes]
        found[pin] = set(access_points(drawing.metal.get(pin, []), others, drawing.width,
                                       template, metal2, vias))
    return found


def in_room(drawing, net, box, template):
    """The box keeps half of M1.b from the side edges, stays within the
    cell's height and keeps M1.b from every other net."""
    t = template
    if box.x0 < t.side_metal or box.x1 > drawing.width - t.side_metal:
        return False
    if box.y0 < 0 or box.y1 > t.height:
        return False
    return all(box.distance(o) >= t.m1_space
               for other, boxes in drawing.metal.items() if other != net for o in boxes)


def keeps_points(drawing, net, added, template, pins, before):
    """No pin loses an access point when the boxes are added to the net."""
    own = drawing.metal[net]
    drawing.metal[net] = own + added
    after = all_points(drawing, pins, template)
    drawing.metal[net] = own
    return all(before[pin] <= after[pin] for pin in pins)


def fits(drawing, net, added, template, pins, before):
    """The added boxes keep M1.b from other nets and from the side edges,
    make no notch in their own net and take no access point away."""
    t = template
    own = drawing.metal[net]
    for box in added:
        if not in_room(drawing, net, box, t):
            return False
        if notched(own + [b for b in added if b is not box], box, t.m1_space):
            return False
    return keeps_points(drawing, net, added, t, pins, before)


def meet_metal1_area(drawing, pins, template):
    """Lengthen every Metal1 piece under M1.d along its long side.

    A piece that is no rectangle, or that has no room to grow, stops the
    build, because the kit's deck would refuse the cell.
    """
    t = template
    for net in sorted(drawing.metal):
        for piece in pieces(drawing.metal[net]):
            if piece.area() >= t.m1_area:
                continue
            if not piece.is_box():
                raise GeometryError(f"{drawing.name}: a Metal1 piece of net {net} at {piece.bbox()} "
                                    f"is {piece.area()} nm2, under M1.d, and no rectangle")
            edge = piece.bbox()
            box = Box(edge.left, edge.bottom, edge.right, edge.top)
            short = min(box.x1 - box.x0, box.y1 - box.y0)
            long_ = max(box.x1 - box.x0, box.y1 - box.y0)
            needed = -(-t.m1_area // short)
            length = -(-(needed - long_) // t.grid) * t.grid
            before = all_points(drawing, pins, t)
            for added in extensions(box, length, t.grid):
                if fits(drawing, net, added, t, pins, before):
                    drawing.metal[net] = drawing.metal[net] + added
                    break
            else:
                raise GeometryError(f"{drawing.name}: a Metal1 piece of net {net} at {edge} "
                                    f"is {piece.area()} nm2, under M1.d, and has no room "
                                    f"to grow by {length} nm")
