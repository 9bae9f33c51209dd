# ----------------------------------------------------------------------------
# supply.py : reading change with supply at 27 C
# ----------------------------------------------------------------------------
"""Print sensitivity_c_per_v, the reading change from 1.5 V to 1.95 V.

The frequency change over supply is turned into degrees by the local slope
of frequency against temperature, taken from 22 C and 32 C at 1.8 V.
"""

import sys

from loop_run import RunError, settled_frequency

TEMP_C        = 27.0
SUPPLY_LOW_V  = 1.5
SUPPLY_HIGH_V = 1.95
SUPPLY_MID_V  = 1.8
SLOPE_STEP_C  = 5.0


def main():
    try:
        low = settled_frequency("vdd_1v5", TEMP_C, SUPPLY_LOW_V)
        high = settled_frequency("vdd_1v95", TEMP_C, SUPPLY_HIGH_V)
        cold = settled_frequency("temp_22", TEMP_C - SLOPE_STEP_C, SUPPLY_MID_V)
        hot = settled_frequency("temp_32", TEMP_C + SLOPE_STEP_C, SUPPLY_MID_V)
    except RunError as error:
        print(error, file=sys.stderr)
        return 1

    # local slope in Hz per C
    slope = (hot - cold) / (2 * SLOPE_STEP_C)
    if slope <= 0:
        print(f"frequency falls with temperature ({slope:.4g} Hz/C)", file=sys.stderr)
        return 1
    sensitivity = abs(high - low) / slope / (SUPPLY_HIGH_V - SUPPLY_LOW_V)

    print(f"freq_1v5_khz = {low * 1e-3:.6f}")
    print(f"freq_1v95_khz = {high * 1e-3:.6f}")
    print(f"slope_pct_per_c = {100 * slope / ((hot + cold) / 2):.5f}")
    print(f"sensitivity_c_per_v = {sensitivity:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
