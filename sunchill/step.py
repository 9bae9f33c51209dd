# ----------------------------------------------------------------------------
# step.py : overshoot and settling of a step response
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from . import period


@dataclass(frozen=True)
class StepResponse:
    final: float
    peak_pct: float
    overshoot_pct: float
    settle_s: float


def step_response(time, value, start, end, band=1e-3, tail=50e-6):
    """Response of value between start and end, against its mean over the last tail.

    The peak is the largest relative excursion from the final value. The
    overshoot is the largest excursion past the final value on the other side,
    after the peak, as a percentage of the peak. Settling is the time from
    start until the value stays within band of its final value.
    """
    time, value = period.waveform(time, value)
    for name, number in (("start", start), ("end", end), ("band", band), ("tail", tail)):
        if not math.isfinite(number):
            raise ValueError(f"{name} must be finite, got {number}")
    if not (band > 0.0 and tail > 0.0 and start + tail < end):
        raise ValueError(f"need band > 0, tail > 0 and start + tail < end, got {band}, {tail}, {start}, {end}")
    if time[0] > start or time[-1] < end:
        raise ValueError(f"waveform spans {time[0]} to {time[-1]} s, not {start} to {end} s")

    # final value
    settled = (time >= end - tail) & (time <= end)
    if np.count_nonzero(settled) < 2:
        raise ValueError(f"fewer than 2 samples in the last {tail} s before {end} s")
    final = float(np.mean(value[settled]))
    if final == 0.0:
        raise ValueError("final value is zero, so a relative excursion is undefined")

    # peak and overshoot
    inside = (time >= start) & (time <= end)
    t, deviation = time[inside], value[inside] / final - 1.0
    peak_index = int(np.argmax(np.abs(deviation)))
    peak = float(deviation[peak_index])
    if peak == 0.0:
        raise ValueError("no excursion between start and end")
    beyond = -math.copysign(1.0, peak) * deviation[peak_index:]
    overshoot = max(0.0, float(np.max(beyond))) / abs(peak) * 100.0

    # settling, interpolated at the last exit from the band
    outside = np.nonzero(np.abs(deviation) > band)[0]
    if outside.size == 0:
        settle = 0.0
    else:
        last = int(outside[-1])
        if last + 1 >= t.size:
            raise ValueError(f"not settled within {band:.1e} by {end} s")

        # The exit is taken on the band edge of the outside sample's sign,
        # because the next sample can lie across the final value.
        edge = math.copysign(band, deviation[last])
        fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
        settle = float(t[last] + fraction * (t[last + 1] - t[last]) - start)
    return StepResponse(final=final, peak_pct=peak * 100.0, overshoot_pct=overshoot, settle_s=settle)
