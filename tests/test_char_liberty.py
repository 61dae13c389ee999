# ----------------------------------------------------------------------------
# test_char_liberty.py  Liberty writer, reader and table look-up
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from char.liberty import (Cell, LibertyError, Pin, Power, Timing, library_text, max_capacitance,
                          worst)
from char.libread import ReadError, lookup, read_liberty, table
from char.logic import Flop
from char.measure import LOADS_PF, SLEWS_NS
from char.spice import Corner
from conftest import CASES

LIBERTY   = CASES / "char"
KIT_TYP   = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CORNER    = Corner("typ_3p30V_25C", "tt", 3.3, 25.0)
SMALL     = ([0.1, 0.3, 0.7], [0.01, 0.02, 0.04], [[1, 2, 4], [3, 5, 9], [6, 8, 12]])


def grid(offset, rows=7, columns=7):
    """k/64 steps, which six significant digits hold exactly."""
    return [[(offset + 7 * i + j) / 64 for j in range(columns)] for i in range(rows)]


def nand2(tables=None, area=10.0):
    tables = tables or {"cell_rise": grid(0), "rise_transition": grid(1),
                        "cell_fall": grid(2), "fall_transition": grid(3)}
    output = Pin("Y", "output", function="!(A&B)",
                 timings=[Timing("A", "combinational", "negative_unate", tables)],
                 powers=[Power("A", {"rise_power": grid(4), "fall_power": grid(5)})])
    pins = [output,
            Pin("A", "input", capacitance=(0.0025, 0.0035)),
            Pin("B", "input", capacitance=(0.002, 0.002))]
    return Cell("tc_nand2", area, [("!A&!B", 1.5), ("A&B", 2.5)], pins)


def written(tmp_path, cells):
    path = tmp_path / "written.lib"
    path.write_text(library_text("written", CORNER, cells, "test_char_liberty"))
    return read_liberty(path)


# ---------------------------------------------------------------- worst side state
def candidate(delay, tag):
    """Slew and energy carry the tag of their candidate."""
    return {"delay":  delay,
            "slew":   [[tag + 10 * value for value in row] for row in delay],
            "energy": [[tag + 100 * value for value in row] for row in delay]}


FIRST  = candidate([[1, 4], [2, 3]], 0.1)
SECOND = candidate([[2, 3], [1, 4]], 0.2)


def test_worst_takes_the_slowest_in_both_orders():
    picked = worst([FIRST, SECOND])
    assert worst([SECOND, FIRST]) == picked
    assert picked["delay"] == [[2, 4], [2, 4]]
    assert picked["slew"] == [[20.2, 40.1], [20.1, 40.2]]
    assert picked["energy"] == [[200.2, 400.1], [200.1, 400.2]]


def test_worst_of_one():
    assert worst([FIRST]) == {name: FIRST[name] for name in ("delay", "slew", "energy")}


def test_worst_fails_on_unequal_shapes():
    wide = candidate([[1, 2, 3], [4, 5, 6]], 0.3)
    ragged = dict(SECOND, slew=[[1, 2], [3]])
    for candidates in ([FIRST, wide], [wide, FIRST], [FIRST, ragged], [ragged, FIRST]):
        with pytest.raises(LibertyError):
            worst(candidates)


def test_worst_fails_on_no_candidates():
    with pytest.raises(LibertyError):
        worst([])


def test_worst_refuses_nan_in_both_orders():
    broken = candidate([[float("nan"), 4], [2, 3]], 0.3)
    for candidates in ([broken, SECOND], [SECOND, broken]):
        with pytest.raises(LibertyError):
            worst(candidates)


# ---------------------------------------------------------------- look-up
def test_lookup_at_grid_points():
    assert lookup(SMALL, 0.3, 0.02) == 5
    assert lookup(SMALL, 0.1, 0.01) == 1
    assert lookup(SMALL, 0.7, 0.04) == 12


def test_lookup_between_points_by_hand():
    # slew 0.2 is halfway from 0.1 to 0.3 (u = 0.5), load 0.035 three
    # quarters from 0.02 to 0.04 (v = 0.75):
    # 0.125 * 2 + 0.125 * 5 + 0.375 * 4 + 0.375 * 9 = 5.75
    assert lookup(SMALL, 0.2, 0.035) == pytest.approx(5.75, abs=1e-12)
    assert lookup(SMALL, 0.5, 0.03) == pytest.approx((5 + 9 + 8 + 12) / 4, abs=1e-12)


@pytest.mark.parametrize("slew, load", [(0.7 * 1.0001, 0.02), (0.1 * 0.9999, 0.02),
                                        (0.3, 0.04 * 1.0001), (0.3, 0.01 * 0.9999)])
def test_lookup_just_past_the_index(slew, load):
    with pytest.raises(ReadError, match="outside the index"):
        lookup(SMALL, slew, load)


