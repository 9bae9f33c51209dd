#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core_curvature.py : converter core curvature against the derivation
# ----------------------------------------------------------------------------
"""Sweep ptat_core alone at tt and compare it with sunchill.derivation.

Every temperature is its own settled transient from a supply ramp, in
build/core_curvature. Run it by hand or with `make core-curvature`.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sunchill import calibration, derivation  # noqa: E402

from loop_run import RunError, run_deck  # noqa: E402

TEMPERATURES_C = [-55.0 + 5.0 * step for step in range(20)] + [calibration.T0_K - calibration.KELVIN]
SPECIFIED_C    = (-40.0, 40.0)
STRETCH_C      = (-55.0, 40.0)
VDD_V          = 1.8
ICHG_V         = 0.2
RAMP_S         = 1e-3
SPAN_S         = 4e-3
SETTLED        = 1e-5
SEGMENTS       = 10

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set numdgt=12
"""

# Same header form as signoff's decks, typical corner
HEADER = """\
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {continuous}/parameters_fet_tt.spice
.include {continuous}/parameters_res_nom.spice
.include {continuous}/parameters_cap_nom.spice
.include {continuous}/models_global.spice
.include {continuous}/models_fet.spice
.include {continuous}/models_bjt.spice
.include {continuous}/models_diodes.spice
.include {continuous}/models_resistors.spice
.include {continuous}/models_capacitors.spice
.include {combined}/corners/tt.spice
.include {combined}/corners/tt/specialized_cells.spice
.include {combined}/rescap/res_typical__cap_typical.spice
.include {combined}/rescap/res_typical__cap_typical__lin.spice
"""

DECK = """\
* SUNCHILL ptat_core alone at {temp_c} C
{header}
.include {netlist}
.temp {temp_c}
.options reltol=1e-6 abstol=1e-16 vntol=1e-9 method=gear gmin=1e-15

* ----------------------------------------------------------------------------
* Core from a supply ramp
* ----------------------------------------------------------------------------
vsupply  vsource  0     pwl(0 0 {ramp} {vdd})
rsupply  vsource  vdd   10
xcore    vdd      0     vdd   ichg vbp ptat_core
vchg     ichg     0     {ichg}
xload    vbp      vbp   vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* R0 alone, the core's ten segments at the core's own V(R0)
* ----------------------------------------------------------------------------
evr0     rtop     0     xcore.vr0 0 1
vres     rtop     r0    0
{resistor}

.control
set num_threads=1
save v(xcore.vr0) i(vres) v(vdd) v(xcore.da) v(xcore.db)
tran 10u {span} 0 10u
{measures}
quit
.endc
.end
"""


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def _resistor_chain():
    lines = []
    for index in range(1, SEGMENTS + 1):
        top = "r0" if index == 1 else f"r{index - 1}"
        bottom = "0" if index == SEGMENTS else f"r{index}"
        lines.append(f"xr{index:<2d} {top:6s} {bottom:6s} 0 sky130_fd_pr__res_high_po W=0.35 L=210")
    return "\n".join(lines)


def _measures():
    # The last point is read from the vectors, since meas rounds to seven digits.
    # The point at 70% of the span only shows that the core has settled.
    lines = ["let last = length(time) - 1",
             "let vr0_end = v(xcore.vr0)[last]",
             "let ires_end = i(vres)[last]",
             "let vdd_end = v(vdd)[last]",
             "let da_end = v(xcore.da)[last]",
             "let db_end = v(xcore.db)[last]",
             f"meas tran vr0_mid find v(xcore.vr0) at={0.7 * SPAN_S}",
             "print vr0_end ires_end vdd_end da_end db_end vr0_mid"]
    return "\n".join(lines)


def header_text(pdk_root):
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    for path in (combined / "corners" / "tt.spice", combined / "continuous" / "models_fet.spice"):
        if not path.is_file():
            raise BenchError(f"kit file {path} is missing")
    return HEADER.format(continuous=combined / "continuous", combined=combined)


# ----------------------------------------------------------------------------
# One temperature
# ----------------------------------------------------------------------------

