# ----------------------------------------------------------------------------
# test_solver_report.py  solver report writer, gatherer and build pool
# ----------------------------------------------------------------------------

import shutil

import pytest

from cellgen.build import main, run_builds, weight
from cellgen.solve import REPORT_HEADER, REPORT_TITLE, ReportError, SolveReport, gather, \
    main as gather_main, read_report, report_csv, report_row
from conftest import CASES, ROOT

SOLVER = CASES / "solver"
STAGES = [("width", "OPTIMAL", 3, 3, 0.0123, 2),
          ("order", "NOT_RUN", None, None, None, None)]


def report(**values):
    fields = dict(name="hv_one placement", variables=37, constraints=39, conflicts=2,
                  dtime=0.0123, seconds=0.014, status="OPTIMAL", stages=STAGES)
    fields.update(values)
    return SolveReport(**fields)


class NoStatus:
    variables, constraints, conflicts, dtime, seconds, stages = 37, 39, 2, 0.0, 0.0, []


# ---------------------------------------------------------------- writer
def test_row_written():
    assert report_row("placement 1", report()) == \
        "placement 1,37,39,2,0.012,OPTIMAL,no,width=3/3/0.012/2 order=-/-/-/-,0.01"


def test_failed_model_has_no_value_or_bound():
    stages = [("weakest", "INFEASIBLE", None, None, 0.0123, 0),
              ("order", "NOT_RUN", None, None, None, None)]
    row = report_row("routing 1 metal1", report(status="INFEASIBLE", stages=stages, conflicts=0))
    assert row == ("routing 1 metal1,37,39,0,0.012,INFEASIBLE,no,"
                   "weakest=-/-/0.012/0 order=-/-/-/-,0.01")


def test_value_and_bound_in_their_places():
    # a routing stopped at the limit found 1 point against a bound of 7
    stages = [("weakest", "FEASIBLE", 1, 7, 0.0123, 2),
              ("points", "NOT_RUN", None, None, None, None)]
    row = report_row("routing 1 across", report(status="REFUSED", stages=stages))
    assert ",REFUSED,no,weakest=1/7/0.012/2 points=-/-/-/-," in row


def test_drawn_row_is_marked():
    assert ",OPTIMAL,yes," in report_row("routing 1 metal1", report(drawn=True))
    with pytest.raises(ReportError, match="ended REFUSED cannot be drawn"):
        report_row("routing 1 metal1", report(drawn=True, status="REFUSED"))


def test_report_read_back():
    text = report_csv([("placement 1", report()), ("routing 1 metal1", report(status="UNKNOWN"))])
    assert text.splitlines()[0] == REPORT_HEADER
    assert [r[0] for r in read_report(text, "hv_one")] == ["placement 1", "routing 1 metal1"]


@pytest.mark.parametrize("field", ["variables", "constraints", "conflicts", "dtime", "seconds",
                                   "status", "drawn", "stages"])
def test_missing_field_fails(field):
    with pytest.raises(ReportError, match=f"has no {field}"):
        report_row("placement 1", report(**{field: None}))


def test_report_without_status_fails():
    with pytest.raises(ReportError, match="has no status"):
        report_row("placement 1", NoStatus())


@pytest.mark.parametrize("status", ["DONE", "optimal", "NOT_RUN", ""])
def test_unknown_status_fails(status):
    with pytest.raises(ReportError, match="unknown solver status"):
        report_row("placement 1", report(status=status))


def test_negative_count_fails():
    assert report_row("placement 1", report(conflicts=0, stages=[
        ("width", "OPTIMAL", 3, 3, 0.0123, 0)]))
    with pytest.raises(ReportError, match="not whole numbers"):
        report_row("placement 1", report(conflicts=-1))


def test_negative_deterministic_time_fails():
    assert report_row("placement 1", report(dtime=0.0, stages=[
        ("width", "OPTIMAL", 3, 3, 0.0, 2)]))
    with pytest.raises(ReportError, match="not a deterministic time"):
        report_row("placement 1", report(dtime=-0.001))


@pytest.mark.parametrize("model, stages", [
    ("placement,1", STAGES),
    ("placement 1", [("Width", "OPTIMAL", 3, 3, 0.0123, 2)]),
    ("placement 1", [("width", "OPTIMAL", 3, 3, 0.0123)]),
    ("placement 1", [("width", "OPTIMAL", 3, 3, 0.5, 2)]),
    # conflicts of the stages that do not add up to the model's, one way
    # and the other, and a stage with a time but no conflicts
    ("placement 1", [("width", "OPTIMAL", 3, 3, 0.0123, 3)]),
    ("placement 1", [("width", "OPTIMAL", 3, 3, 0.0123, 1)]),
    ("placement 1", [("width", "OPTIMAL", 3, 3, 0.0123, None)])])
