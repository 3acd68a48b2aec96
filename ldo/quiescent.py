"""Quiescent current: analog blocks with the co-simulated solver, then the synthesized solver replayed."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from ldo import measure, spice

ROOT = spice.ROOT
PERIOD_S = {1: 10e-9, 0: 40e-9}
SETTLE_CYCLES = 20
MEASURE_CYCLES = 20
REPLAY_CYCLES = 10
EN_LOAD = "17f"
SOLVER_INPUTS = ["clk_cmp", "clk_upd"] + [f"comp{i}" for i in range(8)]


class QuiescentError(Exception):
    pass


def kit_cells():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def leaf_netlist(out):
    """Leaf cells from sign-off, or the project's own files when run alone."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return [f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines = [f".include {ROOT}/ip/{name}.spice" for name in ("ladder", "strongarm", "sr_latch", "delay_line", "header_unit")]
    return lines + [f".include {kit_cells()}"]


def corner_header(corner, out):
    if os.environ.get("SIGNOFF_HEADER"):
        return [f".include {os.environ['SIGNOFF_HEADER']}"]
    return spice.header(spice.corners()[corner])


def run(deck_text, out, name):
    deck = out / f"{name}.sp"
    deck.write_text(deck_text.replace("$ROOT", str(ROOT)))
    (out / ".spiceinit").write_text(spice.spiceinit())
    print(f"quiescent: running {deck.name}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=out, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (out / f"{name}.log").write_text(log)
    figures = spice.parse_figures(log)
    failures = [line for line in log.splitlines() if spice.FAILURE.search(line) and "warning" not in line.lower()]
    if result.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit {result.returncode}"
        raise QuiescentError(f"{name}: ngspice failed ({reason}); see {out / (name + '.log')}")
    return figures


# Analog blocks with the co-simulated solver

def analog_deck(header, leaves, fast_mode, period):
    comp = " ".join(f"comp{i}" for i in range(8))
    en = " ".join(f"en{i}" for i in range(64))
    start = SETTLE_CYCLES * period
    stop = (SETTLE_CYCLES + MEASURE_CYCLES) * period
    replay = stop - REPLAY_CYCLES * period
    width = period / 2 - 80e-12
    saves = " ".join(f"v({node})" for node in SOLVER_INPUTS)
    return "\n".join([
        "Quiescent current of the analog blocks",
        *header, *leaves,
        ".include $ROOT/ip/comparator_bank.spice",
        ".include $ROOT/ip/header_array.spice",
        ".include $ROOT/ip/ldo_analog.spice",
        ".include $ROOT/benches/solver_cosim.inc",
        ".param vref_v = 0.9",
        ".include $ROOT/benches/gs_words.inc",
        f"Xdut vin 0 vout vref clk {comp} clk_cmp clk_upd {en} ldo_analog",
        f"Xsolver clk_cmp clk_upd rst_n fast ld_en {comp} {en} vin 0 solver_cosim",
        "Vsupply vin_source 0 {vdd}",
        "Rsupply vin_source vin 0.1",
        "Vreference vref_source 0 {vref_v}",
        "Rreference vref_source vref 50",
        "Vreset rst_n 0 pwl(0 0 5n 0 5.1n {vdd})",
        f"Vmode fast 0 {{vdd * {fast_mode}}}",
        "Vloop_delay ld_en 0 {vdd}",
        "Rgrid vout domain 0.5",
        "Cdecap domain 0 1n",
        f"Vclock clk_source 0 pulse(0 {{vdd}} 0 80p 80p {width:.4g} {period:.4g})",
        "Rclock clk_source clk 50",
        ".ic v(vout)=0.9 v(domain)=0.9",
        f".save i(Vsupply) i(Vreference) v(domain) {saves}",
        ".options interp",
        f".tran 20p {stop:.4g}",
        ".control",
        "run",
        f"meas tran supply_avg avg i(Vsupply) from={start:.4g} to={stop:.4g}",
        f"meas tran reference_avg avg i(Vreference) from={start:.4g} to={stop:.4g}",
        f"meas tran domain_start find v(domain) at={start:.4g}",
        f"meas tran domain_stop find v(domain) at={stop:.4g}",
        "let decap_ua = 1e-9 * (domain_stop - domain_start) / " + f"{stop - start:.4g} * 1e6",
        "let analog_ua = -(supply_avg + reference_avg) * 1e6 - decap_ua",
        'echo "analog_ua = $&analog_ua"',
        'echo "decap_ua = $&decap_ua"',
        "write replay.raw",
        ".endc",
        f"* replay window starts at {replay:.4g}",
        ".end",
    ]) + "\n"


def pwl_points(time, wave, tolerance=2e-3):
    """Corner points of a wave: samples where it moves, plus the ends of flat runs."""
    moving = np.abs(np.diff(wave)) > tolerance
    keep = np.zeros(len(wave), dtype=bool)
    keep[0] = keep[-1] = True
    keep[:-1] |= moving
    keep[1:] |= moving
    return " ".join(f"{t:.5g} {v:.4g}" for t, v in zip(time[keep], wave[keep]))


def replay_deck(header, traces, fast_mode, period):
    stop = float(traces["time"][-1])
    start = stop - REPLAY_CYCLES * period
    time = traces["time"]
    keep = time >= start - period
    shifted = time[keep] - (start - period)
    comp = " ".join(f"comp{i}" for i in range(8))
    en = " ".join(f"en{i}" for i in range(64))
    gs_fast = " ".join(f"gsf{i}" for i in range(10))
    gs_eco = " ".join(f"gse{i}" for i in range(10))
    lines = [
        "Quiescent current of the synthesized solver",
        *header,
        f".include {kit_cells()}",
        ".include $ROOT/build/solver/solver_synth.spice",
        ".param vref_v = 0.9",
        ".include $ROOT/benches/gs_words.inc",
        f"Xsolver clk_cmp clk_upd rst_n fast ld_en {comp} {gs_fast} {gs_eco} {en} vsolver 0 solver",
        "Vsolver vsolver 0 {vdd}",
        "Vreset rst_n 0 pwl(0 0 1n 0 1.1n {vdd})",
        f"Vmode fast 0 {{vdd * {fast_mode}}}",
        "Vloop_delay ld_en 0 {vdd}",
    ]
    for bit in range(10):
        lines.append(f"Vgsf{bit} gsf{bit} 0 {{vdd * (floor(gs_fast_word / {2 ** bit}) - 2 * floor(gs_fast_word / {2 ** (bit + 1)}))}}")
        lines.append(f"Vgse{bit} gse{bit} 0 {{vdd * (floor(gs_eco_word / {2 ** bit}) - 2 * floor(gs_eco_word / {2 ** (bit + 1)}))}}")
    for node in SOLVER_INPUTS:
        lines.append(f"Vreplay_{node} {node} 0 pwl({pwl_points(shifted, traces[f'v({node})'][keep])})")
    for bit in range(64):
        lines.append(f"Cload_en{bit} en{bit} 0 {EN_LOAD}")
    replay_stop = (REPLAY_CYCLES + 1) * period
    lines += [
        ".save i(Vsolver)",
        f".tran 20p {replay_stop:.4g}",
        ".control",
        "run",
        f"meas tran solver_avg avg i(Vsolver) from={period:.4g} to={replay_stop:.4g}",
        "let solver_ua = -solver_avg * 1e6",
        'echo "solver_ua = $&solver_ua"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Quiescent current of the regulator at no load.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--fast-mode", type=int, choices=[0, 1], default=int(float(os.environ.get("SIGNOFF_FAST_MODE", "1"))))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    out = Path(args.out or ROOT / "build" / "quiescent" / f"{args.corner}_{args.fast_mode}")
    out.mkdir(parents=True, exist_ok=True)
    period = PERIOD_S[args.fast_mode]
    header = corner_header(args.corner, out)
    try:
        analog = run(analog_deck(header, leaf_netlist(out), args.fast_mode, period), out, "analog")
        traces = measure.load(out / "replay.raw", [f"v({node})" for node in SOLVER_INPUTS])
        solver = run(replay_deck(header, traces, args.fast_mode, period), out, "solver")
        for name, figures in (("analog_ua", analog), ("solver_ua", solver)):
            if name not in figures:
                raise QuiescentError(f"{name} was not printed")
    except (QuiescentError, measure.MeasureError) as error:
        print(f"quiescent: error: {error}", file=sys.stderr)
        return 1
    total_ma = (analog["analog_ua"] + solver["solver_ua"]) * 1e-3
    print(f"iq_analog_ua = {analog['analog_ua']:.4g}")
    print(f"iq_decap_ua = {analog['decap_ua']:.4g}")
    print(f"iq_solver_ua = {solver['solver_ua']:.4g}")
    print(f"iq_ma = {total_ma:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
