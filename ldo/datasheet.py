"""Datasheet tables and curves from the last sign-off runs"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "datasheet.rst"
README = ROOT / "README.md"
PLOTS = ROOT / "doc" / "plots"
RUNS = {
    "ldo": ROOT / "build" / "signoff" / "ldo",
    "comparator_bank": ROOT / "build" / "signoff" / "comparator_bank",
}
CORNERS = ["typ", "slow", "fast"]
BEGIN = ".. datasheet rows begin"
END = ".. datasheet rows end"
README_BEGIN = "<!-- results begin -->"
README_END = "<!-- results end -->"

# Rows whose figure is not a transistor netlist's
MODEL_ROWS = {"model_droop", "settle_mean", "ripple"}
FLOW_ROWS = {"flow_violations", "flow_setup_slack", "flow_hold_slack", "flow_derate"}
LOGIC_ROWS = {"solver_bench", "solver_reset"}
CODE_ROWS = {"measurement_tests"}
KIND = {"layout": "extracted", "schematic": "schematic"}
MIXED = "extracted bank, other blocks schematic"


class DatasheetError(Exception):
    pass


def read_values(config):
    """Rows of one configuration's values.csv, with their limits from its table."""
    path = RUNS[config] / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path.relative_to(ROOT)} is missing; run signoff run signoff/{config}.toml first")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def read_limits(config):
    """Limit and status of each row, by its description, from the table that the run wrote."""
    path = RUNS[config] / "spec" / "table.md"
    if not path.is_file():
        raise DatasheetError(f"{path.relative_to(ROOT)} is missing")
    limits = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) < 8:
            raise DatasheetError(f"{path.relative_to(ROOT)}: unreadable line '{line}'")
        limits[cells[0]] = (cells[1], cells[7])
    return limits


def configurations(config):
    """The configuration's own file and the files it includes, read as TOML."""
    path = ROOT / "signoff" / f"{config}.toml"
    data = tomllib.loads(path.read_text())
    included = data.get("include", [])
    return [tomllib.loads((ROOT / name).read_text()) for name in ([included] if isinstance(included, str) else included)] + [data]


def deck_text(deck):
    """A deck with the text of the bench includes it names."""
    text = (ROOT / deck).read_text()
    for name in re.findall(r"^\s*\.include\s+\$ROOT/(benches/\S+)", text, re.M | re.I):
        text += "\n" + deck_text(name)
    return text


def bank_benches(config):
    """Benches that simulate the drawn comparator bank beside other blocks."""
    found = set()
    for data in configurations(config):
        for bench in data.get("bench", []):
            cells = bench.get("cell", [])
            cells = [cells] if isinstance(cells, str) else cells
            deck = bench.get("deck")
            if "comparator_bank" in cells or (deck and re.search(r"\bcomparator_bank\b", deck_text(deck))):
                found.add(bench["name"])
    return found


def kind(row, netlist, with_bank=False):
    """Where a row's figure comes from; a schematic run that holds the bank takes the bank extracted."""
    if row in MODEL_ROWS:
        return "model"
    if row in FLOW_ROWS:
        return "routed solver"
    if row in LOGIC_ROWS:
        return "RTL"
    if row in CODE_ROWS:
        return "measurement code"
    if netlist not in KIND:
        raise DatasheetError(f"row {row}: unknown netlist '{netlist}'")
    if netlist == "schematic" and with_bank:
        return MIXED
    return KIND[netlist]


def worst(values, limit_text):
    """The worst of a row's figures at one corner, against the sense of its limit."""
    if limit_text.startswith("at least"):
        return min(values)
    return max(values)


def collect(config):
    """Figures of every row, worst over its sweep at each corner."""
    benches = bank_benches(config)
    figure_of = {row["name"]: row.get("figure", "") for data in configurations(config) for row in data.get("spec", [])}
    table = {}
    for entry in read_values(config):
        row = entry["row"]
        corner = entry["where"].split(",")[0].split()[0]
        value = entry["value"].strip()
        figure = float(value) if value else None
        with_bank = figure_of.get(row, "").split(".")[0] in benches
        item = table.setdefault(row, {"unit": entry["unit"], "kind": kind(row, entry["netlist"], with_bank), "corners": {}})
        if figure is not None:
            item["corners"].setdefault(corner, []).append(figure)
    return table


def about(config):
    """Row names in the order of the run's table, with their limits and status."""
    names = {}
    for data in configurations(config):
        for spec in data.get("spec", []):
            names[spec["about"]] = (spec["name"], spec.get("unit", ""))
    rows = {}
    for description, (limit, status) in read_limits(config).items():
        if description not in names:
            raise DatasheetError(f"row '{description}' of the {config} run is in no configuration")
        name, unit = names[description]
        rows[name] = (f"{limit} {unit}".strip(), status)
    return rows


