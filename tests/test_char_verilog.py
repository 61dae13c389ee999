# ----------------------------------------------------------------------------
# test_char_verilog.py  Verilog models from a small Liberty
# ----------------------------------------------------------------------------

import subprocess

import pytest

from char.libread import read_liberty
from char.verilog import VerilogError, module_text, write_models
from conftest import CASES

SMALL      = CASES / "char" / "small.lib"
TESTBENCH  = CASES / "char" / "tb_small.v"
UNHANDLED  = CASES / "char" / "unhandled_timing.lib"
NAND2      = ["Y", "A", "B"]
DFRBP      = ["Q", "Q_N", "CLK", "D", "RESET_B"]


@pytest.fixture(scope="module")
def small():
    return read_liberty(SMALL)


# ---------------------------------------------------------------- simulation
def test_models_simulate(tmp_path):
    models = write_models(SMALL, ["tc_nand2", "tc_dfrbp"], tmp_path / "verilog")
    assert [path.name for path in models] == ["tc_nand2.v", "tc_dfrbp.v"]
    simulation = tmp_path / "tb_small.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(simulation), str(TESTBENCH)]
                              + [str(path) for path in models], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    done = subprocess.run(["vvp", "-n", str(simulation)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = [line for line in done.stdout.splitlines() if line.startswith(("nand", "clear", "load"))]
    assert lines == ["nand 00 1", "nand 01 1", "nand 10 1", "nand 11 0",
                     "clear 01", "load1 10", "load0 01", "load1 10", "clear 01"]


# ---------------------------------------------------------------- specify
def test_specify_delay_is_the_table_value(small):
    # at 0.2 ns and 0.02 pF, u = (0.2 - 0.1) / 0.4 = 0.25 and v = 0.5:
    # rise 0.375 * 0.1 + 0.125 * 0.5 + 0.375 * 0.3 + 0.125 * 0.9 = 0.325
    # fall 0.375 * 0.2 + 0.125 * 0.6 + 0.375 * 0.4 + 0.125 * 1.0 = 0.425
    text = module_text(small.one("cell", "tc_nand2"), small, NAND2, SMALL.name)
    assert "  assign Y = ~(A & B);" in text.splitlines()
    assert "    (A => Y) = (0.325, 0.425);" in text.splitlines()
    assert "    (B => Y) = (0.100, 0.200);" in text.splitlines()


def test_flop_specify(small):
    lines = module_text(small.one("cell", "tc_dfrbp"), small, DFRBP, SMALL.name).splitlines()
    assert "  always @(posedge CLK or negedge RESET_B)" in lines
    assert "    (posedge CLK => (Q : D)) = (0.500, 0.600);" in lines
    assert "    (negedge RESET_B => (Q : 1'b0)) = (0.400);" in lines
    assert "    (negedge RESET_B => (Q_N : 1'b1)) = (0.300);" in lines


def test_flop_timing_checks(small):
    # setup of D rising at 0.2 ns on both pins: u = (0.2 - 0.1) / 0.2 = 0.5
    # over D and v = (0.2 - 0.1) / 0.4 = 0.25 over CLK, so
    # 0.5 * 0.75 * (0.3 + 0.7) + 0.5 * 0.25 * (0.5 + 0.9) = 0.55
    lines = module_text(small.one("cell", "tc_dfrbp"), small, DFRBP, SMALL.name).splitlines()
    checks = [line.strip() for line in lines if line.strip().startswith("$")]
    assert checks == ["$width(posedge CLK, 0.410);",
                      "$width(negedge CLK, 0.520);",
                      "$setuphold(posedge CLK, posedge D, 0.550, -0.100);",
                      "$setuphold(posedge CLK, negedge D, 0.200, 0.050);",
                      "$recrem(posedge RESET_B, posedge CLK, 0.350, -0.040);",
                      "$width(negedge RESET_B, 0.260);"]


def test_scalar_with_two_values_fails(small):
    cell = read_liberty(SMALL).one("cell", "tc_dfrbp")
    width = cell.one("pin", "CLK").find("timing")[0].one("rise_constraint")
    width.complex["values"] = ["0.41, 0.42"]
    with pytest.raises(VerilogError, match="2 values"):
        module_text(cell, small, DFRBP, SMALL.name)


def test_recovery_without_removal_fails(small):
    cell = read_liberty(SMALL).one("cell", "tc_dfrbp")
    pin = cell.one("pin", "RESET_B")
    pin.groups = [group for group in pin.groups
                  if group.kind != "timing" or group.attributes.get("timing_type") != "removal_rising"]
    with pytest.raises(VerilogError, match="come together"):
        module_text(cell, small, DFRBP, SMALL.name)


def test_active_high_clear_edge(small):
    cell = read_liberty(SMALL).one("cell", "tc_dfrbp")
    cell.one("ff").attributes["clear"] = "RESET_B"
    lines = module_text(cell, small, DFRBP, SMALL.name).splitlines()
    assert "  always @(posedge CLK or posedge RESET_B)" in lines
    assert "    (posedge RESET_B => (Q : 1'b0)) = (0.400);" in lines


# ---------------------------------------------------------------- refusals
@pytest.mark.parametrize("order", [["Y", "A"], ["Y", "A", "B", "C"], ["Y", "A", "C"]])
def test_pins_differ_from_ports(small, order):
    with pytest.raises(VerilogError, match="differ from the ports"):
        module_text(small.one("cell", "tc_nand2"), small, order, SMALL.name)


def test_write_models_with_other_ports(tmp_path):
    with pytest.raises(VerilogError, match="differ from the ports"):
        write_models(SMALL, ["tc_nand2"], tmp_path, ports={"tc_nand2": ["Y", "A"]})


def test_unhandled_timing_type(tmp_path):
    with pytest.raises(VerilogError, match="timing_type falling_edge"):
        write_models(UNHANDLED, ["tc_buf"], tmp_path)


def test_unknown_cell(tmp_path):
    with pytest.raises(VerilogError, match="0 cells named tc_absent"):
        write_models(SMALL, ["tc_absent"], tmp_path)
