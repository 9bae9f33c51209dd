# ----------------------------------------------------------------------------
# conversion.py : whole-conversion count check and readout
# ----------------------------------------------------------------------------

import math
import re

import numpy as np

from sunchill import period

COUNT_BITS   = 16
DIVIDE       = 4
LOGIC_MARGIN = 0.2
EDGE_GUARD_S = 10e-9

REVERSAL = re.compile(r"Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!")


# ----------------------------------------------------------------------------
# Output levels
# ----------------------------------------------------------------------------

def logic_level(voltage, vdd, margin=LOGIC_MARGIN):
    """0 or 1 for a voltage within margin*vdd of a rail, else ValueError."""
    if not (vdd > 0 and math.isfinite(voltage)):
        raise ValueError(f"cannot read {voltage!r} V against a {vdd!r} V supply")
    if voltage <= margin * vdd:
        return 0
    if voltage >= (1.0 - margin) * vdd:
        return 1
    raise ValueError(f"{voltage:.4g} V is neither low nor high at {vdd:g} V")


def read_count(voltages, vdd):
    """COUNT from its bit voltages, most significant bit first."""
    if len(voltages) != COUNT_BITS:
        raise ValueError(f"{len(voltages)} COUNT bits, {COUNT_BITS} expected")
    value = 0
    for voltage in voltages:
        value = 2 * value + logic_level(voltage, vdd)
    return value


# ----------------------------------------------------------------------------
# Expected count
# ----------------------------------------------------------------------------

def window_s(window_code, ref_hz):
    """Length of the counting window, 2^WINDOW reference periods."""
    if not (0 <= window_code <= 15 and int(window_code) == window_code):
        raise ValueError(f"WINDOW must be an integer from 0 to 15, got {window_code!r}")
    if not ref_hz > 0:
        raise ValueError(f"reference frequency must be positive, got {ref_hz!r}")
    return 2 ** int(window_code) / ref_hz


def oscillator_hz(time, osc, vdd, start_s, stop_s):
    """Mean OSC frequency from its rising edges between start_s and stop_s.

    At least two whole periods must lie in the interval.
    """
    if not stop_s > start_s:
        raise ValueError(f"interval {start_s:g} s to {stop_s:g} s is empty")
    edges = period.crossings(time, osc, vdd / 2, edge="rising")
    edges = edges[(edges >= start_s) & (edges <= stop_s)]
    if edges.size < 3:
        raise ValueError(f"{edges.size} OSC rising edges from {start_s:g} s to {stop_s:g} s, 3 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def expected_count(osc_hz, window_code, ref_hz):
    """Divided OSC edges in the window, as a real number."""
    if not osc_hz > 0:
        raise ValueError(f"OSC frequency must be positive, got {osc_hz!r}")
    return window_s(window_code, ref_hz) * osc_hz / DIVIDE


def first_rise(time, value, level):
    """Time of the first rising crossing of level, or None if it never rises."""
    edges = period.crossings(time, value, level, edge="rising")
    return float(edges[0]) if edges.size else None


def count_error(count, expected):
    """Distance of COUNT from the expected count, in counts."""
    if not (0 <= count < 2 ** COUNT_BITS and int(count) == count):
        raise ValueError(f"COUNT {count!r} is not a {COUNT_BITS}-bit value")
    if not (np.isfinite(expected) and expected >= 0):
        raise ValueError(f"expected count {expected!r} is not a count")
    return abs(count - expected)


def average(time, value, start_s, stop_s):
    """Time average of value from start_s to stop_s, trapezoidal on the samples inside."""
    time, value = period.waveform(time, value)
    if not (start_s < stop_s and time[0] <= start_s and stop_s <= time[-1]):
        raise ValueError(f"interval {start_s:g} s to {stop_s:g} s is not inside the waveform")
    inside = (time >= start_s) & (time <= stop_s)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples from {start_s:g} s to {stop_s:g} s")
    time, value = time[inside], value[inside]
    area = np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time))
    return float(area / (time[-1] - time[0]))


# ----------------------------------------------------------------------------
# Co-simulation time reversals
# ----------------------------------------------------------------------------

def time_reversals(log_text):
    """(ahead, back) pairs of every step that the Icarus side ran ahead of ngspice.

    ngspice can reject a time step after the Verilog simulation has already
    advanced to its end, and the Icarus shim cannot go back, so it reports the
    reversal and waits until ngspice catches up.
    """
    found = []
    for line in log_text.splitlines():
        line = line.strip()
        if not line.startswith("Error: time reversal"):
            continue
        match = REVERSAL.fullmatch(line)
        if match is None:
            raise ValueError(f"unreadable reversal line: {line!r}")
        ahead, back = float(match.group(1)), float(match.group(2))
        if not (math.isfinite(ahead) and math.isfinite(back) and 0.0 <= back < ahead):
            raise ValueError(f"reversal from {ahead!r} s back to {back!r} s is not a step back")
        found.append((ahead, back))
    return found


def check_reversals(reversals, edges, guard_s=EDGE_GUARD_S):
    """Longest reversal in seconds, or ValueError if an input edge falls in one.

    An input edge inside a reversal, or within guard_s of it, may have reached
    the Verilog side late, so the conversion could differ from the circuit's.
    """
    edges = np.asarray(edges, dtype=float)
    if not (edges.ndim == 1 and np.all(np.isfinite(edges))):
        raise ValueError("input edges must be a list of finite times")
    longest = 0.0
    for ahead, back in reversals:
        inside = edges[(edges >= back - guard_s) & (edges <= ahead + guard_s)]
        if inside.size:
            raise ValueError(f"input edge at {inside[0]:.10g} s lies in the reversal "
                             f"from {ahead:.10g} s back to {back:.10g} s")
        longest = max(longest, ahead - back)
    return longest
