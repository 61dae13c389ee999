# ----------------------------------------------------------------------------
# test_block_timing.py  worst slack of each clock read from OpenSTA's lines
# ----------------------------------------------------------------------------

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "flow"))
from block_timing import TimingError, clocks_of, main, worst     # noqa: E402

CLOCKS = ["BEATF", "REFCLK"]


def lines(*ends):
    return "".join(f"slack {clock} {corner} {delay} {slack} {end}\n"
                   for clock, corner, delay, slack, end in ends)


def complete(**changed):
    """One path end for every clock, corner and check, some of them changed."""
    ends = []
    for clock in CLOCKS:
        for corner in ("typ", "slow"):
            for delay in ("max", "min"):
                ends.append((clock, corner, delay, changed.get(f"{clock}_{corner}_{delay}", 5.0), "u1/D"))
    return lines(*ends)


# ---------------------------------------------------------------- worst of the path groups
@pytest.mark.parametrize("first, second", [(14.3551, 17.45), (17.45, 14.3551)])
def test_least_slack_of_the_groups_in_either_order(first, second):
    text = complete() + lines(("REFCLK", "slow", "max", first, "OL"),
                              ("REFCLK", "slow", "max", second, "u2/RESET_B"))
    found = worst(text, CLOCKS)
    assert found[("REFCLK", "slow", "setup")] == (5.0, "u1/D")
    found = worst(complete(REFCLK_slow_max=20.0) + lines(("REFCLK", "slow", "max", first, "OL"),
                                                         ("REFCLK", "slow", "max", second, "u2")), CLOCKS)
    assert found[("REFCLK", "slow", "setup")] == (14.3551, "OL" if first < second else "u2")


def test_max_is_setup_and_min_is_hold():
    found = worst(complete(BEATF_typ_max=3.0, BEATF_typ_min=0.4), CLOCKS)
    assert found[("BEATF", "typ", "setup")][0] == 3.0
    assert found[("BEATF", "typ", "hold")][0] == 0.4


def test_negative_slack_is_kept():
    assert worst(complete(BEATF_slow_min=-0.0001), CLOCKS)[("BEATF", "slow", "hold")][0] == -0.0001


def test_missing_clock_corner_or_check_fails():
    text = "".join(line + "\n" for line in complete().splitlines() if not line.startswith("slack REFCLK typ min"))
    with pytest.raises(TimingError, match="REFCLK typ hold"):
        worst(text, CLOCKS)
    with pytest.raises(TimingError):
        worst("", CLOCKS)


@pytest.mark.parametrize("line", ["slack REFCLK typ max", "slack REFCLK typ max fast u1/D",
                                  "slack REFCLK nominal max 1.0 u1/D", "slack CLK typ max 1.0 u1/D",
                                  "slack REFCLK typ late 1.0 u1/D"])
def test_garbled_or_foreign_line_fails(line):
    with pytest.raises(TimingError):
        worst(complete() + line + "\n", CLOCKS)


def test_clocks_of_the_sdc(tmp_path):
    sdc = tmp_path / "block.sdc"
    sdc.write_text("create_clock -name REFCLK -period 20 [get_ports REFCLK]\n"
                   "create_clock -name BEATF  -period 20 [get_ports BEATF]\n")
    assert clocks_of(sdc) == CLOCKS
    sdc.write_text("set_false_path -from [get_ports RST_N]\n")
    with pytest.raises(TimingError, match="no clock"):
        clocks_of(sdc)
    with pytest.raises(TimingError, match="cannot read"):
        clocks_of(tmp_path / "missing.sdc")


def test_missing_results_fail(tmp_path, capsys):
    assert main(["--results", str(tmp_path), "--lib", str(tmp_path), "--out", str(tmp_path / "t.csv")]) == 1
    assert "cannot read" in capsys.readouterr().err