def test_row_that_reads_back_garbled_fails(model, stages):
    with pytest.raises(ReportError):
        report_row(model, report(stages=stages))


# ---------------------------------------------------------------- gatherer
def solver_folder(tmp_path, **files):
    folder = tmp_path / "solver"
    folder.mkdir()
    for cell, source in files.items():
        shutil.copy(source, folder / f"{cell}.csv")
    return folder


def test_gathered_in_cell_order(tmp_path):
    folder = solver_folder(tmp_path, hv_one=SOLVER / "hv_one.csv", hv_two=SOLVER / "hv_two.csv")
    lines = gather(folder, ["hv_two", "hv_one"]).splitlines()
    assert lines[:2] == [REPORT_TITLE, "cell," + REPORT_HEADER]
    assert [line.split(",")[:2] for line in lines[2:]] == [
        ["hv_one", "placement 1"], ["hv_one", "routing 1 metal1"], ["hv_one", "routing 1 metal2"]]
    assert lines[3] == ("hv_one,routing 1 metal1,1442,5883,950,0.512,INFEASIBLE,no,"
                        "weakest=-/-/0.512/950 points=-/-/-/- metal2=-/-/-/- length=-/-/-/- "
                        "order=-/-/-/-,2.17")


def test_missing_report_fails(tmp_path):
    folder = solver_folder(tmp_path, hv_one=SOLVER / "hv_one.csv")
    with pytest.raises(ReportError, match="hv_two: cannot read"):
        gather(folder, ["hv_one", "hv_two"])


@pytest.mark.parametrize("case", sorted(p.name for p in (SOLVER / "garbled").glob("*.csv")))
def test_garbled_report_fails(tmp_path, case):
    folder = solver_folder(tmp_path, hv_one=SOLVER / "garbled" / case)
    with pytest.raises(ReportError, match="hv_one"):
        gather(folder, ["hv_one"])


def test_gatherer_fails_without_writing(tmp_path, capsys):
    solver_folder(tmp_path, hv_one=SOLVER / "garbled" / "unknown_status.csv")
    out = tmp_path / "solver.csv"
    assert gather_main(["--build", str(tmp_path), "--out", str(out), "cells/hv_one.spice"]) == 1
    assert "unknown solver status 'DONE'" in capsys.readouterr().err
    assert not out.exists()


# ---------------------------------------------------------------- pool
def test_larger_netlist_weighs_more():
    cells = ROOT / "cells"
    assert weight(cells / "hv_nand2_1.spice") > weight(cells / "hv_inv_1.spice") > 0
    assert weight(cells / "hv_none.spice") == 0


def test_pool_matches_sequential_build(tmp_path, capsys):
    # hv_inv_1 ends well before hv_nand2_1, yet prints after it
    cells = [str(ROOT / "cells" / f"{n}.spice") for n in ("hv_nand2_1", "hv_inv_1")]
    ring  = str(CASES / "ring.spice")
    assert main(cells + ["--out", str(tmp_path / "sequential"), "-j", "1"]) == 0
    capsys.readouterr()
    assert main(cells + [ring, "--out", str(tmp_path / "pool"), "-j", "2"]) == 1
    printed = capsys.readouterr()
    assert [line.split(":")[0] for line in printed.out.splitlines()] == ["hv_nand2_1", "hv_inv_1"]
    assert "cellgen: ring: ring placement: width stage ended INFEASIBLE" in printed.err

    for name in ("hv_nand2_1", "hv_inv_1"):
        for path in (f"gds/{name}.gds", f"lef/{name}.lef", f"access/{name}.csv"):
            assert (tmp_path / "sequential" / path).read_bytes() == \
                   (tmp_path / "pool" / path).read_bytes(), path
        sequential, pool = (read_report((tmp_path / f / "solver" / f"{name}.csv").read_text(), name)
                            for f in ("sequential", "pool"))
        assert [row[:-1] for row in sequential] == [row[:-1] for row in pool]
    assert [p.parent.name for p in (tmp_path / "pool").glob("*/ring.*")] == ["outcome"]


def test_crash_in_pool_names_the_cell(tmp_path, rules, template):
    blocked = tmp_path / "file"
    blocked.write_text("")
    tasks = [(ROOT / "cells" / "hv_tap.spice", blocked), (ROOT / "cells" / "hv_tap.spice", tmp_path)]
    crashed, built = run_builds(tasks, rules, template, jobs=2)
    assert crashed.name == "hv_tap" and crashed.error.startswith("NotADirectoryError")
    assert "Traceback" in crashed.trace
    assert built.error is None and (tmp_path / "gds" / "hv_tap.gds").is_file()
