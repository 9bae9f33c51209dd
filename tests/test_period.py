# ----------------------------------------------------------------------------
# test_period.py : tests of the period measurement
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from sunchill.period import check_span, crossings, frequency, periods, read_wrdata, settle_error_pct, settled

CASES = Path(__file__).parent / "cases"
PERIOD = 43e-6
RELATIVE = 1e-6


# ----------------------------------------------------------------------------
# Known-answer waveform
# ----------------------------------------------------------------------------

def sawtooth(period, cycles=6, rise=0.8, samples=997):
    """Ramp from 0 to 1 over rise*period, back to 0 over the rest."""
    time = np.linspace(0.0, cycles * period, cycles * samples + 1) + 0.1234 * period / samples
    phase = np.mod(time, period)
    return time, np.interp(phase, [0.0, rise * period, period], [0.0, 1.0, 0.0])


def test_sawtooth_period_and_frequency():
    time, value = sawtooth(PERIOD)
    assert periods(time, value, 0.5) == pytest.approx(np.full(5, PERIOD), rel=RELATIVE)
    assert frequency(time, value, 0.5) == pytest.approx(1.0 / PERIOD, rel=RELATIVE)


def test_factor_of_two_is_caught():
    time, value = sawtooth(2.0 * PERIOD, cycles=3)
    assert periods(time, value, 0.5) != pytest.approx(np.full(2, PERIOD), rel=RELATIVE)


def test_rising_and_falling_edges_differ():
    time, value = sawtooth(PERIOD)
    rising_expected = (np.arange(6) + 0.4) * PERIOD
    assert crossings(time, value, 0.5, "rising") == pytest.approx(rising_expected, abs=RELATIVE * PERIOD)
    assert crossings(time, value, 0.5, "falling") != pytest.approx(rising_expected, abs=RELATIVE * PERIOD)
    assert crossings(time, value, 0.5, "falling") == pytest.approx(rising_expected + 0.5 * PERIOD,
                                                                   abs=RELATIVE * PERIOD)


def test_too_few_crossings_raise():
    time, value = sawtooth(PERIOD, cycles=1)
    with pytest.raises(ValueError, match="1 rising crossings"):
        periods(time, value, 0.5)
    with pytest.raises(ValueError, match="0 rising crossings"):
        frequency(time, value, 2.0)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_settled_judges_consecutive_windows():
    assert settled(np.full(12, PERIOD))
    assert settled(PERIOD * (1.0 + 2e-5 * np.arange(12)))
    assert not settled(PERIOD * (1.0 + 5e-5 * np.arange(12)))
    with pytest.raises(ValueError, match="12 are needed"):
        settled(np.full(11, PERIOD))


@pytest.mark.parametrize("order", [1, -1])
def test_settle_error_picks_largest_deviation_in_either_order(order):
    early = [PERIOD * 1.005, PERIOD * 0.992][::order]
    values = np.array([PERIOD * 1.5] + early + [PERIOD] * 4)
    starts = np.concatenate([[0.0], np.cumsum(values[:-1])])
    assert settle_error_pct(starts, values, after_s=starts[1]) == pytest.approx(0.8, rel=1e-9)


def test_settle_error_without_late_periods_raises():
    values = np.full(5, PERIOD)
    starts = PERIOD * np.arange(5)
    with pytest.raises(ValueError, match="no period starts"):
        settle_error_pct(starts, values, after_s=1.0)


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

def test_wrdata_reads_both_vectors():
    time, values = read_wrdata(CASES / "wrdata_good.txt", columns=2)
    assert time == pytest.approx(1e-6 * np.arange(5))
    assert values[:, 1] == pytest.approx(0.0093 * np.arange(5))


@pytest.mark.parametrize("name, match", [
    ("wrdata_truncated.txt", "truncated, the last row has no end of line"),
    ("wrdata_short_row.txt", "3 fields, 4 expected"),
    ("wrdata_garbled.txt", "not numeric"),
    ("wrdata_nan.txt", "NaN"),
    ("wrdata_backwards.txt", "not strictly increasing"),
    ("wrdata_empty.txt", ": empty$"),
    ("wrdata_missing.txt", "no such file"),
])
def test_bad_wrdata_raises(name, match):
    with pytest.raises(ValueError, match=match):
        read_wrdata(CASES / name, columns=2)


def test_wrdata_with_too_few_rows_raises():
    with pytest.raises(ValueError, match="5 rows, at least 6"):
        read_wrdata(CASES / "wrdata_good.txt", columns=2, minimum_rows=6)


# ----------------------------------------------------------------------------
# Span of a run
# ----------------------------------------------------------------------------

SPAN_S = 1.8e-3


@pytest.mark.parametrize("name", ["osc_full_span.txt", "osc_last_step_rounded.txt"])
def test_waveform_covering_the_span_is_accepted(name):
    time, _ = read_wrdata(CASES / name, columns=1)
    check_span(time, SPAN_S)


@pytest.mark.parametrize("name, match", [
    ("osc_stops_early.txt", "ends at 0.0012 s, short of the 0.0018 s span"),
    ("osc_one_step_short.txt", "short of the 0.0018 s span"),
])
def test_waveform_short_of_the_span_raises(name, match):
    time, _ = read_wrdata(CASES / name, columns=1)
    with pytest.raises(ValueError, match=match):
        check_span(time, SPAN_S)


@pytest.mark.parametrize("time, span, match", [
    ([0.0, 1e-3], 0.0, "span must be positive"),
    ([0.0, 1e-3], float("nan"), "span must be positive"),
    ([1e-3], 1e-3, "at least 2 samples"),
    ([0.0, float("nan")], 1e-3, "finite"),
])
def test_bad_span_check_raises(time, span, match):
    with pytest.raises(ValueError, match=match):
        check_span(time, span)


# ----------------------------------------------------------------------------
# Repeated times of event steps
# ----------------------------------------------------------------------------

def test_repeated_times_refused_unless_asked():
    with pytest.raises(ValueError, match="not strictly increasing"):
        read_wrdata(CASES / "wrdata_repeated.txt", columns=2)


def test_repeated_times_keep_the_later_row():
    time, values = read_wrdata(CASES / "wrdata_repeated.txt", columns=2, repeated_times=True)
    assert time == pytest.approx(1e-6 * np.arange(4))
    assert values[:, 0] == pytest.approx([0.0, 0.7, 0.9, 1.1])
    assert values[:, 1] == pytest.approx([0.0, 0.0186, 0.0279, 0.0372])


def test_falling_time_refused_with_repeated_times():
    with pytest.raises(ValueError, match="not strictly increasing"):
        read_wrdata(CASES / "wrdata_backwards.txt", columns=2, repeated_times=True)
