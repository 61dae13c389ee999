# ----------------------------------------------------------------------------
# test_cluster.py  large cells built from routed clusters
# ----------------------------------------------------------------------------

from dataclasses import replace

import pytest

from cellgen.build import generate
from cellgen.cluster import (Built, canonical, clusters, join_shapes, order_parts, renamed,
                             sub_netlists)
from cellgen.netlist import read_netlist
from cellgen.route import route
from cellgen.solve import SolveError
from conftest import CASES

FLOP = CASES / "cluster" / "hv_dfrbp_1.spice"


@pytest.fixture(scope="module")
def flop():
    return read_netlist(FLOP)


# ---------------------------------------------------------------- clusters
def test_flip_flop_splits_into_its_six_gates(flop):
    groups = clusters(flop.devices)
    assert [len(g) for g in groups] == [4, 6, 6, 6, 4, 6]
    parts = sub_netlists(flop)
    assert parts[0].ports == ("s_n", "t1", "t4", "VDD", "VSS")
    assert parts[3].ports == ("D", "RESET_B", "r_n", "t4", "VDD", "VSS")


def test_gates_of_one_shape_are_routed_once(flop):
    shapes = {canonical(p)[0] for p in sub_netlists(flop)}
    assert len(shapes) == 2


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


# ---------------------------------------------------------------- joining
@pytest.fixture(scope="module")
def parts(flop, template):
    built, shapes = [], {}
    for part in sub_netlists(flop):
        shape, names = canonical(part)
        if shape not in shapes:
            shapes[shape] = generate(replace(shape, name="shape"), template)[0]
        built.append(Built(netlist=part, drawing=renamed(shapes[shape], names)))
    return built


def test_order_keeps_shared_nets_short(parts, template):
    sequence, report = order_parts("flop", parts, template)
    assert report.status == "OPTIMAL"
    starts = [start for _, _, start in sequence]
    assert starts == sorted(starts) and starts[0] == 0
    assert {k for k, _, _ in sequence} == set(range(6))

    # the refused sequence comes back neither mirrored nor with other flips
    refused = {k: (i, mirror) for i, (k, mirror, _) in enumerate(sequence)}
    again, _ = order_parts("flop", parts, template, exclude=[refused])
    first, second = [k for k, _, _ in sequence], [k for k, _, _ in again]
    assert second != first and second != first[::-1]


@pytest.mark.xfail(strict=True, raises=SolveError,
                   reason="listed miss: the joining route of the six gates is "
                   "INFEASIBLE with Metal2 on its tracks in the first order")
def test_flip_flop_joins(flop, parts, template):
    sequence, _ = order_parts(flop.name, parts, template)
    shapes, _ = join_shapes(parts, sequence, template)
    routing = route(flop.name, shapes, flop.ports, template, conflicts=20000, metal2=True)
    assert routing.points
