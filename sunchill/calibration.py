# ----------------------------------------------------------------------------
# calibration.py : nonlinear two-point calibration of the count
# ----------------------------------------------------------------------------

import math
import numbers
from collections.abc import Mapping
from dataclasses import dataclass

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

KELVIN = 273.15
T0_K   = 300.0

T_RANGE_C = (-60.0, 60.0)
COUNT_MAX = 65535

# Value of derivation.derive_k_tc() on sky130A, held to it by the tests
K_TC = 6.089905e-4


# ----------------------------------------------------------------------------
# Count model
# ----------------------------------------------------------------------------

def hyperbolic(temperature_k, k_tc):
    """T' = T / (1 + K_TC (T - T0))."""
    return temperature_k / (1.0 + k_tc * (temperature_k - T0_K))


def inverse_hyperbolic(t_prime, k_tc):
    """T = T' (1 - K_TC T0) / (1 - K_TC T')."""
    return t_prime * (1.0 - k_tc * T0_K) / (1.0 - k_tc * t_prime)


@dataclass(frozen=True)
class Trim:
    """Per-part slope and offset of D = k T' + b, with the kit's K_TC."""

    k: float
    b: float
    k_tc: float

    def __post_init__(self):
        _check_k_tc(self.k_tc)
        if not (math.isfinite(self.k) and self.k > 0.0):
            raise ValueError(f"k must be positive, got {self.k} (counts tied to swapped temperatures?)")
        if not math.isfinite(self.b):
            raise ValueError(f"b must be finite, got {self.b}")

    def count(self, temperature_c):
        return self.k * hyperbolic(temperature_c + KELVIN, self.k_tc) + self.b


@dataclass(frozen=True)
class LinearTrim:
    """Straight line D = slope T + offset through the two trim points."""

    slope: float
    offset: float

    def __post_init__(self):
        if not (math.isfinite(self.slope) and self.slope > 0.0):
            raise ValueError(f"slope must be positive, got {self.slope} (counts tied to swapped temperatures?)")
        if not math.isfinite(self.offset):
            raise ValueError(f"offset must be finite, got {self.offset}")

    def count(self, temperature_c):
        return self.slope * (temperature_c + KELVIN) + self.offset


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _check_k_tc(k_tc):
    if not (math.isfinite(k_tc) and k_tc > 0.0):
        raise ValueError(f"K_TC must be positive, got {k_tc}")


def _check_points(t_cold_c, t_hot_c):
    if not (math.isfinite(t_cold_c) and math.isfinite(t_hot_c)):
        raise ValueError("trim temperatures must be finite")
    if t_cold_c >= t_hot_c:
        raise ValueError(f"cold point {t_cold_c} C must lie below hot point {t_hot_c} C")


def _check_count(count):
    if isinstance(count, bool) or not isinstance(count, numbers.Real):
        raise ValueError(f"count {count!r} is not a number")
    value = float(count)
    if not math.isfinite(value):
        raise ValueError(f"count {count!r} is not a finite number")
    if value != math.floor(value):
        raise ValueError(f"count {count!r} is not integer-valued")
    if not 0 <= value <= COUNT_MAX:
        raise ValueError(f"count {value:.0f} lies outside the counter's 0..{COUNT_MAX}")
    return value


def _check_reading(trim, count, done, overflow):
    if overflow:
        raise ValueError("count read with OVERFLOW set")
    if not done:
        raise ValueError("count read with DONE low")
    value = _check_count(count)

    # Limits are rounded outwards to whole counts, so a reading taken at
    # exactly -60 C or +60 C is still accepted.
    lowest = math.floor(trim.count(T_RANGE_C[0]))
    highest = math.ceil(trim.count(T_RANGE_C[1]))
    if not lowest <= value <= highest:
        raise ValueError(f"count {value:.0f} lies outside {lowest}..{highest}, "
                         f"the trim's range of {T_RANGE_C[0]:.0f} to {T_RANGE_C[1]:.0f} C")
    return value


