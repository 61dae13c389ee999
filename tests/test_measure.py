# ----------------------------------------------------------------------------
# test_measure.py  enclosures and spaces read back from a GDS
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from cellgen.measure import MeasureError, margins, read_cell, shortfalls, space

TIE = kdb.Box(0, 0, 100, 100)


def region(*boxes):
    return kdb.Region([kdb.Box(*box) for box in boxes]).merged()


# ---------------------------------------------------------------- reading
def test_missing_layout_fails(tmp_path, rules):
    with pytest.raises(MeasureError, match="no layout"):
        read_cell(tmp_path / "hv_tap.gds", "hv_tap", rules)


def test_garbled_layout_fails(tmp_path, rules):
    (tmp_path / "hv_tap.gds").write_text("this is not a GDS stream\n")
    with pytest.raises(MeasureError, match="cannot read"):
        read_cell(tmp_path / "hv_tap.gds", "hv_tap", rules)


def test_missing_cell_fails(tmp_path, rules):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("other")
    cell.shapes(layout.layer(*rules.layer("pSD"))).insert(TIE)
    layout.write(str(tmp_path / "other.gds"))
    with pytest.raises(MeasureError, match="holds no cell hv_tap"):
        read_cell(tmp_path / "other.gds", "hv_tap", rules)
    assert read_cell(tmp_path / "other.gds", "other", rules)["pSD"].bbox() == TIE


# ---------------------------------------------------------------- margins
def test_margins_on_each_side():
    assert margins(TIE, region((-10, -20, 130, 140))) == (10, 20, 30, 40)


def test_margins_negative_where_short():
    assert margins(TIE, region((-30, -30, 130, 70))) == (30, 30, 30, -30)


def test_margins_need_one_box():
    with pytest.raises(MeasureError, match="nothing lies over"):
        margins(TIE, region((200, 0, 300, 100)))
    with pytest.raises(MeasureError, match="2 shapes"):
        margins(TIE, region((-30, -30, 40, 130), (60, -30, 130, 130)))
    with pytest.raises(MeasureError, match="not a box"):
        margins(TIE, region((-30, -30, 130, 130), (-30, 130, 50, 200)))


def test_shortfalls_just_past_the_limit():
    assert shortfalls((30, 30, 30, 30), [30] * 4) == []
    assert shortfalls((30, 29, 30, 31), [30] * 4) == [("bottom", 29, 30)]


# ---------------------------------------------------------------- space
def test_space_is_the_least_in_either_order():
    near, far = (0, 140, 100, 200), (0, -200, 100, -60)
    assert space(TIE, region(near, far), 1000) == 40
    assert space(TIE, region(far, near), 1000) == 40


def test_space_is_zero_on_touch_and_overlap():
    assert space(TIE, region((0, 100, 100, 200)), 1000) == 0
    assert space(TIE, region((0, 90, 100, 200)), 1000) == 0


def test_space_stops_at_its_reach():
    assert space(TIE, region((0, 400, 100, 500)), 300) == 300
    assert space(TIE, kdb.Region(), 300) == 300
