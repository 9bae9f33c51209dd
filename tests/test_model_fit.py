# ----------------------------------------------------------------------------
# test_model_fit.py : tests of the model parameter fit
# ----------------------------------------------------------------------------

import math

import pytest

from sunchill.model_fit import (FIT_C, LOOP_C, LOOP_MIN_POINTS, ModelParameters, fit, fit_current,
                                fit_delay, fit_loop)

KNOWN = ModelParameters(I0_REF=10.02e-9, A1=6.1e-4, A2=-1.3e-6, C0=1.08e-12, VREF=0.4, P=1.0,
                        DELAY_A=0.18e-6, DELAY_B=16.7e-15)
RELATIVE = 1e-9
OUTPUT = 0.035e-12
TIMING = KNOWN.C0 - OUTPUT


def currents(model=KNOWN):
    return {temp: model.current(temp) for temp in FIT_C}


def outputs():
    return {temp: OUTPUT for temp in FIT_C}


def timing(temps=LOOP_C):
    return {temp: TIMING for temp in temps}


def periods(model=KNOWN, temps=LOOP_C):
    """Loop bench periods, which charge the timing capacitance alone."""
    return {temp: model.period(temp) - OUTPUT * model.VREF / (model.P * model.current(temp)) for temp in temps}


def loop_points(model=KNOWN, temps=LOOP_C):
    return ({temp: model.current(temp) for temp in temps}, {temp: model.delay(temp) for temp in temps})


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_current_fit_returns_the_known_curve():
    i0_ref, a1, a2 = fit_current(currents())
    assert i0_ref == pytest.approx(KNOWN.I0_REF, rel=RELATIVE)
    assert a1 == pytest.approx(KNOWN.A1, rel=1e-6)
    assert a2 == pytest.approx(KNOWN.A2, rel=1e-6)


def test_delay_fit_returns_known_a_and_b():
    delay_a, delay_b, residual = fit_delay(*loop_points())
    assert delay_a == pytest.approx(KNOWN.DELAY_A, rel=1e-9)
    assert delay_b == pytest.approx(KNOWN.DELAY_B, rel=1e-9)
    assert residual < 1e-18


def test_whole_fit_returns_the_known_model():
    result = fit(currents(), outputs(), periods(), timing(), vref=0.4)
    for name in ("I0_REF", "C0", "DELAY_A", "DELAY_B"):
        assert getattr(result.parameters, name) == pytest.approx(getattr(KNOWN, name), rel=1e-6), name
    for temp in (-55.0, -40.0, -20.0, 0.0, 30.0, 40.0):
        assert result.parameters.period(temp) == pytest.approx(KNOWN.period(temp), rel=1e-9)
    assert result.residual_s < 1e-15
    for temp in LOOP_C:
        assert result.delays_s[temp] == pytest.approx(KNOWN.delay(temp), rel=1e-9)


def test_least_squares_splits_the_scatter_and_reports_it():
    # alternating 5 ns on the delays is no line in 1/I, so it stays as residual
    noise = [5e-9, -5e-9, 5e-9, -5e-9, 5e-9]
    scattered = {temp: value + step for (temp, value), step in zip(periods().items(), noise)}
    result = fit(currents(), outputs(), scattered, timing(), vref=0.4)
    assert 1e-9 < result.residual_s < 10e-9
    assert result.parameters.DELAY_A == pytest.approx(KNOWN.DELAY_A, abs=10e-9)
    assert result.parameters.DELAY_B == pytest.approx(KNOWN.DELAY_B, rel=0.05)


def test_each_point_uses_its_own_ramp_capacitance():
    wider = timing()
    wider[-40.0] = TIMING * 1.001
    result = fit(currents(), outputs(), periods(), wider, vref=0.4)
    charge = 0.001 * TIMING * KNOWN.VREF / KNOWN.current(-40.0)
    assert result.delays_s[-40.0] == pytest.approx(KNOWN.delay(-40.0) - charge, rel=1e-9)


def test_current_at_reference_is_i0_ref():
    assert KNOWN.current(KNOWN.T_REF - 273.15) == pytest.approx(KNOWN.I0_REF, rel=1e-12)


def test_period_follows_the_equation():
    temp = -40.0
    current = KNOWN.current(temp)
    expected = KNOWN.C0 * KNOWN.VREF / (KNOWN.P * current) + KNOWN.DELAY_A + KNOWN.DELAY_B / current
    assert KNOWN.period(temp) == pytest.approx(expected, rel=1e-12)
    assert KNOWN.frequency(temp) == pytest.approx(1.0 / expected, rel=1e-12)


def test_delay_of_the_known_model_lies_in_the_loop_range():
    # the loop bench at tt reads 1.80 us at +40 C and 2.24 us at -40 C
    assert 1.7e-6 < KNOWN.delay(40.0) < KNOWN.delay(-40.0) < 2.3e-6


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
    doubled = {temp: periods()[temp] + KNOWN.delay(temp) for temp in LOOP_C}
    result = fit(currents(), outputs(), doubled, timing(), vref=0.4)
    assert result.parameters.DELAY_A == pytest.approx(2.0 * KNOWN.DELAY_A, rel=1e-6)
    assert result.parameters.DELAY_B == pytest.approx(2.0 * KNOWN.DELAY_B, rel=1e-6)
    assert not result.parameters.period(-40.0) == pytest.approx(KNOWN.period(-40.0), rel=0.01)


