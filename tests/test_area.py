# ----------------------------------------------------------------------------
# test_area.py  Metal1 pieces lengthened to the M1.d area
# ----------------------------------------------------------------------------

import pytest

from cellgen.area import meet_metal1_area
from cellgen.draw import Drawing
from cellgen.shapes import Box, GeometryError

WIDTH = 2880

# M1.d is 0.09 um2, so a wire 0.16 um wide needs 562.5 nm, on the 5 nm grid
# 565 nm; a piece 0.56 um long grows by 5 nm at each end.
SHORT = Box(1160, 2020, 1720, 2180)


def drawing(**metal):
    return Drawing(name="area_case", width=WIDTH, metal={net: list(boxes) for net, boxes in metal.items()})


def area(boxes):
    return sum((b.x1 - b.x0) * (b.y1 - b.y0) for b in boxes)


def test_piece_just_under_grows_at_both_ends(template):
    case = drawing(A=[SHORT])
    meet_metal1_area(case, [], template)
    assert case.metal["A"] == [SHORT, Box(1155, 2020, 1160, 2180), Box(1720, 2020, 1725, 2180)]
    assert area(case.metal["A"]) == 91200 >= template.m1_area


def test_piece_just_at_is_left_alone(template):
    at = Box(1160, 2020, 1610, 2220)
    assert (at.x1 - at.x0) * (at.y1 - at.y0) == template.m1_area
    case = drawing(A=[at])
    meet_metal1_area(case, [], template)
    assert case.metal["A"] == [at]


def test_piece_of_two_boxes_counts_their_union(template):
    # two overlapping boxes of 0.56 um make one piece of 0.0896 um2
    halves = [Box(1160, 2020, 1500, 2180), Box(1380, 2020, 1720, 2180)]
    case = drawing(A=halves)
    meet_metal1_area(case, [], template)
    assert len(case.metal["A"]) == 4


@pytest.mark.parametrize("blocked, grown", [
    (Box(600, 2020, 980, 2180),   Box(1720, 2020, 1725, 2180)),
    (Box(1900, 2020, 2400, 2180), Box(1155, 2020, 1160, 2180)),
])
def test_piece_grows_away_from_a_neighbour(template, blocked, grown):
    # a neighbour at M1.b from one end leaves no room there
    case = drawing(A=[SHORT], B=[blocked])
    meet_metal1_area(case, [], template)
    assert case.metal["A"] == [SHORT, grown]


def test_vertical_piece_grows_along_its_length(template):
    piece = Box(1360, 1400, 1520, 1960)
    case = drawing(A=[piece])
    meet_metal1_area(case, [], template)
    assert case.metal["A"][1:] == [Box(1360, 1395, 1520, 1400), Box(1360, 1960, 1520, 1965)]


def test_piece_with_no_room_stops_the_build(template):
    # neighbours at M1.b from both ends
    left, right = Box(600, 2020, 980, 2180), Box(1900, 2020, 2400, 2180)
    case = drawing(A=[SHORT], B=[left, right])
    with pytest.raises(GeometryError, match="net A .* under M1.d, and has no room to grow by 5 nm"):
        meet_metal1_area(case, [], template)


def test_piece_at_the_side_edge_grows_inwards(template):
    # the left end sits at half of M1.b from the cell's edge
    piece = Box(template.side_metal, 2020, template.side_metal + 560, 2180)
    case = drawing(A=[piece])
    meet_metal1_area(case, [], template)
    assert case.metal["A"][1:] == [Box(piece.x1, 2020, piece.x1 + 5, 2180)]


# Pin B runs up x = 0.96 um. Its point at (0.96, 2.10) keeps one Via1
# enclosure, 0.105 um to either side, at M1.b from A's left end at 1.245 um.
PIN_B   = Box(880, 1180, 1040, 2180)
PIECE_A = Box(1245, 2020, 1805, 2180)


def test_extension_that_takes_a_point_of_another_pin_is_refused(template):
    case = drawing(A=[PIECE_A], B=[PIN_B])
    meet_metal1_area(case, ["A", "B"], template)
    assert case.metal["A"] == [PIECE_A, Box(1805, 2020, 1810, 2180)]


def test_extension_ignores_points_of_nets_that_are_no_pins(template):
    case = drawing(A=[PIECE_A], B=[PIN_B])
    meet_metal1_area(case, [], template)
    assert case.metal["A"][1:] == [Box(1240, 2020, 1245, 2180), Box(1805, 2020, 1810, 2180)]
