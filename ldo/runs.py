"""Rows and results of signoff sim runs"""

import csv
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class RunError(Exception):
    pass


def spec_rows(config):
    """Every [[spec]] row of a configuration and of the files it includes, by name."""
    data = tomllib.loads((ROOT / config).read_text())
    included = data.get("include", [])
    rows = {}
    for path in [included] if isinstance(included, str) else included:
        rows.update(spec_rows(path))
    rows.update({row["name"]: row for row in data.get("spec", [])})
    return rows


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def corner_row(name, source, corner, figure=None, stretch=False):
    """A row that holds a source row's figure and bounds at one corner, so that each corner gets its own verdict.

    The row's about is its name, which is how table.md names it.
    """
    entries = {"name": name, "about": name, "figure": figure or source["figure"]}
    entries.update({key: source[key] for key in ("max", "min", "unit") if key in source})
    entries.update({"corners": [corner], "reason": "one row a corner, so that each corner has its own verdict"})
    if stretch or source.get("stretch"):
        entries["stretch"] = True
    return ["[[spec]]"] + [f"{key} = {toml_value(value)}" for key, value in entries.items()] + [""]


def results(folder):
    """Values by (row, corner) from spec/values.csv, and each row's status from spec/table.md."""
    values_csv, table_md = Path(folder) / "spec" / "values.csv", Path(folder) / "spec" / "table.md"
    if not values_csv.is_file() or not table_md.is_file():
        raise RunError(f"{folder}: signoff sim left no spec/values.csv and spec/table.md")
    values = {}
    with open(values_csv, newline="") as handle:
        for line in csv.DictReader(handle):
            values[(line["row"], line["where"].split()[0])] = float(line["value"])
    status = {}
    for line in table_md.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) >= 8:
            status[cells[0]] = cells[7]
    return values, status


def met(status):
    return status.startswith("met")


def commit():
    """The tree's commit, and whether it has changes that are not committed."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "an unknown commit"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True)
    return f"commit {head.stdout.strip()}" + (" with changes not committed" if dirty.stdout.strip() else "")
