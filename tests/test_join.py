# ----------------------------------------------------------------------------
# test_join.py  the Metal2 route that joins placed clusters
# ----------------------------------------------------------------------------

from dataclasses import replace

import klayout.db as kdb
import pytest

from cellgen.join import (JoinError, columns, filler, join, node_pad, node_square, rows,
                          smallest_shape)
from cellgen.shapes import Box
from cellgen.solve import SolveError

WIDTH = 4800


def track(x0, x1, y, template):
    """Metal1 a wire wide on the track at y, from x0 to x1."""
    h = template.wire // 2
    return Box(x0, y - h, x1, y + h)


def merged(boxes):
    return kdb.Region([kdb.Box(b.x0, b.y0, b.x1, b.y1) for b in boxes]).merged()


# ---------------------------------------------------------------- geometry
def test_smallest_shape_meets_mn_d(template):
    # two pads on neighbouring Metal2 tracks joined along a Metal1 track:
    # (0.48 + 0.29) x 0.20 = 0.154 um2; across tracks 0.20 x 0.62 plus two
    # pad ends of 0.09 x 0.20 = 0.160 um2; Mn.d is 0.144 um2
    assert smallest_shape(template) == 154000
    assert template.m2_area == 144000


def test_columns_keep_half_mn_b_from_the_sides(template):
    # a pad reaches 0.145 um along its track; half of Mn.b is 0.105 um
    assert columns(template, 730) == [480]
    assert columns(template, 725) == []


def test_rows_keep_clear_of_a_via_on_the_rail(template):
    # a Via1 pad on a rail reaches 0.145 from its centre, and Mn.b is 0.21,
    # so Metal2 0.20 wide may be centred 0.455 from a rail at the nearest
    assert rows(template) == [455] + list(template.m1_tracks) + [3325]
    assert rows(replace(template, m1_tracks=(455, 3325))) == [455, 3325]
    assert rows(replace(template, m1_tracks=(460, 3320))) == [455, 460, 3320, 3325]


# ---------------------------------------------------------------- joining
def test_two_clusters_join_through_one_shape(template):
    y = template.m1_tracks[2]
    left = {"a": [track(400, 1040, y, template)]}
    right = {"a": [track(3760, 4400, y, template)]}
    joined = join("pair", [left, right], WIDTH, ["a"], template)
    assert joined.report.status == "OPTIMAL"
    assert len(joined.vias) == 2
    metal2 = merged(b for _, b in joined.metal2)
    assert metal2.count() == 1
    cuts = merged(b for _, b in joined.vias)
    assert (cuts - metal2).is_empty()
    # the pin keeps the two columns that the shape does not cover
    assert sorted(joined.points["a"]) == [(480, y), (4320, y)]


def test_pads_of_two_nets_on_neighbouring_columns_are_refused(template):
    """Each cluster offers one Via1 site a net. Two pads of different nets
    one Metal2 pitch apart on a track are 0.19 um apart, under Mn.b."""
    y = template.m1_tracks[2]
    pitch = template.m2_pitch

    def row(gap):
        left = {"a": [track(960 - 80, 960 + 80, y, template)],
                "b": [track(960 + gap - 80, 960 + gap + 80, y, template)]}
        right = {"a": [track(3840 - 80, 3840 + 80, template.m1_tracks[0], template)],
                 "b": [track(3840 - 80, 3840 + 80, template.m1_tracks[-1], template)]}
        return [left, right]

    joined = join("apart", row(2 * pitch), WIDTH, [], template)
    assert len(joined.vias) == 4
    with pytest.raises(SolveError, match="INFEASIBLE"):
        join("close", row(pitch), WIDTH, [], template)


def test_weakest_pin_is_the_same_in_either_order(template):
    y = template.m1_tracks[2]
    parts = [{"a": [track(400, 1040, y, template)]},
             {"b": [track(2320, 3920, y, template)]}]
    for pins in (["a", "b"], ["b", "a"]):
        joined = join("two", parts, WIDTH, pins, template)
        assert joined.report.stages[0][:3] == ("weakest", "OPTIMAL", 2)
        assert (len(joined.points["a"]), len(joined.points["b"])) == (2, 4)


