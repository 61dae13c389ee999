# ----------------------------------------------------------------------------
# test_char_constraint.py  constraint bisection, verdicts and their views
# ----------------------------------------------------------------------------

import pytest

from char.constraint import (CONSTRAINT_SLEWS_NS, KINDS, PULSE_KINDS, RANGE_NS, RESOLUTION_NS,
                             ConstraintError, Outcome, Point, constraint_groups, grid, largest,
                             outcome, passes, plan, points, search, search_range, trial_job)
from char.liberty import LibertyError, constraint_lines
from char.logic import function_of, read_functions
from char.measure import Job
from char.spice import Corner, SpiceError, parse
from char.verilog import VerilogError, check_lines
from conftest import CASES

CORNER = Corner("typ_3p30V_25C", "tt", 3.3, 25.0)
FUNCTION = function_of("hv_dfrbp_1", read_functions())
FLOP   = FUNCTION.flop
SETTLED = {"Q": 0.50, "Q_N": 0.60}


def moved(delays=None, right=True, still=False):
    return Outcome(right, still, dict(SETTLED if delays is None else delays))


# ---------------------------------------------------------------- a stand-in cell
def stand_in(threshold, push_out=0.0):
    """A cell that captures at any offset of the threshold or more.

    Its CLK-to-Q grows by push_out ns for each ns that the offset lies
    short of one ns past the threshold, as a latch near balance does.
    """
    def trial(offset):
        if offset < threshold:
            return Outcome(False, False, {"Q": None, "Q_N": None})
        late = max(0.0, threshold + 1.0 - offset) * push_out
        return Outcome(True, False, {name: delay + late for name, delay in SETTLED.items()})
    return trial


def run(steps, trial):
    """Drive a search to its end; give (value, offsets tried)."""
    tried = [next(steps)]
    try:
        while True:
            tried.append(steps.send(trial(tried[-1])))
    except StopIteration as done:
        return done.value, tried


# ---------------------------------------------------------------- bisection
def test_bisection_closes_on_the_passing_side():
    value, tried = run(search("setup_rise", *RANGE_NS), stand_in(0.3337))
    assert 0.3337 <= value <= 0.3337 + RESOLUTION_NS
    # the range end, the other end and nine halvings of 10 ns to 20 ps
    assert len(tried) == 11
    assert tried[:2] == [RANGE_NS[1], RANGE_NS[0]]


def test_push_out_moves_the_limit_past_capture():
    # capture from 0.2 ns; 5 % of 0.5 ns is 25 ps, reached 0.5 ns short of
    # 1.2 ns with a push-out of 0.05 ns/ns, so the limit is 0.7 ns
    value, _ = run(search("setup_rise", *RANGE_NS), stand_in(0.2, push_out=0.05))
    assert 0.7 <= value <= 0.7 + RESOLUTION_NS


def test_bracket_that_does_not_close_fails():
    with pytest.raises(ConstraintError, match="still wider"):
        run(search("setup_rise", *RANGE_NS, halvings=8), stand_in(0.3337))


def test_limit_just_past_the_top_of_the_range_fails():
    with pytest.raises(ConstraintError, match="fails at the end of the range"):
        run(search("setup_rise", *RANGE_NS), stand_in(RANGE_NS[1] + 0.001))


def test_limit_just_past_the_bottom_of_the_range_fails():
    with pytest.raises(ConstraintError, match="passes at the other end"):
        run(search("hold_rise", *RANGE_NS), stand_in(RANGE_NS[0] - 0.001))


def test_limit_just_inside_the_range_is_found():
    value, _ = run(search("hold_rise", *RANGE_NS), stand_in(RANGE_NS[0] + 0.001))
    assert RANGE_NS[0] + 0.001 <= value <= RANGE_NS[0] + 0.001 + RESOLUTION_NS


