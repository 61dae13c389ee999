# ----------------------------------------------------------------------------
# test_tap_distance.py  tapcell -distance against LU.a and LU.b
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import klayout.db as kdb
import pytest

from cellgen.diffusion import DiffusionError, widest_run
from cellgen.rules import RuleError, kit_root, KITS
from cellgen.tapcell import logic_layouts
from cellgen.template import make_template, tap_distance
from conftest import CASES, ROOT
from test_template import changed

BUILT   = ROOT / "build" / "gds"
DOC     = ROOT / "doc" / "template.rst"
TAPCELL = CASES / "tapcell"


def stated_distance():
    match = re.search(r"tapcell -distance (\d+\.\d+)", DOC.read_text())
    assert match, "doc/template.rst states no tapcell -distance"
    return round(float(match.group(1)) * 1000)


# ---------------------------------------------------------------- hand calculation
def test_tap_distance_by_hand(template):
    # tie 0.96 - 2 x 0.185 = 0.59; 2 x 20 + 0.59 - 0.48 = 40.11, so 39.84 (83 sites)
    assert (template.tap_width, template.tie_inset, template.tie_reach) == (960, 185, 20000)
    assert tap_distance(template, 0) == 39840
    assert stated_distance() == 39840


def test_reach_just_past_a_site(rules):
    # d is 39.84 while 2 x reach + 0.11 stays in [39.84, 40.32)
    assert tap_distance(make_template(changed(rules, LU_b=19.865)), 0) == 39840
    assert tap_distance(make_template(changed(rules, LU_b=19.86)), 0) == 39360
    assert tap_distance(make_template(changed(rules, LU_a=20.105, LU_b=20.105)), 0) == 40320


def test_least_latchup_rule_sets_the_reach(rules):
    assert make_template(changed(rules, LU_a=19.86, LU_b=20.0)).tie_reach == 19860
    assert make_template(changed(rules, LU_a=20.0, LU_b=19.86)).tie_reach == 19860


def test_widest_run_just_fits_a_boundary_row(template):
    # boundary rows: a tap every 0.96 x floor(39.84 / 0.96) = 39.36, so 38.40
    # between taps, less Act.b / 2 on each side of the cell
    assert tap_distance(template, 38190) == 39840
    with pytest.raises(RuleError, match="does not fit"):
        tap_distance(template, 38195)


# ---------------------------------------------------------------- widest run
def write_cell(path, name, boxes, layer=(1, 0)):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for box in boxes:
        cell.shapes(layout.layer(*layer)).insert(kdb.Box(*box))
    layout.write(str(path))
    return path


def test_widest_run_in_both_orders(tmp_path, rules):
    activ = rules.layer("Activ")
    narrow = write_cell(tmp_path / "narrow.gds", "narrow", [(0, 0, 1000, 500)])
    wide   = write_cell(tmp_path / "wide.gds", "wide", [(0, 0, 2500, 500)])
    assert widest_run([narrow, wide], activ) == ("wide", 2500)
    assert widest_run([wide, narrow], activ) == ("wide", 2500)


def test_abutted_activ_is_one_run(tmp_path, rules):
    activ = rules.layer("Activ")
    joined = write_cell(tmp_path / "joined.gds", "joined", [(0, 0, 1000, 500), (1000, 0, 2000, 500)])
    broken = write_cell(tmp_path / "broken.gds", "broken", [(0, 0, 1000, 500), (1210, 0, 1900, 500)])
    assert widest_run([joined], activ) == ("joined", 2000)
    assert widest_run([broken], activ) == ("broken", 1000)


def test_cell_without_activ_fails(tmp_path, rules):
    bare = write_cell(tmp_path / "bare.gds", "bare", [(0, 0, 1000, 500)], layer=(8, 0))
    with pytest.raises(DiffusionError, match="no Activ"):
        widest_run([bare], rules.layer("Activ"))


def test_missing_or_garbled_layout_fails(tmp_path, rules):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n")
    for path in (tmp_path / "missing.gds", garbled):
        with pytest.raises(DiffusionError, match="cannot read"):
            widest_run([path], rules.layer("Activ"))
    with pytest.raises(DiffusionError, match="no built cells"):
        widest_run([], rules.layer("Activ"))


# ---------------------------------------------------------------- built cells
def test_built_cells_keep_the_stated_distance(rules, template):
    # run `make cells` first; a missing build fails here
    layouts = sorted(BUILT.glob("*.gds"))
    assert layouts, f"no built cells in {BUILT}"

    logic = logic_layouts(layouts, ROOT / "cells")
    name, width = widest_run(logic, rules.layer("Activ"))
    assert tap_distance(template, width) == stated_distance(), f"widest run {width} nm in {name}"

    stated = re.search(r"widest continuous diffusion of the built cells is (\d+\.\d+), in (\w+)",
                       " ".join(DOC.read_text().split()))
    assert stated, "doc/template.rst states no widest diffusion"
    assert (round(float(stated.group(1)) * 1000), stated.group(2)) == (width, name)


