# ----------------------------------------------------------------------------
# test_solver.py  placement and routing models
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from cellgen.build import main
from cellgen.fold import fold
from cellgen.netlist import read_netlist
from cellgen.place import place
from cellgen.route import route
from cellgen.shapes import derive
from cellgen.solve import Budget, SolveError, SolveReport
from conftest import CASES, ROOT


def test_infeasible_cell_fails_and_writes_only_its_outcome(template, tmp_path, capsys):
    netlist = read_netlist(CASES / "ring.spice")
    with pytest.raises(SolveError, match="INFEASIBLE"):
        place(netlist.name, fold(netlist, template), netlist.ports, template)
    assert main([str(CASES / "ring.spice"), "--out", str(tmp_path)]) == 1
    assert "ring placement: width stage ended INFEASIBLE" in capsys.readouterr().err
    assert [p.relative_to(tmp_path) for p in tmp_path.glob("*/ring.*")] == [Path("outcome/ring.txt")]


def test_no_solution_at_the_conflict_limit_fails(template):
    netlist = read_netlist(ROOT / "cells" / "hv_nand2_1.spice")
    placement = place(netlist.name, fold(netlist, template), netlist.ports, template)
    shapes = derive(placement, template)
    with pytest.raises(SolveError, match="routing: weakest stage ended UNKNOWN"):
        route(netlist.name, shapes, netlist.ports, template, budget=Budget(conflicts=1))


def test_reports_carry_status_and_bound(template):
    netlist = read_netlist(ROOT / "cells" / "hv_inv_1.spice")
    placement = place(netlist.name, fold(netlist, template), netlist.ports, template)
    report = placement.report
    assert report.status in ("OPTIMAL", "FEASIBLE")
    assert [s[0] for s in report.stages] == ["width", "split", "span", "access", "order"]
    assert all(len(s) == 4 for s in report.stages)
    assert placement.width == 1440


class FakeRouting:
    def __init__(self, points):
        self.points = points
        self.report = SolveReport(name="fake")


def test_pin_below_two_points_widens_then_fails(template, monkeypatch):
    import cellgen.build as build
    widths = []

    def one_point(name, shapes, ports, template, budget, metal2, across):
        widths.append(shapes.width)
        return FakeRouting({"Y": [(480, 840), (960, 840)], "A": [(480, 1680)]})

    monkeypatch.setattr(build, "route", one_point)
    netlist = read_netlist(ROOT / "cells" / "hv_inv_1.spice")
    with pytest.raises(build.BuildError, match="pin A has 1 access points"):
        build.generate(netlist, template)
    assert widths == [1440 + 480 * k for k in range(build.WIDENINGS + 1)]


def test_refused_placement_is_not_tried_again(template, monkeypatch):
    import cellgen.build as build
    tried = []

    def refuse(name, shapes, ports, template, budget, metal2, across):
        layout = tuple(sorted((s.net, s.row, s.x) for s in shapes.strips))
        tried.append((shapes.width, layout, tuple(g.net for g in shapes.gates), metal2 + across))
        raise SolveError("refused")

    monkeypatch.setattr(build, "route", refuse)
    netlist = read_netlist(ROOT / "cells" / "hv_nand2_1.spice")
    with pytest.raises((build.BuildError, SolveError)):
        build.generate(netlist, template)
    on_metal1 = [t[:3] for t in tried if not t[3]]
    assert len(on_metal1) >= 2
    assert len(set(on_metal1)) == len(on_metal1)
    assert [t[3] for t in tried] == [0, 1, 2] * len(on_metal1)


def test_two_points_are_enough():
    from cellgen.build import MIN_POINTS, weakest_pin
    assert MIN_POINTS == 2
    assert weakest_pin({"A": [(1, 1)], "Y": [(1, 1), (1, 2)]}, ["A", "Y"]) == ("A", 1)
    assert weakest_pin({"A": [(1, 1), (2, 1)], "Y": [(1, 1)]}, ["A", "Y"]) == ("Y", 1)
    assert weakest_pin({"A": [(1, 1), (2, 1)], "Y": [(1, 1), (1, 2)]}, ["A", "Y"])[1] == 2


# ---------------------------------------------------------------- budget and early refusal
def toy(high):
    from ortools.sat.python import cp_model
    model = cp_model.CpModel()
    x = model.NewIntVar(0, high, "x")
    y = model.NewIntVar(0, 5, "y")
    return model, [("weakest", x, "max"), ("order", y, "min")]


@pytest.mark.parametrize("high, run", [(1, False), (2, True)])
def test_stage_below_the_least_stops_the_rest(high, run):
    from cellgen.solve import solve_lexicographic
    model, stages = toy(high)
    _, report = solve_lexicographic(model, stages, "toy", least=2)
    assert report.stages[0][:3] == ("weakest", "OPTIMAL", high)
    assert (report.stages[1][1] != "NOT_RUN") == run


def test_budget_takes_away_what_was_spent():
    spent = [SolveReport(name="a", conflicts=30, dtime=1.5), SolveReport(name="b", conflicts=70, dtime=0.5)]
    left = Budget(conflicts=100, dtime=4.0).less(spent)
    assert (left.conflicts, left.dtime) == (0, 2.0) and left.spent
    assert not Budget(conflicts=101, dtime=4.0).less(spent).spent
    assert Budget(conflicts=1000, dtime=2.0).less(spent).spent
    assert Budget(conflicts=1000, dtime=3.0).half() == Budget(conflicts=500, dtime=1.5)


def test_spent_budget_runs_no_search():
    from cellgen.solve import solve_lexicographic
    model, stages = toy(3)
    with pytest.raises(SolveError, match="weakest stage ended UNKNOWN"):
        solve_lexicographic(model, stages, "toy", budget=Budget(conflicts=1000, dtime=0.0))


def test_no_placement_left_widens_then_fails(template, monkeypatch):
    # hv_inv_1 has one placement a width, so each refusal widens it by a site
    import cellgen.build as build
    widths = []

    def refuse(name, shapes, ports, template, budget, metal2, across):
        widths.append(shapes.width)
        raise SolveError("refused")

    monkeypatch.setattr(build, "route", refuse)
    netlist = read_netlist(ROOT / "cells" / "hv_inv_1.spice")
    with pytest.raises(build.BuildError, match="no placement left to route at 3360 nm; refused "
                                               "at 3840 nm.* placement: width stage ended INFEASIBLE"):
        build.generate(netlist, template)
    assert sorted(set(widths)) == [1440 + 480 * k for k in range(build.WIDENINGS + 1)]


def test_fingers_of_different_spans_share_no_diffusion(template):
    # the 0.30 pFET is set down, so a shared Activ would step within Act.c of
    # the 0.92 pFET's gate; the pair of nFETs of one width still shares
    netlist = read_netlist(CASES / "nand2_np.spice")
    placement = place(netlist.name, fold(netlist, template), netlist.ports, template)
    assert placement.joints["p", 0] == "break"
    assert placement.joints["n", 0] != "break"
