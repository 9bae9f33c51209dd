# ----------------------------------------------------------------------------
# test_calibration.py : tests of the two-point calibration
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest

from sunchill import calibration
from sunchill.calibration import (K_TC, count_from_frequency, count_table, error_c, linear_temperature_c,
                                  linear_trim, temperature_c, two_point_trim)

CASES       = Path(__file__).parent / "cases"
TOLERANCE_C = 0.01
FLAGS       = {"done": True, "overflow": False}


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
    errors = [temperature_c(trim, count(t), **FLAGS) - t for t in temperatures]
    assert max(map(abs, errors)) < TOLERANCE_C


def test_linear_trim_misses_the_hyperbola():
    count = synthetic_part(K_TC)
    line = linear_trim(count(-20.0), count(30.0))
    assert linear_temperature_c(line, count(-20.0), **FLAGS) == pytest.approx(-20.0, abs=TOLERANCE_C)
    assert abs(linear_temperature_c(line, count(-40.0), **FLAGS) + 40.0) > 0.5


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
    assert temperature_c(trim, count(-20.0), **FLAGS) == pytest.approx(-20.0, abs=TOLERANCE_C)
    assert temperature_c(trim, count(30.0), **FLAGS) == pytest.approx(30.0, abs=TOLERANCE_C)
    assert abs(temperature_c(trim, count(-40.0), **FLAGS) + 40.0) > TOLERANCE_C


def test_counts_tied_to_swapped_temperatures_raise():
    count = synthetic_part(K_TC)
    with pytest.raises(ValueError, match="k must be positive"):
        two_point_trim(count(30.0), count(-20.0))


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

BAD_INPUTS = json.loads((CASES / "bad_calibration_inputs.json").read_text())
ERRORS     = {"ValueError": ValueError, "TypeError": TypeError}


def _bad_call(case):
    trim = two_point_trim(**BAD_INPUTS["trim"])
    line = linear_trim(BAD_INPUTS["trim"]["count_cold"], BAD_INPUTS["trim"]["count_hot"])
    arguments = case["arguments"]
    calls = {
        "two_point_trim":       lambda: two_point_trim(**arguments),
        "linear_trim":          lambda: linear_trim(**arguments),
        "temperature_c":        lambda: temperature_c(trim, **arguments),
        "linear_temperature_c": lambda: linear_temperature_c(line, **arguments),
        "error_c":              lambda: error_c(trim, arguments["points"]),
        "linear_error_c":       lambda: error_c(line, arguments["points"]),
        "count_table":          lambda: count_table(**arguments),
    }
    return calls[case["call"]]


@pytest.mark.parametrize("case", BAD_INPUTS["cases"], ids=[case["name"] for case in BAD_INPUTS["cases"]])
def test_bad_input_raises(case):
    call = _bad_call(case)
    with pytest.raises(ERRORS[case.get("error", "ValueError")], match=case["match"]):
        call()


@pytest.mark.parametrize("count", BAD_INPUTS["accepted"])
def test_counts_at_range_ends_are_read(count):
    trim = two_point_trim(**BAD_INPUTS["trim"])
    assert -60.1 < temperature_c(trim, count, **FLAGS) < 60.1


@pytest.mark.parametrize("counts", BAD_INPUTS["accepted_trims"])
def test_trim_counts_at_counter_ends_are_accepted(counts):
    assert two_point_trim(**counts).k > 0.0
    assert linear_trim(**counts).slope > 0.0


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


def test_error_c_reads_a_mapping_and_the_same_pairs_alike():
    count = synthetic_part(K_TC)
    trim = two_point_trim(count(-20.0), count(30.0))
    pairs = [(-40.0, count(-40.3)), (10.0, count(10.5)), (40.0, count(40.1))]
    assert error_c(trim, dict(pairs)) == error_c(trim, pairs)


def test_error_c_refuses_a_conversion_that_is_not_finite(monkeypatch):
    count = synthetic_part(K_TC)
    trim = two_point_trim(count(-20.0), count(30.0))
    monkeypatch.setattr(calibration, "temperature_c", lambda *arguments, **flags: math.nan)
    with pytest.raises(ValueError, match="error at 10.0 C is not finite"):
        error_c(trim, [(10.0, count(10.0))])