@pytest.mark.parametrize("seed", [0.20, 0.52, 1.5, -0.6])
def test_seeded_search_widens_to_the_limit(seed):
    value, tried = run(search("setup_rise", *RANGE_NS, seed=seed), stand_in(0.52))
    assert 0.52 <= value <= 0.52 + RESOLUTION_NS
    assert len(set(tried)) == len(tried)


def test_seed_on_the_limit_takes_fewer_trials_than_the_range():
    _, seeded = run(search("setup_rise", *RANGE_NS, seed=0.5), stand_in(0.52))
    _, whole = run(search("setup_rise", *RANGE_NS), stand_in(0.52))
    assert len(seeded) < len(whole)


def test_seed_with_too_few_widenings_fails():
    with pytest.raises(ConstraintError, match="no bracket around the seed"):
        run(search("setup_rise", *RANGE_NS, seed=-3.0, widenings=2), stand_in(5.0))


def test_seed_outside_the_range_fails():
    with pytest.raises(ConstraintError, match="outside"):
        run(search("setup_rise", *RANGE_NS, seed=RANGE_NS[1] + 0.1), stand_in(0.5))


# ---------------------------------------------------------------- verdict of one trial
def test_push_out_just_inside_and_just_past_five_percent():
    # 5 % of 0.5 ns is 25 ps and of 0.6 ns is 30 ps
    assert passes("setup_rise", moved({"Q": 0.5249, "Q_N": 0.6299}), moved())
    assert not passes("setup_rise", moved({"Q": 0.5251, "Q_N": 0.60}), moved())
    assert not passes("setup_rise", moved({"Q": 0.50, "Q_N": 0.6301}), moved())


def test_push_out_floor_of_two_picoseconds():
    # 5 % of 20 ps is 1 ps, so the 2 ps floor holds
    reference = moved({"Q": 0.020})
    assert passes("setup_rise", moved({"Q": 0.0219}), reference)
    assert not passes("setup_rise", moved({"Q": 0.0221}), reference)


def test_wrong_value_fails_whatever_the_delay():
    assert not passes("setup_rise", moved(right=False), moved())


def test_no_crossing_fails():
    assert not passes("hold_fall", moved({"Q": None, "Q_N": 0.6}), moved())


def test_removal_judges_the_standing_output_not_the_delay():
    standing = Outcome(True, True, {"Q": None, "Q_N": None})
    assert passes("removal", standing, standing)
    assert not passes("removal", Outcome(True, False, {"Q": None, "Q_N": None}), standing)


def test_settled_trial_without_a_delay_fails():
    with pytest.raises(ConstraintError, match="no delay"):
        passes("setup_rise", moved(), moved({"Q": None, "Q_N": 0.6}))


def trial(values, high=None):
    context = {"high": high or {"Q": True, "Q_N": False}}
    return Job("hv_dfrbp_1", CORNER, "constraint", "test", (), (), context)


def test_outcome_reads_the_final_levels_and_delays():
    values = {"d_q": 0.5e-9, "e_q": 3.25, "x_q": 0.1, "d_q_n": 0.6e-9, "e_q_n": 0.2, "x_q_n": 3.2}
    found = outcome(trial(values), values)
    assert found.right
    assert not found.still
    assert found.delays == {"Q": pytest.approx(0.5), "Q_N": pytest.approx(0.6)}


def test_outcome_just_past_the_rail_share():
    # 10 % of 3.3 V is 0.33 V
    values = {"e_q": 3.3 - 0.34, "x_q": 3.3, "e_q_n": 0.0, "x_q_n": 0.0}
    assert not outcome(trial(values), values).right
    values["e_q"] = 3.3 - 0.32
    assert outcome(trial(values), values).right


def test_outcome_without_a_final_level_fails():
    values = {"d_q": 0.5e-9, "x_q": 3.3, "e_q_n": 0.0, "x_q_n": 0.0}
    with pytest.raises(ConstraintError, match="no final level"):
        outcome(trial(values), values)


