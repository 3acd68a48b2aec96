"""Waveform figures of the regulator benches."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BAND_V = 0.010
FINAL_CYCLES = 10
PERIOD_S = {"fast": 10e-9, "eco": 40e-9}


class MeasureError(Exception):
    pass


# Raw files

def load(path, names=None, prefix=None):
    """Read traces of an ngspice raw file, checked for length and sense."""
    from spicelib import RawRead
    from spicelib.raw.raw_classes import SpiceReadException

    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        header = raw.get_raw_property()
        points = int(header["No. Points"])
        available = raw.get_trace_names()
        wanted = list(names or [])
        if prefix:
            wanted += [name for name in available if name.lower().startswith(prefix)]
        traces = {"time": np.abs(np.asarray(raw.get_trace("time").get_wave(), dtype=float))}
        for name in wanted:
            if name not in available:
                raise MeasureError(f"{path}: trace {name} is missing (has {', '.join(available[:8])} ...)")
            traces[name] = np.asarray(raw.get_trace(name).get_wave(), dtype=float)
    except MeasureError:
        raise
    except (SpiceReadException, KeyError, ValueError, IndexError, OSError, RuntimeError) as error:
        raise MeasureError(f"{path}: unreadable raw file ({error})") from error
    except Exception as error:
        raise MeasureError(f"{path}: unreadable raw file ({type(error).__name__}: {error})") from error

    for name, wave in traces.items():
        if len(wave) != points:
            raise MeasureError(f"{path}: {name} has {len(wave)} of {points} points; the file is truncated")
        if not np.all(np.isfinite(wave)):
            raise MeasureError(f"{path}: {name} holds values that are not finite; the file is garbled")
    if points < 2 or np.any(np.diff(traces["time"]) < 0):
        raise MeasureError(f"{path}: time does not increase; the file is garbled")
    return traces


# Edges and windows

def crossings(time, wave, level, rising=True):
    """Times at which a wave crosses a level, linearly interpolated."""
    above = wave >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def window(time, wave, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"window {start * 1e9:.1f} to {stop * 1e9:.1f} ns holds no samples")
    return time[keep], wave[keep]


def mean_over(time, wave, start, stop):
    """Time average of a wave over a window."""
    t, w = window(time, wave, start, stop)
    return float(np.trapezoid(w, t) / (t[-1] - t[0]))


def load_steps(time, load):
    """Rising and falling edges of the load control, at half its swing."""
    level = 0.5 * (float(np.min(load)) + float(np.max(load)))
    if np.max(load) - np.min(load) <= 0:
        raise MeasureError("the load never steps")
    return crossings(time, load, level, True), crossings(time, load, level, False)


def hold_ends(time, load, falls):
    """Times at which the load starts to leave its high level ahead of each falling edge."""
    high = float(np.max(load))
    near = load >= high - 0.02 * (high - float(np.min(load)))
    ends = []
    for fall in falls:
        before = np.nonzero(near & (time <= fall))[0]
        ends.append(float(time[before[-1]]) if len(before) else float(fall))
    return np.array(ends)


# Step figures

def droop(time, vout, step, period, stop):
    """Drop below the pre-step level, the mean over three cycles before the step."""
    before = mean_over(time, vout, step - 3 * period, step)
    _, after = window(time, vout, step, stop)
    return before - float(np.min(after))


def settle_cycles(time, vout, step, period, stop, band=BAND_V, final_cycles=FINAL_CYCLES):
    """Whole cycles from the step until vout stays within the band of its final value.

    The final value is the mean of the hold's last final_cycles cycles. A wave that leaves the
    band inside that window never settled and gets the cycles to stop plus one.
    """
    final = mean_over(time, vout, stop - final_cycles * period, stop)
    t, w = window(time, vout, step, stop)
    outside = np.nonzero(np.abs(w - final) > band)[0]
    never = math.ceil((stop - step) / period - 1e-9) + 1
    if len(outside) == 0:
        return 0
    last = t[min(outside[-1] + 1, len(t) - 1)]
    if last > stop - final_cycles * period:
        return never
    return math.ceil((last - step) / period - 1e-9)


def update_delay(time, clock, gates, step, period, vhalf, count=8):
    """Sampling edge to the first header gate that turns on in that cycle, for the first such cycle."""
    edges = crossings(time, clock, vhalf, True)
    edges = edges[edges > step][:count]
    falls = [crossings(time, gate, vhalf, False) for gate in gates]
    for edge in edges:
        hits = [f[(f > edge) & (f <= edge + period)] for f in falls]
        hits = [h[0] for h in hits if len(h)]
        if hits:
            return min(hits) - edge
    raise MeasureError(f"no header turned on within {count} cycles of the step at {step * 1e9:.2f} ns")


def update_path(time, clock, clk_upd, enables, gates, step, period, vhalf, count=8):
    """The update split at clk_upd and at the enable: delay line, solver output, driver.

    enables and gates are lists in unit order. The unit is the first whose gate turns on
    after a sampling edge following the step, as update_delay finds it.
    """
    edges = crossings(time, clock, vhalf, True)
    edges = edges[edges > step][:count]
    falls = [crossings(time, gate, vhalf, False) for gate in gates]
    for edge in edges:
        hits = [(f[(f > edge) & (f <= edge + period)], unit) for unit, f in enumerate(falls)]
        hits = [(h[0], unit) for h, unit in hits if len(h)]
        if not hits:
            continue
        gate_time, unit = min(hits)
        updates = crossings(time, clk_upd, vhalf, True)
        updates = updates[(updates > edge) & (updates < gate_time)]
        enabled = crossings(time, enables[unit], vhalf, True)
        enabled = enabled[(enabled > edge) & (enabled <= gate_time)]
        if len(updates) == 0 or len(enabled) == 0:
            raise MeasureError(f"unit {unit} turned on at {gate_time * 1e9:.2f} ns without a clk_upd and enable edge before it")
        return {"line": updates[0] - edge, "solver": enabled[-1] - updates[0], "driver": gate_time - enabled[-1]}
    raise MeasureError(f"no header turned on within {count} cycles of the step at {step * 1e9:.2f} ns")


def step_figures(traces, period, vhalf, gates=(), settle=True):
    """Worst droop, settling and update delay over every rising load step."""
    time, vout, load = traces["time"], traces["v(vout)"], traces["v(load)"]
    rises, falls = load_steps(time, load)
    if len(rises) == 0:
        raise MeasureError("no rising load step found")
    falls = hold_ends(time, load, falls)
    figures = {"steps": len(rises)}
    droops, settles, updates = [], [], []
    for number, step in enumerate(rises, start=1):
        later = falls[falls > step]
        stop = float(later[0]) if len(later) else float(time[-1])
        droops.append(droop(time, vout, step, period, stop))
        figures[f"droop{number}_mv"] = droops[-1] * 1e3
        if settle:
            if stop - step < (2 * FINAL_CYCLES - 0.1) * period:
                raise MeasureError(f"the step at {step * 1e9:.2f} ns is held {(stop - step) * 1e9:.1f} ns, "
                                   f"under the {2 * FINAL_CYCLES} cycles that settling needs")
            settles.append(settle_cycles(time, vout, step, period, stop))
            figures[f"settle{number}_cycles"] = settles[-1]
        if gates:
            updates.append(update_delay(time, traces["v(clk)"], gates, step, period, vhalf))
            figures[f"update{number}_ns"] = updates[-1] * 1e9
    figures["droop_mv"] = max(droops) * 1e3
    if settles:
        figures["settle_cycles"] = max(settles)
    if updates:
        figures["update_ns"] = max(updates) * 1e9
    return figures


def error_figure(traces, window_s):
    """Mean |vout - vref| over the last window of the run."""
    time = traces["time"]
    stop = float(time[-1])
    if stop - window_s < float(time[0]):
        raise MeasureError(f"the run lasts {stop * 1e9:.1f} ns, shorter than its {window_s * 1e9:.1f} ns window")
    error = np.abs(traces["v(vout)"] - traces["v(vref)"])
    return {"error_mv": mean_over(time, error, stop - window_s, stop) * 1e3}


def settled_window(traces, window_s, period, cycles):
    """Check that the last window starts at least cycles periods after the load last moved.

    The run's start counts as a move, so a load present from time zero is measured from
    cycles periods on.
    """
    time, load = traces["time"], traces["v(load)"]
    final = float(load[-1])
    moving = np.nonzero(np.abs(load - final) > 0.01 * max(abs(final), 1e-3))[0]
    last = float(time[moving[-1]]) if len(moving) else float(time[0])
    start = float(time[-1]) - window_s
    if start - last < cycles * period - 1e-12:
        raise MeasureError(f"the window starts {(start - last) * 1e9:.1f} ns after the load last moved at "
                           f"{last * 1e9:.1f} ns, under the {cycles} cycles of {period * 1e9:g} ns it needs")


def ripple_figure(traces, window_s):
    """Peak-to-peak vout over the last window of the run, with the mean error over it."""
    figures = error_figure(traces, window_s)
    stop = float(traces["time"][-1])
    _, wave = window(traces["time"], traces["v(vout)"], stop - window_s, stop)
    figures["ripple_mv"] = float(np.ptp(wave)) * 1e3
    return figures


def startup_figures(traces, window_s, period):
    """Error at the end of a start from reset, its peak above vref and the cycles it took.

    The start ends at the first sample within BAND_V of vref, as in the model. The ripple that
    follows is held by the error and overshoot figures. An output that never arrives gets the
    run's cycles plus one.
    """
    figures = error_figure(traces, window_s)
    time, vout, vref = traces["time"], traces["v(vout)"], traces["v(vref)"]
    figures["overshoot_mv"] = float(np.max(vout - vref)) * 1e3
    inside = np.nonzero(np.abs(vout - vref) <= BAND_V)[0]
    if len(inside):
        figures["start_cycles"] = math.ceil(float(time[inside[0]]) / period - 1e-9)
    else:
        figures["start_cycles"] = math.ceil(float(time[-1]) / period - 1e-9) + 1
    return figures


def mode_changes(time, clock, fast, vhalf):
    """Start and end of each mode change: (new mode, start, end of its hold).

    A change to economy mode starts where fast is cleared. A change to fast mode starts at
    the first clock edge of the 100 MHz train that follows a 25 MHz one.
    """
    edges = crossings(time, clock, vhalf, True)
    if len(edges) < 3:
        raise MeasureError("the clock has fewer than three edges")
    spacing = np.diff(edges)
    boundary = 0.5 * (PERIOD_S["fast"] + PERIOD_S["eco"])
    speed_ups = [float(edges[i]) for i in range(1, len(spacing))
                 if spacing[i - 1] > boundary and spacing[i] < boundary]
    starts = [("eco", float(t)) for t in crossings(time, fast, vhalf, False)] + [("fast", t) for t in speed_ups]
    starts.sort(key=lambda item: item[1])
    changes = []
    for index, (mode, start) in enumerate(starts):
        stop = starts[index + 1][1] if index + 1 < len(starts) else float(time[-1])
        changes.append((mode, start, stop))
    return changes


def mode_change_figures(traces, vhalf):
    """Worst droop and settling after each change of mode, each in the new mode's cycles."""
    time, vout = traces["time"], traces["v(vout)"]
    changes = mode_changes(time, traces["v(clk)"], traces["v(fast)"], vhalf)
    if not changes:
        raise MeasureError("no mode change found")
    figures = {"changes": len(changes)}
    worst = {}
    for mode, start, stop in changes:
        period = PERIOD_S[mode]
        before = PERIOD_S["eco" if mode == "fast" else "fast"]
        if stop - start < (2 * FINAL_CYCLES - 0.1) * period:
            raise MeasureError(f"the change to {mode} mode at {start * 1e9:.2f} ns is held {(stop - start) * 1e9:.1f} ns, "
                               f"under the {2 * FINAL_CYCLES} cycles that settling needs")
        drop = (mean_over(time, vout, start - 3 * before, start) - float(np.min(window(time, vout, start, stop)[1]))) * 1e3
        cycles = settle_cycles(time, vout, start, period, stop)
        worst[f"{mode}_droop_mv"] = max(worst.get(f"{mode}_droop_mv", drop), drop)
        worst[f"{mode}_settle_cycles"] = max(worst.get(f"{mode}_settle_cycles", cycles), cycles)
    figures.update(worst)
    figures["droop_mv"] = max(value for name, value in worst.items() if name.endswith("droop_mv"))
    return figures


