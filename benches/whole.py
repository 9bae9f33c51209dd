# ----------------------------------------------------------------------------
# whole.py : whole conversion of the macro at WINDOW = 6
# ----------------------------------------------------------------------------
"""Power up the macro, convert once and check COUNT against the loop.

The control runs as its gate-level netlist in Icarus through d_cosim at every
corner. At tt, where the power rows stand, the control's standard cells then
run as transistors on a replay of that conversion's own OSC edges, and their
COUNT and DONE must equal the d_cosim ones before power_uw is printed
(architecture, Section 5.1). The same conversion with the cells clocked by
the loop itself also runs at tt. --cells runs that view alone and --replay
the d_cosim conversion and its replay, at whatever corner they are given.
"""

import argparse
import os
import re
import resource
from concurrent.futures import ProcessPoolExecutor
import subprocess
import sys
from pathlib import Path

import numpy as np

from loop_run import ROOT, RunError, run_deck

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "flow"))

from netlist_spice import PORTS  # noqa: E402
from sunchill import conversion, period, replay  # noqa: E402

# DONE may follow START by the window, 24 CLK_REF cycles and 64 OSC periods,
# 7.0 ms at the 14.9 kHz of ss_cold, so a run without DONE stops at 8 ms.
WINDOW_CODE   = 6
REF_HZ        = 32768.0
SUPPLY_RAMP_S = 100e-6
RESET_S       = 200e-6
START_S       = 0.5e-3
START_WIDTH_S = 150e-6
STOP_S        = 8.0e-3
DONE_LEVEL    = 0.9
SAMPLE_S      = 500e-9
POWER_CORNER  = "tt"
LOGIC_FAILED  = float("inf")
OSC_OHM       = 100
LOAD_F        = 5e-15

# larger than the difference of any two 16-bit counts
REPLAY_FAILED = 2 ** 16

PDK        = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
CELLS_DIR  = PDK / "libs.ref" / "sky130_fd_sc_hd"
GATE_V     = ROOT / "build" / "flow" / "sunchill_ctrl.v"
GATE_SP    = ROOT / "build" / "flow" / "sunchill_ctrl.spice"
AREA_CELLS = ROOT / "build" / "flow" / "sky130_fd_sc_hd_areas.spice"
WAVE       = "conversion.txt"
INPUTS     = "inputs.txt"

# Logic needs looser tolerances than the calibration's loop runs, since the
# count check resolves one count in about eleven and the standard cells stop
# on 'timestep too small' at the loop's own settings. The standard cells run
# looser still, because device evaluation of their 2,162 MOSFETs takes most of
# the CPU time. Trapezoidal integration rings on the cells' internal nodes
# and flips their latches at OSC edges, so every view runs under gear. The
# d_cosim and cells views keep sources free of breakpoints
# (benches/conversion_fixture.spice).
#
# The replay counted right at reltol 1e-3, 5e-4 and 1e-4 at tt. 5e-4 took
# 580 to 670 CPU-s in four runs, and 1e-4 took 1,016 s, over the bench's budget. A largest
# step of 200 ns in place of 500 ns cost 28% more and moved the control's
# power by 0.3%.
OPTIONS = {
    "cosim":  "method=gear reltol=1e-4 abstol=1e-13 vntol=1e-6",
    "cells":  "method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 klu",
    "replay": "method=gear reltol=5e-4 abstol=1e-13 vntol=1e-6 klu",
}
REPLAY_STEP = "500n"

