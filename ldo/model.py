"""Sampled-loop model"""

import argparse
import sys
import zlib
from dataclasses import dataclass, field, replace

import numpy as np

from ldo import measure

# Load domain and array
C_LOAD = 1e-9
R_GRID = 0.5
R_LADDER = 40.0e3
UNITS = 64
VREF = 0.9
PERIOD = {"fast": 10e-9, "eco": 40e-9}
SUBSTEPS = {"fast": 40, "eco": 80}

# Full scale of k in sixteenths of a unit
K_MAX = 1024


@dataclass(frozen=True)
class Corner:
    """Block figures of one corner, each from the run named beside it.

    offsets_mv are added to the thresholds one comparator each, and every decision draws a
    fresh noise of noise_mv rms per comparator. A comparator whose latch sets later than
    clk_cmp (latch_ns after the edge, compare_ns for clk_cmp) hands the solver the word of
    the cycle before. string_ohm is the ladder's vout string, which loads vout, and decap the
    load domain's decoupling.
    """

    supply: float
    unit_current: float
    update_ns: float
    thresholds_mv: tuple
    slope: float
    words: dict
    lag_ns: tuple = (0.0,) * 8
    offsets_mv: tuple = (0.0,) * 8
    noise_mv: float = 0.0
    latch_ns: float = 0.0
    compare_ns: float = 1.2
    string_ohm: float = R_LADDER
    decap: float = C_LOAD


# unit_current: signoff sim signoff/ldo.toml unit_current --corner CORNER (vout 0.9 V)
# update_ns: signoff sim signoff/ldo.toml step_fast --corner CORNER, figure update_ns
# thresholds_mv: signoff sim signoff/ldo.toml thresholds --corner CORNER, 100 MHz
# slope: relative change of the unit current per volt of vout, from the typical-corner
# runs behind benches/gs_words.inc at the corner's vin (0.8 to 1.0 V, 0.8 to 0.93 V at 1.08 V)
# words: benches/gs_words.inc at the corner's vin and vout 0.9 V, from the typical unit
# current there (269.65, 153.30 and 395.82 uA), so r is 1.00, 0.78 and 1.35
# lag_ns: signoff sim signoff/ldo.toml ladder_lag --corner CORNER, lag0_ns to lag7_ns, extracted bank
# The offsets, noise, latch timing and string load keep their defaults here. The model bench
# (python3 -m ldo.model_bench) measures every figure at its own corner instead.
CORNERS = {
    "typ": Corner(1.20, 269.7e-6, 3.66, (-62.7, -30.7, -15.2, -5.2, 7.3, 17.8, 33.3, 63.8), -2.29,
                  {"fast": 371, "eco": 93}, (0.77, 0.66, 0.52, 0.40, 0.39, 0.51, 0.64, 0.74)),
    "slow": Corner(1.08, 119.7e-6, 4.67, (-60.9, -29.4, -14.4, -4.4, 7.6, 17.1, 32.6, 62.6), -3.91,
                   {"fast": 652, "eco": 163}, (0.86, 0.74, 0.58, 0.45, 0.45, 0.58, 0.73, 0.84)),
    "fast": Corner(1.32, 534.2e-6, 3.05, (-64.1, -31.6, -16.1, -5.6, 7.4, 17.9, 34.4, 64.4), -1.46,
                   {"fast": 253, "eco": 63}, (0.69, 0.59, 0.46, 0.35, 0.35, 0.46, 0.58, 0.66)),
}


@dataclass(frozen=True)
class Mode:
    """Solver constants of one mode.

    levels are the error magnitudes for q = 0 (and 8), 1 (7), 2 (6) and 3 (5), in steps of
    step_mv. b_eighths is b/a per level in eighths. alpha_weight is α_s/(1-α_s) with ten
    fractional bits, and scale is a/(1-α_s) times one step times 16 with 14 fractional bits.
    half_step applies k's fraction below one unit. "second_edge" turns the top unit on from the
    fall of clk_upd to its next rise for k's first fractional bit, half a unit on average.
    "half_units" stands for an array of half-width units that switch with the others. Three
    more forms were only calculated: "quarter" adds a half-width unit 62 on the second edge for
    the second fractional bit, "dither" adds a second whole unit on the second edge for the
    carry of an accumulator on the lower three bits of k[n-1], and "exact" applies the whole
    fraction on the second edge.
    """

    a: float
    alpha_s: float
    levels: tuple
    b_eighths: tuple
    accumulator: bool = False
    step_mv: int = 1
    start_step: int = 4
    start_slow_step: int = 2
    half_step: str = ""

    def scale(self, ld_en=True):
        divisor = (1 - self.alpha_s) if ld_en else 1.0
        return round(self.a / divisor * self.step_mv * 1e-3 * 16 * 2**14)

    @property
    def levels_mv(self):
        return tuple(level * self.step_mv for level in self.levels)

    @property
    def alpha_weight(self):
        return round(self.alpha_s / (1 - self.alpha_s) * 1024)


@dataclass(frozen=True)
class Structure:
    fast: Mode
    eco: Mode
    clamp: str = "low"


# Solver as landed first: a 1.2, b 0.9, levels 100, 46, 22 and 4 mV, b dropped after a clamp
FIRST_CUT = Structure(
    fast=Mode(1.2, 0.25, (50, 23, 11, 2), (6, 6, 6, 6), step_mv=2),
    eco=Mode(1.2, 0.05, (50, 23, 11, 2), (6, 6, 6, 6), step_mv=2, start_step=2, start_slow_step=1),
    clamp="drop",
)


# Solver chosen by the calculation: the same levels and b shares in both modes, and the
# economy step halved by the top unit on the second edge
CHOSEN = Structure(
    fast=Mode(1.0, 1 / 3, (80, 48, 20, 6), (3, 5, 5, 7), start_step=6),
    eco=Mode(1.0, 0.05, (80, 48, 20, 6), (3, 5, 5, 7), start_step=2, start_slow_step=1,
             half_step="second_edge"),
    clamp="low",
)


