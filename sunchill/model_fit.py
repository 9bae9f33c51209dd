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

# The fit is exact through these three temperatures, so every input must hold
# each of them once and nothing else.
FIT_C = (-40.0, 27.0, 40.0)

# Denominator of I0(T) and period checked over the counter's range
CHECK_C = (-60.0, 60.0)


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class ModelParameters:
    """Parameters of sunchill_model, under the names of its SystemVerilog parameters.

    I0(T)  = I0_REF (T/T_REF) / (1 + A1 dT + A2 dT^2)
    period = C0 VREF / (P I0(T)) (1 + EPS_REF + EPS_SLOPE dT) + TAU_FIXED
    """

    I0_REF: float
    A1: float
    A2: float
    C0: float
    VREF: float
    P: float
    EPS_REF: float
    EPS_SLOPE: float
    TAU_FIXED: float
    T_REF: float = T_REF_K

    def current(self, temp_c):
        temp_k = temp_c + KELVIN
        dt = temp_k - self.T_REF
        return self.I0_REF * (temp_k / self.T_REF) / (1.0 + self.A1 * dt + self.A2 * dt * dt)

    def ramp(self, temp_c):
        return self.C0 * self.VREF / (self.P * self.current(temp_c))

    def eps(self, temp_c):
        return self.EPS_REF + self.EPS_SLOPE * (temp_c + KELVIN - self.T_REF)

    def period(self, temp_c):
        return self.ramp(temp_c) * (1.0 + self.eps(temp_c)) + self.TAU_FIXED

    def frequency(self, temp_c):
        return 1.0 / self.period(temp_c)

    def overrides(self):
        """Parameter overrides of a sunchill_model instance."""
        return asdict(self)


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{what} {value!r} is not a number")
    value = float(value)
    if not (math.isfinite(value) and value > 0.0):
        raise ValueError(f"{what} must be finite and positive, got {value}")
    return value


def _nonnegative(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{what} {value!r} is not a number")
    value = float(value)
    if not (math.isfinite(value) and value >= 0.0):
        raise ValueError(f"{what} must be finite and not negative, got {value}")
    return value


def _by_temperature(points, what):
    """Values at exactly the three fit temperatures, in the order of FIT_C."""
    if not isinstance(points, Mapping):
        raise ValueError(f"{what} must map temperature in C to a value")
    keys = sorted(float(key) for key in points)
    if len(keys) != len(points) or keys != sorted(FIT_C):
        raise ValueError(f"{what} must be given at exactly {FIT_C} C, got {sorted(points)}")
    values = {float(key): value for key, value in points.items()}
    return [values[temp] for temp in FIT_C]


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
    values = [_positive(value, "current") for value in _by_temperature(currents_a, "currents")]
    matrix, rhs = [], []
    for temp_c, current in zip(FIT_C, values):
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

def fit_loop(periods_s, timing_f, output_f, i0_ref, a1, a2, vref, p=1.0, t_ref_k=T_REF_K):
    """Whole parameter set from the loop bench run at the fitted I0(FIT_C).

    timing_f is the loop bench's I/slope on RAMP (C0 with the comparator
    input), and output_f the capacitance of the core's ICHG node, which the
    loop bench does not hold. The loop delay is what the loop bench period
    leaves beyond charging timing_f to VREF. It is written as a share EPS(T)
    of the whole ramp plus TAU_FIXED, solved exactly through the three points.
    """
    periods = [_positive(value, "period") for value in _by_temperature(periods_s, "periods")]
    timing = [_positive(value, "timing capacitance") for value in _by_temperature(timing_f, "timing capacitances")]
    output = [_nonnegative(value, "output capacitance") for value in
              _by_temperature(output_f, "output capacitances")]
    vref = _positive(vref, "VREF")
    p = _positive(p, "mirror ratio")

    c_timing = float(np.mean(timing))
    c0 = c_timing + float(np.mean(output))
    base = ModelParameters(I0_REF=i0_ref, A1=a1, A2=a2, C0=c0, VREF=vref, P=p,
                           EPS_REF=0.0, EPS_SLOPE=0.0, TAU_FIXED=0.0, T_REF=t_ref_k)
    matrix, rhs = [], []
    for temp_c, period in zip(FIT_C, periods):
        ramp = base.ramp(temp_c)
        dt = temp_c + KELVIN - t_ref_k
        matrix.append([ramp, ramp * dt, 1.0])
        rhs.append(period - ramp * c_timing / c0)
    eps_ref, eps_slope, tau_fixed = _solve(matrix, rhs, "loop delay")

    fitted = ModelParameters(I0_REF=i0_ref, A1=a1, A2=a2, C0=c0, VREF=vref, P=p,
                             EPS_REF=float(eps_ref), EPS_SLOPE=float(eps_slope),
                             TAU_FIXED=float(tau_fixed), T_REF=t_ref_k)
    for temp_c in np.linspace(*CHECK_C, 121):
        if not fitted.period(temp_c) > 0.0:
            raise ValueError(f"fitted period is not positive at {temp_c:.0f} C")
    return fitted


def fit(currents_a, output_f, periods_s, timing_f, vref, p=1.0):
    """Model parameters from the core runs (current, output capacitance) and the loop runs."""
    i0_ref, a1, a2 = fit_current(currents_a)
    return fit_loop(periods_s, timing_f, output_f, i0_ref, a1, a2, vref, p)
