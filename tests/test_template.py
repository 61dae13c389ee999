# ----------------------------------------------------------------------------
# test_template.py  template edges against a calculation from the rules
# ----------------------------------------------------------------------------

import dataclasses

import pytest

from cellgen.rules import RuleError, Rules
from cellgen.template import KIT_ROW_TIE_REACH, make_template


def changed(rules, **values):
    table = dict(rules.values)
    table.update(values)
    return Rules(kit=rules.kit, values=table, layers=rules.layers)


def test_vss_edge_by_hand(template):
    # TGO.e = 0.86 gives 0.43 to a flipped 3.3 V row; the kit row's tie
    # reaches 0.15 past the edge, plus TGO.b = 0.27 gives 0.42; so 0.43.
    # nFET diffusion: 0.43 + TGO.c 0.34 = 0.77.
    assert template.tgo_bottom == 430
    assert template.n_diff_bottom == 770


def test_vdd_edge_by_hand(template):
    # 3.78 - TGO.c 0.34 = 3.44; NWell 3.44 + 0.62 = 4.06; pSD 3.44 + 0.40 = 3.84
    assert template.p_diff_top == 3440
    assert template.nwell_top == 4060
    assert template.psd_top == 3840


def test_vdd_band_by_hand(template):
    # NWell tie top min(3.44, 4.06 - NW.e1 0.62) = 3.44; band from 3.44 +
    # pSD.d1 0.03 = 3.47 to 3.84, 0.37 tall against pSD.a 0.31
    assert template.nwell_tie_top == 3440
    assert template.psd_band_bottom == 3470
    assert template.psd_top - template.psd_band_bottom == 370


def test_vdd_band_just_past_pSD_a(rules):
    assert make_template(changed(rules, pSD_a=0.37)).psd_band_bottom == 3470
    with pytest.raises(RuleError, match="pSD.a"):
        make_template(changed(rules, pSD_a=0.375))


def test_vdd_band_follows_pSD_d1_and_NW_e1(rules):
    # pSD.d1 0.09 leaves exactly pSD.a; 0.095 leaves 0.305
    assert make_template(changed(rules, pSD_d1=0.09)).psd_band_bottom == 3530
    with pytest.raises(RuleError, match="pSD.a"):
        make_template(changed(rules, pSD_d1=0.095))
    lower = make_template(changed(rules, NW_e1=0.625))
    assert (lower.nwell_tie_top, lower.psd_band_bottom) == (3435, 3465)


def test_device_budget_by_hand(template):
    # 3.44 - 0.77 - (NW.d1 0.62 + NW.c1 0.62) = 1.43
    assert template.device_budget == 1430
    assert template.well_edge - template.n_diff_top == 620
    assert template.p_diff_bottom - template.well_edge == 620
    assert template.psd_edge == template.well_edge


def test_tracks_keep_clear_of_rails(template):
    assert template.m1_tracks == (840, 1260, 1680, 2100, 2520, 2940)


def test_tgo_b_just_past_the_flipped_row_bound(rules):
    # at 0.28, 0.15 + 0.28 = 0.43 ties with TGO.e/2; at 0.285 it sets the edge
    assert make_template(changed(rules, TGO_b=0.28)).tgo_bottom == 430
    assert make_template(changed(rules, TGO_b=0.285)).tgo_bottom == 435
    assert KIT_ROW_TIE_REACH == 150


def test_tgo_e_just_past(rules):
    assert make_template(changed(rules, TGO_e=0.87)).tgo_bottom == 435


def test_device_budget_just_past_the_limit(rules):
    # the budget must hold two minimum Activ widths (0.30): 3.44 - 0.77 - 0.62
    # - NW.c1 is 0.30 at NW.c1 = 1.75 and 0.295 at 1.755
    assert make_template(changed(rules, NW_c1=1.75)).device_budget == 300
    with pytest.raises(RuleError, match="no room for devices"):
        make_template(changed(rules, NW_c1=1.755))


def test_psd_edge_just_past_pSD_j1(rules):
    # the pSD edge sits NW.d1 = 0.62 above the nFET row; pSD.j1 up to 0.62 holds
    assert make_template(changed(rules, pSD_j1=0.62)).psd_edge == 1895
    with pytest.raises(RuleError, match="pSD.j1"):
        make_template(changed(rules, pSD_j1=0.625))


def test_template_is_plain_data(template):
    assert dataclasses.is_dataclass(template)
    assert template.site == 480 and template.height == 3780


def test_narrow_pfet_set_down_by_hand(template):
    # a signal strip ends M1.b below the rail, 3.78 - 0.22 - 0.18 = 3.38, so
    # its contact ends by M1.c1 0.05 lower at 3.33 and starts 0.16 lower at
    # 3.17; Activ reaches Cnt.c 0.07 below that, 3.10. A pFET w wide then
    # tops out at 3.10 + w, which is 3.44 from w = 0.34 on.
    from cellgen.shapes import row_span
    assert row_span(template, "p", 340) == (3100, 3440)
    assert row_span(template, "p", 335) == (3100, 3435)
    assert row_span(template, "p", 300) == (3100, 3400)
    assert row_span(template, "p", 920) == (2520, 3440)
    assert row_span(template, "n", 300) == (770, 1070)
