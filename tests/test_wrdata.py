import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import wrdata  # noqa: E402


def write(path, header, rows):
    path.write_text(header + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))


def test_columns_are_read_by_name(tmp_path):
    rows = [(k * 1e-9, 2.0 * k, -3.0 * k) for k in range(12)]
    write(tmp_path / "run.dat", "time a b", rows)
    table = wrdata.read(tmp_path / "run.dat", ["b", "a"], stop=11e-9)
    assert list(table) == ["time", "b", "a"]
    assert table["a"][5] == pytest.approx(10.0)
    assert table["b"][5] == pytest.approx(-15.0)


def test_not_finite_values_fail(tmp_path):
    rows = [(k * 1e-9, np.nan if k == 4 else 1.0) for k in range(12)]
    write(tmp_path / "run.dat", "time a", rows)
    with pytest.raises(wrdata.WrdataError, match="not finite"):
        wrdata.read(tmp_path / "run.dat", ["a"])


def test_time_that_steps_back_fails(tmp_path):
    rows = [((k if k != 6 else 4) * 1e-9, 1.0) for k in range(12)]
    write(tmp_path / "run.dat", "time a", rows)
    with pytest.raises(wrdata.WrdataError, match="does not increase"):
        wrdata.read(tmp_path / "run.dat", ["a"])


def test_short_run_fails_only_with_a_stop(tmp_path):
    rows = [(k * 1e-9, 1.0) for k in range(12)]
    write(tmp_path / "run.dat", "time a", rows)
    assert len(wrdata.read(tmp_path / "run.dat", ["a"])["a"]) == 12
    with pytest.raises(wrdata.WrdataError, match="stopped early"):
        wrdata.read(tmp_path / "run.dat", ["a"], stop=20e-9)


def test_ragged_rows_fail(tmp_path):
    (tmp_path / "run.dat").write_text("time a\n" + "".join(f"{k}e-9 1.0\n" for k in range(11)) + "11e-9\n")
    with pytest.raises(wrdata.WrdataError, match="ragged"):
        wrdata.read(tmp_path / "run.dat", ["a"])
