# ----------------------------------------------------------------------------
# points.py  Via1 access points counted on drawn Metal1
# ----------------------------------------------------------------------------

import klayout.db as kdb

from cellgen.shapes import Box

# a pin needs two access points, so that a block router has a choice
MIN_POINTS = 2


def via_enclosures(template, x, y):
    t = template
    side = t.via // 2 + t.via_m1_side
    end  = t.via // 2 + t.via_m1_end
    return (Box(x - end, y - side, x + end, y + side),
            Box(x - side, y - end, x + side, y + end))


def via_metal2(template, x, y):
    """Metal2 pad of the smallest Via1 that a block router drops at (x, y)."""
    t = template
    side = t.via // 2 + t.via_m2_side
    end  = t.via // 2 + t.via_m2_end
    return Box(x - side, y - end, x + side, y + end)


def via_in_cell(template, width, x, box):
    """Metal1 enclosure and Metal2 pad keep half their spacing from the sides."""
    t = template
    m2_half   = t.via // 2 + t.via_m2_side
    m2_margin = -(-t.m2_space // 2)
    return (box.x0 >= t.side_metal and box.x1 <= width - t.side_metal
            and x - m2_half >= m2_margin and x + m2_half <= width - m2_margin)


def covers(boxes, target):
    """True when the union of boxes covers the target box."""
    pieces = [target]
    for box in boxes:
        left = []
        for piece in pieces:
            if not piece.overlaps(box):
                left.append(piece)
                continue
            if piece.x0 < box.x0:
                left.append(Box(piece.x0, piece.y0, box.x0, piece.y1))
            if box.x1 < piece.x1:
                left.append(Box(box.x1, piece.y0, piece.x1, piece.y1))
            x0, x1 = max(piece.x0, box.x0), min(piece.x1, box.x1)
            if piece.y0 < box.y0:
                left.append(Box(x0, piece.y0, x1, box.y0))
            if box.y1 < piece.y1:
                left.append(Box(x0, box.y1, x1, piece.y1))
        pieces = left
        if not pieces:
            return True
    return not pieces


def notched(pin, box, space):
    """True when the box, merged with the pin, leaves a Metal1 space or notch
    under M1.b near it, measured as the kit's deck measures M1.b."""
    region = kdb.Region([kdb.Box(b.x0, b.y0, b.x1, b.y1) for b in list(pin) + [box]]).merged()
    faults = region.space_check(space, False, kdb.Metrics.Euclidian).polygons()
    near = kdb.Region(kdb.Box(box.x0, box.y0, box.x1, box.y1).enlarged(space, space))
    return not faults.interacting(near).is_empty()


def access_points(pin, others, width, template, metal2=(), vias=()):
    """Points (x, y) where a Via1 lands on the pin.

    pin is a list of Metal1 boxes of one net, others the Metal1 boxes of
    every other net. A point sits on a Metal2 track inside the cell and a
    Metal1 track, the pin covers a wire-wide square there, and one of the
    two Metal1 enclosures keeps M1.b from other nets, leaves no space or
    notch under M1.b in the pin, and keeps half of M1.b from the side edges.
    The cell's own Metal2 and Via1, of any net, are obstructions.
    """
    t = template
    half = t.wire // 2
    cut  = t.via // 2
    found = []
    for x in range(t.m2_pitch, width, t.m2_pitch):
        for y in t.m1_tracks:
            if not covers(pin, Box(x - half, y - half, x + half, y + half)):
                continue
            pad = via_metal2(t, x, y)
            if any(pad.distance(b) < t.m2_space for b in metal2):
                continue
            if any(Box(x - cut, y - cut, x + cut, y + cut).distance(b) < t.via_space for b in vias):
                continue
            if enclosures_at(pin, others, width, t, x, y):
                found.append((x, y))
    return found


def enclosures_at(pin, others, width, template, x, y):
    """The Metal1 enclosures of a Via1 at (x, y) on the pin that keep M1.b
    from other nets, leave no space or notch under M1.b in the pin, and keep
    half of M1.b from the side edges."""
    t = template
    found = []
    for box in via_enclosures(t, x, y):
        if not via_in_cell(t, width, x, box):
            continue
        if any(box.distance(o) < t.m1_space for o in others):
            continue
        if notched(pin, box, t.m1_space):
            continue
        found.append(box)
    return found
