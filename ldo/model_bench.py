"""Model bench: block runs, the model and the transistor step at one corner"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from ldo import margins, measure, model, quiescent

ROOT = quiescent.ROOT
LEAVES = quiescent.LEAVES
FIGURE = quiescent.FIGURE
FAILURE = re.compile(r"^\s*error\b|\berror:|simulation interrupted|no simulations run|timestep too small|"
                     r"failed to load|cannot open|out of interval", re.I)
BOLTZMANN = 1.380649e-23

OFFSET_SEED = "comparator-offsets"
NOISE_SEED = "comparator-noise"
LOAD_SEED = "random-loads"

# Ladder port of the noise deck, two of them in series around the input
PORT_OHM = 2.9e3

# Bench clock: the 80 ps edge crosses half swing 40 ps into each cycle
CLOCK_EDGE_S = 40e-12

# The threshold deck's 100 MHz ramp and its return end at 3400 ns, before the 25 MHz clock
# starts, and its reads of the 25 MHz section begin at this comment line
THRESHOLD_STOP_S = 3400e-9
THRESHOLD_ECO_READS = "* Same for the 25 MHz section"

# Block decks and the figures the model takes from each
BLOCKS = {
    "unit_current": ("id_ua_0p85", "id_ua_0p90", "id_ua_0p95", "gate_delay_ns"),
    "delay_line": ("t_buf_ns", "t_cmp_ns", "t_upd_ns"),
    "strongarm_decision": ("decision_ns", "latch_ns"),
    "ladder_lag": tuple(f"lag{i}_ns" for i in range(8)) + ("string_kohm",),
    "comparator_noise": ("node_v", "inoise_10meg_nv"),
    "thresholds": tuple(f"th{i}_mv" for i in range(8)),
}


class BenchError(Exception):
    pass


# Decks through the corner header and the leaf netlist

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff sim or signoff run")
    return value


def prepared(deck):
    """A bench deck with the corner header and the sign-off netlist in place of its own leaf cells."""
    lines = deck.read_text().splitlines()
    own = re.compile(r"^\s*\.include\s+\$ROOT/ip/(" + "|".join(LEAVES) + r")\.spice\s*$", re.I)
    body = [line for line in lines[1:] if not own.match(line)]
    header = [f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    return "\n".join([lines[0], *header, *body]) + "\n"


def stopped(text, stop):
    """Deck text with its transient run ending at stop seconds."""
    line = re.compile(r"^(\s*\.?tran\s+\S+\s+)(\S+)", re.I | re.M)
    if len(line.findall(text)) != 1:
        raise BenchError("a deck to be cut short needs exactly one tran line")
    return line.sub(lambda match: f"{match.group(1)}{stop * 1e9:.6g}n", text)


def fast_section(text):
    """Threshold deck text cut to its 100 MHz section, without the 25 MHz reads."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(THRESHOLD_ECO_READS)]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or not ends or ends[-1] < starts[0]:
        raise BenchError(f"the threshold deck has no line {THRESHOLD_ECO_READS!r}... ahead of its .endc")
    return stopped("\n".join(lines[:starts[0]] + lines[ends[-1]:]) + "\n", THRESHOLD_STOP_S)