# Plots

def plot_vout(traces, png, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_ns = traces["time"] * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4), height_ratios=[3, 1])
    top.plot(time_ns, traces["v(vout)"], lw=0.8)
    top.set_ylabel("vout (V)")
    top.set_title(title)
    top.grid(alpha=0.3)
    bottom.plot(time_ns, traces["v(load)"], lw=0.8, color="tab:red")
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


# Command line

def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else Path.cwd()


def sta_delay(log):
    """The solver's STA delay that the deck printed as sta_en_ns."""
    if not log.is_file():
        raise MeasureError(f"{log}: no such log, so the STA delay is unknown")
    for line in log.read_text().splitlines():
        match = re.match(r"^\s*sta_en_ns\s*=\s*([-+0-9.eE]+)", line)
        if match:
            return float(match.group(1)) * 1e-9
    raise MeasureError(f"{log}: the deck printed no sta_en_ns")


def path_figures(raw, traces, gates, period, vhalf, prefix):
    """Each step's update split in three, and the solver part's distance from its STA delay."""
    raw_traces = load(raw, ["v(clk_upd)"] + [f"v(en{unit})" for unit in range(len(gates))])
    names = [name for name in traces if name.lower().startswith(prefix)]
    units = [int(re.search(r"xunit(\d+)\.", name).group(1)) for name in names]
    if sorted(units) != list(range(len(units))):
        raise MeasureError("the header gate traces are not units 0 to N-1")
    ordered = [gate for _, gate in sorted(zip(units, gates), key=lambda pair: pair[0])]
    enables = [raw_traces[f"v(en{unit})"] for unit in range(len(ordered))]
    sta = sta_delay(raw.parent / "run.log")
    time, load_wave = traces["time"], traces["v(load)"]
    rises, _ = load_steps(time, load_wave)
    figures, errors = {}, []
    for number, step in enumerate(rises, start=1):
        parts = update_path(time, traces["v(clk)"], raw_traces["v(clk_upd)"], enables, ordered, step, period, vhalf)
        for name, value in parts.items():
            figures[f"update{number}_{name}_ns"] = value * 1e9
        errors.append(abs(parts["solver"] - sta))
    figures["path_error_ns"] = max(errors) * 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a regulator bench's raw file.")
    parser.add_argument("bench", choices=["step", "startup", "regulation", "ripple", "mode_change"])
    parser.add_argument("--raw", help="raw file (default: BENCH.raw in $SIGNOFF_DIR)")
    parser.add_argument("--mode", choices=sorted(PERIOD_S), default="fast")
    parser.add_argument("--vdd", type=float, help="supply for the half-swing level (default $SIGNOFF_VDD or 1.2)")
    parser.add_argument("--gates", default="v(xdut.xheaders.", help="prefix of the header gate traces")
    parser.add_argument("--window-ns", type=float, default=200.0)
    parser.add_argument("--steps", type=int, help="number of rising load steps the bench applies")
    parser.add_argument("--changes", type=int, help="number of mode changes the bench makes")
    parser.add_argument("--after-cycles", type=int,
                        help="cycles that must pass from the load's last move to the window (regulation, ripple)")
    parser.add_argument("--settle", action=argparse.BooleanOptionalAction, default=True,
                        help="count settling cycles (each step must be held 20 cycles)")
    parser.add_argument("--path", action="store_true",
                        help="split the update at clk_upd and the enables, against the STA delay in run.log")
    parser.add_argument("--png", help="write a plot of vout here")
    args = parser.parse_args(argv)

    raw = Path(args.raw) if args.raw else run_dir() / f"{args.bench}.raw"
    vdd = args.vdd or float(os.environ.get("SIGNOFF_VDD", "1.2"))
    period = PERIOD_S[args.mode]
    print(f"measure: reading {raw}", file=sys.stderr)
    try:
        if args.bench == "step":
            traces = load(raw, ["v(vout)", "v(load)", "v(clk)"], prefix=args.gates if args.mode == "fast" else None)
            gates = [wave for name, wave in traces.items() if name.lower().startswith(args.gates)]
            if args.mode == "fast" and len(gates) == 0:
                raise MeasureError(f"no header gate traces starting with {args.gates}")
            figures = step_figures(traces, period, vdd / 2, gates, settle=args.settle)
            if args.steps is not None and figures["steps"] != args.steps:
                raise MeasureError(f"found {figures['steps']} rising load steps, the bench applies {args.steps}")
            if args.path:
                figures.update(path_figures(raw, traces, gates, period, vdd / 2, args.gates))
        elif args.bench == "mode_change":
            traces = load(raw, ["v(vout)", "v(clk)", "v(fast)"])
            figures = mode_change_figures(traces, vdd / 2)
            if args.changes is not None and figures["changes"] != args.changes:
                raise MeasureError(f"found {figures['changes']} mode changes, the bench makes {args.changes}")
        elif args.bench == "startup":
            traces = load(raw, ["v(vout)", "v(vref)", "v(load)"])
            figures = startup_figures(traces, args.window_ns * 1e-9, period)
        else:
            traces = load(raw, ["v(vout)", "v(vref)", "v(load)"])
            if args.after_cycles is not None:
                settled_window(traces, args.window_ns * 1e-9, period, args.after_cycles)
            if args.bench == "ripple":
                figures = ripple_figure(traces, args.window_ns * 1e-9)
            else:
                figures = error_figure(traces, args.window_ns * 1e-9)
        if args.png:
            plot_vout(traces, args.png, f"{args.bench}, {args.mode} mode")
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
