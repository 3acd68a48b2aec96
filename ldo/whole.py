"""Step benches at the corners, with and without the loop-delay term"""

import argparse
import os
import sys
from pathlib import Path

from ldo.datasheet import rst
from ldo.runs import RunError, commit, met, results, sim_by_corner, spec_rows

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ldo.toml"
CORNERS = ["typ", "slow", "fast"]
BENCHES = ["step_fast", "step_eco"]
OUT = ROOT / "build" / "whole"
DOC = ROOT / "doc" / "ablation.rst"
HEAD = ["Corner", "Run", "Fast droop (mV)", "Fast settling (cycles)", "Update (ns)", "Economy droop (mV)"]
BEGIN = ".. ablation results begin"
END = ".. ablation results end"

# Columns: the configuration's row behind each, and whether its verdict is marked
COLUMNS = [("droop_fast", True), ("settle_fast", True), ("update_delay", False), ("droop_eco", True)]


def simulate(out, cores, loop_delay):
    """Run both step benches through signoff sim, one run a corner, and keep each run's exit code."""
    # Put this interpreter's folder first, so that the benches' measures find its packages
    env = dict(os.environ, PATH=os.pathsep.join([str(Path(sys.executable).parent), os.environ.get("PATH", "")]))
    extra = [] if loop_delay else ["--at", "ld_level=0"]
    out.mkdir(parents=True, exist_ok=True)
    exits = sim_by_corner(CONFIG, BENCHES, CORNERS, out / "sim", cores, extra, env)
    (out / "exit_codes").write_text("".join(f"{corner} {code}\n" for corner, code in exits.items()))


def collect(out):
    """Each column's value and verdict at each corner, from that corner's values.csv and table.md."""
    rows = spec_rows(CONFIG)
    found = {}
    for corner in CORNERS:
        values, status = results(out / "sim" / corner)
        for source, _ in COLUMNS:
            if (source, corner) not in values:
                raise RunError(f"{out / 'sim' / corner}: no value of {source} in spec/values.csv")
            found[(source, corner)] = (values[(source, corner)], status.get(rows[source]["about"], "not measured"))
    codes = out / "exit_codes"
    exit_code = ", ".join(codes.read_text().split("\n")[:-1]) if codes.is_file() else "unknown"
    return found, exit_code


def cell(found, source, corner, digits=1):
    value, status = found[(source, corner)]
    text = f"{value:.{digits}f}"
    marked = dict(COLUMNS)[source]
    return text if met(status) or not marked else f"{text} ({status})"


def rows(normal, ablated=None):
    """One row a corner: fast droop, settling and update, economy droop."""
    lines = []
    for corner in CORNERS:
        sets = [("normal", normal)] + ([("ld_en low", ablated)] if ablated else [])
        for label, (found, _) in sets:
            lines.append([corner, label, cell(found, "droop_fast", corner), cell(found, "settle_fast", corner, 0),
                          cell(found, "update_delay", corner, 2), cell(found, "droop_eco", corner)])
    return lines


def markdown(lines):
    out = ["| " + " | ".join(HEAD) + " |", "|" + "---|" * len(HEAD)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(out) + "\n"


def write_doc(lines, exits):
    """Replace the table between the markers of the ablation note."""
    text = DOC.read_text()
    if BEGIN not in text or END not in text:
        raise RunError(f"{DOC.relative_to(ROOT)} has lost its result markers")
    before, rest = text.split(BEGIN, 1)
    _, after = rest.split(END, 1)
    body = ("\n.. Written by python3 -m ldo.whole --ablate (make ablate) from its signoff sim runs.\n\n"
            + f"Made on {commit()} by ``make ablate``.\n\n" + rst(HEAD, lines) + "\n\n" + f"signoff sim ended with exit code {exits[0]} on the normal runs "
            f"and {exits[1]} on the runs with ld_en low.\n\n")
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
        if not (args.reuse and (normal_out / "exit_codes").is_file()):
            simulate(normal_out, args.j, loop_delay=True)
        normal = collect(normal_out)

        # Run them again with the loop-delay term off
        ablated = None
        if args.ablate:
            ablated_out = OUT / "ld_en_low"
            if not (args.reuse and (ablated_out / "exit_codes").is_file()):
                simulate(ablated_out, args.j, loop_delay=False)
            ablated = collect(ablated_out)

        # Write the table
        lines = rows(normal, ablated)
        table = markdown(lines)
        OUT.mkdir(parents=True, exist_ok=True)
        (OUT / ("ablation.md" if args.ablate else "table.md")).write_text(table)
        print(table, end="")
        print(f"whole: signoff sim exit codes {normal[1]}" + (f", and {ablated[1]} with ld_en low" if ablated else ""))
        if args.ablate:
            write_doc(lines, (normal[1], ablated[1]))
            print(f"whole: wrote {DOC.relative_to(ROOT)}")
    except (RunError, KeyError) as error:
        print(f"whole: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
