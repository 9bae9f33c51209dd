# ----------------------------------------------------------------------------
# test_calibration.py : tests of the two-point calibration
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

from sunchill.calibration import (K_TC, count_from_frequency, error_c, linear_temperature_c, linear_trim,
                                  temperature_c, two_point_trim)

CASES = Path(__file__).parent / "cases"
TOLERANCE_C = 0.01


# ----------------------------------------------------------------------------
# Synthetic parts
# ----------------------------------------------------------------------------

def synthetic_part(k_tc, count_cold=20000, count_hot=40000):
    """k and b of a part whose trim counts are exact integers, and its count at T."""
    def prime(t_c):
        t = t_c + 273.15
        return t / (1.0 + k_tc * (t - 300.0))

    k = (count_hot - count_cold) / (prime(30.0) - prime(-20.0))
    b = count_cold - k * prime(-20.0)
    return lambda t_c: round(k * prime(t_c) + b)


def test_synthetic_counts_return_within_tolerance():
    count = synthetic_part(K_TC)
    trim = two_point_trim(count(-20.0), count(30.0))
    temperatures = np.arange(-55.0, 60.5, 5.0)
    errors = [temperature_c(trim, count(t)) - t for t in temperatures]
    assert max(map(abs, errors)) < TOLERANCE_C


def test_linear_trim_misses_the_hyperbola():
    count = synthetic_part(K_TC)
    line = linear_trim(count(-20.0), count(30.0))
    assert linear_temperature_c(line, count(-20.0)) == pytest.approx(-20.0, abs=TOLERANCE_C)
    assert abs(linear_temperature_c(line, count(-40.0)) + 40.0) > 0.5


# ----------------------------------------------------------------------------
# Sign of K_TC and roles of the points
# ----------------------------------------------------------------------------

def test_negative_k_tc_is_rejected():
    count = synthetic_part(K_TC)
    with pytest.raises(ValueError, match="K_TC must be positive"):
        two_point_trim(count(-20.0), count(30.0), k_tc=-K_TC)


def test_wrong_sign_fits_trim_points_but_misses_third_temperature():
    count = synthetic_part(-K_TC)
    trim = two_point_trim(count(-20.0), count(30.0), k_tc=K_TC)
    assert temperature_c(trim, count(-20.0)) == pytest.approx(-20.0, abs=TOLERANCE_C)
    assert temperature_c(trim, count(30.0)) == pytest.approx(30.0, abs=TOLERANCE_C)
    assert abs(temperature_c(trim, count(-40.0)) + 40.0) > TOLERANCE_C


def test_counts_tied_to_swapped_temperatures_raise():
    count = synthetic_part(K_TC)
    with pytest.raises(ValueError, match="k must be positive"):
        two_point_trim(count(30.0), count(-20.0))


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

DR9 = json.loads((CASES / "dr9_inputs.json").read_text())


@pytest.mark.parametrize("case", DR9["cases"], ids=[case["name"] for case in DR9["cases"]])
def test_bad_input_raises(case):
    if case["call"] == "two_point_trim":
        call = lambda: two_point_trim(**case["arguments"])
    else:
        trim = two_point_trim(**DR9["trim"])
        call = lambda: temperature_c(trim, **case["arguments"])
    with pytest.raises(ValueError, match=case["match"]):
        call()


@pytest.mark.parametrize("count", DR9["accepted"])
def test_counts_at_range_ends_are_read(count):
    trim = two_point_trim(**DR9["trim"])
    assert -60.1 < temperature_c(trim, count) < 60.1


# ----------------------------------------------------------------------------
# Counter and worst error
# ----------------------------------------------------------------------------

def test_count_from_frequency_floors():
    assert count_from_frequency(23001.0) == 5750
    assert count_from_frequency(22999.0, window_s=2.0) == 11499
    assert count_from_frequency(23000.0, window_s=64 / 32768, divide=4) == 11


@pytest.mark.parametrize("order", [1, -1])
def test_error_c_picks_worst_in_either_order(order):
    count = synthetic_part(K_TC)
    trim = two_point_trim(count(-20.0), count(30.0))
    points = [(-40.0, count(-40.3)), (10.0, count(10.5)), (40.0, count(40.1))][::order]
    worst, where = error_c(trim, points)
    assert worst == pytest.approx(0.5, abs=0.003)
    assert where == 10.0
