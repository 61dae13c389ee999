# ----------------------------------------------------------------------------
# test_char_loaded.py  the flip-flop with its outputs loaded (char/loaded.py)
# ----------------------------------------------------------------------------

import pytest

from char.constraint import ConstraintError, Outcome, Point, search_range
from char.loaded import (CELL, LoadedError, claims, clock_delay, corner_from, delay_error, drive,
                         grid_value, least_pulse, main, pulse, pulse_points, settle, worst)
from char.logic import function_of, read_functions
from char.measure import LOADS_PF
from char.spice import corners
from conftest import CASES, ROOT

LIBERTY  = ROOT / "build" / "lib" / "hv_cells_typ_3p30V_25C.lib"
NETLIST  = ROOT / "build" / "extracted" / f"{CELL}.spice"
FUNCTION = function_of(CELL, read_functions())
FLOP     = FUNCTION.flop
OUTPUTS  = sorted(FUNCTION.outputs)


# ---------------------------------------------------------------- figures
def test_delay_just_inside_and_just_past_five_percent():
    assert delay_error(0.630, 0.600) == pytest.approx(1.0)
    assert delay_error(0.6301, 0.600) > 1.0
    assert delay_error(0.5699, 0.600) > 1.0


def test_delay_floor_of_two_picoseconds():
    # 5 % of 0.02 ns is 1 ps, so 2 ps is the allowance
    assert delay_error(0.0220, 0.020) == pytest.approx(1.0)
    assert delay_error(0.0221, 0.020) > 1.0


def test_bench_searches_each_level_of_the_two_pulses():
    found = pulse_points()
    assert sorted((p.kind, p.level, p.clock_level) for p in found) == \
        [("clock_high", 0, 0), ("clock_high", 1, 0)] + \
        [("reset_low", level, clock) for level in (0, 1) for clock in (0, 1)]


@pytest.mark.parametrize("values", [(0.4, 1.7), (1.7, 0.4)])
def test_worst_takes_the_larger_in_either_order(values):
    assert worst(list(values)) == 1.7


def test_no_figure_fails():
    with pytest.raises(LoadedError):
        worst([])


# ---------------------------------------------------------------- pulse search
def fake(least, delay=1.0):
    """A flop that passes with every pulse of at least least ns; the widths tried."""
    tried = []

    def attempt(width):
        tried.append(width)
        return Outcome(width >= least, True, {"Q": delay, "Q_N": delay})
    return attempt, tried


def test_claimed_width_that_passes_gives_a_ratio_of_at_most_one():
    attempt, tried = fake(0.30)
    found = drive(least_pulse("clock_high", 0.083, 6.0, 0.40), attempt)
    assert 0.30 <= found <= 0.32 and found <= 0.40
    assert tried[:2] == [6.0, 0.40]


def test_claimed_width_just_short_of_the_least_fails_it():
    attempt, _ = fake(0.40)
    assert drive(least_pulse("clock_high", 0.083, 6.0, 0.40), attempt) == 0.40
    attempt, _ = fake(0.401)
    found = drive(least_pulse("clock_high", 0.083, 6.0, 0.40), attempt)
    assert 0.40 < found <= 0.421


def test_flop_that_fails_at_the_widest_pulse_fails():
    attempt, _ = fake(7.0)
    with pytest.raises(LoadedError, match="widest"):
        drive(least_pulse("clock_high", 0.083, 6.0, 0.40), attempt)


def test_flop_that_passes_at_the_narrowest_pulse_fails():
    attempt, _ = fake(0.0)
    with pytest.raises(LoadedError, match="narrowest"):
        drive(least_pulse("clock_high", 0.083, 6.0, 0.40), attempt)


@pytest.mark.parametrize("claimed", [0.083, 6.0, 7.0])
def test_claimed_width_outside_the_range_fails(claimed):
    attempt, _ = fake(0.3)
    with pytest.raises(LoadedError, match="outside"):
        drive(least_pulse("clock_high", 0.083, 6.0, claimed), attempt)


def test_pulse_whose_delay_is_pushed_out_fails():
    def attempt(width):
        return Outcome(True, True, {"Q": 1.0 if width >= 0.5 else 1.2, "Q_N": 1.0})
    assert drive(least_pulse("clock_high", 0.083, 6.0, 0.40), attempt) > 0.40


def test_bracket_that_does_not_close_fails():
    attempt, _ = fake(0.30)
    with pytest.raises(ConstraintError, match="still wider"):
        drive(least_pulse("clock_high", 0.083, 6.0, 0.40, halvings=2), attempt)


