"""Pole radius of the sampled loop over the corners' (r, α_t) box."""

import argparse
import sys

import numpy as np

MODES = {
    "fast": {"alpha_s": 0.25, "a": 1.2, "b": 0.9, "period_ns": 10.0},
    "eco": {"alpha_s": 0.05, "a": 1.2, "b": 0.9, "period_ns": 40.0},
}


def characteristic(r, alpha_t, alpha_s, a, b):
    """Coefficients of (z-1)^2 ((1-α_s) z + α_s) + r ((1-α_t) z + α_t)(a z - b), highest power first."""
    plant = np.polymul(np.polymul([1, -1], [1, -1]), [1 - alpha_s, alpha_s])
    gain = r * np.polymul([1 - alpha_t, alpha_t], [a, -b])
    return np.polyadd(plant, gain)


def radius(r, alpha_t, alpha_s, a, b):
    return float(np.max(np.abs(np.roots(characteristic(r, alpha_t, alpha_s, a, b)))))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst pole radius of the loop at measured corners.")
    parser.add_argument("--mode", choices=sorted(MODES), default="fast")
    parser.add_argument("--corner", nargs=3, action="append", metavar=("NAME", "R", "UPDATE_NS"), required=True,
                        help="corner name, unit current over the typical current behind the word, update delay")
    args = parser.parse_args(argv)
    mode = MODES[args.mode]
    print(f"| corner | r | update (ns) | α_t | radius, α_s = {mode['alpha_s']} |")
    print("|---|---|---|---|---|")
    for name, r, update in args.corner:
        alpha_t = float(update) / mode["period_ns"]
        value = radius(float(r), alpha_t, mode["alpha_s"], mode["a"], mode["b"])
        print(f"| {name} | {float(r):.2f} | {float(update):.2f} | {alpha_t:.3f} | {value:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
