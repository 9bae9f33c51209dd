# ----------------------------------------------------------------------------
# period.py : oscillator period measurement from waveforms
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

EDGES = ("rising", "falling")

# ngspice can stop its last step a rounding error short of the stop time
SPAN_TOLERANCE = 1e-9


# ----------------------------------------------------------------------------
# Crossings and periods
# ----------------------------------------------------------------------------

def waveform(time, value):
    """Time and value as float arrays, refused unless finite and strictly in time order."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError(f"time and value must be 1-D of one length, got {time.shape} and {value.shape}")
    if time.size < 2:
        raise ValueError(f"waveform has {time.size} samples, at least 2 are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0.0):
        raise ValueError("time is not strictly increasing")
    return time, value


def crossings(time, value, level, edge="rising"):
    """Times where value passes level, interpolated linearly between samples."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")
    if not math.isfinite(level):
        raise ValueError(f"level must be finite, got {level}")
    time, value = waveform(time, value)

    before, after = value[:-1], value[1:]
    if edge == "rising":
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]

    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def periods(time, value, level, edge="rising", minimum=1):
    """Intervals between consecutive crossings of one edge."""
    found = crossings(time, value, level, edge)
    if found.size < minimum + 1:
        raise ValueError(f"{found.size} {edge} crossings of {level}, "
                         f"{minimum + 1} are needed for {minimum} period(s)")
    return np.diff(found)


def frequency(time, value, level, edge="rising", minimum=1):
    return 1.0 / float(np.mean(periods(time, value, level, edge, minimum)))


def check_span(time, span_s, tolerance=SPAN_TOLERANCE):
    """Raise unless time runs to span_s, short of it by at most tolerance of the span."""
    if not (math.isfinite(span_s) and span_s > 0.0):
        raise ValueError(f"span must be positive, got {span_s}")
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)):
        raise ValueError("time must be 1-D and finite, with at least 2 samples")
    last = float(time[-1])
    if last < span_s * (1.0 - tolerance):
        raise ValueError(f"waveform ends at {last:.9g} s, short of the {span_s:.9g} s span")


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settled(periods, tolerance=1e-4, windows=3, window_length=4):
    """True when the mean periods of the last windows agree pairwise in turn."""
    periods = np.asarray(periods, dtype=float)
    needed = windows * window_length
    if windows < 2 or window_length < 1:
        raise ValueError("at least two windows of one period are needed")
    if periods.size < needed:
        raise ValueError(f"{periods.size} periods, {needed} are needed for "
                         f"{windows} windows of {window_length}")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0.0):
        raise ValueError("periods must be finite and positive")

    means = periods[-needed:].reshape(windows, window_length).mean(axis=1)
    change = np.abs(np.diff(means)) / means[1:]
    return bool(np.all(change <= tolerance))


def settle_error_pct(times, periods, after_s, last=4):
    """Largest deviation of a period starting at or after after_s from the final mean."""
    times = np.asarray(times, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if times.ndim != 1 or times.shape != periods.shape:
        raise ValueError(f"times and periods must be 1-D of one length, got {times.shape} and {periods.shape}")
    if periods.size < last or last < 1:
        raise ValueError(f"{periods.size} periods, the final mean needs {last}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(periods))) or np.any(periods <= 0.0):
        raise ValueError("times and periods must be finite, periods positive")

    final = float(np.mean(periods[-last:]))
    judged = periods[times >= after_s]
    if judged.size == 0:
        raise ValueError(f"no period starts at or after {after_s} s")
    return float(np.max(np.abs(judged - final)) / final * 100.0)


# ----------------------------------------------------------------------------
# ngspice wrdata files
# ----------------------------------------------------------------------------

def read_wrdata(path, columns, minimum_rows=2, repeated_times=False):
    """Time and values of a wrdata file of columns vectors.

    The file holds a time and a value column for every vector, and no header
    (wr_vecnames unset). Returns time and an array of shape (rows, columns).
    With repeated_times, rows that repeat the time of the row before are
    merged into the later one, as XSPICE event steps write them; time must
    still never fall.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read ({error})") from None

    if not text.strip():
        raise ValueError(f"{path}: empty")

    # wrdata ends every row with a newline, so a file without one was cut short
    if not text.endswith("\n"):
        raise ValueError(f"{path}: truncated, the last row has no end of line")

    fields = 2 * columns
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != fields:
            raise ValueError(f"{path}:{number}: {len(words)} fields, {fields} expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: not numeric: {line.strip()!r}") from None

    data = np.array(rows, dtype=float)
    if data.shape[0] < minimum_rows:
        raise ValueError(f"{path}: {data.shape[0]} rows, at least {minimum_rows} needed")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds NaN or infinite values")

    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise ValueError(f"{path}: the vectors do not share one time column")
    steps = np.diff(time)
    if np.any(steps < 0.0) or (not repeated_times and np.any(steps == 0.0)):
        raise ValueError(f"{path}: time is not strictly increasing")
    keep = np.append(steps > 0.0, True)
    if np.count_nonzero(keep) < minimum_rows:
        raise ValueError(f"{path}: {np.count_nonzero(keep)} distinct times, at least {minimum_rows} needed")
    return time[keep], data[keep][:, 1::2]
