# ----------------------------------------------------------------------------
# model_blocks.py : block runs, model fit and Icarus run
# ----------------------------------------------------------------------------

import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from loop_run import ROOT, RunError, run_deck

sys.path.insert(0, str(ROOT))

from sunchill import model_fit, period  # noqa: E402

CORE_HOLD_S      = 2.5e-3
CORE_CHECK_S     = 0.5e-3
CORE_SETTLED     = 1e-4
CORE_EDGE_S      = 5e-6
CORE_C_GUESS_F   = 1.05e-12
CORE_I_GUESS_A   = 10e-9
CORE_RAMP_MARGIN = 0.05
ICHG_HOLD_V    = 0.2
LOOP_START_S   = 100e-6
LOOP_PERIODS   = 4.2
LOOP_C_GUESS_F = 1.3e-12
LOOP_SETTLED   = 1e-4
SLOPE_FROM_S   = 5e-6
SLOPE_TO_S     = 25e-6
MODEL_EDGES    = 12

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# The core is loaded as the core bench loads it: VBP with copies of what the
# comparator and one-shot hang on it, ICHG held at 0.2 V through 10 kOhm. Once
# settled, ICHG is swept from 0 V to VREF at the slope of a C0 ramp, and the
# current that the core then delivers gives the capacitance of its own output
# node, which the whole loop charges together with C0.
CORE_DECK = """\
* SUNCHILL ptat_core charging current at {temp_c} C, {vdd} V
.include {header}
.include {netlist}
.temp {temp_c}
.options reltol=1e-5 abstol=1e-15 method=gear gmin=1e-15

{vbp_load}

vsup   sup   0     pwl(0 0 1m {vdd})
rsup   sup   vdd   10
xcore  vdd   0     vdd   out  vbp ptat_core
xload  vdd   vbp   vbp_load
vsense out   ichg  0
cchg   ichg  0     1p
rchg   ichg  hold  10k
vchg   hold  0     pwl(0 {hold} {t_hold} {hold} {t_low} 0 {t_ramp} 0 {t_top} {vref} {t_back} {vref} {t_end} {hold})

.control
set num_threads=1
save i(vsense)
tran 0.5u {t_end} 0 0.5u
let ichg = i(vsense)
meas tran i_hold find ichg at={t_hold}
meas tran i_check find ichg at={t_check}
meas tran i_ramp avg ichg from={t_from} to={t_to}
print i_hold i_check i_ramp
quit
.endc
.end
"""

# The loop bench's closed loop at one supply, fed the fitted I0(T) in place
# of its 10 nA T/300 K. Both bench currents follow VDD up to 1.2 V, so that
# the initial operating point forces no current into an unpowered node.
LOOP_DECK = """\
* SUNCHILL comparator, one-shot and timing_cap at the I0 of {temp_c} C, {vdd} V
.include {header}
.include {netlist}
.temp {temp_c}

* The whole loop's own options, so that the delay is integrated as the whole
* loop integrates it. The default gmin across each junction alone is a tenth
* of a percent of I0.
.options method=gear reltol=1e-5 abstol=1e-15 gmin=1e-15

Vsup   sup    0      PWL(0 0 10u {vdd})
Rsup   sup    vdd    10
Bbp    vbp    0      I = {current}*min(max(v(vdd)/1.2, 0), 1)
Rbp    vbp    vdd    10g
XPB    vbp    vbp    vdd  vdd  sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Bch    0      ramp   I = {current}*min(max(v(vdd)/1.2, 0), 1)
Rch    ramp   0      10g
Vref   vr     0      {vref}
Rref   vr     inn    100k
Cref   inn    0      1p
Xcap   0      ramp   rst  rstb  timing_cap
Xcmp   vdd    0      ramp inn   vbp  cmp  comparator
Xos    vdd    0      cmp  vbp   rst  rstb osc oneshot
Cosc   osc    0      5f

.control
set num_threads=1
save v(rst) v(ramp)
tran 1n {span} 0 4n
wrdata {wave} v(rst) v(ramp)
quit
.endc
.end
"""

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

TESTBENCH = """\
`timescale 1ns / 1ps

module model_tb;

    real         temp_c = {temp_c};
    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic        osc;
    logic [15:0] count;
    logic        done;
    logic        overflow;
    integer      edges = 0;

    sunchill_model #(
{overrides}
    ) dut (
        .TEMP_C   (temp_c),
        .EN       (1'b1),
        .CLK_REF  (clk_ref),
        .RST_N    (rst_n),
        .START    (1'b0),
        .WINDOW   (4'd6),
        .OSC      (osc),
        .COUNT    (count),
        .DONE     (done),
        .OVERFLOW (overflow),
        .NOOSC    ()
    );

    always #15258.789 clk_ref = ~clk_ref;
    initial #1000 rst_n = 1'b1;

    always @(posedge osc) begin
        $display("osc_edge %0d %.6f", edges, $realtime);
        edges = edges + 1;
        if (edges == {edges}) $finish;
    end

    // bound in simulated time, the model's longest period many times over
    initial begin
        #{limit_ns};
        $display("osc_timeout %0d", edges);
        $finish;
    end

endmodule
"""


