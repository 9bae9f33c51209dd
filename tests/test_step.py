# ----------------------------------------------------------------------------
# test_step.py : tests of the step response measurement
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from sunchill.step import step_response

DAMPING     = 0.5
NATURAL_HZ  = 20e3
STEP_S      = 100e-6
END_S       = 700e-6
SAMPLE_S    = 10e-9
BAND        = 1e-3
OVERSHOOT   = math.exp(-math.pi * DAMPING / math.sqrt(1.0 - DAMPING ** 2))


# ----------------------------------------------------------------------------
# Second-order step with known damping
# ----------------------------------------------------------------------------

def unit_error(after_s, natural_hz=NATURAL_HZ, damping=DAMPING):
    """y(t) - 1 of the unit step response of an underdamped second-order system."""
    omega = 2.0 * math.pi * natural_hz
    damped = omega * math.sqrt(1.0 - damping ** 2)
    phase = math.acos(damping)
    return -np.exp(-damping * omega * after_s) / math.sqrt(1.0 - damping ** 2) * np.sin(damped * after_s + phase)


def second_order_step(initial, final, natural_hz=NATURAL_HZ):
    time = SAMPLE_S * np.arange(round(END_S / SAMPLE_S) + 1)
    after = np.clip(time - STEP_S, 0.0, None)
    value = final + (final - initial) * unit_error(after, natural_hz)
    value[time < STEP_S] = initial
    return time, value


def settle_time(initial, final, natural_hz=NATURAL_HZ):
    """Last time |y - 1| reaches the band, relative to the final value, from the step.

    The extremes of y - 1 are OVERSHOOT**k at t_k = k pi / wd, so the last one
    outside the band is known exactly. The band is crossed once between it
    and the next zero of y - 1, where bisection finds it.
    """
    limit = BAND * abs(final) / abs(final - initial)
    omega = 2.0 * math.pi * natural_hz
    damped = omega * math.sqrt(1.0 - DAMPING ** 2)
    last = math.floor(math.log(limit) / math.log(OVERSHOOT))
    low = last * math.pi / damped
    high = ((last + 1) * math.pi - math.acos(DAMPING)) / damped
    for _ in range(200):
        middle = 0.5 * (low + high)
        if abs(unit_error(middle, natural_hz)) > limit:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


@pytest.mark.parametrize("initial, final", [(1.0, 2.0), (2.0, 1.0), (0.2, 1.8), (1.8, 0.2)],
                         ids=["upward", "downward", "upward from near zero", "downward to near zero"])
def test_second_order_step_matches_analysis(initial, final):
    time, value = second_order_step(initial, final)
    response = step_response(time, value, STEP_S, END_S, band=BAND)
    assert response.final == pytest.approx(final, rel=1e-9)
    assert response.peak_pct == pytest.approx((initial / final - 1.0) * 100.0, rel=1e-9)
    assert response.overshoot_pct == pytest.approx(OVERSHOOT * 100.0, abs=1e-4)
    assert response.settle_s == pytest.approx(settle_time(initial, final), abs=2e-9)


def test_known_answers_hold():
    assert OVERSHOOT * 100.0 == pytest.approx(16.303, abs=1e-3)

    # the exit lies on the band and inside the decay envelope's bound
    decay = DAMPING * 2.0 * math.pi * NATURAL_HZ
    envelope_s = math.log(1.0 / (BAND * math.sqrt(1.0 - DAMPING ** 2))) / decay
    settle_s = settle_time(0.0, 1.0)
    assert abs(unit_error(settle_s)) == pytest.approx(BAND, rel=1e-9)
    assert 0.8 * envelope_s < settle_s < envelope_s


def test_upward_and_downward_steps_differ_in_sign_only():
    up = step_response(*second_order_step(1.0, 2.0), STEP_S, END_S, band=BAND)
    down = step_response(*second_order_step(2.0, 1.0), STEP_S, END_S, band=BAND)
    assert up.peak_pct < 0.0 < down.peak_pct
    assert up.overshoot_pct == pytest.approx(down.overshoot_pct, abs=1e-4)

    # relative to a final value twice as large, the upward step settles sooner
    assert up.settle_s < down.settle_s


def test_factor_of_two_in_time_is_caught():
    time, value = second_order_step(1.0, 2.0, natural_hz=NATURAL_HZ / 2)
    response = step_response(time, value, STEP_S, END_S, band=BAND)
    assert response.settle_s == pytest.approx(2.0 * settle_time(1.0, 2.0), abs=4e-9)
    assert response.settle_s != pytest.approx(settle_time(1.0, 2.0), rel=0.1)
    assert response.overshoot_pct == pytest.approx(OVERSHOOT * 100.0, abs=1e-4)


def test_critically_damped_step_has_no_overshoot():
    time = SAMPLE_S * np.arange(round(END_S / SAMPLE_S) + 1)
    after = np.clip(time - STEP_S, 0.0, None)
    omega = 2.0 * math.pi * NATURAL_HZ
    value = 1.0 - (1.0 + omega * after) * np.exp(-omega * after)
    response = step_response(time, value + 1.0, STEP_S, END_S, band=BAND)
    assert response.overshoot_pct == 0.0
    assert response.peak_pct == pytest.approx(-50.0, rel=1e-9)


