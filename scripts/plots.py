#!/usr/bin/env python3
"""Datasheet curves from the outputs of a signoff run."""

import argparse
import sys
from pathlib import Path

import numpy as np

import staircase

CORNERS = ("typical", "slow_cold", "fast_hot")
CODES = (-3, -8, -7, -5, -1, -8, -2, 6, -8, 2, -7, 5, -6, 7, -8, 0)


def staircase_plot(spec_folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    samples = np.arange(len(CODES))
    ideal = np.array(CODES, dtype=float)
    for corner in CORNERS:
        path = Path(spec_folder, "staircase", corner, "staircase.dat")
        figures = staircase.measure(staircase.read_table(path), list(CODES))
        held = figures["held_v"]
        gain, offset = np.polyfit(ideal, held, 1)
        top.plot(samples, held, "o-", markersize=3, label=f"{corner} ({gain * 1e3:.1f} mV a unit)")
        bottom.plot(samples, (held - gain * ideal - offset) / abs(gain) / 15 * 100, "o-",
                    markersize=3, label=corner)
    top.step(samples, ideal * 0.1, where="mid", color="black", linewidth=0.8,
             label="ideal at 100 mV a unit")
    top.set_ylabel("held output (V)")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.axhline(0.5, color="red", linewidth=0.8)
    bottom.axhline(-0.5, color="red", linewidth=0.8)
    bottom.set_ylabel("error (% FS)")
    bottom.set_xlabel("sample")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_folder", help="spec/ folder of a signoff run of ishcidac.toml")
    parser.add_argument("--staircase", default="doc/staircase.png")
    args = parser.parse_args(argv)
    try:
        staircase_plot(args.spec_folder, args.staircase)
    except staircase.StaircaseError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