def _vbp_load():
    text = (ROOT / "benches" / "vbp_load.spice").read_text()
    match = re.search(r"^\.subckt vbp_load .*?^\.ends", text, re.M | re.S)
    if match is None:
        raise RunError("benches/vbp_load.spice has no vbp_load subcircuit")
    return match.group(0)


def _values(text, names, folder):
    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        values[name.lower()] = float(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise RunError(f"{folder}: no {', '.join(missing)} in the log")
    return values


# ----------------------------------------------------------------------------
# Converter core
# ----------------------------------------------------------------------------

def core_current(folder, temp_c, vdd, vref, header, netlist):
    """Charging current of ptat_core in A at ICHG = 0.2 V, and its output capacitance in F."""
    ramp_s = CORE_C_GUESS_F * vref / CORE_I_GUESS_A
    times = {"t_hold": CORE_HOLD_S, "t_check": CORE_HOLD_S - CORE_CHECK_S,
             "t_low": CORE_HOLD_S + CORE_EDGE_S, "t_ramp": CORE_HOLD_S + 3 * CORE_EDGE_S}
    times["t_top"] = times["t_ramp"] + ramp_s
    times["t_back"] = times["t_top"] + CORE_EDGE_S
    times["t_end"] = times["t_back"] + CORE_EDGE_S
    times["t_from"] = times["t_ramp"] + CORE_RAMP_MARGIN * ramp_s
    times["t_to"] = times["t_top"] - CORE_RAMP_MARGIN * ramp_s
    text = run_deck(folder, CORE_DECK.format(
        temp_c=f"{temp_c:g}", vdd=vdd, vref=vref, header=header, netlist=netlist, vbp_load=_vbp_load(),
        hold=ICHG_HOLD_V, **{name: f"{value:.6e}" for name, value in times.items()}),
        temp_c, spiceinit=SPICEINIT, name="core")
    values = _values(text, ["i_hold", "i_check", "i_ramp"], folder)
    current = values["i_hold"]

    # The core has a zero-current state, so the reading must show it conducts
    # and has settled.
    if not 1e-9 < current < 100e-9:
        raise RunError(f"{folder}: core not conducting (ICHG {current * 1e9:.4f} nA)")
    drift = abs(values["i_check"] / current - 1.0)
    if drift > CORE_SETTLED:
        raise RunError(f"{folder}: ICHG still moving by {drift:.2e} over the last {CORE_CHECK_S * 1e3:.1f} ms")

    slope = vref / ramp_s
    capacitance = (current - values["i_ramp"]) / slope
    if not 0.0 <= capacitance < CORE_C_GUESS_F:
        raise RunError(f"{folder}: output capacitance {capacitance * 1e15:.2f} fF out of range")
    return current, capacitance


# ----------------------------------------------------------------------------
# Comparator, one-shot and timing capacitor
# ----------------------------------------------------------------------------

def loop_period(folder, temp_c, vdd, vref, current, header, netlist):
    """Period in s and RAMP capacitance in F of the loop fed a bench current."""
    span = float(f"{LOOP_START_S + LOOP_PERIODS * LOOP_C_GUESS_F * vref / current:.6e}")
    wave = folder / "loop.txt"
    wave.unlink(missing_ok=True)
    run_deck(folder, LOOP_DECK.format(
        temp_c=f"{temp_c:g}", vdd=vdd, vref=vref, current=f"{current:.9e}", header=header,
        netlist=netlist, span=span, wave=wave.name), temp_c, spiceinit=SPICEINIT, name="loop")

    try:
        time, traces = period.read_wrdata(wave, columns=2)
        period.check_span(time, span)
        rst, ramp = traces[:, 0], traces[:, 1]
        rises = period.crossings(time, rst, vdd / 2, edge="rising")
        falls = period.crossings(time, rst, vdd / 2, edge="falling")
    except ValueError as error:
        raise RunError(f"{folder}: {error}") from None

    rises = rises[rises > LOOP_START_S]
    if rises.size < 3:
        raise RunError(f"{folder}: {rises.size} reset pulses after {LOOP_START_S * 1e6:.0f} us, 3 needed")
    intervals = np.diff(rises[-3:])
    if abs(intervals[1] / intervals[0] - 1.0) > LOOP_SETTLED:
        raise RunError(f"{folder}: periods {intervals * 1e6} us differ by more than {LOOP_SETTLED:.0e}")

    # RAMP slope after the release that opens the last period
    release = falls[(falls > rises[-2]) & (falls < rises[-1])]
    if release.size != 1:
        raise RunError(f"{folder}: no single release in the last period")
    start, stop = release[0] + SLOPE_FROM_S, release[0] + SLOPE_TO_S
    slope = (np.interp(stop, time, ramp) - np.interp(start, time, ramp)) / (stop - start)
    if not slope > 0.0:
        raise RunError(f"{folder}: RAMP does not rise after the release")
    return float(intervals.mean()), float(current / slope)


# ----------------------------------------------------------------------------
# Fit at one corner
# ----------------------------------------------------------------------------

def fit_corner(work, vdd, vref, header, netlist, log=None):
    """Core runs at FIT_C, loop runs at LOOP_C, and the model fitted from them."""
    work = Path(work)
    currents, outputs = {}, {}
    for temp_c in model_fit.FIT_C:
        currents[temp_c], outputs[temp_c] = core_current(work / f"core_{temp_c:+.0f}", temp_c, vdd, vref,
                                                         header, netlist)
        if log:
            log(f"core at {temp_c:+.0f} C: ICHG {currents[temp_c] * 1e9:.5f} nA, "
                f"output {outputs[temp_c] * 1e15:.3f} fF")
    i0_ref, a1, a2 = model_fit.fit_current(currents)
    current_law = model_fit.ModelParameters(I0_REF=i0_ref, A1=a1, A2=a2, C0=1.0, VREF=vref, P=1.0,
                                            DELAY_A=0.0, DELAY_B=0.0)

    periods, capacitances = {}, {}
    for temp_c in model_fit.LOOP_C:
        periods[temp_c], capacitances[temp_c] = loop_period(
            work / f"loop_{temp_c:+.0f}", temp_c, vdd, vref, current_law.current(temp_c), header, netlist)
        if log:
            log(f"loop at {temp_c:+.0f} C: I0 {current_law.current(temp_c) * 1e9:.5f} nA, "
                f"period {periods[temp_c] * 1e6:.5f} us, C {capacitances[temp_c] * 1e12:.5f} pF")

    try:
        loop_fit = model_fit.fit_loop(periods, capacitances, outputs, i0_ref, a1, a2, vref)
    except ValueError as error:
        raise RunError(f"fit: {error}") from None
    parameters = loop_fit.parameters
    if log:
        for temp_c, delay in loop_fit.delays_s.items():
            log(f"loop delay at {temp_c:+.0f} C: {delay * 1e6:.5f} us, "
                f"fit {parameters.delay(temp_c) * 1e6:.5f} us")
    (work / "model_parameters.json").write_text(json.dumps(parameters.overrides(), indent=2) + "\n")
    return parameters, {"currents": currents, "outputs": outputs, "periods": periods,
                        "timing": capacitances, "delays": loop_fit.delays_s,
                        "residual": loop_fit.residual_s}


# ----------------------------------------------------------------------------
# SystemVerilog model in Icarus
# ----------------------------------------------------------------------------

def model_frequency(folder, parameters, temp_c, edges=MODEL_EDGES):
    """Oscillator frequency in Hz from OSC edges of sunchill_model in Icarus."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    overrides = ",\n".join(f"        .{name:<9s} ({value:.12e})"
                           for name, value in parameters.overrides().items())
    limit_ns = 4 * edges * parameters.period(temp_c) * 1e9
    (folder / "model_tb.sv").write_text(TESTBENCH.format(
        temp_c=f"{temp_c:.6f}", overrides=overrides, edges=edges, limit_ns=f"{limit_ns:.0f}"))

    compile_ = subprocess.run(
        ["iverilog", "-g2012", "-o", "model_tb.vvp", "model_tb.sv",
         str(ROOT / "model" / "sunchill_model.sv"), str(ROOT / "rtl" / "sunchill_ctrl.sv")],
        cwd=folder, capture_output=True, text=True)
    if compile_.returncode != 0:
        raise RunError(f"{folder}: iverilog failed\n{compile_.stdout}{compile_.stderr}")
    run = subprocess.run(["vvp", "-n", "model_tb.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "model_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "osc_timeout" in run.stdout:
        raise RunError(f"{folder}: the model run failed or timed out")

    times = [float(value) * 1e-9 for value in re.findall(r"^osc_edge \d+ ([0-9.]+)$", run.stdout, re.M)]
    if len(times) != edges:
        raise RunError(f"{folder}: {len(times)} OSC edges, {edges} expected")

    # the first edge follows the model's start-up delay, not a whole period
    frequency = 1.0 / float(np.mean(np.diff(times[1:])))
    expected = parameters.frequency(temp_c)
    if abs(frequency / expected - 1.0) > 1e-6:
        raise RunError(f"{folder}: the model runs at {frequency:.6f} Hz, its equation gives {expected:.6f} Hz")
    return frequency
