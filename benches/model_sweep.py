#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_sweep.py : fitted model counts and trims, every corner
# ----------------------------------------------------------------------------
"""Fit the model at each corner, count from -55 C to +40 C, and trim.

The block runs are those of the model bench, on the schematic netlists of
build/xschem, with a kit header of the same form as signoff's. Counts come
from a WINDOW = 15 conversion of sunchill_ctrl around sunchill_model in
Icarus, one conversion for every degree.
"""

import argparse
import csv
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from loop_run import ROOT, RunError
from model_blocks import fit_corner

sys.path.insert(0, str(ROOT))

from sunchill import calibration  # noqa: E402

CELLS        = ("ptat_core", "timing_cap", "comparator", "oneshot")
SWEEP_C      = [float(temp) for temp in range(-55, 41)]
SPECIFIED_C  = (-40.0, 40.0)
WINDOW       = 15
VREF_V       = 0.4

# name, process, supply, resistors and capacitors
CORNERS = {
    "tt":      ("tt", 1.8,  "nom"),
    "ss_cold": ("ss", 1.5,  "high"),
    "ff_hot":  ("ff", 1.95, "low"),
}

HEADER = """\
* {corner}, {vdd} V, kit header of the form that signoff writes
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {continuous}/parameters_fet_{process}.spice
.include {continuous}/parameters_res_{rescap}.spice
.include {continuous}/parameters_cap_{rescap}.spice
.include {continuous}/models_global.spice
.include {continuous}/models_fet.spice
.include {continuous}/models_bjt.spice
.include {continuous}/models_diodes.spice
.include {continuous}/models_resistors.spice
.include {continuous}/models_capacitors.spice
.include {combined}/corners/{process}.spice
.include {combined}/corners/{process}/specialized_cells.spice
.include {combined}/rescap/{rescap_file}.spice
.include {combined}/rescap/{rescap_file}__lin.spice
.param vdd={vdd}
.param vref={vref}
"""

TESTBENCH = """\
`timescale 1ns / 1ps

module sweep_tb;

    real         temp_c = 0.0;
    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    integer      cycles;
    logic        osc;
    logic [15:0] count;
    logic        done;
    logic        overflow;

    sunchill_model #(
{overrides}
    ) dut (
        .TEMP_C   (temp_c),
        .EN       (1'b1),
        .CLK_REF  (clk_ref),
        .RST_N    (rst_n),
        .START    (start),
        .WINDOW   (4'd{window}),
        .OSC      (osc),
        .COUNT    (count),
        .DONE     (done),
        .OVERFLOW (overflow),
        .NOOSC    ()
    );

    always #15258.789 clk_ref = ~clk_ref;

    // The reset is driven low after time zero, since a level that starts low
    // gives the asynchronous resets no edge, and is held over several OSC
    // periods so that the oscillator domain resets too.
    initial begin
        #10 rst_n = 1'b0;
        #500000 rst_n = 1'b1;
    end

    // one conversion a degree, the new temperature settled for 1 ms first
    initial begin
        #600000;
        for (integer step = 0; step < {steps}; step++) begin
            temp_c = {first_c} + step;
            #1000000;
            start = 1'b1;
            cycles = 0;
            while (done && cycles < 8) begin
                @(posedge clk_ref);
                cycles = cycles + 1;
            end
            while (!done && cycles < {limit}) begin
                @(posedge clk_ref);
                cycles = cycles + 1;
            end
            if (!done) begin
                $display("conversion_timeout %.1f", temp_c);
                $finish;
            end
            $display("conversion %.1f %0d %0d", temp_c, count, overflow);
            start = 1'b0;
            #100000;
        end
        $finish;
    end

endmodule
"""


def header_text(corner, pdk_root):
    process, vdd, rescap = CORNERS[corner]
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    rescap_file = "res_typical__cap_typical" if rescap == "nom" else f"res_{rescap}__cap_{rescap}"
    for path in (combined / "corners" / f"{process}.spice", combined / "rescap" / f"{rescap_file}.spice"):
        if not path.is_file():
            raise RunError(f"kit file {path} is missing")
    return HEADER.format(corner=corner, vdd=vdd, vref=VREF_V, process=process, rescap=rescap,
                         rescap_file=rescap_file, continuous=combined / "continuous", combined=combined)


def netlist_text():
    parts = []
    for cell in CELLS:
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        if not path.is_file():
            raise RunError(f"{path} is missing, run make netlists first")
        parts.append(path.read_text())
    return "\n".join(parts)


# ----------------------------------------------------------------------------
# Counts from the RTL counter
# ----------------------------------------------------------------------------

