"""Step benches at the corners, with and without the loop-delay term"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from ldo.datasheet import rst

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ldo.toml"
CORNERS = ["typ", "slow", "fast"]
BENCHES = ["step_fast", "step_eco"]
OUT = ROOT / "build" / "whole"
DOC = ROOT / "doc" / "ablation.rst"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
HEAD = ["Corner", "Run", "Fast droop (mV)", "Fast settling (cycles)", "Update (ns)", "Economy droop (mV)"]
BEGIN = ".. ablation results begin"
END = ".. ablation results end"

# Limits of the rows that the step benches feed
DROOP_FAST_MV = 95
DROOP_ECO_MV = 80
SETTLE_CYCLES = 6


class WholeError(Exception):
    pass


def simulate(out, cores, loop_delay):
    """Run both step benches at every corner through signoff sim."""
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS), "-j", str(cores), "--out", str(out)]
    if not loop_delay:
        command += ["--at", "ld_level=0"]
    print("whole: " + " ".join(command), flush=True)
    # Put this interpreter's folder first, so that the benches' measures find its packages
    env = dict(os.environ, PATH=os.pathsep.join([str(Path(sys.executable).parent), os.environ.get("PATH", "")]))
    result = subprocess.run(command, cwd=ROOT, env=env)

    # A missed row ends signoff sim with 1 too, so a run counts by the figures it left
    if result.returncode != 0:
        print(f"whole: signoff sim ended with exit code {result.returncode}; reading what it measured", flush=True)


def figures(out, bench, corner):
    """Figures that the bench's measure printed, from its post log."""
    logs = sorted((out / "spec" / bench).glob(f"{corner}*/post.log"))
    if len(logs) != 1:
        raise WholeError(f"{out}: expected one post log for {bench} at {corner}, found {len(logs)}")
    values = {}
    for line in logs[0].read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    wanted = ["droop_mv", "settle_cycles", "update_ns"] if bench == "step_fast" else ["droop_mv"]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise WholeError(f"{logs[0]}: no {', '.join(missing)}")
    return values


def collect(out):
    return {(bench, corner): figures(out, bench, corner) for bench in BENCHES for corner in CORNERS}


def mark(value, limit, digits=1):
    text = f"{value:.{digits}f}"
    return text if value <= limit else f"{text} (missed)"


def rows(normal, ablated=None):
    """One row a corner: fast droop, settling and update, economy droop."""
    lines = []
    for corner in CORNERS:
        sets = [("normal", normal)] + ([("ld_en low", ablated)] if ablated else [])
        for label, results in sets:
            fast = results[("step_fast", corner)]
            eco = results[("step_eco", corner)]
            lines.append([corner, label, mark(fast["droop_mv"], DROOP_FAST_MV), mark(fast["settle_cycles"], SETTLE_CYCLES, 0),
                          f"{fast['update_ns']:.2f}", mark(eco["droop_mv"], DROOP_ECO_MV)])
    return lines


def markdown(lines):
    out = ["| " + " | ".join(HEAD) + " |", "|" + "---|" * len(HEAD)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(out) + "\n"


def write_doc(lines):
    """Replace the table between the markers of the ablation note."""
    text = DOC.read_text()
    if BEGIN not in text or END not in text:
        raise WholeError(f"{DOC.relative_to(ROOT)} has lost its result markers")
    before, rest = text.split(BEGIN, 1)
    _, after = rest.split(END, 1)
    body = ("\n.. Written by python3 -m ldo.whole --ablate (make ablate) from its signoff sim runs.\n\n"
            + rst(HEAD, lines) + "\n\n")
    DOC.write_text(before + BEGIN + "\n" + body + END + after)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ablate", action="store_true", help="also run with ld_en low and write the ablation note")
    parser.add_argument("-j", type=int, default=3, help="cores for signoff sim")
    parser.add_argument("--reuse", action="store_true", help="read runs already in build/whole where there are any")
    args = parser.parse_args()

    try:
        # Run the normal benches
        normal_out = OUT / "normal"
        if not (args.reuse and (normal_out / "spec").is_dir()):
            simulate(normal_out, args.j, loop_delay=True)
        normal = collect(normal_out)

        # Run them again with the loop-delay term off
        ablated = None
        if args.ablate:
            ablated_out = OUT / "ld_en_low"
            if not (args.reuse and (ablated_out / "spec").is_dir()):
                simulate(ablated_out, args.j, loop_delay=False)
            ablated = collect(ablated_out)

        # Write the table
        lines = rows(normal, ablated)
        table = markdown(lines)
        OUT.mkdir(parents=True, exist_ok=True)
        (OUT / ("ablation.md" if args.ablate else "table.md")).write_text(table)
        print(table, end="")
        if args.ablate:
            write_doc(lines)
            print(f"whole: wrote {DOC.relative_to(ROOT)}")
    except WholeError as error:
        print(f"whole: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
