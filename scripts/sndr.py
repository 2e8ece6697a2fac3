#!/usr/bin/env python3
"""In-band SNDR of a held-output record, one value a sample."""

import argparse
import math
import sys

import numpy as np

SAMPLE_RATE = 614.4e3
BAND = 9.6e3
RECORD = 65536
TONE_BIN = 257
SIGNAL_SPAN = 2     # bins on each side of the tone, Hann main lobe plus one
DC_SPAN = 2         # bins 0 to 2


class SndrError(Exception):
    pass


def read_record(path):
    try:
        handle = open(path)
    except OSError as error:
        raise SndrError(f"cannot read {path}: {error.strerror}") from None
    values = []
    with handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text:
                continue
            try:
                value = float(text)
            except ValueError:
                raise SndrError(f"{path}:{number}: unreadable value {text[:40]!r}") from None
            if not math.isfinite(value):
                raise SndrError(f"{path}:{number}: value is not finite")
            values.append(value)
    return np.array(values)


def spectrum(values):
    """One-sided power of each bin, scaled so that a bin of white noise sums to its variance."""
    count = len(values)
    window = np.hanning(count + 1)[:count]      # periodic Hann
    bins = np.fft.rfft((values - np.mean(values)) * window)
    power = 2 * np.abs(bins) ** 2 / (count * np.sum(window ** 2))
    power[0] /= 2
    return power


def measure(values, sample_rate=SAMPLE_RATE, band=BAND, tone_bin=TONE_BIN, length=RECORD):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) != length:
        raise SndrError(f"record has {len(values)} samples, {length} expected")
    if not np.all(np.isfinite(values)):
        raise SndrError("record holds values that are not finite")
    edge = int(math.floor(band / sample_rate * length + 1e-9))
    if not DC_SPAN + SIGNAL_SPAN < tone_bin < edge - SIGNAL_SPAN:
        raise SndrError(f"tone bin {tone_bin} is not inside the band (bins 0 to {edge})")

    power = spectrum(values)
    in_band = np.arange(edge + 1)
    signal_bins = np.abs(in_band - tone_bin) <= SIGNAL_SPAN
    noise_bins = (in_band > DC_SPAN) & ~signal_bins

    # The tone must be where the record was made to put it.
    peak = int(np.argmax(np.where(in_band > DC_SPAN, power[:edge + 1], 0)))
    if abs(peak - tone_bin) > 1:
        raise SndrError(f"largest in-band bin is {peak}, the tone was expected at {tone_bin}")

    signal = float(np.sum(power[:edge + 1][signal_bins]))
    noise = float(np.sum(power[:edge + 1][noise_bins]))
    if signal <= 0:
        raise SndrError("no signal in the record")
    if noise <= 0:
        raise SndrError("no in-band noise at all, the record cannot be a simulation")
    return {"sndr_db": 10 * math.log10(signal / noise),
            "signal_rms_mv": math.sqrt(signal) * 1e3,
            "noise_rms_uv": math.sqrt(noise) * 1e6}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="text file, one held value a line in V")
    parser.add_argument("--rate", type=float, default=SAMPLE_RATE, help="sample rate, Hz")
    parser.add_argument("--band", type=float, default=BAND, help="band edge, Hz")
    parser.add_argument("--bin", type=int, default=TONE_BIN, help="tone bin of the record")
    parser.add_argument("--length", type=int, default=RECORD, help="samples expected")
    args = parser.parse_args(argv)
    try:
        figures = measure(read_record(args.record), args.rate, args.band, args.bin, args.length)
    except SndrError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