# The replay's reference clock, reset and start are PULSE and PWL sources
# whose 1 ns ramps are centred on the fixture's mid-supply crossings, so that
# their corners hold the time step inside each edge. With the fixture's tanh
# edges the step crossed whole edges, and with its 10 ns edges as PULSE ramps
# the step grew to 2.5 ns inside the ramp and flipped the master latch of
# dfrtp_1 at its inner clock edge. Both stopped the reference domain.
CLOCK_RAMP_S = 1e-9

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
save v(osc) v(done) v(overflow) v(noosc) v(xdut.xosc.ramp) i(vsupply) v(vsource) v(clk_ref) v(rst_n) v(start) {saves}
stop when v(done) > {done_level}
tran 50n {stop} 0 500n
{finals}
let supply_power = -i(vsupply)*v(vsource)
wrdata {wave} v(osc) v(done) v(xdut.xosc.ramp) supply_power
wrdata {inputs} v(clk_ref) v(rst_n) v(start)
quit
.endc
.end
"""

# ----------------------------------------------------------------------------
# Replay of the conversion's OSC
# ----------------------------------------------------------------------------

# inputs that the replay drives, and the supplies, as nodes of its deck
DRIVEN = {"CLK_REF": "clk_ref", "RST_N": "rst_n", "START": "start", "WINDOW3": "window3",
          "WINDOW2": "window2", "WINDOW1": "window1", "WINDOW0": "window0", "OSC": "osc",
          "VPWR": "vdd", "VGND": "0"}

REPLAY_DECK = """\
* SUNCHILL control alone on a replay of the conversion's OSC
.include {header}
.include {cells}
.include {gate}
.temp {temp_c}

.param vdd = {vdd}
.param window_code = {window}
.param supply_ramp = {ramp}
.param t_reset = {reset}
.param t_start = {start}
.param start_width = {width}
.param ref_hz = {ref_hz}
.param ramp = {clock_ramp}
.options {options}

* supply ramp through the pad resistance, as in the fixture
vsupply vsource 0 pwl(0 0 {{supply_ramp}} {{vdd}})
rsupply vsource vdd 10

* reference clock, reset and start from a 1 kOhm driver each
vclk    clk_source   0  pulse(0 {{vdd}} {{0.25/ref_hz - ramp/2}} {{ramp}} {{ramp}} {{0.5/ref_hz - ramp}} {{1/ref_hz}})
rclk    clk_source   clk_ref  1k
vrst    rst_source   0  pwl(0 0 {{t_reset - ramp/2}} 0 {{t_reset + ramp/2}} {{vdd}})
rrst    rst_source   rst_n    1k
vstart  start_source 0  pwl(0 0 {{t_start - ramp/2}} 0 {{t_start + ramp/2}} {{vdd}}
+                           {{t_start + start_width - ramp/2}} {{vdd}} {{t_start + start_width + ramp/2}} 0)
rstart  start_source start    1k

* window code tied through 1 kOhm
vwin3 win3_source 0 {{vdd*floor(window_code/8)}}
vwin2 win2_source 0 {{vdd*(floor(window_code/4)-2*floor(window_code/8))}}
vwin1 win1_source 0 {{vdd*(floor(window_code/2)-2*floor(window_code/4))}}
vwin0 win0_source 0 {{vdd*(window_code-2*floor(window_code/2))}}
rwin3 win3_source window3 1k
rwin2 win2_source window2 1k
rwin1 win1_source window1 1k
rwin0 win0_source window0 1k

* OSC edges of the d_cosim conversion
vosc osc_source 0 pwl(
{osc}
+ )
rosc osc_source osc {osc_ohm}

* control and the loads of the next stage
xctrl {nodes} sunchill_ctrl
{loads}

.control
set num_threads=1
save v(osc) i(vosc) i(vsupply) v(vsource) {saves}
tran 50n {stop} 0 {step}
{finals}
let ctrl_power = -i(vsupply)*v(vsource)
let pin_current = -i(vosc)
wrdata {wave} v(done) ctrl_power pin_current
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


