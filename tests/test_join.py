# ----------------------------------------------------------------------------
# test_join.py  the Metal2 route that joins placed clusters
# ----------------------------------------------------------------------------

from dataclasses import replace

import klayout.db as kdb
import pytest

from cellgen.join import JoinError, columns, join, rows, smallest_shape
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


def test_rows_add_a_pitch_where_metal2_stays_off_the_edge(template):
    assert rows(template) == [420] + list(template.m1_tracks) + [3360]
    # the row below the first track needs 0.10 + 0.105 um above the cell edge
    at_limit = replace(template, m1_tracks=(625, 1045))
    past = replace(template, m1_tracks=(620, 1040))
    assert rows(at_limit)[0] == 205
    assert rows(past)[0] == 620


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
