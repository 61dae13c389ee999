# ----------------------------------------------------------------------------
# test_solver.py  placement and routing models
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from cellgen.build import BuildError, generate, main, read_back
from cellgen.fold import fold
from cellgen.netlist import read_netlist
from cellgen.place import place
from cellgen.route import route
from cellgen.shapes import derive
from cellgen.solve import (CONFLICT_CAP, PLACE_CONFLICTS, PLACE_DTIME, Budget, SolveError,
                           SolveReport)
from conftest import CASES, ROOT, drawn_rows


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
    assert all(len(s) == 6 for s in report.stages)
    assert abs(sum(s[4] for s in report.stages) - report.dtime) < 1e-9
    assert sum(s[5] for s in report.stages) == report.conflicts
    assert placement.width == 1440


class FakeRouting:
    def __init__(self, points):
        self.points = points
        least = min(len(found) for found in points.values())
        self.report = SolveReport(name="fake", status="REFUSED" if least < 2 else "OPTIMAL",
                                  stages=[("weakest", "OPTIMAL", least, least, 0.0, 0)])


def test_pin_below_two_points_refuses_the_placement_then_widens(template, monkeypatch):
    # each width of the inverter holds one placement, and each is routed on
    # Metal1, with Metal2 and with Metal2 across before it is refused
    import cellgen.build as build
    widths = []

    def one_point(name, shapes, ports, template, budget, metal2, across):
        widths.append(shapes.width)
        return FakeRouting({"Y": [(480, 840), (960, 840)], "A": [(480, 1680)]})

    monkeypatch.setattr(build, "route", one_point)
    netlist = read_netlist(ROOT / "cells" / "hv_inv_1.spice")
    with pytest.raises(build.BuildError, match="pin A has 1 access points at 1440 nm") as failure:
        build.generate(netlist, template)
    assert widths == [1440 + 480 * k for k in range(build.WIDENINGS + 1) for _ in range(3)]
    assert "no placement left to route at 1440 nm" in str(failure.value)


def test_draw_stage_that_stops_refuses_the_placement(template, monkeypatch):
    # the first drawing of hv_nand2_1 is given Metal1 that no lengthening
    # makes legal; its placement is cut, and a later one is drawn
    import cellgen.build as build
    from cellgen.shapes import GeometryError
    calls = []

    def stop_once(drawing, points, pins, template):
        calls.append(drawing.width)
        if len(calls) == 1:
            raise GeometryError(f"{drawing.name}: a Metal1 piece of net A is under M1.d")
        finish(drawing, points, pins, template)

    finish = build.finish_metal1
    monkeypatch.setattr(build, "finish_metal1", stop_once)
    netlist = read_netlist(ROOT / "cells" / "hv_nand2_1.spice")
    _, _, models, points = build.generate(netlist, template)
    drawn = [m for m, r in models if r.drawn]
    assert calls[0] == 2400 and len(calls) == 2
    assert len(drawn) == 1 and drawn[0] != "routing 1 metal1"
    assert min(len(p) for p in points.values()) >= 2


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
    assert report.status == ("OPTIMAL" if run else "REFUSED")


def held_below(low, high):
    # x is held below the counts a and b and further down to 1 by a clause
    # of its own, so its value understates the least count of the solution
    from ortools.sat.python import cp_model
    model = cp_model.CpModel()
    x, a, b = (model.NewIntVar(0, 9, n) for n in "xab")
    model.Add(a == low)
    model.Add(b == high)
    model.Add(x <= 1)
    return model, x, [a, b]


@pytest.mark.parametrize("low, high", [(3, 5), (5, 3)])
def test_stage_value_is_the_least_of_its_terms(low, high):
    from cellgen.solve import solve_lexicographic
    model, x, counts = held_below(low, high)
    _, report = solve_lexicographic(model, [("weakest", x, "max", counts)], "toy", least=2)
    assert report.stages[0][2] == 3 and report.status == "OPTIMAL"
    model, x, counts = held_below(low, high)
    _, report = solve_lexicographic(model, [("weakest", x, "max")], "toy", least=2)
    assert report.stages[0][2] == 1 and report.status == "REFUSED"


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


