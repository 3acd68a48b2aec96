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



PREFIX = quiescent.COSIM_PREFIX
WORDS = {"gs_fast_word": 500, "gs_eco_word": 125}


def dumped(release=True):
    """Co-simulation events of two 10 ns cycles, in fs, with one comparator edge."""
    signals = {PREFIX + node: (0, []) for node in quiescent.SOLVER_INPUTS}
    for node in ("clk_cmp", "clk_upd"):
        signals[PREFIX + node] = (1, [(5_000_000, 0), (10_000_000, 1), (15_000_000, 0)])
    signals[PREFIX + "rst_n"] = (0, [(5_050_000, 1)] if release else [])
    signals[PREFIX + "comp3"] = (0, [(12_000_000, 1)])
    return signals


def assignments(bench):
    """(time in fs, line) of every assignment in the replay's first initial block."""
    now, found = 0, []
    for line in bench.split("initial begin")[1].split("    end")[0].splitlines():
        line = line.strip()
        if line.startswith("#"):
            now += int(line[1:-1])
        elif "=" in line:
            found.append((now, line))
    return found


def test_the_replay_starts_at_the_dumped_reset_and_dumps_the_window(monkeypatch):
    monkeypatch.setitem(quiescent.MEASURE_CYCLES, 1, 1)
    bench = quiescent.replay_bench(dumped(), WORDS, 1, 10e-9, 20e-9)
    found = assignments(bench)
    assert (0, "rst_n = 1'b0;") in found
    assert [time for time, line in found if line == "rst_n = 1'b1;"] == [5_050_000]
    assert [time for time, line in found if line == "comp[3] = 1'b1;"] == [12_000_000]
    lines = [line.strip() for line in bench.splitlines()]
    dump = lines.index('$dumpfile("solver.vcd");')
    assert lines[dump - 1] == "#10000000;" and lines[dump + 2] == "#10000000;"


def test_a_dump_without_a_reset_release_fails():
    with pytest.raises(quiescent.QuiescentError, match="rst_n"):
        quiescent.replay_bench(dumped(release=False), WORDS, 1, 10e-9, 20e-9)


EPRVCD = """$date today $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! xsolver.d_rst_n $end
$var wire 1 " xsolver.d_en0 $end
$var wire 1 # xsolver.d_en1 $end
$enddefinitions $end
$dumpvars
0!
0"
0#
$end
#5050000
1!
#13000000
1"
1#
#23000000
0#
"""


def test_an_eprvcd_dump_is_read_in_femtoseconds(tmp_path):
    path = tmp_path / "cosim.vcd"
    path.write_text(EPRVCD)
    signals = quiescent.read_vcd(path)
    assert signals["xsolver.d_rst_n"] == (0, [(5_050_000, 1)])
    assert signals["xsolver.d_en1"] == (0, [(13_000_000, 1), (23_000_000, 0)])


def test_a_garbled_or_picosecond_dump_fails(tmp_path):
    path = tmp_path / "cosim.vcd"
    path.write_text(EPRVCD.replace("1 fs", "1 ps"))
    with pytest.raises(quiescent.QuiescentError, match="femtoseconds"):
        quiescent.read_vcd(path)
    path.write_text(EPRVCD.replace("1#\n", "q#\n"))
    with pytest.raises(quiescent.QuiescentError, match="unexpected"):
        quiescent.read_vcd(path)


def test_the_en_words_of_both_solvers_must_agree():
    bits = {f"{PREFIX}en{i}": (0, []) for i in range(64)}
    bits[f"{PREFIX}en0"] = (0, [(13_000_000, 1)])
    bits[f"{PREFIX}en1"] = (0, [(13_000_000, 1), (23_000_000, 0)])
    cosim = quiescent.cosim_words(bits)
    assert cosim == [(0, 0), (13_000_000, 3), (23_000_000, 1)]

    # The replay prints every bit change, the last of a time step counts
    log = "en 0 0000000000000000\nen 12000000 0000000000000001\nen 12000000 0000000000000003\nen 22000000 0000000000000001\n"
    assert quiescent.check_replay(cosim, quiescent.replayed_words(log), 40_000_000) == 3
    with pytest.raises(quiescent.QuiescentError, match="word 1"):
        quiescent.check_replay(cosim, quiescent.replayed_words(log.replace("0003", "0007")), 40_000_000)
    with pytest.raises(quiescent.QuiescentError, match="changed en"):
        quiescent.check_replay(cosim, quiescent.replayed_words(log.rsplit("en 22", 1)[0]), 40_000_000)


def test_an_input_change_at_a_clock_edge_goes_ahead_of_the_edge(monkeypatch):
    monkeypatch.setitem(quiescent.MEASURE_CYCLES, 1, 1)
    signals = dumped()
    signals[PREFIX + "comp3"] = (1, [(10_000_000, 0)])
    found = assignments(quiescent.replay_bench(signals, WORDS, 1, 10e-9, 20e-9))
    assert (10_000_000, "comp[3] = 1'b0;") in found
    assert (10_000_001, "clk_cmp = 1'b1;") in found and (10_000_001, "clk_upd = 1'b1;") in found
    assert (5_000_000, "clk_cmp = 1'b0;") in found
