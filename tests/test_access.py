# ----------------------------------------------------------------------------
# test_access.py  OpenROAD access report against counts worked out here
# ----------------------------------------------------------------------------

import shutil

import pytest

from conftest import CASES
from cellgen.access import (AccessError, KIT, ORIENTATIONS, LIBRARY, KIT_ROW, Row, Solver,
                            failures, job, main, make_rows, read_points, read_solver,
                            run_openroad, weakest)
from cellgen.rules import KITS, kit_root

ACCESS = CASES / "access"
MACROS = ("case_strip", "case_clear", "case_tee")

REPORT = """\
cell hv_one R0
pin A
pin Y
point A 480 1680
point A 480 1890
point Y 960 840
end hv_one R0
cell hv_two R0
pin B
end hv_two R0
"""


def row(library, cell, pin, on_grid):
    return Row(library, cell, "R0", pin, on_grid, on_grid, 1)


# ---------------------------------------------------------------- readers
def test_report_read():
    found = read_points(REPORT, ["hv_one", "hv_two"], "R0")
    assert found == {"hv_one": {"A": [(480, 1680), (480, 1890)], "Y": [(960, 840)]},
                     "hv_two": {"B": []}}


def test_report_missing_section():
    with pytest.raises(AccessError, match="no section for hv_three"):
        read_points(REPORT, ["hv_one", "hv_two", "hv_three"], "R0")


def test_report_without_end():
    with pytest.raises(AccessError, match="hv_two has no end"):
        read_points(REPORT.replace("end hv_two R0\n", ""), ["hv_one", "hv_two"], "R0")


@pytest.mark.parametrize("line", ["point A 480 x1680", "point C 480 1680", "pin", "cell hv_two MX",
                                  "point A 480 1680 9"])
def test_report_unparsed_line(line):
    with pytest.raises(AccessError, match="unparsed line 4"):
        read_points(REPORT.replace("point A 480 1680", line), ["hv_one", "hv_two"], "R0")


def test_report_wrong_orientation():
    with pytest.raises(AccessError, match="unparsed line 1"):
        read_points(REPORT, ["hv_one", "hv_two"], "MX")


def test_solver_read():
    assert read_solver("pin,metal1_tracks,metal2_tracks,points\nA,2,1,2\n", "hv_one") == {
        "A": Solver(2, 1, 2)}


@pytest.mark.parametrize("text", ["", "A,2,1,2\n", "pin,points\nA,2\n"])
def test_solver_missing_header(text):
    with pytest.raises(AccessError, match="no header"):
        read_solver(text, "hv_one")


@pytest.mark.parametrize("line", ["A,2,1,", "A,2,1,two", "A,2,1,2,2", ",2,1,2", "Y,1,1,1"])
def test_solver_unparsed_line(line):
    text = f"pin,metal1_tracks,metal2_tracks,points\nY,1,1,1\n{line}\n"
    with pytest.raises(AccessError, match="unparsed line 3"):
        read_solver(text, "hv_one")


def test_pin_without_solver_row(template):
    found = {"hv_one": {"A": [(480, 1680)], "Y": [(960, 840)]}}
    with pytest.raises(AccessError, match="hv_one: pin Y has no row in the solver"):
        make_rows(LIBRARY, "R0", found, {"hv_one": {"A": Solver(1, 1, 1)}}, template)


def test_pin_without_openroad_row(template):
    found = {"hv_one": {"A": [(480, 1680)]}}
    solvers = {"hv_one": {"A": Solver(1, 1, 1), "Y": Solver(1, 1, 1)}}
    with pytest.raises(AccessError, match="hv_one: pin Y has no row in the OpenROAD R0"):
        make_rows(LIBRARY, "R0", found, solvers, template)


def test_rows_count_on_grid(template):
    # (480, 1890) lies half a Metal1 pitch off track 1.68, (480, 1680) is listed twice
    found = {"hv_one": {"A": [(480, 1680), (480, 1680), (480, 1890), (960, 2100)]}}
    (result,) = make_rows(LIBRARY, "R0", found, {"hv_one": {"A": Solver(2, 2, 2)}}, template)
    assert (result.total, result.on_grid, result.tracks, result.agrees) == (4, 2, 2, True)


# ---------------------------------------------------------------- judgement
def test_weakest_both_orders():
    rows = [row(LIBRARY, "hv_one", "A", 3), row(LIBRARY, "hv_one", "B", 2)]
    assert weakest(rows).pin == "B"
    assert weakest(rows[::-1]).pin == "B"
    rows = [row(LIBRARY, "hv_one", "A", 2), row(LIBRARY, "hv_one", "B", 5)]
    assert weakest(rows).pin == "A"
    assert weakest(rows[::-1]).pin == "A"


def test_weakest_skips_kit_rows():
    rows = [row(KIT_ROW, "sg13g2_one", "A", 1), row(LIBRARY, "hv_one", "A", 4)]
    assert weakest(rows).cell == "hv_one"


