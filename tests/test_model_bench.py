import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench as bench  # noqa: E402
import model_plot  # noqa: E402

CASES = ROOT / "tests" / "cases"


# NGSPICE OUTPUT

@pytest.mark.parametrize("line", [
    "Warning: Transient op started",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06",
    "Error: no such vector v(outq)",
    "tran simulation(s) aborted",
])
def test_stops_are_failures(line):
    with pytest.raises(bench.BenchError):
        bench.check_log(f"Circuit: steps\n{line}\n", "steps")


def test_clean_log_passes():
    bench.check_log("Circuit: steps\nNote: Dynamic gmin stepping completed\nheld = 1e-4\n", "steps")


def test_readings_are_parsed():
    text = "held = 2.38825E-04\nheld_below = 1.2e-4\n"
    assert bench.parse_readings(text, ["held", "held_below"], "hold") == {"held": 2.38825e-4,
                                                                       "held_below": 1.2e-4}


@pytest.mark.parametrize("text", ["held = \n", "held = nan\n", "held = 1.2.3\n", "", "held = 1\nheld = 2\n"])
def test_missing_or_garbled_readings_fail(text):
    with pytest.raises(bench.BenchError):
        bench.parse_readings(text, ["held"], "hold")


def test_failed_meas_log_case():
    text = (CASES / "model_core_failed.log").read_text()
    with pytest.raises(bench.BenchError):
        bench.check_log(text, "core")
        bench.parse_readings(text, ["charge_per_change_a_fc"], "core")


# WAVEFORM FILES

def write_table(path, rows, header="time v(outp) v(outn)"):
    path.write_text(header + "\n" + "".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))


def test_waveforms_are_read(tmp_path):
    rows = [(k * 1e-9, 1.6 + k * 1e-3, 1.6) for k in range(20)]
    write_table(tmp_path / "train.dat", rows)
    waves = bench.read_waveforms(tmp_path / "train.dat", ["v(outp)", "v(outn)"], 19e-9)
    assert waves["v(outp)"][5] == pytest.approx(1.605)


def test_run_that_stopped_early_fails(tmp_path):
    rows = [(k * 1e-9, 1.6, 1.6) for k in range(20)]
    write_table(tmp_path / "train.dat", rows)
    with pytest.raises(bench.BenchError, match="stopped early"):
        bench.read_waveforms(tmp_path / "train.dat", ["v(outp)", "v(outn)"], 40e-9)


def test_missing_vector_fails(tmp_path):
    rows = [(k * 1e-9, 1.6) for k in range(20)]
    write_table(tmp_path / "train.dat", rows, header="time v(outp)")
    with pytest.raises(bench.BenchError, match="missing"):
        bench.read_waveforms(tmp_path / "train.dat", ["v(outp)", "v(outn)"], 19e-9)


def test_garbled_waveform_fails():
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.read_waveforms(CASES / "model_garbled.dat", ["v(outp)", "v(outn)"], 1e-9)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no waveform"):
        bench.read_waveforms(tmp_path / "absent.dat", ["v(outp)"], 1e-9)


# FIGURES

def test_unit_step_of_the_train():
    # up 15 units of 100 mV, down 15 units of 102 mV: mean 101 mV
    held = [-0.8, 0.7, 0.7 - 1.53]
    assert bench.unit_step(held) == pytest.approx(0.101)


def test_train_that_did_not_step_fails():
    with pytest.raises(bench.BenchError):
        bench.unit_step([0.7, -0.8, 0.7])
    with pytest.raises(bench.BenchError):
        bench.unit_step([-0.8, 0.7])


@pytest.mark.parametrize("model, transistor, expected", [(0.102, 0.100, 2.0), (0.098, 0.100, 2.0),
                                                         (0.100, 0.102, 1.9608), (0.100, 0.098, 2.0408)])
def test_step_error_in_both_orders(model, transistor, expected):
    assert bench.step_error_pct(model, transistor) == pytest.approx(expected, rel=1e-4)


def test_step_error_needs_positive_steps():
    with pytest.raises(bench.BenchError):
        bench.step_error_pct(0.1, 0.0)
    with pytest.raises(bench.BenchError):
        bench.step_error_pct(-0.1, 0.1)


def test_steps_and_change_are_solved():
    up, down, change = 0.0502, -0.0498, 3e-6
    pulses, changes = bench.TRAIN_PULSES, bench.CHANGES
    readings = {"refreshed": 0.001}
    readings["up"] = readings["refreshed"] + pulses * up
    readings["down"] = readings["up"] + pulses * down + change
    readings["changed"] = readings["down"] + changes / 2 * (up + down) + changes * change
    solved = bench.solve_steps(readings)
    assert solved[0] == pytest.approx(up, abs=1e-12)
    assert solved[1] == pytest.approx(down, abs=1e-12)
    assert solved[2] == pytest.approx(change, abs=1e-12)


def test_change_of_the_other_sign():
    pulses, changes = bench.TRAIN_PULSES, bench.CHANGES
    readings = {"refreshed": 0.0, "up": pulses * 0.05}
    readings["down"] = readings["up"] - pulses * 0.05 - 2e-6
    readings["changed"] = readings["down"] - changes * 2e-6
    assert bench.solve_steps(readings)[2] == pytest.approx(-2e-6, abs=1e-12)


