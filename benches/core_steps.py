# ----------------------------------------------------------------------------
# core_steps.py : I0 response to the core bench's supply steps
# ----------------------------------------------------------------------------
"""Print step_overshoot_pct and step_settle_us, the worst of the three steps."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sunchill import period, step  # noqa: E402

# edge starts and the end of each plateau, as driven by core.spice
STEPS_S = ((2.0e-3, 2.6e-3), (2.6e-3, 3.2e-3), (3.2e-3, 4.0e-3))
BAND    = 1e-3


def main():
    time, traces = period.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "steps.txt", columns=1)
    responses = [step.step_response(time, traces[:, 0], start, end, band=BAND) for start, end in STEPS_S]
    print(f"step_overshoot_pct = {max(r.overshoot_pct for r in responses):.4g}")
    print(f"step_settle_us = {max(r.settle_s for r in responses) * 1e6:.4g}")


if __name__ == "__main__":
    main()
