#!/usr/bin/env python3
"""Drift per change of direction with codes 1 and 2 alternating on the decoder's schedule."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from staircase import (HOLD_READ_SLOT, SLOTS_PER_SAMPLE, StaircaseError, edges,  # noqa: E402
                       expected_pulses, high_time, read_table)


def changes_before(codes):
    """Changes of direction up to each sample, from the pulse directions of the schedule."""
    directions = [1 if codes[0] > 0 else -1]
    for previous, code in zip(codes, codes[1:]):
        directions.append(directions[-1] if code == previous else (1 if code > previous else -1))
    counts = [0]
    for previous, direction in zip(directions, directions[1:]):
        counts.append(counts[-1] + (direction != previous))
    return np.array(counts, dtype=float)


def measure(table, codes):
    time = table["time"]
    logic_high = max(table["take"].max(), table["up"].max())
    if logic_high <= 0.3:
        raise StaircaseError("the decoder outputs never went high")
    threshold = logic_high / 2
    take_falls = edges(time, table["take"], threshold, rising=False)
    if len(take_falls) < len(codes):
        raise StaircaseError(f"{len(take_falls)} TAKE strobes for {len(codes)} samples")
    take_falls = take_falls[:len(codes)]
    slot = np.median(np.diff(take_falls)) / SLOTS_PER_SAMPLE

    # one pulse a sample after the rebuild
    starts = np.concatenate(([time[0]], take_falls[:-1]))
    for number, ((start, end), (want, _)) in enumerate(zip(zip(starts, take_falls),
                                                           expected_pulses(codes))):
        pulses = (high_time(time, table["up"], threshold, start, end)
                  + high_time(time, table["dn"], threshold, start, end)) / slot
        if abs(pulses - want) > 0.2:
            raise StaircaseError(f"sample {number}: {pulses:.2f} pulse slots, expected {want}")

    read_times = take_falls + HOLD_READ_SLOT * slot
    if read_times[-1] > time[-1]:
        raise StaircaseError("the run ends before the last held value can be read")
    held = np.interp(read_times, time, table["outp"] - table["outn"])

    # held = offset + step * code + drift * changes
    changes = changes_before(codes)
    if changes[-1] < 4:
        raise StaircaseError("fewer than four changes of direction")
    basis = np.column_stack((np.ones(len(codes)), np.asarray(codes, dtype=float), changes))
    (offset, step, drift), *_ = np.linalg.lstsq(basis, held, rcond=None)
    return {"drift_per_change_uv": drift * 1e6, "unit_step_mv": step * 1e3,
            "changes": int(changes[-1])}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", required=True, help="comma-separated codes after reset")
    parser.add_argument("--file", default="direction_schedule.dat")
    args = parser.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
    try:
        codes = [int(code) for code in args.codes.split(",")]
        figures = measure(read_table(path), codes)
    except (StaircaseError, ValueError) as error:
        print(f"direction_schedule: {error}", file=sys.stderr)
        return 1
    print(f"drift_per_change_uv = {figures['drift_per_change_uv']:.6g}")
    print(f"unit_step_mv = {figures['unit_step_mv']:.6g}")
    print(f"changes = {figures['changes']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
