# ----------------------------------------------------------------------------
# test_fill.py  cells without devices and the pSD band of every cell
# ----------------------------------------------------------------------------

import pytest

from cellgen.build import main
from cellgen.draw import bare_cell
from cellgen.netlist import NetlistError
from cellgen.shapes import Box
from conftest import CASES


def band(drawing, template):
    t = template
    return Box(-t.side_psd, t.psd_band_bottom, drawing.width + t.side_psd, t.psd_top)


@pytest.mark.parametrize("sites", [1, 2, 4, 12])
def test_fill_width_from_its_name(template, sites):
    drawing = bare_cell(f"hv_fill_{sites}", template)
    assert (drawing.width, drawing.kind) == (sites * template.site, "CORE SPACER")
    assert not drawing.layers.get("Activ")


def test_tap_by_its_name(template):
    drawing = bare_cell("hv_tap", template)
    assert (drawing.width, drawing.kind) == (2 * template.site, "CORE WELLTAP")


@pytest.mark.parametrize("name", ["hv_fill_1", "hv_fill_4", "hv_tap"])
def test_band_under_the_vdd_edge(template, name):
    drawing = bare_cell(name, template)
    assert band(drawing, template) in drawing.layers["pSD"]


@pytest.mark.parametrize("case, message", [
    ("no_devices", "no_devices has no devices"),
    ("hv_fill_0",  "hv_fill_0 has no devices"),
])
def test_cell_without_devices_must_be_fill_or_tap(case, message, template, tmp_path, capsys):
    with pytest.raises(NetlistError, match=message):
        bare_cell(case, template)
    assert main([str(CASES / f"{case}.spice"), "--out", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
    assert [p.parent.name for p in tmp_path.glob(f"*/{case}.*")] == ["outcome"]
