import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sndr  # noqa: E402

SCRIPT = ROOT / "scripts" / "sndr.py"
CASES = ROOT / "tests" / "cases"
COUNT = 65536
BIN = 257


def tone(amplitude=0.375 * math.sqrt(2), bin_number=BIN, phase=0.3):
    n = np.arange(COUNT)
    return amplitude * np.sin(2 * np.pi * bin_number * n / COUNT + phase)


def band_limited_noise(rms, seed=5):
    """White noise with exactly rms in the band, nothing outside it."""
    rng = np.random.default_rng(seed)
    spectrum = np.zeros(COUNT // 2 + 1, dtype=complex)
    edge = 1024
    spectrum[3:edge + 1] = rng.normal(size=edge - 2) + 1j * rng.normal(size=edge - 2)
    spectrum[BIN - 2:BIN + 3] = 0
    noise = np.fft.irfft(spectrum, COUNT)
    return noise * rms / np.sqrt(np.mean(noise ** 2))


def known_record():
    # 375 mV rms tone, 200 uV rms in-band noise, a third harmonic of 100 uV rms:
    # 20 log10(0.375 / sqrt(200e-6^2 + 100e-6^2)) = 64.50 dB
    harmonic = 100e-6 * math.sqrt(2) * np.sin(2 * np.pi * 3 * BIN * np.arange(COUNT) / COUNT)
    return tone() + band_limited_noise(200e-6) + harmonic + 0.02


def test_known_sndr():
    figures = sndr.measure(known_record())
    expected = 20 * math.log10(0.375 / math.hypot(200e-6, 100e-6))
    # The window weights the noise draw unevenly over the record, which spreads the reading by
    # about 0.1 dB, far inside the 3 dB of a factor of 2 in power.
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.3)
    assert figures["signal_rms_mv"] == pytest.approx(375, rel=1e-3)
    assert figures["noise_rms_uv"] == pytest.approx(math.hypot(200e-6, 100e-6) * 1e6, rel=0.04)


def test_noise_outside_the_band_is_not_counted():
    rng = np.random.default_rng(9)
    spectrum = np.zeros(COUNT // 2 + 1, dtype=complex)
    spectrum[2000:] = rng.normal(size=COUNT // 2 + 1 - 2000)
    loud = np.fft.irfft(spectrum, COUNT)
    loud *= 0.1 / np.sqrt(np.mean(loud ** 2))
    quiet = sndr.measure(known_record())["sndr_db"]
    assert sndr.measure(known_record() + loud)["sndr_db"] == pytest.approx(quiet, abs=0.1)


def test_doubled_noise_reads_6_db_lower():
    base = tone() + band_limited_noise(200e-6)
    doubled = tone() + band_limited_noise(400e-6)
    assert sndr.measure(base)["sndr_db"] - sndr.measure(doubled)["sndr_db"] == pytest.approx(6.02, abs=0.05)


def test_tone_in_the_wrong_bin_fails():
    with pytest.raises(sndr.SndrError, match="expected at 257"):
        sndr.measure(tone(bin_number=301) + band_limited_noise(200e-6))


def test_short_record_fails():
    with pytest.raises(sndr.SndrError, match="samples"):
        sndr.measure(known_record()[:COUNT - 1])


def test_record_with_nan_fails():
    values = known_record()
    values[100] = np.nan
    with pytest.raises(sndr.SndrError):
        sndr.measure(values)


def run_script(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_script_prints_the_figure(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text("".join(f"{value:.9e}\n" for value in known_record()))
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    line = [text for text in result.stdout.splitlines() if text.startswith("sndr_db = ")]
    assert len(line) == 1
    assert float(line[0].split("=")[1]) == pytest.approx(64.50, abs=0.3)


def test_script_fails_on_a_garbled_record():
    result = run_script(CASES / "sndr_garbled.txt")
    assert result.returncode != 0
    assert "unreadable" in result.stderr
    assert "sndr_db" not in result.stdout


def test_script_fails_on_a_short_record(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text("".join(f"{value:.9e}\n" for value in known_record()[:4096]))
    result = run_script(path)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


def test_script_fails_on_a_missing_record(tmp_path):
    result = run_script(tmp_path / "absent.txt")
    assert result.returncode != 0
