# ----------------------------------------------------------------------------
# test_netlist.py  schematic reader and what the build writes on a bad one
# ----------------------------------------------------------------------------

import pytest

from cellgen.build import main
from cellgen.netlist import NetlistError, read_netlist
from conftest import CASES, ROOT


def test_inverter_reads(template):
    netlist = read_netlist(ROOT / "cells" / "hv_inv_1.spice")
    assert netlist.ports == ("Y", "A", "VDD", "VSS")
    kinds = {d.name: (d.kind, d.w, d.l, d.ng) for d in netlist.devices}
    assert kinds == {"XMN0": ("n", 500, 450, 1), "XMP0": ("p", 920, 450, 1)}


@pytest.mark.parametrize("case, message", [
    ("garbled", "line 3: a transistor needs four nodes"),
    ("unknown_model", "unknown device model sg13_lv_nmos"),
    ("missing_port", "port VSS is missing"),
    ("unused_port", "port B of unused_port connects to no device"),
    ("misnamed", "the subcircuit renamed is not named as its file"),
])
def test_bad_netlist_fails_and_writes_only_its_outcome(case, message, tmp_path, capsys):
    with pytest.raises(NetlistError, match=message):
        read_netlist(CASES / f"{case}.spice")
    assert main([str(CASES / f"{case}.spice"), "--out", str(tmp_path)]) == 1
    assert message.split(":")[-1].strip() in capsys.readouterr().err
    assert [p.parent.name for p in tmp_path.glob(f"*/{case}.*")] == ["outcome"]


def test_length_units():
    netlist = read_netlist(CASES / "ring.spice")
    assert {d.w for d in netlist.devices} == {500}
    assert {d.l for d in netlist.devices} == {450}
