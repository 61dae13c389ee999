# ----------------------------------------------------------------------------
# test_char_fo4.py  FO4 delay and input capacitance of hv_inv_1
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from cellgen.netlist import read_netlist
from char.figures import capacitance, cell_group, fo4
from char.libread import read_liberty
from char.measure import DELAY_PCT, SLEW_HIGH, SLEW_LOW, instance, ramp_s, subckt
from char.spice import corners, header, pwl, run
from conftest import ROOT

CELL      = "hv_inv_1"
TYPICAL   = next(corner for corner in corners() if corner.process == "tt")
LIBERTY   = ROOT / "build" / "lib" / f"hv_cells_{TYPICAL.name}.lib"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
MODELS    = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models"
MODEL     = {"n": "sg13g2_hv_nmos_psp", "p": "sg13g2_hv_pmos_psp"}
EPS_OX    = 3.9 * 8.854e-12

STAGES    = 7
MEASURED  = 4
FANOUT    = 4
RAMP_NS   = 0.1
RISING    = 1e-9
FALLING   = 6e-9
STOP      = 11e-9

DELAY_TOLERANCE = 0.10
SETTLED         = 0.02
CAP_TOLERANCE   = 0.25


def built(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; make lib writes it")
    return path


def within(value, reference, tolerance):
    return abs(value - reference) <= tolerance * abs(reference)


# ---------------------------------------------------------------- FO4 chain
def chain_deck(corner):
    """Seven inverters in a chain, each driving the next and three more copies."""
    ports, _ = subckt(built(EXTRACTED), CELL)
    vdd = corner.vdd
    edges = [(0.0, 0, None), (RISING, 1, None), (FALLING, 0, None)]
    deck = header(f"{CELL} FO4 chain at {corner.name}", corner, [EXTRACTED])
    deck += ["vss vss 0 0",
             f"vdd vdd 0 {vdd}",
             f"vin n0 0 {pwl(edges, vdd, ramp_s(RAMP_NS))}"]

    supply = {"VDD": "vdd", "VSS": "vss"}
    for stage in range(1, STAGES + 1):
        deck.append(instance(f"s{stage}", CELL, ports, {**supply, "A": f"n{stage - 1}", "Y": f"n{stage}"}))
        sides = FANOUT - 1 if stage < STAGES else FANOUT
        for side in range(sides):
            nets = {**supply, "A": f"n{stage}", "Y": f"m{stage}_{side}"}
            deck.append(instance(f"l{stage}_{side}", CELL, ports, nets))

    near, half, far = (vdd * pct / 100 for pct in (SLEW_LOW, DELAY_PCT, SLEW_HIGH))
    a, y = f"v(n{MEASURED - 1})", f"v(n{MEASURED})"
    deck += [f".meas tran rise trig {a} val={half:g} fall=1 targ {y} val={half:g} rise=1",
             f".meas tran fall trig {a} val={half:g} rise=1 targ {y} val={half:g} fall=1"]
    for name, node in (("in", a), ("out", y)):
        deck += [f".meas tran {name}_rise trig {node} val={near:g} rise=1 targ {node} val={far:g} rise=1",
                 f".meas tran {name}_fall trig {node} val={far:g} fall=1 targ {node} val={near:g} fall=1"]
    deck += [f".tran 10p {STOP:.6e}", ".end"]
    return deck


def test_fo4_against_a_chain_of_extracted_inverters(tmp_path):
    figure = fo4(read_liberty(built(LIBERTY)), CELL)
    names = ["rise", "fall", "in_rise", "in_fall", "out_rise", "out_fall"]
    values = run(chain_deck(TYPICAL), tmp_path / "chain", names)
    found = {name: value * 1e9 for name, value in values.items()}

    # shaping stages settled
    assert found["in_rise"] == pytest.approx(found["out_rise"], rel=SETTLED)
    assert found["in_fall"] == pytest.approx(found["out_fall"], rel=SETTLED)

    # Nets between the cells are ideal, so the only wiring is each cell's own,
    # which the pin capacitance holds too. A real gate takes about 14 % more
    # charge per volt between 20 % and 80 % of its swing than its mean, the pin
    # capacitance, so the chain's slews are 15 to 20 % slower than fo4() gives
    # and its delays 2 to 6 % longer.
    assert within(found["rise"], figure["rise"], DELAY_TOLERANCE), (found, figure)
    assert within(found["fall"], figure["fall"], DELAY_TOLERANCE), (found, figure)

    # swap or doubling caught
    assert not within(found["rise"], figure["fall"], DELAY_TOLERANCE)
    assert not within(found["fall"], figure["rise"], DELAY_TOLERANCE)
    assert not within(found["rise"], 2 * figure["rise"], DELAY_TOLERANCE)
    assert not within(2 * found["fall"], figure["fall"], DELAY_TOLERANCE)


# ---------------------------------------------------------------- input capacitance
def oxide_thickness(kind, process):
    """toxo of the kit's model times the factor of the process corner, in metres."""
    models = Path(os.environ["PDK_ROOT"]) / MODELS
    parameters = (models / "sg13g2_moshv_parm.lib").read_text()
    start = re.search(rf"^\.model\s+{MODEL[kind]}\s", parameters, re.M | re.I)
    assert start, f"sg13g2_moshv_parm.lib has no model {MODEL[kind]}"
    toxo = re.search(r"\btoxo\s*=\s*'([-+0-9.eE]+)\*(\w+)'", parameters[start.end():])
    assert toxo, f"{MODEL[kind]} has no toxo"

    corners_text = (models / "cornerMOShv.lib").read_text()
    section = re.search(rf"^\.lib\s+mos_{process}\s*$(.*?)^\.endl\s+mos_{process}\s*$",
                        corners_text, re.M | re.I | re.S)
    assert section, f"cornerMOShv.lib has no section mos_{process}"
    factor = re.search(rf"\.param\s+{toxo.group(2)}\s*=\s*([-+0-9.eE]+)", section.group(1))
    assert factor, f"mos_{process} sets no {toxo.group(2)}"
    return float(toxo.group(1)) * float(factor.group(1))


def test_input_capacitance_by_hand():
    # eps_ox = 3.9 x 8.854e-12 = 3.453e-11 F/m; over toxo 7.4256 nm (nFET) and
    # 6.945 nm (pFET), both times 1.0 at tt, that is 4.650 and 4.972 fF/um2.
    # nFET 0.50 x 0.45 = 0.225 um2 gives 1.046 fF, pFET 0.92 x 0.45 = 0.414 um2
    # gives 2.058 fF: 3.105 fF against 3.060 fF in the Liberty.
    # Overlap, Miller charge and the cell's wiring add to the gate area, while
    # below threshold the channel holds less than the oxide capacitance; the
    # two nearly cancel, so 25 % is a fair bound and still catches a factor of 2.
    library = read_liberty(built(LIBERTY))
    liberty = capacitance(cell_group(library, CELL), "A") * 1e-12
    gates = [device for device in read_netlist(SCHEMATIC).devices if device.gate == "A"]
    hand = sum(EPS_OX / oxide_thickness(gate.kind, TYPICAL.process) * gate.w * 1e-9 * gate.l * 1e-9
               for gate in gates)

    assert hand == pytest.approx(3.105e-15, rel=1e-3)
    assert within(liberty, hand, CAP_TOLERANCE), (liberty, hand)

    # halving or doubling caught
    assert not within(2 * liberty, hand, CAP_TOLERANCE)
    assert not within(liberty / 2, hand, CAP_TOLERANCE)
