"""Measurement checks on synthetic waveforms of known answer."""

import itertools
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ldo import measure
from tests.cases import waveforms as cases

ROOT = Path(__file__).resolve().parent.parent


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "ldo.measure", *args], cwd=ROOT, capture_output=True, text=True)


def figures_of(output):
    pairs = (line.split(" = ") for line in output.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


def gates_of(traces):
    return [wave for name, wave in traces.items() if name.startswith("v(xdut.xheaders.")]


# Known droop, settling and update delay

def test_known_droop_and_settling(tmp_path):
    traces, _, _ = cases.step_case([0.060])
    raw = cases.write_raw(tmp_path / "step.raw", traces)
    result = run_cli("step", "--raw", str(raw), "--vdd", "1.2", "--steps", "1")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["droop_mv"] == pytest.approx(60.0, abs=0.3)
    assert figures["settle_cycles"] == cases.settle_of(0.060)
    assert figures["update_ns"] == pytest.approx(3.76, abs=0.03)


def test_droop_with_ripple_stays_within_the_ripple():
    traces, _, _ = cases.step_case([0.050], ripple=0.002)
    figures = measure.step_figures(traces, cases.PERIOD, 0.6, gates_of(traces))
    assert abs(figures["droop_mv"] - 50.0) <= 2.1


def test_halved_droop_is_caught():
    traces, _, _ = cases.step_case([0.080])
    figures = measure.step_figures(traces, cases.PERIOD, 0.6)
    assert figures["droop_mv"] == pytest.approx(80.0, rel=0.02)
    assert not figures["droop_mv"] == pytest.approx(40.0, rel=0.2)


def test_step_is_taken_on_its_rising_edge():
    # The falling step overshoots by 30 mV; measuring there would read no droop
    traces, rises, falls = cases.step_case([0.045], overshoot=0.030)
    found_rises, found_falls = measure.load_steps(traces["time"], traces["v(load)"])
    assert found_rises[0] == pytest.approx(rises[0] + 0.5e-9, abs=30e-12)
    assert found_falls[0] == pytest.approx(falls[0] + 0.5e-9, abs=30e-12)
    figures = measure.step_figures(traces, cases.PERIOD, 0.6)
    assert figures["droop_mv"] == pytest.approx(45.0, abs=0.3)
    assert figures["settle_cycles"] == cases.settle_of(0.045)


def test_slow_release_ends_the_window_where_the_load_leaves_its_level():
    # A 100 ns release with a 25 mV rise in it must not count as unsettled
    traces, rises, falls = cases.step_case([0.060], release=100e-9)
    time = traces["time"]
    traces["v(vout)"] = traces["v(vout)"] + np.where(time > falls[0], 0.025 * np.clip((time - falls[0]) / 100e-9, 0, 1), 0)
    figures = measure.step_figures(traces, cases.PERIOD, 0.6)
    assert figures["droop_mv"] == pytest.approx(60.0, abs=0.3)
    assert figures["settle_cycles"] == cases.settle_of(0.060)


def test_settling_counts_from_the_step_not_the_edge_before():
    traces, rises, _ = cases.step_case([0.060], phases=[9.0e-9])
    figures = measure.step_figures(traces, cases.PERIOD, 0.6)
    assert figures["settle_cycles"] == cases.settle_of(0.060)


# Worst of several phases

@pytest.mark.parametrize("order", list(itertools.permutations([0.045, 0.064, 0.031])))
def test_worst_phase_is_picked_in_any_order(order):
    traces, _, _ = cases.step_case(list(order))
    figures = measure.step_figures(traces, cases.PERIOD, 0.6, gates_of(traces))
    assert figures["steps"] == 3
    assert figures["droop_mv"] == pytest.approx(64.0, abs=0.3)
    assert figures["settle_cycles"] == cases.settle_of(0.064)


@pytest.mark.parametrize("taus", list(itertools.permutations([8e-9, 18e-9, 30e-9])))
def test_worst_settling_is_picked_in_any_order(taus):
    # Equal droops, so only the tails tell the steps apart: 3, 5 and 7 cycles
    traces, _, _ = cases.step_case([0.060] * 3, tau=list(taus))
    figures = measure.step_figures(traces, cases.PERIOD, 0.6)
    counts = [cases.settle_of(0.060, tau=tau) for tau in taus]
    assert sorted(counts) == [3, 5, 7]
    assert [figures[f"settle{number}_cycles"] for number in (1, 2, 3)] == counts
    assert figures["settle_cycles"] == 7


@pytest.mark.parametrize("updates", list(itertools.permutations([3.0e-9, 5.1e-9, 4.2e-9])))
def test_worst_update_delay_is_picked_in_any_order(updates):
    traces, _, _ = cases.step_case([0.05] * 3, update=list(updates))
    figures = measure.step_figures(traces, cases.PERIOD, 0.6, gates_of(traces))
    for number, update in enumerate(updates, start=1):
        assert figures[f"update{number}_ns"] == pytest.approx(update * 1e9 - 0.05, abs=0.03)
    assert figures["update_ns"] == pytest.approx(5.05, abs=0.03)


# Settling inside a 20-cycle hold

def test_known_settling_inside_a_twenty_cycle_hold(tmp_path):
    traces, _, _ = cases.step_case([0.060], tau=25e-9)
    raw = cases.write_raw(tmp_path / "step.raw", traces)
    result = run_cli("step", "--raw", str(raw), "--vdd", "1.2")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert cases.settle_of(0.060, tau=25e-9) == 6
    assert figures["settle_cycles"] == 6
    assert figures["droop_mv"] == pytest.approx(60.0, abs=0.3)


def test_slower_tail_counts_more_cycles():
    fast, _, _ = cases.step_case([0.060], tau=10e-9)
    slow, _, _ = cases.step_case([0.060], tau=30e-9)
    assert measure.step_figures(fast, cases.PERIOD, 0.6)["settle_cycles"] == cases.settle_of(0.060, tau=10e-9)
    assert measure.step_figures(slow, cases.PERIOD, 0.6)["settle_cycles"] == cases.settle_of(0.060, tau=30e-9) == 7


def test_never_settling_wave_prints_a_failing_count(tmp_path):
    traces, rises, falls = cases.step_case([0.050], oscillation=0.020)
    raw = cases.write_raw(tmp_path / "step.raw", traces)
    result = run_cli("step", "--raw", str(raw), "--vdd", "1.2")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    hold_cycles = int(np.ceil((falls[0] - 0.5e-9 - rises[0]) / cases.PERIOD))
    assert figures["settle_cycles"] == hold_cycles + 1


def test_dead_zone_wander_never_settles(tmp_path):
    # A 12 mV triangle drift with a 7-cycle period keeps leaving the 10 mV band to the end of the hold
    traces, rises, falls = cases.step_case([0.050], wander=0.012)
    raw = cases.write_raw(tmp_path / "step.raw", traces)
    result = run_cli("step", "--raw", str(raw), "--vdd", "1.2")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    hold_cycles = int(np.ceil((falls[0] - 0.5e-9 - rises[0]) / cases.PERIOD))
    assert hold_cycles == 20
    assert figures["settle_cycles"] == 21


def test_wander_inside_the_band_settles():
    traces, _, _ = cases.step_case([0.050], wander=0.004)
    figures = measure.step_figures(traces, cases.PERIOD, 0.6)
    assert figures["settle_cycles"] == cases.settle_of(0.050)


def test_short_hold_cannot_give_settling():
    traces, _, _ = cases.step_case([0.050], hold=100e-9)
    with pytest.raises(measure.MeasureError, match="20 cycles"):
        measure.step_figures(traces, cases.PERIOD, 0.6)
    figures = measure.step_figures(traces, cases.PERIOD, 0.6, settle=False)
    assert "settle_cycles" not in figures
    assert figures["droop_mv"] == pytest.approx(50.0, abs=0.3)


# Start from reset

@pytest.mark.parametrize("peak", [0.040, 0.085, 0.005])
def test_startup_overshoot_and_start(tmp_path, peak):
    raw = cases.write_raw(tmp_path / "startup.raw", cases.startup_case(peak))
    result = run_cli("startup", "--raw", str(raw), "--window-ns", "100")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["overshoot_mv"] == pytest.approx(peak * 1e3, abs=0.05)
    assert figures["start_cycles"] == cases.startup_cycles_of()
    assert figures["error_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("rise_time", [200e-9, 400e-9])
def test_slower_start_counts_more_cycles(rise_time):
    figures = measure.startup_figures(cases.startup_case(0.030, rise_time=rise_time), 100e-9, cases.PERIOD)
    assert figures["start_cycles"] == cases.startup_cycles_of(rise_time=rise_time)
    assert figures["start_cycles"] == {200e-9: 21, 400e-9: 41}[rise_time]


def test_startup_that_never_arrives_prints_a_failing_count(tmp_path):
    raw = cases.write_raw(tmp_path / "startup.raw", cases.startup_case(0.040, rise_time=2000e-9))
    result = run_cli("startup", "--raw", str(raw), "--window-ns", "100")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["start_cycles"] == 92
    assert figures["error_mv"] > 300


# Mode changes

@pytest.mark.parametrize("depths", [(0.030, 0.012), (0.012, 0.030)])
def test_mode_change_droop_and_settling(tmp_path, depths):
    traces, _, _ = cases.mode_change_case(*depths)
    raw = cases.write_raw(tmp_path / "mode_change.raw", traces)
    result = run_cli("mode_change", "--raw", str(raw), "--vdd", "1.2", "--changes", "2")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["eco_droop_mv"] == pytest.approx(depths[0] * 1e3, abs=0.2)
    assert figures["fast_droop_mv"] == pytest.approx(depths[1] * 1e3, abs=0.2)
    assert figures["droop_mv"] == pytest.approx(max(depths) * 1e3, abs=0.2)
    assert figures["eco_settle_cycles"] == cases.settle_of(depths[0], tau=60e-9, period=40e-9)
    assert figures["fast_settle_cycles"] == cases.settle_of(depths[1], tau=8e-9, period=10e-9)


def test_mode_change_that_never_settles_prints_a_failing_count():
    traces, _, fast_start = cases.mode_change_case(0.030, 0.012)
    time = traces["time"]
    traces["v(vout)"] = traces["v(vout)"] + np.where(time > fast_start, 0.015 * np.sign(np.sin(np.pi * time / 10e-9)), 0)
    figures = measure.mode_change_figures(traces, 0.6)
    assert figures["fast_settle_cycles"] == math.ceil((time[-1] - fast_start) / 10e-9 - 1e-9) + 1


def test_mode_change_settling_counts_economy_cycles():
    traces, _, _ = cases.mode_change_case(0.050, 0.012, eco_tau=100e-9)
    figures = measure.mode_change_figures(traces, 0.6)
    assert figures["eco_settle_cycles"] == cases.settle_of(0.050, tau=100e-9, period=40e-9) == 5
    assert figures["eco_droop_mv"] == pytest.approx(50.0, abs=0.2)


def test_mode_change_short_hold_fails():
    traces, _, _ = cases.mode_change_case(0.030, 0.012)
    keep = traces["time"] < 1300e-9
    traces = {name: wave[keep] for name, wave in traces.items()}
    with pytest.raises(measure.MeasureError, match="20 cycles"):
        measure.mode_change_figures(traces, 0.6)


def test_mode_change_without_fast_pin_fails(tmp_path):
    traces, _, _ = cases.mode_change_case(0.030, 0.012)
    del traces["v(fast)"]
    raw = cases.write_raw(tmp_path / "mode_change.raw", traces)
    result = run_cli("mode_change", "--raw", str(raw), "--vdd", "1.2", "--changes", "2")
    assert result.returncode != 0
    assert "v(fast) is missing" in result.stderr
    assert "droop_mv" not in result.stdout


def test_truncated_mode_change_fails(tmp_path):
    traces, _, _ = cases.mode_change_case(0.030, 0.012)
    raw = cases.write_raw(tmp_path / "mode_change.raw", traces)
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) * 3 // 4])
    result = run_cli("mode_change", "--raw", str(raw), "--vdd", "1.2", "--changes", "2")
    assert result.returncode != 0
    assert "measure: error:" in result.stderr
    assert "droop_mv" not in result.stdout


def test_mode_change_count_is_checked(tmp_path):
    traces, _, _ = cases.mode_change_case(0.030, 0.012)
    raw = cases.write_raw(tmp_path / "mode_change.raw", traces)
    result = run_cli("mode_change", "--raw", str(raw), "--vdd", "1.2", "--changes", "3")
    assert result.returncode != 0
    assert "found 2 mode changes" in result.stderr


# Regulation error

@pytest.mark.parametrize("offset", [-0.012, 0.0, 0.007])
def test_regulation_error(tmp_path, offset):
    raw = cases.write_raw(tmp_path / "regulation.raw", cases.regulation_case(offset, ripple=0.001))
    result = run_cli("regulation", "--raw", str(raw), "--window-ns", "300")
    assert result.returncode == 0, result.stderr
    # The mean of a rectified 1 mV sine is 2/pi mV
    expected = abs(offset) * 1e3 if offset else 2 / np.pi
    assert figures_of(result.stdout)["error_mv"] == pytest.approx(expected, abs=0.05)


def test_window_after_the_load_settles(tmp_path):
    # Load present from time zero, window from 210 ns of a 290 ns run
    raw = cases.write_raw(tmp_path / "regulation.raw", cases.regulation_case(0.003, ripple=0.0, stop=290e-9))
    result = run_cli("regulation", "--raw", str(raw), "--window-ns", "80", "--after-cycles", "20")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["error_mv"] == pytest.approx(3.0, abs=0.01)


def test_window_inside_the_recovery_fails(tmp_path):
    # The load arrives at 40 ns, so a window from 210 ns is only 17 cycles later
    traces = cases.regulation_case(0.003, ripple=0.0, stop=290e-9)
    traces["v(load)"] = 2.0 * np.clip((traces["time"] - 10e-9) / 30e-9, 0, 1)
    raw = cases.write_raw(tmp_path / "regulation.raw", traces)
    result = run_cli("regulation", "--raw", str(raw), "--window-ns", "80", "--after-cycles", "20")
    assert result.returncode != 0
    assert "under the 20 cycles" in result.stderr


@pytest.mark.parametrize("ripple", [0.002, 0.0085])
def test_ripple_is_peak_to_peak_over_the_window(tmp_path, ripple):
    traces = cases.regulation_case(0.001, ripple=ripple, stop=420e-9)
    # A spike before the window must not count
    traces["v(vout)"] = np.where(np.abs(traces["time"] - 100e-9) < 1e-9, cases.VREF + 0.05, traces["v(vout)"])
    raw = cases.write_raw(tmp_path / "ripple.raw", traces)
    result = run_cli("ripple", "--raw", str(raw), "--window-ns", "200", "--after-cycles", "20")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["ripple_mv"] == pytest.approx(2 * ripple * 1e3, abs=0.01)


# Broken inputs

def test_truncated_raw_file_fails(tmp_path):
    traces, _, _ = cases.step_case([0.05])
    raw = cases.write_raw(tmp_path / "step.raw", traces)
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) * 2 // 3])
    result = run_cli("step", "--raw", str(raw))
    assert result.returncode != 0
    assert "measure: error:" in result.stderr and ("truncated" in result.stderr or "unreadable" in result.stderr)
    assert "droop_mv" not in result.stdout


