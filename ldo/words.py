"""G_S word table."""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "unit_current.sp"
OUTPUT = ROOT / "benches" / "gs_words.inc"
RUNS = ROOT / "build" / "words"
CONFIG = "signoff/ldo.toml"
CORES = 3

C_LOAD = 1e-9
PERIODS = {"gs_fast_word": 10e-9, "gs_eco_word": 40e-9}
WORD_MAX = 1023
HEADROOM = 0.15

# Five supplies span the input range, and the two between them only check the fit.
FIT_SUPPLIES = (1.08, 1.14, 1.20, 1.26, 1.32)
CHECK_SUPPLIES = (1.11, 1.23)
LEVELS = {"id_ua_0p80": 0.80, "id_ua_0p85": 0.85, "id_ua_0p90": 0.90, "id_ua_0p95": 0.95, "id_ua_1p00": 1.00}
OUTPUT_MIN = 0.80
OUTPUT_MAX = 1.00
DEGREE = 3


def words_config(path):
    """A configuration that adds a row for each printed current, so that values.csv holds them."""
    lines = [f'include = "{CONFIG}"', ""]
    for name in [*LEVELS, "id_head_ua"]:
        lines += [
            "[[spec]]",
            f'name = "words_{name}"',
            f'about = "Unit current for the G_S words ({name})"',
            f'figure = "unit_current.{name}"',
            "min = 0",
            'unit = "uA"',
            'corners = ["typ"]',
            'reason = "the G_S words come from the typical unit current"',
            "",
        ]
    path.write_text("\n".join(lines))


def simulate(supplies, out_dir, cores=CORES):
    """Run the unit-current bench at the typical corner over the supplies through signoff sim."""
    out_dir.mkdir(parents=True, exist_ok=True)
    config = out_dir / "words.toml"
    words_config(config)
    at = ",".join(f"{supply:g}" for supply in supplies)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "unit_current", "--corner", "typ",
               "--at", f"vdd={at}", "-j", str(cores), "--out", str((out_dir / "sim").relative_to(ROOT))]
    print(f"words: {' '.join(command)}", file=sys.stderr, flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out_dir / "sim.log").write_text(result.stdout + result.stderr)
    values = out_dir / "sim" / "spec" / "values.csv"
    if result.returncode != 0 or not values.is_file():
        raise RuntimeError(f"signoff sim of unit_current failed (exit {result.returncode}); see {out_dir / 'sim.log'}")
    figures = {}
    with open(values, newline="") as handle:
        for row in csv.DictReader(handle):
            where = dict(item.split("=", 1) for item in row["where"].split()[1:] if "=" in item)
            if "vdd" not in where:
                raise RuntimeError(f"{values}: row {row['row']} at {row['where']!r} names no supply")
            name = row["row"][len("words_"):]
            figures.setdefault(round(float(where["vdd"]), 6), {})[name] = float(row["value"])
    return figures


def unit_currents(supply, figures):
    """(vout, microamps) pairs at one supply, up to 0.15 V of headroom."""
    head = round(supply - HEADROOM, 6)
    if "id_head_ua" not in figures:
        raise RuntimeError(f"{DECK.name} at vdd {supply} gave no id_head_ua")
    points = [(vout, figures[name]) for name, vout in LEVELS.items() if vout <= head + 1e-6 and name in figures]
    if OUTPUT_MIN <= head <= OUTPUT_MAX and all(abs(head - vout) > 1e-6 for vout, _ in points):
        points.append((head, figures["id_head_ua"]))
    expected = [vout for vout in LEVELS.values() if vout <= head + 1e-6]
    missing = [vout for vout in expected if all(abs(vout - seen) > 1e-6 for seen, _ in points)]
    if missing:
        raise RuntimeError(f"{DECK.name} at vdd {supply} gave no current for vout {missing}")
    for vout, current in points:
        if not current > 0:
            raise RuntimeError(f"{DECK.name} at vdd {supply}, vout {vout}: current {current} uA")
    return sorted(points)


def exponents(degree):
    return [(i, j) for i in range(degree + 1) for j in range(degree + 1 - i)]


