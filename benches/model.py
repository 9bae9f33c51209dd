# ----------------------------------------------------------------------------
# model.py : real-number model against the whole loop
# ----------------------------------------------------------------------------
"""Print agreement_pct and off_fit_pct, the model's frequency error against the whole loop.

The model is fitted at the corner from ptat_core alone and from the loop
bench's comparator, one-shot and timing capacitor, and is then run in Icarus.
The whole loop is sunchill_osc on the same netlists, judged at -40 C and
+40 C (agreement_pct) and at -20, 0 and +30 C (off_fit_pct), where neither
the core nor the loop runs of the fit are made. No figure of the whole loop
enters the fit.
"""

import os
import resource
import sys
from pathlib import Path

from loop_run import RunError, settled_frequency
from model_blocks import fit_corner, model_frequency

from sunchill import model_fit  # noqa: E402

JUDGED_C  = (-40.0, 40.0)
OFF_FIT_C = (-20.0, 0.0, 30.0)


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

    fitted_c = set(model_fit.FIT_C) | set(model_fit.LOOP_C)
    if fitted_c & set(OFF_FIT_C):
        log(f"off-fit temperatures {sorted(fitted_c & set(OFF_FIT_C))} C are fit points")
        return 1

    try:
        parameters, blocks = fit_corner(work / "fit", vdd, vref, header, netlist, log=log)
        model, loop = {}, {}
        for temp_c in JUDGED_C + OFF_FIT_C:
            model[temp_c] = model_frequency(work / f"model_{temp_c:+.0f}", parameters, temp_c)
            loop[temp_c] = settled_frequency(f"whole_{temp_c:+.0f}", temp_c, vdd)
            log(f"{temp_c:+.0f} C: model {model[temp_c] * 1e-3:.5f} kHz, loop {loop[temp_c] * 1e-3:.5f} kHz")
    except RunError as error:
        print(error, file=sys.stderr)
        return 1

    errors = {temp_c: 100.0 * (model[temp_c] / loop[temp_c] - 1.0) for temp_c in model}
    print(f"agreement_pct = {max(abs(errors[temp_c]) for temp_c in JUDGED_C):.4f}")
    print(f"off_fit_pct = {max(abs(errors[temp_c]) for temp_c in OFF_FIT_C):.4f}")
    for temp_c in JUDGED_C + OFF_FIT_C:
        label = _label(temp_c)
        print(f"model_freq_khz_{label} = {model[temp_c] * 1e-3:.5f}")
        print(f"loop_freq_khz_{label} = {loop[temp_c] * 1e-3:.5f}")
        print(f"model_error_pct_{label} = {errors[temp_c]:.4f}")
        print(f"delay_us_{label} = {parameters.delay(temp_c) * 1e6:.5f}")

    # fitted parameters
    print(f"i0_ref_na = {parameters.I0_REF * 1e9:.5f}")
    print(f"a1 = {parameters.A1:.6e}")
    print(f"a2 = {parameters.A2:.6e}")
    print(f"c0_pf = {parameters.C0 * 1e12:.5f}")
    print(f"core_output_ff = {1e15 * sum(blocks['outputs'].values()) / len(blocks['outputs']):.3f}")
    print(f"delay_a_us = {parameters.DELAY_A * 1e6:.5f}")
    print(f"delay_b_fc = {parameters.DELAY_B * 1e15:.4f}")
    print(f"fit_residual_us = {blocks['residual'] * 1e6:.5f}")
    delays = blocks["delays"].values()
    print(f"loop_delay_min_us = {min(delays) * 1e6:.5f}")
    print(f"loop_delay_max_us = {max(delays) * 1e6:.5f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
