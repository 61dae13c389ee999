# ----------------------------------------------------------------------------
# test_notch.py  same-net Metal1 notches filled
# ----------------------------------------------------------------------------

import pytest

from cellgen.draw import Drawing
from cellgen.area import all_points
from cellgen.build import BuildError, recount
from cellgen.notch import closes, fill_notches, keep_points
from cellgen.points import notched
from cellgen.shapes import Box, GeometryError

WIDTH = 3840

# A wire up the Metal2 track at 1.92 um beside a contact strip, with a Via1
# enclosure on each of two tracks, as the routing of a Schmitt trigger with
# a 0.50 um feedback pFET drew them: the lower enclosure 0.29 um wide, the
# upper 0.21 um, so both stand 0.025 um out of the wire on the left and
# face each other across the gap between them.
WIRE  = Box(1840, 2440, 2000, 3020)
STRIP = Box(1875, 2625, 2035, 3260)
LOWER = Box(1775, 2415, 2065, 2625)


def upper(gap):
    return Box(1815, 2625 + gap, 2025, 2625 + gap + 290)


def drawing(**metal):
    return Drawing(name="notch_case", width=WIDTH,
                   metal={net: list(boxes) for net, boxes in metal.items()})


def gaps(case, net, template):
    return [box for box in case.metal[net] if notched(case.metal[net], box, template.m1_space)]


def test_gap_just_under_is_filled(template):
    # 0.175 um between the enclosures, 0.025 um deep beside the wire
    case = drawing(Y=[WIRE, STRIP, LOWER, upper(175)])
    assert gaps(case, "Y", template)
    fill_notches(case, [], template)
    assert case.metal["Y"][4:] == [Box(1815, 2625, 1840, 2800)]
    assert not gaps(case, "Y", template)


def test_gap_just_at_is_left_alone(template):
    case = drawing(Y=[WIRE, STRIP, LOWER, upper(180)])
    fill_notches(case, [], template)
    assert len(case.metal["Y"]) == 4


def test_gaps_on_both_sides_are_filled_in_turn(template):
    # enclosures 0.29 um wide on both tracks stand out on either side
    top = Box(1775, 2800, 2065, 3010)
    case = drawing(Y=[WIRE, LOWER, top])
    fill_notches(case, [], template)
    assert sorted(case.metal["Y"][3:], key=lambda b: b.x0) == [
        Box(1775, 2625, 1840, 2800), Box(2000, 2625, 2065, 2800)]


# two pads of net A side by side, 0.10 um apart
PAD_LEFT, PAD_RIGHT = Box(1000, 2000, 1260, 2160), Box(1360, 2000, 1620, 2160)
GAP = Box(1260, 2000, 1360, 2160)


def test_separate_pieces_of_one_net_are_joined(template):
    case = drawing(A=[PAD_LEFT, PAD_RIGHT])
    fill_notches(case, [], template)
    assert case.metal["A"][2:] == [GAP]
    assert not gaps(case, "A", template)


def test_pieces_that_barely_face_stop_the_build(template):
    # facing over 0.04 um: a strip fails M1.a, and any box that joins them
    # leaves a diagonal neck under M1.a at the step
    case = drawing(A=[PAD_LEFT, Box(1360, 2120, 1620, 2280)])
    with pytest.raises(GeometryError, match="net A leaves a gap under M1.b at .* that no fill"):
        fill_notches(case, [], template)


@pytest.mark.parametrize("space, allowed", [(175, False), (180, True)])
def test_fill_keeps_M1_b_from_other_nets(template, space, allowed):
    case = drawing(A=[PAD_LEFT, PAD_RIGHT], C=[Box(1280, 1840 - space, 1440, 2000 - space)])
    assert closes(case, "A", GAP, template, [], {}) is allowed


def test_fill_that_takes_a_point_of_another_pin_is_refused(template):
    # a fill of the Schmitt notch that reaches 0.075 um left of the lower
    # enclosure keeps M1.b from pin B's metal, but comes 0.115 um and
    # 0.155 um from the two Via1 enclosures of B's point at (1.44, 2.52)
    pin = Box(1360, 2440, 1520, 2600)
    wide = Box(1700, 2625, 1840, 2800)
    case = drawing(Y=[WIRE, STRIP, LOWER, upper(175)], B=[pin])
    before = all_points(case, ["B"], template)
    assert before["B"] == {(1440, 2520)}
    assert not closes(case, "Y", wide, template, ["B"], before)
    assert closes(case, "Y", wide, template, [], {})


# ---------------------------------------------------------------- counted points
# Pin C runs along the track at 1.68 um from its point at x = 0.48 um to a
# gate pad at 0.77 um whose contact sits 0.06 um above the track. The pad
# stands 0.06 um over the wire, and both Via1 enclosures of the point stand
# 0.025 or 0.065 um over it, 0.015 or 0.055 um from the pad.
POINT = (480, 1680)
C_WIRE, C_PAD = Box(400, 1600, 850, 1760), Box(640, 1600, 900, 1820)


def pad_case():
    return drawing(C=[C_WIRE, C_PAD], D=[Box(1840, 1000, 2000, 2600)])


def test_point_beside_a_raised_pad_fails_the_recount(template):
    case = pad_case()
    with pytest.raises(BuildError, match=r"pin C has no access point at \[\(480, 1680\)\] as drawn"):
        recount(case, {"C": [POINT]}, ["C"], template)


def test_point_beside_a_raised_pad_is_made_good(template):
    case = pad_case()
    keep_points(case, {"C": [POINT]}, ["C", "D"], template)
    assert case.metal["C"][2:] == [Box(625, 1760, 640, 1785)]
    recount(case, {"C": [POINT]}, ["C"], template)
    assert not gaps(case, "C", template)


def test_recount_of_a_drawing_without_a_counted_point_fails(template):
    # a wire from 0.56 to 1.04 um holds the point at 0.96 um, not the one
    # at 0.48 um whose square it misses
    case = drawing(C=[Box(560, 1600, 1040, 1760)])
    recount(case, {"C": [(960, 1680)]}, ["C"], template)
    with pytest.raises(BuildError, match=r"pin C has no access point at \[\(480, 1680\)\]"):
        recount(case, {"C": [POINT, (960, 1680)]}, ["C"], template)
