# ----------------------------------------------------------------------------
# test_clauses.py  rules between shapes closer than the routing grid
# ----------------------------------------------------------------------------

import pytest
from ortools.sat.python import cp_model

from cellgen.clauses import drawn_shapes
from cellgen.fold import fold
from cellgen.grid import build_grid
from cellgen.netlist import read_netlist
from cellgen.nets import net_variables
from cellgen.place import place
from cellgen.shapes import derive
from conftest import ROOT


@pytest.fixture(scope="module")
def inverter(template):
    netlist = read_netlist(ROOT / "cells" / "hv_inv_1.spice")
    placement = place(netlist.name, fold(netlist, template), netlist.ports, template)
    return derive(placement, template)


def near_pad(grid, nets, template, net):
    """A gate contact of net and a Metal1 node under M1.b from its pad that
    does not touch it, where another routed net may stand."""
    for k, option in enumerate(grid.contacts):
        if option.net != net:
            continue
        for v in grid.metal1():
            box = grid.box[v]
            if v == option.node or box.touches(option.metal):
                continue
            if box.distance(option.metal) >= template.m1_space:
                continue
            others = [n for n in nets.routed if n != net]
            return k, v, others[0]
    raise AssertionError(f"no node near a contact of {net}")


def solved(template, shapes, fix):
    model = cp_model.CpModel()
    grid  = build_grid(shapes, template)
    nets  = net_variables(model, grid, shapes, template)
    drawn_shapes(model, grid, nets, template)
    k, node, other = near_pad(grid, nets, template, "A")
    model.Add(nets.contact[k] == 1)
    fix(model, nets, node, other)
    engine = cp_model.CpSolver()
    engine.parameters.num_workers = 1
    return engine.StatusName(engine.Solve(model))


# ---------------------------------------------------------------- pads
def test_node_near_a_pad_holds_no_other_net(template, inverter):
    # the clause that keeps each Metal1 node under M1.b from a drawn pad for
    # the pad's own net; wires near the pad are held apart by another clause
    assert solved(template, inverter,
                  lambda model, nets, v, other: model.Add(nets.occ[v, other] == 1)) == "INFEASIBLE"


def test_node_near_a_pad_may_hold_its_own_net(template, inverter):
    assert solved(template, inverter,
                  lambda model, nets, v, other: model.Add(nets.occ[v, "A"] == 1)) in (
        "OPTIMAL", "FEASIBLE")


def test_node_near_a_pad_may_stay_empty(template, inverter):
    assert solved(template, inverter,
                  lambda model, nets, v, other: model.Add(nets.used[v] == 0)) in (
        "OPTIMAL", "FEASIBLE")
