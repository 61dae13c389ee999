# ----------------------------------------------------------------------------
# test_width.py  the widest cell that two taps keep within LU.a
# ----------------------------------------------------------------------------

from dataclasses import replace

import pytest

from cellgen.build import BuildError, generate
from cellgen.fold import fold
from cellgen.netlist import parse_netlist, read_netlist
from cellgen.place import least_width
from cellgen.solve import Budget
from conftest import ROOT

CELLS = ROOT / "cells"


def chain(count):
    """A chain of count inverters, each a cluster of its own."""
    lines = [f".subckt chain{count} Y A VDD VSS"]
    for k in range(count):
        a = "A" if k == 0 else f"n{k}"
        y = "Y" if k == count - 1 else f"n{k + 1}"
        lines.append(f"XMN{k} {y} {a} VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1")
        lines.append(f"XMP{k} {y} {a} VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1")
    return parse_netlist("\n".join(lines + [".ends"]), where=f"chain{count}")


def test_widest_cell_by_hand(template):
    # the tie of hv_tap stands 0.185 inside the tap's edge, so the middle of
    # a cell w wide lies w / 2 + 0.185 from either tie: w <= 2 x (20 - 0.185)
    # = 39.63, which is 82 sites, 39.36; 83 sites would be 39.84
    assert template.tie_reach == 20000 and template.tie_inset == 185
    assert template.widest_cell == 39360 == 82 * template.site
    assert 83 * template.site > 2 * (template.tie_reach - template.tie_inset)


@pytest.mark.parametrize("cell, width", [("hv_inv_1", 1440), ("hv_nand2_1", 2400),
                                         ("hv_inv_4", 3840), ("hv_xor2_1", 4320)])
def test_least_width_by_hand(template, cell, width):
    # 2 x (0.255 + 0.415) for the ends and 0.70 a column after the first,
    # up to the site: an inverter 1.34 gives 1.44
    netlist = read_netlist(CELLS / f"{cell}.spice")
    assert least_width(fold(netlist, template), template) == width


def test_chain_just_past_is_refused_before_any_solve(template):
    # 28 clusters of 1.44 make 40.32
    models = []
    with pytest.raises(BuildError, match="chain28: the row of its clusters at their least "
                                         "placements is 40320 nm wide, past the 39360 nm"):
        generate(chain(28), template, models=models)
    assert models == []


def test_chain_just_inside_goes_on_to_routing(template):
    # 27 clusters of 1.44 make 38.88; a budget too small for the first
    # cluster's routing stops it there instead
    models = []
    with pytest.raises(BuildError) as caught:
        generate(chain(27), template, budget=Budget(100000, 0.02), models=models)
    assert "LU.a" not in str(caught.value)
    assert any(label.startswith("shape 0 routing") for label, _ in models)


@pytest.mark.parametrize("widest, built", [(2400, True), (1920, False)])
def test_least_placement_against_the_limit(template, widest, built):
    netlist = read_netlist(CELLS / "hv_nand2_1.spice")
    models = []
    if built:
        generate(netlist, replace(template, widest_cell=widest), models=models)
        return
    with pytest.raises(BuildError, match="its least placement is 2400 nm wide, past the 1920 nm"):
        generate(netlist, replace(template, widest_cell=widest), models=models)
    assert models == []


def test_placement_past_the_limit_is_refused_before_routing(template):
    # hv_xor2_1 places at 5.28, past its least width of 4.32
    netlist = read_netlist(CELLS / "hv_xor2_1.spice")
    models = []
    with pytest.raises(BuildError, match="placement 1 is 5280 nm wide, past the 4320 nm"):
        generate(netlist, replace(template, widest_cell=4320), models=models)
    assert [label for label, _ in models] == ["placement 1"]
