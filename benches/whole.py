# ----------------------------------------------------------------------------
# whole.py : whole conversion of the macro at WINDOW = 6
# ----------------------------------------------------------------------------
"""Power up the macro, convert once and check COUNT against the loop.

The control runs as its gate-level netlist in Icarus through d_cosim at every
corner. At tt, where the power rows stand, the same conversion runs again with
the kit's standard cells as transistors, and power_uw is averaged over that
run only, so it includes the logic. --cells runs the transistor view alone, at
whatever corner it is given.
"""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

from loop_run import ROOT, RunError, run_deck

sys.path.insert(0, str(ROOT))

from sunchill import conversion, period  # noqa: E402

WINDOW_CODE   = 6
REF_HZ        = 32768.0
SUPPLY_RAMP_S = 100e-6
RESET_S       = 200e-6
START_S       = 0.5e-3
START_WIDTH_S = 150e-6
STOP_S        = 4.4e-3
DONE_LEVEL    = 0.9
SAMPLE_S      = 500e-9
POWER_CORNER  = "tt"
LOGIC_FAILED  = float("inf")

PDK       = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
CELLS_DIR = PDK / "libs.ref" / "sky130_fd_sc_hd"
GATE_V    = ROOT / "build" / "flow" / "sunchill_ctrl.v"
GATE_SP   = ROOT / "build" / "flow" / "sunchill_ctrl.spice"

# Logic needs looser tolerances than the calibration's loop runs, since the
# count check resolves one count in about eleven and the standard cells stop
# on 'timestep too small' at the loop's own settings. The standard cells run
# looser still, because device evaluation of their 2,162 MOSFETs takes most of
# the CPU time. Trapezoidal integration rings on the cells' internal nodes
# and flips their latches at OSC edges, so both views run under gear, with
# sources free of breakpoints (benches/conversion_fixture.spice).
OPTIONS = {
    "cosim": "method=gear reltol=1e-4 abstol=1e-13 vntol=1e-6",
    "cells": "method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 klu",
}

BITS = ["count%d" % bit for bit in range(15, -1, -1)]

DECK = """\
* SUNCHILL whole conversion, {view} control
.include {header}
.include {netlist}
{control}
.include {root}/spice/sunchill_osc.spice
.include {root}/spice/sunchill.spice
.temp {temp_c}

* timing and fixture, after the header so that these values win
.param vdd = {vdd}
.param vref = {vref}
.param window_code = {window}
.param supply_ramp = {ramp}
.param t_reset = {reset}
.param t_start = {start}
.param start_width = {width}
.options {options}
.include {root}/benches/conversion_fixture.spice

.control
set num_threads=1
save v(osc) v(done) v(overflow) v(xdut.xosc.ramp) i(vsupply) v(vsource) {saves}
stop when v(done) > {done_level}
tran 50n {stop} 0 500n
{finals}
let supply_power = -i(vsupply)*v(vsource)
wrdata {wave} v(osc) v(done) v(xdut.xosc.ramp) supply_power
quit
.endc
.end
"""


# ----------------------------------------------------------------------------
# One conversion
# ----------------------------------------------------------------------------

def compile_logic(folder):
    """Gate-level netlist and kit cell models into sunchill_ctrl.vvp."""
    folder.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-s", "sunchill_ctrl_cosim", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
               "-o", "sunchill_ctrl.vvp", str(ROOT / "spice" / "sunchill_ctrl_cosim.v"), str(GATE_V),
               str(CELLS_DIR / "verilog" / "primitives.v"),
               str(CELLS_DIR / "verilog" / "sky130_fd_sc_hd.v")]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"iverilog failed: {result.stderr.strip()}")


