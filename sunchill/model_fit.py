# ----------------------------------------------------------------------------
# model_fit.py : real-number model parameters from block simulations
# ----------------------------------------------------------------------------

import math
import numbers
from collections.abc import Mapping
from dataclasses import asdict, dataclass

import numpy as np

KELVIN  = 273.15
T_REF_K = 300.15

# The current fit is exact through these three temperatures, so the core
# runs must hold each of them once and nothing else.
FIT_C = (-40.0, 27.0, 40.0)

# Loop bench temperatures of the delay fit. They avoid -20, 0 and +30 C,
# where the model is judged outside its fit.
LOOP_C = (-40.0, -30.0, -10.0, 10.0, 40.0)

# a and b need one point more than they are, so that a residual is left
LOOP_MIN_POINTS = 3

# Denominator of I0(T), period and delay checked over the counter's range
CHECK_C = (-60.0, 60.0)


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class ModelParameters:
    """Parameters of sunchill_model, under the names of its SystemVerilog parameters.

    I0(T)  = I0_REF (T/T_REF) / (1 + A1 dT + A2 dT^2)
    period = C0 VREF / (P I0(T)) + DELAY_A + DELAY_B / I0(T)
    """

    I0_REF: float
    A1: float
    A2: float
    C0: float
    VREF: float
    P: float
    DELAY_A: float
    DELAY_B: float
    T_REF: float = T_REF_K

    def current(self, temp_c):
        temp_k = temp_c + KELVIN
        dt = temp_k - self.T_REF
        return self.I0_REF * (temp_k / self.T_REF) / (1.0 + self.A1 * dt + self.A2 * dt * dt)

    def ramp(self, temp_c):
        return self.C0 * self.VREF / (self.P * self.current(temp_c))

    def delay(self, temp_c):
        return self.DELAY_A + self.DELAY_B / self.current(temp_c)

    def period(self, temp_c):
        return self.ramp(temp_c) + self.delay(temp_c)

    def frequency(self, temp_c):
        return 1.0 / self.period(temp_c)

    def overrides(self):
        """Parameter overrides of a sunchill_model instance."""
        return asdict(self)


