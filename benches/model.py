# ----------------------------------------------------------------------------
# model.py : real-number model against the whole loop
# ----------------------------------------------------------------------------
"""Print agreement_pct, the worst model frequency error against the whole loop.

The model is fitted at the corner from ptat_core alone and from the loop
bench's comparator, one-shot and timing capacitor, and is then run in Icarus.
The whole loop is sunchill_osc on the same netlists, judged at -40 C and
+40 C. No figure of the whole loop enters the fit.
"""

import os
import resource
import sys
from pathlib import Path

from loop_run import RunError, settled_frequency
from model_blocks import fit_corner, model_frequency

JUDGED_C = (-40.0, 40.0)


def _label(temp_c):
    return f"m{abs(temp_c):.0f}" if temp_c < 0 else f"p{temp_c:.0f}"


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])

    def log(text):
        print(text, file=sys.stderr)

    try:
        parameters, blocks = fit_corner(work / "fit", vdd, vref, header, netlist, log=log)
        model, loop = {}, {}
        for temp_c in JUDGED_C:
            model[temp_c] = model_frequency(work / f"model_{temp_c:+.0f}", parameters, temp_c)
            loop[temp_c] = settled_frequency(f"whole_{temp_c:+.0f}", temp_c, vdd)
            log(f"{temp_c:+.0f} C: model {model[temp_c] * 1e-3:.5f} kHz, loop {loop[temp_c] * 1e-3:.5f} kHz")
    except RunError as error:
        print(error, file=sys.stderr)
        return 1

    errors = {temp_c: abs(model[temp_c] / loop[temp_c] - 1.0) * 100.0 for temp_c in JUDGED_C}
    print(f"agreement_pct = {max(errors.values()):.4f}")
    for temp_c in JUDGED_C:
        label = _label(temp_c)
        print(f"model_freq_khz_{label} = {model[temp_c] * 1e-3:.5f}")
        print(f"loop_freq_khz_{label} = {loop[temp_c] * 1e-3:.5f}")
        print(f"model_error_pct_{label} = {100.0 * (model[temp_c] / loop[temp_c] - 1.0):.4f}")
        print(f"eps_{label} = {parameters.eps(temp_c):.5f}")

    # fitted parameters
    print(f"i0_ref_na = {parameters.I0_REF * 1e9:.5f}")
    print(f"a1 = {parameters.A1:.6e}")
    print(f"a2 = {parameters.A2:.6e}")
    print(f"c0_pf = {parameters.C0 * 1e12:.5f}")
    print(f"core_output_ff = {1e15 * sum(blocks['outputs'].values()) / len(blocks['outputs']):.3f}")
    print(f"eps_ref = {parameters.EPS_REF:.6f}")
    print(f"eps_slope = {parameters.EPS_SLOPE:.6e}")
    print(f"tau_fixed_us = {parameters.TAU_FIXED * 1e6:.5f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