def test_breaks_at_width_steps_face_one_net(template):
    # each stack holds three widths, so both rows break at both joints; the
    # steps stage puts the stack's inner nets on both sides of each break,
    # where flipped fingers would make them cross a gate column
    netlist = read_netlist(CASES / "route" / "stack3_mixed.spice")
    placement = place(netlist.name, fold(netlist, template), netlist.ports, template)
    labels = [stage[0] for stage in placement.report.stages]
    assert labels == ["width", "split", "steps", "span", "access", "order"]
    assert placement.report.value("steps") == 4
    for row in ("n", "p"):
        slots = placement.rows[row]
        assert [placement.joints[row, c] for c in range(2)] == ["break", "break"]
        assert [slots[c].right == slots[c + 1].left for c in range(2)] == [True, True]


def test_rows_of_one_span_have_no_steps_stage(template):
    netlist = read_netlist(ROOT / "cells" / "hv_xor2_1.spice")
    placement = place(netlist.name, fold(netlist, template), netlist.ports, template)
    assert [stage[0] for stage in placement.report.stages] == [
        "width", "split", "span", "access", "order"]


# ---------------------------------------------------------------- weakest stage at the limit
# hv_nand2_1's first placement, routed under deterministic-time caps at which
# the weakest stage stops with a solution short of its bound
@pytest.fixture(scope="module")
def nand2(template):
    netlist = read_netlist(ROOT / "cells" / "hv_nand2_1.spice")
    placement = place(netlist.name, fold(netlist, template), netlist.ports, template)
    return netlist, derive(placement, template)


@pytest.mark.parametrize("metal2, across, cap, status", [
    (False, False, 0.025, "FEASIBLE"), (True, False, 0.08, "FEASIBLE"), (True, True, 0.1, "FEASIBLE"),
    (False, False, 0.01, "REFUSED"), (True, False, 0.02, "REFUSED"), (True, True, 0.02, "REFUSED")])
def test_weakest_stage_at_the_limit_reads_back_its_value(nand2, template, metal2, across, cap,
                                                         status):
    from cellgen.build import weakest_pin
    netlist, shapes = nand2
    routing = route(netlist.name, shapes, netlist.ports, template,
                    budget=Budget(CONFLICT_CAP, cap), metal2=metal2, across=across)
    label, stage, value, bound, _, _ = routing.report.stages[0]
    assert (label, stage) == ("weakest", "FEASIBLE") and value < bound
    assert [s[1] for s in routing.report.stages[1:]] == ["NOT_RUN"] * 4
    assert weakest_pin(routing.points, netlist.signals)[1] == value
    assert routing.report.status == status


def test_budget_that_ends_in_a_later_stage_keeps_the_weakest_value(nand2, template):
    from cellgen.build import weakest_pin
    netlist, shapes = nand2
    routing = route(netlist.name, shapes, netlist.ports, template, budget=Budget(CONFLICT_CAP, 0.05))
    assert routing.report.stages[0][1:3] == ("OPTIMAL", 4)
    assert routing.report.stages[1][1] == "FEASIBLE"
    assert weakest_pin(routing.points, netlist.signals)[1] == 4


def test_routing_found_within_the_budget_is_drawn(template):
    netlist = read_netlist(ROOT / "cells" / "hv_nand2_1.spice")
    _, _, models, points = generate(netlist, template, budget=Budget(CONFLICT_CAP, 0.021))
    (_, placement), (model, routing) = models
    assert model == "routing 1 metal1" and routing.drawn and not placement.drawn
    assert routing.status == "FEASIBLE" and routing.stages[0][2] == 2
    assert [s[1] for s in routing.stages[1:]] == ["NOT_RUN"] * 4
    assert min(len(p) for p in points.values()) == 2


