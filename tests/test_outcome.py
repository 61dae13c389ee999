# ----------------------------------------------------------------------------
# test_outcome.py  outcome files written and read back
# ----------------------------------------------------------------------------

import pytest

from cellgen.build import build_task, crash_recorded
from cellgen.outcome import Outcome, OutcomeError, outcome_text, read_outcome
from cellgen.solve import Budget, SolveReport
from conftest import CASES, ROOT

PLACEMENT = SolveReport(name="p", variables=121, constraints=135, conflicts=1, dtime=0.001,
                        seconds=0.03, status="OPTIMAL",
                        stages=[("width", "OPTIMAL", 5, 5, 0.0004, 1),
                                ("order", "OPTIMAL", 2187, 2187, 0.0006, 0)])
ROUTING   = SolveReport(name="r", variables=1442, constraints=5883, conflicts=950, dtime=0.512,
                        seconds=2.17, status="INFEASIBLE",
                        stages=[("weakest", "INFEASIBLE", None, None, 0.512, 950),
                                ("points", "NOT_RUN", None, None, None, None)])
DRAWN     = SolveReport(name="r", variables=1442, constraints=5883, conflicts=950, dtime=0.512,
                        seconds=2.17, status="OPTIMAL", drawn=True,
                        stages=[("weakest", "OPTIMAL", 4, 4, 0.412, 900),
                                ("points", "OPTIMAL", 15, 15, 0.100, 50)])
CAUSES    = ("hv_one routing: weakest stage ended INFEASIBLE after 950 conflicts",
             "hv_one: the budget of 1000 conflicts and 1.0 of deterministic time is spent")


def failed_text():
    outcome = Outcome("hv_one", error="; ".join(CAUSES), causes=CAUSES,
                      models=(("placement 1", PLACEMENT), ("routing 1 metal1", ROUTING)))
    return outcome_text("tests/cases/hv_one.spice", Budget(1000, 1.0), outcome)


def test_failed_outcome_read_back():
    # spent is the sum of the rows: 1 + 950 conflicts, 0.001 + 0.512 of
    # deterministic time and 0.03 + 2.17 s
    record = read_outcome(failed_text(), "hv_one")
    assert record.seconds == 2.20
    assert (record.status, record.conflicts, record.dtime) == ("failed", 951, 0.513)
    assert record.causes == CAUSES
    assert [row[0] for row in record.rows] == ["placement 1", "routing 1 metal1"]


def built_text():
    outcome = Outcome("hv_one", line="built", models=(("placement 1", PLACEMENT),
                                                      ("routing 1 metal1", DRAWN)))
    return outcome_text("cells/hv_one.spice", Budget(), outcome)


def test_built_outcome_has_no_cause():
    record = read_outcome(built_text(), "hv_one")
    assert record.status == "built" and record.causes == ()
    assert [row[6] for row in record.rows] == ["no", "yes"]


def test_built_outcome_needs_a_drawn_row():
    text = built_text().replace(",OPTIMAL,yes,", ",OPTIMAL,no,")
    with pytest.raises(OutcomeError, match="no solver row is drawn"):
        read_outcome(text, "hv_one")


def test_failed_outcome_has_no_drawn_row():
    text = failed_text().replace("OPTIMAL,no", "OPTIMAL,yes", 1)
    with pytest.raises(OutcomeError, match="status failed with 1 solver rows drawn"):
        read_outcome(text, "hv_one")


@pytest.mark.parametrize("old, new, says", [
    ("# hv_one outcome", "# hv_two outcome", "no title line"),
    ("status   failed", "status   done", "unknown status"),
    ("status   failed", "status   built", "status built with 2 causes"),
    ("status   failed\n", "", "no status"),
    ("spent    conflicts=951", "spent    conflicts=950", "rows add up to 951"),
    ("spent    conflicts=951", "spent    conflicts=9x1", "cannot read the spend"),
    ("dtime=0.513 seconds", "dtime=0.515 seconds", "rows add up to 0.513"),
    ("budget   conflicts=1000", "budget   conflicts=lots", "cannot read the budget"),
    ("seconds=2.20", "", "cannot read the spend"),
    ("netlist  tests", "target   tests", "cannot read"),
    ("routing 1 metal1,1442,5883,950,0.512", "routing 1 metal1,1442,5883,950,0.5", "deterministic time"),
    ("model,variables", "model,vars", "no header"),
    ("solver\n", "", "cannot read"),
    (f"cause    {CAUSES[0]}\n", "cause\n", "cannot read"),
])
def test_garbled_outcome_fails(old, new, says):
    text = failed_text()
    assert old in text
    with pytest.raises(OutcomeError, match=says):
        read_outcome(text.replace(old, new, 1), "hv_one")


def test_failed_status_needs_a_cause():
    text = failed_text()
    for cause in CAUSES:
        text = text.replace(f"cause    {cause}\n", "")
    with pytest.raises(OutcomeError, match="status failed with 0 causes"):
        read_outcome(text, "hv_one")


def test_empty_outcome_fails():
    with pytest.raises(OutcomeError, match="no title line"):
        read_outcome("", "hv_one")


# ---------------------------------------------------------------- written by the build
def test_every_netlist_leaves_an_outcome(tmp_path, rules, template):
    # one that builds, one the netlist reader refuses and one the placer does
    for path in (ROOT / "cells" / "hv_tap.spice", CASES / "garbled.spice", CASES / "ring.spice"):
        outcome = build_task(path, tmp_path, rules, template)
        text = (tmp_path / "outcome" / f"{path.stem}.txt").read_text()
        record = read_outcome(text, path.stem)
        assert record.status == outcome.status
        assert record.netlist == str(path)
    assert read_outcome((tmp_path / "outcome" / "ring.txt").read_text(), "ring").rows


def test_failed_cell_leaves_no_views(tmp_path, rules, template):
    build_task(ROOT / "cells" / "hv_tap.spice", tmp_path, rules, template)
    (tmp_path / "gds" / "ring.gds").write_text("stale")
    build_task(CASES / "ring.spice", tmp_path, rules, template)
    assert (tmp_path / "gds" / "hv_tap.gds").is_file()
    assert not (tmp_path / "gds" / "ring.gds").exists()


def test_crash_outside_the_task_leaves_an_outcome(tmp_path):
    error = RuntimeError("worker died")
    outcome = crash_recorded(CASES / "ring.spice", tmp_path, Budget(), error)
    record = read_outcome((tmp_path / "outcome" / "ring.txt").read_text(), "ring")
    assert (outcome.status, record.status) == ("crashed", "crashed")
    assert record.causes == ("RuntimeError: worker died",) and record.rows == ()

    blocked = tmp_path / "file"
    blocked.write_text("")
    outcome = crash_recorded(CASES / "ring.spice", blocked, Budget(), error)
    assert outcome.status == "crashed" and "no outcome file" in outcome.error
