"""Solver vectors from the integer model"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from ldo import model  # noqa: E402

STRUCTURE = model.CHOSEN
GS_FAST = 667
GS_ECO = 167

# Directed cases: name, then (q, fast, ld_en) ruling each cycle after reset
CASES = [
    ("step_fast", [(4, 1, 1), (2, 1, 1), (3, 1, 1), (4, 1, 1), (5, 1, 1), (4, 1, 1)]),
    ("saturate_high", [(0, 1, 1)] * 6 + [(1, 1, 1), (3, 1, 1)]),
    ("saturate_low", [(1, 1, 1), (8, 1, 1), (8, 1, 1), (8, 1, 1), (7, 1, 1)]),
    ("windup_r4", [(3, 1, 1), (7, 1, 1), (6, 1, 1), (6, 1, 1), (5, 1, 1), (5, 1, 1), (4, 1, 1)]),
    ("light_load", [(3, 1, 1), (4, 1, 1), (5, 1, 1), (4, 1, 1), (3, 1, 1), (5, 1, 1), (4, 1, 1)]),
    ("mode_change", [(3, 1, 1), (2, 1, 1), (3, 1, 1), (2, 0, 1), (3, 0, 1), (3, 1, 1)]),
    ("loop_delay_off", [(3, 1, 0), (2, 1, 0), (3, 1, 0), (4, 1, 0), (3, 0, 0), (4, 0, 0)]),
    ("economy", [(2, 0, 1), (3, 0, 1), (3, 0, 1), (4, 0, 1), (6, 0, 1), (4, 0, 1)]),
    # Fixed draw (seed 11) over every count with mode and ld_en changes
    ("mixed", [(5, 1, 1), (8, 1, 1), (5, 1, 1), (3, 1, 1), (5, 1, 1), (5, 1, 1), (1, 1, 1), (2, 1, 1), (4, 0, 1), (5, 0, 1), (5, 0, 1), (0, 0, 0), (3, 0, 0), (8, 0, 0), (4, 0, 0), (3, 0, 0), (6, 0, 0), (0, 0, 0), (4, 0, 0), (4, 0, 0)]),
]

# Soft-start cases, no priming cycle: the ramp runs until the first count of 4 or more
START_CASES = [
    ("soft_start", [(0, 1, 1)] * 5 + [(1, 1, 1), (2, 1, 1), (3, 1, 1), (5, 1, 1), (4, 1, 1), (3, 1, 1)]),
    ("soft_start_economy", [(0, 0, 1)] * 4 + [(2, 0, 1), (2, 0, 1), (6, 0, 1), (3, 0, 1), (3, 0, 1)]),
    ("soft_start_skip", [(0, 1, 1), (0, 1, 1), (7, 1, 1), (1, 1, 1), (4, 1, 1)]),
]


def drive(steps, prime=True):
    """Pins for each clk_upd, two cycles ahead, after two priming cycles at q = 4.

    The pins pass one register before the table and the mode take them, so the pins given
    at one clk_upd rule the cycle after next.
    """
    modes = [(f, l) for _, f, l in steps]
    ahead = modes + [modes[-1]] * 2
    driven = [(q, *pin) for (q, _, _), pin in zip(steps, ahead[2:])]
    return [(4, *ahead[0]), (4, *ahead[1])] + driven if prime else driven


def run_case(steps, prime=True, gs_fast=GS_FAST, gs_eco=GS_ECO, structure=None):
    """Return k after every cycle of steps, the priming cycle left out."""
    solver = model.Solver(structure or STRUCTURE)
    k = [solver.step(q, bool(f), bool(l), gs_fast, gs_eco)[0] for q, f, l in drive(steps, prime)]
    return k[2:] if prime else k


def check_against_equation(gs_fast=GS_FAST, gs_eco=GS_ECO):
    """Compare the integer model with the loop equation where no clamp acts."""
    failures = 0
    compared = 0
    for name, steps in CASES:
        solver = model.Solver(STRUCTURE)
        driven = drive(steps)
        for priming in driven[:2]:
            solver.step(*priming, gs_fast, gs_eco)
        mode = None
        k_before = k_last = 0.0
        error_last = b_last = 0.0
        for index, ((q, fast, ld_en), pins) in enumerate(zip(steps, driven[2:])):
            constants = STRUCTURE.fast if fast else STRUCTURE.eco
            if (fast, ld_en) != mode:
                error_last = 0.0
                k_before = k_last
            mode = (fast, ld_en)
            alpha = constants.alpha_s if ld_en else 0.0
            gain = gs_fast if fast else gs_eco
            error = model.signed(constants.levels_mv, q) * 1e-3
            k_ideal = k_last + (gain * (constants.a * error - b_last * error_last)
                                - alpha * (k_last - k_before)) / (1 - alpha)
            clamped_before = solver.clamped
            k_model = solver.step(pins[0], bool(pins[1]), bool(pins[2]), gs_fast, gs_eco)[0] / 16
            if 0 < k_ideal < 64 and not clamped_before:
                compared += 1
                if abs(k_ideal - k_model) > 0.25:
                    print(f"FAIL {name} cycle {index}: model {k_model:.4f}, equation {k_ideal:.4f}")
                    failures += 1
            k_before, k_last = k_last, k_model
            error_last = error
            b_last = constants.a * constants.b_eighths[min(q, 8 - q)] / 8 if q != 4 else 0.0
    print(f"compared {compared} unclamped cycles with the loop equation")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gs-fast", type=int, default=GS_FAST)
    parser.add_argument("--gs-eco", type=int, default=GS_ECO)
    parser.add_argument("--sv", action="store_true", help="print the cases as SystemVerilog vectors")
    args = parser.parse_args()

    print(f"checking the integer model against the loop equation (gs {args.gs_fast}, {args.gs_eco})")
    failures = check_against_equation(args.gs_fast, args.gs_eco)

    for (name, steps), prime in [(case, True) for case in CASES] + [(case, False) for case in START_CASES]:
        k = run_case(steps, prime, args.gs_fast, args.gs_eco)
        print(f"{name}: k = {k}")
        if args.sv:
            values = ([0, 0] if prime else []) + k
            for (q, fast, ld_en), value in zip(drive(steps, prime), values):
                print(f'        step("{name}", {q}, {fast}, {ld_en}, {value});')

    # R4: k held at 0, error from -22 to -4 mV must not raise k
    windup = dict(CASES)["windup_r4"]
    if any(run_case(windup)[2:]):
        print("FAIL windup_r4: k rose after the clamp")
        failures += 1

    # Soft start: the ramp ends on the first count of 4 or more. The first two cycles after
    # reset run in economy mode, because the pin and mode registers clear with reset.
    ramp = run_case(dict(START_CASES)["soft_start"], prime=False)
    first = STRUCTURE.eco.start_step
    if ramp[:5] != [first, 2 * first] + [2 * first + STRUCTURE.fast.start_step * n for n in range(1, 4)]:
        print(f"FAIL soft_start: ramp {ramp[:5]}")
        failures += 1

    print(f"reference: {failures} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