@dataclass(frozen=True)
class LoopFit:
    """Fitted model with the loop bench delays that set DELAY_A and DELAY_B."""

    parameters: ModelParameters
    delays_s: dict
    residual_s: float


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{what} {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{what} must be finite, got {value}")
    return value


def _positive(value, what):
    value = _number(value, what)
    if not value > 0.0:
        raise ValueError(f"{what} must be positive, got {value}")
    return value


def _nonnegative(value, what):
    value = _number(value, what)
    if not value >= 0.0:
        raise ValueError(f"{what} must not be negative, got {value}")
    return value


def _by_temperature(points, what, temperatures=None):
    """Values keyed by temperature in C, as floats in rising order.

    With temperatures given, the keys must be exactly those. Keys that are
    the same temperature once read as numbers (27 and "27.0") are refused.
    """
    if not isinstance(points, Mapping):
        raise ValueError(f"{what} must map temperature in C to a value")
    values = {}
    for key, value in points.items():
        try:
            temp_c = float(key)
        except (TypeError, ValueError):
            raise ValueError(f"{what}: temperature {key!r} is not a number") from None
        if not math.isfinite(temp_c):
            raise ValueError(f"{what}: temperature {key!r} is not finite")
        if temp_c in values:
            raise ValueError(f"{what}: temperature {temp_c} C is given twice")
        values[temp_c] = value
    if temperatures is not None and sorted(values) != sorted(temperatures):
        raise ValueError(f"{what} must be given at exactly {tuple(temperatures)} C, got {sorted(values)}")
    return dict(sorted(values.items()))


def _solve(matrix, rhs, what):
    matrix = np.asarray(matrix, dtype=float)
    if abs(np.linalg.cond(matrix)) > 1e12:
        raise ValueError(f"{what}: the three points give a singular fit")
    return np.linalg.solve(matrix, np.asarray(rhs, dtype=float))


# ----------------------------------------------------------------------------
# Converter current
# ----------------------------------------------------------------------------

def fit_current(currents_a, t_ref_k=T_REF_K):
    """I0_REF, A1 and A2 through the core bench's charging current at FIT_C.

    I (1 + A1 dT + A2 dT^2) = I0_REF T/T_REF is linear in the three unknowns.
    """
    points = _by_temperature(currents_a, "currents", FIT_C)
    matrix, rhs = [], []
    for temp_c, value in points.items():
        current = _positive(value, "current")
        temp_k = temp_c + KELVIN
        dt = temp_k - t_ref_k
        matrix.append([temp_k / t_ref_k, -current * dt, -current * dt * dt])
        rhs.append(current)
    i0_ref, a1, a2 = _solve(matrix, rhs, "current")

    for temp_c in np.linspace(*CHECK_C, 121):
        dt = temp_c + KELVIN - t_ref_k
        if 1.0 + a1 * dt + a2 * dt * dt <= 0.0:
            raise ValueError(f"fitted I0(T) has a pole at {temp_c:.0f} C")
    if i0_ref <= 0.0:
        raise ValueError(f"fitted I0_REF is not positive ({i0_ref})")
    return float(i0_ref), float(a1), float(a2)


# ----------------------------------------------------------------------------
# Loop delay
# ----------------------------------------------------------------------------

def fit_delay(currents_a, delays_s):
    """a, b and the worst residual of delay = a + b/I by least squares.

    Both arguments map temperature in C to a value at the same temperatures,
    at least LOOP_MIN_POINTS of them.
    """
    currents = _by_temperature(currents_a, "loop currents")
    delays = _by_temperature(delays_s, "loop delays", tuple(currents))
    if len(currents) < LOOP_MIN_POINTS:
        raise ValueError(f"the delay fit needs at least {LOOP_MIN_POINTS} points, got {len(currents)}")
    current = np.array([_positive(value, "loop current") for value in currents.values()])
    delay = np.array([_number(value, "loop delay") for value in delays.values()])

    # 1/I scaled to about one, so that the two columns are comparable
    scale = float(np.mean(current))
    matrix = np.column_stack([np.ones_like(current), scale / current])
    if np.linalg.cond(matrix) > 1e6:
        raise ValueError("the loop currents are too close together to set a and b apart")
    (a, b_scaled), *_ = np.linalg.lstsq(matrix, delay, rcond=None)
    residual = float(np.max(np.abs(delay - matrix @ np.array([a, b_scaled]))))
    return float(a), float(b_scaled * scale), residual


def fit_loop(periods_s, timing_f, output_f, i0_ref, a1, a2, vref, p=1.0, t_ref_k=T_REF_K):
    """Whole parameter set from the loop bench run at the fitted I0(T).

    periods_s and timing_f are the loop bench's period and RAMP capacitance
    (I/slope, C0 with the comparator input) at each of its temperatures, and
    output_f the capacitance of the core's ICHG node at FIT_C, which the
    loop bench does not hold. The loop delay at each point is the period less
    the time to charge that point's RAMP capacitance to VREF.
    """
    periods = _by_temperature(periods_s, "periods")
    if len(periods) < LOOP_MIN_POINTS:
        raise ValueError(f"the delay fit needs at least {LOOP_MIN_POINTS} points, got {len(periods)}")
    timing = _by_temperature(timing_f, "timing capacitances", tuple(periods))
    output = _by_temperature(output_f, "output capacitances", FIT_C)
    vref = _positive(vref, "VREF")
    p = _positive(p, "mirror ratio")
    timing = {temp_c: _positive(value, "timing capacitance") for temp_c, value in timing.items()}
    output = {temp_c: _nonnegative(value, "output capacitance") for temp_c, value in output.items()}

    c0 = float(np.mean(list(timing.values()))) + float(np.mean(list(output.values())))
    base = ModelParameters(I0_REF=i0_ref, A1=a1, A2=a2, C0=c0, VREF=vref, P=p,
                           DELAY_A=0.0, DELAY_B=0.0, T_REF=t_ref_k)
    currents, delays = {}, {}
    for temp_c, period in periods.items():
        currents[temp_c] = base.current(temp_c)
        charge = timing[temp_c] * vref / (p * currents[temp_c])
        delays[temp_c] = _positive(period, "period") - charge
    delay_a, delay_b, residual = fit_delay(currents, delays)

    fitted = ModelParameters(I0_REF=i0_ref, A1=a1, A2=a2, C0=c0, VREF=vref, P=p,
                             DELAY_A=delay_a, DELAY_B=delay_b, T_REF=t_ref_k)

    # A loop that resets faster than no delay at all is a bad fit, not a fast part
    for temp_c in np.linspace(*CHECK_C, 121):
        if not fitted.delay(temp_c) > 0.0:
            raise ValueError(f"fitted loop delay is not positive at {temp_c:.0f} C "
                             f"(a = {delay_a:.4e} s, b = {delay_b:.4e} C)")
    return LoopFit(fitted, delays, residual)


def fit(currents_a, output_f, periods_s, timing_f, vref, p=1.0):
    """Model fit from the core runs (current, output capacitance) and the loop runs."""
    i0_ref, a1, a2 = fit_current(currents_a)
    return fit_loop(periods_s, timing_f, output_f, i0_ref, a1, a2, vref, p)