def test_kit_row_with_one_point_passes():
    rows = [row(KIT_ROW, "sg13g2_one", "A", 1), row(LIBRARY, "hv_one", "A", 2)]
    assert failures(rows) == []


def test_library_row_with_one_point_fails():
    rows = [row(KIT_ROW, "sg13g2_one", "A", 1), row(LIBRARY, "hv_one", "A", 1)]
    assert failures(rows) == ["hv_one R0: pin A has 1 on-grid access points, fewer than 2"]


def test_no_library_row_fails():
    assert failures([row(KIT_ROW, "sg13g2_one", "A", 3)]) == ["no library pin to judge"]


# ---------------------------------------------------------------- OpenROAD
@pytest.fixture(scope="module")
def openroad_points(tmp_path_factory, template):
    tech = kit_root(KIT) / KITS[KIT]["tech_lef"]
    folder = tmp_path_factory.mktemp("openroad")
    return {o: read_points(run_openroad(job([ACCESS / "macros.lef"], "CaseSite", MACROS, o,
                                            tech, template), folder, o), MACROS, o)
            for o in ORIENTATIONS}


def on_grid(points):
    return sorted({(x, y) for x, y in points if x % 480 == 0 and y % 420 == 0})


def test_strip_worked_out(openroad_points):
    # Metal2 track 0.96 crosses Metal1 tracks 1.26, 1.68, 2.10 on the strip: 3
    # Metal1 pad half-widths 0.095 + 0.05 (V1.c1) = 0.145 and 0.095 + 0.01 (V1.c) = 0.105
    #   at 1.26 the Metal1 obstruction is 1.24 - (0.96 + 0.105) = 0.175 < M1.b 0.18 away
    # Metal2 pad half-widths 0.095 + 0.05 (Vn.c1) = 0.145 and 0.095 + 0.005 (Mn.c) = 0.10
    #   at 2.10 the Metal2 obstruction is 1.25 - (0.96 + 0.10) = 0.19 < Mn.b 0.21 away
    # at 1.68 both obstructions are over 0.22 away in y: 3 - 2 = 1 point
    assert on_grid(openroad_points["R0"]["case_strip"]["A"]) == [(960, 1680)]


def test_strip_clear_worked_out(openroad_points):
    # obstructions at 1.245 and 1.27: 1.245 - 1.065 = 0.18 = M1.b and
    # 1.27 - 1.06 = 0.21 = Mn.b, so all 3 crossings keep their point
    assert on_grid(openroad_points["R0"]["case_clear"]["A"]) == [
        (960, 1260), (960, 1680), (960, 2100)]


def test_tee_worked_out(openroad_points):
    # Metal2 tracks 0.96 and 1.44 cross track 2.10 on the wire, none the bar: 2
    # at 1.44 the Metal1 pads start at 1.44 - 0.145 = 1.295 or 1.44 - 0.105 = 1.335
    # and rise above the wire top 2.18, leaving a notch of 0.13 or 0.17 < M1.b 0.18
    # to the bar edge 1.165: 2 - 1 = 1 point
    assert on_grid(openroad_points["R0"]["case_tee"]["Y"]) == [(960, 2100)]


def test_flipped_row_in_master_coordinates(openroad_points):
    # 3.78 = 9 x 0.42, so a flipped row maps Metal1 tracks onto tracks
    assert openroad_points["MX"] == openroad_points["R0"]


def test_cell_missing_from_the_lef_fails(tmp_path, template):
    tech = kit_root(KIT) / KITS[KIT]["tech_lef"]
    with pytest.raises(AccessError, match="case_none is not in the LEF files"):
        run_openroad(job([ACCESS / "macros.lef"], "CaseSite", ["case_none"], "R0", tech, template),
                     tmp_path, "R0")


# ---------------------------------------------------------------- whole run
def test_library_pin_with_one_point_fails_the_run(tmp_path, capsys):
    for folder, name in (("lef", "hv_site.lef"), ("lef", "hv_case.lef"), ("access", "hv_case.csv")):
        (tmp_path / folder).mkdir(exist_ok=True)
        shutil.copy(ACCESS / name, tmp_path / folder / name)
    assert main(["--build", str(tmp_path)]) == 1
    assert "hv_case R0: pin A has 1 on-grid access points" in capsys.readouterr().err
    report = (tmp_path / "access" / "pin_access.csv").read_text().splitlines()
    assert "library,hv_case,R0,A,1,1,1,1,1,1,yes,fail" in report
    assert "library,hv_case,MX,Y,3,3,3,3,1,3,yes,pass" in report


def test_missing_solver_report_fails(tmp_path, capsys):
    (tmp_path / "lef").mkdir()
    for name in ("hv_site.lef", "hv_case.lef"):
        shutil.copy(ACCESS / name, tmp_path / "lef" / name)
    assert main(["--build", str(tmp_path)]) == 1
    assert "hv_case.csv" in capsys.readouterr().err
