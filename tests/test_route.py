# ----------------------------------------------------------------------------
# test_route.py  the generator's own cases, as make cases built them
# ----------------------------------------------------------------------------

import os
import shutil

import pytest

from cellgen.build import BuildError, generate
from cellgen.netlist import read_netlist
from cellgen.outcome import OutcomeError, fresh_outcome, read_outcome
from cellgen.solve import Budget
from conftest import CASES, ROOT, drawn_rows

ROUTE   = CASES / "route"

# CP-SAT checks its deterministic time between steps of its presolve and
# search, so the last solve of a cell may end up to a step past the budget
OVERRUN = 0.25
BUILD   = ROOT / "build" / "cases"
SOURCES = sorted((ROOT / "cellgen").glob("*.py"))

# cases that do not build, with the reason the build gave
MISSES = {
    "mux2i": "the contacts of its split columns take both free Metal1 tracks between the "
             "rows, and every placement tried is refused on Metal1 and with Metal2",
}


def cases():
    return sorted(p.stem for p in ROUTE.glob("*.spice"))


def test_enough_cases():
    # stacks of three, transmission gates, supplies at the opposite row and
    # on gates, a pFET under 0.34 um alone and in a stack with a wider one,
    # pins on one gate contact, stacks whose devices differ in width, and
    # gates on their own drain
    names = cases()
    assert {"nand3", "nor3", "mux2i", "schmitt6", "supply_gate", "ties2", "narrow_pfet",
            "nor2_np", "nest4", "oai21_narrow", "tinv", "stack3_mixed",
            "nor3_narrow", "diode_n", "diode_p", "schmitt_pgate"} <= set(names)
    for name in names:
        devices = read_netlist(ROUTE / f"{name}.spice").devices
        assert 1 <= len(devices) <= 16, name


# ---------------------------------------------------------------- outcomes
@pytest.mark.parametrize("name", [
    pytest.param(n, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISSES[n]))
    if n in MISSES else n for n in cases()])
def test_case_builds(name):
    # the build recounts every access point on the drawn Metal1 and stops
    # on a point that the drawing does not hold
    record = fresh_outcome(BUILD, ROUTE / f"{name}.spice", SOURCES)
    views = [BUILD / "gds" / f"{name}.gds", BUILD / "lef" / f"{name}.lef"]
    assert record.status == "built", "; ".join(record.causes)
    assert all(v.is_file() for v in views)


@pytest.mark.parametrize("name", cases())
def test_case_stays_within_the_budget(name):
    record = fresh_outcome(BUILD, ROUTE / f"{name}.spice", SOURCES)
    budget = Budget()
    assert record.conflicts <= budget.conflicts
    assert record.dtime <= budget.dtime + OVERRUN
    if record.status != "built":
        assert not (BUILD / "gds" / f"{name}.gds").exists()
        assert record.causes and all(c.startswith(name) for c in record.causes)


@pytest.mark.parametrize("name", [n for n in cases() if n not in MISSES])
def test_drawn_routing_reports_its_weakest_pin(name):
    # the weakest stage's value of the drawn routing is the least count of
    # the access report, which is read from the same solution
    drawn, least = drawn_rows(BUILD, ROUTE / f"{name}.spice")
    assert len(drawn) == 1 and drawn[0][0].startswith("routing ")
    assert drawn[0][7].startswith(f"weakest={least}/")


# ---------------------------------------------------------------- a gate on its own drain
def diodes(netlist):
    return [d for d in netlist.devices if d.gate == "Y" and "Y" in (d.drain, d.source)]


@pytest.mark.parametrize("name, kind", [("diode_n", "n"), ("diode_p", "p")])
def test_gate_on_its_own_drain_in_each_row(template, name, kind):
    netlist = read_netlist(ROUTE / f"{name}.spice")
    assert [d.kind for d in diodes(netlist)] == [kind]
    _, _, models, points = generate(netlist, template)
    drawn = [report for _, report in models if report.drawn]
    assert len(drawn) == 1 and drawn[0].value("weakest") >= 2
    assert len({x for x, _ in points["Y"]}) >= 2


def test_schmitt_with_its_input_moved_on_the_pfet_side():
    netlist = read_netlist(ROUTE / "schmitt_pgate.spice")
    assert [d.kind for d in diodes(netlist)] == ["p"]
    drawn, least = drawn_rows(BUILD, ROUTE / "schmitt_pgate.spice")
    assert len(drawn) == 1 and least >= 2


def test_patched_schmitt_schematic_has_a_gate_on_its_own_drain():
    path = ROOT / "build" / "faults" / "schmitt_input_moved" / "cells" / "hv_schmitt_inv_1.spice"
    assert [d.kind for d in diodes(read_netlist(path))] == ["n"]
    record = fresh_outcome(path.parents[1], path, SOURCES)
    assert record.status == "built", "; ".join(record.causes)


def copy_build(tmp_path, name):
    folder = tmp_path / "cases"
    (folder / "outcome").mkdir(parents=True)
    netlist = tmp_path / f"{name}.spice"
    shutil.copy(ROUTE / f"{name}.spice", netlist)
    shutil.copy(BUILD / "outcome" / f"{name}.txt", folder / "outcome" / f"{name}.txt")
    return folder, netlist


def test_missing_outcome_fails(tmp_path):
    folder, netlist = copy_build(tmp_path, "nand3")
    assert fresh_outcome(folder, netlist, []).name == "nand3"
    (folder / "outcome" / "nand3.txt").unlink()
    with pytest.raises(OutcomeError, match="no outcome file"):
        fresh_outcome(folder, netlist, [])


@pytest.mark.parametrize("newer", ["netlist", "generator"])
def test_stale_outcome_fails(tmp_path, newer):
    folder, netlist = copy_build(tmp_path, "nand3")
    source = tmp_path / "place.py"
    source.write_text("")
    made = (folder / "outcome" / "nand3.txt").stat().st_mtime
    for path in (netlist, source):
        os.utime(path, (made - 10, made - 10))
    assert fresh_outcome(folder, netlist, [source]).status == "built"
    os.utime(netlist if newer == "netlist" else source, (made + 10, made + 10))
    with pytest.raises(OutcomeError, match="older than"):
        fresh_outcome(folder, netlist, [source])


# ---------------------------------------------------------------- budget
def spent(models):
    return (sum(r.conflicts for _, r in models), sum(r.dtime for _, r in models))


def test_unroutable_case_stops_within_its_budget_and_sooner_with_half(template):
    # a small budget, so that the test is short; make cases spends the whole
    # one on each case that fails
    netlist = read_netlist(ROUTE / "mux2i.spice")
    budget = Budget(conflicts=100000, dtime=3.0)
    found = {}
    for label, given in (("whole", budget), ("half", budget.half())):
        models = []
        with pytest.raises(BuildError, match=f"mux2i: the budget of {given} is spent"):
            generate(netlist, template, budget=given, models=models)
        found[label] = spent(models)
        assert found[label][1] <= given.dtime + OVERRUN
    assert found["half"][1] < found["whole"][1]
    assert found["half"][0] <= found["whole"][0]