# ----------------------------------------------------------------------------
# Nonlinear trim
# ----------------------------------------------------------------------------

def _solve(count_cold, count_hot, t_cold_c, t_hot_c, k_tc):
    prime_cold = hyperbolic(t_cold_c + KELVIN, k_tc)
    prime_hot = hyperbolic(t_hot_c + KELVIN, k_tc)
    k = (count_hot - count_cold) / (prime_hot - prime_cold)
    b = count_cold - k * prime_cold
    return k, b


def _invert(k, b, k_tc, count):
    return inverse_hyperbolic((count - b) / k, k_tc) - KELVIN


def two_point_trim(count_cold, count_hot, t_cold_c=-20.0, t_hot_c=30.0, k_tc=K_TC):
    """Solve k and b from the cold point (first) and the hot point."""
    _check_k_tc(k_tc)
    _check_points(t_cold_c, t_hot_c)
    cold = _check_count(count_cold)
    hot = _check_count(count_hot)
    k, b = _solve(cold, hot, t_cold_c, t_hot_c, k_tc)
    return Trim(k=k, b=b, k_tc=k_tc)


def temperature_c(trim, count, *, done, overflow):
    value = _check_reading(trim, count, done, overflow)
    return _invert(trim.k, trim.b, trim.k_tc, value)


# ----------------------------------------------------------------------------
# Linear trim
# ----------------------------------------------------------------------------

def linear_trim(count_cold, count_hot, t_cold_c=-20.0, t_hot_c=30.0):
    _check_points(t_cold_c, t_hot_c)
    cold = _check_count(count_cold)
    hot = _check_count(count_hot)
    slope = (hot - cold) / (t_hot_c - t_cold_c)
    offset = cold - slope * (t_cold_c + KELVIN)
    return LinearTrim(slope=slope, offset=offset)


def linear_temperature_c(trim, count, *, done, overflow):
    value = _check_reading(trim, count, done, overflow)
    return (value - trim.offset) / trim.slope - KELVIN


# ----------------------------------------------------------------------------
# Counter and error
# ----------------------------------------------------------------------------

def count_from_frequency(freq_hz, window_s=1.0, divide=4):
    """Count that the window counter reads behind the divider."""
    if not (math.isfinite(freq_hz) and freq_hz >= 0.0):
        raise ValueError(f"frequency must be finite and not negative, got {freq_hz}")
    if not (math.isfinite(window_s) and window_s > 0.0):
        raise ValueError(f"window must be positive, got {window_s}")
    if isinstance(divide, bool) or int(divide) != divide or divide < 1:
        raise ValueError(f"divide must be a positive integer, got {divide}")
    return math.floor(freq_hz * window_s / divide)


def count_table(counts_by_temperature):
    """Temperature-to-count mapping from a mapping or from pairs, one count a temperature."""
    if isinstance(counts_by_temperature, Mapping):
        counts_by_temperature = counts_by_temperature.items()
    table = {}
    for temperature, count in counts_by_temperature:
        if isinstance(temperature, bool) or not isinstance(temperature, numbers.Real):
            raise ValueError(f"temperature {temperature!r} is not a number")
        if not math.isfinite(temperature):
            raise ValueError(f"temperature {temperature} C is not finite")
        if temperature in table:
            raise ValueError(f"temperature {temperature} C is given twice")
        table[temperature] = count
    return table


def error_c(trim, counts_by_temperature):
    """Worst absolute error and the temperature where it occurs."""
    convert = temperature_c if isinstance(trim, Trim) else linear_temperature_c
    points = count_table(counts_by_temperature)
    if not points:
        raise ValueError("no points to judge")

    # Judged counts come from simulated frequencies, which carry no DONE or
    # OVERFLOW. A count past 16 bits is still refused by the count check.
    worst, where = None, None
    for temperature, count in points.items():
        error = abs(convert(trim, count, done=True, overflow=False) - temperature)
        if not math.isfinite(error):
            raise ValueError(f"error at {temperature} C is not finite ({error})")
        if worst is None or error > worst:
            worst, where = error, temperature
    return worst, where
