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


def step_case(depths, hold=200e-9, lead=100e-9, update=3.8e-9, ripple=0.0, phases=None, overshoot=0.03,
              oscillation=0.0, dt=20e-12, release=1e-9):
    """Rising load steps of the given depths, each followed by a falling step.

    Each rising step is placed a phase after a clock edge. The falling step gives an
    overshoot of its own, so a measure taken on the wrong edge reads a different droop.
    """
    phases = phases or [0.3e-9 + 3.1e-9 * i for i in range(len(depths))]
    rises = [lead + i * 2 * hold + 0 * PERIOD for i in range(len(depths))]
    rises = [math.floor(r / PERIOD) * PERIOD + p for r, p in zip(rises, phases)]
    falls = [r + hold for r in rises]
    stop = falls[-1] + hold
    time = np.arange(0.0, stop, dt)
    vout = np.full_like(time, VREF)
    load = np.full_like(time, 0.5)
    for rise, fall, depth in zip(rises, falls, depths):
        vout -= response(time, rise, depth)
        vout += response(time, fall, overshoot)
        load += 4.0 * np.clip((time - rise) / 1e-9, 0, 1) - 4.0 * np.clip((time - fall) / release, 0, 1)
        if oscillation:
            since = time - rise
            vout += np.where((since > 0) & (time < fall), oscillation * np.sign(np.sin(math.pi * since / PERIOD)), 0)
    if ripple:
        vout += ripple * np.sin(2 * math.pi * time / PERIOD)
    traces = {"time": time, "v(vout)": vout, "v(load)": load, "v(clk)": clock(time)}

    # One header gate per step falls update seconds after the first edge past the step
    for number, rise in enumerate(rises):
        edge = math.ceil(rise / PERIOD) * PERIOD
        gate = np.where(time < edge + update, VDD, 0.0)
        gate = np.where(time > edge + update + 2e-9 + hold / 2, VDD, gate)
        traces[GATE.format(number)] = gate
    return traces, rises, falls


def regulation_case(offset, ripple=0.004, stop=600e-9, dt=50e-12):
    """Settled output at vref + offset with a clock-rate ripple."""
    time = np.arange(0.0, stop, dt)
    vout = VREF + offset + ripple * np.sin(2 * math.pi * time / PERIOD)
    return {"time": time, "v(vout)": vout, "v(vref)": np.full_like(time, VREF), "v(load)": np.full_like(time, 2.0)}
