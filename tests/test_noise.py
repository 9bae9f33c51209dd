# ----------------------------------------------------------------------------
# test_noise.py : tests of the jitter and count-noise integrals
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from sunchill.noise import (band_power, ramp_charge_variance, thermal_charge_variance,
                            window_variance)

FREQ   = np.logspace(-4, 9, 131)
RAMP   = 40e-6
WINDOW = 1.0


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_white_current_over_one_ramp():
    density = np.full(FREQ.size, 3.2e-27)
    assert ramp_charge_variance(FREQ, density, RAMP) == pytest.approx(3.2e-27 * RAMP / 2, rel=0.01)


def test_longer_ramp_collects_more_charge():
    density = np.full(FREQ.size, 1e-26)
    short = ramp_charge_variance(FREQ, density, RAMP)
    long = ramp_charge_variance(FREQ, density, 2 * RAMP)
    assert long / short == pytest.approx(2.0, rel=0.01)


def test_white_fractional_noise_over_window():
    density = np.full(FREQ.size, 4e-8)
    assert window_variance(FREQ, density, WINDOW) == pytest.approx(4e-8 / (2 * WINDOW), rel=0.01)


def test_flicker_floor_does_not_fall_with_window():
    density = 1e-8 / FREQ
    floor = 2 * math.log(2) * 1e-8
    assert window_variance(FREQ, density, WINDOW) == pytest.approx(floor, rel=0.02)
    assert window_variance(FREQ, density, 0.125) == pytest.approx(floor, rel=0.02)


def test_band_power_of_flat_and_single_pole_densities():
    flat = np.full(FREQ.size, 2e-12)
    assert band_power(FREQ, flat, 1e3, 1e5) == pytest.approx(2e-12 * (1e5 - 1e3), rel=1e-3)
    pole = 1e4
    lorentz = 1e-12 / (1 + (FREQ / pole) ** 2)
    assert band_power(FREQ, lorentz) == pytest.approx(1e-12 * pole * math.pi / 2, rel=0.01)


def test_band_limits_cut_the_integral():
    flat = np.full(FREQ.size, 1.0)
    assert band_power(FREQ, flat, 10.0, 20.0) == pytest.approx(10.0, rel=1e-3)
    assert ramp_charge_variance(FREQ, flat, RAMP, f_low=1.0 / RAMP) < 0.2 * RAMP / 2


def test_kt_over_c_of_one_picofarad():
    assert math.sqrt(thermal_charge_variance(1e-12, 27.0)) == pytest.approx(64.36e-6, rel=1e-3)


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("freq, density", [
    ([1.0, 10.0, 5.0], [1.0, 1.0, 1.0]),
    ([1.0, 10.0, 100.0], [1.0, -1.0, 1.0]),
    ([1.0, 10.0, 100.0], [1.0, float("nan"), 1.0]),
    ([1.0, 10.0], [1.0, 1.0, 1.0]),
    ([0.0, 10.0], [1.0, 1.0]),
    ([1.0], [1.0]),
])
def test_garbled_spectrum_fails(freq, density):
    with pytest.raises(ValueError):
        band_power(freq, density)
    with pytest.raises(ValueError):
        window_variance(freq, density, WINDOW)


def test_band_outside_spectrum_and_bad_times_fail():
    density = np.ones(FREQ.size)
    with pytest.raises(ValueError):
        band_power(FREQ, density, 1e10, 1e11)
    with pytest.raises(ValueError):
        ramp_charge_variance(FREQ, density, 0.0)
    with pytest.raises(ValueError):
        window_variance(FREQ, density, -1.0)
    with pytest.raises(ValueError):
        thermal_charge_variance(1e-12, -300.0)