def number(value):
    if abs(value) >= 100:
        return f"{value:.0f}"
    if abs(value) >= 10:
        return f"{value:.1f}"
    return f"{value:.3g}"


def rows_table():
    """The datasheet's table of rows."""
    lines = []
    for config in RUNS:
        figures = collect(config)
        for row, (limit, status) in about(config).items():
            item = figures.get(row, {"unit": "", "kind": kind(row, "schematic"), "corners": {}})
            cells = []
            for corner in CORNERS:
                values = item["corners"].get(corner)
                cells.append(number(worst(values, limit)) if values else "")
            source = "bank" if config == "comparator_bank" else "regulator"
            lines.append([row, limit, *cells, item["kind"], status, source])
    return lines


def rst(head, lines):
    table = [head] + lines
    widths = [max(len(row[i]) for row in table) for i in range(len(head))]
    rule = " ".join("=" * width for width in widths)

    def line(row):
        return " ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() or ".."

    return "\n".join([rule, line(head), rule] + [line(row) for row in lines] + [rule])


def markdown(head, lines):
    return "\n".join(["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
                     + ["| " + " | ".join(cell.replace("|", "\\|") for cell in line) + " |" for line in lines])


def replace_between(path, begin, end, body):
    text = path.read_text()
    if begin not in text or end not in text:
        raise DatasheetError(f"{path.relative_to(ROOT)} has lost its markers {begin} and {end}")
    before, rest = text.split(begin, 1)
    _, after = rest.split(end, 1)
    path.write_text(before + begin + "\n" + body + end + after)


def write_rows():
    """The rows into the datasheet, and the regulator's rows into the README."""
    head = ["Row", "Limit", "typ", "slow", "fast", "Kind", "Status", "Configuration"]
    lines = rows_table()
    replace_between(DOC, BEGIN, END, "\n.. Written by python3 -m ldo.datasheet (make datasheet) from the last sign-off runs.\n\n"
                    + rst(head, lines) + "\n\n")
    print(f"datasheet: wrote the rows of {DOC.relative_to(ROOT)}")
    replace_between(README, README_BEGIN, README_END, "<!-- Written by make datasheet from the last sign-off runs. -->\n\n"
                    + markdown(head, lines) + "\n\n")
    print(f"datasheet: wrote the results table of {README.relative_to(ROOT)}")


# Curves

def plot_steps(path):
    """vout of the fast-mode step bench at the three corners, against its reference."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from ldo import measure

    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    for axis, corner in zip(axes, CORNERS):
        raw = RUNS["ldo"] / "spec" / "step_fast" / corner / "step.raw"
        traces = measure.load(raw, ["v(vout)", "v(vref)", "v(load)"])
        time = traces["time"] * 1e9
        axis.plot(time, (traces["v(vout)"] - traces["v(vref)"]) * 1e3, linewidth=0.7)
        axis.set_ylabel(f"{corner}\nvout - vref (mV)")
        axis.axhline(-95, color="red", linewidth=0.5, linestyle="--")
        axis.grid(alpha=0.3)
        load = axis.twinx()
        load.plot(time, traces["v(load)"], color="gray", linewidth=0.5)
        load.set_ylabel("load (mA)")
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle("Fast-mode load steps, 0.5 to 4.5 mA into 1 nF (step_fast, sign-off run)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"datasheet: wrote {path.relative_to(ROOT)}")


def plot_phases(path):
    """Model droop against the step's phase in the cycle, fast mode, three corners."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from ldo import margins, measure, model

    # Step 0.5 to 4.5 mA at 16 phases, the corners' block figures of the current tree
    period = model.PERIOD["fast"]
    low, high = model.STEPS["fast"]
    figure, axis = plt.subplots(figsize=(7, 3.5))
    for corner in CORNERS:
        phases, droops = [], []
        for index in range(16):
            phase = (0.3e-9 + index * period / 16) % period
            run, step, stop = model.step_run(model.CHOSEN, margins.MEASURED[corner], "fast", low, high, phase)
            phases.append(phase)
            droops.append(measure.droop(run.time, run.vout, step, period, stop))
        order = np.argsort(phases)
        axis.plot(np.asarray(phases)[order] * 1e9, np.asarray(droops)[order] * 1e3, marker="o", markersize=3,
                  label=corner)
    axis.set_xlabel("step edge after the sampling edge (ns)")
    axis.set_ylabel("droop (mV)")
    axis.set_title("Model droop against step phase, fast mode, 0.5 to 4.5 mA")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"datasheet: wrote {path.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-plots", action="store_true", help="write the table only")
    args = parser.parse_args()
    try:
        write_rows()
        if not args.no_plots:
            plot_steps(PLOTS / "step_fast_corners.png")
            plot_phases(PLOTS / "model_droop_phase.png")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