def simulate(temp_c, folder, header, netlist):
    try:
        text = run_deck(folder, DECK.format(
            temp_c=f"{temp_c:g}", header=header, netlist=netlist, ramp=RAMP_S, vdd=VDD_V,
            ichg=ICHG_V, span=SPAN_S, resistor=_resistor_chain(), measures=_measures()),
            temp_c, spiceinit=SPICEINIT, name="core")
    except RunError as error:
        raise BenchError(str(error)) from None

    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M):
        values[name.lower()] = float(value)
    needed = ["vr0_end", "ires_end", "vr0_mid", "vdd_end", "da_end", "db_end"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise BenchError(f"{folder}: no {', '.join(missing)} in the log")

    vr0, resistance = values["vr0_end"], values["vr0_end"] / values["ires_end"]
    current = vr0 / resistance

    # The core has a zero-current state, so every point must show it conducts
    # and has settled, or a failed start would pass as a reading.
    if not 5e-3 < vr0 < 40e-3 or not 1e-9 < current < 100e-9:
        raise BenchError(f"{folder}: core not conducting (V(R0) {vr0 * 1e3:.3f} mV, "
                         f"I0 {current * 1e9:.4f} nA)")
    drift = abs(values["vr0_mid"] / values["vr0_end"] - 1.0)
    if drift > SETTLED:
        raise BenchError(f"{folder}: V(R0) still moving by {drift:.2e} over the last 30%")
    if abs(values["vdd_end"] - VDD_V) > 1e-3:
        raise BenchError(f"{folder}: supply reached only {values['vdd_end']:.4f} V")
    return {"temp_c": temp_c, "vr0": vr0, "r0": resistance, "i0": current,
            "drains": (values["da_end"], values["db_end"])}


def sweep(work, pdk_root, temperatures=TEMPERATURES_C):
    header = header_text(pdk_root)
    netlist = ROOT / "build" / "xschem" / "ptat_core.spice"
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing, run make netlists first")
    return [simulate(temp, work / f"temp_{temp:+.2f}", header, netlist) for temp in temperatures]


# ----------------------------------------------------------------------------
# Comparison with the derivation
# ----------------------------------------------------------------------------

def _worst(points, k_tc, low_c, high_c):
    inside = {t: value for t, value in points.items() if low_c <= t <= high_c}
    return float(np.max(np.abs(derivation.trim_residuals(inside, k_tc)[1])))


def compare(rows, kit):
    """Table lines and figures of the simulated core against the derivation."""
    rows = sorted(rows, key=lambda row: row["temp_c"])
    reference = min(rows, key=lambda row: abs(row["temp_c"] + calibration.KELVIN - calibration.T0_K))
    if abs(reference["temp_c"] + calibration.KELVIN - calibration.T0_K) > 1e-6:
        raise BenchError("the sweep has no point at T0")
    t0 = calibration.T0_K
    vr0_t0 = derivation.pair_voltage(kit, t0)
    r0_t0 = derivation.resistance(kit, t0)
    drains_t0 = derivation.pair_voltage(kit, t0, reference["drains"])

    lines = [f"{'T':>7s} {'I0':>9s} {'V(R0)':>9s} {'R0':>10s} | {'V(R0)/T rel':>24s} {'diff':>7s} "
             f"{'at sim drains':>13s} | {'R0 rel':>20s} {'diff':>6s}",
             f"{'C':>7s} {'nA':>9s} {'mV':>9s} {'MOhm':>10s} | {'sim':>11s} {'predicted':>12s} {'ppm':>7s} "
             f"{'ppm':>13s} | {'sim':>9s} {'predicted':>10s} {'ppm':>6s}"]
    vr0_error, r0_error, drains_error = 0.0, 0.0, 0.0
    for row in rows:
        t = row["temp_c"] + calibration.KELVIN
        simulated_v = (row["vr0"] / t) / (reference["vr0"] / t0)
        predicted_v = (derivation.pair_voltage(kit, t) / t) / (vr0_t0 / t0)
        drains_v = (derivation.pair_voltage(kit, t, row["drains"]) / t) / (drains_t0 / t0)
        simulated_r = row["r0"] / reference["r0"]
        predicted_r = derivation.resistance(kit, t) / r0_t0
        vr0_error = max(vr0_error, abs(predicted_v - simulated_v))
        drains_error = max(drains_error, abs(drains_v - simulated_v))
        r0_error = max(r0_error, abs(predicted_r - simulated_r))
        lines.append(f"{row['temp_c']:7.2f} {row['i0'] * 1e9:9.4f} {row['vr0'] * 1e3:9.4f} "
                     f"{row['r0'] * 1e-6:10.6f} | "
                     f"{simulated_v:11.6f} {predicted_v:12.6f} {1e6 * (predicted_v - simulated_v):7.0f} "
                     f"{1e6 * (drains_v - simulated_v):13.0f} | {simulated_r:9.6f} {predicted_r:10.6f} "
                     f"{1e6 * (predicted_r - simulated_r):6.1f}")

    # Counts are I0 on the 5 C grid, the -20 C and +30 C trim points among them
    simulated = {row["temp_c"]: row["i0"] for row in rows if row is not reference}
    temperatures = np.array(sorted(simulated))
    predicted = dict(zip(temperatures, derivation.relative_current(temperatures + calibration.KELVIN, kit)))

    derived = derivation.derive_k_tc(kit_root(), *SPECIFIED_C)
    derived_55 = derivation.derive_k_tc(kit_root(), *STRETCH_C)
    core_best = derivation.fit_k_tc({t: v for t, v in simulated.items() if SPECIFIED_C[0] <= t <= SPECIFIED_C[1]})
    core_best_55 = derivation.fit_k_tc(simulated)

    def agreement(low_c, high_c):
        inside = [t for t in temperatures if low_c <= t <= high_c]
        _, sim = derivation.trim_residuals({t: simulated[t] for t in inside}, derived)
        _, pred = derivation.trim_residuals({t: predicted[t] for t in inside}, derived)
        return float(np.max(np.abs(pred - sim)))

    figures = {
        "vr0_t0_mv": 1e3 * reference["vr0"],
        "vr0_t0_predicted_mv": 1e3 * vr0_t0,
        "r0_t0_mohm": 1e-6 * reference["r0"],
        "r0_t0_predicted_mohm": 1e-6 * r0_t0,
        "vr0_over_t_error_ppm": 1e6 * vr0_error,
        "vr0_over_t_error_at_sim_drains_ppm": 1e6 * drains_error,
        "r0_error_ppm": 1e6 * r0_error,
        "k_tc_shipped": calibration.K_TC,
        "k_tc_derived": derived,
        "k_tc_first_order": kit.first_order,
        "k_tc_core_best": core_best,
        "k_tc_derived_55": derived_55,
        "k_tc_core_best_55": core_best_55,
        "curvature_error_c": agreement(*SPECIFIED_C),
        "curvature_error_55_c": agreement(*STRETCH_C),
    }
    for label, value in (("shipped", calibration.K_TC), ("derived", derived), ("first_order", kit.first_order),
                         ("core_best", core_best), ("derived_55", derived_55), ("core_best_55", core_best_55)):
        figures[f"residual_{label}_c"] = _worst(simulated, value, *SPECIFIED_C)
        figures[f"residual_55_{label}_c"] = _worst(simulated, value, *STRETCH_C)
    return lines, figures


def kit_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


# ----------------------------------------------------------------------------
# Checks of the derivation
# ----------------------------------------------------------------------------

# The derived K_TC must trim the simulated core within CURVATURE_C of the
# core's own best value, and its predicted residual curve must follow the
# simulated one within CURVATURE_C.
CURVATURE_C  = 0.02
R0_PPM       = 20.0
SHIPPED_REL  = 1e-6


def check(figures):
    failures = []
    if abs(figures["k_tc_derived"] / figures["k_tc_shipped"] - 1.0) > SHIPPED_REL:
        failures.append("the shipped K_TC is not the derived value")
    if figures["residual_derived_c"] - figures["residual_core_best_c"] > CURVATURE_C:
        failures.append("the derived K_TC trims the core worse than its best value by more than "
                        f"{CURVATURE_C} C")
    if figures["curvature_error_c"] > CURVATURE_C:
        failures.append(f"the predicted residual curve departs from the core's by more than {CURVATURE_C} C")
    if figures["r0_error_ppm"] > R0_PPM:
        failures.append(f"R0(T) departs from the card by more than {R0_PPM} ppm")
    return failures


def main():
    parser = argparse.ArgumentParser(description="ptat_core curvature against the K_TC derivation")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "core_curvature")
    args = parser.parse_args()

    try:
        rows = sweep(args.work, kit_root())
        kit = derivation.kit_coefficients(kit_root())
        lines, figures = compare(rows, kit)
    except (BenchError, derivation.KitError) as error:
        print(error, file=sys.stderr)
        return 1

    print("\n".join(lines))
    print()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    failures = check(figures)
    for failure in failures:
        print(f"FAIL: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