# Integer solver

def table(mode, word, ld_en=True):
    """Level magnitudes T_j in sixteenths, for one word."""
    gain = word * mode.scale(ld_en)
    return tuple((gain * level + 8192) >> 14 for level in mode.levels)


def b_shares(mode, levels):
    """b magnitudes B_j = T_j b_j / a, rounded to sixteenths."""
    return tuple((level * eighths + 4) >> 3 for level, eighths in zip(levels, mode.b_eighths))


def signed(values, q):
    """Signed entry of a four-magnitude table for comparator count q."""
    if q == 4:
        return 0
    magnitude = values[min(q, 8 - q)]
    return magnitude if q < 4 else -magnitude


def half_units(form, k, k_last, state):
    """Units on the second edge for a form of the economy step, each conducting half a cycle."""
    if not form:
        return 0
    half = (k >> 3) & 1
    if form == "quarter":
        return half + 0.5 * ((k >> 2) & 1)
    if form == "dither":
        total = state.remainder + (k_last & 7)
        state.remainder = total & 7
        return half + (total >> 3)
    if form == "exact":
        return (k & 15) / 8
    return half


class Solver:
    """Integer model of rtl/solver.sv, k in sixteenths of a unit.

    step() takes the count q sampled at clk_cmp and the pins sampled at clk_upd, which
    rule the cycle after next, and returns k and the number of units turned on. half is
    k's first fractional bit where the mode that follows the edge applies it as half a unit.
    """

    def __init__(self, structure, start=True):
        self.structure = structure
        self.soft_start = start
        self.reset()

    def reset(self):
        self.k = 0
        self.k_last = 0
        self.clamped = False
        self.pins = (False, False)
        self.mode = (False, False)
        self.mode_last = (False, False)
        self.levels = (0, 0, 0, 0)
        self.b_terms = (0, 0, 0, 0)
        self.b_limits = (0, 0, 0, 0)
        self.q_last = 4
        self.fraction = 0
        self.carry = 0
        self.half = 0
        self.remainder = 0
        self.starting = self.soft_start

    def mode_constants(self, mode):
        fast, _ = mode
        return self.structure.fast if fast else self.structure.eco

    def request(self, q):
        """Request of this cycle before saturation."""
        structure = self.structure
        constants = self.mode_constants(self.mode)

        # Soft start, a fixed step a cycle until vout reaches the dead zone
        if self.starting:
            if q == 0:
                return self.k + constants.start_step
            if q < 4:
                return self.k + constants.start_slow_step
            return self.k + signed(self.levels, q)

        # History cleared on a mode change
        if self.mode != self.mode_last:
            return self.k + signed(self.levels, q)

        # Take back the last level's b share. After a clamp at 0 only k[n-2] was taken
        # away, so at most that comes back (or nothing, in the first cut).
        b_term = signed(self.b_terms, self.q_last)
        if self.clamped:
            b_term = 0 if structure.clamp == "drop" else signed(self.b_limits, self.q_last)

        # Loop-delay term on applied values
        weight = constants.alpha_weight if self.mode[1] else 0
        alpha_term = ((self.k - self.k_last) * weight + 512) >> 10
        return self.k - b_term - alpha_term + signed(self.levels, q)

    def step(self, q, fast=True, ld_en=True, gs_fast=371, gs_eco=93):
        request = self.request(q)
        self.starting = self.starting and q < 4
        self.clamped = request < 0 or (request > K_MAX and self.structure.clamp == "drop")
        self.b_limits = tuple(min(self.k, share) for share in self.b_terms)
        self.k_last = self.k
        self.k = min(max(request, 0), K_MAX)
        self.q_last = q

        units = self.k >> 4

        # First-order accumulator on the fraction of k[n-1]
        if self.mode_constants(self.mode).accumulator:
            units = min(units + self.carry, UNITS)
            total = self.fraction + (self.k_last & 15)
            self.fraction = total & 15
            self.carry = total >> 4

        # The pins pass one register before the table and the mode take them
        self.mode_last = self.mode
        self.mode = self.pins
        self.pins = (bool(fast), bool(ld_en))
        constants = self.mode_constants(self.mode)
        self.b_terms = b_shares(constants, self.levels)
        self.levels = table(constants, gs_fast if self.mode[0] else gs_eco, self.mode[1])

        # Half unit, under the mode that takes over at this edge
        self.half = half_units(constants.half_step, self.k, self.k_last, self)
        return self.k, units


# Linear loop

def characteristic(r, alpha_t, alpha_s, a, b):
    """(z-1)^2 ((1-α_s) z + α_s) + r ((1-α_t) z + α_t)(a z - b), highest power first."""
    plant = np.polymul(np.polymul([1, -1], [1, -1]), [1 - alpha_s, alpha_s])
    gain = r * np.polymul([1 - alpha_t, alpha_t], [a, -b])
    return np.polyadd(plant, gain)


def radius(r, alpha_t, alpha_s, a, b):
    """Largest pole radius of the linear loop."""
    return float(np.max(np.abs(np.roots(characteristic(r, alpha_t, alpha_s, a, b)))))


def linear_response(r, alpha_t, alpha_s, a, b, cycles, load=1.0):
    """Error e[n] = vref - V[n] of the loop without quantization after a load step at n = 0.

    Voltages are in unit-cycles (I_D T / C_L of the typical unit), so G_S is 1:
        V[n+1] = V[n] + r (α_t k[n-1] + (1 - α_t) k[n]) - load
        k[n] = k[n-1] + (a e[n] - b e[n-1] - α_s (k[n-1] - k[n-2])) / (1 - α_s)
    """
    error = [0.0]
    k = [0.0, 0.0]
    for _ in range(cycles):
        e_last = error[-2] if len(error) > 1 else 0.0
        k.append(k[-1] + (a * error[-1] - b * e_last - alpha_s * (k[-1] - k[-2])) / (1 - alpha_s))
        delivered = r * (alpha_t * k[-2] + (1 - alpha_t) * k[-1])
        error.append(error[-1] - delivered + load)
    return np.array(error)


