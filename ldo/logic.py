"""Solver logic benches in Icarus: the self-checking testbench and the reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "solver.sv"
BENCHES = {
    "bench": (ROOT / "tests" / "solver" / "solver_tb.sv", re.compile(r"^solver_tb: (\d+) passed, (\d+) failed$", re.M)),
    "reset": (ROOT / "tests" / "solver" / "reset_tb.sv", re.compile(r"^reset_tb: (\d+) unknown output bits in (\d+) samples$", re.M)),
}


class LogicError(Exception):
    pass


def simulate(testbench, out):
    binary = out / (testbench.stem + ".vvp")
    print(f"logic: compiling {testbench.name} with {RTL.name}", file=sys.stderr)
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(testbench.parent), "-o", str(binary), str(testbench), str(RTL)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed: {compiled.stderr.strip()[-500:]}")
    print(f"logic: running {binary.name}", file=sys.stderr)
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    (out / (testbench.stem + ".log")).write_text(ran.stdout + ran.stderr)
    return ran


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a solver logic bench and print its figure.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    out = Path(args.out or ROOT / "build" / "logic")
    out.mkdir(parents=True, exist_ok=True)
    testbench, summary = BENCHES[args.bench]
    try:
        ran = simulate(testbench, out)
        match = summary.search(ran.stdout)
        if not match:
            raise LogicError(f"{testbench.name} printed no summary line (exit {ran.returncode})")
    except (LogicError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1
    if args.bench == "bench":
        passed, failed = int(match.group(1)), int(match.group(2))
        print(f"checks = {passed + failed}")
        print(f"failures = {failed}")
    else:
        print(f"samples = {match.group(2)}")
        print(f"unknown_outputs = {match.group(1)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
