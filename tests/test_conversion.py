# ----------------------------------------------------------------------------
# test_conversion.py : tests of the whole-conversion count check
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from sunchill.conversion import (average, check_reversals, count_error, expected_count, first_rise,
                                 logic_level, oscillator_hz, read_count, time_reversals, window_s)

VDD = 1.8


def pulses(period, width, stop, step=10e-9, delay=0.0):
    """Rectangular pulses of a given width, with 20 ns edges, from time delay."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - delay, period)
    level = np.clip(np.minimum(phase, width - phase) / 20e-9, 0.0, 1.0)
    level[time < delay] = 0.0
    return time, VDD * level


# ----------------------------------------------------------------------------
# COUNT readout
# ----------------------------------------------------------------------------

def bits(value):
    return [VDD if value >> bit & 1 else 0.0 for bit in range(15, -1, -1)]


def test_count_reads_most_significant_bit_first():
    assert read_count(bits(11), VDD) == 11
    assert read_count(bits(0xA001), VDD) == 0xA001
    assert read_count(list(reversed(bits(11))), VDD) == 0xD000


def test_count_refuses_a_middle_level_and_a_short_bus():
    levels = bits(11)
    levels[3] = VDD / 2
    with pytest.raises(ValueError):
        read_count(levels, VDD)
    with pytest.raises(ValueError):
        read_count(bits(11)[:15], VDD)
    with pytest.raises(ValueError):
        logic_level(float("nan"), VDD)


def test_logic_levels_near_the_rails():
    assert logic_level(0.05, VDD) == 0
    assert logic_level(1.75, VDD) == 1
    with pytest.raises(ValueError):
        logic_level(0.9, VDD)


# ----------------------------------------------------------------------------
# Expected count
# ----------------------------------------------------------------------------

def test_window_and_expected_count():
    assert window_s(6, 32768.0) == pytest.approx(64 / 32768.0)
    assert window_s(15, 32768.0) == pytest.approx(1.0)
    assert expected_count(22_800.0, 6, 32768.0) == pytest.approx(64 / 32768.0 * 22_800.0 / 4)
    assert expected_count(22_800.0, 15, 32768.0) == pytest.approx(5700.0)
    for code in (-1, 16, 6.5):
        with pytest.raises(ValueError):
            window_s(code, 32768.0)
    with pytest.raises(ValueError):
        expected_count(0.0, 6, 32768.0)


def test_oscillator_frequency_from_rising_edges():
    time, osc = pulses(44e-6, 2e-6, 1.2e-3, delay=5e-6)
    assert oscillator_hz(time, osc, VDD, 0.1e-3, 1.1e-3) == pytest.approx(1 / 44e-6, rel=1e-4)
    slow_time, slow = pulses(88e-6, 2e-6, 1.2e-3, delay=5e-6)
    assert oscillator_hz(slow_time, slow, VDD, 0.1e-3, 1.1e-3) == pytest.approx(1 / 88e-6, rel=1e-4)


def test_oscillator_frequency_needs_periods_in_the_interval():
    time, osc = pulses(44e-6, 2e-6, 1.2e-3)
    with pytest.raises(ValueError):
        oscillator_hz(time, osc, VDD, 0.1e-3, 0.15e-3)
    with pytest.raises(ValueError):
        oscillator_hz(time, osc, VDD, 0.5e-3, 0.4e-3)


def test_first_rise_and_a_signal_that_never_rises():
    time = np.linspace(0.0, 1e-3, 1001)
    done = np.where(time > 0.75e-3, VDD, 0.0)
    assert first_rise(time, done, VDD / 2) == pytest.approx(0.75e-3, abs=2e-6)
    assert first_rise(time, np.zeros_like(time), VDD / 2) is None


def test_count_error_both_ways_and_bad_counts():
    assert count_error(11, 11.13) == pytest.approx(0.13)
    assert count_error(12, 11.13) == pytest.approx(0.87)
    assert count_error(10, 11.13) == pytest.approx(1.13)
    for count in (-1, 65536, 3.5):
        with pytest.raises(ValueError):
            count_error(count, 11.0)
    with pytest.raises(ValueError):
        count_error(11, float("nan"))


# ----------------------------------------------------------------------------
# Average power
# ----------------------------------------------------------------------------

def test_average_of_a_step():
    time = np.linspace(0.0, 4e-3, 4001)
    power = np.where(time < 2e-3, 1e-7, 3e-7)
    assert average(time, power, 1e-3, 3e-3) == pytest.approx(2e-7, rel=1e-3)
    assert average(time, power, 0.0, 2e-3) == pytest.approx(1e-7, rel=1e-3)


def test_average_refuses_an_interval_outside_the_run():
    time = np.linspace(0.0, 4e-3, 4001)
    with pytest.raises(ValueError):
        average(time, np.ones_like(time), 3e-3, 5e-3)
    with pytest.raises(ValueError):
        average(time, np.ones_like(time), 2e-3, 1e-3)


# ----------------------------------------------------------------------------
# Co-simulation time reversals
# ----------------------------------------------------------------------------

REVERSAL_LOG = """\
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
Error: time reversal (0.004768380231->0.004768378719) in Icarus Shim VPI!
Error: time reversal (0.004768380231->0.004768379694) in Icarus Shim VPI!
24: condition met: stop  when v(done) > 1.35
"""


def test_reversals_read_from_the_log():
    found = time_reversals(REVERSAL_LOG)
    assert found == [(0.004768380231, 0.004768378719), (0.004768380231, 0.004768379694)]
    assert time_reversals("Doing analysis at TEMP = 27.0\n") == []


def test_longest_reversal_away_from_edges():
    found = time_reversals(REVERSAL_LOG)
    assert check_reversals(found, [1e-3, 4.7e-3, 4.8e-3]) == pytest.approx(1.512e-9, rel=1e-6)
    assert check_reversals([], [1e-3]) == 0.0


def test_an_edge_inside_a_reversal_fails():
    found = time_reversals(REVERSAL_LOG)
    with pytest.raises(ValueError):
        check_reversals(found, [1e-3, 0.0047683790])
    # an edge just after the step that ran ahead is caught by the guard
    with pytest.raises(ValueError):
        check_reversals(found, [0.004768380231 + 5e-9])


def test_garbled_reversal_lines_fail():
    with pytest.raises(ValueError):
        time_reversals("Error: time reversal (0.0047->) in Icarus Shim VPI!\n")
    with pytest.raises(ValueError):
        time_reversals("Error: time reversal (0.0047->0.0048) in Icarus Shim VPI!\n")
    with pytest.raises(ValueError):
        check_reversals([(2e-3, 1e-3)], [float("nan")])
