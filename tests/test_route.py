# ----------------------------------------------------------------------------
# test_route.py  the router on functions outside the library
# ----------------------------------------------------------------------------

import pytest

from cellgen.build import BuildError, cpu_count, generate, main, run_builds
from cellgen.netlist import read_netlist
from conftest import CASES

ROUTE  = CASES / "route"
COPIES = ("first", "second")

# functions that do not build, with the reason the build gave
MISSES = {
    "mux2i": "the contacts of its split columns take both free Metal1 tracks between the "
             "rows, and every placement tried is INFEASIBLE on Metal1 and with Metal2",
}


def functions():
    return sorted(p.stem for p in ROUTE.glob("*.spice"))


def test_enough_functions():
    # a stack of three (nand3, nor3) and transmission gates (mux2i) among them
    names = functions()
    assert len(names) >= 4
    assert {"nand3", "mux2i"} <= set(names)
    for name in names:
        devices = read_netlist(ROUTE / f"{name}.spice").devices
        assert 4 <= len(devices) <= 12, name


@pytest.fixture(scope="module")
def builds(tmp_path_factory, rules, template):
    # both copies of every function share one pool
    folder = tmp_path_factory.mktemp("route")
    tasks  = [(ROUTE / f"{n}.spice", folder / copy) for n in functions() for copy in COPIES]
    outcomes = run_builds(tasks, rules, template, cpu_count())
    return {(path.stem, out.name): outcome for (path, out), outcome in zip(tasks, outcomes)}, folder


@pytest.mark.parametrize("name", [
    pytest.param(n, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISSES[n]))
    if n in MISSES else n for n in functions()])
def test_function_builds_twice_alike(name, builds):
    # the build recounts every access point on the drawn Metal1 and stops
    # on a point that the drawing does not hold
    outcomes, folder = builds
    for copy in COPIES:
        assert outcomes[name, copy].error is None, outcomes[name, copy].error
    first, second = (folder / copy for copy in COPIES)
    for kind in ("gds", "lef"):
        path = f"{kind}/{name}.{kind}"
        assert (first / path).read_bytes() == (second / path).read_bytes(), path


def test_unroutable_function_stops_with_the_reason(template):
    netlist = read_netlist(ROUTE / "mux2i.spice")
    with pytest.raises(BuildError, match="mux2i routing: weakest stage ended INFEASIBLE"):
        generate(netlist, template)


def test_budget_spent_stops_the_build(template):
    # a cell that does not route stops once its budget is spent, however
    # many placements are left to try
    netlist = read_netlist(ROUTE / "mux2i.spice")
    with pytest.raises(BuildError, match="budget of 2000 conflicts is spent"):
        generate(netlist, template, conflicts=2000)


# ---------------------------------------------------------------- known gaps
GAPS = {
    "narrow_pfet": "a signal strip keeps M1.b from the VDD rail, which leaves no room "
                   "for a contact in a pFET narrower than 0.34 um",
    "supply_gate": "a gate contact node may not hold VDD or VSS, so a gate tied to a "
                   "supply has no legal contact",
}


@pytest.mark.parametrize("name", [
    pytest.param(n, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=GAPS[n]))
    for n in sorted(GAPS)])
def test_known_gap_builds(name, tmp_path):
    assert main([str(CASES / f"{name}.spice"), "--out", str(tmp_path)]) == 0
