"""Quiescent current of the regulator at no load"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"error|simulation interrupted|no simulations run|timestep too small|failed to load|cannot open", re.I)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I | re.M)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
LEAVES = ("comparator_bank", "ladder", "strongarm", "sr_latch", "delay_line", "header_unit")
PERIOD_S = {1: 10e-9, 0: 40e-9}
# Cycles to settle and to average over, by mode; economy cycles are four times longer.
# The solver replays the whole averaged window, because at no load the loop takes a
# correction only every twenty or so cycles and a shorter replay over- or undercounts it.
SETTLE_CYCLES = {1: 20, 0: 8}
MEASURE_CYCLES = {1: 20, 0: 12}
EN_LOAD_F = 17e-15
VREF_V = 0.9
LIBERTY = {
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SOLVER_INPUTS = ["clk_cmp", "clk_upd", "rst_n"] + [f"comp{i}" for i in range(8)]
# Digital nodes of the co-simulated solver, inside the regulator include's Xsolver
COSIM_PREFIX = "xsolver.d_"
ROUTED = ROOT / "build" / "solver" / "flow" / "results" / "ihp-sg13g2" / "solver" / "base"


class QuiescentError(Exception):
    pass


def kit_cells():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def supplied_leaves():
    """Leaf cells that the sign-off netlist defines, which replace the project's own files."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        return ()
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise QuiescentError(f"cannot read the sign-off netlist ({error})") from error
    defined = {name.lower() for name in SUBCIRCUIT.findall(text)}
    if "comparator_bank" not in defined:
        raise QuiescentError(f"{netlist} defines no comparator_bank; list it in the quiescent bench's cell")
    return tuple(name for name in LEAVES if name in defined)