def timed_run(folder, deck, temp_c, name, judged=None):
    """run_deck, and the CPU seconds that ngspice took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run_deck(folder, deck, temp_c, name=name, judged=judged)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return log, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def final_lines(nets):
    return "\n".join(f"let final_{net} = v({net})[length(v({net}))-1]\n"
                     f"echo \"final {net} = $&final_{net}\"" for net in nets)


def read_finals(log, nets, folder):
    finals = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "final" and words[2] == "=":
            finals[words[1]] = float(words[3])
    missing = [net for net in nets if net not in finals]
    if missing:
        raise RunError(f"{folder}: no final level of {', '.join(missing)}")
    return finals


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

    nets = BITS + ["done", "overflow", "noosc"]
    wave = folder / WAVE
    folder.mkdir(parents=True, exist_ok=True)
    wave.unlink(missing_ok=True)
    deck = DECK.format(view=view, header=header, netlist=netlist, control=control, root=ROOT,
                       temp_c=temp_c, vdd=vdd, vref=vref, window=WINDOW_CODE, ramp=SUPPLY_RAMP_S,
                       reset=RESET_S, start=START_S, width=START_WIDTH_S, options=OPTIONS[view],
                       done_level=DONE_LEVEL * vdd,
                       saves=" ".join(f"v({net})" for net in BITS), stop=STOP_S,
                       finals=final_lines(nets), wave=wave.name, inputs=INPUTS)

    judged = conversion.REVERSAL.pattern if view == "cosim" else None
    log, cpu_s = timed_run(folder, deck, temp_c, "conversion", judged=judged)
    finals = read_finals(log, nets, folder)
    try:
        time, traces = period.read_wrdata(wave, columns=4, repeated_times=True)
        figures, done_s = measure(time, traces, finals, vdd, cpu_s)
        if view == "cosim":
            figures.update(reversals(log, folder / INPUTS, time, traces[:, 0], vdd))
        return figures, done_s
    except ValueError as error:
        raise RunError(f"{folder}: {error}") from None


def reversals(log, inputs, time, osc, vdd):
    """Steps that the Icarus side ran ahead, none of them across an input edge."""
    found = conversion.time_reversals(log)
    input_time, levels = period.read_wrdata(inputs, columns=3, repeated_times=True)
    edges = [period.crossings(time, osc, vdd / 2, edge=edge) for edge in period.EDGES]
    edges += [period.crossings(input_time, levels[:, column], vdd / 2, edge=edge)
              for column in range(3) for edge in period.EDGES]
    longest = conversion.check_reversals(found, np.concatenate(edges))
    return {"cosim_reversals": len(found), "cosim_reversal_ns": longest * 1e9}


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
    figures["noosc"] = conversion.logic_level(finals["noosc"], vdd)

    # DONE before the window can have closed is no conversion, and leaves no
    # count to check
    if done_s < START_S + conversion.window_s(WINDOW_CODE, REF_HZ):
        figures["done"] = 0
        figures["done_early"] = 1
        return figures, done_s

    # nor is one that found no oscillator
    if figures["noosc"]:
        figures["done"] = 0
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
# Replay
# ----------------------------------------------------------------------------

def output_ports():
    """Ports of the control that it drives, from the routed netlist's declarations."""
    declared = set()
    for width, name in re.findall(r"^\s*output\s+(?:\[(\d+):0\]\s*)?(\w+)\s*;", GATE_V.read_text(), re.M):
        declared.update([f"{name}{bit}" for bit in range(int(width) + 1)] if width else [name])
    outputs = [port for port in PORTS if port not in DRIVEN]
    strays = [port for port in outputs if port not in declared]
    if strays:
        raise RunError(f"the replay drives no source into {', '.join(strays)}, "
                       f"and {GATE_V.name} does not declare them as outputs")
    return outputs