def simulate_deck(name, out, edit=None):
    """Run benches/NAME.sp, changed by edit where given, in a folder of its own and return its printed figures."""
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    try:
        text = prepared(ROOT / "benches" / f"{name}.sp")
        deck.write_text(quiescent.inline(edit(text) if edit else text))
    except quiescent.QuiescentError as error:
        raise BenchError(f"{name}: {error}") from error
    (folder / ".spiceinit").write_text(quiescent.spiceinit())
    print(f"model: running {name}", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failures = [line for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failures:
        reason = failures[0].strip() if failures else f"exit {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({reason}); see {folder / (name + '.log')}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [figure for figure in BLOCKS.get(name, ()) if figure not in figures]
    if missing:
        raise BenchError(f"{name} printed no {', '.join(missing)}; see {folder / (name + '.log')}")
    bad = [figure for figure in BLOCKS.get(name, ()) if not math.isfinite(figures[figure])]
    if bad:
        raise BenchError(f"{name} printed {', '.join(bad)} that are not finite")
    return figures, folder


# Figures of the blocks

def en_delay_ns(vdd):
    """STA delay of clk_upd to en, chosen by supply as benches/solver_cosim.inc chooses it."""
    corner = "slow" if vdd < 1.14 else ("fast" if vdd > 1.26 else "typ")
    path = ROOT / "build" / "solver" / f"delays_{corner}.inc"
    if not path.is_file():
        raise BenchError(f"{path} is missing; run make build")
    match = re.search(r"\.param\s+en_delay_\w+\s*=\s*([-+0-9.eE]+)", path.read_text())
    if not match:
        raise BenchError(f"{path} defines no en_delay")
    return float(match.group(1)) * 1e9


def spectrum(path, columns):
    """Columns of a wrdata file, checked for length and sense."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: unreadable spectrum ({error})") from error
    if data.shape[1] != columns or data.shape[0] < 20 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: the spectrum is short or garbled")
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise BenchError(f"{path}: the frequencies do not rise")
    return data


def decision_noise(frequency, output, transfer, integration_s, points=200000):
    """Input-referred rms noise of one decision, V.

    The nodes integrate for integration_s from rest, so the noise they carry at the decision
    is the change of their output noise over that time, and the signal they carry is the step
    response of the transfer at that time. Both are read from the log-spaced spectra, the
    densities interpolated on a log scale and the transfer's real part linearly.
    """
    fine = np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]), points)
    density = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(output ** 2)))
    change = np.trapezoid(density * 4 * np.sin(np.pi * fine * integration_s) ** 2, fine)

    # Step response of a causal transfer from its real part, with the part below the first
    # frequency taken as flat
    omega = 2 * np.pi * fine
    real = np.interp(np.log(fine), np.log(frequency), transfer.real)
    step = np.trapezoid(real * np.sin(omega * integration_s) / omega, omega)
    step += real[0] * omega[0] * integration_s
    step *= 2 / np.pi
    if abs(step) < 1e-12:
        raise BenchError("the transfer to the integrating nodes is zero")
    return math.sqrt(change) / abs(step)


def noise_sigma_mv(folder, integration_ns, temp):
    """Input-referred rms noise of one decision, an estimate from .noise, in mV."""
    noise = spectrum(folder / "comparator_noise.txt", 4)
    response = spectrum(folder / "comparator_transfer.txt", 3)
    frequency, density, output = noise[:, 0], noise[:, 1], noise[:, 3]
    # The .ac sweep ends on its stop frequency and the .noise sweep a step short of it
    reach = response[:, 0]
    if not np.allclose(noise[:, 2], frequency) or not (0.99 < reach[0] / frequency[0] < 1.01
                                                       and 0.99 < reach[-1] / frequency[-1] < 1.01):
        raise BenchError(f"{folder}: the noise and transfer spectra do not span the same frequencies")
    if np.any(density <= 0) or np.any(output <= 0):
        raise BenchError(f"{folder}: a negative or zero noise density, which a fully-on switch can give")

    # The two rppd ports alone set a floor, so a spectrum below it means the resistors are silent
    floor = math.sqrt(4 * BOLTZMANN * (temp + 273.15) * 2 * PORT_OHM)
    if density[0] < 0.9 * floor:
        raise BenchError(f"input noise {density[0] * 1e9:.1f} nV/rtHz at {frequency[0]:.3g} Hz is under the "
                         f"ports' own {floor * 1e9:.1f} nV/rtHz; the rppd resistors make no noise")
    logs = np.log(np.clip(frequency, reach[0], reach[-1]))
    transfer = np.interp(logs, np.log(reach), response[:, 1]) + 1j * np.interp(logs, np.log(reach), response[:, 2])
    return decision_noise(frequency, output, transfer, integration_ns * 1e-9) * 1e3


def offsets_mv(sigma=margins.OFFSET_SIGMA_MV, seed=OFFSET_SEED):
    """One fixed draw of the eight comparator offsets."""
    return tuple(float(x) for x in np.random.default_rng(model.seed_number(seed)).normal(0.0, sigma, 8))


def measured_corner(blocks, vdd, words):
    """Corner of the model from the block runs, without mismatch or noise."""
    unit = blocks["unit_current"]
    delay = blocks["delay_line"]
    decision = blocks["strongarm_decision"]
    ladder = blocks["ladder_lag"]

    # Headers switch after clk_upd, the solver's clock-to-en and the unit's own driver
    update = delay["t_upd_ns"] + en_delay_ns(vdd) + unit["gate_delay_ns"]
    slope = (unit["id_ua_0p95"] - unit["id_ua_0p85"]) / 0.1 / unit["id_ua_0p90"]
    return model.Corner(
        supply=vdd,
        unit_current=unit["id_ua_0p90"] * 1e-6,
        update_ns=update,
        thresholds_mv=tuple(blocks["thresholds"][f"th{i}_mv"] for i in range(8)),
        slope=slope,
        words={"fast": words["gs_fast_word"], "eco": words["gs_eco_word"]},
        lag_ns=tuple(ladder[f"lag{i}_ns"] for i in range(8)),
        latch_ns=decision["latch_ns"],
        compare_ns=delay["t_cmp_ns"],
        string_ohm=ladder["string_kohm"] * 1e3,
    )


# The transistor step and its replay on the model

def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise BenchError(f"cannot read the number {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def step_stimulus(deck):
    """Load of the step deck's Vstep source, in mA, and the run's stop time."""
    text = re.sub(r"\n\+", " ", deck.read_text())
    source = re.search(r"^Vstep\s+\S+\s+\S+\s+pwl\s*\(([^)]*)\)", text, re.I | re.M)
    stop = re.search(r"^\.tran\s+(\S+)\s+(\S+)", text, re.I | re.M)
    if not source or not stop:
        raise BenchError(f"{deck.name} has no Vstep pwl source or no .tran line")
    values = [spice_number(token) for token in source.group(1).split()]
    if len(values) < 4 or len(values) % 2:
        raise BenchError(f"{deck.name}: the Vstep pwl has an odd number of values")
    return np.array(values[0::2]), np.array(values[1::2]), spice_number(stop.group(2))


def first_hold_end(times, levels):
    """Time at which the load starts to fall after the first rising step."""
    rises = np.nonzero(np.diff(levels) > 0)[0]
    if not len(rises):
        raise BenchError("the Vstep pwl has no rising step")
    falls = [index for index in range(rises[0] + 1, len(levels) - 1) if levels[index + 1] < levels[index]]
    if not falls:
        raise BenchError("the Vstep pwl holds its first step to the end")
    return float(times[falls[0]])


def replay(structure, corner, times, levels, stop, edge, vref=model.VREF):
    """The step deck's run on the model: start 8 mV above vref, one cycle in reset."""
    period = model.PERIOD["fast"]
    cycles = math.ceil((stop - edge) / period)
    run = model.simulate(structure, corner, "fast", lambda t: np.interp(t + edge, times, levels) * 1e-3, cycles,
                         vout0=vref + 0.008, start=True, reset_cycles=1, vref=vref)
    keep = run.time + edge <= stop
    traces = {"time": run.time[keep] + edge, "v(vout)": run.vout[keep], "v(load)": run.load[keep] * 1e3}
    return measure.step_figures(traces, period, 0.0, settle=True)


def drawn_loads(cycles, seed=LOAD_SEED):
    """Load function of levels drawn from 0.1 to 4.5 mA, each held 5 to 40 cycles, with 1 ns edges."""
    rng = np.random.default_rng(model.seed_number(seed))
    period = model.PERIOD["fast"]
    edges, levels = [0.0], [float(rng.uniform(0.1e-3, 4.5e-3))]
    while edges[-1] < cycles * period:
        edges.append(edges[-1] + int(rng.integers(5, 41)) * period + float(rng.uniform(0, period)))
        levels.append(float(rng.uniform(0.1e-3, 4.5e-3)))

    def load(t):
        index = np.searchsorted(edges, t, side="right") - 1
        if index == 0:
            return levels[0]
        ramp = min((t - edges[index]) / 1e-9, 1.0)
        return levels[index - 1] + (levels[index] - levels[index - 1]) * ramp

    return load, len(edges) - 1


def random_loads(structure, corner, cycles=600, seed=LOAD_SEED):
    """Worst and mean |vout - vref| under drawn loads, from cycle 20 on."""
    load, changes = drawn_loads(cycles, seed)
    k0 = model.steady_units(corner, load(0.0)) * 16
    run = model.simulate(structure, corner, "fast", load, cycles, k0=k0, units0=k0 >> 4)
    keep = run.time >= 20 * model.PERIOD["fast"]
    error = np.abs(run.vout[keep] - model.VREF)
    return {"worst_mv": float(np.max(error)) * 1e3, "mean_mv": float(np.mean(error)) * 1e3, "changes": changes}


# Bench

def transistor_step(out, vdd, stop):
    """The step deck on transistors up to stop, in its own run, measured as its post script does."""
    _, folder = simulate_deck("step_fast", out, lambda text: stopped(text, stop))
    traces = measure.load(folder / "step.raw", ["v(vout)", "v(load)", "v(clk)"], prefix="v(xdut.xheaders.")
    gates = [wave for name, wave in traces.items() if name.lower().startswith("v(xdut.xheaders.")]
    if not gates:
        raise BenchError("the step run saved no header gate traces")
    figures = measure.step_figures(traces, model.PERIOD["fast"], vdd / 2, gates)
    if figures["steps"] != 1:
        raise BenchError(f"found {figures['steps']} rising load steps in the step run cut to its first step")
    return figures


def run_bench(out, step=True):
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    words = quiescent.gain_words(vdd, model.VREF)

    # Find where the step deck's first hold ends
    times, levels, _ = step_stimulus(ROOT / "benches" / "step_fast.sp")
    stop = first_hold_end(times, levels)

    # Run the threshold deck beside the other blocks and the transistor step
    # The threshold deck takes about as long as the rest together, so two simulations at once
    # halve the bench's wall time, which the planted fault pays at every corner in turn.
    blocks, folders, transistor = {}, {}, None
    with ThreadPoolExecutor(1) as pool:
        thresholds = pool.submit(simulate_deck, "thresholds", out, fast_section)
        for name in BLOCKS:
            if name != "thresholds":
                blocks[name], folders[name] = simulate_deck(name, out)
        if step:
            transistor = transistor_step(out, vdd, stop)
        blocks["thresholds"], folders["thresholds"] = thresholds.result()
    corner = measured_corner(blocks, vdd, words)
    noise = noise_sigma_mv(folders["comparator_noise"], blocks["strongarm_decision"]["decision_ns"], temp)
    full = replace(corner, offsets_mv=offsets_mv(), noise_mv=noise)
    structure = model.CHOSEN
    edge = CLOCK_EDGE_S + blocks["delay_line"]["t_buf_ns"] * 1e-9

    print(f"unit_current_ua = {corner.unit_current * 1e6:.4g}")
    print(f"unit_slope_per_v = {corner.slope:.4g}")
    print(f"update_ns = {corner.update_ns:.4g}")
    print(f"alpha_t = {corner.update_ns * 1e-9 / model.PERIOD['fast']:.4g}")
    print(f"compare_ns = {corner.compare_ns:.4g}")
    print(f"latch_ns = {corner.latch_ns:.4g}")
    print(f"latch_late = {int(corner.latch_ns >= corner.compare_ns)}")
    print(f"lag_lower_ns = {max(corner.lag_ns[:4]):.4g}")
    print(f"lag_upper_ns = {max(corner.lag_ns[4:]):.4g}")
    print(f"string_kohm = {corner.string_ohm * 1e-3:.4g}")
    print(f"noise_node_v = {blocks['comparator_noise']['node_v']:.4g}")
    print(f"noise_mv = {noise:.4g}")
    print(f"offset_sigma_mv = {margins.OFFSET_SIGMA_MV:.4g}")
    print(f"gs_fast_word = {corner.words['fast']}")
    print(f"unit_ratio = {corner.unit_current / words_current(corner):.4g}")

    # Replay the step deck's first step on the model, with the thresholds as the transistor run has them
    predicted = replay(structure, corner, times, levels, stop, edge)
    print(f"model_droop_mv = {predicted['droop_mv']:.4g}")
    print(f"model_settle_cycles = {predicted['settle_cycles']}")

    # Sweep phases, loads and G_S on the model with offsets and noise
    phases = model.step_figures(structure, full, "fast", *model.STEPS["fast"], phases=16)
    nominal = model.step_figures(structure, corner, "fast", *model.STEPS["fast"], phases=16)
    ripple = model.steady_figures(structure, full, "fast", 2e-3)
    print(f"phase_droop_mv = {phases['droop_mv']:.4g}")
    print(f"phase_settle_worst_cycles = {phases['settle']}")
    print(f"mean_settle_nominal_cycles = {nominal['settle_mean']:.4g}")
    print(f"ripple_nominal_mv = {model.steady_figures(structure, corner, 'fast', 2e-3)['ripple_mv']:.4g}")
    for factor in (0.5, 1.5):
        label = f"gs_{round(factor * 100)}"
        word = round(corner.words["fast"] * factor)
        swept = model.step_figures(structure, replace(full, words={"fast": word, "eco": corner.words["eco"]}),
                                   "fast", *model.STEPS["fast"], phases=16)
        print(f"{label}_droop_mv = {swept['droop_mv']:.4g}")
        print(f"{label}_settle_worst_cycles = {swept['settle']}")
        print(f"{label}_settle_mean_cycles = {swept['settle_mean']:.4g}")
    loads = random_loads(structure, full)
    print(f"random_load_changes = {loads['changes']}")
    print(f"random_error_worst_mv = {loads['worst_mv']:.4g}")
    print(f"random_error_mean_mv = {loads['mean_mv']:.4g}")

    # Compare with the transistors
    if transistor:
        print(f"transistor_droop_mv = {transistor['droop_mv']:.4g}")
        print(f"transistor_settle_cycles = {transistor['settle_cycles']}")
        print(f"transistor_update_ns = {transistor['update_ns']:.4g}")
        error = abs(predicted["droop_mv"] - transistor["droop_mv"]) / transistor["droop_mv"] * 100
        print(f"droop_error_pct = {error:.4g}")
    print(f"mean_settle_cycles = {phases['settle_mean']:.4g}")
    print(f"ripple_mv = {ripple['ripple_mv']:.4g}")


def words_current(corner):
    """Typical unit current behind the corner's fast word, G_S = C_L / (I_D T)."""
    return model.C_LOAD / (corner.words["fast"] * model.PERIOD["fast"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bench at the corner that signoff sets.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--no-step", action="store_true", help="leave out the transistor step and the comparison")
    args = parser.parse_args(argv)
    out = Path(args.out or ROOT / "build" / "model" / os.environ.get("SIGNOFF_CORNER", "typ"))
    out.mkdir(parents=True, exist_ok=True)
    try:
        run_bench(out, step=not args.no_step)
    except (BenchError, measure.MeasureError, quiescent.QuiescentError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
