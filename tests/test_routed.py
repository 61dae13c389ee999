# ----------------------------------------------------------------------------
# test_routed.py  routed-cell check, router violations, tap distance
# ----------------------------------------------------------------------------

import sys

import pytest

from cellgen import tapcell
from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "flow"))
from route_violations import LogError, final_violations       # noqa: E402
from route_violations import main as violations_main         # noqa: E402
from routed_cells import CheckError, check, instances        # noqa: E402
from routed_cells import library_cells, pending_uses         # noqa: E402
from routed_cells import main as cells_main                  # noqa: E402

ROUTED = CASES / "routed"
CELLS  = ["cell_inv", "cell_nand", "cell_nor", "cell_tap", "cell_fill"]


def run_check(pending, design="core.def", top="core"):
    return cells_main(["--config", str(ROUTED / "library.toml"), "--pending", str(ROUTED / pending),
                       "--top", top, str(ROUTED / design)])


# ---------------------------------------------------------------- routed cells
def test_components_are_counted_by_cell():
    counts = instances(ROUTED / "core.def", "core")
    assert dict(counts) == {"cell_fill": 1, "cell_tap": 1, "cell_inv": 2, "cell_nand": 1}


def test_missing_cell_fails_unless_listed():
    assert run_check("pending_none") == 1
    assert run_check("pending_nor") == 0


def test_listed_cell_that_is_used_fails():
    assert run_check("pending_inv") == 1


def test_rows_of_other_items_are_not_cells():
    listed = pending_uses(ROUTED / "pending_nor", "library")
    assert listed == {"cell_nor": "cell_nor is not built yet", "lvs": "a row of another item"}
    lines, failures = check(CELLS, instances(ROUTED / "core.def", "core"), listed)
    assert failures == 0
    assert not any("lvs" in line for line in lines)


def test_cell_outside_the_library_fails():
    counts = instances(ROUTED / "core.def", "core")
    counts["kit_inv"] = 1
    _, failures = check(CELLS, counts, {"cell_nor": "not built"})
    assert failures == 1


def test_one_instance_is_enough():
    counts = instances(ROUTED / "core.def", "core")
    assert counts["cell_nand"] == 1
    _, failures = check(CELLS, counts, {"cell_nor": "not built"})
    assert failures == 0
    del counts["cell_nand"]
    _, failures = check(CELLS, counts, {"cell_nor": "not built"})
    assert failures == 1


@pytest.mark.parametrize("design, message", [
    ("missing.def",       "cannot read"),
    ("garbled.def",       "cannot read the component"),
    ("miscounted.def",    "5 components read, 6 declared"),
    ("no_components.def", "no COMPONENTS"),
])
def test_unreadable_design_fails(design, message):
    with pytest.raises(CheckError, match=message):
        instances(ROUTED / design, "core")
    assert run_check("pending_nor", design) == 2


def test_other_design_fails():
    with pytest.raises(CheckError, match="no design top"):
        instances(ROUTED / "core.def", "top")
    assert run_check("pending_nor", top="top") == 2


def test_missing_configuration_or_pending_fails(tmp_path):
    with pytest.raises(CheckError):
        library_cells(tmp_path / "missing.toml")
    (tmp_path / "empty.toml").write_text("[library]\ncells = []\n")
    with pytest.raises(CheckError, match="lists no cells"):
        library_cells(tmp_path / "empty.toml")
    with pytest.raises(CheckError):
        pending_uses(tmp_path / "missing", "library")


# ---------------------------------------------------------------- router violations
def test_last_iteration_counts_in_both_orders():
    assert final_violations(ROUTED / "route_clean.log") == 0
    assert final_violations(ROUTED / "route_one_left.log") == 1
    assert violations_main([str(ROUTED / "route_clean.log")]) == 0
    assert violations_main([str(ROUTED / "route_one_left.log")]) == 1


@pytest.mark.parametrize("log, message", [
    ("missing.log",        "cannot read"),
    ("route_no_count.log", "no violation count"),
    ("route_garbled.log",  "cannot read the violation count"),
])
def test_unreadable_router_log_fails(log, message):
    with pytest.raises(LogError, match=message):
        final_violations(ROUTED / log)
    assert violations_main([str(ROUTED / log)]) == 2


# ---------------------------------------------------------------- tap distance
def test_block_distance_of_the_built_cells(capsys):
    # run `make cells` first; 39.84 is the hand calculation of test_tap_distance.py
    layouts = sorted((ROOT / "build" / "gds").glob("*.gds"))
    assert layouts, "no built cells in build/gds"
    assert tapcell.main(["--cells", str(ROOT / "cells")] + [str(p) for p in layouts]) == 0
    assert capsys.readouterr().out.strip() == "39.84"


def test_layout_without_netlist_fails(tmp_path, capsys):
    layout = ROOT / "build" / "gds" / "hv_inv_1.gds"
    assert tapcell.main(["--cells", str(tmp_path), str(layout)]) == 1
    assert "has no netlist" in capsys.readouterr().err


def test_block_of_cells_without_devices_fails(capsys):
    layout = ROOT / "build" / "gds" / "hv_fill_1.gds"
    assert tapcell.main(["--cells", str(ROOT / "cells"), str(layout)]) == 1
    assert "no built cell holds a transistor" in capsys.readouterr().err