def test_a_pin_without_metal_fails(template):
    y = template.m1_tracks[2]
    with pytest.raises(JoinError, match="no Metal1"):
        join("missing", [{"a": [track(400, 1040, y, template)]}], WIDTH, ["b"], template)


def test_a_cluster_without_a_via_site_fails(template):
    y = template.m1_tracks[2]
    left = {"a": [track(400, 1040, y, template)]}
    # Metal1 between two Metal2 tracks holds no Via1 on a track
    right = {"a": [track(2000, 2160, y, template)]}
    with pytest.raises(JoinError, match="no Via1 site"):
        join("bare", [left, right], WIDTH, [], template)


def test_trunk_steps_rows_at_a_via_to_clear_a_pin(template):
    """Nets b (on 0.84) and d (on 2.94) hold the outer rows over the first two
    clusters, so the trunk of a lies on a middle row there. Over the gate
    contact of pin p on the third cluster a middle row would leave p one
    point, so the trunk steps down at its Via1 on the second cluster."""
    ys = template.m1_tracks
    parts = [{"b": [track(400, 560, ys[0], template)], "a": [track(880, 1040, ys[2], template)],
              "d": [track(1360, 1520, ys[5], template)]},
             {"b": [track(2320, 2480, ys[0], template)], "a": [track(2800, 2960, ys[2], template)],
              "d": [track(3280, 3440, ys[5], template)]},
             {"p": [Box(4240, ys[2] - 80, 4400, ys[3] + 80)],
              "a": [track(5200, 5360, ys[2], template)]}]
    joined = join("step", parts, 5760, ["p"], template)
    assert joined.report.status == "OPTIMAL"
    assert sorted(joined.points["p"]) == [(4320, ys[2]), (4320, ys[3])]
    a = [b for net, b in joined.metal2 if net == "a"]
    assert merged(a).count() == 1
    # the wire of a that passes over p lies below the middle rows
    over = [b for b in a if b.x0 < 4320 < b.x1]
    assert over and all(b.y1 < ys[1] for b in over)


@pytest.mark.xfail(strict=True, raises=SolveError,
                   reason="listed miss: a comb cannot join two nets whose order "
                   "on one column is the reverse of their order on another")
def test_nets_that_swap_rows_join(template):
    upper, lower = template.m1_tracks[3], template.m1_tracks[2]
    left = {"a": [track(880, 1040, upper, template)],
            "b": [track(880, 1040, lower, template)]}
    right = {"a": [track(3760, 3920, lower, template)],
             "b": [track(3760, 3920, upper, template)]}
    joined = join("swap", [left, right], WIDTH, [], template)
    assert len(joined.vias) == 4


# ---------------------------------------------------------------- filler
class Stub:
    def __init__(self, padded):
        self.padded = padded

    @staticmethod
    def Value(literal):
        return literal


def test_filler_closes_the_notch_beside_a_padded_wire(template):
    t = template
    ys = rows(t)
    nodes = [("M2", 0, j) for j in range(len(ys))]
    square = {v: node_square(t, 960, ys[v[2]]) for v in nodes}
    pad = {v: node_pad(t, 960, ys[v[2]]) for v in nodes}
    inner, outer, next_in = nodes[-2], nodes[-1], nodes[-3]
    padded = Stub({v: 0 for v in nodes} | {inner: 1})

    # the rows at 2.94 and 3.325 are closer than Mn.b, so the pad's width
    # is carried up to the row above
    found = filler(t, (inner, outer), "a", square, pad, padded, padded)
    assert found == [("a", Box(960 - 145, 2940 - 100, 960 + 145, 3325 + 100))]
    # rows a pitch apart leave 0.22 beside the wire, and a wire without a
    # pad is as wide as the squares
    assert filler(t, (next_in, inner), "a", square, pad, padded, padded) == []
    bare = Stub({v: 0 for v in nodes})
    assert filler(t, (inner, outer), "a", square, pad, bare, bare) == []