# ---------------------------------------------------------------- reader
@pytest.mark.parametrize("name, message", [("garbage.lib",       "is followed by"),
                                           ("no_semicolon.lib",  "';' expected"),
                                           ("after_library.lib", "text after the library group"),
                                           ("ends_inside.lib",   "ends inside a group")])
def test_unparsed_lines(name, message):
    with pytest.raises(ReadError, match=message):
        read_liberty(LIBERTY / name)


def test_missing_file():
    with pytest.raises(ReadError):
        read_liberty(LIBERTY / "absent.lib")


@pytest.fixture(scope="module")
def groups():
    return read_liberty(LIBERTY / "groups.lib")


def test_cell_without_its_pin(groups):
    with pytest.raises(ReadError, match="no_pin"):
        groups.one("cell", "no_pin").one("pin", "Y")


def test_timing_without_values(groups):
    timing = groups.one("cell", "no_values").one("pin", "Y").one("timing")
    with pytest.raises(ReadError, match="no values"):
        table(timing.one("cell_rise"), groups)
    with pytest.raises(ReadError, match="cell_fall"):
        timing.one("cell_fall")


def test_table_without_index_or_template(groups):
    rise = groups.one("cell", "no_index").one("pin", "Y").one("timing").one("cell_rise")
    for library in (groups, None):
        with pytest.raises(ReadError, match="no index_1"):
            table(rise, library)


def test_kit_liberty():
    library = read_liberty(Path(os.environ["PDK_ROOT"]) / KIT_TYP)
    rise = library.one("cell", "sg13g2_inv_1").one("pin", "Y").one("timing").one("cell_rise")
    assert lookup(table(rise, library), 0.0186, 0.001) == 0.0205647


# ---------------------------------------------------------------- writer
def test_written_library_reads_back(tmp_path):
    flop = Flop("IQ", "IQN", "CLK", "D", "!RESET_B")
    library = written(tmp_path, [nand2(), Cell("tc_flop", 40.0, [], [], flop)])
    assert library.args == ["written"]
    assert library.attribute("nom_voltage") == "3.3"
    cell = library.one("cell", "tc_nand2")
    assert float(cell.attribute("area")) == 10.0
    assert float(cell.attribute("cell_leakage_power")) == 2.0
    assert float(cell.one("pin", "A").attribute("capacitance")) == 0.003
    output = cell.one("pin", "Y")
    assert output.attribute("function") == "!(A&B)"
    timing = output.one("timing")
    assert timing.attribute("timing_sense") == "negative_unate"
    names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    for offset, name in enumerate(names):
        assert table(timing.one(name), library) == (list(SLEWS_NS), list(LOADS_PF), grid(offset))
    power = output.one("internal_power")
    assert table(power.one("fall_power"), library)[2] == grid(5)
    assert library.one("cell", "tc_flop").one("ff").attribute("clear") == "!RESET_B"


@pytest.mark.parametrize("rows, columns", [(6, 7), (7, 6), (8, 7), (7, 8)])
def test_table_not_7_by_7(tmp_path, rows, columns):
    with pytest.raises(LibertyError, match="not 7 x 7"):
        written(tmp_path, [nand2({"cell_rise": grid(0, rows, columns)})])


def test_nan_in_a_table(tmp_path):
    broken = grid(0)
    broken[3][4] = float("nan")
    with pytest.raises(LibertyError, match="not a number"):
        written(tmp_path, [nand2({"cell_rise": broken})])


def test_nan_area(tmp_path):
    with pytest.raises(LibertyError, match="not a number"):
        written(tmp_path, [nand2(area=float("nan"))])


# ---------------------------------------------------------------- output load limit
def slews(last_row):
    """Transition tables whose slowest input row is given, the rest half of it."""
    return [[value / 2 for value in last_row]] * (len(SLEWS_NS) - 1) + [last_row]


def driver(*rows):
    timings = [Timing("A", "combinational", "negative_unate", {"rise_transition": slews(row)})
               for row in rows]
    return Pin("Y", "output", function="!A", timings=timings)


BELOW   = [0.1, 0.2, 0.4, 0.8, 1.6, 2.4, 2.999]
CROSSES = [0.1, 0.2, 0.4, 0.8, 1.6, 2.0, 4.0]


def test_load_limit_is_the_last_index_when_no_slew_passes():
    assert max_capacitance(driver(BELOW)) == LOADS_PF[-1]


def test_load_limit_where_the_slew_passes_the_last_slew_index():
    # 3.0 ns lies halfway from 2.0 ns at 0.1 pF to 4.0 ns at 0.2 pF
    assert max_capacitance(driver(CROSSES)) == pytest.approx(0.15)


def test_load_limit_is_the_least_over_the_arcs_in_both_orders():
    assert max_capacitance(driver(BELOW, CROSSES)) == pytest.approx(0.15)
    assert max_capacitance(driver(CROSSES, BELOW)) == pytest.approx(0.15)


def test_load_limit_fails_when_the_least_load_is_too_slow():
    with pytest.raises(LibertyError, match="least load"):
        max_capacitance(driver([3.001] * len(LOADS_PF)))