def replay_deck(cosim, done_s, temp_c, vdd, header, wave, stop_s):
    time, traces = cosim
    osc = traces[:, 0]
    rise_s = replay.transition_s(time, osc, vdd, "rising", START_S, done_s)
    fall_s = replay.transition_s(time, osc, vdd, "falling", START_S, done_s)

    # OSC is held low through the supply ramp, where the loop's pulses do not
    # reach the supply. The OSC domain is in reset until RST_N rises anyway.
    points = replay.replay_points(time, osc, vdd, SUPPLY_RAMP_S, rise_s, fall_s)
    osc_lines = "\n".join("+ " + "  ".join(f"{at:.12g} {volts:.6g}" for at, volts in points[row:row + 4])
                          for row in range(0, len(points), 4))

    outputs = output_ports()
    nodes = " ".join(DRIVEN.get(port, port.lower()) for port in PORTS)
    loads = "\n".join(f"c{port.lower()} {port.lower()} 0 {LOAD_F:g}" for port in outputs)
    nets = [port.lower() for port in outputs]
    deck = REPLAY_DECK.format(header=header, cells=AREA_CELLS, gate=GATE_SP, temp_c=temp_c, vdd=vdd,
                              window=WINDOW_CODE, ramp=SUPPLY_RAMP_S, reset=RESET_S, start=START_S,
                              width=START_WIDTH_S, ref_hz=REF_HZ, clock_ramp=CLOCK_RAMP_S,
                              options=OPTIONS["replay"], osc=osc_lines, osc_ohm=OSC_OHM,
                              nodes=nodes, loads=loads, saves=" ".join(f"v({net})" for net in nets),
                              stop=stop_s, step=REPLAY_STEP, finals=final_lines(nets), wave=wave)
    return deck, nets, {"osc_rise_ns": rise_s * 1e9, "osc_fall_ns": fall_s * 1e9}


def run_replay(temp_c, vdd, header, work, cosim_figures, cosim_done_s):
    """The control's cells on the d_cosim conversion's OSC, against its COUNT and DONE."""
    for path in (GATE_V, GATE_SP, AREA_CELLS):
        if not path.is_file():
            raise RunError(f"{path} is missing, run make flow first")
    folder = Path(work) / "replay"
    wave = folder / WAVE
    folder.mkdir(parents=True, exist_ok=True)
    wave.unlink(missing_ok=True)
    stop_s = cosim_done_s + 0.25 / REF_HZ
    try:
        cosim = period.read_wrdata(Path(work) / "cosim" / WAVE, columns=4, repeated_times=True)
        deck, nets, figures = replay_deck(cosim, cosim_done_s, temp_c, vdd, header, wave.name, stop_s)
    except ValueError as error:
        raise RunError(f"{folder}: cannot replay the d_cosim OSC: {error}") from None

    log, figures["cpu_s"] = timed_run(folder, deck, temp_c, "replay")
    finals = read_finals(log, nets, folder)
    try:
        time, traces = period.read_wrdata(wave, columns=3)
        period.check_span(time, stop_s)
    except ValueError as error:
        raise RunError(f"{folder}: {error}") from None
    done, ctrl_power, pin_current = traces.T

    # The pin returns its charge to the source on each falling edge, so the
    # net energy into it is near zero. The one-shot's supply delivers the
    # charge of each rising edge at VDD, and that is the figure kept.
    pin_power = vdd * np.clip(pin_current, 0.0, None)

    # figures that must equal the d_cosim ones
    matched = True
    done_s = conversion.first_rise(time, done, vdd / 2)
    figures["done"] = 0
    figures["count_error"] = REPLAY_FAILED
    levels = {}
    for net in nets:
        try:
            levels[net] = conversion.logic_level(finals[net], vdd)
        except ValueError as error:
            print(f"replay: {net} ends at no logic level, {error}", file=sys.stderr)
            matched = False
    if done_s is not None:
        figures["done_ms"] = done_s * 1e3
        figures["done"] = int(levels.get("done") == 1 and replay.done_matches(done_s, cosim_done_s, REF_HZ))
    if figures["done"] and all(net in levels for net in BITS):
        figures["count"] = int("".join(str(levels[net]) for net in BITS), 2)
        figures["count_error"] = abs(figures["count"] - cosim_figures["count"])
    for net in nets:
        if net not in BITS + ["done"] and net in levels:
            figures[net] = levels[net]
    matched &= figures["count_error"] == 0 and levels.get("overflow") == cosim_figures["overflow"]

    # power from START to the d_cosim DONE
    cosim_time, cosim_traces = cosim
    try:
        averages, total = replay.power_parts({"loop": (cosim_time, cosim_traces[:, 3]),
                                              "ctrl": (time, ctrl_power),
                                              "osc_pin": (time, pin_power)}, START_S, cosim_done_s)
    except ValueError as error:
        raise RunError(f"{folder}: {error}") from None
    power = {f"power_{name}_uw": watts * 1e6 for name, watts in averages.items()}
    if matched:
        power["power_uw"] = total * 1e6
    else:
        print("replay: COUNT, DONE or OVERFLOW differ from the d_cosim conversion, so no power_uw",
              file=sys.stderr)
    return {f"replay_{name}": value for name, value in figures.items()}, power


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
    group = parser.add_mutually_exclusive_group()
    group.add_argument("--cells", action="store_true",
                       help="run the standard-cell view alone, at any corner")
    group.add_argument("--replay", action="store_true",
                       help="run the d_cosim conversion and its replay, at any corner")
    options = parser.parse_args()

    corner = os.environ["SIGNOFF_CORNER"]
    setting = dict(temp_c=float(os.environ["SIGNOFF_TEMP"]), vdd=float(os.environ["SIGNOFF_VDD"]),
                   vref=float(os.environ["SIGNOFF_VREF"]), header=os.environ["SIGNOFF_HEADER"],
                   netlist=os.environ["SIGNOFF_NETLIST"], work=os.environ["SIGNOFF_DIR"])
    if options.cells:
        views = ["cells"]
    elif options.replay:
        views = ["cosim", "replay"]
    else:
        views = ["cosim"] + (["replay", "cells"] if corner == POWER_CORNER else [])

    # The loop-clocked cells conversion needs nothing from the other runs, so
    # it runs beside them in a process of its own, which keeps each run's CPU
    # time its own.
    pool = background = None
    if len(views) > 1 and views[-1] == "cells":
        pool = ProcessPoolExecutor(max_workers=1)
        background = pool.submit(convert, "cells", "cells", **setting)

    try:
        return run_views(views, setting, options, background)
    finally:
        if pool is not None:
            pool.shutdown(cancel_futures=True)


