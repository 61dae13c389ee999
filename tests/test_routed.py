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

# ---------------------------------------------------------------- inputs
# DEF and router logs are written here, as the repository keeps no file of
# either kind
CORE = """VERSION 5.8 ;
DESIGN core ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 5 ;
    - FILLER_0_1 cell_fill + SOURCE DIST + PLACED ( 0 0 ) N ;
    - TAP_0 cell_tap + SOURCE DIST + FIXED ( 960 0 ) N ;
    - u1 cell_inv + PLACED ( 1920 0 ) N ;
    - u2 cell_inv
      + PLACED ( 2880 0 ) FS ;
    - u3 cell_nand + PLACED ( 3840 0 ) N ;
END COMPONENTS
END DESIGN
"""

ITERATION = "[INFO DRT-0195] Start optimization iteration.\n[INFO DRT-0199]   Number of violations = {}.\n"
COMPLETE  = "[INFO DRT-0198] Complete detail routing.\n"

WRITTEN = {
    "core.def":           CORE,
    "miscounted.def":     CORE.replace("COMPONENTS 5 ;", "COMPONENTS 6 ;"),
    "garbled.def":        CORE.replace("    - u3 cell_nand", "    u3 cell_nand"),
    "no_components.def":  "".join(line for line in CORE.splitlines(True) if "COMPONENTS" not in line),
    "route_clean.log":    ITERATION.format(8) + ITERATION.format(0) + COMPLETE,
    "route_one_left.log": ITERATION.format(0) + ITERATION.format(1) + COMPLETE,
    "route_garbled.log":  ITERATION.format("0.5"),
    "route_no_count.log": COMPLETE,
}


@pytest.fixture
def written(tmp_path):
    for name, text in WRITTEN.items():
        (tmp_path / name).write_text(text)
    return tmp_path


def run_check(folder, pending, design="core.def", top="core"):
    return cells_main(["--config", str(ROUTED / "library.toml"), "--pending", str(ROUTED / pending),
                       "--top", top, str(folder / design)])


# ---------------------------------------------------------------- routed cells
def test_components_are_counted_by_cell(written):
    counts = instances(written / "core.def", "core")
    assert dict(counts) == {"cell_fill": 1, "cell_tap": 1, "cell_inv": 2, "cell_nand": 1}


def test_missing_cell_fails_unless_listed(written):
    assert run_check(written, "pending_none") == 1
    assert run_check(written, "pending_nor") == 0


def test_listed_cell_that_is_used_fails(written):
    assert run_check(written, "pending_inv") == 1


def test_rows_of_other_items_are_not_cells(written):
    listed = pending_uses(ROUTED / "pending_nor", "library")
    assert listed == {"cell_nor": "cell_nor is not built yet", "lvs": "a row of another item"}
    lines, failures = check(CELLS, instances(written / "core.def", "core"), listed)
    assert failures == 0
    assert not any("lvs" in line for line in lines)


def test_cell_outside_the_library_fails(written):
    counts = instances(written / "core.def", "core")
    counts["kit_inv"] = 1
    _, failures = check(CELLS, counts, {"cell_nor": "not built"})
    assert failures == 1


def test_one_instance_is_enough(written):
    counts = instances(written / "core.def", "core")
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
def test_unreadable_design_fails(written, design, message):
    with pytest.raises(CheckError, match=message):
        instances(written / design, "core")
    assert run_check(written, "pending_nor", design) == 2


def test_other_design_fails(written):
    with pytest.raises(CheckError, match="no design top"):
        instances(written / "core.def", "top")
    assert run_check(written, "pending_nor", top="top") == 2


def test_missing_configuration_or_pending_fails(tmp_path):
    with pytest.raises(CheckError):
        library_cells(tmp_path / "missing.toml")
    (tmp_path / "empty.toml").write_text("[library]\ncells = []\n")
    with pytest.raises(CheckError, match="lists no cells"):
        library_cells(tmp_path / "empty.toml")
    with pytest.raises(CheckError):
        pending_uses(tmp_path / "missing", "library")


# ---------------------------------------------------------------- router violations
def test_last_iteration_counts_in_both_orders(written):
    assert final_violations(written / "route_clean.log") == 0
    assert final_violations(written / "route_one_left.log") == 1
    assert violations_main([str(written / "route_clean.log")]) == 0
    assert violations_main([str(written / "route_one_left.log")]) == 1


@pytest.mark.parametrize("log, message", [
    ("missing.log",        "cannot read"),
    ("route_no_count.log", "no violation count"),
    ("route_garbled.log",  "cannot read the violation count"),
])
def test_unreadable_router_log_fails(written, log, message):
    with pytest.raises(LogError, match=message):
        final_violations(written / log)
    assert violations_main([str(written / log)]) == 2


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
