#!/usr/bin/env python3
"""Drift per change of direction with codes 1 and 2 alternating on the decoder's schedule."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from staircase import (HOLD_READ_SLOT, StaircaseError, expected_pulses, high_time,  # noqa: E402
                       run, strobes)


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
    threshold, take_falls, slot = strobes(table, len(codes))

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
    return run(argv, __doc__, "direction_schedule.dat", measure,
               ("drift_per_change_uv", "unit_step_mv", "changes"))


if __name__ == "__main__":
    sys.exit(main())
