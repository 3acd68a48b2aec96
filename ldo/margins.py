"""Loop margins under comparator offsets and over the output range"""

import argparse
import random
import sys
from dataclasses import replace
from multiprocessing import Pool

import numpy as np

from ldo import measure, model, quiescent

# Offset sigma of the extracted bank, 30 fixed-seed samples of
# signoff run signoff/comparator_bank.toml (row comparator_offset, commit 554c8d6)
OFFSET_SIGMA_MV = 4.91
DRAWS = tuple(f"bank-draw-{index:02d}" for index in range(1, 21))

NOMINAL_MV = model.NOMINAL_MV
BENCH_PHASES_NS = (0.3, 3.5, 6.8)
PHASES = 16
SETTLE_LIMIT = 6
RIPPLE_LIMIT_MV = 20.0

# Block figures of the current tree, each corner from the model bench's own block runs
# (signoff sim signoff/ldo.toml model --corner CORNER --out build/runs/model_CORNER on commit
# 53f7b8e): unit current and slope, latch, clk_cmp, lags, string and the 100 MHz thresholds.
# The update is the transistor step's update_ns of the same runs, which carries the whole
# array's load.
MEASURED = {
    "typ": model.Corner(1.20, 269.7e-6, 3.927, (-59.46, -31.46, -15.46, -4.46, 7.54, 16.54, 31.54, 61.54),
                        -2.269, {"fast": 371, "eco": 93},
                        (0.7682, 0.6616, 0.5156, 0.3951, 0.3933, 0.5103, 0.6441, 0.7359),
                        latch_ns=0.3675, compare_ns=1.274, string_ohm=40.02e3),
    "slow": model.Corner(1.08, 119.7e-6, 5.932, (-61.08, -32.08, -16.08, -5.58, 6.42, 15.42, 29.92, 59.92),
                         -4.315, {"fast": 652, "eco": 163},
                         (0.8556, 0.7385, 0.5772, 0.4461, 0.4512, 0.5842, 0.7337, 0.8357),
                         latch_ns=0.6089, compare_ns=1.742, string_ohm=44.97e3),
    "fast": model.Corner(1.32, 534.2e-6, 2.756, (-59.82, -32.32, -16.32, -4.82, 7.68, 16.68, 31.68, 61.67),
                         -1.457, {"fast": 253, "eco": 63},
                         (0.6870, 0.5927, 0.4619, 0.3528, 0.3508, 0.4560, 0.5769, 0.6615),
                         latch_ns=0.2323, compare_ns=0.9934, string_ohm=35.73e3),
}


