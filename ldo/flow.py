"""Routing, DRC and timing figures of the solver from the stock OpenROAD flow"""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "build" / "solver" / "flow"
RESULTS = FLOW / "results" / "ihp-sg13g2" / "solver" / "base"
REPORTS = FLOW / "reports" / "ihp-sg13g2" / "solver" / "base"
LOGS = FLOW / "logs" / "ihp-sg13g2" / "solver" / "base"
TIMING_CORNERS = ("slow", "fast")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
DERATE = re.compile(r"^set_timing_derate\s+(.*)$", re.M)


class FlowError(Exception):
    pass


def required(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing; make build runs the flow that writes it")
    return path


def router_violations():
    """Violations left by the detailed router, from its last report in the route log."""
    log = required(LOGS / "5_2_route.log").read_text()
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts or "Complete detail routing" not in log:
        raise FlowError(f"the detailed router did not finish; see {LOGS / '5_2_route.log'}")
    return int(counts[-1])


def antenna_violations():
    log = required(LOGS / "5_2_route.log").read_text()
    counts = re.findall(r"Found (\d+) net violations", log)
    if not counts:
        raise FlowError(f"no antenna check in {LOGS / '5_2_route.log'}")
    return int(counts[-1])


def drc_violations():
    """Violations that the flow's KLayout deck found on the final GDS, as (local rules, global density rules).

    The density rules hold over the whole chip (global density, or coverage of 800 um windows),
    so they are counted apart from the rules that this block must meet by itself.
    """
    report = required(REPORTS / "6_drc.lyrdb").read_text()
    count = required(REPORTS / "6_drc_count.rpt").read_text().strip()
    if not re.fullmatch(r"\d+", count):
        raise FlowError(f"{REPORTS / '6_drc_count.rpt'} holds no count: {count[:80]!r}")
    descriptions = dict(re.findall(r"<category>\s*<name>(.*?)</name>\s*<description>(.*?)</description>", report, re.S))
    local, density = 0, 0
    for item in re.findall(r"<item>(.*?)</item>", report, re.S):
        category = re.search(r"<category>'?(.*?)'?</category>", item)
        if not category or category.group(1) not in descriptions:
            raise FlowError(f"a DRC item of {REPORTS / '6_drc.lyrdb'} has no known category")
        values = len(re.findall(r"<value>", item))
        if re.search(r"density|coverage", descriptions[category.group(1)], re.I):
            density += values
        else:
            local += values
    if local + density != int(count):
        raise FlowError(f"6_drc.lyrdb holds {local + density} values where 6_drc_count.rpt counts {count}")
    return local, density


def derate_pct(sdc):
    """Least of the early and late derates, in percent, from the constraints as STA applied them."""
    early, late = [], []
    for line in DERATE.findall(sdc.read_text()):
        value = float(line.split()[-1])
        if "-early" in line:
            early.append(value)
        if "-late" in line:
            late.append(value)
    if not early or not late:
        raise FlowError(f"{sdc} sets no early and late derate")
    return min(min(1 - value for value in early), min(value - 1 for value in late)) * 100


def routed_sta(corner, out):
    window = json.loads(required(ROOT / "build" / "delay_line" / corner / "figures.json").read_text())
    env = dict(os.environ, STAGE="routed", FLOW_RESULTS=str(RESULTS), CORNER=corner, STA_OUT=str(out),
               T_CMP=str(window["t_cmp_ns"]), T_UPD=str(window["t_upd_ns"]))
    print(f"flow: routed STA at the {corner} corner", file=sys.stderr)
    result = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "flow" / "sta.tcl")], cwd=out, env=env,
                            capture_output=True, text=True)
    (out / f"sta_routed_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"STA at {corner} exited with {result.returncode}; see {out / f'sta_routed_{corner}.log'}")
    report = required(out / f"timing_routed_{corner}.rpt").read_text()
    figures = {name: value for name, value in FIGURE.findall(report)}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in figures:
            raise FlowError(f"timing_routed_{corner}.rpt has no {name}")
    return float(figures["setup_slack_ns"]), float(figures["hold_slack_ns"]), derate_pct(required(out / f"applied_routed_{corner}.sdc"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the solver's flow figures from the routed results.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    out = Path(args.out or ROOT / "build" / "solver" / "flow_figures").resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        for name in ("6_final.odb", "6_final.v", "6_final.spef", "6_final.gds"):
            required(RESULTS / name)
        routing = router_violations()
        antennas = antenna_violations()
        drc, density = drc_violations()
        timing = {corner: routed_sta(corner, out) for corner in TIMING_CORNERS}
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    # Worst of the two corners
    print(f"flow: router {routing}, antenna {antennas}, KLayout DRC {drc} and {density} of the chip's density rules",
          file=sys.stderr)
    for corner, (setup, hold, derate) in timing.items():
        print(f"flow: {corner}: setup {setup:.3f} ns, hold {hold:.3f} ns, derate {derate:.1f} %", file=sys.stderr)
    print(f"violations = {routing + antennas + drc}")
    print(f"density_violations = {density}")
    print(f"setup_slack_ns = {min(setup for setup, _, _ in timing.values()):.3f}")
    print(f"hold_slack_ns = {min(hold for _, hold, _ in timing.values()):.3f}")
    print(f"derate_pct = {min(derate for _, _, derate in timing.values()):.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