# Sampled loop

@dataclass
class Run:
    """One transient of the sampled loop, vout sampled SUBSTEPS times a cycle."""

    time: np.ndarray
    vout: np.ndarray
    samples: list = field(default_factory=list)
    seen: list = field(default_factory=list)
    units: list = field(default_factory=list)
    load: np.ndarray = None


def unit_current(corner, vout):
    """Unit current at vout, linear around 0.9 V and limited to three times its value."""
    factor = 1 + corner.slope * (vout - 0.9)
    return corner.unit_current * min(max(factor, 0.0), 3.0)


def seed_number(name):
    """Integer seed from a readable seed name."""
    return zlib.crc32(name.encode())


def comparator_thresholds(corner, vref=VREF):
    """Trip points of the eight comparators in V above vref, offsets included.

    The ladder sets each threshold as a ratio of vref, so it scales with vref. The offsets
    are the comparators' own and do not.
    """
    return np.array(corner.thresholds_mv) * 1e-3 * vref / VREF + np.array(corner.offsets_mv) * 1e-3


def simulate(structure, corner, mode_name, load, cycles, vout0=VREF, units0=0, k0=None, start=False,
             resistive=None, vref=VREF, word=None, reset_cycles=0, noise_seed="comparator-noise",
             schedule=None, record=None, taps0=None):
    """Run the loop for a number of cycles.

    load(t) gives the load current in A. resistive, if given, is a load resistance in ohm
    added to it. The run starts with vout at vout0 and units0 headers on, and the solver is
    held in reset for the first reset_cycles cycles. schedule, if given, lists for every
    cycle the clock's mode and the fast pin, for a change of mode. record, if given, gets the
    solver's inputs and k of every clocked cycle as (q, fast, ld_en, gs_fast, gs_eco, k).
    taps0, if given, is what the lagging comparators see at the start in place of vout.
    """
    if schedule is None:
        schedule = [(mode_name, mode_name == "fast")] * cycles
    words = dict(corner.words)
    if word is not None:
        words[mode_name] = word
    thresholds = comparator_thresholds(corner, vref)
    late = corner.latch_ns >= corner.compare_ns
    noise = np.random.default_rng(seed_number(noise_seed))

    solver = Solver(structure, start=start)
    if k0 is not None:
        fast = schedule[0][1]
        solver.k = solver.k_last = k0
        solver.pins = solver.mode = solver.mode_last = (fast, True)
        solver.levels = table(solver.mode_constants(solver.mode), words["fast" if fast else "eco"])
        solver.b_terms = b_shares(solver.mode_constants(solver.mode), solver.levels)
        solver.b_limits = tuple(min(k0, share) for share in solver.b_terms)
        solver.starting = False
        solver.half = half_units(solver.mode_constants(solver.mode).half_step, k0, k0, solver)
    units = units0
    half = solver.half
    half_step = structure.eco.half_step
    domain = vout0
    points = sum(SUBSTEPS[clock] for clock, _ in schedule[:cycles]) + 1
    time = np.empty(points)
    vout = np.empty(points)
    drawn = np.empty(points)
    run = Run(time, vout)
    run.load = drawn

    def load_at(t, v):
        current = load(t) + v / corner.string_ohm
        if resistive:
            current += v / resistive
        return current

    # Count the half unit's share of a stretch of the cycle, given as fractions of it. On the
    # second edge the top unit conducts from the fall of clk_upd to its next rise, which puts
    # the old bit ahead of the update and the new bit in the cycle's second half.
    def half_share(start, stop, alpha_t, old, new):
        if half_step == "half_units":
            before = min(max((alpha_t - start) / (stop - start), 0.0), 1.0)
            return 0.5 * (before * old + (1 - before) * new)
        early = min(max((alpha_t - start) / (stop - start), 0.0), 1.0)
        late = min(max((stop - 0.5 - alpha_t) / (stop - start), 0.0), 1.0)
        return early * old + late * new

    def half_at(moment, alpha_t, old, new):
        if half_step == "half_units":
            return 0.5 * (old if moment <= alpha_t else new)
        return old if moment <= alpha_t else (new if moment > 0.5 + alpha_t else 0)

    # The comparators see vout through the ladder's vout string, its twin and the arms, each
    # with its own lag
    header = (units + half_at(0.0, 1.0, half, half)) * unit_current(corner, domain)
    time[0] = 0.0
    drawn[0] = load(0.0)
    vout[0] = domain + R_GRID * (header - load_at(0.0, domain))
    taps = np.full(8, vout[0] if taps0 is None else taps0)
    lagging = np.array(corner.lag_ns) > 0
    q_before = 4
    index = 0
    start_time = 0.0
    for n, (clock, fast) in enumerate(schedule[:cycles]):
        period = PERIOD[clock]
        substeps = SUBSTEPS[clock]
        dt = period / substeps
        alpha_t = corner.update_ns * 1e-9 / period
        follow = np.array([1 - np.exp(-dt / (lag * 1e-9)) if lag > 0 else 1.0 for lag in corner.lag_ns])

        # Sample at the edge
        present = units + half_at(0.0, alpha_t, half, half)
        sensed = domain + R_GRID * (present * unit_current(corner, domain) - load_at(start_time, domain))
        seen = np.where(lagging, taps, sensed)
        if corner.noise_mv > 0:
            seen = seen + noise.normal(0.0, corner.noise_mv * 1e-3, 8)
        q_now = int(np.count_nonzero(seen - vref > thresholds))
        q = q_before if late else q_now
        q_before = q_now
        if n < reset_cycles:
            units_new, half_new = units, half
        else:
            k, units_new = solver.step(q, fast, True, words["fast"], words["eco"])
            half_new = solver.half
            if record is not None:
                record.append((q, int(fast), 1, words["fast"], words["eco"], k))
        run.samples.append(sensed)
        run.seen.append(seen)
        run.units.append(units_new)

        # Integrate the cycle, headers switching alpha_t into it
        for i in range(substeps):
            t0 = start_time + i * dt
            before = min(max(alpha_t * substeps - i, 0.0), 1.0)
            count = before * units + (1 - before) * units_new + half_share(i / substeps, (i + 1) / substeps,
                                                                          alpha_t, half, half_new)
            current = count * unit_current(corner, domain) - load_at(t0 + dt / 2, domain)
            domain += current * dt / corner.decap
            index += 1
            time[index] = t0 + dt
            drawn[index] = load(t0 + dt)
            after = units if alpha_t * substeps > i + 1 else units_new
            after += half_at((i + 1) / substeps, alpha_t, half, half_new)
            vout[index] = domain + R_GRID * (after * unit_current(corner, domain) - load_at(t0 + dt, domain))
            taps += (vout[index] - taps) * follow
        units, half = units_new, half_new
        start_time += period
    return run


