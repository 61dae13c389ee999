# ----------------------------------------------------------------------------
# test_char_spice.py  ngspice measures and piecewise-linear sources
# ----------------------------------------------------------------------------

import pytest

from char.spice import Corner, SpiceError, header, parse, pwl, run

EXPECTED = ("d_0", "s_0", "q_0", "l_0")
MEASURES = """
  Measurements for Transient Analysis

d_0                 =  1.234560e-10 targ=  6.234560e-10 trig=  5.000000e-10
s_0                 =  4.500000e-11 targ=  6.500000e-10 trig=  6.050000e-10
Q_0                 =  -2.10000e-13 from=  5.000000e-10 to=  2.550000e-08
l_0                 =  -1.00000e-12
x_9                 =  7.000000e+00
"""
FAILED_LINE = (" .meas tran d_0 trig v(a_in) val=1.65 td=5.000000e-10 rise=1 "
               "targ v(y_0) val=1.65 td=5.000000e-10 fall=1 failed!")


def ramp_deck(measure):
    return ["ramp into a resistor",
            "v1 a 0 " + pwl([(0.0, 0, None), (1e-9, 1, 1e-9)], 3.3, 1e-10),
            "r1 a 0 1k",
            ".tran 10p 3n",
            measure,
            ".end"]


# ---------------------------------------------------------------- measures
def test_all_measures():
    assert parse(MEASURES, EXPECTED) == {"d_0": 1.23456e-10, "s_0": 4.5e-11,
                                         "q_0": -2.1e-13, "l_0": -1e-12}


def test_missing_measure():
    with pytest.raises(SpiceError, match="no value for l_0"):
        parse(MEASURES.replace("l_0 ", "m_0 "), EXPECTED)


@pytest.mark.parametrize("line", ["Error: measure  d_0  trig(TARG) : out of interval",
                                  FAILED_LINE,
                                  "doAnalyses: TRAN:  Timestep too small; time = 5.1e-10"])
def test_error_lines(line):
    with pytest.raises(SpiceError):
        parse(MEASURES + line + "\n", EXPECTED)


def test_non_zero_return_code():
    with pytest.raises(SpiceError, match="exit 1"):
        parse(MEASURES, EXPECTED, returncode=1)


def test_run_gives_a_measure(tmp_path):
    # halfway up a 1 ns ramp to 3.3 V
    values = run(ramp_deck(".meas tran x find v(a) at=1.5n"), tmp_path, ["x"])
    assert values["x"] == pytest.approx(1.65, abs=1e-6)


def test_run_with_a_failed_measure(tmp_path):
    with pytest.raises(SpiceError, match="failed"):
        run(ramp_deck(".meas tran x trig v(a) val=1 rise=1 targ v(a) val=5 rise=1"), tmp_path, ["x"])


# ---------------------------------------------------------------- waveforms
def test_pwl_points():
    events = [(0.0, 0, None), (1e-9, 1, None), (2e-9, 1, None), (3e-9, 0, 2e-10)]
    assert pwl(events, 3.3, 1e-10) == ("pwl(0.000000e+00 0 1.000000e-09 0 1.100000e-09 3.3 "
                                       "3.000000e-09 3.3 3.200000e-09 0)")


def test_pwl_of_a_steady_level():
    assert pwl([(0.0, 1, None), (5e-9, 1, None)], 3.3, 1e-10) == "pwl(0.000000e+00 3.3)"


def test_pwl_refuses_events_out_of_order():
    with pytest.raises(SpiceError, match="out of order"):
        pwl([(0.0, 0, None), (2e-9, 1, None), (1e-9, 0, None)], 3.3, 1e-10)


def test_pwl_just_past_the_end_of_a_ramp():
    # the ramp from 2 ns ends at 2.1 ns
    pwl([(0.0, 0, None), (2e-9, 1, None), (2.1e-9 + 1e-15, 0, None)], 3.3, 1e-10)
    with pytest.raises(SpiceError, match="out of order"):
        pwl([(0.0, 0, None), (2e-9, 1, None), (2.1e-9 - 1e-15, 0, None)], 3.3, 1e-10)


def test_header_takes_the_kit_library_of_the_process():
    lines = header("t", Corner("typ", "tt", 3.3, 25.0), [])
    assert lines[1].startswith(".lib ") and lines[1].endswith("cornerMOShv.lib mos_tt")


def test_header_includes_a_model_header_in_place_of_the_kit_library(tmp_path):
    models = tmp_path / "header.spice"
    models.write_text("* models\n")
    lines = header("t", Corner("typ", "tt", 3.3, 25.0, str(models)), [])
    assert lines[1] == f".include {models.resolve()}"
    assert not any(line.startswith(".lib ") for line in lines)
