"""Quiescent bench deck on the sign-off netlist and alone"""

import pytest

from ldo import quiescent

BANK = ".include $ROOT/ip/comparator_bank.spice"


def regulator():
    return (quiescent.ROOT / "benches" / "regulator.inc").read_text()


def test_alone_the_deck_inlines_the_bank_schematic(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert BANK in regulator()
    assert quiescent.supplied_leaves() == ()
    text = quiescent.inline(regulator())
    assert ".subckt comparator_bank" in text
    assert not any("comparator_bank.spice" in line for line in quiescent.leaf_netlist(None))


def test_the_sign_off_bank_replaces_the_schematic(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt comparator_bank vout vref clk vin vss\n.ends\n"
                       ".subckt ladder vout vref vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    supplied = quiescent.supplied_leaves()
    assert supplied == ("comparator_bank", "ladder")
    text = quiescent.inline(regulator(), supplied=supplied)
    assert ".subckt comparator_bank" not in text
    assert ".subckt ldo_analog" in text
    assert quiescent.leaf_netlist(None) == [f".include {netlist}"]


def test_a_netlist_without_the_bank_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt ladder vout vref vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(quiescent.QuiescentError, match="comparator_bank"):
        quiescent.supplied_leaves()
