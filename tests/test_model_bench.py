"""Model bench helpers on inputs with known answers"""

import math
import subprocess
import sys

import numpy as np
import pytest

from ldo import margins, model, model_bench


def test_step_deck_stimulus_is_read_from_its_pwl():
    times, levels, stop = model_bench.step_stimulus(model_bench.ROOT / "benches" / "step_fast.sp")
    assert stop == pytest.approx(1047e-9)
    assert times[2] == pytest.approx(41.34e-9)
    assert levels[:3] == pytest.approx([0.5, 0.5, 4.5])
    assert np.count_nonzero(np.diff(levels) > 0) == 3


def test_first_step_hold_ends_where_the_load_starts_to_fall():
    times, levels, _ = model_bench.step_stimulus(model_bench.ROOT / "benches" / "step_fast.sp")
    assert model_bench.first_hold_end(times, levels) == pytest.approx(240.34e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.first_hold_end(np.array([0.0, 1e-9, 2e-9]), np.array([0.5, 4.5, 4.5]))


def test_cut_decks_stop_early_and_keep_their_other_lines(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    step = model_bench.stopped(model_bench.prepared(model_bench.ROOT / "benches" / "step_fast.sp"), 240.34e-9)
    assert ".tran 20p 240.34n 0 100p" in step
    assert ".meas tran sta_en_ns" in step

    thresholds = model_bench.fast_section(model_bench.prepared(model_bench.ROOT / "benches" / "thresholds.sp"))
    assert "tran 100p 3400n 0 0.5n" in thresholds
    assert "th{$i}_mv" in thresholds and "_eco_mv" not in thresholds
    assert thresholds.rstrip().endswith(".end")
    with pytest.raises(model_bench.BenchError):
        model_bench.fast_section("Plain\n.control\ntran 1n 10n\n.endc\n.end\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.stopped("Plain\n.tran 1n 10n\n.control\ntran 1n 10n\n.endc\n", 5e-9)


def test_spice_numbers_take_their_suffix():
    assert model_bench.spice_number("40.34n") == pytest.approx(40.34e-9)
    assert model_bench.spice_number("2meg") == pytest.approx(2e6)
    assert model_bench.spice_number("0.5") == 0.5
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number("4.5x")


def test_deck_without_a_pwl_load_fails(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("Plain\nVstep load 0 0.5\n.tran 20p 100n\n.end\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.step_stimulus(deck)


def write_node_spectra(path, output_nv=50.0, gain=2.0, pole=100e6, start=1e6, stop=20e9):
    """A node with white current noise behind one pole: output density and transfer."""
    frequency = np.logspace(math.log10(start), math.log10(stop), 500)
    transfer = -gain / (1 + 1j * frequency / pole)
    output = output_nv * 1e-9 / np.sqrt(1 + (frequency / pole) ** 2)
    np.savetxt(path / "comparator_noise.txt",
               np.column_stack([frequency, output / np.abs(transfer), frequency, output]))
    np.savetxt(path / "comparator_transfer.txt", np.column_stack([frequency, transfer.real, transfer.imag]))


def single_pole_sigma_mv(output_nv, gain, pole, integration_s):
    # The node's noise is Lorentzian with variance S pi f_p / 2 and correlation time 1/(2 pi f_p)
    variance = (output_nv * 1e-9) ** 2 * math.pi * pole / 2
    settled = 1 - math.exp(-2 * math.pi * pole * integration_s)
    return math.sqrt(2 * variance * settled) / (gain * settled) * 1e3


def test_node_noise_over_the_integration_is_referred_through_the_step_response(tmp_path):
    write_node_spectra(tmp_path)
    sigma = model_bench.noise_sigma_mv(tmp_path, 0.5, 25.0)
    assert sigma == pytest.approx(single_pole_sigma_mv(50.0, 2.0, 100e6, 0.5e-9), rel=0.03)

    # Twice the output noise doubles it, twice the gain halves it
    write_node_spectra(tmp_path, output_nv=100.0)
    assert model_bench.noise_sigma_mv(tmp_path, 0.5, 25.0) == pytest.approx(2 * sigma, rel=0.01)
    write_node_spectra(tmp_path, gain=4.0)
    assert model_bench.noise_sigma_mv(tmp_path, 0.5, 25.0) == pytest.approx(sigma / 2, rel=0.01)

    # A longer integration averages more, as the closed form says
    write_node_spectra(tmp_path)
    longer = model_bench.noise_sigma_mv(tmp_path, 2.0, 25.0)
    assert longer == pytest.approx(single_pole_sigma_mv(50.0, 2.0, 100e6, 2e-9), rel=0.03)
    assert longer < sigma


def test_silent_resistors_negative_noise_and_a_missing_spectrum_fail(tmp_path):
    write_node_spectra(tmp_path, output_nv=6.0, gain=2.0)
    with pytest.raises(model_bench.BenchError, match="no noise"):
        model_bench.noise_sigma_mv(tmp_path, 0.5, 25.0)
    write_node_spectra(tmp_path)
    data = np.loadtxt(tmp_path / "comparator_noise.txt")
    data[100:, 3] *= -1
    np.savetxt(tmp_path / "comparator_noise.txt", data)
    with pytest.raises(model_bench.BenchError, match="negative"):
        model_bench.noise_sigma_mv(tmp_path, 0.5, 25.0)
    np.savetxt(tmp_path / "comparator_noise.txt", data[:, :2])
    with pytest.raises(model_bench.BenchError, match="garbled"):
        model_bench.noise_sigma_mv(tmp_path, 0.5, 25.0)
    (tmp_path / "comparator_noise.txt").write_text("garbled\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_sigma_mv(tmp_path, 0.5, 25.0)
    (tmp_path / "comparator_noise.txt").unlink()
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_sigma_mv(tmp_path, 0.5, 25.0)


def test_a_missing_or_shifted_transfer_fails(tmp_path):
    write_node_spectra(tmp_path)
    data = np.loadtxt(tmp_path / "comparator_transfer.txt")
    data[:, 0] *= 1.1
    np.savetxt(tmp_path / "comparator_transfer.txt", data)
    with pytest.raises(model_bench.BenchError, match="same frequencies"):
        model_bench.noise_sigma_mv(tmp_path, 0.5, 25.0)
    (tmp_path / "comparator_transfer.txt").unlink()
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_sigma_mv(tmp_path, 0.5, 25.0)


def test_decks_take_the_corner_header_and_drop_their_own_leaves(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = model_bench.prepared(model_bench.ROOT / "benches" / "unit_current.sp")
    assert text.splitlines()[1] == f".include {tmp_path / 'header.spice'}"
    assert "ip/header_unit.spice" not in text
    text = model_bench.prepared(model_bench.ROOT / "benches" / "thresholds.sp")
    assert ".include $ROOT/ip/comparator_bank.spice" not in text

    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(model_bench.BenchError):
        model_bench.prepared(model_bench.ROOT / "benches" / "unit_current.sp")


def test_offsets_are_one_fixed_draw_of_their_sigma():
    first = model_bench.offsets_mv()
    assert first == model_bench.offsets_mv()
    assert len(first) == 8
    wide = model_bench.offsets_mv(sigma=2 * margins.OFFSET_SIGMA_MV)
    assert wide == pytest.approx(tuple(2 * x for x in first))


def test_replay_of_the_step_deck_finds_its_three_steps():
    times, levels, stop = model_bench.step_stimulus(model_bench.ROOT / "benches" / "step_fast.sp")
    figures = model_bench.replay(model.CHOSEN, model.CORNERS["typ"], times, levels, stop, 0.1e-9)
    assert figures["steps"] == 3
    assert 40 < figures["droop_mv"] < 95

    # The first step alone gives the first of the three droops
    first = model_bench.replay(model.CHOSEN, model.CORNERS["typ"], times, levels,
                               model_bench.first_hold_end(times, levels), 0.1e-9)
    assert first["steps"] == 1
    assert first["droop_mv"] == pytest.approx(figures["droop1_mv"])


def test_bench_runs_from_its_own_module_and_the_model_stands_alone():
    bench = subprocess.run([sys.executable, "-m", "ldo.model_bench", "--help"], cwd=model_bench.ROOT,
                           capture_output=True, text=True)
    assert bench.returncode == 0, bench.stderr
    loaded = subprocess.run([sys.executable, "-c", "import sys, ldo.model; print('ldo.model_bench' in sys.modules)"],
                            cwd=model_bench.ROOT, capture_output=True, text=True)
    assert loaded.stdout.strip() == "False", loaded.stderr
