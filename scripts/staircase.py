#!/usr/bin/env python3
"""Staircase figures of the whole-circuit run: linearity, unit step and power."""

import argparse
import os
import sys

import numpy as np

import wrdata

SLOTS_PER_SAMPLE = 32
HOLD_READ_SLOT = 8          # slot of the next sample at which the held output is read
COLUMNS = ("time", "take", "up", "dn", "refresh", "outp", "outn", "vdda", "vddd", "idda", "iddd")


class StaircaseError(Exception):
    pass


def read_table(path):
    try:
        return wrdata.read(path, COLUMNS)
    except wrdata.WrdataError as error:
        raise StaircaseError(str(error)) from None


def edges(time, signal, threshold, rising):
    above = signal > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    # linear interpolation of the crossing
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def high_time(time, signal, threshold, start, end):
    """Time that a logic signal spends above threshold between start and end."""
    rises = edges(time, signal, threshold, rising=True)
    falls = edges(time, signal, threshold, rising=False)
    marks = np.concatenate(([start], rises[(rises > start) & (rises < end)],
                            falls[(falls > start) & (falls < end)], [end]))
    marks.sort()
    middles = (marks[:-1] + marks[1:]) / 2
    high = np.interp(middles, time, signal) > threshold
    return float(np.sum(np.diff(marks)[high]))


def expected_pulses(codes):
    """Pulse count and refresh flag for every sample after reset."""
    plan = [(abs(codes[0]), True)]
    for previous, code in zip(codes, codes[1:]):
        if code == 0:
            plan.append((0, True))
        else:
            plan.append((abs(code - previous), False))
    return plan


def strobes(table, count):
    """Logic threshold, the TAKE falls that end the first count samples, and the slot length."""
    logic_high = max(table["take"].max(), table["up"].max())
    if logic_high <= 0.3:
        raise StaircaseError("the decoder outputs never went high")
    threshold = logic_high / 2
    take_falls = edges(table["time"], table["take"], threshold, rising=False)
    if len(take_falls) < count:
        raise StaircaseError(f"{len(take_falls)} TAKE strobes for {count} samples")
    take_falls = take_falls[:count]
    slot = np.median(np.diff(take_falls)) / SLOTS_PER_SAMPLE
    # a quarter slot, well above the time step of a run and far below a missing slot
    if len(take_falls) > 1 and np.ptp(np.diff(take_falls)) > 0.25 * slot:
        raise StaircaseError("TAKE strobes are not one sample apart")
    return threshold, take_falls, slot


def measure(table, codes):
    time = table["time"]
    threshold, take_falls, slot = strobes(table, len(codes))

    # pulses and refresh of every sample
    # A train holds UP or DN high over consecutive slots, so pulses are counted in slots of
    # high time, which must come out near a whole number.
    refresh_high = table["refresh"] > threshold
    starts = np.concatenate(([time[0]], take_falls[:-1]))
    seen = []
    for number, (start, end) in enumerate(zip(starts, take_falls)):
        high_slots = (high_time(time, table["up"], threshold, start, end)
                      + high_time(time, table["dn"], threshold, start, end)) / slot
        pulses = int(round(high_slots))
        if abs(high_slots - pulses) > 0.2:
            raise StaircaseError(f"sample {number}: UP and DN high for {high_slots:.2f} slots")
        window = (time > start) & (time <= end)
        seen.append((pulses, bool(np.any(refresh_high & window))))
    plan = expected_pulses(codes)
    for number, (got, want) in enumerate(zip(seen, plan)):
        if got != want:
            raise StaircaseError(f"sample {number}: {got[0]} pulses, refresh {got[1]}; "
                                 f"expected {want[0]} pulses, refresh {want[1]}")
    steps = {pulses for pulses, _ in plan}
    missing = sorted(set(range(1, 16)) - steps)
    if missing:
        raise StaircaseError(f"step sizes never exercised: {missing}")
    if not any(refresh and pulses == 0 and abs(codes[number - 1]) == 8
               for number, (pulses, refresh) in enumerate(plan) if number):
        raise StaircaseError("no refresh from full scale")

    # held output, read in the next sample before the hold tracks again
    read_times = take_falls + HOLD_READ_SLOT * slot
    if read_times[-1] > time[-1]:
        raise StaircaseError("the run ends before the last held value can be read")
    differential = table["outp"] - table["outn"]
    held = np.interp(read_times, time, differential)

    codes = np.asarray(codes, dtype=float)
    gain, offset = np.polyfit(codes, held, 1)
    residual = held - (gain * codes + offset)
    error_pct_fs = np.max(np.abs(residual)) / abs(gain) / 15 * 100

    # mean power over the samples after reset
    span = (time >= starts[1]) & (time <= take_falls[-1])
    power = table["vdda"] * table["idda"] + table["vddd"] * table["iddd"]
    integrate = getattr(np, "trapezoid", None) or np.trapz
    mean_power = integrate(power[span], time[span]) / np.ptp(time[span])

    return {"error_pct_fs": error_pct_fs, "unit_step_mv": gain * 1e3,
            "power_mw": mean_power * 1e3, "held_v": held}


def run(argv, description, default_file, measure_codes, names):
    """Command line of a whole-circuit run: read the waveform file, print the named figures."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--codes", required=True, help="comma-separated codes after reset")
    parser.add_argument("--file", default=default_file)
    args = parser.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
    try:
        codes = [int(code) for code in args.codes.split(",")]
        figures = measure_codes(read_table(path), codes)
    except (StaircaseError, ValueError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    for name in names:
        print(f"{name} = {figures[name]:.6g}")
    return 0


def main(argv=None):
    return run(argv, __doc__, "staircase.dat", measure, ("error_pct_fs", "unit_step_mv", "power_mw"))


if __name__ == "__main__":
    sys.exit(main())
