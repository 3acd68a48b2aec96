"""Quiescent bench deck on the sign-off netlist and alone"""

import numpy as np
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


def recorded(rst_n):
    """A two-cycle record at 10 ns with one comparator edge."""
    time = np.linspace(0, 20e-9, 2001)
    clock = np.where((time % 10e-9) < 5e-9, 1.2, 0.0)
    traces = {"time": time, "v(rst_n)": rst_n(time)}
    for node in quiescent.SOLVER_INPUTS:
        if node.startswith("clk"):
            traces[f"v({node})"] = clock
        elif node.startswith("comp"):
            traces[f"v({node})"] = np.where(time > 12e-9, 1.2, 0.0) if node == "comp3" else np.zeros_like(time)
    return traces


def assignments(bench):
    """(time in ps, line) of every assignment in the replay's first initial block."""
    now, found = 0, []
    for line in bench.split("initial begin")[1].splitlines():
        line = line.strip()
        if line.startswith("#"):
            now += int(line[1:-1])
        elif "=" in line:
            found.append((now, line))
    return found


def test_the_replay_starts_at_the_recorded_reset_and_dumps_the_window(monkeypatch):
    monkeypatch.setitem(quiescent.MEASURE_CYCLES, 1, 1)
    traces = recorded(lambda time: np.where(time > 5.05e-9, 1.2, 0.0))
    bench = quiescent.replay_bench(traces, {"gs_fast_word": 500, "gs_eco_word": 125}, 1, 10e-9, 1.2)
    found = assignments(bench)
    assert (0, "rst_n = 1'b0;") in found
    releases = [time for time, line in found if line == "rst_n = 1'b1;"]
    rises = [time for time, line in found if line == "comp[3] = 1'b1;"]
    assert len(releases) == 1 and abs(releases[0] - 5050) <= 10
    assert len(rises) == 1 and abs(rises[0] - 12000) <= 10
    lines = [line.strip() for line in bench.splitlines()]
    dump = lines.index('$dumpfile("solver.vcd");')
    assert lines[dump - 1] == "#10000;" and lines[dump + 2] == "#10000;"


def test_a_record_without_a_reset_release_fails():
    traces = recorded(lambda time: np.full_like(time, 1.2))
    with pytest.raises(quiescent.QuiescentError, match="rst_n"):
        quiescent.replay_bench(traces, {"gs_fast_word": 500, "gs_eco_word": 125}, 1, 10e-9, 1.2)