def run_views(views, setting, options, background):
    status = 0
    cosim = None
    for view in views:
        if view == "replay":
            figures, power = {"replay_done": 0, "replay_count_error": REPLAY_FAILED}, {}
            if cosim is None:
                print("replay: the d_cosim conversion gave no count to replay", file=sys.stderr)
            else:
                try:
                    figures, power = run_replay(setting["temp_c"], setting["vdd"], setting["header"],
                                                setting["work"], *cosim)
                except RunError as error:
                    print(error, file=sys.stderr)
                    status = 1
            report(figures)
            report(power)
            continue

        try:
            if view == "cells" and background is not None:
                figures, done_s = background.result()
            else:
                figures, done_s = convert(view, view, **setting)
        except RunError as error:
            print(error, file=sys.stderr)
            return 1
        if done_s is None:
            print(f"{view}: DONE never rose", file=sys.stderr)
            status = 1

        # The d_cosim run's power covers the analog loop alone, so it goes
        # under its own name. The standard-cell run's power stands for the
        # whole circuit only in --cells, where its own conversion checks out.
        power = figures.pop("power_uw", None)
        if view == "cosim":
            if power is not None:
                figures["power_analog_uw"] = power
            if figures["done"] == 1:
                cosim = (figures, done_s)
        elif not options.cells:
            if power is not None:
                figures["power_uw"] = power
            figures = {"cells_" + name: value for name, value in figures.items()}
        elif figures.get("count_error", LOGIC_FAILED) <= 1:
            figures["power_uw"] = power
        else:
            print(f"{view}: the conversion failed its check, so no power_uw", file=sys.stderr)
        report(figures)
    return status


if __name__ == "__main__":
    sys.exit(main())