def test_built_tap_holds_its_ties_at_the_inset(rules, template):
    layout = kdb.Layout()
    layout.read(str(BUILT / "hv_tap.gds"))
    activ = layout.find_layer(*rules.layer("Activ"))
    ties = kdb.Region(layout.top_cells()[0].begin_shapes_rec(activ)).merged()
    spans = {(p.bbox().left, p.bbox().right) for p in ties.each()}
    assert spans == {(template.tie_inset, template.tap_width - template.tie_inset)}


# ---------------------------------------------------------------- tapcell
def run_tapcell(template, distance, width, rows, tmp_path):
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not installed"
    environment = dict(os.environ,
                       TECH_LEF=str(kit_root("ihp-sg13g2") / KITS["ihp-sg13g2"]["tech_lef"]),
                       TAP_DISTANCE=f"{distance / 1000:.3f}",
                       CORE_WIDTH=f"{width / 1000:.3f}",
                       CORE_HEIGHT=f"{rows * template.height / 1000:.3f}")
    result = subprocess.run([openroad, "-no_init", "-no_splash", "-threads", "1", "-exit",
                             str(TAPCELL / "rows.tcl")],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    (tmp_path / "tapcell.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    placed_rows, taps = [], []
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["row"]:
            placed_rows.append((fields[1], *map(int, fields[2:5])))
        elif fields[:1] == ["tap"]:
            assert fields[1] == "hv_tap", line
            taps.append(tuple(map(int, fields[2:5])))
    assert len(placed_rows) == rows and taps, result.stdout[-2000:]
    return placed_rows, taps


def worst_reach(template, placed_rows, taps):
    """Largest distance along a row to the nearest tie of its well or substrate band.

    Rows share a well across a VDD edge and a substrate band across a VSS
    edge. Ties in farther rows are not counted.
    """
    assert all(right - left == template.tap_width for _, left, right in taps)
    ties = {}
    for y, left, right in taps:
        ties.setdefault(y, []).append((left + template.tie_inset, right - template.tie_inset))

    bands = {}
    for orient, y, x0, x1 in placed_rows:
        top = y + template.height
        vdd, vss = (top, y) if orient == "R0" else (y, top)
        for band in (("NWell", vdd), ("substrate", vss)):
            bands.setdefault(band, ((x0, x1), []))[1].extend(ties.get(y, []))

    worst = 0
    for (x0, x1), spans in bands.values():
        spans = sorted(spans)
        assert spans, "a band without a tie"
        reach = max(spans[0][0] - x0, x1 - max(right for _, right in spans))
        covered = spans[0][1]
        for left, right in spans[1:]:
            reach = max(reach, (left - covered) / 2)
            covered = max(covered, right)
        worst = max(worst, reach)
    return worst


def test_worst_reach_in_both_orders(template):
    rows = [("R0", 0, 0, 30000)]
    taps = [(0, 0, 960), (0, 10000, 10960), (0, 29040, 30000)]
    # gaps of 9.41 and 18.45 between ties, then the same row mirrored
    assert worst_reach(template, rows, taps) == (29040 - 10960 + 370) / 2
    mirrored = [(0, 30000 - right, 30000 - left) for _, left, right in taps]
    assert worst_reach(template, rows, mirrored) == (29040 - 10960 + 370) / 2


# The core widths leave a one-site gap before the right endcap, so that
# tapcell moves the last tap of a row by a site.
@pytest.mark.parametrize("rows", [5, 6])
def test_tapcell_rows_keep_the_reach(template, rows, tmp_path):
    distance = stated_distance()
    placed_rows, taps = run_tapcell(template, distance, 2 * distance + 2400, rows, tmp_path)
    tie_width = template.tap_width - 2 * template.tie_inset
    assert worst_reach(template, placed_rows, taps) == (distance + template.site - tie_width) / 2
    assert worst_reach(template, placed_rows, taps) <= template.tie_reach


@pytest.mark.parametrize("rows", [5, 6])
def test_tapcell_one_site_past_the_distance(template, rows, tmp_path):
    distance = stated_distance() + template.site
    placed_rows, taps = run_tapcell(template, distance, 2 * distance + 2400, rows, tmp_path)
    assert worst_reach(template, placed_rows, taps) > template.tie_reach


def test_tapcell_core_narrower_than_two_distances(template, tmp_path):
    distance = stated_distance()
    placed_rows, taps = run_tapcell(template, distance, distance + 9600, 6, tmp_path)
    assert worst_reach(template, placed_rows, taps) <= template.tie_reach
