"""Corner runs of a bench deck outside sign-off."""

import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ldo.limits.toml"
CONFIG = ROOT / "signoff" / "ldo.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"error|simulation interrupted|no simulations run|timestep too small|failed to load|cannot open", re.I)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I | re.M)


def kit_models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def corners():
    """Corners of the locked limits, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def config():
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle)


def cell_lines():
    """Includes of the listed leaf cells and the simulator options, as sign-off uses them."""
    table = config()
    library = table.get("library", {})
    pattern = library.get("schematic", "")
    lines = []
    kit = False
    names = list(library.get("cells", [])) + [cell["name"] for cell in table.get("cell", [])]
    own = {cell["name"]: cell.get("schematic", pattern) for cell in table.get("cell", [])}
    for name in names:
        schematic = own.get(name, pattern)
        if schematic:
            lines.append(f".include {ROOT / schematic.format(cell=name)}")
        else:
            kit = True
    if kit:
        stdcell = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        lines.append(f".include {stdcell}")
    options = table.get("spice", {}).get("options")
    if options:
        lines.append(f".options {options}")
    return lines


def header(corner, mismatch=False):
    models = kit_models() / "models"
    process = corner.get("process", "tt")
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    suffix = "_mismatch" if mismatch else ""
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{process if process in ('tt', 'ss', 'ff') else 'tt'}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return lines


def spiceinit():
    osdi = kit_models() / "osdi"
    lines = ["set num_threads=1"]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi '{osdi / model}'")
    return "\n".join(lines) + "\n"


def inline(text, leaves=(), depth=0):
    """Expand the project's own includes, so that $ROOT inside them is written out too.

    Leaf cells are left to the cell list, as sign-off supplies its own copy of them.
    """
    if depth > 8:
        raise RuntimeError("includes nest more than eight deep")

    def expand(match):
        path = match.group(1).strip("'\"")
        if not path.startswith("$ROOT/"):
            return match.group(0)
        target = ROOT / path[len("$ROOT/"):]
        if str(target) in leaves:
            return f"* leaf cell {path} comes from the cell list"
        if not target.is_file():
            raise RuntimeError(f"included file {target} is missing")
        body = inline(target.read_text(), leaves, depth + 1)
        return f"* from {path}\n{body}"

    return INCLUDE.sub(expand, text).replace("$ROOT", str(ROOT))


def write_deck(deck, corner, params, out_dir, seed=1):
    """Write run.sp: the deck's title, the corner header, the body, then overrides."""
    cells = cell_lines()
    leaves = {line.split()[-1] for line in cells if line.startswith(".include")}
    text = inline(Path(deck).read_text(), leaves)
    title, _, body = text.partition("\n")
    lines = [title, *header(corner), f".option seed={seed}", *cells]
    body_lines = body.splitlines()
    end = max((i for i, line in enumerate(body_lines) if line.strip().lower() == ".end"), default=len(body_lines))
    overrides = [f".param {name}={value}" for name, value in params.items()]
    lines += body_lines[:end] + overrides + [".end"]
    run = Path(out_dir) / "run.sp"
    run.write_text("\n".join(lines) + "\n")
    (Path(out_dir) / ".spiceinit").write_text(spiceinit())
    return run


def parse_figures(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def run_deck(deck, corner="typ", out_dir=None, params=None, timeout=1800):
    """Run a deck at a corner of the locked limits and return its printed figures."""
    table = corners()
    if corner not in table:
        raise ValueError(f"unknown corner {corner!r}; known: {', '.join(table)}")
    chosen = dict(table[corner])
    params = dict(params or {})
    if "vdd" in params:
        chosen["vdd"] = params.pop("vdd")
    out = Path(out_dir or ROOT / "build" / "runs" / Path(deck).stem / corner)
    out.mkdir(parents=True, exist_ok=True)
    run = write_deck(deck, chosen, params, out)
    env = dict(os.environ, OMP_NUM_THREADS="1", ROOT=str(ROOT))
    result = subprocess.run(
        ["ngspice", "-b", run.name], cwd=out, env=env,
        capture_output=True, text=True, timeout=timeout,
    )
    log = result.stdout + result.stderr
    (out / "run.log").write_text(log)
    failures = [line for line in log.splitlines() if FAILURE.search(line) and "warning" not in line.lower()]
    figures = parse_figures(log)
    if result.returncode != 0 or failures or not figures:
        reason = failures[0] if failures else f"exit {result.returncode}, {len(figures)} figures"
        raise RuntimeError(f"{deck} at {corner}: ngspice failed ({reason}); see {out / 'run.log'}")
    (out / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a bench deck at one corner with plain ngspice.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--out")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    args = parser.parse_args(argv)
    params = {}
    for item in args.param:
        name, _, value = item.partition("=")
        if not value:
            parser.error(f"--param needs NAME=VALUE, got {item!r}")
        params[name] = value
    print(f"running {args.deck} at {args.corner}", file=sys.stderr)
    try:
        figures = run_deck(args.deck, args.corner, args.out, params)
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
