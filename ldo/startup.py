"""Start-up sweep from reset"""

import argparse
import re
import sys
from pathlib import Path

from ldo.runs import RunError, commit, copy_row, met, results, sim_by_corner, spec_rows

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "startup.sp"
DOC = ROOT / "doc" / "startup.rst"
OUT = ROOT / "build" / "startup_sweep"
CORNERS = "typ,slow,fast"

# The startup bench's rows, and the sweep's own bound on the start, which no row of CI holds
FIGURES = [("overshoot_mv", "startup_overshoot"), ("error_mv", "regulates"), ("start_cycles", None)]
START_ROW = {"max": 100, "unit": "cycles"}

# Run each case 1105 ns, because vref_top arrives later than the CI deck's 0.9 V
STOP_NS = 1105

# Cases: name, reference, load resistance (ohm)
CASES = [
    ("no_load", "0.9", "1e12"),
    ("no_load_top", "{vref_top}", "1e12"),
    ("load_top", "{vref_top}", "450"),
]
BEGIN = ".. sweep results begin"
END = ".. sweep results end"


def write_decks(out):
    """Copy the startup deck once a case, with its reference, load and run length changed."""
    text = DECK.read_text()
    for name, vref, load in CASES:
        deck, count = re.subn(r"^\.param vref_v = .*$", f".param vref_v = {vref}", text, flags=re.M)
        deck, more = re.subn(r"^\.param load_ohm = .*$", f".param load_ohm = {load}", deck, flags=re.M)
        deck, runs = re.subn(r"^\.tran (\S+) \S+ ", rf".tran \g<1> {STOP_NS}n ", deck, flags=re.M)
        if count != 1 or more != 1 or runs != 1:
            raise RuntimeError(f"{DECK.name} no longer sets vref_v, load_ohm and .tran on one line each")
        (out / f"startup_{name}.sp").write_text(deck)


def write_config(out):
    """The sweep's benches, each holding the startup bench's rows."""
    rows = spec_rows("signoff/ldo.toml")
    lines = ['include = "signoff/ldo.toml"', ""]
    for name, _, _ in CASES:
        bench = f"startup_{name}"
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "{(out / bench).relative_to(ROOT)}.sp"',
                  'post = "python3 -m ldo.measure startup --window-ns 100"', ""]
        for figure, source in FIGURES:
            lines += copy_row(f"{bench}_{figure}", rows[source] if source else START_ROW, figure=f"{bench}.{figure}")
    config = out / "sweep.toml"
    config.write_text("\n".join(lines))
    return config


def table(folder):
    """Each case at each corner, with signoff's verdict on its three rows in that corner's run."""
    lines = ["======================  =======  ==============  ============  ============  ======",
             "Case                    Corner   Overshoot (mV)  Error (mV)    Start         Result",
             "======================  =======  ==============  ============  ============  ======"]
    labels = {"no_load": "no load, vref 0.9 V", "no_load_top": "no load, vref_top", "load_top": "450 ohm, vref_top"}
    failures = 0
    for name, _, _ in CASES:
        for corner in CORNERS.split(","):
            values, status = results(folder / corner)
            names = [f"startup_{name}_{figure}" for figure, _ in FIGURES]
            found = [values.get((row, corner)) for row in names]
            passed = all(met(status.get(row, "not measured")) for row in names)
            failures += not passed
            if any(value is None for value in found):
                cells = ["no value"] * 3
            else:
                overshoot, error, start = found
                cells = [f"{overshoot:.1f}", f"{error:.2f}", f"{start:.0f} cycles"]
            result = "pass" if passed else "fail"
            lines.append(f"{labels[name]:<22}  {corner:<7}  {cells[0]:<14}  {cells[1]:<12}  {cells[2]:<12}  {result}")
    lines.append(lines[0])
    return lines, failures


def record(lines, invocation, command):
    text = DOC.read_text()
    if BEGIN not in text or END not in text:
        raise RuntimeError(f"{DOC} has no '{BEGIN}' and '{END}' markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    block = [BEGIN, "", f"Made on {commit()} by ``{invocation}``, which ran ``{command}``.", "", *lines, "", END]
    DOC.write_text(head + "\n".join(block) + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Start from reset with no load and at vref_top over the corners.")
    parser.add_argument("-j", "--cores", type=int, default=3)
    parser.add_argument("--schematic", action="store_true", help="simulate the comparator bank from its schematic")
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        write_decks(OUT)
        config = write_config(OUT)
    except RuntimeError as error:
        print(f"startup sweep: error: {error}", file=sys.stderr)
        return 1

    # Run every case, one signoff sim a corner
    benches = [f"startup_{name}" for name, _, _ in CASES]
    extra = ["--schematic"] if args.schematic else []
    log = OUT / "sim.log"
    command = (f"signoff sim {config.relative_to(ROOT)} {' '.join(benches)} --corner CORNER -j {args.cores} "
               f"--out {(OUT / 'sim').relative_to(ROOT)}/CORNER" + "".join(f" {flag}" for flag in extra))
    print(f"startup sweep: {command}, for each of {CORNERS}; output in {log}", file=sys.stderr, flush=True)
    with open(log, "w") as handle:
        exits = sim_by_corner(config.relative_to(ROOT), benches, CORNERS.split(","), OUT / "sim", args.cores, extra,
                              log=handle)

    # Record every case, failures too
    codes = ", ".join(f"{corner} {code}" for corner, code in exits.items())
    try:
        lines, failures = table(OUT / "sim")
    except RunError as error:
        print(f"startup sweep: error: {error} (exit codes {codes}); see {log}", file=sys.stderr)
        return 1
    lines.append("")
    lines.append(f"signoff sim exit codes by corner: {codes}.")
    print("\n".join(lines))
    try:
        invocation = " ".join(["python3 -m ldo.startup", *(sys.argv[1:] if argv is None else argv)])
        record(lines, invocation, command)
    except RuntimeError as error:
        print(f"startup sweep: error: {error}", file=sys.stderr)
        return 1
    print(f"startup sweep: {failures} of {len(CASES) * len(CORNERS.split(','))} cases fail; "
          f"recorded in {DOC.relative_to(ROOT)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
