"""Latency table of the fast-mode cycle"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from ldo.datasheet import rst
from ldo.runs import commit

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "latency"
DOC = ROOT / "doc" / "timing.rst"
BEGIN = ".. latency table begin"
END = ".. latency table end"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
CORNERS = ["typ", "slow", "fast", "slow_cold"]
BLOCKS = ["delay_line", "strongarm_decision", "ladder_lag", "unit_current"]

# The cold crossing of the crossings target (make crossings), alone
COLD = """include = "signoff/ldo.toml"

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { vref_top = 0.93 }
"""

# Update from the last CI run, for corners whose step was not run here: (figure, run)
CI_UPDATE = {"slow": (6.06, ".ci/run on commit 23a69f5, row update_delay")}


class LatencyError(Exception):
    pass


def commands(cores, steps=None):
    """The block runs at the three corners and at the cold crossing, and the step at typ and fast."""
    (OUT / "cold").mkdir(parents=True, exist_ok=True)
    (OUT / "cold" / "crossings.toml").write_text(COLD)
    blocks = " ".join(BLOCKS)
    return [
        f"signoff sim signoff/ldo.toml {blocks} --corner typ,slow,fast -j {cores} --out build/latency/corners",
        f"signoff sim build/latency/cold/crossings.toml {blocks} --corner slow_cold -j {cores} --out build/latency/cold/sim",
    ] + ([] if steps else [f"signoff sim signoff/ldo.toml step_fast --corner typ,fast -j {cores} --out build/latency/step"])


def printed(path):
    """Figures that a run printed, from its run.log or post.log."""
    if not path.is_file():
        raise LatencyError(f"{path.relative_to(ROOT)} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def block(bench, corner):
    """A block bench's figures; the delay line's plain corners come from the build's own run."""
    if bench == "delay_line":
        folder = "build/latency/cold/sim/spec/delay_line/slow_cold_temp_-40" if corner == "slow_cold" \
            else f"build/delay_line/sim/spec/delay_line/{corner}"
    elif corner == "slow_cold":
        folder = f"build/latency/cold/sim/spec/{bench}/slow_cold"
    else:
        folder = f"build/latency/corners/spec/{bench}/{corner}"
    return printed(ROOT / folder / "run.log")


def routed(corner):
    """The routed solver's STA: its solve path, its slack in the window it was timed against, and clk_upd to en.

    The kit has no slow library at -40 C, so the cold crossing takes the slow corner's STA.
    """
    report = ROOT / "build" / "solver" / f"timing_routed_{'slow' if corner == 'slow_cold' else corner}.rpt"
    figures = printed(report)
    timed = re.search(r"window ([0-9.]+) ns", report.read_text())
    if not timed:
        raise LatencyError(f"{report.relative_to(ROOT)} names no window")
    figures["path_ns"] = float(timed.group(1)) - figures["solve_slack_ns"]
    return figures


def step(corner, steps=None):
    """update_ns of a step_fast run here or in a sign-off run folder, or of the last CI run."""
    if steps:
        post = Path(steps) / "spec" / "step_fast" / ("slow_temp_-40" if corner == "slow_cold" else corner) / "post.log"
    else:
        post = ROOT / "build" / "latency" / "step" / "spec" / "step_fast" / corner / "post.log"
    if post.is_file():
        figures = printed(post)
        return f"{figures['update_ns']:.2f}", "step"
    if corner in CI_UPDATE and not steps:
        return f"{CI_UPDATE[corner][0]:.2f}", "ci"
    return "not run", None


def column(corner, steps=None):
    delay = block("delay_line", corner)
    decision = block("strongarm_decision", corner)
    lag = block("ladder_lag", corner)
    unit = block("unit_current", corner)
    sta = routed(corner)
    window = delay["t_upd_ns"] - delay["t_cmp_ns"]
    path = sta["path_ns"]
    total = delay["t_buf_ns"] + delay["t_upd_ns"] + sta["en_delay_ns"] + unit["gate_delay_ns"]
    update, source = step(corner, steps)
    return [
        f"{delay['t_buf_ns']:.2f}",
        f"{decision['decision_ns']:.2f}, {decision['latch_ns']:.2f}",
        f"{delay['t_cmp_ns']:.2f}",
        f"{window:.2f} / {path:.2f} = {window / path:.2f}",
        f"{sta['en_delay_ns']:.2f}",
        f"{unit['gate_delay_ns'] * 1e3:.0f} ps",
        f"{total:.2f}",
        update + {"step": "", "ci": " (CI)", None: ""}[source],
        f"{max(lag[f'lag{i}_ns'] for i in range(8)):.2f}",
    ]


STAGES = [
    ("clock buffer (kit cells), ns", ""),
    ("StrongARM decision, latch set (1 mV), ns", "latch at most 0.9 at slow"),
    ("clk_cmp, ns", ""),
    ("solve window / routed path, ns", "ratio at least 1.1"),
    ("clk_upd to en at the driver, ns", "at most 0.7 at slow"),
    ("header driver", ""),
    ("update, sum of the blocks, ns", ""),
    ("headers updated (update_ns), ns", "at most 5.3 at slow, 5.7 cold"),
    ("sensing time constant, worst comparator, ns", "at most 1.0 at slow"),
]


def table(steps=None):
    columns = [column(corner, steps) for corner in CORNERS]
    lines = [[stage, *(values[index] for values in columns), target] for index, (stage, target) in enumerate(STAGES)]
    return rst(["Stage", "typ", "slow", "fast", "ss, 1.08 V, -40 C", "Target"], lines)


def write_doc(text, ran):
    doc = DOC.read_text()
    if BEGIN not in doc or END not in doc:
        raise LatencyError(f"{DOC.relative_to(ROOT)} has lost its markers")
    before, rest = doc.split(BEGIN, 1)
    _, after = rest.split(END, 1)
    body = (f"\n.. Written by python3 -m ldo.latency from the runs listed below.\n\nMade on {ran}.\n\n"
            + text + "\n\n")
    DOC.write_text(before + BEGIN + "\n" + body + END + after)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", action="store_true", help="run the benches first (block benches and step_fast)")
    parser.add_argument("-j", type=int, default=2, help="simulations at once")
    parser.add_argument("--write", action="store_true", help="write the table into doc/timing.rst")
    parser.add_argument("--steps", help="a sign-off run folder whose step_fast runs give the update (build/signoff/ldo)")
    args = parser.parse_args(argv)
    try:
        if args.run:
            (OUT / "commit").parent.mkdir(parents=True, exist_ok=True)
            (OUT / "commit").write_text(commit() + "\n")
            env = dict(os.environ, PATH=os.pathsep.join([str(Path(sys.executable).parent), os.environ.get("PATH", "")]))
            for command in commands(args.j, args.steps):
                print(f"latency: {command}", file=sys.stderr, flush=True)
                result = subprocess.run(command.split(), cwd=ROOT, env=env)
                if result.returncode not in (0, 1):
                    raise LatencyError(f"{command} ended with exit code {result.returncode}")
        text = table(args.steps)
        print(text)
        if args.write:
            ran = (OUT / "commit").read_text().strip() if (OUT / "commit").is_file() else "a commit not recorded"
            write_doc(text, ran)
            print(f"latency: wrote {DOC.relative_to(ROOT)}", file=sys.stderr)
    except (LatencyError, KeyError) as error:
        print(f"latency: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
