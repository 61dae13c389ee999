# ----------------------------------------------------------------------------
# test_points.py  access-point counter against counts worked out here
# ----------------------------------------------------------------------------

from cellgen.build import weakest_pin
from cellgen.points import access_points
from cellgen.shapes import Box

WIDTH = 1920


def strip():
    # Metal1 over x = 1.44 um from y = 1.18 to 2.18 um: the Metal2 track
    # x = 1.44 crosses the Metal1 tracks 1.26, 1.68 and 2.10, so 3 points
    return [Box(1360, 1180, 1520, 2180)]


def test_strip_count(template):
    assert access_points(strip(), [], WIDTH, template) == [(1440, 1260), (1440, 1680), (1440, 2100)]


def test_wire_count(template):
    # a wire on track 1.68 from x = 0.30 to 1.62 um meets tracks 0.48, 0.96, 1.44
    wire = [Box(300, 1600, 1620, 1760)]
    assert access_points(wire, [], WIDTH, template) == [(480, 1680), (960, 1680), (1440, 1680)]


def test_neighbour_at_spacing_from_the_enclosure(template):
    # the narrow enclosure reaches x = 1.44 - 0.105 = 1.335; M1.b = 0.18 away is 1.155
    other = [Box(900, 1180, 1155, 2180)]
    assert len(access_points(strip(), other, WIDTH, template)) == 3


def test_neighbour_just_past_the_enclosure(template):
    # 5 nm closer, both enclosures break M1.b (0.175 and 0.135)
    other = [Box(900, 1180, 1160, 2180)]
    assert access_points(strip(), other, WIDTH, template) == []


def test_edge_margin(template):
    # a pin at the Metal2 track next to the right edge: x = 1.44 in a 1.68 um cell
    # puts the wide enclosure 0.095 from the edge, the narrow one 0.135: both fit
    assert len(access_points(strip(), [], 1680, template)) == 3
    # in a 1.52 um cell the narrow one is 0.055 from the edge, below M1.b/2
    assert access_points(strip(), [], 1520, template) == []


def test_pin_not_covering_the_track(template):
    short = [Box(1360, 1350, 1520, 1600)]
    assert access_points(short, [], WIDTH, template) == []


def test_weakest_pin_both_orders():
    points = {"A": [(1, 1), (2, 1)], "B": [(1, 1)]}
    assert weakest_pin(points, ["A", "B"]) == ("B", 1)
    assert weakest_pin(points, ["B", "A"]) == ("B", 1)
    points = {"A": [(1, 1)], "B": [(1, 1), (2, 1), (3, 1)]}
    assert weakest_pin(points, ["A", "B"]) == ("A", 1)
    assert weakest_pin(points, ["B", "A"]) == ("A", 1)


def test_weakest_pin_missing_entry_counts_zero():
    assert weakest_pin({"A": [(1, 1)]}, ["A", "Y"]) == ("Y", 0)