def leaf_netlist(out):
    """Leaf cells from sign-off, or the project's own files when run alone."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return [f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines = [f".include {ROOT}/ip/{name}.spice" for name in LEAVES if name != "comparator_bank"]
    return lines + [f".include {kit_cells()}"]


def corner_header(corner, out):
    if not os.environ.get("SIGNOFF_HEADER"):
        raise QuiescentError("no corner header; run this bench through signoff sim, which sets SIGNOFF_HEADER")
    return [f".include {os.environ['SIGNOFF_HEADER']}"]


def inline(text, depth=0, supplied=()):
    """Expand the project's own includes, so that $ROOT inside them is written out too.

    An include of a leaf cell named in supplied is dropped, because the sign-off netlist
    defines that cell, and ngspice would silently keep whichever copy comes first.
    """
    if depth > 8:
        raise QuiescentError("includes nest more than eight deep")

    def expand(match):
        path = match.group(1).strip("'\"")
        if not path.startswith("$ROOT/"):
            return match.group(0)
        if path in {f"$ROOT/ip/{name}.spice" for name in supplied}:
            return f"* {path} taken from the sign-off netlist"
        target = ROOT / path[len("$ROOT/"):]
        if not target.is_file():
            raise QuiescentError(f"included file {target} is missing")
        return f"* from {path}\n{inline(target.read_text(), depth + 1, supplied)}"

    return INCLUDE.sub(expand, text).replace("$ROOT", str(ROOT))


def spiceinit():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1"]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi '{osdi / model}'")
    return "\n".join(lines) + "\n"


def parse_figures(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run(deck_text, out, name, supplied=()):
    deck = out / f"{name}.sp"
    deck.write_text(inline(deck_text, supplied=supplied))
    (out / ".spiceinit").write_text(spiceinit())
    print(f"quiescent: running {deck.name}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=out, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (out / f"{name}.log").write_text(log)
    figures = parse_figures(log)
    failures = [line for line in log.splitlines() if FAILURE.search(line) and "warning" not in line.lower()]
    if result.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit {result.returncode}"
        raise QuiescentError(f"{name}: ngspice failed ({reason}); see {out / (name + '.log')}")
    return figures


# Analog blocks with the co-simulated solver

def analog_deck(header, leaves, fast_mode, period):
    comp = " ".join(f"comp{i}" for i in range(8))
    en = " ".join(f"en{i}" for i in range(64))
    start = SETTLE_CYCLES[fast_mode] * period
    stop = (SETTLE_CYCLES[fast_mode] + MEASURE_CYCLES[fast_mode]) * period
    replay = stop - MEASURE_CYCLES[fast_mode] * period
    width = period / 2 - 80e-12
    events = " ".join(COSIM_PREFIX + node for node in SOLVER_INPUTS + [f"en{i}" for i in range(64)])
    return "\n".join([
        "Quiescent current of the analog blocks",
        *header, *leaves,
        f".param vref_v = {VREF_V}",
        ".param ld_level = 1",
        ".include $ROOT/benches/regulator.inc",
        f"Vmode fast 0 {{vdd * {fast_mode}}}",
        f"Vclock clk_source 0 pulse(0 {{vdd}} 0 80p 80p {width:.4g} {period:.4g})",
        "Rclock clk_source clk 50",
        ".ic v(vout)=0.9 v(domain)=0.9",
        ".save i(Vsupply) i(Vreference) v(domain)",
        ".options interp",
        f".tran 20p {stop:.4g}",
        ".control",
        "run",
        f"meas tran supply_avg avg i(Vsupply) from={start:.4g} to={stop:.4g}",
        f"meas tran reference_avg avg i(Vreference) from={start:.4g} to={stop:.4g}",
        f"meas tran domain_start find v(domain) at={start:.4g}",
        f"meas tran domain_stop find v(domain) at={stop:.4g}",
        "let decap_ua = 1e-9 * (domain_stop - domain_start) / " + f"{stop - start:.4g} * 1e6",
        "let analog_ua = -(supply_avg + reference_avg) * 1e6 - decap_ua",
        'echo "analog_ua = $&analog_ua"',
        'echo "decap_ua = $&decap_ua"',
        "write analog.raw",
        f"eprvcd {events} > cosim.vcd",
        ".endc",
        f"* replay window starts at {replay:.4g}",
        ".end",
    ]) + "\n"


# Solver share from the kit's Liberty, with the switching activity of the replayed inputs
#
# A transistor-level replay of the synthesized solver (about 45,000 PSP devices) spends
# minutes in matrix setup alone and never reaches its operating point in a CI run,
# so the solver's current is a Liberty estimate and carries that name.

def gain_words(vdd, vref):
    """G_S words as the sign-off decks compute them from benches/gs_words.inc."""
    names = {"vdd": vdd, "vref_v": vref, "min": min, "max": max, "floor": math.floor}
    words = {}
    for line in (ROOT / "benches" / "gs_words.inc").read_text().splitlines():
        match = re.match(r"\.param\s+(gs_\w+_word)\s*=\s*\{(.*)\}\s*$", line)
        if match:
            words[match.group(1)] = int(eval(match.group(2), {"__builtins__": {}}, names))
    if set(words) != {"gs_fast_word", "gs_eco_word"}:
        raise QuiescentError(f"gs_words.inc defines {sorted(words)}, not the two G_S words")
    return words


def read_vcd(path):
    """{name: (initial level, [(time in fs, level)])} of the one-bit signals of an ngspice eprvcd dump."""
    try:
        text = path.read_text()
    except OSError as error:
        raise QuiescentError(f"cannot read {path} ({error})") from error
    scale = re.search(r"\$timescale\s+1\s*fs\s+\$end", text)
    names = dict(re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text))
    if not scale or not names or "$enddefinitions" not in text:
        raise QuiescentError(f"{path} is no eprvcd dump in femtoseconds")
    signals = {name: [None, []] for name in names.values()}
    now, started = None, False
    for line in text.split("$enddefinitions", 1)[1].splitlines()[1:]:
        line = line.strip()
        if not line or line in ("$dumpvars", "$end"):
            continue
        if line.startswith("#"):
            now, started = int(line[1:]), True
            continue
        value, code = line[0], line[1:]
        if code not in names or value not in "01":
            raise QuiescentError(f"{path}: unexpected line {line!r}")
        signal = signals[names[code]]
        if not started:
            signal[0] = int(value)
        else:
            signal[1].append((now, int(value)))
    missing = [name for name, (initial, _) in signals.items() if initial is None]
    if missing:
        raise QuiescentError(f"{path} gives no initial level for {', '.join(missing[:3])}")
    return {name: (initial, changes) for name, (initial, changes) in signals.items()}


def cosim_words(signals):
    """[(time in fs, en word)] of the co-simulated solver, one entry for each change of the word."""
    bits = [signals.get(f"{COSIM_PREFIX}en{i}") for i in range(64)]
    if None in bits:
        raise QuiescentError("the co-simulation's dump lacks en bits")
    word = sum(initial << i for i, (initial, _) in enumerate(bits))
    changes = sorted((time, i, level) for i, (_, edges) in enumerate(bits) for time, level in edges)
    words = [(0, word)]
    for time, i, level in changes:
        word = word | (1 << i) if level else word & ~(1 << i)
        if time == words[-1][0]:
            words[-1] = (time, word)
        else:
            words.append((time, word))
    return [entry for index, entry in enumerate(words) if index == 0 or entry[1] != words[index - 1][1]]


def replay_bench(signals, words, fast_mode, period, stop):
    """Icarus bench that replays the co-simulated solver's inputs over the whole run and dumps the measured window.

    The inputs are the events that the co-simulation's bridges delivered, so the gate-level
    solver enters the window in the state that the co-simulated one had, and a latch output
    that crosses half supply within picoseconds of clk_cmp is registered as it was there.
    """
    start = stop - MEASURE_CYCLES[fast_mode] * period
    initial = {}
    events = []
    for node in SOLVER_INPUTS:
        if COSIM_PREFIX + node not in signals:
            raise QuiescentError(f"the co-simulation's dump lacks {node}")
        level, edges = signals[COSIM_PREFIX + node]
        target = f"comp[{node[4:]}]" if node.startswith("comp") else node
        initial[target] = level
        events += [(time, target, value) for time, value in edges]
    if initial["rst_n"] or not any(target == "rst_n" for _, target, _ in events):
        raise QuiescentError("the co-simulation's dump shows no release of rst_n")

    # Move a clock edge that shares its femtosecond with an input change 1 fs later
    # The co-simulated solver takes every input of a time step before it evaluates, so a latch
    # output that falls exactly at clk_cmp is registered low. The gate-level netlist would
    # otherwise keep the old level through the edge.
    changed = {time for time, target, _ in events if not target.startswith("clk")}
    events = sorted((time + 1 if target.startswith("clk") and time in changed else time, target, value)
                    for time, target, value in events)

    lines = [
        "`timescale 1fs/1fs",
        "module replay;",
        "    reg clk_cmp, clk_upd, rst_n;",
        "    reg [7:0] comp;",
        "    wire [63:0] en;",
        f"    solver dut (.clk_cmp(clk_cmp), .clk_upd(clk_upd), .rst_n(rst_n), .fast(1'b{fast_mode}), .ld_en(1'b1),",
        f"        .comp(comp), .gs_fast(10'd{words['gs_fast_word']}), .gs_eco(10'd{words['gs_eco_word']}), .en(en));",
        "",
        "    initial begin",
    ]
    lines += [f"        {target} = 1'b{level};" for target, level in initial.items()]
    now = 0
    for time, target, value in events:
        if time > now:
            lines.append(f"        #{time - now};")
            now = time
        lines.append(f"        {target} = 1'b{value};")
    lines += [
        "    end",
        "",
        '    always @(en) $display("en %0d %h", $time, en);',
        "",
        "    initial begin",
        f"        #{round(start * 1e15)};",
        '        $dumpfile("solver.vcd");',
        "        $dumpvars(0, dut);",
        f"        #{round(MEASURE_CYCLES[fast_mode] * period * 1e15)};",
        "        $dumpall;",
        '        $display("replay: %0d fs simulated, en %h", $time, en);',
        "        $finish;",
        "    end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def replayed_words(log):
    """[(time in fs, en word)] that the gate-level replay printed, one entry for each change."""
    last = {}
    for time, word in re.findall(r"^en (\d+) ([0-9a-fA-FxXzZ]+)$", log, re.M):
        last[int(time)] = word
    words = []
    for time, word in sorted(last.items()):
        if re.search(r"[xXzZ]", word):
            continue
        if not words or int(word, 16) != words[-1][1]:
            words.append((time, int(word, 16)))
    return words


def check_replay(cosim, replayed, stop_fs):
    """The gate-level replay must give the co-simulated solver's sequence of en words over the run."""
    cosim = [word for time, word in cosim if time <= stop_fs]
    replayed = [word for _, word in replayed]
    for index, (ours, theirs) in enumerate(zip(replayed, cosim)):
        if ours != theirs:
            raise QuiescentError(f"en word {index} of the replay is {ours:016x}, the co-simulation's {theirs:016x}")
    if len(replayed) != len(cosim):
        raise QuiescentError(f"the replay changed en {len(replayed)} times and the co-simulation {len(cosim)} times")
    return len(cosim)


