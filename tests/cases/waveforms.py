"""Synthetic bench waveforms with known droop, settling and update delay."""

import math
from pathlib import Path

import numpy as np

PERIOD = 10e-9
VREF = 0.9
VDD = 1.2
GATE = "v(xdut.xheaders.xunit{}.gate)"


def write_raw(path, traces, title="synthetic waveform"):
    """Write traces as an ngspice binary raw file; time comes first."""
    names = list(traces)
    points = len(traces["time"])
    lines = [
        f"Title: {title}",
        "Date: synthetic",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    data = np.column_stack([np.asarray(traces[name], dtype="<f8") for name in names])
    Path(path).write_bytes(("\n".join(lines) + "\n").encode() + data.tobytes())
    return Path(path)


def clock(time, period=PERIOD, rise=80e-12):
    phase = np.mod(time, period)
    high = np.clip(phase / rise, 0, 1) * (phase < period / 2)
    fall = np.clip(1 - (phase - period / 2) / rise, 0, 1) * (phase >= period / 2)
    return VDD * np.maximum(high, fall)


def response(time, step, depth, delay=14e-9, tau=8e-9):
    """Dip that falls linearly for delay seconds to depth, then recovers with tau."""
    since = time - step
    fall = np.clip(since / delay, 0, 1) * depth
    recover = depth * np.exp(-np.clip(since - delay, 0, None) / tau)
    return np.where(since < 0, 0.0, np.where(since < delay, fall, recover))


def settle_of(depth, delay=14e-9, tau=8e-9, band=0.010, period=PERIOD):
    """Cycles the response needs to stay within the band."""
    if depth <= band:
        return 0
    last = delay + tau * math.log(depth / band)
    return math.ceil(last / period - 1e-9)


def each(value, count):
    """A value for every step, from one value or a list of them."""
    return list(value) if isinstance(value, (list, tuple)) else [value] * count


def step_case(depths, hold=200e-9, lead=100e-9, update=3.8e-9, ripple=0.0, phases=None, overshoot=0.03,
              oscillation=0.0, dt=20e-12, release=1e-9, tau=8e-9, wander=0.0, wander_period=70e-9,
              line=2.5e-9, solver=None):
    """Rising load steps of the given depths, each followed by a falling step.

    Each rising step is placed a phase after a clock edge. The falling step gives an
    overshoot of its own, so a measure taken on the wrong edge reads a different droop.
    tau and update may be lists with one value a step. With solver, a list of one time a
    step, the traces also hold clk_upd (line after every clock edge) and one enable a step
    that rises solver after clk_upd, ahead of that step's header gate.
    """
    taus = each(tau, len(depths))
    updates = each(update, len(depths))
    phases = phases or [0.3e-9 + 3.1e-9 * i for i in range(len(depths))]
    rises = [lead + i * 2 * hold + 0 * PERIOD for i in range(len(depths))]
    rises = [math.floor(r / PERIOD) * PERIOD + p for r, p in zip(rises, phases)]
    falls = [r + hold for r in rises]
    stop = falls[-1] + hold
    time = np.arange(0.0, stop, dt)
    vout = np.full_like(time, VREF)
    load = np.full_like(time, 0.5)
    for rise, fall, depth, step_tau in zip(rises, falls, depths, taus):
        vout -= response(time, rise, depth, tau=step_tau)
        vout += response(time, fall, overshoot)
        load += 4.0 * np.clip((time - rise) / 1e-9, 0, 1) - 4.0 * np.clip((time - fall) / release, 0, 1)
        if oscillation:
            since = time - rise
            vout += np.where((since > 0) & (time < fall), oscillation * np.sign(np.sin(math.pi * since / PERIOD)), 0)
        if wander:
            # Triangle drift across the dead zone, as an integer header count leaves it
            since = time - rise - 30e-9
            triangle = 2 * np.abs(2 * np.mod(since / wander_period, 1) - 1) - 1
            vout += np.where((since > 0) & (time < fall), wander * triangle, 0)
    if ripple:
        vout += ripple * np.sin(2 * math.pi * time / PERIOD)
    traces = {"time": time, "v(vout)": vout, "v(load)": load, "v(clk)": clock(time)}

    # One header gate per step falls update seconds after the first edge past the step
    for number, (rise, delay) in enumerate(zip(rises, updates)):
        edge = math.ceil(rise / PERIOD) * PERIOD
        gate = np.where(time < edge + delay, VDD, 0.0)
        gate = np.where(time > edge + delay + 2e-9 + hold / 2, VDD, gate)
        traces[GATE.format(number)] = gate

    # Split the update at clk_upd and at each step's enable
    if solver is not None:
        traces["v(clk_upd)"] = clock(time - line)
        for number, (rise, delay, part) in enumerate(zip(rises, updates, each(solver, len(depths)))):
            edge = math.ceil(rise / PERIOD) * PERIOD
            enabled = edge + line + part
            if not enabled < edge + delay:
                raise ValueError(f"step {number}: the enable at {enabled * 1e9:.2f} ns follows its gate")
            high = np.clip((time - enabled) / 80e-12, 0, 1) * (time < edge + delay + 2e-9 + hold / 2)
            traces[f"v(en{number})"] = VDD * high
    return traces, rises, falls


def regulation_case(offset, ripple=0.004, stop=600e-9, dt=50e-12):
    """Settled output at vref + offset with a clock-rate ripple."""
    time = np.arange(0.0, stop, dt)
    vout = VREF + offset + ripple * np.sin(2 * math.pi * time / PERIOD)
    return {"time": time, "v(vout)": vout, "v(vref)": np.full_like(time, VREF), "v(load)": np.full_like(time, 2.0)}


def startup_case(peak, rise_time=200e-9, settle=8e-9, stop=905e-9, dt=50e-12, reset=5e-9):
    """Start from 0 V: a linear rise to vref, an overshoot of peak that decays, then vref."""
    time = np.arange(0.0, stop, dt)
    since = time - reset
    ramp = VREF * np.clip(since / rise_time, 0, 1)
    after = np.clip(since - rise_time, 0, None)
    bump = peak * (after / settle) * np.exp(1 - after / settle)
    vout = np.where(since < 0, 0.0, ramp + bump)
    return {"time": time, "v(vout)": vout, "v(vref)": np.full_like(time, VREF),
            "v(load)": np.full_like(time, 2.0)}


def startup_cycles_of(rise_time=200e-9, reset=5e-9, band=0.010, period=PERIOD):
    """Cycles from time zero until the ramp of startup_case first comes within the band."""
    return math.ceil((reset + rise_time * (1 - band / VREF)) / period - 1e-9)


def mode_change_case(eco_depth, fast_depth, eco_tau=60e-9, fast_tau=8e-9, dt=50e-12):
    """Fast to economy and back in the specified order, with a dip of known depth after each change.

    fast is cleared at 281 ns and the clock slows to 25 MHz at 300 ns; the clock returns to
    100 MHz at 1140 ns and fast is set at 1161 ns. Each dip falls over 14 ns and decays with tau.
    """
    stop = 1351e-9
    time = np.arange(0.0, stop, dt)
    edges = [i * 10e-9 for i in range(30)] + [300e-9 + i * 40e-9 for i in range(21)]
    edges += [1140e-9 + i * 10e-9 for i in range(22)]
    clock_wave = np.zeros_like(time)
    for edge, period in zip(edges, [10e-9] * 30 + [40e-9] * 21 + [10e-9] * 22):
        clock_wave = np.maximum(clock_wave, np.clip((time - edge) / 80e-12, 0, 1) * (time < edge + period / 2))
    fast = np.where((time > 281e-9) & (time < 1161e-9), 0.0, VDD)
    vout = np.full_like(time, VREF)
    vout -= response(time, 281e-9, eco_depth, tau=eco_tau)
    vout -= response(time, 1140e-9, fast_depth, tau=fast_tau)
    traces = {"time": time, "v(vout)": vout, "v(clk)": VDD * clock_wave, "v(fast)": fast,
              "v(vref)": np.full_like(time, VREF), "v(load)": np.full_like(time, 1.0)}
    return traces, 281e-9, 1140e-9
