"""Solver reference model."""

import argparse
import sys

# Quantized error for q comparators above threshold, in volts
ERROR_LEVELS = (0.100, 0.046, 0.022, 0.004, 0.0, -0.004, -0.022, -0.046, -0.100)
STEPS = (50, 23, 11, 2)

A = 1.2
B = 0.9
ALPHA = {True: 0.25, False: 0.05}
SCALE = {"fast": 839, "economy": 662, "plain": 629}
ALPHA_WEIGHT = {"fast": 341, "economy": 54, "plain": 0}
K_MAX = 1024


def ideal_step(gain, alpha, error, error_last, k_last, k_before):
    """One step of the loop equation in header units."""
    return k_last + (gain * (A * error - B * error_last) - alpha * (k_last - k_before)) / (1 - alpha)


class Solver:
    """Integer model of rtl/solver.sv, k in sixteenths of a unit."""

    def __init__(self, anti_windup=True):
        self.anti_windup = anti_windup
        self.reset()

    def reset(self):
        self.k = 0
        self.k_last = 0
        self.clamped = False
        self.mode = (False, False)
        self.mode_last = (False, False)
        self.levels = (0, 0, 0, 0)
        self.q_last = 4

    @staticmethod
    def table(fast, ld_en, gs_fast, gs_eco):
        word = gs_fast if fast else gs_eco
        key = "plain" if not ld_en else ("fast" if fast else "economy")
        gain = word * SCALE[key]
        return tuple((gain * step + 8192) >> 14 for step in STEPS)

    @staticmethod
    def signed_level(levels, q):
        if q == 4:
            return 0
        magnitude = levels[min(q, 8 - q)]
        return magnitude if q < 4 else -magnitude

    def step(self, q, fast=True, ld_en=True, gs_fast=667, gs_eco=167):
        """Sample q at clk_cmp, update k at clk_upd and return k.

        The pins given here are taken at this clk_upd and rule the next cycle,
        so the first cycle after reset runs on an empty table.
        """
        if self.mode != self.mode_last:
            base = self.k
        else:
            level = self.signed_level(self.levels, self.q_last)
            b_term = (3 * abs(level) + 2) >> 2
            b_term = b_term if level > 0 else -b_term if level < 0 else 0
            if self.clamped and self.anti_windup:
                b_term = 0
            fast_now, ld_now = self.mode
            key = "plain" if not ld_now else ("fast" if fast_now else "economy")
            alpha_term = ((self.k - self.k_last) * ALPHA_WEIGHT[key] + 512) >> 10
            base = self.k - b_term - alpha_term
        request = base + self.signed_level(self.levels, q)
        self.clamped = request < 0 or request > K_MAX
        self.k_last = self.k
        self.k = min(max(request, 0), K_MAX)
        self.q_last = q
        self.mode_last = self.mode
        self.mode = (bool(fast), bool(ld_en))
        self.levels = self.table(bool(fast), bool(ld_en), gs_fast, gs_eco)
        return self.k


# Directed cases: name, then (q, fast, ld_en) ruling each cycle after reset
CASES = [
    ("step_fast", [(4, 1, 1), (2, 1, 1), (3, 1, 1), (4, 1, 1), (5, 1, 1), (4, 1, 1)]),
    ("saturate_high", [(0, 1, 1)] * 6 + [(1, 1, 1), (3, 1, 1)]),
    ("saturate_low", [(1, 1, 1), (8, 1, 1), (8, 1, 1), (8, 1, 1), (7, 1, 1)]),
    ("windup_r4", [(3, 1, 1), (7, 1, 1), (6, 1, 1), (6, 1, 1), (5, 1, 1), (5, 1, 1), (4, 1, 1)]),
    ("mode_change", [(3, 1, 1), (2, 1, 1), (3, 1, 1), (2, 0, 1), (3, 0, 1), (3, 1, 1)]),
    ("loop_delay_off", [(3, 1, 0), (2, 1, 0), (3, 1, 0), (4, 1, 0), (3, 0, 0), (4, 0, 0)]),
    ("economy", [(2, 0, 1), (3, 0, 1), (3, 0, 1), (4, 0, 1), (6, 0, 1), (4, 0, 1)]),
    # Fixed draw (seed 11) over every count with mode and ld_en changes
    ("mixed", [(5, 1, 1), (8, 1, 1), (5, 1, 1), (3, 1, 1), (5, 1, 1), (5, 1, 1), (1, 1, 1), (2, 1, 1), (4, 0, 1), (5, 0, 1), (5, 0, 1), (0, 0, 0), (3, 0, 0), (8, 0, 0), (4, 0, 0), (3, 0, 0), (6, 0, 0), (0, 0, 0), (4, 0, 0), (4, 0, 0)]),
]


