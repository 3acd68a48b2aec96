"""Delay-line windows for the solver's timing"""

import argparse
import csv
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("t_cmp_ns", "t_upd_ns")


def write_config(path, config):
    """Add a row on each edge time, so that values.csv carries it at every corner."""
    lines = [f'include = "{config}"', ""]
    for figure in FIGURES:
        lines += ["[[spec]]", f'name = "window_{figure}"', f'about = "Delay-line edge for the solver timing ({figure})"',
                  f'figure = "delay_line.{figure}"', "min = 0", 'unit = "ns"', ""]
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the delay-line bench through signoff sim and write each corner's window.")
    parser.add_argument("--config", default="signoff/ldo.toml")
    parser.add_argument("--corners", default="typ,slow,fast")
    parser.add_argument("--out", default="build/delay_line")
    parser.add_argument("-j", "--cores", type=int, default=3)
    args = parser.parse_args(argv)

    # Run the three corners at once
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    config = out / "windows.toml"
    write_config(config, args.config)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "delay_line", "--corner", args.corners,
               "-j", str(args.cores), "--out", str((out / "sim").relative_to(ROOT))]
    print(f"delay windows: {' '.join(command)}", file=sys.stderr, flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / "sim.log").write_text(result.stdout + result.stderr)
    values = out / "sim" / "spec" / "values.csv"
    if result.returncode != 0 or not values.is_file():
        print(f"delay windows: error: signoff sim exited with {result.returncode}; see {out / 'sim.log'}", file=sys.stderr)
        return 1

    # Write one figures.json a corner
    with open(values, newline="") as handle:
        rows = {(row["row"], row["where"]): float(row["value"]) for row in csv.DictReader(handle)}
    for corner in args.corners.split(","):
        try:
            window = {figure: rows[(f"window_{figure}", corner)] for figure in FIGURES}
        except KeyError as missing:
            print(f"delay windows: error: {values} has no value for {missing} at {corner}", file=sys.stderr)
            return 1
        (out / corner).mkdir(exist_ok=True)
        (out / corner / "figures.json").write_text(json.dumps(window, indent=1) + "\n")
        print(f"delay windows: {corner}: clk_cmp {window['t_cmp_ns']:.3f} ns, clk_upd {window['t_upd_ns']:.3f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
