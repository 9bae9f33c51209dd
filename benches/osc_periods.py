# ----------------------------------------------------------------------------
# osc_periods.py : oscillator periods from a start-up waveform
# ----------------------------------------------------------------------------
"""Print start-up or settling figures from the OSC waveform of one run.

Runs as the post script of the startup and ramp decks, in the run's folder.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sunchill import period  # noqa: E402


def main(mode):
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    time, traces = period.read_wrdata(run_dir / "osc.txt", columns=1)
    edges = period.crossings(time, traces[:, 0], threshold, edge="rising")
    intervals = edges[1:] - edges[:-1]

    # startup: whole periods between 1.5 ms and 3 ms
    if mode == "startup":
        inside = edges[(edges >= 1.5e-3) & (edges <= 3e-3)]
        cycles = max(len(inside) - 1, 0)
        print(f"cycles = {cycles}")
        if len(intervals) < 1:
            raise SystemExit("no oscillator period in the run")
        print(f"period_us = {intervals[-1] * 1e6:.6g}")
        print(f"freq_khz = {1e-3 / intervals[-1]:.6g}")
        return

    # ramp: worst period from 2 ms after the ramp start
    if mode == "ramp":
        error = period.settle_error_pct(edges[:-1], intervals, after_s=2e-3, last=4)
        print(f"settle_error_pct = {error:.6g}")
        print(f"period_us = {intervals[-1] * 1e6:.6g}")
        return

    raise SystemExit(f"unknown mode {mode}")


if __name__ == "__main__":
    main(sys.argv[1])