def groups(text):
    """Spans of every Liberty group, as (header start, body start, end) with the end past its brace."""
    spans = []
    stack = []
    line_start = 0
    for index, char in enumerate(text):
        if char == "\n":
            line_start = index + 1
        elif char == "{":
            stack.append((line_start, index + 1))
        elif char == "}":
            start, body = stack.pop()
            spans.append((start, body, index + 1))
    return spans


def liberty_with_default_conditions(source, target):
    """Copy a Liberty file, giving the when-less internal_power group of an input pin the complement of its when groups.

    OpenSTA adds such a default group at full weight on top of the when groups, which doubles
    a flip-flop's clock energy. A transistor-level run of one sg13g2_dfrbpq_1 at typical gave
    20.7 fJ a clock cycle, the when groups 21.5 fJ and OpenSTA 53 fJ. With the complement as
    its condition, the default group only counts in the states that no when group covers.
    """
    text = source.read_text()
    spans = groups(text)
    inserts = []
    for start, body, end in spans:
        if not re.match(r"\s*pin\s*\(", text[start:body]):
            continue
        if not re.search(r'direction\s*:\s*"?input"?', text[body:end]):
            continue
        powers = [(b, e) for s, b, e in spans
                  if body <= s and e < end and re.match(r"\s*internal_power\s*\(", text[s:b])]
        conditions = []
        defaults = []
        for power_body, power_end in powers:
            when = re.search(r'\bwhen\s*:\s*"([^"]*)"', text[power_body:power_end])
            if when:
                conditions.append(when.group(1))
            else:
                defaults.append(power_body)
        if conditions and defaults:
            complement = "!(" + " + ".join(f"({condition})" for condition in conditions) + ")"
            inserts += [(position, f'\n        when : "{complement}";') for position in defaults]
    pieces = []
    last = 0
    for position, line in sorted(inserts):
        pieces += [text[last:position], line]
        last = position
    pieces.append(text[last:])
    target.write_text("".join(pieces))
    return len(inserts)


