# ----------------------------------------------------------------------------
# test_arrangement.py  staggered rows of the built cells under the kit's DRC
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from cellgen.arrange import TOP, ArrangeError, Block, arrange, block_of, lay_block, row_cells, write
from cellgen.drc import DrcError, Violation, read_report, run_deck
from cellgen.template import tap_room
from conftest import CASES, ROOT

BUILD   = ROOT / "build"
REPORTS = CASES / "drc"
FAULT   = ROOT / "tests" / "faults" / "vdd_band_dropped.patch"
R18     = ("hv_inv_1", False), ("hv_tap", False)


def deck_on(layout, top, folder):
    path = folder / f"{TOP}.gds"
    write(layout, top, path)
    return run_deck(path, TOP, folder)


def places(found, blocks):
    return sorted({(v.rule, block_of(blocks, kdb.Box(*v.box)).name) for v in found})


# ---------------------------------------------------------------- the library
def test_every_pair_staggered_is_clean(tmp_path, rules):
    # reads build/gds, which make cells writes; a cell with no layout fails
    names = row_cells(BUILD, ROOT / "cells")
    layout, top, blocks = arrange(BUILD, names, rules)
    assert R18 in [(b.left, b.right) for b in blocks]
    assert len(blocks) == (2 * len(names)) ** 2
    # two flip-flops (2 x 21.12) are wider than the 39.36 between two taps
    # of a block's row, so a tap parts each pair of them, in every flip
    assert {(b.left[0], b.right[0]) for b in blocks if b.parted} == {("hv_dfrbp_1", "hv_dfrbp_1")}
    assert sum(b.parted for b in blocks) == 4
    assert places(deck_on(layout, top, tmp_path), blocks) == []


def test_fault_brings_back_the_neck(tmp_path, rules):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "cellgen", copy / "cellgen", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", str(FAULT)], cwd=copy, check=True)
    assert (copy / "cellgen" / "draw.py").read_text() != (ROOT / "cellgen" / "draw.py").read_text()
    netlists = [str(ROOT / "cells" / f"{name}.spice") for name in ("hv_inv_1", "hv_tap")]
    subprocess.run([sys.executable, "-m", "cellgen.build", "--out", str(copy / "build"), *netlists],
                   cwd=copy, check=True)
    layout, top, blocks = arrange(copy / "build", ["hv_inv_1", "hv_tap"], rules)
    found = places(deck_on(layout, top, tmp_path), blocks)
    assert ("pSD.a", "hv_inv_1 | hv_tap") in found
    assert {rule for rule, _ in found} == {"pSD.a"}


# ---------------------------------------------------------------- arranging
def test_tap_room_is_the_distance_and_a_site_less_the_tap(template):
    # tapcell's distance 39.84, plus the site of 0.48 by which it may move a
    # tap, less the tap of 0.96
    assert tap_room(template) == 39360


@pytest.mark.parametrize("extra, parted, taps", [(0, False, 6), (5, True, 9)])
def test_pair_just_past_the_tap_room_is_parted(template, extra, parted, taps):
    layout = kdb.Layout()
    top = layout.create_cell("top")
    cells = {name: layout.create_cell(name) for name in ("tap", "a", "b")}
    room = tap_room(template)
    widths = {"tap": 960, "a": 1000, "b": room - 1000 + extra}
    box, found = lay_block(top, cells, widths, "tap", ("a", False), ("b", False), 0, 0, room)
    assert found == parted
    placed = [inst.cell.name for inst in top.each_inst()]
    assert placed.count("tap") == taps and placed.count("a") == placed.count("b") == 3
    assert box.width() == (3 if parted else 2) * 960 + 2 * widths["b"]


def test_missing_cell_fails(tmp_path, rules):
    (tmp_path / "gds").mkdir()
    shutil.copy(ROOT / "cells" / "hv_tap.spice", tmp_path / "hv_tap.spice")
    shutil.copy(ROOT / "cells" / "hv_inv_1.spice", tmp_path / "hv_inv_1.spice")
    with pytest.raises(ArrangeError, match="no layout .* for hv_inv_1, hv_tap"):
        row_cells(tmp_path, tmp_path)
    with pytest.raises(ArrangeError, match="hv_inv_1: no layout"):
        arrange(tmp_path, ["hv_inv_1", "hv_tap"], rules)


def test_garbled_cell_fails(tmp_path, rules):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "hv_tap.gds").write_text("this is not a GDS stream\n")
    with pytest.raises(ArrangeError, match="hv_tap: cannot read"):
        arrange(tmp_path, ["hv_tap"], rules)


def test_no_tap_fails(tmp_path, rules):
    with pytest.raises(ArrangeError, match="no tap"):
        arrange(tmp_path, ["hv_inv_1"], rules)


def test_block_holds_its_marker_or_is_nearest():
    first  = Block(("a", False), ("b", True), kdb.Box(0, 0, 100, 100))
    second = Block(("b", False), ("a", False), kdb.Box(200, 0, 300, 100))
    for blocks in ([first, second], [second, first]):
        assert block_of(blocks, kdb.Box(240, 40, 260, 60)) is second
        assert block_of(blocks, kdb.Box(110, 40, 130, 60)) is first
        assert block_of(blocks, kdb.Box(170, 40, 190, 60)) is second
    assert first.name == "a | b MY"


# ---------------------------------------------------------------- the deck
def test_report_with_a_neck():
    assert read_report(REPORTS / "neck.lyrdb", TOP) == [
        Violation("pSD.a", "Min. pSD width = 0.31", (2325, 46249, 2475, 46671))]
    assert read_report(REPORTS / "clean.lyrdb", TOP) == []


@pytest.mark.parametrize("case, message", [
    ("garbled.lyrdb",   "cannot read"),
    ("missing.lyrdb",   "cannot read"),
    ("other_top.lyrdb", "no report on arrangement"),
    ("no_psd_a.lyrdb",  "declares no rule pSD.a"),
    ("no_place.lyrdb",  "names no rule or place"),
])
def test_bad_report_fails(case, message):
    with pytest.raises(DrcError, match=message):
        read_report(REPORTS / case, TOP)


def test_deck_that_stops_fails(tmp_path):
    layout = kdb.Layout()
    layout.create_cell(TOP)
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(DrcError, match="stopped early"):
        run_deck(tmp_path / "empty.gds", TOP, tmp_path, deck=REPORTS / "broken.drc")
    with pytest.raises(DrcError, match="no DRC deck"):
        run_deck(tmp_path / "empty.gds", TOP, tmp_path, deck=tmp_path / "none.drc")
    with pytest.raises(DrcError, match="no layout"):
        run_deck(tmp_path / "none.gds", TOP, tmp_path)