# Figures

def steady_units(corner, current):
    return min(UNITS, int(round(current / corner.unit_current)))


def settled_state(structure, corner, mode_name, current, cycles=60):
    """k and vout after a run at a constant load, to start a step from."""
    k0 = steady_units(corner, current) * 16
    run = simulate(structure, corner, mode_name, lambda t: current, cycles, k0=k0, units0=k0 >> 4)
    return run


def step_run(structure, corner, mode_name, low, high, phase, hold=20, warm=30):
    """A low to high load step with a 1 ns edge, phase seconds after a sampling edge."""
    period = PERIOD[mode_name]
    step = (warm + phase / period) * period
    k0 = steady_units(corner, low) * 16

    def load(t):
        if t < step:
            return low
        return low + (high - low) * min((t - step) / 1e-9, 1.0)

    run = simulate(structure, corner, mode_name, load, warm + hold + 1, k0=k0, units0=k0 >> 4)
    stop = step + hold * period
    return run, step, stop


def step_figures(structure, corner, mode_name, low, high, phases=16, hold=20):
    """Droop and settling over step phases, with the bench's measure."""
    period = PERIOD[mode_name]
    droops, settles = [], []
    for index in range(phases):
        phase = (0.3e-9 + index * period / phases) % period
        run, step, stop = step_run(structure, corner, mode_name, low, high, phase, hold)
        droops.append(measure.droop(run.time, run.vout, step, period, stop))
        settles.append(measure.settle_cycles(run.time, run.vout, step, period, stop))
    return {"droop_mv": max(droops) * 1e3, "settle": max(settles), "settle_mean": float(np.mean(settles)),
            "settles": settles}


def steady_figures(structure, corner, mode_name, current, cycles=160, window=100, vref=VREF):
    """Peak-to-peak ripple and mean |vout - vref| at a constant load."""
    period = PERIOD[mode_name]
    k0 = steady_units(corner, current) * 16
    run = simulate(structure, corner, mode_name, lambda t: current, cycles, k0=k0, units0=k0 >> 4, vref=vref)
    keep = run.time >= (cycles - window) * period
    ripple = float(np.ptp(run.vout[keep]))
    traces = {"time": run.time, "v(vout)": run.vout, "v(vref)": np.full_like(run.vout, vref)}
    error = measure.error_figure(traces, window * period)["error_mv"]
    signed_error = float(np.mean(run.vout[keep]) - vref)
    return {"ripple_mv": ripple * 1e3, "error_mv": error, "signed_mv": signed_error * 1e3}


def startup_figures(structure, corner, mode_name="fast", resistive=450.0, vref=VREF, cycles=300, word=None):
    """Peak above vref and cycles until vout first comes within 10 mV of vref, from reset."""
    period = PERIOD[mode_name]
    if word is None:
        word = round(corner.words[mode_name] / (1 + corner.slope * (vref - 0.9)))
    run = simulate(structure, corner, mode_name, lambda t: 0.0, cycles, vout0=0.0, start=True,
                   resistive=resistive, vref=vref, word=word)
    overshoot = float(np.max(run.vout) - vref)
    inside = np.nonzero(np.abs(run.vout - vref) <= measure.BAND_V)[0]
    start = run.time[inside[0]] / period if len(inside) else float(cycles + 1)
    return {"overshoot_mv": overshoot * 1e3, "start_cycles": start}


# Report

LOADS = {"fast": (0.5e-3, 2e-3, 4.5e-3), "eco": (0.1e-3, 0.5e-3, 1e-3)}
STEPS = {"fast": (0.5e-3, 4.5e-3), "eco": (0.1e-3, 1e-3)}


def report(structure, corners=("typ", "slow", "fast"), modes=("fast", "eco"), phases=16, table=None):
    rows = []
    for mode_name in modes:
        for name in corners:
            corner = (table or CORNERS)[name]
            row = {"mode": mode_name, "corner": name}
            row.update(step_figures(structure, corner, mode_name, *STEPS[mode_name], phases))
            for current in LOADS[mode_name]:
                row[f"ripple_{current * 1e3:g}"] = steady_figures(structure, corner, mode_name, current)["ripple_mv"]
            for current in (0.1e-3, 0.5e-3):
                row[f"error_{current * 1e3:g}"] = steady_figures(structure, corner, mode_name, current)["error_mv"]
            rows.append(row)
    return rows


