# ----------------------------------------------------------------------------
# test_cluster.py  large cells built from routed clusters
# ----------------------------------------------------------------------------

from dataclasses import replace

import pytest

from cellgen.cluster import (Built, ClusterError, canonical, clusters, lay_out, order_parts,
                             sub_netlists)
from cellgen.draw import Drawing
from cellgen.netlist import read_netlist
from cellgen.outcome import fresh_outcome
from cellgen.shapes import Box
from conftest import ROOT

FLOP = ROOT / "cells" / "hv_dfrbp_1.spice"


@pytest.fixture(scope="module")
def flop():
    return read_netlist(FLOP)


# ---------------------------------------------------------------- clusters
def test_flip_flop_splits_into_its_six_gates_and_two_inverters(flop):
    groups = clusters(flop.devices)
    assert [len(g) for g in groups] == [4, 6, 6, 6, 4, 6, 2, 2]
    parts = sub_netlists(flop)
    assert parts[0].ports == ("s_n", "t1", "t4", "VDD", "VSS")
    assert parts[3].ports == ("D", "RESET_B", "r_n", "t4", "VDD", "VSS")
    assert parts[6].ports == ("Q", "iqn", "VDD", "VSS")
    assert parts[7].ports == ("Q_N", "iq", "VDD", "VSS")


def test_gates_of_one_shape_are_routed_once(flop):
    # the NAND2, the NAND3 and the inverter
    shapes = {canonical(p)[0] for p in sub_netlists(flop)}
    assert len(shapes) == 3


def test_stack_order_makes_another_shape(flop):
    first, second = sub_netlists(flop)[1].devices[:2]
    swapped = (replace(first, gate=second.gate), replace(second, gate=first.gate))
    part = sub_netlists(flop)[1]
    other = replace(part, devices=swapped + part.devices[2:])
    assert canonical(part)[0] != canonical(other)[0]
    assert canonical(other)[0] != canonical(part)[0]


def test_names_come_back(flop):
    part = sub_netlists(flop)[2]
    shape, names = canonical(part)
    assert set(names.values()) >= {"s_n", "CLK", "t4", "r_n"}
    assert all(n.startswith("net") for n in names)


# ---------------------------------------------------------------- order
@pytest.fixture(scope="module")
def parts(flop, template):
    """The flip-flop's clusters with stand-in drawings: each pin a Metal1
    box at a place of its own, in clusters of the shape's routed width."""
    y = template.m1_tracks[2]
    built = []
    for k, part in enumerate(sub_netlists(flop)):
        width = 2400 + 480 * (k % 2)
        pins = [n for n in part.ports if n not in ("VDD", "VSS")]
        metal = {net: [Box(240 + 480 * i, y - 80, 400 + 480 * i, y + 80)]
                 for i, net in enumerate(pins)}
        built.append(Built(netlist=part, drawing=Drawing(name=part.name, width=width,
                                                         metal=metal)))
    return built


def test_order_keeps_shared_nets_short(parts, template):
    sequence, report = order_parts("flop", parts, template)
    assert report.status == "OPTIMAL"
    starts = [start for _, _, start in sequence]
    assert starts == sorted(starts) and starts[0] == 0
    assert {k for k, _, _ in sequence} == set(range(8))

    # the refused sequence comes back neither mirrored nor with other flips
    refused = {k: (i, mirror) for i, (k, mirror, _) in enumerate(sequence)}
    again, _ = order_parts("flop", parts, template, exclude=[refused])
    first, second = [k for k, _, _ in sequence], [k for k, _, _ in again]
    assert second != first and second != first[::-1]


def test_row_refuses_a_cluster_with_metal2(parts):
    drawing = parts[0].drawing
    with_metal2 = replace(drawing, metal2={"t1": [Box(480, 1580, 960, 1780)]})
    row = [replace(parts[0], drawing=with_metal2)] + parts[1:]
    sequence = [(k, False, sum(p.drawing.width for p in parts[:k])) for k in range(len(parts))]
    with pytest.raises(ClusterError, match="uses Metal2"):
        lay_out(row, sequence)


# ---------------------------------------------------------------- the make build
def test_flip_flop_joins_in_the_fifth_order():
    """The make build's first four orders leave a pin without two access
    points, so the build refuses each and asks for the next, and the fifth
    joins."""
    record = fresh_outcome(ROOT / "build", FLOP, sorted((ROOT / "cellgen").glob("*.py")))
    assert record.status == "built"
    rows = {row[0]: row for row in record.rows}
    for attempt in range(1, 5):
        assert rows[f"joining {attempt}"][5:7] == ("REFUSED", "no")
        assert rows[f"joining {attempt}"][7].startswith("weakest=0/0/")
    assert rows["joining 5"][5:7] == ("OPTIMAL", "yes")
    assert rows["joining 5"][7].startswith("weakest=2/2/")
    assert "joining 6" not in rows

    access = (ROOT / "build" / "access" / "hv_dfrbp_1.csv").read_text().splitlines()
    assert access[0] == "pin,metal1_tracks,metal2_tracks,points"
    assert sorted(line.split(",")[0] for line in access[1:]) == sorted(read_netlist(FLOP).signals)
    assert all(int(line.split(",")[3]) >= 2 for line in access[1:])


# ---------------------------------------------------------------- one gate past the cluster size
def test_gate_of_more_fingers_than_a_cluster_stops(template, tmp_path):
    # the cluster build used to get the whole netlist back as its one
    # cluster and call itself until Python's recursion limit
    from cellgen.build import BuildError, generate, main
    netlist = read_netlist(ROOT / "tests" / "cases" / "inv_big.spice")
    with pytest.raises(BuildError, match="XMN0, XMP0 folds into 18 fingers, more than the 16"):
        generate(netlist, template)
    assert main([str(ROOT / "tests" / "cases" / "inv_big.spice"), "--out", str(tmp_path)]) == 1
    outcome = (tmp_path / "outcome" / "inv_big.txt").read_text()
    assert "status   failed" in outcome and "RecursionError" not in outcome
