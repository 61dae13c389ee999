# ----------------------------------------------------------------------------
# test_margin.py  budget margin of every drawn routing and placement
# ----------------------------------------------------------------------------

import shutil

import pytest

from cellgen.build import BuildError, generate
from cellgen.margin import SHARE, Figure, cell_figures, main, read_cell, worst
from cellgen.netlist import read_netlist
from cellgen.outcome import fresh_outcome
from cellgen.solve import (CONFLICT_CAP, DTIME_CAP, PLACE_CONFLICTS, PLACE_DTIME, Budget,
                           ReportError, read_report, report_csv)
from conftest import CASES, ROOT

HEADER  = "model,variables,constraints,conflicts,dtime,status,drawn,stages,seconds"
SOURCES = sorted((ROOT / "cellgen").glob("*.py"))
LIBRARY = sorted(p for p in (ROOT / "cells").glob("*.spice") if read_netlist(p).devices)
FAULT   = ROOT / "build" / "faults" / "schmitt_input_moved"

# library cells whose drawing is settled past the margin, as in signoff/pending
MISSES = {}


def row(model, stages, drawn="no", status="OPTIMAL"):
    """One solver row from (label, value, dtime, conflicts) stages."""
    dtime = sum(d for _, _, d, _ in stages)
    conflicts = sum(c for _, _, _, c in stages)
    text = " ".join(f"{label}={'-' if value is None else value}/{'-' if value is None else value}"
                    f"/{d:.3f}/{c}" for label, value, d, c in stages)
    return f"{model},10,10,{conflicts},{dtime:.3f},{status},{drawn},{text},0.01"


def placement(later=(0.020, 30), model="placement 1"):
    return row(model, [("width", 5, 0.010, 10), ("span", 9, *later)])


def routing(model, weakest, rest=(1.000, 100), drawn="yes", status="OPTIMAL"):
    return row(model, [("weakest", 2, *weakest), ("order", 9, *rest)], drawn, status)


def refused(model, dtime, conflicts):
    return row(model, [("weakest", None, dtime, conflicts)], status="INFEASIBLE")


def figures(*rows):
    return cell_figures(read_report("\n".join((HEADER,) + rows) + "\n", "hv_one"))


def drawn(found):
    return [f for f in found if f.kind == "routing"][-1]


# ---------------------------------------------------------------- limits
def test_limits_are_sixty_percent_of_the_budget():
    assert SHARE == 0.6
    found = figures(placement(), routing("routing 1 metal1", (1.0, 100)))
    assert (found[0].dtime_limit, found[0].conflict_limit) == (0.6 * PLACE_DTIME, 6000)
    assert (found[1].dtime_limit, found[1].conflict_limit) == (0.6 * DTIME_CAP, 60000)
    assert round(0.6 * DTIME_CAP, 3) == 16.2 and 0.6 * PLACE_CONFLICTS == 6000


@pytest.mark.parametrize("settled, holds", [(16.200, True), (16.201, False)])
def test_weakest_stage_settled_at_the_dtime_margin(settled, holds):
    # the placement (0.030) and a routing on Metal1 alone (4.970) come first
    found = figures(placement(), refused("routing 1 metal1", 4.970, 300),
                    routing("routing 1 metal2", (settled - 5.000, 100)))
    assert drawn(found).dtime == pytest.approx(settled)
    assert drawn(found).holds is holds


@pytest.mark.parametrize("settled, holds", [(60000, True), (60001, False)])
def test_weakest_stage_settled_at_the_conflict_margin(settled, holds):
    # the placement (40) and a refused routing (50,000) come first
    found = figures(placement(), refused("routing 1 across", 9.0, 50000),
                    routing("routing 2 metal1", (1.0, settled - 50040)))
    assert drawn(found).conflicts == settled
    assert drawn(found).holds is holds


@pytest.mark.parametrize("later, holds", [((0.600, 30), True), ((0.601, 30), False),
                                          ((0.100, 6000), True), ((0.100, 6001), False)])
def test_placement_at_its_own_margin(later, holds):
    found = figures(placement(later=later), routing("routing 1 metal1", (1.0, 100)))
    assert found[0].kind == "placement"
    assert (found[0].dtime, found[0].conflicts) == later
    assert found[0].holds is holds
    assert found[1].holds


def test_later_stages_of_the_drawn_routing_do_not_count():
    # the rest of the budget is spent after the weakest stage has settled
    found = figures(placement(), routing("routing 1 metal1", (0.500, 100), rest=(26.0, 99000)))
    assert drawn(found).holds and drawn(found).dtime == pytest.approx(0.53)


def test_cluster_routings_and_the_join_each_count():
    rows = [placement(model="shape 0 placement 1"),
            routing("shape 0 routing 1 metal1", (1.0, 500), rest=(2.0, 500)),
            row("order 1", [("span", 5, 1.0, 20000), ("order", 9, 1.0, 20000)]),
            routing("joining 1", (0.5, 20000))]
    found = figures(*rows)
    assert [f.model for f in found] == ["shape 0 placement 1", "shape 0 routing 1 metal1",
                                       "joining 1"]
    assert (found[-1].dtime, found[-1].conflicts) == (5.53, 61040)
    assert found[1].holds and not found[-1].holds