def crossing(base, unit_ua, slope, words, update_ns, latch_ns, compare_ns, lag_ratio, string_ratio, vref_top):
    """A crossing from the corner that shares its transistors, with the crossing runs' own figures.

    The lags and the string of the twin-string ladder were not run at the crossings, so they are
    the base corner's scaled by the ratio that the earlier ladder showed between the two.
    """
    corner = MEASURED[base]
    lags = tuple(lag * lag_ratio[index // 4] for index, lag in enumerate(corner.lag_ns))
    return replace(corner, supply=1.08 if vref_top < 1.0 else 1.32, unit_current=unit_ua * 1e-6, slope=slope,
                   words=words, update_ns=update_ns, latch_ns=latch_ns, compare_ns=compare_ns, lag_ns=lags,
                   string_ohm=corner.string_ohm * string_ratio)


# Crossings: unit current and slope as listed beside the model's TARGETS, latch and clk_cmp from
# the crossings note's table, update_ns from signoff sim build/crossings/crossings.toml step_fast
# --corner slow_cold,fast_hot_low,fast_wcs,slow_bcs -j 3 --out build/crossings/step (commit 2a9b700)
CROSSINGS = {
    "slow_cold": crossing("slow", 134.7, -4.11, model.SLOW_WORDS, 6.04, 0.81, 1.934,
                          (2.46 / 2.51, 5.09 / 5.21), 21.75 / 22.40, 0.93),
    "fast_hot_low": crossing("fast", 185.6, -4.54, model.SLOW_WORDS, 4.39, 0.35, 1.244,
                             (1.99 / 1.95, 3.74 / 3.65), 18.38 / 17.80, 0.93),
    "fast_wcs": crossing("fast", 534.2, -1.46, model.FAST_WORDS, 2.91, 0.23, 1.146,
                         (2.48 / 1.95, 5.15 / 3.65), 21.72 / 17.80, 1.0),
    "slow_bcs": crossing("slow", 119.7, -4.32, model.SLOW_WORDS, 5.78, 0.61, 1.587,
                         (1.97 / 2.51, 3.69 / 5.21), 18.35 / 22.40, 0.93),
}
CORNERS = {**MEASURED, **CROSSINGS}
VREF_TOP = {"typ": 1.0, "slow": 0.93, "fast": 1.0, "slow_cold": 0.93, "fast_hot_low": 0.93, "fast_wcs": 1.0,
            "slow_bcs": 0.93}


def offsets_mv(draw, sigma=OFFSET_SIGMA_MV):
    """Eight comparator offsets of one named draw."""
    return tuple(float(x) for x in np.random.default_rng(model.seed_number(draw)).normal(0.0, sigma, 8))


def with_thresholds(corner, nominal_mv):
    """The corner with another nominal set, keeping each comparator's measured shift from nominal."""
    shifts = np.array(corner.thresholds_mv) - np.array(NOMINAL_MV)
    return replace(corner, thresholds_mv=tuple(float(x) for x in np.array(nominal_mv) + shifts))


# Figures of one case

def settles(structure, corner, phases_s, low=0.5e-3, high=4.5e-3):
    """The step bench's settling count at each phase after a sampling edge."""
    period = model.PERIOD["fast"]
    counts = []
    for phase in phases_s:
        run, step, stop = model.step_run(structure, corner, "fast", low, high, phase)
        counts.append(measure.settle_cycles(run.time, run.vout, step, period, stop))
    return counts


def case_figures(structure, corner, vref=model.VREF, phases=PHASES):
    """Worst settling over the 16 phases and over the bench's three, and the steady state."""
    period = model.PERIOD["fast"]
    spread = [(0.3e-9 + index * period / phases) % period for index in range(phases)]
    bench = [phase * 1e-9 for phase in BENCH_PHASES_NS]
    moved = corner
    if vref != model.VREF:
        moved = replace(corner, words=dict(corner.words, fast=word_at(corner, vref)))
    figures = {"settle": max(settles(structure, moved, spread)) if phases else 0,
               "settle_bench": max(settles(structure, moved, bench))}
    steady = [model.steady_figures(structure, moved, "fast", current, vref=vref) for current in model.LOADS["fast"]]
    figures["ripple_mv"] = max(state["ripple_mv"] for state in steady)
    figures["error_mv"] = max(abs(state["signed_mv"]) for state in steady)
    return figures


def word_at(corner, vref):
    """The fast word that benches/gs_words.inc gives at the corner's vin and vref."""
    return quiescent.gain_words(corner.supply, vref)["gs_fast_word"]


def draw_case(arguments):
    structure, corner, draw, vref, phases = arguments
    if draw:
        corner = replace(corner, offsets_mv=offsets_mv(draw))
    return case_figures(structure, corner, vref, phases)


# Offset table

def summary(name, nominal, drawn):
    settle = [figures["settle"] for figures in drawn]
    bench = [figures["settle_bench"] for figures in drawn]
    ripple = [figures["ripple_mv"] for figures in drawn]
    return {"corner": name, "nominal": nominal["settle"], "nominal_bench": nominal["settle_bench"],
            "nominal_ripple": nominal["ripple_mv"],
            "median": float(np.median(settle)), "worst": max(settle),
            "bench_median": float(np.median(bench)), "bench_worst": max(bench),
            "ripple_median": float(np.median(ripple)), "ripple_worst": max(ripple),
            "ripple_over": sum(value > RIPPLE_LIMIT_MV for value in ripple),
            "settle_over": sum(value > SETTLE_LIMIT for value in settle)}


def offset_table(structure, nominal_mv=NOMINAL_MV, corners=CORNERS, draws=DRAWS, workers=3):
    """Settling and ripple at each corner without offsets and over the named draws."""
    cases = []
    for name, corner in corners.items():
        moved = with_thresholds(corner, nominal_mv)
        cases += [(structure, moved, draw, model.VREF, PHASES) for draw in (None, *draws)]
    return tabulated(cases, [(name, model.VREF) for name in corners], len(draws) + 1, workers)


def print_offsets(rows, stream=sys.stdout):
    print("| corner | no offsets, 16 / 3 phases | 16 phases, median / worst | 3 phases, median / worst | draws over 6 | "
          "ripple, no offsets | ripple, median / worst (mV) | draws over 20 mV |", file=stream)
    print("|---|---|---|---|---|---|---|---|", file=stream)
    for row in rows:
        print(f"| {row['corner']} | {row['nominal']} / {row['nominal_bench']} | {row['median']:g} / {row['worst']} | "
              f"{row['bench_median']:g} / {row['bench_worst']} | {row['settle_over']} | "
              f"{row['nominal_ripple']:.1f} | {row['ripple_median']:.1f} / {row['ripple_worst']:.1f} | "
              f"{row['ripple_over']} |", file=stream)


# Output range and decoupling

def range_table(structure, nominal_mv=NOMINAL_MV, corners=CORNERS, draws=DRAWS[:5], workers=3):
    """Settling and steady state over vref from 0.8 V to vref_top, without offsets and over draws."""
    cases, keys = [], []
    for name, corner in corners.items():
        moved = with_thresholds(corner, nominal_mv)
        for vref in sorted({0.8, 0.85, 0.9, VREF_TOP[name]}):
            keys.append((name, vref))
            cases += [(structure, moved, draw, vref, PHASES) for draw in (None, *draws)]
    return tabulated(cases, keys, len(draws) + 1, workers)


def decap_table(structure, nominal_mv=NOMINAL_MV, corners=CORNERS, decaps_nf=(0.5, 0.75, 1.0, 1.25, 1.35),
                draws=DRAWS[:5], workers=3):
    """The same with the decoupling changed and both words scaled with it, at vref 0.9 V."""
    cases, keys = [], []
    for name, corner in corners.items():
        moved = with_thresholds(corner, nominal_mv)
        for decap in decaps_nf:
            words = {mode: min(round(word * decap), 1023) for mode, word in moved.words.items()}
            scaled = replace(moved, decap=decap * 1e-9, words=words)
            keys.append((name, decap))
            cases += [(structure, scaled, draw, model.VREF, PHASES) for draw in (None, *draws)]
    return tabulated(cases, keys, len(draws) + 1, workers)


def tabulated(cases, keys, size, workers):
    """Summaries of consecutive blocks of cases, the first of each block without offsets."""
    print(f"margins: {len(cases)} cases on {workers} workers", file=sys.stderr, flush=True)
    with Pool(workers) as pool:
        results = pool.map(draw_case, cases, chunksize=2)
    rows = []
    for index, (name, value) in enumerate(keys):
        block = results[index * size:(index + 1) * size]
        row = summary(name, block[0], block[1:])
        row["value"] = value
        row["error_mv"] = block[0]["error_mv"]
        rows.append(row)
    return rows


def print_range(rows, label, stream=sys.stdout):
    print(f"| corner | {label} | settle, no offsets, 16 / 3 phases | settle, 3 phases, median / worst of draws | "
          "ripple, no offsets (mV) | ripple, worst of draws (mV) | mean offset, no offsets (mV) |", file=stream)
    print("|---|---|---|---|---|---|---|", file=stream)
    for row in rows:
        print(f"| {row['corner']} | {row['value']:g} | {row['nominal']} / {row['nominal_bench']} | "
              f"{row['bench_median']:g} / {row['bench_worst']} | {row['nominal_ripple']:.1f} | "
              f"{row['ripple_worst']:.1f} | {row['error_mv']:.1f} |", file=stream)


# Search of thresholds and levels

def drawn_set(rng):
    """Nominal thresholds (inner to outer, mV) and fast-mode levels and b shares."""
    inner = rng.choice((6, 7, 8, 9, 10))
    second = rng.choice(range(max(14, inner + 6), 26, 2))
    third = rng.choice(range(second + 8, 44, 4))
    outer = rng.choice((56, 60, 64, 68, 72))
    thresholds = (-outer, -third, -second, -inner, inner, second, third, outer)
    levels = (rng.choice(range(64, 124, 8)), rng.choice(range(24, 60, 4)), rng.choice(range(8, 26, 2)),
              rng.choice((3, 4, 5, 6, 7, 8)))
    b_eighths = (rng.randint(0, 8), rng.randint(0, 8), rng.randint(0, 7), rng.randint(2, 7))
    return thresholds, replace(model.CHOSEN.fast, levels=levels, b_eighths=b_eighths)


def set_score(arguments):
    """Median settling over the draws on the bench's three phases, and the worst ripple, for ranking."""
    thresholds, mode, corners, draws = arguments
    structure = replace(model.CHOSEN, fast=mode)
    worst_median, worst_ripple, medians = 0.0, 0.0, {}
    for name in corners:
        moved = with_thresholds(CORNERS[name], thresholds)
        drawn = [draw_case((structure, moved, draw, model.VREF, 0)) for draw in draws]
        median = float(np.median([figures["settle_bench"] for figures in drawn]))
        medians[name] = median
        worst_median = max(worst_median, median)
        worst_ripple = max(worst_ripple, max(figures["ripple_mv"] for figures in drawn))
        if worst_median > 9:
            break
    score = worst_median + 0.2 * max(0.0, worst_ripple - RIPPLE_LIMIT_MV) + 0.02 * worst_ripple
    return {"score": score, "median": worst_median, "ripple": worst_ripple, "medians": medians}


def search(count, seed="margin-search-1", keep=16, workers=3, corners=("fast", "typ", "slow")):
    """Screen drawn sets on twelve draws at three corners, and rank the best on every draw and corner."""
    rng = random.Random(seed)
    sets = [(NOMINAL_MV, model.CHOSEN.fast)] + [drawn_set(rng) for _ in range(count)]
    print(f"margins: screening {len(sets)} sets on {len(corners)} corners", file=sys.stderr, flush=True)
    with Pool(workers) as pool:
        first = pool.map(set_score, [(*pair, corners, DRAWS[:12]) for pair in sets], chunksize=4)
    ranked = sorted(zip(first, sets), key=lambda pair: pair[0]["score"])[:keep]
    print(f"margins: ranking the best {len(ranked)} on {len(DRAWS)} draws", file=sys.stderr, flush=True)
    with Pool(workers) as pool:
        second = pool.map(set_score, [(*pair, tuple(CORNERS), DRAWS) for _, pair in ranked])
    return sorted(zip(second, [pair for _, pair in ranked]), key=lambda pair: pair[0]["score"])


def parse_set(text):
    """Thresholds, levels and b shares written as 8,16,32,64:80,48,20,6:3,5,5,7."""
    thresholds, levels, eighths = (tuple(int(x) for x in part.split(",")) for part in text.split(":"))
    nominal = tuple(-x for x in reversed(thresholds)) + thresholds
    return nominal, replace(model.CHOSEN.fast, levels=levels, b_eighths=eighths)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop settling and ripple under comparator offsets and over the "
                                                 "output range, fast mode.")
    parser.add_argument("--set", help="thresholds, levels and b/a in eighths, e.g. 6,16,32,64:80,48,20,6:3,5,5,7")
    parser.add_argument("--range", action="store_true", help="print the vref and decoupling sweeps instead")
    parser.add_argument("--search", type=int, metavar="SETS", help="search this many threshold and level sets")
    parser.add_argument("--seed", default="margin-search-1", help="seed name of --search")
    parser.add_argument("-j", "--workers", type=int, default=3)
    args = parser.parse_args(argv)

    nominal, mode = NOMINAL_MV, model.CHOSEN.fast
    if args.set:
        nominal, mode = parse_set(args.set)
    structure = replace(model.CHOSEN, fast=mode)
    print(f"margins: thresholds {nominal[4:]} mV, levels {mode.levels} mV, b/a {mode.b_eighths} eighths, "
          f"offset sigma {OFFSET_SIGMA_MV} mV", file=sys.stderr, flush=True)

    if args.search:
        for figures, (thresholds, found) in search(args.search, args.seed, workers=args.workers):
            medians = ", ".join(f"{name} {value:g}" for name, value in figures["medians"].items())
            print(f"thresholds {thresholds[4:]}, levels {found.levels}, b/a {found.b_eighths}: median settling, "
                  f"bench phases, "
                  f"{figures['median']:g} ({medians}), worst ripple {figures['ripple']:.1f} mV")
        return 0
    if args.range:
        print(f"Output range, offsets of {len(DRAWS[:5])} draws", flush=True)
        print_range(range_table(structure, nominal, workers=args.workers), "vref (V)")
        print(flush=True)
        print("Decoupling, words scaled with it, vref 0.9 V", flush=True)
        print_range(decap_table(structure, nominal, workers=args.workers), "decap (nF)")
        return 0
    print_offsets(offset_table(structure, nominal, workers=args.workers))
    return 0


if __name__ == "__main__":
    sys.exit(main())
