#!/usr/bin/env python3
"""Spectrum picture and in-band noise terms of a model bench run."""

import argparse
import math
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench as bench  # noqa: E402
import sndr  # noqa: E402

# Each term is the set of parameters that it switches on over the ideal model. The ideal model
# keeps the run's mean unit step, so that every run carries the same signal.
TERMS = {
    "unit steps (path error and imbalance)": ("STEP_UP_P", "STEP_UP_N", "STEP_DOWN_P", "STEP_DOWN_N"),
    "refresh residual": ("REFRESH_P", "REFRESH_N"),
    "noise trapped at REFRESH": ("REFRESH_NOISE",),
    "direction change": ("DIRECTION_STEP", "DIRECTION_SENSITIVITY", "X_NOISE"),
    "pulse charge noise": ("PULSE_NOISE", "PULSE_NOISE_COMMON"),
    "window jitter": ("JITTER", "WINDOW"),
    "drift between pulses": ("LEAK_P", "LEAK_N"),
    "held pedestal": ("PEDESTAL_0", "PEDESTAL_1", "PEDESTAL_2", "PEDESTAL_3"),
    "held output noise, white": ("HOLD_NOISE",),
    "held output noise, low-passed": ("HOLD_NOISE_LOW", "LOW_CORNER"),
}


def ideal(parameters):
    half = (parameters["STEP_UP_P"] - parameters["STEP_UP_N"]
            - parameters["STEP_DOWN_P"] + parameters["STEP_DOWN_N"]) / 4
    return {"STEP_UP_P": half, "STEP_UP_N": -half, "STEP_DOWN_P": -half, "STEP_DOWN_N": half,
            "SLOT": parameters["SLOT"]}


def in_band(run_dir, parameters, name):
    paths = {"dir": Path(run_dir)}
    values = bench.run_model(paths, parameters, False, f"{name}.txt")
    return sndr.measure(values)


def terms(parameters, workers=3):
    """In-band noise and distortion of the ideal model, and of each term alone on top of it."""
    base = ideal(parameters)
    runs = {"ideal": base, "all": dict(parameters)}
    for term, names in TERMS.items():
        runs[term] = dict(base, **{name: parameters[name] for name in names})
    with tempfile.TemporaryDirectory() as scratch:
        def one(item):
            number, (term, values) = item
            return term, in_band(scratch, values, f"term{number}")
        with ThreadPoolExecutor(max_workers=workers) as pool:
            results = dict(pool.map(one, enumerate(runs.items())))
    quantization = results["ideal"]["noise_rms_uv"]
    table = [(term, alone(results[term]["noise_rms_uv"], quantization), results[term]["sndr_db"])
             for term in TERMS]
    return quantization, table, results["all"]


def alone(total, quantization):
    """In-band rms of a term from its run and the ideal run, in power."""
    if not (math.isfinite(total) and math.isfinite(quantization)) or total <= 0 or quantization <= 0:
        raise bench.BenchError(f"in-band noise of {total} and {quantization} uV")
    return math.sqrt(max(total ** 2 - quantization ** 2, 0.0))


def plot_spectrum(record, picture, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    values = sndr.read_record(record)
    power = sndr.spectrum(values)
    frequency = np.arange(len(power)) * sndr.SAMPLE_RATE / len(values)
    peak = power[sndr.TONE_BIN - 1:sndr.TONE_BIN + 2].sum()
    figures = sndr.measure(values)

    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / peak + 1e-30), linewidth=0.5, color="tab:blue")
    axes.axvline(sndr.BAND, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlim(frequency[1], sndr.SAMPLE_RATE / 2)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power a bin (dBc, Hann)")
    axes.set_title(f"{title}: SNDR {figures['sndr_db']:.1f} dB in 9.6 kHz", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a model bench run (spec/model/<corner>)")
    parser.add_argument("--picture", help="PNG of the run's tone spectrum")
    parser.add_argument("--title", default="model")
    parser.add_argument("--terms", action="store_true", help="print the in-band noise of each term")
    args = parser.parse_args(argv)
    run = Path(args.run)
    try:
        if args.picture:
            plot_spectrum(run / "model_tone.txt", args.picture, args.title)
        if args.terms:
            parameters = bench.read_parameters(run / "model_parameters.txt")
            quantization, table, everything = terms(parameters)
            print(f"quantization alone: {quantization:.1f} uV")
            for term, alone, sndr_db in table:
                print(f"{term}: {alone:.1f} uV ({sndr_db:.1f} dB with quantization)")
            print(f"all terms: {everything['noise_rms_uv']:.1f} uV, {everything['sndr_db']:.2f} dB")
    except (bench.BenchError, sndr.SndrError) as error:
        print(f"model_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
