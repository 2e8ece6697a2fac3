"""Reader of ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import os

import numpy as np


class WrdataError(Exception):
    pass


def read(path, columns, stop=None):
    """Columns of the file by name, time first; stop is the time that the run must reach."""
    name = os.path.basename(path)
    if not os.path.isfile(path):
        raise WrdataError(f"no waveform file {name}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise WrdataError(f"{name}:{number}: unreadable line") from None

    wanted = ["time", *(column for column in columns if column != "time")]
    missing = [column for column in wanted if column not in header]
    if missing:
        raise WrdataError(f"{name}: missing columns {', '.join(missing)}")
    if len(rows) < 10 or any(len(row) != len(header) for row in rows):
        raise WrdataError(f"{name}: too few or ragged rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WrdataError(f"{name}: values that are not finite")

    time = data[:, header.index("time")]
    if np.any(np.diff(time) <= 0):
        raise WrdataError(f"{name}: time does not increase")
    if stop is not None and time[-1] < stop * (1 - 1e-6):
        raise WrdataError(f"{name}: the run stopped early, at {time[-1]:.4e} s")
    return {column: data[:, header.index(column)] for column in wanted}
