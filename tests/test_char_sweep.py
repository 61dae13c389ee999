# ----------------------------------------------------------------------------
# test_char_sweep.py  one setup value of the Liberty against a direct sweep
# ----------------------------------------------------------------------------

import re

import pytest

from char.libread import read_liberty, table
from char.spice import corners
from conftest import ROOT, run_bench

BENCH    = ROOT / "benches" / "setup_sweep.sp"
NETLIST  = ROOT / "build" / "extracted" / "hv_dfrbp_1.spice"
LIBERTY  = ROOT / "build" / "lib" / "hv_cells_typ_3p30V_25C.lib"
SLEW_NS  = 0.5
SETTLED  = 6.0
PUSH_OUT = 0.05
# the sweep steps by 10 ps and the bisection closes to 20 ps, on the passing side
AGREE_NS = 0.025

ROW = re.compile(r"^arrival_ns = (\S+)\s*\nclk_to_q = (\S+)\s*\nq_end = (\S+)\s*\n"
                 r"clk_to_qn = (\S+)\s*\nqn_end = (\S+)\s*$", re.M)


class SweepError(Exception):
    pass


# ---------------------------------------------------------------- reading the sweep
def sweep_rows(text):
    """{arrival ns: (CLK-to-Q ns, Q at the end in V, CLK-to-Q_N ns, Q_N at the end in V)}
    of every step; a step left unread fails."""
    steps = len(re.findall(r"^arrival_ns = ", text, re.M))
    rows = {}
    for match in ROW.finditer(text):
        arrival, delay, end, delay_n, end_n = (float(value) for value in match.groups())
        rows[arrival] = (delay * 1e9, end, delay_n * 1e9, end_n)
    if not rows or len(rows) != steps:
        raise SweepError(f"{steps} steps printed and {len(rows)} read")
    return rows


def sweep_limit(rows, vdd):
    """The least arrival from which every later one captures, with Q high and
    Q_N low, each delay within 5 % of its settled value, as the search holds."""
    if SETTLED not in rows:
        raise SweepError("no settled step")
    settled, _, settled_n, _ = rows[SETTLED]
    limit = None
    for arrival in sorted(rows, reverse=True):
        delay, end, delay_n, end_n = rows[arrival]
        if (end < 0.9 * vdd or end_n > 0.1 * vdd or delay > settled * (1 + PUSH_OUT)
                or delay_n > settled_n * (1 + PUSH_OUT)):
            break
        limit = arrival
    if limit is None or limit == min(rows):
        raise SweepError("the sweep does not reach a failing arrival")
    return limit


def printed(*rows):
    """Sweep output of (arrival, CLK-to-Q, Q end) rows, with Q_N as settled,
    or of (arrival, CLK-to-Q, Q end, CLK-to-Q_N, Q_N end) rows."""
    text = ""
    for row in rows:
        arrival, delay, end, delay_n, end_n = row if len(row) == 5 else row + (5.0e-10, 0.0)
        text += (f"arrival_ns = {arrival}\nclk_to_q = {delay}\nq_end = {end}\n"
                 f"clk_to_qn = {delay_n}\nqn_end = {end_n}\n")
    return text


def test_limit_just_inside_and_just_past_five_percent():
    # 5 % of 0.5 ns is 25 ps: 0.5249 passes and 0.5251 does not
    rows = sweep_rows(printed((6, 5.0e-10, 3.3), (0.5, 5.249e-10, 3.3), (0.4, 5.251e-10, 3.3)))
    assert sweep_limit(rows, 3.3) == 0.5


def test_limit_stops_at_the_first_failure_from_the_settled_side():
    # a passing step below a failing one does not count, in either printed order
    steps = [(6, 5.0e-10, 3.3), (0.5, 5.1e-10, 3.3), (0.4, 5.4e-10, 3.3), (0.3, 5.1e-10, 3.3),
             (0.2, 5.9e-10, 3.3)]
    for order in (steps, steps[::-1]):
        assert sweep_limit(sweep_rows(printed(*order)), 3.3) == 0.5


def test_q_n_just_past_five_percent_fails_the_step():
    # Q stays settled while Q_N is 25 ps late at 0.5 and 25.1 ps late at 0.4
    rows = sweep_rows(printed((6, 5.0e-10, 3.3, 5.0e-10, 0.0), (0.5, 5.0e-10, 3.3, 5.25e-10, 0.0),
                              (0.4, 5.0e-10, 3.3, 5.251e-10, 0.0)))
    assert sweep_limit(rows, 3.3) == 0.5


def test_q_n_left_high_fails_the_step():
    rows = sweep_rows(printed((6, 5.0e-10, 3.3, 5.0e-10, 0.0), (0.5, 5.0e-10, 3.3, 5.0e-10, 0.34)))
    assert sweep_limit(rows, 3.3) == 6


def test_wrong_capture_fails_the_step():
    rows = sweep_rows(printed((6, 5.0e-10, 3.3), (0.5, 5.0e-10, 2.9), (0.4, 6e-10, 0.0)))
    assert sweep_limit(rows, 3.3) == 6


def test_sweep_without_a_failing_step_fails():
    with pytest.raises(SweepError, match="failing arrival"):
        sweep_limit(sweep_rows(printed((6, 5.0e-10, 3.3), (0.5, 5.0e-10, 3.3))), 3.3)


def test_garbled_sweep_fails():
    with pytest.raises(SweepError, match="2 steps printed and 1 read"):
        sweep_rows(printed((6, 5.0e-10, 3.3)) + "arrival_ns = 0.5\nclk_to_q = failed\n")
    with pytest.raises(SweepError):
        sweep_rows("")


def test_sweep_without_a_settled_step_fails():
    with pytest.raises(SweepError, match="settled"):
        sweep_limit(sweep_rows(printed((0.5, 5.0e-10, 3.3))), 3.3)


# ---------------------------------------------------------------- the sweep against the Liberty
def constraint_at(liberty, kind, name):
    pin = liberty.one("cell", "hv_dfrbp_1").one("pin", "D")
    timing = [group for group in pin.find("timing") if group.attributes.get("timing_type") == kind]
    assert len(timing) == 1
    data, clock, rows = table(timing[0].one(name), liberty)
    return rows[data.index(SLEW_NS)][clock.index(SLEW_NS)]


def test_setup_of_d_rising_against_a_direct_sweep(tmp_path):
    corner = corners()[0]
    assert corner.process == "tt"
    output = run_bench(corner, NETLIST, BENCH, tmp_path)
    limit = sweep_limit(sweep_rows(output), corner.vdd)

    liberty = read_liberty(LIBERTY)
    rising = constraint_at(liberty, "setup_rising", "rise_constraint")
    falling = constraint_at(liberty, "setup_rising", "fall_constraint")
    assert abs(rising - limit) <= AGREE_NS, (rising, limit)
    # the other edge's value lies outside the agreement, so a swap would show
    assert abs(falling - limit) > AGREE_NS, (falling, limit)