def test_pedestal_fit_recovers_a_cubic():
    levels = np.linspace(-1.1, 1.1, 9)
    truth = [3e-5, 2e-3, -6e-5, -4e-4]
    held = levels + np.polynomial.polynomial.polyval(levels, truth)
    coefficients, residual = bench.fit_pedestal(levels, held)
    assert coefficients == pytest.approx(truth, abs=1e-9)
    assert residual < 1e-9


def test_pedestal_needs_levels():
    with pytest.raises(bench.BenchError):
        bench.fit_pedestal([0.1, 0.2], [0.1, 0.2])
    with pytest.raises(bench.BenchError):
        bench.fit_pedestal(np.zeros(9), np.zeros(9))


@pytest.mark.parametrize("rate", [4.3, -2.0])
def test_drift_rate(rate):
    times = np.arange(5) * 1.6e-6
    assert bench.drift_rate(times, 1.65 + rate * times) == pytest.approx(rate)


def test_drift_needs_readings():
    with pytest.raises(bench.BenchError):
        bench.drift_rate([0.0, 1e-6], [0.0, 0.0])


def test_window_width():
    times = np.linspace(0, 60e-9, 6001)
    gate = np.where((times > 27e-9) & (times < 48e-9), 3.3, 0.0)
    assert bench.window_width(times, gate, 1.65) == pytest.approx(21e-9, abs=0.02e-9)


def test_window_that_never_closes_fails():
    times = np.linspace(0, 60e-9, 601)
    with pytest.raises(bench.BenchError):
        bench.window_width(times, np.where(times > 27e-9, 3.3, 0.0), 1.65)


def test_held_noise_split():
    parts = bench.split_held_noise(239e-6, 121e-6, band=9.6e3, corner=1e3)
    assert parts["HOLD_NOISE"] == pytest.approx(math.sqrt(239e-6 ** 2 - 121e-6 ** 2))
    share = 2 / math.pi * math.atan(9.6)
    assert parts["HOLD_NOISE_LOW"] * math.sqrt(share) == pytest.approx(121e-6)
    with pytest.raises(bench.BenchError):
        bench.split_held_noise(100e-6, 200e-6)


def test_parameter_file_round_trip(tmp_path):
    values = {"STEP_UP_P": 0.0502, "STEP_UP_N": -0.0502, "JITTER": 2e-12}
    bench.write_parameters(tmp_path / "p.txt", values)
    assert bench.read_parameters(tmp_path / "p.txt") == pytest.approx(values)
    (tmp_path / "q.txt").write_text("STEP_UP_P = 0.05\nSTEP_UP_N = minus\n")
    with pytest.raises(bench.BenchError):
        bench.read_parameters(tmp_path / "q.txt")


# STIMULUS

def clock_level(text, slot):
    fields = text.split("pwl(")[1].split(")")[0].split()
    times = np.array([float(value) for value in fields[0::2]])
    levels = np.array([1.0 if value == "{vddd}" else float(value) for value in fields[1::2]])
    assert np.all(np.diff(times) > 0)
    return np.interp(slot * bench.SLOT, times, levels)


def test_clock_stays_high_outside_its_slots():
    text = bench.clock_wave([5, 6])
    expected = {4.75: 1, 5.25: 1, 5.75: 0, 6.25: 1, 6.75: 0, 7.25: 1, 7.75: 1, 20.0: 1}
    for slot, level in expected.items():
        assert clock_level(text, slot) == level, slot


def test_trains_follow_the_schedule():
    plan = bench.train_plan()
    assert plan["down"][:2] == [(40, 1), (48, 0)]
    assert plan["up"] == [(65, 1), (80, 0)]
    assert plan["down"][2:] == [(97, 1), (112, 0)]
    assert plan["reads"] == [72, 104, 136]


# TERMS OF THE PLOT SCRIPT


def test_ideal_model_keeps_the_mean_step():
    parameters = {"STEP_UP_P": 0.0502, "STEP_UP_N": -0.0501, "STEP_DOWN_P": -0.0499, "STEP_DOWN_N": 0.0498,
                  "SLOT": 50.86e-9}
    ideal = model_plot.ideal(parameters)
    assert ideal["STEP_UP_P"] == pytest.approx(0.05)
    assert ideal["STEP_UP_N"] == pytest.approx(-0.05)
    assert ideal["STEP_DOWN_P"] == pytest.approx(-0.05)
    assert ideal["STEP_DOWN_N"] == pytest.approx(0.05)


def test_term_alone_in_power():
    assert model_plot.alone(50.0, 30.0) == pytest.approx(40.0)
    assert model_plot.alone(30.0, 30.0) == 0.0
    with pytest.raises(bench.BenchError):
        model_plot.alone(float("nan"), 30.0)


def test_every_term_names_model_parameters():
    text = (ROOT / "model" / "ishcidac_model.sv").read_text()
    for names in model_plot.TERMS.values():
        for name in names:
            assert re.search(rf"parameter (real|integer)\s+.*\b{name}\b", text), name