# ----------------------------------------------------------------------------
# Worst lobe and the last exit from the band
# ----------------------------------------------------------------------------

FLAT_S = [60e-6, 160e-6, 180e-6, 200e-6]


def lobes(first, second):
    """Step from 0 to 1 at 10 us with two positive lobes, then flat to 200 us."""
    time = np.array([0.0, 10e-6, 20e-6, 30e-6, 40e-6, 50e-6] + FLAT_S)
    value = np.array([0.0, 0.0, 1.0 + first, 1.0, 1.0 + second, 1.0] + [1.0] * len(FLAT_S))
    return time, value


@pytest.mark.parametrize("first, second", [(0.03, 0.08), (0.08, 0.03)],
                         ids=["larger lobe second", "larger lobe first"])
def test_overshoot_picks_the_larger_lobe_in_either_order(first, second):
    response = step_response(*lobes(first, second), 10e-6, 200e-6, band=BAND)
    assert response.overshoot_pct == pytest.approx(8.0, rel=1e-9)

    # last exit on the falling edge of the second lobe, 40 to 50 us
    exit_s = 40e-6 + (second - BAND) / second * 10e-6
    assert response.settle_s == pytest.approx(exit_s - 10e-6, rel=1e-9)


def test_settling_interpolates_across_a_sign_change():
    time = np.array([0.0, 10e-6, 20e-6, 30e-6, 40e-6] + FLAT_S)
    value = np.array([0.0, 0.0, 1.004, 0.9995, 1.0] + [1.0] * len(FLAT_S))
    response = step_response(time, value, 10e-6, 200e-6, band=BAND)

    # 1.004 to 0.9995 passes 1.001 two thirds of the way along
    assert response.settle_s == pytest.approx(10e-6 + (0.003 / 0.0045) * 10e-6, rel=1e-9)


def test_response_inside_the_band_settles_at_once():
    time = np.linspace(0.0, 200e-6, 201)
    value = 1.0 + 1e-4 * np.sin(time / 20e-6)
    response = step_response(time, value, 0.0, 200e-6, band=BAND)
    assert response.settle_s == 0.0


# ----------------------------------------------------------------------------
# Missing, garbled and short inputs
# ----------------------------------------------------------------------------

GOOD_TIME, GOOD_VALUE = second_order_step(1.0, 2.0)


@pytest.mark.parametrize("time, value, match", [
    ([], [], "at least 2"),
    (None, None, "1-D"),
    (GOOD_TIME, None, "1-D"),
    (GOOD_TIME, GOOD_VALUE[:-1], "one length"),
    (["0", "1e-6", "x"], ["1", "1", "1"], "could not convert"),
    (GOOD_TIME, np.where(GOOD_TIME > 300e-6, np.nan, GOOD_VALUE), "non-finite"),
    (GOOD_TIME[::-1], GOOD_VALUE, "not strictly increasing"),
    (GOOD_TIME[GOOD_TIME < 600e-6], GOOD_VALUE[GOOD_TIME < 600e-6], "waveform spans"),
    (GOOD_TIME[GOOD_TIME > 150e-6], GOOD_VALUE[GOOD_TIME > 150e-6], "waveform spans"),
    ([0.0], [1.0], "at least 2"),
], ids=["empty", "missing", "missing value", "unequal lengths", "garbled text", "NaN sample",
        "time backwards", "ends before the end", "starts after the start", "one sample"])
def test_bad_waveform_raises(time, value, match):
    with pytest.raises(ValueError, match=match):
        step_response(time, value, STEP_S, END_S, band=BAND)


def test_too_few_samples_in_the_tail_raise():
    time = np.array([0.0, 100e-6, 690e-6, 700e-6])
    with pytest.raises(ValueError, match="fewer than 2 samples"):
        step_response(time, [1.0, 2.0, 2.0, 2.0], STEP_S, END_S, band=BAND, tail=5e-6)


def test_unsettled_response_raises():
    time = np.linspace(0.0, END_S, 7001)
    value = 1.0 + 0.01 * np.sin(2.0 * math.pi * time / 30e-6)
    with pytest.raises(ValueError, match="not settled"):
        step_response(time, value, STEP_S, END_S, band=BAND)


def test_zero_final_value_raises():
    time = np.linspace(0.0, END_S, 701)
    value = np.where(time < STEP_S, 1.0, 0.0)
    with pytest.raises(ValueError, match="final value is zero"):
        step_response(time, value, STEP_S, END_S, band=BAND)


@pytest.mark.parametrize("start, end, band, tail", [
    (STEP_S, END_S, 0.0, 50e-6),
    (STEP_S, END_S, BAND, -50e-6),
    (END_S, STEP_S, BAND, 50e-6),
    (math.nan, END_S, BAND, 50e-6),
], ids=["zero band", "negative tail", "end before start", "NaN start"])
def test_bad_limits_raise(start, end, band, tail):
    with pytest.raises(ValueError):
        step_response(GOOD_TIME, GOOD_VALUE, start, end, band=band, tail=tail)
