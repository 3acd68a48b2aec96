"""Transistor deck of the solver's worst solve path, for corners that the Liberty lacks"""

import argparse
import itertools
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build" / "solver" / "flow" / "results" / "ihp-sg13g2" / "solver" / "base"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = CELLS / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"
PIN_LINE = re.compile(r"^\s*(?:([0-9.]+)\s+)?[0-9.]+\s+[0-9.]+\s+([v^])\s+(\S+)/(\w+)\s+\((sg13g2_\w+)\)\s*$")

REPORT = """read_liberty {liberty}
read_verilog {results}/6_final.v
link_design solver
read_spef {results}/6_final.spef
set t_cmp {t_cmp}
set t_upd {t_upd}
set en_load 0.008
set ::clock_tree_built 1
source {root}/flow/solver.sdc
report_checks -from [get_clocks clk_cmp] -to [get_clocks clk_upd] -path_delay max -fields {{input_pin cap}} -digits 4
"""


def liberty_cells(text):
    """Output functions and input pin capacitances of every cell, from the Liberty text."""
    cells = {}
    for match in re.finditer(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text):
        start = match.end()
        following = text.find("\n  cell (", start)
        body = text[start:following if following > 0 else len(text)]
        functions, capacitances = {}, {}
        for pin in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{(.*?)\n    \}", body, re.S):
            name, block = pin.group(1), pin.group(2)
            function = re.search(r"\bfunction\s*:\s*\"([^\"]+)\"", block)
            capacitance = re.search(r"\n\s*capacitance\s*:\s*([0-9.eE+-]+)", block)
            if function:
                functions[name] = function.group(1)
            if capacitance and re.search(r"direction\s*:\s*\"?input", block):
                capacitances[name] = float(capacitance.group(1))
        cells[match.group(1)] = (functions, capacitances)
    return cells


def evaluate(expression, values):
    """Evaluate a Liberty function for 0/1 pin values."""
    tokens = re.findall(r"\w+|[!()*&+|^']", expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def unary():
        if peek() == "!":
            take()
            return 1 - unary()
        if peek() == "(":
            take()
            value = either()
            take()
        else:
            value = values[take()]
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def both():
        value = unary()
        while peek() in ("*", "&") or (peek() is not None and (peek() in ("(", "!") or re.match(r"\w", peek()))):
            if peek() in ("*", "&"):
                take()
            value &= unary()
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either():
        value = exclusive()
        while peek() in ("+", "|"):
            take()
            value |= exclusive()
        return value

    return either()


def side_inputs(function, inputs, pin):
    """Values of the other inputs that let the output follow the path pin."""
    others = [name for name in inputs if name != pin]
    for combination in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, combination))
        if evaluate(function, {**values, pin: 0}) != evaluate(function, {**values, pin: 1}):
            return values
    raise ValueError(f"no side-input values let {pin} through {function}")


def subckt_pins(spice):
    return {match.group(1): match.group(2).split() for match in re.finditer(r"^\.subckt\s+(\w+)\s+(.*)$", spice, re.M)}


def worst_path(window, out):
    """Stages of the worst clk_cmp to clk_upd path of the routed netlist at slow, from OpenSTA."""
    script = out / "solver_path.tcl"
    script.write_text(REPORT.format(liberty=LIBERTY, results=RESULTS, root=ROOT, t_cmp=window["t_cmp_ns"], t_upd=window["t_upd_ns"]))
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    (out / "solver_path.rpt").write_text(result.stdout + result.stderr)
    lines = result.stdout.split("data arrival time")[0].splitlines()
    stages = []
    for line in lines:
        match = PIN_LINE.match(line)
        if match:
            cap, _, instance, pin, cell = match.groups()
            stages.append({"instance": instance, "pin": pin, "cell": cell, "cap": float(cap) if cap else None})
    if len(stages) < 3 or stages[0]["pin"] != "CLK":
        raise ValueError(f"no solve path in {out / 'solver_path.rpt'}")
    return stages


def deck(stages, cells, pins):
    """A plain deck: the launch register toggling, each cell with its side inputs held, its net as a capacitor."""
    lines = ["* Solver solve path, worst at slow in the routed netlist", f".include {CELLS / 'spice' / 'sg13g2_stdcell.spice'}", "",
             "Vin vin 0 {vdd}", "Vss vss 0 0", "Vclk clk 0 PULSE(0 {vdd} 1n 50p 50p 4.95n 10n)", ""]
    launch = stages[0]
    lines += ["* launch register, toggling every cycle",
              f"Xlaunch n0 clk d0 vin vin vss {launch['cell']}", "Xtoggle d0 n0 vin vss sg13g2_inv_1", ""]
    node = "n0"
    hops = stages[1:]
    outputs = [stage for stage in hops if stage["cap"] is not None]
    inputs = [stage for stage in hops if stage["cap"] is None]
    lines.append("* path cells with their routed net capacitance less the next input pin")
    if hops[0]["cap"] is not None:
        lines.append(f"C0 n0 vss {max(hops[0]['cap'] * 1e3 - cells[inputs[0]['cell']][1].get(inputs[0]['pin'], 0) * 1e3, 0):.3f}f")
    for number, (entry, exit) in enumerate(zip(inputs[:-1], outputs[1:]), start=1):
        functions, capacitances = cells[entry["cell"]]
        output_pin = exit["pin"]
        names = list(capacitances)
        held = side_inputs(functions[output_pin], names, entry["pin"])
        connections = []
        for pin in pins[entry["cell"]]:
            if pin == entry["pin"]:
                connections.append(node)
            elif pin == output_pin:
                connections.append(f"n{number}")
            elif pin == "VDD":
                connections.append("vin")
            elif pin == "VSS":
                connections.append("vss")
            else:
                connections.append("vin" if held.get(pin, 0) else "vss")
        lines.append(f"X{number} {' '.join(connections)} {entry['cell']}")
        following = inputs[number] if number < len(inputs) else None
        pin_cap = cells[following["cell"]][1].get(following["pin"], 0) if following else 0
        lines.append(f"C{number} n{number} vss {max(exit['cap'] - pin_cap, 0) * 1e3:.3f}f")
        node = f"n{number}"
    lines += ["", "* start from zero, because the toggling register has no operating point at ss and -40 C",
              ".option method=gear reltol=1e-4", ".control", "set num_threads=1", "tran 2p 42n uic",
              "meas tran vin_v find v(vin) at=1n", "let half = 0.5 * vin_v"]
    for edge in (2, 3):
        lines.append(f"meas tran path{edge} trig v(clk) val=$&half rise={edge} targ v({node}) val=$&half td={10 * edge - 9}n cross=1")
    lines += ["let value = max(path2, path3) * 1e9", 'echo "path_ns = $&value"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the worst solve path of the routed solver as a transistor deck.")
    parser.add_argument("--out", default="build/solver/solver_path.sp")
    args = parser.parse_args(argv)
    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    window = json.loads((ROOT / "build" / "delay_line" / "slow" / "figures.json").read_text())
    try:
        stages = worst_path(window, out.parent)
        cells = liberty_cells(LIBERTY.read_text())
        text = deck(stages, cells, subckt_pins((CELLS / "spice" / "sg13g2_stdcell.spice").read_text()))
    except (ValueError, KeyError, OSError) as error:
        print(f"solver path: error: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"solver path: {len(stages) // 2} cells from {stages[0]['instance']} to {stages[-1]['instance']}, wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
