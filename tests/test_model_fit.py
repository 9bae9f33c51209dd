# ----------------------------------------------------------------------------
# test_model_fit.py : tests of the model parameter fit
# ----------------------------------------------------------------------------

import math

import pytest

from sunchill.model_fit import FIT_C, ModelParameters, fit, fit_current, fit_loop

KNOWN = ModelParameters(I0_REF=10.02e-9, A1=6.1e-4, A2=-1.3e-6, C0=1.08e-12, VREF=0.4, P=1.0,
                        EPS_REF=0.072, EPS_SLOPE=-1.5e-4, TAU_FIXED=0.35e-6)
RELATIVE = 1e-9


def currents(model=KNOWN):
    return {temp: model.current(temp) for temp in FIT_C}


OUTPUT = 0.035e-12
TIMING = KNOWN.C0 - OUTPUT


def outputs():
    return {temp: OUTPUT for temp in FIT_C}


def timing():
    return {temp: TIMING for temp in FIT_C}


def periods(model=KNOWN):
    """Loop bench periods, which charge the timing capacitance alone."""
    return {temp: model.period(temp) - OUTPUT * model.VREF / (model.P * model.current(temp)) for temp in FIT_C}


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_current_fit_returns_the_known_curve():
    i0_ref, a1, a2 = fit_current(currents())
    assert i0_ref == pytest.approx(KNOWN.I0_REF, rel=RELATIVE)
    assert a1 == pytest.approx(KNOWN.A1, rel=1e-6)
    assert a2 == pytest.approx(KNOWN.A2, rel=1e-6)


def test_whole_fit_returns_the_known_model():
    fitted = fit(currents(), outputs(), periods(), timing(), vref=0.4)
    for name in ("I0_REF", "C0", "EPS_REF", "EPS_SLOPE", "TAU_FIXED"):
        assert getattr(fitted, name) == pytest.approx(getattr(KNOWN, name), rel=1e-6), name
    for temp in (-55.0, -40.0, 0.0, 27.0, 40.0):
        assert fitted.period(temp) == pytest.approx(KNOWN.period(temp), rel=1e-9)


def test_current_at_reference_is_i0_ref():
    assert KNOWN.current(KNOWN.T_REF - 273.15) == pytest.approx(KNOWN.I0_REF, rel=1e-12)


def test_period_follows_the_equation():
    temp = -40.0
    ramp = KNOWN.C0 * KNOWN.VREF / (KNOWN.P * KNOWN.current(temp))
    eps = KNOWN.EPS_REF + KNOWN.EPS_SLOPE * (temp + 273.15 - KNOWN.T_REF)
    assert KNOWN.period(temp) == pytest.approx(ramp * (1 + eps) + KNOWN.TAU_FIXED, rel=1e-12)


# ----------------------------------------------------------------------------
# Factor of 2 and sign
# ----------------------------------------------------------------------------

def test_doubled_current_doubles_i0_ref_only():
    doubled = {temp: 2.0 * value for temp, value in currents().items()}
    i0_ref, a1, _ = fit_current(doubled)
    assert i0_ref == pytest.approx(2.0 * KNOWN.I0_REF, rel=RELATIVE)
    assert a1 == pytest.approx(KNOWN.A1, rel=1e-6)


def test_flipped_a1_is_fitted_with_its_sign():
    flipped = ModelParameters(**{**KNOWN.overrides(), "A1": -KNOWN.A1})
    _, a1, _ = fit_current(currents(flipped))
    assert a1 == pytest.approx(-KNOWN.A1, rel=1e-6)


def test_swapped_current_points_are_not_the_known_curve():
    swapped = currents()
    swapped[-40.0], swapped[40.0] = swapped[40.0], swapped[-40.0]
    i0_ref, a1, a2 = fit_current(swapped)
    fitted = ModelParameters(**{**KNOWN.overrides(), "I0_REF": i0_ref, "A1": a1, "A2": a2})
    assert fitted.current(40.0) < fitted.current(-40.0)
    assert not fitted.current(0.0) == pytest.approx(KNOWN.current(0.0), rel=0.01)


def test_delay_of_twice_the_size_is_caught():
    doubled = {temp: periods()[temp] + KNOWN.period(temp) - KNOWN.ramp(temp) for temp in FIT_C}
    fitted = fit(currents(), outputs(), doubled, timing(), vref=0.4)
    assert fitted.EPS_REF == pytest.approx(2.0 * KNOWN.EPS_REF, rel=1e-6)
    assert fitted.TAU_FIXED == pytest.approx(2.0 * KNOWN.TAU_FIXED, rel=1e-6)
    assert not fitted.period(-40.0) == pytest.approx(KNOWN.period(-40.0), rel=0.01)


def test_negative_delay_gives_negative_eps():
    fast = {temp: 0.95 * KNOWN.ramp(temp) * TIMING / KNOWN.C0 for temp in FIT_C}
    fitted = fit(currents(), outputs(), fast, timing(), vref=0.4)
    share = fitted.eps(-40.0) + fitted.TAU_FIXED / fitted.ramp(-40.0)
    assert share == pytest.approx(-0.05 * TIMING / KNOWN.C0, rel=1e-6)


def test_overrides_name_every_sv_parameter():
    names = set(KNOWN.overrides())
    assert names == {"I0_REF", "A1", "A2", "C0", "VREF", "P", "EPS_REF", "EPS_SLOPE", "TAU_FIXED", "T_REF"}


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_temperature_raises():
    points = currents()
    del points[27.0]
    with pytest.raises(ValueError, match="exactly"):
        fit_current(points)


def test_extra_temperature_raises():
    points = currents()
    points[0.0] = KNOWN.current(0.0)
    with pytest.raises(ValueError, match="exactly"):
        fit_current(points)


@pytest.mark.parametrize("bad", [float("nan"), math.inf, -1e-9, 0.0, "10n", None, True])
def test_garbled_current_raises(bad):
    points = currents()
    points[40.0] = bad
    with pytest.raises(ValueError):
        fit_current(points)


@pytest.mark.parametrize("bad", [float("nan"), -4e-5, 0.0, "43u"])
def test_garbled_period_raises(bad):
    points = periods()
    points[-40.0] = bad
    i0_ref, a1, a2 = fit_current(currents())
    with pytest.raises(ValueError):
        fit_loop(points, timing(), outputs(), i0_ref, a1, a2, vref=0.4)


def test_list_in_place_of_mapping_raises():
    with pytest.raises(ValueError, match="map"):
        fit_current(list(currents().values()))


def test_missing_capacitance_raises():
    points = timing()
    del points[40.0]
    with pytest.raises(ValueError, match="exactly"):
        fit(currents(), outputs(), periods(), points, vref=0.4)


def test_negative_output_capacitance_raises():
    points = outputs()
    points[27.0] = -1e-15
    with pytest.raises(ValueError):
        fit(currents(), points, periods(), timing(), vref=0.4)


def test_output_capacitance_enters_c0():
    fitted = fit(currents(), outputs(), periods(), timing(), vref=0.4)
    assert fitted.C0 == pytest.approx(TIMING + OUTPUT, rel=1e-12)
    without = fit(currents(), {temp: 0.0 for temp in FIT_C}, periods(), timing(), vref=0.4)
    assert without.period(-40.0) < 0.98 * KNOWN.period(-40.0)


def test_bad_vref_raises():
    with pytest.raises(ValueError):
        fit(currents(), outputs(), periods(), timing(), vref=0.0)
