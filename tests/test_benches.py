# ----------------------------------------------------------------------------
# test_benches.py  Schmitt, tie and nologic benches on cells and stand-ins
# ----------------------------------------------------------------------------

import csv
import re
import subprocess

import pytest

from char.spice import corners
from conftest import CASES, ROOT, run_bench

LIBRARY  = ROOT / "signoff" / "hvcells.toml"
STAND_IN = CASES / "bench" / "stand_in.toml"
SCHMITT  = CASES / "bench" / "schmitt_stand_in.toml"
RAMP     = ROOT / "benches" / "schmitt_ramp.sp"
TYPICAL  = "typ_3p30V_25C"
SLOW     = "slow_3p00V_125C"
VDD      = {TYPICAL: 3.3, SLOW: 3.0}

# on-resistance of each device alone at Vgs = VDD (pFET: -VDD) and a 10 mV
# Vds, from an ngspice .dc sweep of the kit model at the corner
PMOS_ON = {TYPICAL: 7.24e3, SLOW: 12.2e3}    # sg13_hv_pmos w=0.64u l=0.45u
NMOS_ON = {TYPICAL: 2.99e3, SLOW: 4.66e3}    # sg13_hv_nmos w=0.50u l=0.45u
LOAD    = 1e-6


def simulate(config, bench, out, **variants):
    """Run one bench on the schematics; give the result and {(row, corner): [values]}."""
    defines = [word for name, variant in variants.items() for word in ("-D", f"{name}={variant}")]
    done = subprocess.run(["signoff", "sim", str(config), bench, "--schematic", "--out", str(out), *defines],
                          cwd=ROOT, capture_output=True, text=True)
    values = {}
    table = out / "spec" / "values.csv"
    if table.exists():
        with open(table, newline="") as stream:
            for row in csv.DictReader(stream):
                values.setdefault((row["row"], row["where"]), []).append(float(row["value"]))
    return done, values


