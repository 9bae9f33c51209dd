# ----------------------------------------------------------------------------
# demo.py : one trimmed conversion at the typical corner
# ----------------------------------------------------------------------------
"""Convert once with the whole macro at 27 C, and trim the loop at -20 C and +30 C to read it at 10 C.

Runs the schematic netlists from build/xschem and the control's gate-level
netlist from build/flow (through d_cosim) with the kit's typical models,
outside signoff, in build/demo. The conversion and the three loop points run
at once, one ngspice each, and each is printed as it finishes.
"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from loop_run import ROOT, RunError, settled_frequency
from whole import convert

sys.path.insert(0, str(ROOT))

from sunchill import calibration  # noqa: E402

VDD_V     = 1.8
VREF_V    = 0.4
TRIM_C    = (-20.0, 30.0)
READ_C    = 10.0
CONVERT_C = 27.0
CELLS     = ("ptat_core", "timing_cap", "comparator", "oneshot")


def main():
    work = ROOT / "build" / "demo"
    work.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")

    # typical models and the built cells
    header = work / "header.spice"
    header.write_text(f".lib {pdk}/libs.tech/combined/sky130.lib.spice tt\n"
                      f".param vref={VREF_V}\n")
    netlist = work / "cells.spice"
    netlist.write_text("".join(
        (ROOT / "build" / "xschem" / f"{cell}.spice").read_text() for cell in CELLS))

    # the conversion and three loop points at once
    points = TRIM_C + (READ_C,)
    print(f"running a whole conversion at {CONVERT_C:+.0f} C and {len(points)} loop points at once "
          f"in {work}", flush=True)
    start = time.monotonic()
    pairs = []
    with ThreadPoolExecutor(max_workers=len(points) + 1) as pool:
        conversion = pool.submit(convert, "conversion", "cosim", CONVERT_C, VDD_V, VREF_V,
                                 header, netlist, work)
        runs = {pool.submit(settled_frequency, f"temp_{temp_c:+.0f}", temp_c, VDD_V, work=work,
                            header=header, netlist=netlist, vref=VREF_V): temp_c
                for temp_c in points}
        runs[conversion] = None
        for run in as_completed(runs):
            temp_c = runs[run]
            try:
                result = run.result()
            except RunError as error:
                print(error, file=sys.stderr)
                return 1
            if temp_c is None:
                figures, done_s = result
                if done_s is None:
                    print("conversion: DONE never rose", file=sys.stderr)
                    return 1
                print(f"conversion at {CONVERT_C:+.1f} C, WINDOW = 6: COUNT {figures['count']} "
                      f"for {figures['count_expected']:.2f} expected from {figures['freq_khz']:.3f} kHz, "
                      f"DONE at {figures['done_ms']:.3f} ms  ({time.monotonic() - start:.0f} s)", flush=True)
                continue
            count = calibration.count_from_frequency(result)
            pairs.append((temp_c, count))
            print(f"{temp_c:+6.1f} C  {result * 1e-3:9.4f} kHz  count {count}  "
                  f"({time.monotonic() - start:.0f} s)", flush=True)
    counts = calibration.count_table(pairs)

    # trim and reading
    trim = calibration.two_point_trim(counts[TRIM_C[0]], counts[TRIM_C[1]])
    reading = calibration.temperature_c(trim, counts[READ_C], done=True, overflow=False)
    print(f"trim: k = {trim.k:.6g} counts/K, b = {trim.b:.6g}, K_TC = {trim.k_tc:.4e} /K")
    print(f"reading at {READ_C:+.1f} C: {reading:+.3f} C, error {reading - READ_C:+.3f} C "
          "(schematic, tt, 1.8 V)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