def print_rows(rows, stream=sys.stdout):
    print("| mode | corner | settle (cycles) | settle mean | droop (mV) | ripple (mV p-p) | "
          "mean error 0.1 / 0.5 mA (mV) |", file=stream)
    print("|---|---|---|---|---|---|---|", file=stream)
    for row in rows:
        ripples = " / ".join(f"{value:.1f}" for key, value in row.items() if key.startswith("ripple_"))
        print(f"| {row['mode']} | {row['corner']} | {row['settle']} | {row['settle_mean']:.2f} | "
              f"{row['droop_mv']:.1f} | {ripples} | {row['error_0.1']:.1f} / {row['error_0.5']:.1f} |",
              file=stream)


def startup_table(structure, stream=sys.stdout):
    """Overshoot and start time from reset, with the startup bench's 450 ohm and with no load."""
    print("| corner | vref (V) | load | overshoot (mV) | cycles to 10 mV |", file=stream)
    print("|---|---|---|---|---|", file=stream)
    for name, corner in CORNERS.items():
        top = 0.93 if name == "slow" else 1.0
        for vref in sorted({0.8, 0.9, top}):
            for resistive in (450.0, None):
                figures = startup_figures(structure, corner, "fast", resistive, vref)
                load = "450 ohm" if resistive else "none"
                print(f"| {name} | {vref:.2f} | {load} | {figures['overshoot_mv']:.1f} | "
                      f"{figures['start_cycles']:.0f} |", file=stream)


def error_sweep(structure, stream=sys.stdout):
    """Worst mean |vout - vref| over vref 0.8 V to vref_top and 0.1 to 4.5 mA, fast mode."""
    worst, where = 0.0, None
    for name, corner in CORNERS.items():
        for vref in (0.8, 0.9, 0.93 if name == "slow" else 1.0):
            word = round(corner.words["fast"] / (1 + corner.slope * (vref - 0.9)))
            moved = replace(corner, words={"fast": word, "eco": corner.words["eco"]})
            for current in (0.1e-3, 0.5e-3, 1e-3, 2e-3, 3e-3, 4.5e-3):
                error = steady_figures(structure, moved, "fast", current, vref=vref)["error_mv"]
                print(f"{name} vref {vref:.2f} V {current * 1e3:g} mA: {error:.1f} mV", file=stream)
                if error > worst:
                    worst, where = error, (name, vref, current)
    print(f"worst mean error {worst:.1f} mV at {where[0]}, vref {where[1]:.2f} V, {where[2] * 1e3:g} mA",
          file=stream)
    return worst


# Economy step

def at_vref(corner, vref):
    """The corner with both words scaled from vout 0.9 V to vref by the unit current's slope."""
    scale = 1 + corner.slope * (vref - 0.9)
    return replace(corner, words={mode: round(word / scale) for mode, word in corner.words.items()})


def change_to_economy(structure, corner, vref=VREF, current=1e-3):
    """Settling after the change to economy mode at a constant load, with the bench's order.

    fast is cleared two fast cycles before the clock slows, and the economy clock runs 21
    cycles, as in the mode-change bench.
    """
    schedule = [("fast", True)] * 30 + [("fast", False)] * 2 + [("eco", False)] * 21
    k0 = steady_units(corner, current) * 16
    run = simulate(structure, corner, "fast", lambda t: current, len(schedule), k0=k0, units0=k0 >> 4,
                   vout0=vref, vref=vref, schedule=schedule)
    change = 30 * PERIOD["fast"]
    stop = float(run.time[-1])
    period = PERIOD["eco"]
    return {"settle": measure.settle_cycles(run.time, run.vout, change, period, stop),
            "droop_mv": measure.droop(run.time, run.vout, change, PERIOD["fast"], stop) * 1e3}


ECONOMY_LOADS = tuple(np.linspace(0.1e-3, 1e-3, 10))
CHANGE_LOADS = tuple(np.linspace(0.9e-3, 1.1e-3, 9))


