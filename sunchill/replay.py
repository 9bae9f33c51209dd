# ----------------------------------------------------------------------------
# replay.py : OSC edge replay and the power of a replayed conversion
# ----------------------------------------------------------------------------

import math

import numpy as np

from sunchill import conversion, period

LOW_FRACTION  = 0.1
HIGH_FRACTION = 0.9
RAMP_SHARE    = HIGH_FRACTION - LOW_FRACTION


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def transition_s(time, value, vdd, edge, start_s, stop_s):
    """Median 10% to 90% time of the edges that cross vdd/2 from start_s to stop_s."""
    if not vdd > 0:
        raise ValueError(f"supply must be positive, got {vdd!r}")
    if not stop_s > start_s:
        raise ValueError(f"interval {start_s:g} s to {stop_s:g} s is empty")
    opposite = "falling" if edge == "rising" else "rising"
    middles = period.crossings(time, value, vdd / 2, edge)
    middles = middles[(middles >= start_s) & (middles <= stop_s)]
    if middles.size == 0:
        raise ValueError(f"no {edge} edge from {start_s:g} s to {stop_s:g} s")

    first, last = LOW_FRACTION * vdd, HIGH_FRACTION * vdd
    if edge == "falling":
        first, last = last, first
    begins = period.crossings(time, value, first, edge)
    ends = period.crossings(time, value, last, edge)
    reversals = period.crossings(time, value, vdd / 2, opposite)

    durations = []
    for middle in middles:
        before, after = begins[begins <= middle], ends[ends >= middle]
        if before.size == 0 or after.size == 0:
            raise ValueError(f"the {edge} edge at {middle:.9g} s does not span 10% to 90%")
        if np.any((reversals > before[-1]) & (reversals < after[0])):
            raise ValueError(f"the {edge} edge at {middle:.9g} s turns back before 90%")
        durations.append(after[0] - before[-1])
    return float(np.median(durations))


def replay_points(time, value, vdd, hold_s, rise_s, fall_s):
    """Corners (time, volts) of a PWL source that replays value's edges.

    The replay is low until hold_s and then follows every crossing of vdd/2,
    rail to rail. Each edge is a straight ramp centred on its crossing with
    the given 10% to 90% time. A waveform already high at hold_s rises there.
    """
    time, value = period.waveform(time, value)
    if not vdd > 0:
        raise ValueError(f"supply must be positive, got {vdd!r}")
    if not (math.isfinite(rise_s) and math.isfinite(fall_s) and rise_s > 0 and fall_s > 0):
        raise ValueError(f"edge times must be positive, got {rise_s!r} and {fall_s!r}")
    if not time[0] <= hold_s < time[-1]:
        raise ValueError(f"hold time {hold_s:g} s is outside the waveform")

    rises = period.crossings(time, value, vdd / 2, "rising")
    falls = period.crossings(time, value, vdd / 2, "falling")
    edges = sorted([(at, 1) for at in rises if at > hold_s] + [(at, 0) for at in falls if at > hold_s])
    high = float(np.interp(hold_s, time, value)) > vdd / 2
    ramps = {1: rise_s / RAMP_SHARE, 0: fall_s / RAMP_SHARE}
    if high:
        edges.insert(0, (hold_s + ramps[1] / 2, 1))

    points = [(0.0, 0.0)]
    level = 0
    for at, rising in edges:
        if rising == level:
            raise ValueError(f"two {'rising' if rising else 'falling'} edges in a row at {at:.9g} s")
        half = ramps[rising] / 2
        points += [(at - half, vdd * level), (at + half, vdd * rising)]
        level = rising
    points = np.array(points)
    if np.any(np.diff(points[:, 0]) <= 0):
        raise ValueError("edges closer than their ramps, or an edge before time zero")
    return points


# ----------------------------------------------------------------------------
# Matching and power
# ----------------------------------------------------------------------------

def done_matches(done_s, reference_s, ref_hz, share=0.25):
    """True when DONE rose within share of a reference period of the reference DONE."""
    if not (reference_s is not None and math.isfinite(reference_s) and ref_hz > 0):
        raise ValueError(f"no reference DONE ({reference_s!r}) at {ref_hz!r} Hz")
    if done_s is None:
        return False
    if not math.isfinite(done_s):
        raise ValueError(f"DONE time {done_s!r} is not finite")
    return abs(done_s - reference_s) <= share / ref_hz


def power_parts(parts, start_s, stop_s):
    """Average of each (time, watts) part from start_s to stop_s, and their sum."""
    if not parts:
        raise ValueError("no power parts")
    averages = {name: conversion.average(time, watts, start_s, stop_s)
                for name, (time, watts) in parts.items()}
    return averages, sum(averages.values())
