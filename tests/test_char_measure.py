# ----------------------------------------------------------------------------
# test_char_measure.py  run results turned into Liberty figures
# ----------------------------------------------------------------------------

import pytest

from char.liberty import LibertyError, row_lines
from char.logic import read_functions
from char.measure import (LOADS_PF, SLEWS_NS, Job, State, cap_result, passive, passive_result,
                          ramp_s, table_result)
from char.spice import Corner, SpiceError

CORNER    = Corner("typ_3p30V_25C", "tt", 3.3, 25.0)
FUNCTIONS = read_functions()
NAND2     = FUNCTIONS["hv_nand2_1"]


def state(**levels):
    return State(tuple(sorted(levels.items())), 0)


def job(kind, context):
    return Job("hv_nand2_1", CORNER, kind, "test", (), (), context)


# ---------------------------------------------------------------- input edge
def test_full_ramp_of_a_slew():
    # 20 % to 80 % is 0.6 of the swing, so 0.2 ns takes 0.3333 ns rail to rail
    assert ramp_s(0.2) == pytest.approx(0.2e-9 / 0.6)


# ---------------------------------------------------------------- delay, slew and energy
def table_values(charge, leak):
    values = {}
    for j in range(len(LOADS_PF)):
        values.update({f"d_{j}": 1e-10, f"s_{j}": 2e-10, f"q_{j}": charge, f"l_{j}": leak})
    return values


@pytest.mark.parametrize("rises", [True, False])
def test_energy_less_leakage_and_the_rising_load(rises):
    # -3.3 V x -20 fC = 66 fJ supplied; 1 nA over 10 ns at 3.3 V is 33 aJ;
    # a rising output also charged 1 fF to 3.3 V, which is 10.89 fJ
    found = table_result(job("table", {"output_rises": rises, "span": 10e-9}), table_values(-20e-15, -1e-9))
    expected = 66e-3 - 33e-6 - (LOADS_PF[0] * 3.3 * 3.3 if rises else 0.0)
    assert found["energy"][0] == pytest.approx(expected)
    assert found["delay"][0] == pytest.approx(0.1)
    assert found["slew"][0] == pytest.approx(0.2)


def test_slew_of_zero_fails():
    values = table_values(-20e-15, 0.0)
    values["s_3"] = 0.0
    with pytest.raises(SpiceError, match="slew not positive"):
        table_result(job("table", {"output_rises": True, "span": 10e-9}), values)


# ---------------------------------------------------------------- pin capacitance
def cap_values(first, second):
    return {"a_0": -first * 3.3, "b_0": second * 3.3, "a_1": -second * 3.3, "b_1": first * 3.3}


def test_capacitance_is_the_largest_side_state_in_both_orders():
    copies = [("A", state(A=0, B=0), 0, True), ("A", state(A=0, B=1), 0, False)]
    small, large = 2e-15, 3e-15
    for first, second in ((small, large), (large, small)):
        found = cap_result(job("cap", {"copies": copies}), cap_values(first, second))
        assert found["A"] == pytest.approx((3e-3, 3e-3))


# ---------------------------------------------------------------- energy of an input alone
def test_nand2_input_is_passive_only_with_the_other_input_low():
    assert passive(NAND2, "A", state(A=0, B=0))
    assert not passive(NAND2, "A", state(A=0, B=1))


def test_passive_energy_only_from_quiet_copies():
    copies = [("A", state(A=0, B=0), 0, True), ("A", state(A=0, B=1), 0, False)]
    values = {"e_0": -1e-15, "f_0": 2e-15, "l_0": 0.0, "e_1": -9e-15, "f_1": 9e-15, "l_1": 0.0}
    found = passive_result(job("cap", {"copies": copies, "span": 25e-9}), values, NAND2)
    assert list(found) == [("A", "!B")]
    assert found[("A", "!B")] == pytest.approx((3.3e-3, -6.6e-3))


def test_passive_row_of_the_wrong_length_fails():
    assert len(row_lines("rise_power", [0.0] * len(SLEWS_NS), "")) == 4
    with pytest.raises(LibertyError, match="row"):
        row_lines("rise_power", [0.0] * (len(SLEWS_NS) - 1), "")