# ---------------------------------------------------------------- Liberty
def test_claims_of_the_built_liberty():
    found = claims(LIBERTY, FLOP, OUTPUTS)
    assert set(found.max_cap) == {"Q", "Q_N"}
    assert all(0 < value <= 0.2 for value in found.max_cap.values())
    assert set(found.delays) == {(o, r) for o in OUTPUTS for r in (True, False)}
    assert 0 < found.clock_high < 6 and 0 < found.reset_low < 6


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LoadedError):
        claims(tmp_path / "none.lib", FLOP, OUTPUTS)


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(LIBERTY.read_text()[:5000])
    with pytest.raises(LoadedError):
        claims(path, FLOP, OUTPUTS)


@pytest.mark.parametrize("cut", ["max_capacitance : ", "timing_type : min_pulse_width;"])
def test_liberty_without_a_claim_fails(tmp_path, cut):
    text = LIBERTY.read_text()
    start = text.index(f"cell ({CELL})")
    assert cut in text[start:]
    path = tmp_path / "cut.lib"
    path.write_text(text[:start] + text[start:].replace(cut, "x_" + cut, 1))
    with pytest.raises(LoadedError):
        claims(path, FLOP, OUTPUTS)


def test_point_off_the_grid_fails():
    found = ([0.02, 0.5], [0.001, 0.02], [[1.0, 2.0], [3.0, 4.0]])
    assert grid_value(found, 0.5, 0.02, "t") == 4.0
    assert grid_value(found, 0.02, 0.02, "t") == 2.0
    with pytest.raises(LoadedError, match="index_2"):
        grid_value(found, 0.5, 0.025, "t")
    with pytest.raises(LoadedError, match="index_1"):
        grid_value(found, 0.2, 0.02, "t")


# ---------------------------------------------------------------- corner and command line
ENVIRON = {"SIGNOFF_CORNER": "typ_3p30V_25C", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3",
           "SIGNOFF_TEMP": "25"}


def test_corner_from_signoff(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    corner = corner_from({**ENVIRON, "SIGNOFF_HEADER": str(header)})
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("typ_3p30V_25C", "tt", 3.3, 25)
    assert corner.models == str(header)


@pytest.mark.parametrize("change", [{"SIGNOFF_VDD": None}, {"SIGNOFF_VDD": "3,3"},
                                    {"SIGNOFF_HEADER": "/no/header.spice"}])
def test_corner_missing_or_garbled_fails(tmp_path, change):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    environ = {**ENVIRON, "SIGNOFF_HEADER": str(header), **change}
    environ = {key: value for key, value in environ.items() if value is not None}
    with pytest.raises(LoadedError):
        corner_from(environ)


def test_command_without_a_netlist_fails(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    for key, value in {**ENVIRON, "SIGNOFF_HEADER": str(header)}.items():
        monkeypatch.setenv(key, value)
    assert main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


# ---------------------------------------------------------------- against the tables
def setting(netlist, out):
    return settle(corners()[0], netlist, out, FUNCTION)


def test_delays_with_the_table_loads_meet_the_tables(tmp_path):
    """A second simulation of each CLK table point: the bench's trial deck with
    the other output at 1 fF, against the table run that wrote the Liberty."""
    found = claims(LIBERTY, FLOP, OUTPUTS)
    unloaded = type(found)({output: 0.001 for output in OUTPUTS}, found.delays,
                           found.clock_high, found.reset_low)
    where = setting(NETLIST, tmp_path)
    for kind in ("setup_rise", "setup_fall"):
        for output in OUTPUTS:
            name, rises, delay = clock_delay(where, kind, output, unloaded)
            assert delay_error(delay, found.delays[(name, rises)]) <= 1.0, (kind, output, delay)


def test_clock_pulse_at_the_liberty_load_meets_its_scalar(tmp_path):
    """A second simulation of the CLK-high pulse width: with 0.05 pF on each
    output and D high, the load and level whose search sets the typical
    Liberty's scalar in the build of 2026-12-21, the bench's search lands
    within the 20 ps resolution below the Liberty."""
    found = claims(LIBERTY, FLOP, OUTPUTS)
    point = Point("clock_high", 0.05, 0.05, 1)
    kind, _, width, ratio = pulse(setting(NETLIST, tmp_path), point, found.clock_high,
                                  {output: LOADS_PF[4] for output in OUTPUTS})
    assert kind == "clock_high"
    assert found.clock_high - 0.021 <= width <= found.clock_high
    assert ratio <= 1.0


def test_latch_that_drives_its_outputs_fails_the_loaded_pulse(tmp_path):
    """The schematic of a flop whose latch drives Q and Q_N itself needs a far
    longer CLK-high pulse with both outputs at the max_capacitance of the
    built Liberty than that Liberty allows."""
    netlist = CASES / "char" / "dfrbp_latch_outputs.spice"
    found = claims(LIBERTY, FLOP, OUTPUTS)
    point = Point("clock_high", 0.05, 0.05, 1)
    low, high = search_range(point)
    _, _, width, ratio = pulse(setting(netlist, tmp_path), point, found.clock_high, found.max_cap)
    assert ratio > 2.0 and low < width <= high
