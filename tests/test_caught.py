# ----------------------------------------------------------------------------
# test_caught.py  stand-in for the faults check on renamed drc items
# ----------------------------------------------------------------------------

import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "signoff"))
from caught import ReportError, caught, main   # noqa: E402

RUNS = CASES / "caught"


def test_renamed_item_is_caught():
    assert caught(RUNS / "run", "f", "drc:hv_inv_1") == ["hv_inv_1/M1.a"]
    assert main([str(RUNS / "run"), "f", "drc:hv_inv_1"]) == 0


def test_prefix_of_another_cell_is_a_miss():
    # hv_inv_10 must not count for hv_inv_1, and hv_inv_1 still passes
    assert caught(RUNS / "miss", "f", "drc:hv_inv_1") == []
    assert main([str(RUNS / "miss"), "f", "drc:hv_inv_1"]) == 1


def test_item_not_passing_before_fails():
    with pytest.raises(ReportError, match="does not pass"):
        caught(RUNS / "run", "f", "drc:hv_nand2_1")


def test_garbled_report_fails():
    with pytest.raises(ReportError, match="cannot read"):
        caught(RUNS / "garbled", "f", "drc:hv_inv_1")
    assert main([str(RUNS / "garbled"), "f", "drc:hv_inv_1"]) == 2


def test_missing_section_fails():
    with pytest.raises(ReportError, match="no drc section"):
        caught(RUNS / "nosection", "f", "drc:hv_inv_1")


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot read"):
        caught(tmp_path, "f", "drc:hv_inv_1")


def test_bad_target_fails():
    with pytest.raises(ReportError, match="CHECK:ITEM"):
        caught(RUNS / "run", "f", "drc")
