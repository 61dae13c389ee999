# ----------------------------------------------------------------------------
# test_ties.py  pSD around the ties of hv_tap and the tie cells
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from cellgen.build import main
from cellgen.measure import margins, read_cell, shortfalls, space
from conftest import ROOT

SHIFT = 30
REACH = 1000


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("ties")
    cells = [str(ROOT / "cells" / f"{name}.spice") for name in ("hv_tap", "hv_tiehi", "hv_tielo")]
    assert main(cells + ["--out", str(out)]) == 0
    return out


def drawn(built, rules, name):
    return read_cell(built / "gds" / f"{name}.gds", name, rules)


# ---------------------------------------------------------------- judges
def tap_faults(layers, template):
    """Section 7 of the template: pSD encloses the substrate tie by pSD past
    the substrate tie on every side, and the NWell tie ends pSD.d1 below the
    VDD band of pSD."""
    t = template
    substrate = list((layers["Activ"] - layers["NWell"]).each())
    well_tie  = list((layers["Activ"] & layers["NWell"]).each())
    if len(substrate) != 1 or len(well_tie) != 1:
        return [f"{len(substrate)} substrate ties and {len(well_tie)} NWell ties"]
    enclosure = margins(substrate[0].bbox(), layers["pSD"])
    faults = [f"substrate tie {side} {value} < {limit}"
              for side, value, limit in shortfalls(enclosure, [t.psd_over_tie] * 4)]
    gap = space(well_tie[0].bbox(), layers["pSD"], REACH)
    if gap < t.psd_band_bottom - t.nwell_tie_top:
        faults.append(f"NWell tie {gap} from pSD")
    return faults


def tie_cell_faults(layers, template, rules):
    """Sections 3.2 and 4: pSD.i1 past the pFET diffusion above and below it,
    and pSD.c past a diffusion at the side edge."""
    vertical, side = rules.nm("pSD_i1"), template.side_activ + template.side_psd
    pfets = list((layers["Activ"] & layers["NWell"]).each())
    if not pfets:
        return ["no pFET diffusion"]
    faults = []
    for pfet in pfets:
        enclosure = margins(pfet.bbox(), layers["pSD"])
        faults += [f"pFET at {pfet.bbox()} {where} {value} < {limit}"
                   for where, value, limit in shortfalls(enclosure, (side, vertical, side, vertical))]
    return faults


def moved_piece(region, over, change):
    """region with its piece over the box `over` replaced by change(piece box)."""
    piece = region.interacting(kdb.Region(over))
    return (region - piece) + kdb.Region(change(piece.bbox()))


# ---------------------------------------------------------------- hv_tap
def test_tap_as_drawn(built, rules, template):
    layers = drawn(built, rules, "hv_tap")
    assert tap_faults(layers, template) == []
    substrate = next((layers["Activ"] - layers["NWell"]).each()).bbox()
    well_tie  = next((layers["Activ"] & layers["NWell"]).each()).bbox()
    # max(pSD.c1, pSD.d1) = 0.03 on every side; NWell tie 3.44, band from 3.47
    assert margins(substrate, layers["pSD"]) == (30, 30, 30, 30)
    assert space(well_tie, layers["pSD"], REACH) == 30
    assert well_tie.top == 3440 and template.psd_band_bottom == 3470


def test_tap_psd_short_of_the_tie_top(built, rules, template):
    # the pSD ends 0.03 inside the tie's top edge instead of 0.03 past it
    layers = drawn(built, rules, "hv_tap")
    substrate = next((layers["Activ"] - layers["NWell"]).each()).bbox()
    layers["pSD"] = moved_piece(layers["pSD"], substrate,
                                lambda b: kdb.Box(b.left, b.bottom, b.right, substrate.top - SHIFT))
    assert tap_faults(layers, template) == ["substrate tie top -30 < 30"]


def test_tap_psd_shifted_left(built, rules, template):
    layers = drawn(built, rules, "hv_tap")
    substrate = next((layers["Activ"] - layers["NWell"]).each()).bbox()
    layers["pSD"] = moved_piece(layers["pSD"], substrate, lambda b: b.moved(-SHIFT, 0))
    assert tap_faults(layers, template) == ["substrate tie right 0 < 30"]


@pytest.mark.parametrize("inset, faults", [(0, []), (5, ["substrate tie bottom 25 < 30"])])
def test_tap_psd_just_past_the_enclosure(built, rules, template, inset, faults):
    layers = drawn(built, rules, "hv_tap")
    substrate = next((layers["Activ"] - layers["NWell"]).each()).bbox()
    layers["pSD"] = moved_piece(layers["pSD"], substrate,
                                lambda b: kdb.Box(b.left, b.bottom + inset, b.right, b.top))
    assert tap_faults(layers, template) == faults


@pytest.mark.parametrize("drop, faults", [(0, []), (5, ["NWell tie 25 from pSD"])])
def test_tap_band_just_past_pSD_d1(built, rules, template, drop, faults):
    layers = drawn(built, rules, "hv_tap")
    well_tie = next((layers["Activ"] & layers["NWell"]).each()).bbox()
    layers["pSD"] = moved_piece(layers["pSD"], well_tie.enlarged(0, 40),
                                lambda b: kdb.Box(b.left, b.bottom - drop, b.right, b.top))
    assert tap_faults(layers, template) == faults


# ---------------------------------------------------------------- tie cells
@pytest.mark.parametrize("name", ["hv_tiehi", "hv_tielo"])
def test_tie_cell_as_drawn(built, rules, template, name):
    layers = drawn(built, rules, name)
    assert tie_cell_faults(layers, template, rules) == []


@pytest.mark.parametrize("name", ["hv_tiehi", "hv_tielo"])
def test_tie_cell_psd_short_of_the_pfet_top(built, rules, template, name):
    layers = drawn(built, rules, name)
    pfet = next((layers["Activ"] & layers["NWell"]).each()).bbox()
    layers["pSD"] = moved_piece(layers["pSD"], pfet,
                                lambda b: kdb.Box(b.left, b.bottom, b.right, pfet.top - SHIFT))
    assert tie_cell_faults(layers, template, rules) == [f"pFET at {pfet} top -30 < 400"]


@pytest.mark.parametrize("name", ["hv_tiehi", "hv_tielo"])
def test_tie_cell_psd_shifted_off_the_edge_pfet(built, rules, template, name):
    # the pFET starts Act.b / 2 inside the left edge, where pSD reaches pSD.c
    # past it; the pSD moved 0.03 right leaves 0.15
    layers = drawn(built, rules, name)
    pfet = next((layers["Activ"] & layers["NWell"]).each()).bbox()
    assert pfet.left == template.side_activ
    layers["pSD"] = moved_piece(layers["pSD"], pfet, lambda b: b.moved(SHIFT, 0))
    assert tie_cell_faults(layers, template, rules) == [f"pFET at {pfet} left 150 < 180"]
