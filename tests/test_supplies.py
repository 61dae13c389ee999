# ----------------------------------------------------------------------------
# test_supplies.py  supplies away from their rail become routed nets
# ----------------------------------------------------------------------------

import pytest

from cellgen.fold import fold
from cellgen.grid import build_grid, rail_box, rail_stubs
from cellgen.netlist import read_netlist
from cellgen.nets import loose_supplies
from cellgen.place import place
from cellgen.shapes import derive
from conftest import CASES, ROOT


def shapes_of(path, template):
    netlist = read_netlist(path)
    placement = place(netlist.name, fold(netlist, template), netlist.ports, template)
    return derive(placement, template)


@pytest.mark.parametrize("path, loose", [
    (ROOT / "cells" / "hv_inv_1.spice", set()),
    (ROOT / "cells" / "hv_tiehi.spice", set()),
    (CASES / "route" / "supply_gate.spice", {"VDD"}),
    (CASES / "route" / "schmitt6.spice", {"VDD", "VSS"}),
])
def test_loose_supplies(path, loose, template):
    assert loose_supplies(shapes_of(path, template), template) == loose


def test_strip_of_the_other_rail_keeps_clear_of_its_row_rail(template):
    # the feedback nFET's VDD strip keeps M1.b from the VSS rail and does not
    # reach the VDD rail; the row's own supply runs into its rail
    shapes = shapes_of(CASES / "route" / "schmitt6.spice", template)
    vss = rail_box(template, shapes.width, "VSS")
    vdd = rail_box(template, shapes.width, "VDD")
    for strip in shapes.strips:
        if (strip.net, strip.row) in (("VDD", "n"), ("VSS", "p")):
            assert not strip.box.touches(vss) and not strip.box.touches(vdd)
            assert strip.box.distance(vss) >= template.m1_space
            assert strip.box.distance(vdd) >= template.m1_space
        elif (strip.net, strip.row) == ("VSS", "n"):
            assert strip.box.touches(vss)
        elif (strip.net, strip.row) == ("VDD", "p"):
            assert strip.box.touches(vdd)


def test_stubs_run_from_the_outer_tracks_into_the_rail(template):
    shapes = shapes_of(CASES / "route" / "supply_gate.spice", template)
    grid = build_grid(shapes, template)
    for net, track in (("VSS", 0), ("VDD", len(grid.ys) - 1)):
        stubs = rail_stubs(grid, template, net)
        assert stubs
        for (_, i, j), box in stubs:
            assert j == track and box.touches(rail_box(template, shapes.width, net))
            assert box.x1 - box.x0 == template.wire
