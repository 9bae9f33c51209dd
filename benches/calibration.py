# ----------------------------------------------------------------------------
# calibration.py : two-point trim error over temperature
# ----------------------------------------------------------------------------
"""Print error_c, linear_error_c and, at tt, error_55_c.

fit_k_tc is a K_TC fitted to this run's own counts, printed beside the kit's
k_tc for information. Neither the trim nor any row uses it.

Every point is a settled whole-loop run at the corner's process and supply.
Counts are those of a 1 s window behind the divide-by-4, rounded down as the
counter reads them, and the trim is the product's own calibration code.
"""

import os
import sys
from pathlib import Path

from loop_run import ROOT, RunError, settled_frequency

sys.path.insert(0, str(ROOT))

from sunchill import calibration, derivation  # noqa: E402

SPECIFIED_C = [-40.0, -30.0, -20.0, -10.0, 0.0, 10.0, 20.0, 30.0, 40.0]
STRETCH_C   = [-55.0, -50.0]
WINDOW_S    = 1.0


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # -55 C and -50 C only where the stretch row reads them, which is the
    # nominal run at tt and never a mismatch sample
    stretch = corner == "tt" and not os.environ.get("SIGNOFF_SEED")
    temperatures = (STRETCH_C if stretch else []) + SPECIFIED_C

    pairs = []
    try:
        for temp_c in temperatures:
            freq = settled_frequency(f"temp_{temp_c:+.0f}", temp_c, vdd)
            count = calibration.count_from_frequency(freq, window_s=WINDOW_S)
            pairs.append((temp_c, count))
            print(f"count_{temp_c:+.0f}c = {count}", file=sys.stderr)
    except RunError as error:
        print(error, file=sys.stderr)
        return 1
    counts = calibration.count_table(pairs)

    nonlinear = calibration.two_point_trim(counts[-20.0], counts[30.0])
    linear = calibration.linear_trim(counts[-20.0], counts[30.0])
    specified = {t: counts[t] for t in SPECIFIED_C}

    error, worst_c = calibration.error_c(nonlinear, specified)
    linear_error, linear_worst_c = calibration.error_c(linear, specified)
    print(f"error_c = {error:.4f}")
    print(f"worst_temp_c = {worst_c:.1f}")
    print(f"linear_error_c = {linear_error:.4f}")

    # loop fit beside the kit's value, information only
    print(f"k_tc = {calibration.K_TC:.6e}")
    print(f"fit_k_tc = {derivation.fit_k_tc(specified):.6e}")
    if stretch:
        error_55, _ = calibration.error_c(nonlinear, counts)
        print(f"error_55_c = {error_55:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
