import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import direction_schedule  # noqa: E402
from staircase import StaircaseError  # noqa: E402
from test_staircase import synthetic, write  # noqa: E402

CODES = [1, 2] * 16


def drifting(drift, codes=CODES):
    """Held output that moves by drift volts at every change of direction."""
    changes = direction_schedule.changes_before(codes)
    return synthetic(codes=codes, errors={n: drift * c for n, c in enumerate(changes)})


def test_changes_follow_the_pulse_direction():
    assert list(direction_schedule.changes_before([1, 2, 1, 2])) == [0, 0, 1, 2]
    assert list(direction_schedule.changes_before([1, 3, 5, 4])) == [0, 0, 0, 1]


def test_no_drift():
    figures = direction_schedule.measure(synthetic(codes=CODES), CODES)
    assert abs(figures["drift_per_change_uv"]) < 1e-3
    assert figures["unit_step_mv"] == pytest.approx(100.0, rel=1e-6)
    assert figures["changes"] == 30


@pytest.mark.parametrize("drift", [5e-6, -5e-6, 12e-6])
def test_known_drift_and_sign(drift):
    figures = direction_schedule.measure(drifting(drift), CODES)
    assert figures["drift_per_change_uv"] == pytest.approx(drift * 1e6, rel=1e-3)


def test_swapped_outputs_flip_the_sign():
    table = drifting(5e-6)
    table["outp"], table["outn"] = table["outn"], table["outp"]
    figures = direction_schedule.measure(table, CODES)
    assert figures["drift_per_change_uv"] == pytest.approx(-5.0, rel=1e-3)


def test_missing_pulse_fails():
    table = synthetic(codes=CODES)
    table["up"][:] = 0
    with pytest.raises(StaircaseError):
        direction_schedule.measure(table, CODES)


def test_missing_or_garbled_file_fails(tmp_path):
    assert direction_schedule.main(["--codes=1,2", f"--file={tmp_path}/none.dat"]) == 1
    path = tmp_path / "bad.dat"
    path.write_text("time take\n0 x\n")
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    try:
        assert direction_schedule.main(["--codes=" + ",".join(map(str, CODES)), "--file=bad.dat"]) == 1
    finally:
        del os.environ["SIGNOFF_DIR"]


def test_written_file_round_trip(tmp_path):
    write(drifting(-3e-6), tmp_path / "direction_schedule.dat")
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    try:
        assert direction_schedule.main(["--codes=" + ",".join(map(str, CODES))]) == 0
    finally:
        del os.environ["SIGNOFF_DIR"]