def rtl_counts(folder, parameters):
    overrides = ",\n".join(f"        .{name:<9s} ({value:.12e})"
                           for name, value in parameters.overrides().items())
    # DONE may follow the window by 24 cycles and 64 OSC periods, about 234
    # cycles at the 10 kHz floor
    (folder / "sweep_tb.sv").write_text(TESTBENCH.format(
        overrides=overrides, window=WINDOW, steps=len(SWEEP_C), first_c=f"{SWEEP_C[0]:.1f}",
        limit=2 ** WINDOW + 256))
    compile_ = subprocess.run(
        ["iverilog", "-g2012", "-o", "sweep_tb.vvp", "sweep_tb.sv",
         str(ROOT / "model" / "sunchill_model.sv"), str(ROOT / "rtl" / "sunchill_ctrl.sv")],
        cwd=folder, capture_output=True, text=True)
    if compile_.returncode != 0:
        raise RunError(f"{folder}: iverilog failed\n{compile_.stdout}{compile_.stderr}")
    run = subprocess.run(["vvp", "-n", "sweep_tb.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "sweep_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "conversion_timeout" in run.stdout:
        raise RunError(f"{folder}: vvp failed or a conversion did not finish")

    counts = {}
    for temp, count, overflow in re.findall(r"^conversion ([-0-9.]+) (\d+) (\d)$", run.stdout, re.M):
        if overflow != "0":
            raise RunError(f"{folder}: OVERFLOW set at {temp} C")
        counts[float(temp)] = int(count)
    if sorted(counts) != SWEEP_C:
        raise RunError(f"{folder}: {len(counts)} conversions read, {len(SWEEP_C)} expected")
    return counts


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------

def sweep_corner(corner, work, pdk_root):
    folder = work / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(corner, pdk_root))
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text())

    _, vdd, _ = CORNERS[corner]
    parameters, blocks = fit_corner(folder / "fit", vdd, VREF_V, header, netlist,
                                    log=lambda text: print(f"{corner}: {text}", flush=True))
    counts = rtl_counts(folder, parameters)

    nonlinear = calibration.two_point_trim(counts[-20.0], counts[30.0])
    linear = calibration.linear_trim(counts[-20.0], counts[30.0])
    rows = []
    for temp in SWEEP_C:
        reading = calibration.temperature_c(nonlinear, counts[temp], done=True, overflow=False)
        straight = calibration.linear_temperature_c(linear, counts[temp], done=True, overflow=False)
        rows.append({"corner": corner, "temp_c": temp,
                     "model_freq_hz": f"{parameters.frequency(temp):.4f}",
                     "count": counts[temp],
                     "equation_count": calibration.count_from_frequency(parameters.frequency(temp)),
                     "nonlinear_c": f"{reading:.4f}", "nonlinear_error_c": f"{reading - temp:+.4f}",
                     "linear_c": f"{straight:.4f}", "linear_error_c": f"{straight - temp:+.4f}"})

    def worst(key, low_c):
        inside = [row for row in rows if row["temp_c"] >= low_c]
        row = max(inside, key=lambda row: abs(float(row[key])))
        return abs(float(row[key])), row["temp_c"]

    summary = {"nonlinear": worst("nonlinear_error_c", SPECIFIED_C[0]),
               "nonlinear_55": worst("nonlinear_error_c", SWEEP_C[0]),
               "linear": worst("linear_error_c", SPECIFIED_C[0]),
               "linear_55": worst("linear_error_c", SWEEP_C[0])}
    summary["residual"] = blocks["residual"]
    return parameters, rows, summary


def main():
    parser = argparse.ArgumentParser(description="fitted model counts and trims at every corner")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "model_sweep")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    args = parser.parse_args()
    corners = args.corner or list(CORNERS)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    args.work.mkdir(parents=True, exist_ok=True)

    results, failures = {}, []
    for corner in corners:
        try:
            results[corner] = sweep_corner(corner, args.work, pdk_root)
        except (RunError, ValueError) as error:
            failures.append(f"{corner}: {error}")
            print(f"{corner}: FAILED: {error}", file=sys.stderr, flush=True)

    # table
    with open(args.work / "model_sweep.csv", "w", newline="") as out:
        writer = None
        for corner, (_, rows, _) in results.items():
            for row in rows:
                if writer is None:
                    writer = csv.DictWriter(out, fieldnames=list(row))
                    writer.writeheader()
                writer.writerow(row)

    # summary
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines = ["SUNCHILL model sweep, -55 C to +40 C in 1 C steps",
             f"Model fitted at each corner from ptat_core, comparator, one-shot and timing_cap schematics;",
             f"counts from sunchill_ctrl (RTL) in Icarus at WINDOW = {WINDOW}; trims at -20 C and +30 C,"
             f" K_TC = {calibration.K_TC:.6e} /K.",
             "",
             f"{'corner':8s} {'nonlinear':>16s} {'nonlinear -55':>16s} {'linear':>16s} {'linear -55':>16s}"
             f" {'I0_REF nA':>10s} {'a us':>8s} {'b fC':>8s} {'residual us':>12s}",
             f"{'':8s} {'-40..40 C':>16s} {'-55..40 C':>16s} {'-40..40 C':>16s} {'-55..40 C':>16s}"]
    for corner, (parameters, _, summary) in results.items():
        cells = [f"{summary[key][0]:.3f} C at {summary[key][1]:+.0f}"
                 for key in ("nonlinear", "nonlinear_55", "linear", "linear_55")]
        lines.append(f"{corner:8s} " + " ".join(f"{cell:>16s}" for cell in cells) +
                     f" {parameters.I0_REF * 1e9:10.4f} {parameters.DELAY_A * 1e6:8.4f}"
                     f" {parameters.DELAY_B * 1e15:8.3f} {summary['residual'] * 1e6:12.5f}")
    lines.append("")
    lines.extend(f"FAILED {failure}" for failure in failures)
    lines.append(f"CPU time of the simulations: {usage.ru_utime + usage.ru_stime:.0f} s")
    (args.work / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