# ---------------------------------------------------------------- trial plans
@pytest.mark.parametrize("kind, data_after, stored", [("setup_rise", 1, 0), ("setup_fall", 0, 1),
                                                     ("hold_rise", 0, 1), ("hold_fall", 1, 0)])
def test_data_edges_of_setup_and_hold(kind, data_after, stored):
    found = plan(Point(kind, 0.5, 0.5), 0.3, FLOP)
    data = found.events["D"]
    assert found.after == data_after
    assert found.state.stored == stored
    # the data edge ends on the other level, 0.3 ns before or after CLK by its 50 % point
    assert data[-1][1] == 1 - data[0][1]
    middle = data[-1][0] + data[-1][2] / 2
    sign = -1 if kind.startswith("setup") else 1
    assert middle == pytest.approx(found.clock + sign * 0.3e-9)


def test_recovery_releases_before_and_removal_after_the_clock():
    early = plan(Point("recovery", 0.5, 0.5), 0.2, FLOP)
    late = plan(Point("removal", 0.5, 0.5), 0.2, FLOP)
    for found, sign in ((early, -1), (late, 1)):
        edge = found.events["RESET_B"][-1]
        assert edge[0] + edge[2] / 2 == pytest.approx(found.clock + sign * 0.2e-9)
    assert (early.after, late.after) == (1, 0)


@pytest.mark.parametrize("clock", [0, 1])
def test_clear_pulse_under_either_clock_level(clock):
    found = plan(Point("reset_low", 0.05, 0.05, 1, clock), 0.3, FLOP)
    assert dict(found.state.levels)["CLK"] == clock
    assert found.events["CLK"] == [(0.0, clock, None)]
    fall, rise = found.events["RESET_B"][1:]
    assert (rise[0] + rise[2] / 2) - (fall[0] + fall[2] / 2) == pytest.approx(0.3e-9)
    assert found.after == 0


def test_offset_outside_the_range_is_refused():
    with pytest.raises(ConstraintError, match="outside"):
        plan(Point("setup_rise", 0.5, 0.5), RANGE_NS[1] + 0.01, FLOP)


def test_pulses_start_at_their_own_edge_length():
    low, high = search_range(Point("clock_high", 0.05, 0.05))
    assert low == pytest.approx(0.05 / 0.6)
    assert high == 6.0


def test_every_point_is_searched_once():
    found = points()
    # each pulse is searched at each of the seven loads on both outputs
    assert len(found) == len(set(found)) == 6 * 9 + 7 * (2 * 2 + 4)
    assert {point.load for point in found if point.kind in PULSE_KINDS} == set(range(7))
    assert {point.load for point in found if point.kind not in PULSE_KINDS} == {0}


@pytest.mark.parametrize("index, load", [(0, "1e-15"), (4, "5e-14"), (6, "2e-13")])
def test_pulse_trial_holds_its_load_on_each_output(index, load):
    point = Point("clock_high", 0.05, 0.05, 1, 0, index)
    state = plan(point, 0.5, FLOP).state
    job = trial_job("hv_dfrbp_1", CORNER, CASES / "char" / "dfrbp_latch_outputs.spice",
                    FUNCTION, point, 0.5, {state: {"Q": 0.0}})
    assert sorted(line for line in job.deck if line.startswith("c")) == \
        [f"cq q 0 {load}", f"cq_n q_n 0 {load}"]
    assert job.label == f"clock_high_d1_c0_l{index}_+0.5000"


# ---------------------------------------------------------------- Liberty and Verilog
def every_value(value=0.1):
    return {point: value for point in points()}


@pytest.mark.parametrize("first, second", [(0.30, 0.45), (0.45, 0.30)])
def test_pulse_width_takes_the_larger_load_in_either_order(first, second):
    found = every_value()
    found[Point("clock_high", 0.05, 0.05, 1)] = first
    found[Point("clock_high", 0.05, 0.05, 1, 0, 4)] = second
    groups = {(pin, related, kind): tables for pin, related, kind, tables in constraint_groups(found, FLOP)}
    assert groups[("CLK", "CLK", "min_pulse_width")]["rise_constraint"] == 0.45