# ---------------------------------------------------------------- tie cells
def test_tie_levels_by_hand(tmp_path):
    # 1 uA through the on-resistance: hv_tiehi drops 7.2 mV (tt) and 12.2 mV
    # (ss), so hi_frac is 0.9978 and 0.9959; hv_tielo rises 3.0 mV and
    # 4.7 mV, so lo_frac is 0.00091 and 0.00155
    done, values = simulate(LIBRARY, "tie", tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    for corner, vdd in VDD.items():
        high_drop = (1 - values[("tie_high_level", corner)][0]) * vdd
        low_rise  = values[("tie_low_level", corner)][0] * vdd
        assert high_drop == pytest.approx(LOAD * PMOS_ON[corner], rel=0.1)
        assert low_rise == pytest.approx(LOAD * NMOS_ON[corner], rel=0.1)


def test_tie_levels_just_inside(tmp_path):
    # 29.7 kOhm at 3.0 V: 29.7 mV is 0.0099 of VDD
    done, values = simulate(STAND_IN, "tie", tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert values[("tie_high_level", SLOW)] == [pytest.approx(0.9901)]
    assert values[("tie_low_level", SLOW)] == [pytest.approx(0.0099)]


def test_tie_levels_just_past(tmp_path):
    # 30.3 kOhm at 3.0 V: 0.0101 of VDD; at 3.3 V it is still inside
    done, values = simulate(STAND_IN, "tie", tmp_path, tiehi="out", tielo="out")
    assert done.returncode == 1
    assert "row tie_high_level, missed on the schematic: 0.9899 VDD" in done.stdout
    assert "row tie_low_level, missed on the schematic: 0.0101 VDD" in done.stdout
    assert values[("tie_high_level", TYPICAL)] == [pytest.approx(1 - 0.0303 / 3.3)]


def test_garbled_tie_cell_fails(tmp_path):
    done, values = simulate(STAND_IN, "tie", tmp_path, tiehi="garbled")
    assert done.returncode == 1
    assert "row tie_high_level, not measured" in done.stdout
    assert "row tie_low_level, not measured" in done.stdout
    assert values == {}


# ---------------------------------------------------------------- cells with no logic
def test_every_cell_is_read(tmp_path):
    # each stand-in draws its own current, so each printed value names its cell
    done, values = simulate(STAND_IN, "nologic", tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    for corner in VDD:
        assert sorted(values[("nologic_leakage", corner)]) == pytest.approx([0.20, 0.40, 0.60, 0.99])


@pytest.mark.parametrize("cell", ["tap", "fill_4"])
def test_leakage_just_past_in_first_or_last_cell(tmp_path, cell):
    done, values = simulate(STAND_IN, "nologic", tmp_path, **{cell: "high"})
    assert done.returncode == 1
    assert "row nologic_leakage, missed on the schematic: 1.01 nA" in done.stdout
    for corner in VDD:
        assert max(values[("nologic_leakage", corner)]) == pytest.approx(1.01)


def test_cell_with_no_devices_reads_zero(tmp_path):
    done, values = simulate(STAND_IN, "nologic", tmp_path, tap="none")
    assert done.returncode == 0, done.stdout + done.stderr
    for corner in VDD:
        assert sorted(values[("nologic_leakage", corner)]) == pytest.approx([0.0, 0.40, 0.60, 0.99])


def test_cell_without_its_supply_port_fails(tmp_path):
    done, values = simulate(STAND_IN, "nologic", tmp_path, fill_2="noport")
    assert done.returncode == 1
    assert "row nologic_leakage, not measured" in done.stdout
    assert "Too many parameters for subcircuit" in done.stdout
    assert values == {}


# ---------------------------------------------------------------- Schmitt trigger
# The stand-ins are switches with fixed thresholds, a fraction of VDD each,
# so each row can be put just inside or just past its limit at 3.0 V.
def test_schmitt_just_inside(tmp_path):
    done, values = simulate(SCHMITT, "schmitt", tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert values[("schmitt_hysteresis", SLOW)][0] == pytest.approx(0.302, abs=0.001)
    assert values[("schmitt_hysteresis", TYPICAL)][0] == pytest.approx(0.302 * 1.1, abs=0.001)


@pytest.mark.parametrize("variant, row, shown", [
    ("narrow", "schmitt_hysteresis",     "0.2985 V"),
    ("high",   "schmitt_rise_threshold", "0.70125 VDD"),
    ("low",    "schmitt_fall_threshold", "0.29875 VDD"),
])
def test_schmitt_just_past(tmp_path, variant, row, shown):
    done, values = simulate(SCHMITT, "schmitt", tmp_path, schmitt=variant)
    assert done.returncode == 1
    assert f"row {row}, missed on the schematic: {shown}" in done.stdout
    missed = [line for line in done.stdout.splitlines() if ", missed on the" in line]
    assert len(missed) == 1, done.stdout


def test_schmitt_that_never_switches_fails(tmp_path):
    done, values = simulate(SCHMITT, "schmitt", tmp_path, schmitt="stuck")
    assert done.returncode == 1
    for row in ("schmitt_hysteresis", "schmitt_rise_threshold", "schmitt_fall_threshold"):
        assert f"row {row}, not measured" in done.stdout
    assert values == {}


# ---------------------------------------------------------------- sweep against a ramp
RAMP_LINE = re.compile(r"^(ramp_rise_frac|ramp_fall_frac|ramp_hysteresis_v) = (\S+)\s*$", re.M)


def ramp_figures(corner, netlist, folder):
    """Thresholds of one transient run of benches/schmitt_ramp.sp."""
    output = run_bench(corner, netlist, RAMP, folder)
    found = {name: float(value) for name, value in RAMP_LINE.findall(output)}
    assert len(found) == 3, output[-2000:]
    return found


def test_schmitt_sweep_against_a_transient_ramp(tmp_path):
    # Both runs read the schematic. The rising and falling thresholds lie
    # about 0.28 of VDD apart, so a swap of the two shows, and a hysteresis
    # off by a factor of two is far outside the agreement.
    done, values = simulate(LIBRARY, "schmitt", tmp_path / "sweep")
    assert done.returncode == 0, done.stdout + done.stderr
    for corner in corners():
        ramp = ramp_figures(corner, ROOT / "cells" / "hv_schmitt_inv_1.spice", tmp_path / corner.name)
        rise = values[("schmitt_rise_threshold", corner.name)][0]
        fall = values[("schmitt_fall_threshold", corner.name)][0]
        hysteresis = values[("schmitt_hysteresis", corner.name)][0]
        assert rise == pytest.approx(ramp["ramp_rise_frac"], abs=0.005)
        assert fall == pytest.approx(ramp["ramp_fall_frac"], abs=0.005)
        assert hysteresis == pytest.approx(ramp["ramp_hysteresis_v"], abs=0.02)
        assert abs(rise - ramp["ramp_fall_frac"]) > 0.1
