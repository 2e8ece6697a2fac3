import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402

CASES = Path(__file__).parent / "cases"


def rows_and_values():
    return (datasheet.read_rows(CASES / "datasheet_rows.toml"),
            datasheet.read_values(CASES / "datasheet_values.csv"))


def by_name(lines):
    return {cells[0]: cells for cells in lines}


def test_worst_of_a_min_row_is_the_lowest_value():
    rows, values = rows_and_values()
    gain = by_name(datasheet.table(rows, values))["gain"]
    assert gain[2:5] == ["94.1", "70.5", "91.3"]
    assert gain[5] == "10.5"
    assert gain[6] == "met"


def test_worst_is_picked_in_both_orders():
    row = {"name": "r", "max": 0.2}
    assert datasheet.worst(row, [("a", 0.1), ("b", 0.15)])[1] == 0.15
    assert datasheet.worst(row, [("b", 0.15), ("a", 0.1)])[1] == 0.15
    row = {"name": "r", "min": 60}
    assert datasheet.worst(row, [("a", 61.0), ("b", 90.0)])[1] == 61.0
    assert datasheet.worst(row, [("b", 90.0), ("a", 61.0)])[1] == 61.0


def test_band_row_takes_the_nearer_bound():
    row = {"name": "r", "min": 97, "max": 103}
    assert datasheet.margin(row, 102.5) == pytest.approx(0.5)
    assert datasheet.margin(row, 97.5) == pytest.approx(0.5)
    assert datasheet.worst(row, [("a", 98.0), ("b", 102.9)])[1] == 102.9


def test_missed_row_has_a_negative_margin():
    row = {"name": "r", "max": 0.2}
    assert datasheet.margin(row, 0.4) == pytest.approx(-0.2)


def test_sampled_row_reads_only_samples_and_rows_at_one_corner_leave_others_empty():
    rows, values = rows_and_values()
    lines = by_name(datasheet.table(rows, values))
    assert lines["residual"][2:5] == ["0.15", "--", "--"]
    assert lines["step"][2:5] == ["101", "--", "--"]


def test_statistics_of_known_samples():
    mean, sigma, tail = datasheet.statistics([-1.0, 1.0, -1.0, 1.0])
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(math.sqrt(4 / 3))
    assert tail == pytest.approx(3 * math.sqrt(4 / 3))
    mean, sigma, tail = datasheet.statistics([-0.2, -0.1])
    assert mean == pytest.approx(-0.15)
    assert tail == pytest.approx(0.15 + 3 * sigma)


def test_signed_values_from_the_run_logs(tmp_path):
    for sample, value in ((1, "-0.131"), (2, "0.012")):
        folder = tmp_path / "updown" / f"typical_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"residual_signed_mv = {value}\nresidual_mv = 1\n")
    assert datasheet.signed_values(tmp_path, "updown", "residual_signed_mv") == [-0.131, 0.012]


def test_a_run_log_without_its_figure_fails(tmp_path):
    folder = tmp_path / "updown" / "typical_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("residual_mv = 0.1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.signed_values(tmp_path, "updown", "residual_signed_mv")


def test_garbled_and_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / "datasheet_garbled.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")
    assert datasheet.main([str(tmp_path / "values.csv"), str(CASES / "datasheet_rows.toml")]) == 1


def test_unknown_corner_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_of("nokit_corner")
