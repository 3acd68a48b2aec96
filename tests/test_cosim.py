"""The co-simulated solver library against the reference model, cycle by cycle."""

import random
import subprocess
from pathlib import Path

import numpy as np

from ldo import model

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "solver" / "solver_cosim.so"
PERIOD_NS = 10
CYCLES = 40
GS_FAST = 371
GS_ECO = 93


def word_sequence():
    rng = random.Random("cosim-sequence")
    return [rng.choice([0, 1, 2, 3, 4, 4, 4, 5, 6, 7, 8]) for _ in range(CYCLES)]


def deck(sequence):
    lines = [
        "Solver library against a word sequence",
        ".param vdd = 1.2",
        f".param gs_fast_word = {GS_FAST}",
        f".param gs_eco_word = {GS_ECO}",
        ".include solver_cosim.inc",
        "vvin vin 0 {vdd}",
        "vfast fast 0 {vdd}",
        "vld ld_en 0 {vdd}",
        "vcmp clk_cmp 0 pulse(0 {vdd} 1.2n 50p 50p 4.95n 10n)",
        "vupd clk_upd 0 pulse(0 {vdd} 3.2n 50p 50p 4.95n 10n)",
        "vrst rst_n 0 pwl(0 0 5n 0 5.05n {vdd})",
    ]
    # Change the word 0.5 ns after each sampling edge, as the latches do
    for bit in range(8):
        points = ["0 0"]
        level = 0.0
        for cycle, count in enumerate(sequence):
            new = 1.2 if bit < count else 0.0
            points += [f"{cycle * PERIOD_NS + 0.5}n {level}", f"{cycle * PERIOD_NS + 0.55}n {new}"]
            level = new
        lines.append(f"vcomp{bit} comp{bit} 0 pwl({' '.join(points)})")
    en = " ".join(f"en{i}" for i in range(64))
    lines.append("xsolver clk_cmp clk_upd rst_n fast ld_en " + " ".join(f"comp{b}" for b in range(8)) + f" {en} vin 0 solver_cosim")
    lines += [
        ".control",
        f"tran 20p {len(sequence) * PERIOD_NS}n",
        "wrdata counts.txt " + " ".join(f"v(en{i})" for i in range(64)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_library_follows_reference(tmp_path):
    assert LIBRARY.is_file(), "build/solver/solver_cosim.so is missing; run make build first"
    sequence = word_sequence()
    # Write $ROOT out, as signoff does for a bench
    wrapper = (ROOT / "benches" / "solver_cosim.inc").read_text().replace("$ROOT", str(ROOT))
    (tmp_path / "solver_cosim.inc").write_text(wrapper)
    (tmp_path / "sequence.sp").write_text(deck(sequence))
    print("running the solver library over a 40-cycle word sequence")
    result = subprocess.run(["ngspice", "-b", "sequence.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "failed to load" not in log, log[-2000:]
    data = np.loadtxt(tmp_path / "counts.txt")
    time = data[:, 0]
    values = data[:, 1::2]

    solver = model.Solver(model.CHOSEN)
    misses = []
    # The first sampling edge after reset is at 11.2 ns
    for cycle in range(1, len(sequence)):
        expected = solver.step(sequence[cycle], gs_fast=GS_FAST, gs_eco=GS_ECO)[1]
        index = np.searchsorted(time, (cycle * PERIOD_NS + 6) * 1e-9)
        count = int(np.sum(values[index] > 0.6))
        if count != expected:
            misses.append((cycle, sequence[cycle], expected, count))
    assert not misses, f"cycle, word, expected units, simulated units: {misses}"
