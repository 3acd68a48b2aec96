"""Rows and results of signoff sim runs"""

import csv
import subprocess
import sys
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


def copy_row(name, source, figure=None, stretch=False):
    """A row that holds a source row's bounds on another figure; its about is its name, as table.md names it."""
    entries = {"name": name, "about": name, "figure": figure or source["figure"]}
    entries.update({key: source[key] for key in ("max", "min", "unit") if key in source})
    if stretch or source.get("stretch"):
        entries["stretch"] = True
    return ["[[spec]]"] + [f"{key} = {toml_value(value)}" for key, value in entries.items()] + [""]


def sim_by_corner(config, benches, corners, out, cores, extra=(), env=None, log=None):
    """One signoff sim a corner, so that table.md gives each corner its own verdict.

    signoff sim judges every row at every corner it is given, whatever the row's corners say.
    Returns the exit code of each corner's run, whose folder is out/CORNER. log, an open file,
    takes the runs' output in place of the terminal.
    """
    exits = {}
    for corner in corners:
        command = ["signoff", "sim", str(config), *benches, "--corner", corner, "-j", str(cores),
                   "--out", str((Path(out) / corner).relative_to(ROOT)), *extra]
        print("runs: " + " ".join(command), file=log or sys.stdout, flush=True)
        exits[corner] = subprocess.run(command, cwd=ROOT, env=env, stdout=log, stderr=log and subprocess.STDOUT).returncode
    return exits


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