def test_b_with_flipped_sign_is_fitted_with_its_sign():
    falling = ModelParameters(**{**KNOWN.overrides(), "DELAY_A": 2.5e-6, "DELAY_B": -5e-15})
    delay_a, delay_b, _ = fit_delay(*loop_points(falling))
    assert delay_a == pytest.approx(2.5e-6, rel=1e-9)
    assert delay_b == pytest.approx(-5e-15, rel=1e-9)


def test_negative_delay_is_refused():
    fast = {temp: 0.95 * TIMING * KNOWN.VREF / KNOWN.current(temp) for temp in LOOP_C}
    with pytest.raises(ValueError, match="not positive"):
        fit(currents(), outputs(), fast, timing(), vref=0.4)


def test_delay_negative_only_at_the_range_end_is_refused():
    # positive at every loop point, but negative at -60 C
    steep = ModelParameters(**{**KNOWN.overrides(), "DELAY_A": 2.55e-6, "DELAY_B": -20e-15})
    assert all(steep.delay(temp) > 0.0 for temp in LOOP_C)
    assert steep.delay(-60.0) < 0.0
    with pytest.raises(ValueError, match="not positive"):
        fit(currents(), outputs(), periods(steep), timing(), vref=0.4)


def test_overrides_name_every_sv_parameter():
    names = set(KNOWN.overrides())
    assert names == {"I0_REF", "A1", "A2", "C0", "VREF", "P", "DELAY_A", "DELAY_B", "T_REF"}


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


@pytest.mark.parametrize("bad", [0.0, -10e-9, float("nan"), "10n"])
def test_non_positive_loop_current_raises(bad):
    loop_currents, delays = loop_points()
    loop_currents[10.0] = bad
    with pytest.raises(ValueError):
        fit_delay(loop_currents, delays)


@pytest.mark.parametrize("count", range(LOOP_MIN_POINTS))
def test_too_few_loop_points_raise(count):
    temps = LOOP_C[:count]
    with pytest.raises(ValueError, match="at least"):
        fit_delay(*loop_points(temps=temps))
    i0_ref, a1, a2 = fit_current(currents())
    with pytest.raises(ValueError):
        fit_loop(periods(temps=temps), timing(temps), outputs(), i0_ref, a1, a2, vref=0.4)


def test_three_loop_points_are_enough():
    delay_a, delay_b, _ = fit_delay(*loop_points(temps=(-40.0, 0.0, 40.0)))
    assert delay_a == pytest.approx(KNOWN.DELAY_A, rel=1e-9)
    assert delay_b == pytest.approx(KNOWN.DELAY_B, rel=1e-9)


def test_duplicate_loop_temperature_raises():
    points = periods()
    points["10"] = points[10.0]
    with pytest.raises(ValueError, match="twice"):
        fit(currents(), outputs(), points, {**timing(), "10": TIMING}, vref=0.4)


def test_duplicate_core_temperature_raises():
    points = currents()
    points["27.0"] = points[27.0]
    with pytest.raises(ValueError, match="twice"):
        fit_current(points)


def test_equal_loop_currents_raise():
    loop_currents = {temp: 10e-9 for temp in LOOP_C}
    delays = {temp: 2e-6 for temp in LOOP_C}
    with pytest.raises(ValueError, match="too close"):
        fit_delay(loop_currents, delays)


def test_loop_points_at_other_temperatures_raise():
    loop_currents, delays = loop_points()
    del delays[-30.0]
    delays[-20.0] = KNOWN.delay(-20.0)
    with pytest.raises(ValueError, match="exactly"):
        fit_delay(loop_currents, delays)


def test_capacitance_missing_at_a_loop_point_raises():
    points = timing()
    del points[40.0]
    with pytest.raises(ValueError, match="exactly"):
        fit(currents(), outputs(), periods(), points, vref=0.4)


def test_list_in_place_of_mapping_raises():
    with pytest.raises(ValueError, match="map"):
        fit_current(list(currents().values()))


def test_negative_output_capacitance_raises():
    points = outputs()
    points[27.0] = -1e-15
    with pytest.raises(ValueError):
        fit(currents(), points, periods(), timing(), vref=0.4)


def test_output_capacitance_enters_c0():
    result = fit(currents(), outputs(), periods(), timing(), vref=0.4)
    assert result.parameters.C0 == pytest.approx(TIMING + OUTPUT, rel=1e-12)
    without = fit(currents(), {temp: 0.0 for temp in FIT_C}, periods(), timing(), vref=0.4)
    assert without.parameters.period(-40.0) < 0.98 * KNOWN.period(-40.0)


def test_bad_vref_raises():
    with pytest.raises(ValueError):
        fit(currents(), outputs(), periods(), timing(), vref=0.0)
