# ----------------------------------------------------------------------------
# test_netlist.py  schematic reader and what the build writes on a bad one
# ----------------------------------------------------------------------------

import pytest

from cellgen.build import main
from cellgen.netlist import NetlistError, parse_netlist, read_netlist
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
    ("twice_named", "twice_named.spice line 4: device XN0 is named twice, first at line 3"),
    ("single_terminal", "single_terminal.spice: net G reaches only the gate of XMN1"),
    ("gates_only", "gates_only.spice: net G reaches no port or supply through a channel, so "
                   "nothing drives the gates of XMN0, XMP0, XMN1, XMP1"),
    ("floating_island", "floating_island.spice: nets f1, f2 reach no port or supply through a "
                        "channel, so nothing drives the gates of XMN1, XMP1"),
    ("shorted_gate", "shorted_gate.spice: net f1 reaches no port or supply through a channel, "
                     "so nothing drives the gates of XMN1"),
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


def test_net_names_are_read_without_case():
    # vss and y are VSS and Y to SPICE, and so to the LVS of the cell
    netlist = read_netlist(CASES / "case_blind.spice")
    nets = {n for d in netlist.devices for n in (d.drain, d.gate, d.source, d.bulk)}
    assert nets == {"Y", "A", "B", "p1", "VDD", "VSS"}


def test_ports_that_differ_in_case_alone_are_listed_twice():
    text = ".subckt twice Y A a VDD VSS\nXMN0 Y A VSS VSS sg13_hv_nmos w=0.50u l=0.45u\n.ends\n"
    with pytest.raises(NetlistError, match="a port of twice is listed twice"):
        parse_netlist(text)
