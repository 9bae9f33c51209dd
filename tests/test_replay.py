# ----------------------------------------------------------------------------
# test_replay.py : tests of the OSC replay and its power sum
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from sunchill.period import crossings
from sunchill.replay import done_matches, power_parts, replay_points, transition_s

VDD  = 1.8
RISE = 1.0e-9    # full ramps, so 10% to 90% is 0.8 ns and 0.4 ns
FALL = 0.5e-9


def train(rises, width, stop):
    """Corners of pulses whose edges are straight ramps centred on the given crossings."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + width
        points += [(rise - RISE / 2, 0.0), (rise + RISE / 2, VDD),
                   (fall - FALL / 2, VDD), (fall + FALL / 2, 0.0)]
    points.append((stop, 0.0))
    time, value = np.array(points).T
    return time, value


RISES = np.array([10e-6, 54.2e-6, 98.4e-6, 142.6e-6])
WIDTH = 250e-9


# ----------------------------------------------------------------------------
# Edge times
# ----------------------------------------------------------------------------

def test_transition_times_of_known_ramps():
    time, value = train(RISES, WIDTH, 200e-6)
    assert transition_s(time, value, VDD, "rising", 0.0, 200e-6) == pytest.approx(0.8e-9, rel=1e-6)
    assert transition_s(time, value, VDD, "falling", 0.0, 200e-6) == pytest.approx(0.4e-9, rel=1e-6)


def test_transition_refuses_an_empty_interval_and_a_runt():
    time, value = train(RISES, WIDTH, 200e-6)
    with pytest.raises(ValueError):
        transition_s(time, value, VDD, "rising", 150e-6, 200e-6)
    with pytest.raises(ValueError):
        transition_s(time, value, VDD, "rising", 50e-6, 40e-6)

    # a pulse that turns back at 70% of the supply before the next full one
    runt = np.array([0.0, 5e-6, 5e-6 + 0.4e-9, 5e-6 + 0.8e-9])
    time = np.concatenate([runt, time[1:]])
    value = np.concatenate([[0.0, 0.0, 0.7 * VDD, 0.0], value[1:]])
    with pytest.raises(ValueError):
        transition_s(time, value, VDD, "rising", 0.0, 200e-6)


# ----------------------------------------------------------------------------
# PWL corners
# ----------------------------------------------------------------------------

def test_replay_keeps_every_crossing_and_edge_time():
    time, value = train(RISES, WIDTH, 200e-6)
    points = replay_points(time, value, VDD, 1e-6, 0.8e-9, 0.4e-9)
    replay_time, replay_value = points.T
    assert replay_value.min() == 0.0 and replay_value.max() == VDD
    np.testing.assert_allclose(crossings(replay_time, replay_value, VDD / 2, "rising"), RISES,
                               rtol=0, atol=1e-15)
    np.testing.assert_allclose(crossings(replay_time, replay_value, VDD / 2, "falling"), RISES + WIDTH,
                               rtol=0, atol=1e-15)
    assert transition_s(replay_time, replay_value, VDD, "rising", 0, 200e-6) == pytest.approx(0.8e-9)
    assert transition_s(replay_time, replay_value, VDD, "falling", 0, 200e-6) == pytest.approx(0.4e-9)


def test_replay_holds_low_until_the_hold_time():
    time, value = train(RISES, WIDTH, 200e-6)
    points = replay_points(time, value, VDD, 30e-6, 0.8e-9, 0.4e-9)
    rises = crossings(points[:, 0], points[:, 1], VDD / 2, "rising")
    np.testing.assert_allclose(rises, RISES[1:], rtol=0, atol=1e-15)

    # high at the hold time: it rises just after it and falls where the waveform does
    points = replay_points(time, value, VDD, RISES[1] + 100e-9, 0.8e-9, 0.4e-9)
    assert crossings(points[:, 0], points[:, 1], VDD / 2, "rising")[0] == pytest.approx(RISES[1] + 100.5e-9)
    assert crossings(points[:, 0], points[:, 1], VDD / 2, "falling")[0] == pytest.approx(RISES[1] + WIDTH)


def test_replay_refuses_bad_input():
    time, value = train(RISES, WIDTH, 200e-6)
    with pytest.raises(ValueError):
        replay_points(time, value, VDD, 0.0, 450e-9, 0.4e-9)     # ramps longer than the pulses
    with pytest.raises(ValueError):
        replay_points(time, value, VDD, 0.0, 0.0, 0.4e-9)
    with pytest.raises(ValueError):
        replay_points(time, value, VDD, 300e-6, 0.8e-9, 0.4e-9)
    with pytest.raises(ValueError):
        replay_points(time[::-1], value, VDD, 0.0, 0.8e-9, 0.4e-9)
    garbled = value.copy()
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        replay_points(time, garbled, VDD, 0.0, 0.8e-9, 0.4e-9)


# ----------------------------------------------------------------------------
# Matching and power
# ----------------------------------------------------------------------------

def test_done_matches_within_a_quarter_period():
    ref_hz = 32768.0
    assert done_matches(3.09e-3 + 0.24 / ref_hz, 3.09e-3, ref_hz)
    assert done_matches(3.09e-3 - 0.24 / ref_hz, 3.09e-3, ref_hz)
    assert not done_matches(3.09e-3 + 0.26 / ref_hz, 3.09e-3, ref_hz)
    assert not done_matches(3.09e-3 - 1.0 / ref_hz, 3.09e-3, ref_hz)
    assert not done_matches(None, 3.09e-3, ref_hz)
    with pytest.raises(ValueError):
        done_matches(3.09e-3, None, ref_hz)
    with pytest.raises(ValueError):
        done_matches(float("nan"), 3.09e-3, ref_hz)


def test_power_parts_average_and_add():
    time = np.linspace(0.0, 4e-3, 4001)
    loop = np.full_like(time, 138e-9)
    ctrl = np.where(time < 2e-3, 10e-9, 30e-9)     # 20 nW on average from 1 to 3 ms
    pin = -1e-9 * np.ones_like(time)
    averages, total = power_parts({"loop": (time, loop), "ctrl": (time, ctrl), "osc_pin": (time, pin)},
                                  1e-3, 3e-3)
    assert averages["loop"] == pytest.approx(138e-9)
    assert averages["ctrl"] == pytest.approx(20e-9, rel=1e-3)
    assert averages["osc_pin"] == pytest.approx(-1e-9)
    assert total == pytest.approx(157e-9, rel=1e-3)


def test_power_parts_refuse_a_short_part():
    time = np.linspace(0.0, 2e-3, 201)
    with pytest.raises(ValueError):
        power_parts({"loop": (time, np.ones_like(time))}, 1e-3, 3e-3)
    with pytest.raises(ValueError):
        power_parts({}, 1e-3, 2e-3)