def test_budget_that_ends_inside_the_weakest_stage_fails_with_its_cause(template):
    netlist = read_netlist(ROOT / "cells" / "hv_nand2_1.spice")
    models = []
    with pytest.raises(BuildError) as failure:
        generate(netlist, template, budget=Budget(CONFLICT_CAP, 0.0015), models=models)
    assert failure.value.causes[0].startswith("hv_nand2_1 routing: weakest stage ended UNKNOWN")
    assert "is spent" in failure.value.causes[-1]
    assert models[-1][1].status == "UNKNOWN" and not any(r.drawn for _, r in models)


def test_read_back_that_differs_from_the_stage_fails():
    routing = FakeRouting({"Y": [(480, 840), (960, 840)], "A": [(480, 1680), (960, 1680)]})
    routing.report.stages = [("weakest", "FEASIBLE", 3, 7, 0.5, 10)]
    with pytest.raises(BuildError, match="reported 3 access points, but pin Y has 2"):
        read_back("hv_inv_1", routing, ["Y", "A"])


# ---------------------------------------------------------------- placement limit
def test_placement_limit_just_past_its_figure(template):
    # deterministic time is held to the step; hv_xor2_1 needs 0.221 after its width
    netlist = read_netlist(ROOT / "cells" / "hv_xor2_1.spice")
    fingers = fold(netlist, template)
    free = place(netlist.name, fingers, netlist.ports, template, limit=Budget(10**9, 100.0))
    width = place(netlist.name, fingers, netlist.ports, template, limit=Budget(0, 0.0)).report
    assert [s[1] for s in width.stages[1:]] == ["NOT_RUN"] * 4
    need = free.report.dtime - width.dtime
    enough = place(netlist.name, fingers, netlist.ports, template, limit=Budget(10**9, need + 0.001))
    short = place(netlist.name, fingers, netlist.ports, template, limit=Budget(10**9, need - 0.001))
    assert enough.report.status == "OPTIMAL" and enough.assignment == free.assignment
    assert short.report.status == "FEASIBLE"
    assert short.report.dtime - width.dtime <= need - 0.001 + 0.01


def test_placement_stops_at_its_conflict_limit(template):
    # span_proof.spice needs about 190 conflicts after its width; CP-SAT
    # checks the conflict count between steps, so a stage may end some way
    # past the limit
    netlist = read_netlist(CASES / "solver" / "span_proof.spice")
    fingers = fold(netlist, template)
    width = place(netlist.name, fingers, netlist.ports, template, limit=Budget(0, 0.0)).report
    free = place(netlist.name, fingers, netlist.ports, template).report
    assert free.status == "OPTIMAL" and free.conflicts - width.conflicts > 150
    report = place(netlist.name, fingers, netlist.ports, template, limit=Budget(60, 100.0)).report
    assert 60 <= report.conflicts - width.conflicts < free.conflicts - width.conflicts
    assert report.status == "FEASIBLE" and report.stages[0][1] == "OPTIMAL"
    assert PLACE_CONFLICTS == 10000 and PLACE_DTIME == 1.0


# ---------------------------------------------------------------- the make build
LIBRARY = sorted(p for p in (ROOT / "cells").glob("*.spice") if read_netlist(p).devices)


@pytest.mark.parametrize("path", LIBRARY, ids=[p.stem for p in LIBRARY])
def test_drawn_row_of_each_cell_reports_its_weakest_pin(path):
    # the last drawn row is the routing or join of the whole cell; a
    # clustered cell's shapes are drawn rows before it
    drawn, least = drawn_rows(ROOT / "build", path)
    assert drawn and drawn[-1][0].startswith(("routing ", "joining "))
    assert drawn[-1][7].startswith(f"weakest={least}/")