def convert(name, view, temp_c, vdd, vref, header, netlist, work):
    folder = Path(work) / name
    if view == "cosim":
        compile_logic(folder)
        control = f".include {ROOT}/spice/sunchill_ctrl_cosim.spice"
    else:
        control = (f".include {CELLS_DIR}/spice/sky130_fd_sc_hd.spice\n"
                   f".include {GATE_SP}")
    for path in (GATE_V, GATE_SP):
        if not path.is_file():
            raise RunError(f"{path} is missing, run make flow first")

    finals = "\n".join(f"let final_{net} = v({net})[length(v({net}))-1]\n"
                       f"echo \"final {net} = $&final_{net}\"" for net in BITS + ["done", "overflow"])
    wave = folder / "conversion.txt"
    folder.mkdir(parents=True, exist_ok=True)
    wave.unlink(missing_ok=True)
    deck = DECK.format(view=view, header=header, netlist=netlist, control=control, root=ROOT,
                       temp_c=temp_c, vdd=vdd, vref=vref, window=WINDOW_CODE, ramp=SUPPLY_RAMP_S,
                       reset=RESET_S, start=START_S, width=START_WIDTH_S, options=OPTIONS[view],
                       done_level=DONE_LEVEL * vdd,
                       saves=" ".join(f"v({net})" for net in BITS), stop=STOP_S,
                       finals=finals, wave=wave.name)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run_deck(folder, deck, temp_c, name="conversion")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    finals = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "final" and words[2] == "=":
            finals[words[1]] = float(words[3])
    missing = [net for net in BITS + ["done", "overflow"] if net not in finals]
    if missing:
        raise RunError(f"{folder}: no final level of {', '.join(missing)}")

    try:
        time, traces = period.read_wrdata(wave, columns=4, repeated_times=True)
        return measure(time, traces, finals, vdd, cpu_s)
    except ValueError as error:
        raise RunError(f"{folder}: {error}") from None


def measure(time, traces, finals, vdd, cpu_s):
    osc, done, ramp, power = traces.T
    figures = {"cpu_s": cpu_s}

    # The run stops once DONE is high, so a run without DONE must have reached its end.
    done_s = conversion.first_rise(time, done, vdd / 2)
    if done_s is None:
        period.check_span(time, STOP_S, tolerance=2 * SAMPLE_S)
        figures["done"] = 0
        return figures, None
    figures["done"] = conversion.logic_level(finals["done"], vdd)
    figures["done_ms"] = done_s * 1e3
    figures["count"] = conversion.read_count([finals[net] for net in BITS], vdd)
    figures["overflow"] = conversion.logic_level(finals["overflow"], vdd)

    # DONE before the window can have closed is no conversion, and leaves no
    # count to check
    if done_s < START_S + conversion.window_s(WINDOW_CODE, REF_HZ):
        figures["done"] = 0
        figures["done_early"] = 1
        return figures, done_s

    osc_hz = conversion.oscillator_hz(time, osc, vdd, START_S, done_s)
    expected = conversion.expected_count(osc_hz, WINDOW_CODE, REF_HZ)
    inside = (time >= START_S) & (time <= done_s)
    figures.update({
        "count_expected": expected,
        "count_error": conversion.count_error(figures["count"], expected),
        "freq_khz": osc_hz * 1e-3,
        "period_us": 1e6 / osc_hz,
        "ramp_peak_v": float(ramp[inside].max()),
        "power_uw": conversion.average(time, power, START_S, done_s) * 1e6,
    })
    return figures, done_s


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def report(figures, prefix=""):
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{prefix}{name} = {value}")
        else:
            print(f"{prefix}{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cells", action="store_true",
                        help="run the standard-cell view alone, at any corner")
    options = parser.parse_args()

    corner = os.environ["SIGNOFF_CORNER"]
    setting = dict(temp_c=float(os.environ["SIGNOFF_TEMP"]), vdd=float(os.environ["SIGNOFF_VDD"]),
                   vref=float(os.environ["SIGNOFF_VREF"]), header=os.environ["SIGNOFF_HEADER"],
                   netlist=os.environ["SIGNOFF_NETLIST"], work=os.environ["SIGNOFF_DIR"])
    views = ["cells"] if options.cells else ["cosim"] + (["cells"] if corner == POWER_CORNER else [])

    status = 0
    for view in views:
        try:
            figures, done_s = convert(view, view, **setting)
        except RunError as error:
            print(error, file=sys.stderr)
            return 1
        if done_s is None:
            print(f"{view}: DONE never rose", file=sys.stderr)
            status = 1

        # The d_cosim run's power covers the analog loop alone, so it goes
        # under its own name. The standard-cell run's power stands for the
        # whole circuit only where its own conversion checks out.
        power = figures.pop("power_uw", None)
        if view == "cosim":
            if power is not None:
                figures["power_analog_uw"] = power
        elif figures.get("count_error", LOGIC_FAILED) <= 1:
            figures["power_uw"] = power
        else:
            print(f"{view}: the conversion failed its check, so no power_uw", file=sys.stderr)
        if view == "cells" and not options.cells:
            figures = {(name if name == "power_uw" else "cells_" + name): value
                       for name, value in figures.items()}
        report(figures)
    return status

if __name__ == "__main__":
    sys.exit(main())