def test_garbled_header_fails(tmp_path):
    traces, _, _ = cases.step_case([0.05])
    raw = cases.write_raw(tmp_path / "step.raw", traces)
    data = raw.read_bytes().replace(b"No. Points:", b"No. P#ints:")
    raw.write_bytes(data)
    result = run_cli("step", "--raw", str(raw))
    assert result.returncode != 0
    assert "measure: error:" in result.stderr
    assert "droop_mv" not in result.stdout


def test_garbled_data_fails(tmp_path):
    traces, _, _ = cases.step_case([0.05])
    raw = cases.write_raw(tmp_path / "step.raw", traces)
    data = bytearray(raw.read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    rng = np.random.default_rng(20261221)
    middle = start + (len(data) - start) // 2
    data[middle:middle + 4096] = rng.integers(0, 256, 4096, dtype=np.uint8).tobytes()
    raw.write_bytes(bytes(data))
    result = run_cli("step", "--raw", str(raw))
    assert result.returncode != 0
    assert "measure: error:" in result.stderr


def test_missing_raw_file_fails(tmp_path):
    result = run_cli("step", "--raw", str(tmp_path / "absent.raw"))
    assert result.returncode != 0
    assert "no such raw file" in result.stderr


def test_missing_trace_fails(tmp_path):
    traces, _, _ = cases.step_case([0.05])
    del traces["v(load)"]
    raw = cases.write_raw(tmp_path / "step.raw", traces)
    result = run_cli("step", "--raw", str(raw))
    assert result.returncode != 0
    assert "v(load) is missing" in result.stderr


def edge(time, at, rising=True, width=50e-12):
    """A 0 to 1 V (or 1 to 0 V) edge at a time, linear over its width."""
    level = np.clip((time - at) / width + 0.5, 0.0, 1.0)
    return level if rising else 1.0 - level


def test_update_path_is_split_at_clk_upd_and_the_enable():
    time = np.linspace(0, 30e-9, 30001)
    clock = edge(time, 10e-9) - edge(time, 15e-9) + edge(time, 20e-9)
    clk_upd = edge(time, 13.0e-9)
    enables = [np.zeros_like(time), edge(time, 13.4e-9)]
    gates = [np.ones_like(time), edge(time, 13.9e-9, rising=False)]
    parts = measure.update_path(time, clock, clk_upd, enables, gates, 9e-9, 10e-9, 0.5)
    assert parts["line"] == pytest.approx(3.0e-9, abs=5e-12)
    assert parts["solver"] == pytest.approx(0.4e-9, abs=5e-12)
    assert parts["driver"] == pytest.approx(0.5e-9, abs=5e-12)


def test_update_path_without_an_enable_edge_fails():
    time = np.linspace(0, 30e-9, 30001)
    clock = edge(time, 10e-9)
    clk_upd = edge(time, 13.0e-9)
    enables = [np.zeros_like(time)]
    gates = [edge(time, 13.9e-9, rising=False)]
    with pytest.raises(measure.MeasureError):
        measure.update_path(time, clock, clk_upd, enables, gates, 9e-9, 10e-9, 0.5)


# Update path against the STA delay

def write_path_case(folder, solver, log="sta_en_ns = 0.5\n"):
    """A two-step raw file with clk_upd and enables, and the run log beside it."""
    traces, _, _ = cases.step_case([0.05, 0.05], update=[4.4e-9, 4.6e-9], solver=solver)
    raw = cases.write_raw(folder / "step.raw", traces)
    if log is not None:
        (folder / "run.log").write_text("* ngspice run\n" + log)
    return raw


@pytest.mark.parametrize("solver", [(0.6e-9, 1.4e-9), (1.4e-9, 0.6e-9)])
def test_path_error_is_the_worst_step_in_either_order(tmp_path, solver):
    raw = write_path_case(tmp_path, list(solver))
    result = run_cli("step", "--raw", str(raw), "--vdd", "1.2", "--steps", "2", "--path")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    for number, part in enumerate(solver, start=1):
        assert figures[f"update{number}_line_ns"] == pytest.approx(2.5, abs=0.01)
        assert figures[f"update{number}_solver_ns"] == pytest.approx(part * 1e9, abs=0.01)
    assert figures["path_error_ns"] == pytest.approx(0.9, abs=0.01)


@pytest.mark.parametrize("log", ["sta_en_ns =\nen_delay = 0.5\n", None])
def test_path_without_an_sta_delay_fails(tmp_path, log):
    raw = write_path_case(tmp_path, [0.6e-9, 1.4e-9], log=log)
    result = run_cli("step", "--raw", str(raw), "--vdd", "1.2", "--steps", "2", "--path")
    assert result.returncode != 0
    assert "STA delay is unknown" in result.stderr or "printed no sta_en_ns" in result.stderr
    assert "path_error_ns" not in result.stdout