@pytest.mark.parametrize("first, second", [(0.30, 0.45), (0.45, 0.30)])
def test_pulse_width_takes_the_larger_level_in_either_order(first, second):
    assert largest([first, second]) == 0.45
    found = every_value()
    found[Point("clock_high", 0.05, 0.05, 0)] = first
    found[Point("clock_high", 0.05, 0.05, 1)] = second
    groups = {(pin, related, kind): tables for pin, related, kind, tables in constraint_groups(found, FLOP)}
    assert groups[("CLK", "CLK", "min_pulse_width")]["rise_constraint"] == 0.45


def test_no_pulse_width_fails():
    with pytest.raises(ConstraintError):
        largest([])


def test_grid_rows_follow_the_data_slew():
    found = every_value()
    found[Point("setup_rise", CONSTRAINT_SLEWS_NS[0], CONSTRAINT_SLEWS_NS[2])] = 0.7
    rows = grid(found, "setup_rise")
    assert rows[2][0] == 0.7
    assert rows[0][2] == 0.1


def test_grid_with_a_missing_point_fails():
    found = every_value()
    del found[Point("hold_fall", 0.5, 3.0)]
    with pytest.raises(ConstraintError, match="no value"):
        grid(found, "hold_fall")


def test_groups_of_each_pin():
    groups = [(pin, related, kind) for pin, related, kind, _ in constraint_groups(every_value(), FLOP)]
    assert sorted(groups) == sorted([("D", "CLK", "setup_rising"), ("D", "CLK", "hold_rising"),
                                     ("RESET_B", "CLK", "recovery_rising"),
                                     ("RESET_B", "CLK", "removal_rising"),
                                     ("CLK", "CLK", "min_pulse_width"),
                                     ("RESET_B", "RESET_B", "min_pulse_width")])
    assert {KINDS[kind].table for kind in PULSE_KINDS} == {"rise_constraint", "fall_constraint"}


def test_constraint_table_and_scalar_lines():
    lines = constraint_lines("rise_constraint", [[0.1, 0.2, 0.3]] * 3, "")
    assert lines[0] == "rise_constraint (constraint_3x3) {"
    assert lines[1].strip() == 'index_1 ("0.02, 0.5, 3");'
    assert constraint_lines("fall_constraint", 0.25, "") == [
        "fall_constraint (scalar) {", '  values ("0.25");', "}"]


def test_constraint_table_of_the_wrong_shape_fails():
    with pytest.raises(LibertyError, match="not 3 x 3"):
        constraint_lines("rise_constraint", [[0.1, 0.2]] * 3, "")


def test_setup_without_hold_is_not_written():
    with pytest.raises(VerilogError, match="come together"):
        check_lines("D", "CLK", {"setup_rising": object()}, None, "hv_dfrbp_1 D from CLK")


# ---------------------------------------------------------------- measures that may fail
FAILED = ("Error: measure  d_q  trig(TARG) : out of interval\n"
          " .meas tran d_q trig v(clk) val=1.65 rise=1 targ v(q) val=1.65 rise=  last   failed!\n")


def test_optional_measure_may_fail():
    values = parse(FAILED + "e_q = 3.3\n", ("d_q", "e_q"), optional=("d_q",))
    assert values == {"e_q": 3.3}


def test_failed_measure_that_is_not_optional_fails():
    with pytest.raises(SpiceError, match="d_q"):
        parse(FAILED + "e_q = 3.3\n", ("d_q", "e_q"), optional=("e_q",))


def test_other_errors_fail_beside_an_optional_measure():
    with pytest.raises(SpiceError, match="(?i)timestep too small"):
        parse(FAILED + "doAnalyses: TRAN:  Timestep too small\ne_q = 3.3\n", ("d_q", "e_q"),
              optional=("d_q",))
