import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from trim_search import TrimError, parse_readings, search  # noqa: E402


def linear(offset, step):
    return lambda code: offset - step * code


# KNOWN ANSWER

def test_linear_curve_lands_on_zero_crossing():
    code, value = search(linear(1.6, 0.2))
    assert code == 8
    assert value == pytest.approx(0.0)


def test_linear_curve_with_offset():
    code, value = search(linear(1.0, 0.2))
    assert code == 5
    assert value == pytest.approx(0.0)


def test_sign_convention_positive_means_more_sink():
    # A falling curve must move the code up, never down.
    code, _ = search(linear(2.5, 0.2))
    assert code >= 12


# FINAL BRACKET

def test_bracket_keeps_lower_code_when_it_is_smaller():
    curve = {c: 0.9 - 0.2 * c for c in range(16)}
    curve[4], curve[5] = 0.05, -0.15
    code, value = search(curve.__getitem__)
    assert (code, value) == (4, 0.05)


def test_bracket_keeps_upper_code_when_it_is_smaller():
    curve = {c: 0.9 - 0.2 * c for c in range(16)}
    curve[4], curve[5] = 0.15, -0.05
    code, value = search(curve.__getitem__)
    assert (code, value) == (5, -0.05)


def test_records_only_the_documented_readings():
    asked = []

    def measure(code):
        asked.append(code)
        return 1.6 - 0.2 * code - 0.1

    search(measure)
    assert asked[:4] == [8, 4, 6, 7]
    assert set(asked[4:]) == {7, 8}


# FLAT AND RAIL CURVES

def test_flat_positive_curve_ends_at_top_code():
    assert search(lambda code: 0.5) == (15, 0.5)


def test_flat_negative_curve_ends_at_bottom_bracket():
    assert search(lambda code: -0.5) == (0, -0.5)


# BAD READINGS

@pytest.mark.parametrize("bad", [None, float("nan"), "0.1", True])
def test_missing_or_garbled_reading_raises(bad):
    def measure(code):
        return bad if code == 8 else 1.6 - 0.2 * code

    with pytest.raises(TrimError):
        search(measure)


def test_parse_readings_from_log():
    log = "\n".join((Path(__file__).parent / "cases" / "trim_sweep.log").read_text().splitlines())
    readings = parse_readings(log, [f"code {c}" for c in range(16)])
    assert readings["code 0"] == pytest.approx(1.51931)
    assert readings["code 15"] == pytest.approx(-1.3485)


def test_parse_readings_missing_line_raises():
    with pytest.raises(TrimError):
        parse_readings("code 0 = 1.0\n", ["code 0", "code 1"])


def test_parse_readings_garbled_value_raises():
    with pytest.raises(TrimError):
        parse_readings("code 0 = nan\n", ["code 0"])