def command(arguments, out, name, env=None):
    print(f"quiescent: running {' '.join(str(a) for a in arguments[:2])} ({name})", file=sys.stderr)
    try:
        result = subprocess.run(arguments, cwd=out, capture_output=True, text=True, env=env)
    except FileNotFoundError as error:
        raise QuiescentError(f"{name}: {arguments[0]} is not installed ({error})") from error
    log = result.stdout + result.stderr
    (out / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise QuiescentError(f"{name}: exit {result.returncode}; see {out / (name + '.log')}")
    return log


def solver_liberty(signals, corner, fast_mode, period, stop, out):
    if not os.environ.get("SIGNOFF_VDD"):
        raise QuiescentError("no corner supply; run this bench through signoff sim, which sets SIGNOFF_VDD")
    vdd = float(os.environ["SIGNOFF_VDD"])
    words = gain_words(vdd, VREF_V)
    (out / "replay.v").write_text(replay_bench(signals, words, fast_mode, period, stop))

    # Simulate the routed netlist, with its clock tree and hold buffers, on the kit's cell models
    netlist = ROUTED / "6_final.v"
    spef = ROUTED / "6_final.spef"
    for path in (netlist, spef):
        if not path.is_file():
            raise QuiescentError(f"{path} is missing; make build runs the flow that writes it")
    vcd = out / "solver.vcd"
    vcd.unlink(missing_ok=True)
    models = kit_cells().parents[1] / "verilog"
    command(["iverilog", "-g2012", "-o", "replay.vvp", "replay.v", str(netlist),
             str(models / "sg13g2_stdcell.v"), str(models / "sg13g2_udp.v")], out, "iverilog")
    log = command(["vvp", "-n", "replay.vvp"], out, "vvp")
    if "replay:" not in log or not vcd.is_file() or vcd.stat().st_size == 0:
        raise QuiescentError(f"the replay did not finish or wrote no {vcd.name}; see {out / 'vvp.log'}")

    # Hold the replay to the co-simulated solver's en, word for word
    changes = check_replay(cosim_words(signals), replayed_words(log), round(stop * 1e15))
    print(f"quiescent: the replay gives the co-simulation's {changes} en words", file=sys.stderr)

    # Read the activity into OpenSTA at the corner's Liberty
    liberty = out / "solver_power.lib"
    changed = liberty_with_default_conditions(kit_cells().parents[1] / "lib" / LIBERTY[corner], liberty)
    print(f"quiescent: conditioned {changed} default internal_power groups of input pins", file=sys.stderr)
    if changed == 0:
        raise QuiescentError(f"no default internal_power group found in {LIBERTY[corner]}")
    env = dict(os.environ, LIBERTY=str(liberty), VDD=f"{vdd:g}", VCD=str(vcd), PERIOD_NS=f"{period * 1e9:g}",
               EN_LOAD_PF=f"{EN_LOAD_F * 1e12:g}", NETLIST=str(netlist), SPEF=str(spef))
    log = command(["sta", "-no_init", "-exit", str(ROOT / "flow" / "power.tcl")], out, "power", env)
    figures = parse_figures(log)
    for name in ("cell_power_w", "input_power_w", "clk_upd_load_pf", "clk_cmp_load_pf"):
        if name not in figures:
            raise QuiescentError(f"power.tcl printed no {name}; see {out / 'power.log'}")
    annotated = re.search(r"Annotated (\d+) pin activities", log)
    if not annotated or int(annotated.group(1)) == 0:
        raise QuiescentError(f"the VCD annotated no pin of the netlist; see {out / 'power.log'}")
    if not re.search(r"^\s*unannotated\s+0\s*$", log, re.M):
        raise QuiescentError(f"the VCD left pins of the netlist unannotated; see {out / 'power.log'}")
    return {
        "cell_ua": figures["cell_power_w"] / vdd * 1e6,
        "input_ua": figures["input_power_w"] / vdd * 1e6,
        "clk_upd_load_pf": figures["clk_upd_load_pf"],
        "clk_cmp_load_pf": figures["clk_cmp_load_pf"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Quiescent current of the regulator at no load.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--fast-mode", type=int, choices=[0, 1], default=int(float(os.environ.get("SIGNOFF_FAST_MODE", "1"))))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    out = Path(args.out or ROOT / "build" / "quiescent" / f"{args.corner}_{args.fast_mode}")
    out.mkdir(parents=True, exist_ok=True)
    period = PERIOD_S[args.fast_mode]
    try:
        header = corner_header(args.corner, out)
        supplied = supplied_leaves()
        if supplied:
            print(f"quiescent: {', '.join(supplied)} from the sign-off netlist", file=sys.stderr)
        analog = run(analog_deck(header, leaf_netlist(out), args.fast_mode, period), out, "analog", supplied)
        for name in ("analog_ua", "decap_ua"):
            if name not in analog:
                raise QuiescentError(f"the analog run printed no {name}; see {out / 'analog.log'}")
        signals = read_vcd(out / "cosim.vcd")
        stop = (SETTLE_CYCLES[args.fast_mode] + MEASURE_CYCLES[args.fast_mode]) * period
        solver = solver_liberty(signals, args.corner, args.fast_mode, period, stop, out)
    except QuiescentError as error:
        print(f"quiescent: error: {error}", file=sys.stderr)
        return 1

    # Sum the shares, the solver's from Liberty
    solver_ua = solver["cell_ua"] + solver["input_ua"]
    total_ma = (analog["analog_ua"] + solver_ua) * 1e-3
    print(f"iq_analog_ua = {analog['analog_ua']:.4g}")
    print(f"iq_decap_ua = {analog['decap_ua']:.4g}")
    print(f"iq_solver_cells_liberty_ua = {solver['cell_ua']:.4g}")
    print(f"iq_solver_inputs_liberty_ua = {solver['input_ua']:.4g}")
    print(f"iq_solver_liberty_ua = {solver_ua:.4g}")
    print(f"solver_clk_upd_load_pf = {solver['clk_upd_load_pf']:.4g}")
    print(f"solver_clk_cmp_load_pf = {solver['clk_cmp_load_pf']:.4g}")
    print(f"iq_ma = {total_ma:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