def drive(steps):
    """Pins for each clk_upd, one cycle ahead, after one priming cycle at q = 4."""
    modes = [(f, l) for _, f, l in steps]
    pins = modes + [modes[-1]]
    return [(4, *pins[0])] + [(q, *pin) for (q, _, _), pin in zip(steps, pins[1:])]


def run_case(steps, anti_windup=True, gs_fast=667, gs_eco=167):
    """Return k after every cycle of steps, the priming cycle left out."""
    model = Solver(anti_windup)
    return [model.step(q, bool(f), bool(l), gs_fast, gs_eco) for q, f, l in drive(steps)][1:]


def check_against_equation(gs_fast=667, gs_eco=167):
    """Compare the integer model with the loop equation where no clamp acts."""
    failures = 0
    compared = 0
    for name, steps in CASES:
        model = Solver()
        model.step(*drive(steps)[0], gs_fast, gs_eco)
        mode = None
        k_before = k_last = 0.0
        error_last = 0.0
        for index, ((q, fast, ld_en), pins) in enumerate(zip(steps, drive(steps)[1:])):
            if (fast, ld_en) != mode:
                error_last = 0.0
                k_before = k_last
            mode = (fast, ld_en)
            alpha = ALPHA[bool(fast)] if ld_en else 0.0
            gain = gs_fast if fast else gs_eco
            error = ERROR_LEVELS[q]
            k_ideal = ideal_step(gain, alpha, error, error_last, k_last, k_before)
            clamped_before = model.clamped
            k_model = model.step(pins[0], bool(pins[1]), bool(pins[2]), gs_fast, gs_eco) / 16
            if 0 < k_ideal < 64 and not clamped_before:
                compared += 1
                if abs(k_ideal - k_model) > 0.25:
                    print(f"FAIL {name} cycle {index}: model {k_model:.4f}, equation {k_ideal:.4f}")
                    failures += 1
            k_before, k_last = k_last, k_model
            error_last = error
    print(f"compared {compared} unclamped cycles with the loop equation")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gs-fast", type=int, default=667)
    parser.add_argument("--gs-eco", type=int, default=167)
    parser.add_argument("--sv", action="store_true", help="print the cases as SystemVerilog vectors")
    args = parser.parse_args()

    print(f"checking the integer model against the loop equation (gs {args.gs_fast}, {args.gs_eco})")
    failures = check_against_equation(args.gs_fast, args.gs_eco)

    for name, steps in CASES:
        k = run_case(steps, True, args.gs_fast, args.gs_eco)
        plain = run_case(steps, False, args.gs_fast, args.gs_eco)
        print(f"{name}: k = {k}")
        if plain != k:
            print(f"{name}: without anti-windup k = {plain}")
        if args.sv:
            for (q, fast, ld_en), value in zip(drive(steps), [0] + k):
                print(f'        step("{name}", {q}, {fast}, {ld_en}, {value});')

    # R4: k held at 0, error from -22 to -4 mV must not raise k
    k = run_case(CASES[3][1])
    if k[4] != 0:
        print("FAIL windup_r4: k rose after the clamp")
        failures += 1
    if run_case(CASES[3][1], anti_windup=False)[4] == 0:
        print("FAIL windup_r4: the case does not exercise the clamp")
        failures += 1

    print(f"reference: {failures} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