# ---------------------------------------------------------------- worst of a cell
NEAR_TIME      = Figure("routing 2 metal1", "routing", 12.0, 100, 16.2, 60000)
FAR_PLACEMENT  = Figure("placement 1", "placement", 0.1, 100, 0.6, 6000)
NEAR_CONFLICTS = Figure("routing 1 metal1", "routing", 1.0, 54000, 16.2, 60000)
MID_TIME       = Figure("routing 1 metal2", "routing", 14.0, 100, 16.2, 60000)


# the nearer of two figures, by time against a placement and by conflicts
# against time, in both orders
@pytest.mark.parametrize("near, far", [(NEAR_TIME, FAR_PLACEMENT), (NEAR_CONFLICTS, MID_TIME)])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_figure_nearest_its_limit(near, far, order):
    pair = [(near, far)[k] for k in order]
    assert worst(pair) is near


# ---------------------------------------------------------------- bad reports
@pytest.mark.parametrize("case", sorted(p.name for p in (CASES / "solver" / "garbled").glob("*.csv")))
def test_garbled_report_fails(tmp_path, case):
    folder = tmp_path / "solver"
    folder.mkdir()
    shutil.copy(CASES / "solver" / "garbled" / case, folder / "hv_one.csv")
    with pytest.raises(ReportError, match="hv_one"):
        read_cell(folder, "hv_one")


def test_missing_report_fails(tmp_path, capsys):
    (tmp_path / "solver").mkdir()
    assert main(["--build", str(tmp_path), "--out", str(tmp_path / "margin.csv"), "hv_one"]) == 1
    assert "hv_one: cannot read" in capsys.readouterr().err
    assert not (tmp_path / "margin.csv").exists()


def test_report_with_no_drawn_routing_fails():
    with pytest.raises(ReportError, match="no drawn routing"):
        figures(placement(), routing("routing 1 metal1", (1.0, 100), drawn="no"))


def test_routing_of_a_cell_without_pins_is_read_at_its_first_stage():
    # a decoupling cell: gates on the supplies, no signal pin, no weakest stage
    pinless = row("routing 1 metal1", [("points", 0, 0.300, 40), ("order", 9, 5.0, 900)],
                  drawn="yes")
    found = figures(placement(), pinless)
    assert (drawn(found).dtime, drawn(found).conflicts) == (0.33, 80)


def test_drawn_routing_without_its_weakest_stage_fails():
    points = row("routing 1 metal1", [("points", 9, 2.0, 200)], drawn="yes")
    with pytest.raises(ReportError, match="no weakest stage"):
        figures(placement(), points)


# ---------------------------------------------------------------- against a second solve
def test_figure_against_a_budget_cut_there(template, tmp_path):
    # hv_nand2_1 generated again with its budget cut just past the figure of
    # its drawn routing draws the same weakest pin, and with half of it not
    netlist = read_netlist(ROOT / "cells" / "hv_nand2_1.spice")
    _, _, models, points = generate(netlist, template)
    folder = tmp_path / "solver"
    folder.mkdir()
    (folder / "hv_nand2_1.csv").write_text(report_csv(models))
    figure = drawn(read_cell(folder, "hv_nand2_1"))
    least = min(len(p) for p in points.values())
    assert least == 4 and figure.dtime < 1.0

    _, _, _, cut = generate(netlist, template, budget=Budget(CONFLICT_CAP, figure.dtime + 0.001))
    assert min(len(p) for p in cut.values()) == least

    half = []
    try:
        generate(netlist, template, budget=Budget(CONFLICT_CAP, figure.dtime / 2), models=half)
    except BuildError:
        pass
    shown = [report for _, report in half if report.drawn]
    assert not shown or shown[0].value("weakest") < least


# ---------------------------------------------------------------- the make build
@pytest.mark.parametrize("path", [
    pytest.param(p, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISSES[p.stem]))
    if p.stem in MISSES else p for p in LIBRARY], ids=[p.stem for p in LIBRARY])
def test_library_cell_within_the_margin(path):
    fresh_outcome(ROOT / "build", path, SOURCES)
    found = read_cell(ROOT / "build" / "solver", path.stem)
    past = [f for f in found if not f.holds]
    assert found and not past, past


def test_patched_schmitt_within_the_margin():
    # make cases builds the schematic of tests/faults/schmitt_input_moved.patch
    record = fresh_outcome(FAULT, FAULT / "cells" / "hv_schmitt_inv_1.spice", SOURCES)
    assert record.status == "built", "; ".join(record.causes)
    found = read_cell(FAULT / "solver", "hv_schmitt_inv_1")
    past = [f for f in found if not f.holds]
    assert found and not past, past
