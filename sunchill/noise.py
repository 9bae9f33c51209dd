# ----------------------------------------------------------------------------
# noise.py : noise integrals for period jitter and count noise
# ----------------------------------------------------------------------------

import math

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

# Above this many lobes of the weighting, its mean over a lobe is used, since
# a spectrum of a few points a decade cannot follow the oscillation.
LOBES            = 20
POINTS_PER_LOBE  = 40
POINTS_PER_DECADE = 400


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def spectrum(freq, density):
    """Frequency and one-sided power density as float arrays, refused unless usable."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape:
        raise ValueError(f"frequency and density must be 1-D of one length, got {freq.shape} and {density.shape}")
    if freq.size < 2:
        raise ValueError(f"spectrum has {freq.size} points, at least 2 are needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("spectrum holds a non-finite point")
    if freq[0] <= 0.0 or np.any(np.diff(freq) <= 0.0):
        raise ValueError("frequency must be positive and strictly increasing")
    if np.any(density < 0.0):
        raise ValueError("power density must not be negative")
    return freq, density


def _positive(name, value):
    if not (math.isfinite(value) and value > 0.0):
        raise ValueError(f"{name} must be positive, got {value}")


def _band(freq, f_low, f_high):
    low = freq[0] if f_low is None else max(f_low, freq[0])
    high = freq[-1] if f_high is None else min(f_high, freq[-1])
    if not low < high:
        raise ValueError(f"band {f_low} to {f_high} Hz lies outside the spectrum, {freq[0]} to {freq[-1]} Hz")
    return low, high


# ----------------------------------------------------------------------------
# Integration grid
# ----------------------------------------------------------------------------

def _grid(low, high, time_s=None):
    decades = math.log10(high / low)
    points = [np.logspace(math.log10(low), math.log10(high), max(2, int(decades * POINTS_PER_DECADE) + 1))]
    if time_s is not None:
        top = min(high, LOBES / time_s)
        if top > low:
            points.append(np.linspace(low, top, LOBES * POINTS_PER_LOBE + 1))
    return np.unique(np.concatenate(points))


def _interpolate(freq, density, grid):
    """Density on grid, straight lines in log-log between the given points."""
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, floor))))


# ----------------------------------------------------------------------------
# Integrals
# ----------------------------------------------------------------------------

def band_power(freq, density, f_low=None, f_high=None):
    """Integral of a power density over f_low to f_high, the whole spectrum by default."""
    freq, density = spectrum(freq, density)
    low, high = _band(freq, f_low, f_high)
    grid = _grid(low, high)
    return float(np.trapezoid(_interpolate(freq, density, grid), grid))


def ramp_charge_variance(freq, current_density, ramp_s, f_low=None, f_high=None):
    """Variance in C^2 of the charge that a noise current delivers in one ramp of ramp_s.

    The charge is the current integrated over the ramp, so the weighting is
    ramp_s^2 sinc^2(f ramp_s), and white noise S gives S ramp_s / 2.
    """
    _positive("ramp", ramp_s)
    freq, current_density = spectrum(freq, current_density)
    low, high = _band(freq, f_low, f_high)
    grid = _grid(low, high, ramp_s)
    x = grid * ramp_s
    weight = np.where(x <= LOBES, np.sinc(x) ** 2, 1.0 / (2.0 * (math.pi * x) ** 2))
    return float(ramp_s ** 2 * np.trapezoid(_interpolate(freq, current_density, grid) * weight, grid))


def window_variance(freq, fractional_density, window_s, f_low=None, f_high=None):
    """Two-sample (Allan) variance of a fractional frequency over a counting window.

    This is half the mean square difference of two adjacent window averages.
    White noise h0 gives h0 / (2 window_s), and flicker noise h/f gives
    2 ln 2 h whatever the window, so the flicker part sets a floor.
    """
    _positive("window", window_s)
    freq, fractional_density = spectrum(freq, fractional_density)
    low, high = _band(freq, f_low, f_high)
    grid = _grid(low, high, window_s)
    x = math.pi * grid * window_s
    with np.errstate(divide="ignore", invalid="ignore"):
        exact = 2.0 * np.sin(x) ** 4 / x ** 2
    weight = np.where(grid * window_s <= LOBES, exact, 0.75 / x ** 2)
    return float(np.trapezoid(_interpolate(freq, fractional_density, grid) * weight, grid))


def thermal_charge_variance(capacitance_f, temperature_c):
    """kT/C in V^2, the noise that a switch leaves on a capacitor when it opens."""
    _positive("capacitance", capacitance_f)
    temperature_k = temperature_c + KELVIN
    _positive("absolute temperature", temperature_k)
    return BOLTZMANN * temperature_k / capacitance_f