def fit_current(table, degree):
    """Fit the unit current as a polynomial in the supply and the headroom, weighted for relative error."""
    rows, targets, weights = [], [], []
    for supply, vout, current in table:
        headroom = supply - vout
        rows.append([(supply - 1.2) ** i * headroom ** j for i, j in exponents(degree)])
        targets.append(current)
        weights.append(1.0 / current)
    rows, targets, weights = np.array(rows), np.array(targets), np.array(weights)
    coefficients, *_ = np.linalg.lstsq(rows * weights[:, None], targets * weights, rcond=None)
    return coefficients


def fitted_current(coefficients, degree, supply, vout):
    headroom = supply - vout
    return sum(c * (supply - 1.2) ** i * headroom ** j for c, (i, j) in zip(coefficients, exponents(degree)))


def exact_word(current_ua, period):
    return C_LOAD / (current_ua * 1e-6 * period)


def rounded_word(current_ua, period):
    return int(min(max(np.floor(exact_word(current_ua, period) + 0.5), 0), WORD_MAX))


def current_expression(coefficients, degree):
    terms = []
    for c, (i, j) in zip(coefficients, exponents(degree)):
        factors = [f"{c:.6e}"] + ["(vdd-1.2)"] * i + ["(vdd-vref_v)"] * j
        terms.append("*".join(factors))
    return "(" + " + ".join(terms) + ")"


def word_expression(coefficients, degree, period):
    scale = C_LOAD / (1e-6 * period)
    return f"min(max(floor({scale:.6g}/{current_expression(coefficients, degree)}+0.5),0),{WORD_MAX})"


def worst_errors(coefficients, degree, table):
    """Worst difference in words between the written word and the exact G_S, and where it falls."""
    worst = {}
    for name, period in PERIODS.items():
        errors = []
        for supply, vout, current in table:
            written = rounded_word(fitted_current(coefficients, degree, supply, vout), period)
            errors.append((abs(written - exact_word(current, period)), supply, vout))
        worst[name] = max(errors)
    return worst


def write_include(path, table, coefficients, degree, fit_error, check_error):
    lines = [
        "* G_S words, generated by python3 -m ldo.words from typical-corner runs of benches/unit_current.sp.",
        "* Do not edit by hand. Include it after vdd and vref_v are defined.",
        "*",
        "* vin (V)  vout (V)  I_D (uA)  fast word  eco word",
    ]
    for supply, vout, current in table:
        fast = rounded_word(current, PERIODS["gs_fast_word"])
        eco = rounded_word(current, PERIODS["gs_eco_word"])
        lines.append(f"* {supply:7.3f}  {vout:8.3f}  {current:8.2f}  {fast:9d}  {eco:8d}")
    lines.append("*")
    for name in PERIODS:
        lines.append(f"* worst error of {name}: {fit_error[name][0]:.2f} words on the fitted points, "
                     f"{check_error[name][0]:.2f} words on the check points")
    lines.append("")
    for name, period in PERIODS.items():
        lines.append(f".param {name}={{{word_expression(coefficients, degree, period)}}}")
    path.write_text("\n".join(lines) + "\n")


def collect(supplies, figures, label):
    table = []
    for supply in supplies:
        print(f"{label}: unit current at vin {supply:.2f} V", file=sys.stderr, flush=True)
        if round(supply, 6) not in figures:
            raise RuntimeError(f"no unit-current run at vin {supply} V")
        for vout, current in unit_currents(supply, figures[round(supply, 6)]):
            table.append((supply, vout, current))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write benches/gs_words.inc from typical unit-current runs.")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--degree", type=int, default=DEGREE)
    parser.add_argument("-j", "--cores", type=int, default=CORES)
    args = parser.parse_args(argv)

    try:
        figures = simulate(FIT_SUPPLIES + CHECK_SUPPLIES, RUNS, args.cores)
        fit_table = collect(FIT_SUPPLIES, figures, "fit")
        check_table = collect(CHECK_SUPPLIES, figures, "check")
    except (RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    coefficients = fit_current(fit_table, args.degree)
    fit_error = worst_errors(coefficients, args.degree, fit_table)
    check_error = worst_errors(coefficients, args.degree, check_table)
    write_include(args.out, fit_table, coefficients, args.degree, fit_error, check_error)

    print(f"wrote {args.out}", file=sys.stderr)
    for name in PERIODS:
        for label, worst in (("fit", fit_error[name]), ("check", check_error[name])):
            error, supply, vout = worst
            print(f"{name}: worst error {error:.2f} words on the {label} points (vin {supply:.2f} V, vout {vout:.3f} V)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