def economy_row(structure, name, vref):
    """Worst ripple and mean error over 0.1 to 1 mA, and the settling after changes to economy
    mode at nine loads from 0.9 to 1.1 mA, which place the load differently between two steps."""
    corner = at_vref(CORNERS[name], vref)
    steady = [steady_figures(structure, corner, "eco", current, vref=vref) for current in ECONOMY_LOADS]
    settles = [change_to_economy(structure, corner, vref, current)["settle"] for current in CHANGE_LOADS]
    return {"corner": name, "vref": vref, "ripple_mv": max(row["ripple_mv"] for row in steady),
            "ripple_median_mv": float(np.median([row["ripple_mv"] for row in steady])),
            "error_mv": max(row["error_mv"] for row in steady), "settle": max(settles),
            "settled": sum(settle <= 6 for settle in settles), "at_1ma": settles[len(settles) // 2]}


def economy_table(structures, workers=3, stream=sys.stdout):
    """The economy-mode figures of each remedy at every corner and at vref 0.8, 0.9 V and vref_top."""
    from multiprocessing import Pool

    cases = [(label, structure, name, vref) for label, structure in structures for name in ("typ", "slow", "fast")
             for vref in (0.8, 0.9, 0.93 if name == "slow" else 1.0)]
    with Pool(workers) as pool:
        rows = pool.starmap(economy_row, [case[1:] for case in cases])
    print("| remedy | corner | vref (V) | ripple, worst / median (mV p-p) | mean error (mV) | "
          "settling at 1 mA (cycles) | worst of nine loads | loads within 6 cycles |", file=stream)
    print("|---|---|---|---|---|---|---|---|", file=stream)
    for (label, *_), row in zip(cases, rows):
        print(f"| {label} | {row['corner']} | {row['vref']:.2f} | {row['ripple_mv']:.1f} / {row['ripple_median_mv']:.1f} | "
              f"{row['error_mv']:.1f} | {row['at_1ma']} | {row['settle']} | {row['settled']} of 9 |", file=stream)


def fast_ripple_table(structure, stream=sys.stdout):
    """Fast-mode ripple at 0.1 to 4.5 mA over vref, which the economy step leaves as it was."""
    currents = (0.1e-3, 0.5e-3, 1e-3, 2e-3, 3e-3, 4.5e-3)
    print("| corner | vref (V) | " + " | ".join(f"{current * 1e3:g} mA" for current in currents) + " |", file=stream)
    print("|---" * (len(currents) + 2) + "|", file=stream)
    for name in ("typ", "slow", "fast"):
        for vref in (0.8, 0.9, 0.93 if name == "slow" else 1.0):
            corner = at_vref(CORNERS[name], vref)
            ripples = [steady_figures(structure, corner, "fast", current, vref=vref)["ripple_mv"] for current in currents]
            print(f"| {name} | {vref:.2f} | " + " | ".join(f"{ripple:.1f}" for ripple in ripples) + " |", file=stream)


def economy_form(form):
    return replace(CHOSEN, eco=replace(CHOSEN.eco, half_step=form))


REMEDIES = [
    ("none", economy_form("")),
    ("second edge", CHOSEN),
    ("half-width units", economy_form("half_units")),
    ("second edge, half-width unit 62", economy_form("quarter")),
    ("second edge, dithered second unit", economy_form("dither")),
    ("second edge, whole fraction", economy_form("exact")),
]


# Large-signal margin

def ramp_tail(structure, corner, vref, current, word, cycles=50):
    """Worst |vout - vref| over the last 15 samples after a start into a 30 ns load ramp."""
    moved = replace(corner, words={"fast": word, "eco": corner.words["eco"]})
    run = simulate(structure, moved, "fast", lambda t: current * min(max((t - 10e-9) / 30e-9, 0.0), 1.0),
                   cycles, vout0=vref, start=True, vref=vref)
    return float(np.max(np.abs(np.array(run.samples[-15:]) - vref))) * 1e3


def ramp_error(structure, corner, vref, current, word):
    """Mean |vout - vref| from 90 to 170 ns after a start 8 mV high into a load ramped in from
    10 to 40 ns, the regulation bench's window when the b shares were chosen. That window held
    part of the recovery from the load's arrival, which the bench now leaves out."""
    moved = replace(corner, words={"fast": word, "eco": corner.words["eco"]})
    run = simulate(structure, moved, "fast", lambda t: current * min(max((t - 10e-9) / 30e-9, 0.0), 1.0),
                   17, vout0=vref + 0.008, start=True, vref=vref)
    keep = run.time >= 90e-9
    return float(np.mean(np.abs(run.vout[keep] - vref))) * 1e3


def window_table(structures, stream=sys.stdout):
    """The regulation bench's earlier window at the slow corner, where the inner band crawls."""
    slow = CORNERS["slow"]
    cases = [(0.8, 4.5e-3, 476), (0.93, 1e-3, 756), (0.93, 0.1e-3, 756)]
    print("| structure | " + " | ".join(f"{vref:.2f} V, {current * 1e3:g} mA" for vref, current, _ in cases)
          + " |", file=stream)
    print("|---" * (len(cases) + 1) + "|", file=stream)
    for label, structure in structures:
        errors = [ramp_error(structure, slow, vref, current, word) for vref, current, word in cases]
        print(f"| {label} | " + " | ".join(f"{error:.1f} mV" for error in errors) + " |", file=stream)


def margin_table(structures, stream=sys.stdout):
    """Ramp to 4.5 mA at vref 0.8 V, slow corner, with the update or the lag made longer."""
    slow = CORNERS["slow"]
    cases = [("as measured", slow), ("update 5.5 ns", replace(slow, update_ns=5.5)),
             ("lag 4 and 6 ns", replace(slow, lag_ns=(4.0,) * 4 + (6.0,) * 4))]
    print("| structure | " + " | ".join(name for name, _ in cases) + " |", file=stream)
    print("|---" * (len(cases) + 1) + "|", file=stream)
    for label, structure in structures:
        tails = [ramp_tail(structure, corner, 0.8, 4.5e-3, 476) for _, corner in cases]
        print(f"| {label} | " + " | ".join(f"{tail:.0f} mV" for tail in tails) + " |", file=stream)


# Structure search

def drawn_mode(rng):
    """A fast-mode set: levels in mV, b/a in eighths, a and α_s as built."""
    levels = (rng.choice(range(60, 124, 4)), rng.choice(range(20, 52, 4)), rng.choice(range(8, 24, 2)),
              rng.choice((2, 4, 6)))
    b_eighths = (rng.randint(0, 8), rng.randint(0, 8), rng.randint(0, 7), rng.randint(3, 7))
    return Mode(rng.choice((0.75, 0.875, 1.0)), rng.choice((0.125, 0.1875, 0.25)), levels, b_eighths,
                start_step=6)


def screen(mode, phases):
    """Worst settling over the corners, then ripple and mean error where it settles."""
    structure = replace(CHOSEN, fast=mode)
    settle, mean = 0, 0.0
    for name in ("fast", "slow", "typ"):
        figures = step_figures(structure, CORNERS[name], "fast", *STEPS["fast"], phases)
        settle, mean = max(settle, figures["settle"]), max(mean, figures["settle_mean"])
        if settle > 8:
            return {"settle": settle, "score": 100.0 + settle}
    corners = [CORNERS[name] for name in ("fast", "slow", "typ")]
    ripple = max(steady_figures(structure, corner, "fast", current)["ripple_mv"]
                 for corner in corners for current in LOADS["fast"])
    light = max(steady_figures(structure, corner, "fast", current)["error_mv"]
                for corner in corners for current in (0.1e-3, 0.5e-3))
    error = max(light, max(steady_figures(structure, corner, "fast", current)["error_mv"]
                           for corner in corners for current in (1e-3, 2e-3, 3e-3, 4.5e-3)))

    # Lightest load at vref 1.0 V on the fast corner, the worst case of the mean error
    hot = replace(CORNERS["fast"], words={"fast": 296, "eco": 63})
    error_top = steady_figures(structure, hot, "fast", 0.1e-3, vref=1.0)["error_mv"]
    score = (settle + 0.3 * max(0.0, ripple - 10) + max(0.0, light - 6) + 0.1 * mean
             + 2 * max(0.0, error - 8) + 2 * max(0.0, error_top - 8))
    return {"settle": settle, "mean": mean, "ripple": ripple, "error": error, "error_top": error_top,
            "score": score}


def rank(modes, score, keep, workers):
    """Screen sets on four step phases and rank the best on sixteen, lowest score first."""
    from multiprocessing import Pool

    with Pool(workers) as pool:
        first = pool.starmap(score, [(mode, 4) for mode in modes], chunksize=8)
    ranked = sorted(zip(first, modes), key=lambda pair: pair[0]["score"])[:keep]
    print(f"model: ranking the best {len(ranked)} on 16 phases", file=sys.stderr)
    with Pool(workers) as pool:
        second = pool.starmap(score, [(mode, 16) for _, mode in ranked], chunksize=4)
    return sorted(zip(second, [mode for _, mode in ranked]), key=lambda pair: pair[0]["score"])


def search(count, seed="structure-search-4", keep=60, workers=3):
    """Draw sets, screen them on four step phases and rank the best on sixteen."""
    import random

    rng = random.Random(seed)
    modes = [drawn_mode(rng) for _ in range(count)]
    print(f"model: screening {count} sets on 4 phases", file=sys.stderr)
    return rank(modes, screen, keep, workers)


# Corners at the latency targets

NOMINAL_MV = (-64.0, -32.0, -16.0, -6.0, 6.0, 16.0, 32.0, 64.0)
LAG_TARGET_NS = 1.0
EN_TARGET_NS = 0.7


def at_targets(supply, unit_ua, slope, words, lags_ns, update_ns, latch_ns, compare_ns, string_kohm, lag_scale):
    """A corner with nominal thresholds, its lags scaled by lag_scale and the update given.

    lags_ns holds the earlier bank's two groups, the lower four comparators and the upper four.
    """
    lags = (lags_ns[0],) * 4 + (lags_ns[1],) * 4
    return Corner(supply, unit_ua * 1e-6, update_ns, NOMINAL_MV, slope, words,
                  tuple(lag * lag_scale for lag in lags), latch_ns=latch_ns, compare_ns=compare_ns,
                  string_ohm=string_kohm * 1e3)


# Block figures of the current tree (commit c40adb1): unit_current, ladder_lag and
# strongarm_decision from the runs of the Latency note and from signoff sim
# build/targets/crossings.toml unit_current ladder_lag strongarm_decision delay_line --corner
# fast_hot_low,fast_wcs,slow_bcs -j 2 --out build/targets/sim (the crossings of make crossings).
# The thresholds are at nominal, the lags are scaled so that the slow corner's worst is 1.0 ns,
# and clk_upd to en is scaled by 0.7/1.469, its target over its routed figure at slow. The update
# is the step bench's update_ns (typ 4.52 and fast 3.77 ns, signoff sim signoff/ldo.toml step_fast
# --corner typ,fast) less that saving; at slow and slow_cold it is the target itself (5.3 and
# 5.7 ns). At the other crossings it is the blocks' sum (clock buffer, clk_upd, scaled en delay of
# the STA corner of the same supply, driver) plus the 0.36 ns by which the step exceeds that sum at
# slow (0.16 ns at fast for fast_wcs).
LAG_SCALE = LAG_TARGET_NS / 5.212
SLOW_WORDS = {"fast": 652, "eco": 163}
FAST_WORDS = {"fast": 253, "eco": 63}
TARGETS = {
    "typ": at_targets(1.20, 269.7, -2.27, {"fast": 371, "eco": 93}, (2.21, 4.36), 4.03, 0.38, 1.21, 19.96, LAG_SCALE),
    "slow": at_targets(1.08, 119.7, -4.32, SLOW_WORDS, (2.51, 5.21), 5.3, 0.62, 1.59, 22.40, LAG_SCALE),
    "fast": at_targets(1.32, 534.2, -1.46, FAST_WORDS, (1.95, 3.65), 3.44, 0.24, 0.99, 17.80, LAG_SCALE),
    "slow_cold": at_targets(1.08, 134.7, -4.11, SLOW_WORDS, (2.46, 5.09), 5.7, 0.80, 2.00, 21.75, LAG_SCALE),
    "fast_hot_low": at_targets(1.08, 185.6, -4.54, SLOW_WORDS, (1.99, 3.74), 4.60, 0.36, 1.15, 18.38, LAG_SCALE),
    "fast_wcs": at_targets(1.32, 534.2, -1.46, FAST_WORDS, (2.48, 5.15), 4.10, 0.25, 1.18, 21.72, LAG_SCALE),
    "slow_bcs": at_targets(1.08, 119.7, -4.32, SLOW_WORDS, (1.97, 3.69), 4.77, 0.62, 1.41, 18.35, LAG_SCALE),
}


def target_rows(structure, phases=16, corners=None):
    """The calculation's table of the fast-mode step at the target corners."""
    return report(structure, tuple(corners or TARGETS), ("fast",), phases, TARGETS)


def target_score(mode, phases):
    """Worst and mean settling over the target corners, with droop, ripple and light-load error."""
    structure = replace(CHOSEN, fast=mode)
    rows = []
    for name in TARGETS:
        rows += target_rows(structure, phases, [name])
        if rows[-1]["settle"] > 8:
            return {"settle": rows[-1]["settle"], "score": 100.0 + rows[-1]["settle"]}
    settle = max(row["settle"] for row in rows)
    mean = max(row["settle_mean"] for row in rows)
    droop = max(row["droop_mv"] for row in rows)
    ripple = max(value for row in rows for key, value in row.items() if key.startswith("ripple_"))
    light = max(max(row["error_0.1"], row["error_0.5"]) for row in rows)
    score = settle + 0.5 * mean + 0.3 * max(0.0, ripple - 10) + max(0.0, droop - 90) + max(0.0, light - 8)
    return {"settle": settle, "mean": mean, "droop": droop, "ripple": ripple, "light": light, "score": score}


def drawn_target_mode(rng):
    """A fast-mode set: levels in mV, b/a in eighths and a; α_s stays 1/3, whose weight the RTL shifts in."""
    levels = (rng.choice(range(56, 124, 4)), rng.choice(range(20, 56, 4)), rng.choice(range(8, 26, 2)),
              rng.choice((2, 4, 6, 8)))
    b_eighths = (rng.randint(0, 8), rng.randint(0, 8), rng.randint(0, 7), rng.randint(2, 7))
    return Mode(rng.choice((0.75, 0.875, 1.0, 1.125, 1.25)), 1 / 3, levels, b_eighths, start_step=6)


def target_search(count, seed="target-search-1", keep=40, workers=2):
    """Draw sets, screen them on four phases at the target corners and rank the best on sixteen."""
    import random

    rng = random.Random(seed)
    modes = [CHOSEN.fast] + [drawn_target_mode(rng) for _ in range(count)]
    print(f"model: screening {len(modes)} sets on 4 phases at {len(TARGETS)} target corners", file=sys.stderr)
    return rank(modes, target_score, keep, workers)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sampled-loop figures at every corner and mode.")
    parser.add_argument("--structure", choices=["first", "chosen"], default="chosen")
    parser.add_argument("--phases", type=int, default=16)
    parser.add_argument("--startup", action="store_true", help="print the start from reset instead")
    parser.add_argument("--error", action="store_true", help="print the mean error over vref and load instead")
    parser.add_argument("--economy", action="store_true", help="print the economy step's remedies over vref instead")
    parser.add_argument("--search", type=int, metavar="SETS", help="search this many fast-mode sets instead")
    parser.add_argument("--margin", action="store_true", help="print the large-signal margin at slow instead")
    parser.add_argument("--targets", action="store_true", help="print the fast-mode step at the latency targets instead")
    parser.add_argument("--search-targets", type=int, metavar="SETS", help="search this many sets at the latency targets")
    parser.add_argument("--seed", default="target-search-1", help="seed name of --search-targets")
    parser.add_argument("--fast-set", help="fast-mode set for --targets as a, levels and b/a, e.g. 1.0:80,48,20,6:3,5,5,7")
    args = parser.parse_args(argv)
    structure = FIRST_CUT if args.structure == "first" else CHOSEN

    if args.search_targets:
        for figures, mode in target_search(args.search_targets, args.seed)[:10]:
            print(f"a {mode.a}, levels {mode.levels} mV, b/a {mode.b_eighths} eighths: settle {figures['settle']}, "
                  f"mean {figures.get('mean', 0):.2f}, droop {figures.get('droop', 0):.1f} mV, "
                  f"ripple {figures.get('ripple', 0):.1f} mV, light-load error {figures.get('light', 0):.1f} mV")
        return 0
    if args.targets:
        if args.fast_set:
            a, levels, eighths = args.fast_set.split(":")
            fast = replace(CHOSEN.fast, a=float(a), levels=tuple(int(x) for x in levels.split(",")),
                           b_eighths=tuple(int(x) for x in eighths.split(",")))
            structure = replace(structure, fast=fast)
        print(f"model: fast mode a {structure.fast.a}, levels {structure.fast.levels} mV, b/a {structure.fast.b_eighths} "
              f"eighths, {args.phases} phases, no comparator noise or offsets", file=sys.stderr)
        print_rows(target_rows(structure, args.phases))
        return 0

    if args.search:
        for figures, mode in search(args.search)[:10]:
            print(f"a {mode.a}, α_s {mode.alpha_s}, levels {mode.levels} mV, b/a {mode.b_eighths} eighths: "
                  f"settle {figures['settle']}, "
                  f"mean {figures.get('mean', 0):.2f}, ripple {figures.get('ripple', 0):.1f} mV, "
                  f"mean error {figures.get('error', 0):.1f} mV, at 1.0 V {figures.get('error_top', 0):.1f} mV")
        return 0
    if args.margin:
        wider = replace(CHOSEN, fast=replace(CHOSEN.fast, levels=(96, 48, 20, 6), b_eighths=(2, 5, 4, 7)))
        inner = replace(CHOSEN, fast=replace(CHOSEN.fast, b_eighths=(3, 5, 4, 7)))
        margin_table([("chosen", CHOSEN), ("outer level 96 mV, b 2/8", wider)])
        print(file=sys.stdout)
        window_table([("chosen", CHOSEN), ("b 4/8 on the 20 mV level", inner)])
        return 0
    if args.economy:
        print("model: economy-mode figures of each form of the economy step, then fast-mode ripple", file=sys.stderr)
        economy_table(REMEDIES)
        print(file=sys.stdout)
        fast_ripple_table(structure)
        return 0
    if args.error:
        error_sweep(structure)
        return 0
    if args.startup:
        print(f"model: start from reset, {args.structure} structure", file=sys.stderr)
        startup_table(structure)
        return 0
    print(f"model: {args.structure} structure, {args.phases} step phases", file=sys.stderr)
    print_rows(report(structure, phases=args.phases))
    return 0


if __name__ == "__main__":
    sys.exit(main())
