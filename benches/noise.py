# ----------------------------------------------------------------------------
# noise.py : jitter, count noise and reference requirements
# ----------------------------------------------------------------------------
"""Noise estimates of the loop from .noise at tt, ss_cold and ff_hot.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every noise figure here is an estimate from .noise of the
blocks at their operating points. The slope comes from settled whole-loop
runs 10 C apart. Runs the schematic netlists from build/xschem with the kit's
models, outside signoff, in build/noise, one ngspice at a time.
"""

import math
import os
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from loop_run import ROOT, RunError, run_deck, settled_frequency

sys.path.insert(0, str(ROOT))

from sunchill import noise, period  # noqa: E402

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

CELLS = ("ptat_core", "timing_cap", "comparator", "oneshot")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp_c: float
    passives: str
    slope_points_c: tuple


CORNERS = (
    Corner("tt",      "tt", 1.80,  27.0, "nom",  (22.0, 32.0)),
    Corner("ss_cold", "ss", 1.50, -40.0, "high", (-40.0, -30.0)),
    Corner("ff_hot",  "ff", 1.95,  40.0, "low",  (30.0, 40.0)),
)

VREF_V         = 0.4
REF_CLOCK_HZ   = 32768.0
WINDOW_BITS    = 15
DIVIDE         = 4
SUPPLY_ROW_C_V = 4.0

# bench reference of the loop fixture
VREF_SOURCE_OHM = 100e3
VREF_FILTER_F   = 1e-12

# budgets that the reference requirements are worked for
CURVATURE_BUDGET_C = 0.25
SUPPLY_SHARE       = 0.25
NOISE_BUDGET_C     = 0.05

# the resistor check must agree with 4kTR to this
RESISTOR_TOLERANCE = 0.05

WINDOW_S = 2 ** WINDOW_BITS / REF_CLOCK_HZ


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
"""

# ICHG is held at 0.2 V by vchg, and a zero-noise transresistance of 1 V/A
# turns its current into the output of .noise. The comparator and one-shot
# hang on VBP in their ramp state. KLU is never selected, since it breaks
# .noise.
CORE_DECK = """\
SUNCHILL ptat_core output current noise at {corner}
.include {models}
.include {netlist}
.temp {temp_c}
.param vdd = {vdd}
.param vref = {vref}
.options gmin=1e-15 reltol=1e-6 abstol=1e-16

* ----------------------------------------------------------------------------
* Core with its loads
* ----------------------------------------------------------------------------
vsupply  vsource  0      dc {{vdd}} ac 1
rsupply  vsource  vdd    10
xcore    vdd      0      vdd     ichg    vbp   ptat_core
vchg     ichg     0      0.2
hsense   sense    0      vchg    1
vramp    ramp     0      0.2
vref     vref     0      {{vref}}
xcmp     vdd      0      ramp    vref  vbp   cmp  comparator
xos      vdd      0      cmp     vbp   rst   rstb osc oneshot

* ----------------------------------------------------------------------------
* C0 readback, switch off, at mid-ramp
* ----------------------------------------------------------------------------
xcap     0        cap0   rst     rstb  timing_cap
vcap     cap0     0      dc 0.2 ac 1

* ----------------------------------------------------------------------------
* One R0 segment alone, biased at I0
* ----------------------------------------------------------------------------
iseg     0        seg    dc 10n ac 1
xseg     seg      0      0       sky130_fd_pr__res_high_po W=0.35 L=210

.control
set num_threads=1

* operating point
op
let i0 = abs(i(vchg))
let vr0 = v(xcore.vr0)
let vseg = v(seg)
let vbp_v = v(vbp)
echo "i0 = $&i0"
echo "vr0 = $&vr0"
echo "segment_v = $&vseg"
echo "vbp_v = $&vbp_v"

* C0 at 1 kHz
ac lin 1 1k 1k
let c0 = abs(imag(i(vcap))) / (2 * pi * 1e3)
echo "c0 = $&c0"

* output current spectrum
noise v(sense) vsupply dec 20 {f_low} {f_high}
setplot noise1
wrdata {spectrum} onoise_spectrum

* contributions over the ramp band
noise v(sense) vsupply dec 20 {f_window} {f_ramp} 1
print all > {contributions}

* resistor segment alone
noise v(seg) iseg lin 2 1k 2k
setplot noise5
let segment_density = onoise_spectrum[0]
echo "segment_density = $&segment_density"
quit
.endc
.end
"""

# INP follows OUT through a level shift and a 1 TOhm, 1 uF filter, so the
# operating point puts OUT at TRIP_SHARE of VDD while the loop is open above
# 1e-7 Hz. OUT is held on the high branch, just ahead of the regeneration that
# M9 starts, because at VDD/2 the loop settles on the regenerative branch at
# ss_cold and the gain there reads 26 dB.
COMPARATOR_DECK = """\
SUNCHILL comparator input-referred noise at its trip point at {corner}
.include {models}
.include {netlist}
.temp {temp_c}
.param vdd = {vdd}
.param vref = {vref}
.options gmin=1e-15 reltol=1e-6 abstol=1e-16

* ----------------------------------------------------------------------------
* Core bias, comparator and its one-shot load
* ----------------------------------------------------------------------------
vsupply  vsource  0      dc {{vdd}}
rsupply  vsource  vdd    10
xcore    vdd      0      vdd     ichg    vbp   ptat_core
vchg     ichg     0      0.2
vref     inn      0      dc {{vref}} ac 1
xcmp     vdd      0      inp     inn   vbp   cmp  comparator
xos      vdd      0      cmp     vbp   rst   rstb osc oneshot

* ----------------------------------------------------------------------------
* DC loop to the trip point
* ----------------------------------------------------------------------------
vshift   cmp      shift  {{{trip_share}*vdd - vref}}
rloop    shift    inp    1t
cloop    inp      0      1u

.control
set num_threads=1
op
let out_v = v(cmp)
let inp_v = v(inp)
echo "out_v = $&out_v"
echo "inp_v = $&inp_v"
noise v(cmp) vref dec 20 {f_low} {f_high}
setplot noise1
let gain = onoise_spectrum / inoise_spectrum
wrdata {spectrum} onoise_spectrum gain
quit
.endc
.end
"""

F_LOW_HZ  = 0.01

TRIP_SHARE = 0.8
F_HIGH_HZ = 1e8


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def models(corner):
    """Cards of the corner's section, with the passives swapped like signoff's corners."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / \
        "libs.tech" / "combined" / "sky130.lib.spice"
    text = library.read_text()
    match = re.search(rf"^\.lib {corner.process}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if match is None:
        raise RunError(f"{library}: no section {corner.process}")
    lines = []
    for line in match.group(1).splitlines():
        words = line.split()
        if line.startswith(".include"):
            lines.append(f".include {library.parent / words[1].strip(chr(34) + chr(39))}")
        elif line.startswith("."):
            lines.append(line)
    cards = "\n".join(lines)
    if corner.passives != "nom":
        if "res_nom" not in cards:
            raise RunError(f"section {corner.process} names no passive corner to replace")
        cards = cards.replace("res_nom", f"res_{corner.passives}").replace("cap_nom", f"cap_{corner.passives}")
        cards = cards.replace("res_typical__cap_typical", f"res_{corner.passives}__cap_{corner.passives}")
    return cards + "\n"


FIGURE = re.compile(r"^\s*([a-z_0-9]+) = ([-+0-9.eE]+)\s*$", re.M)


def figures(log, names):
    found = dict((name, float(value)) for name, value in FIGURE.findall(log))
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise RunError(f"figures missing from the log: {', '.join(missing)}")
    return found


def contributions(path):
    """Integrated output noise of the whole core and of the R0 segments, in A rms."""
    text = Path(path).read_text()
    total = re.search(r"^onoise_total = ([-+0-9.eE]+)$", text, re.M)
    parts = re.findall(r"^onoise_total_r\.xcore\.xr\d+\.(?:rbody|rhead) = ([-+0-9.eE]+)$", text, re.M)
    if total is None or len(parts) != 20:
        raise RunError(f"{path}: no total or not 20 R0 parts ({len(parts)} found)")
    return float(total.group(1)), math.sqrt(sum(float(part) ** 2 for part in parts))


def simulate(corner, work, netlist):
    folder = work / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "models.spice"
    header.write_text(models(corner))
    common = dict(corner=corner.name, models=header, netlist=netlist, temp_c=corner.temp_c,
                  vdd=corner.vdd, vref=VREF_V, f_low=F_LOW_HZ, f_high=F_HIGH_HZ)

    # core
    core_folder = folder / "core"
    log = run_deck(core_folder, CORE_DECK.format(**common, spectrum="spectrum.txt", contributions="parts.txt",
                                                 f_window=1.0 / WINDOW_S, f_ramp=1.0 / 40e-6),
                   corner.temp_c, spiceinit=SPICEINIT, name="core")
    core = figures(log, ("i0", "vr0", "c0", "segment_v", "segment_density"))
    freq, traces = period.read_wrdata(core_folder / "spectrum.txt", columns=1)
    core["freq"], core["density"] = noise.spectrum(freq, traces[:, 0] ** 2)
    core["band_total"], core["band_r0"] = contributions(core_folder / "parts.txt")

    # comparator
    cmp_folder = folder / "comparator"
    log = run_deck(cmp_folder, COMPARATOR_DECK.format(**common, spectrum="spectrum.txt", trip_share=TRIP_SHARE),
                   corner.temp_c, spiceinit=SPICEINIT, name="comparator")
    comparator = figures(log, ("out_v", "inp_v"))
    freq, traces = period.read_wrdata(cmp_folder / "spectrum.txt", columns=2)
    comparator["freq"], comparator["output"] = noise.spectrum(freq, traces[:, 0] ** 2)
    comparator["gain"] = traces[:, 1]

    # loop frequency at two temperatures
    loop_header = folder / "loop_header.spice"
    loop_header.write_text(f".include {header}\n.param vref={VREF_V}\n")
    loop = {}
    for temp_c in corner.slope_points_c:
        loop[temp_c] = settled_frequency(f"loop_{temp_c:+.0f}", temp_c, corner.vdd, work=folder,
                                         header=loop_header, netlist=netlist, vref=VREF_V)
        print(f"{corner.name}: loop at {temp_c:+.0f} C runs at {loop[temp_c] * 1e-3:.4f} kHz", flush=True)
    return core, comparator, loop


# ----------------------------------------------------------------------------
# Estimates
# ----------------------------------------------------------------------------

def checks(corner, core, comparator):
    """Refuse an operating point or a silent resistor that would void the estimate."""
    if not 1e-9 < core["i0"] < 1e-7:
        raise RunError(f"{corner.name}: I0 = {core['i0']:.3g} A, the core did not start in .op")
    if not 0.5e-12 < core["c0"] < 2e-12:
        raise RunError(f"{corner.name}: C0 reads {core['c0']:.3g} F")
    resistance = core["segment_v"] / 10e-9
    thermal = 4 * noise.BOLTZMANN * (corner.temp_c + noise.KELVIN) * resistance
    ratio = core["segment_density"] ** 2 / thermal
    if abs(ratio - 1) > RESISTOR_TOLERANCE:
        raise RunError(f"{corner.name}: res_high_po noise is {ratio:.3f} of 4kTR")
    if not core["band_r0"] > 0:
        raise RunError(f"{corner.name}: R0 makes no noise in .noise")
    if abs(comparator["out_v"] - TRIP_SHARE * corner.vdd) > 0.05 * corner.vdd:
        raise RunError(f"{corner.name}: comparator output at {comparator['out_v']:.3f} V, "
                       f"not at {TRIP_SHARE} VDD")
    return ratio


def estimate(corner, core, comparator, loop):
    (t_a, f_a), (t_b, f_b) = sorted(loop.items())
    freq_hz = f_a + (f_b - f_a) * (corner.temp_c - t_a) / (t_b - t_a)
    slope = (f_b - f_a) / (t_b - t_a) / freq_hz
    period_s = 1.0 / freq_hz
    i0, c0 = core["i0"], core["c0"]
    ramp_s = c0 * VREF_V / i0
    ramp_rate = i0 / c0
    periods = freq_hz * WINDOW_S
    counts = periods / DIVIDE
    f_window = 1.0 / WINDOW_S
    ktc_v2 = noise.thermal_charge_variance(c0, corner.temp_c)

    # comparator noise at its input, shaped by its own bandwidth
    cmp_freq = comparator["freq"]
    in_band = cmp_freq >= f_window
    gain_dc = float(comparator["gain"][in_band][0])
    cmp_density = comparator["output"] / gain_dc ** 2

    # one period
    charge_v2 = noise.ramp_charge_variance(core["freq"], core["density"], ramp_s, f_low=f_window)
    jitter_i0 = math.sqrt(charge_v2) / i0
    cmp_v2 = noise.band_power(cmp_freq, cmp_density, f_low=f_window)
    jitter_cmp = math.sqrt(cmp_v2) / ramp_rate
    jitter_ktc = math.sqrt(ktc_v2) / ramp_rate
    jitter = math.sqrt(jitter_i0 ** 2 + jitter_cmp ** 2 + jitter_ktc ** 2)

    # counting window, two-sample variance of the fractional frequency
    volts_per_period = ramp_rate * period_s
    y_i0 = noise.window_variance(core["freq"], core["density"] / i0 ** 2, WINDOW_S)
    y_cmp_slow = noise.window_variance(cmp_freq, cmp_density / volts_per_period ** 2, WINDOW_S,
                                       f_high=freq_hz / 2)
    cmp_fast_v2 = noise.band_power(cmp_freq, cmp_density, f_low=freq_hz / 2)
    y_sampled = (cmp_fast_v2 + ktc_v2) / volts_per_period ** 2 / periods
    y_total = y_i0 + y_cmp_slow + y_sampled
    counts_per_c = (f_b - f_a) / (t_b - t_a) * WINDOW_S / DIVIDE

    return dict(
        freq_khz=freq_hz * 1e-3, slope_pct_per_c=slope * 100, i0_na=i0 * 1e9, c0_pf=c0 * 1e12,
        ramp_us=ramp_s * 1e6, period_us=period_s * 1e6,
        i0_density_fa_1hz=math.sqrt(np.interp(1.0, core["freq"], core["density"])) * 1e15,
        i0_density_fa_1khz=math.sqrt(np.interp(1e3, core["freq"], core["density"])) * 1e15,
        r0_share_pct=100 * (core["band_r0"] / core["band_total"]) ** 2,
        cmp_gain_db=20 * math.log10(gain_dc),
        cmp_density_uv_1hz=math.sqrt(np.interp(1.0, cmp_freq, cmp_density)) * 1e6,
        cmp_density_uv_10khz=math.sqrt(np.interp(1e4, cmp_freq, cmp_density)) * 1e6,
        cmp_noise_uv=math.sqrt(cmp_v2) * 1e6, ktc_noise_uv=math.sqrt(ktc_v2) * 1e6,
        jitter_i0_ns=jitter_i0 * 1e9, jitter_cmp_ns=jitter_cmp * 1e9, jitter_ktc_ns=jitter_ktc * 1e9,
        period_jitter_ns=jitter * 1e9, period_jitter_ppm=jitter / period_s * 1e6,
        period_jitter_c=jitter / period_s / slope,
        count=counts, counts_per_c=counts_per_c, lsb_c=1.0 / counts_per_c,
        window_i0_c=math.sqrt(y_i0) / slope, window_cmp_slow_c=math.sqrt(y_cmp_slow) / slope,
        window_sampled_c=math.sqrt(y_sampled) / slope,
        count_noise_ppm=math.sqrt(y_total) * 1e6, count_noise_counts=math.sqrt(y_total) * counts,
        count_noise_c=math.sqrt(y_total) / slope,
        quantisation_c=1.0 / counts_per_c / math.sqrt(12),
    )


def reference(result, temp_c, periods):
    """What an on-chip VREF must hold, from the measured slope at 27 C."""
    slope = result["slope_pct_per_c"] / 100
    mv_per_c = VREF_V * slope * 1e3
    noise_v = NOISE_BUDGET_C * mv_per_c * 1e-3
    bench_v = math.sqrt(noise.thermal_charge_variance(VREF_FILTER_F, temp_c))
    return dict(
        vref_mv_per_c=mv_per_c, vref_c_per_mv=1.0 / mv_per_c,
        vref_curvature_mv=CURVATURE_BUDGET_C * mv_per_c,
        vref_supply_mv_per_v=SUPPLY_SHARE * SUPPLY_ROW_C_V * mv_per_c,
        vref_supply_db=20 * math.log10(SUPPLY_SHARE * SUPPLY_ROW_C_V * mv_per_c * 1e-3),
        vref_noise_uv=noise_v * 1e6,
        vref_white_uv_rthz=noise_v * math.sqrt(2 * WINDOW_S) * 1e6,
        vref_flicker_uv_rthz_1hz=noise_v / math.sqrt(2 * math.log(2)) * 1e6,
        vref_sampled_mv=noise_v * math.sqrt(periods) * 1e3,
        vref_bench_uv=bench_v * 1e6,
        vref_bench_c=bench_v / math.sqrt(periods) / (VREF_V * slope),
    )


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

ROWS_NOISE = (
    ("I0 from .op", "i0_na", "nA", "{:.3f}"),
    ("C0 at 1 kHz, switch off", "c0_pf", "pF", "{:.4f}"),
    ("Ramp C0·VREF/I0", "ramp_us", "us", "{:.2f}"),
    ("Oscillator frequency, loop runs", "freq_khz", "kHz", "{:.3f}"),
    ("Frequency slope, loop runs", "slope_pct_per_c", "%/C", "{:.4f}"),
    ("I0 noise density at 1 Hz", "i0_density_fa_1hz", "fA/√Hz", "{:.0f}"),
    ("I0 noise density at 1 kHz", "i0_density_fa_1khz", "fA/√Hz", "{:.1f}"),
    ("R0 share of I0 noise power, 1 Hz to 25 kHz", "r0_share_pct", "%", "{:.1f}"),
    ("Comparator gain ahead of the trip", "cmp_gain_db", "dB", "{:.1f}"),
    ("Comparator input noise at 1 Hz", "cmp_density_uv_1hz", "uV/√Hz", "{:.1f}"),
    ("Comparator input noise at 10 kHz", "cmp_density_uv_10khz", "uV/√Hz", "{:.2f}"),
    ("Comparator input noise, 1 Hz to its bandwidth", "cmp_noise_uv", "uV rms", "{:.0f}"),
    ("Reset noise kT/C0", "ktc_noise_uv", "uV rms", "{:.1f}"),
    ("Period jitter from I0", "jitter_i0_ns", "ns rms", "{:.2f}"),
    ("Period jitter from the comparator", "jitter_cmp_ns", "ns rms", "{:.2f}"),
    ("Period jitter from kT/C0", "jitter_ktc_ns", "ns rms", "{:.2f}"),
    ("Period jitter, one period", "period_jitter_ns", "ns rms", "{:.2f}"),
    ("Period jitter, one period", "period_jitter_ppm", "ppm rms", "{:.0f}"),
    ("Period jitter as temperature", "period_jitter_c", "C rms", "{:.3f}"),
    ("Count at WINDOW = 15", "count", "counts", "{:.0f}"),
    ("Count noise from I0", "window_i0_c", "C rms", "{:.4f}"),
    ("Count noise from the comparator below f/2", "window_cmp_slow_c", "C rms", "{:.4f}"),
    ("Count noise sampled at each trip", "window_sampled_c", "C rms", "{:.4f}"),
    ("Count noise, total", "count_noise_counts", "counts rms", "{:.2f}"),
    ("Count noise, total", "count_noise_c", "C rms", "{:.4f}"),
    ("Quantisation, LSB/√12", "quantisation_c", "C rms", "{:.4f}"),
)

ROWS_REFERENCE = (
    ("Reading shift per mV of VREF", "vref_c_per_mv", "C/mV", "{:.3f}",
     "1 mV / (VREF · s)"),
    ("Curvature left after the trim, for 0.25 C", "vref_curvature_mv", "mV peak", "{:.3f}",
     "0.25 C · VREF · s"),
    ("Supply dependence, a quarter of the 4 C/V row", "vref_supply_mv_per_v", "mV/V", "{:.3f}",
     "1 C/V · VREF · s"),
    ("Supply rejection, the same", "vref_supply_db", "dB", "{:.1f}",
     "20 log10(dVREF/dVDD)"),
    ("Noise averaged over the window, for 0.05 C rms", "vref_noise_uv", "uV rms", "{:.1f}",
     "0.05 C · VREF · s, two-sample"),
    ("The same as white density below f/2", "vref_white_uv_rthz", "uV/√Hz", "{:.1f}",
     "σ · √(2 T_W)"),
    ("The same as flicker density at 1 Hz", "vref_flicker_uv_rthz_1hz", "uV/√Hz", "{:.1f}",
     "σ / √(2 ln 2)"),
    ("The same as broadband noise above f/2", "vref_sampled_mv", "mV rms", "{:.2f}",
     "σ · √N, sampled once a period"),
)

ROWS_RESOLUTION = (
    ("Frequency at the corner temperature", "freq_khz", "kHz", "{:.3f}"),
    ("Frequency slope", "slope_pct_per_c", "%/C", "{:.4f}"),
    ("Count at WINDOW = 15", "count", "counts", "{:.0f}"),
    ("Counts per degree", "counts_per_c", "counts/C", "{:.2f}"),
    ("LSB at WINDOW = 15", "lsb_c", "C", "{:.4f}"),
)


def table(header, rows, results):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for label, key, unit, form, *formula in rows:
        cells = [label] + [form.format(result[key]) for result in results] + [unit] + formula
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def summary(results, ref, resistor_ratios):
    tt = results["tt"]
    names = [corner.name for corner in CORNERS]
    points = ", ".join(f"{c.name} {c.slope_points_c[0]:+.0f} and {c.slope_points_c[1]:+.0f} C" for c in CORNERS)
    return f"""\
SUNCHILL noise and reference estimates
======================================

These figures were made by `make noise` (benches/noise.py) from the schematic
netlists of ptat_core, timing_cap, comparator and oneshot with the kit's
models at tt (1.8 V, 27 C), ss_cold (ss, 1.5 V, -40 C, passives high) and
ff_hot (ff, 1.95 V, +40 C, passives low). ngspice has no periodic noise
analysis and its devices are silent in transient, so every noise figure below
is an estimate from .noise of the blocks at their operating points, not a
simulation of the clocked loop. The frequency and its slope come from settled
whole-loop transient runs of the same netlists 10 C apart ({points}). The
counting window is 2^{WINDOW_BITS} cycles of {REF_CLOCK_HZ:.0f} Hz ({WINDOW_S:.3f} s) behind the divide-by-{DIVIDE}.

1. Period jitter and count noise
--------------------------------

At 27 C, typical, one period has {tt['period_jitter_ns']:.1f} ns rms of jitter
({tt['period_jitter_ppm']:.0f} ppm, {tt['period_jitter_c']:.3f} C), and a reading at WINDOW = 15
has {tt['count_noise_c']:.3f} C rms of noise ({tt['count_noise_counts']:.2f} counts), against an LSB of
{tt['lsb_c']:.4f} C. The flicker noise of I0 and of the comparator sets most of
the reading noise, so a longer window does not lower it. The figures at each
corner are given below.

{table(["Figure"] + names + ["Unit"], ROWS_NOISE, [results[name] for name in names])}

2. Reference
------------

The bench VREF is an ideal 0.4 V source behind {VREF_SOURCE_OHM / 1e3:.0f} kOhm and {VREF_FILTER_F * 1e12:.0f} pF. It
stands for the trimmed on-chip reference that will replace it, and its only
noise is that of the resistor, {ref['vref_bench_uv']:.0f} uV rms broadband (kT/C of the filter),
which the comparator samples once a period and which is worth {ref['vref_bench_c']:.4f} C rms at
WINDOW = 15. The period is proportional to VREF, so a fractional change of
VREF reads as that change divided by the slope s = {tt['slope_pct_per_c']:.4f} %/C measured at
27 C, typical. The two-point trim removes a constant VREF error and a drift
linear in temperature. What an on-chip reference must hold besides is given
below, with the formula beside each figure.

{table(["Requirement", "Limit", "Unit", "Formula"], ROWS_REFERENCE, [ref])}

The curvature figure is the peak deviation of VREF(T) over -40 to +40 C from
its straight line through the trim points (-20 C and +30 C). The noise
figures are alternatives for one budget of {NOISE_BUDGET_C} C rms, each taken as the whole
budget. N = {tt['count'] * DIVIDE:.0f} periods in the window at 27 C.

3. Resolution
-------------

Counts per degree are the difference of the counts of the two loop runs of
each corner, divided by their 10 C, and the LSB is its inverse. The counts
per degree at each corner are given below.

{table(["Figure"] + names + ["Unit"], ROWS_RESOLUTION, [results[name] for name in names])}

4. Method and caveats
---------------------

The output current noise S_I(f) of ptat_core is read from .noise from
{F_LOW_HZ} Hz to {F_HIGH_HZ:.0e} Hz, with ICHG held at 0.2 V by a voltage source whose
current a noiseless 1 V/A transresistance turns into the output, and with
the comparator and one-shot on VBP in their ramp state. Every res_high_po
segment of R0 makes thermal noise in .noise (one segment alone reads
{min(resistor_ratios.values()):.3f} to {max(resistor_ratios.values()):.3f} of 4kTR at the three corners). The
comparator is held just ahead of its trip by a DC loop (OUT at {TRIP_SHARE} VDD
through a level shift, 1 TOhm and 1 uF to INP), loaded by the one-shot, and
its output noise divided by its low-frequency gain gives its input noise
shaped by its own bandwidth. OUT is held on the high branch because the
feedback device M9 makes the stage regenerative below it, and a loop held at
VDD/2 settles there at ss_cold with a gain of only 26 dB. At tt the input
noise referred from the first stage's output equals that referred from OUT,
so the input pair and its mirror set it.

One period has three independent parts. The charge of S_I over one ramp
(weight T_r² sinc²(f T_r), T_r = C0·VREF/I0) is divided by I0. The
comparator input noise, integrated over its bandwidth, and the reset noise
kT/C0 are divided by the ramp slope I0/C0. The flicker parts are integrated
from 1/T_W = {1 / WINDOW_S:.0f} Hz, so the one-period figure holds for an observation of one
window.

The reading is the mean period over the window, and its noise is the
two-sample (Allan) deviation of the fractional frequency at τ = T_W, half
the mean square difference of two adjacent readings. I0 enters as S_I/I0²
and the comparator below f/2 as S_v/(I0·T/C0)², both with the weight
2 sin⁴(πfτ)/(πfτ)². That weight leaves white noise at S/(2τ) and turns
flicker noise h/f into a floor of 2 ln 2 · h that does not fall with the
window. The comparator noise above f/2 and kT/C0 are independent from one
period to the next and are divided by N. Noise below {F_LOW_HZ} Hz and the drift of a
part over hours are not included.

The figures are estimates in these respects: the comparator and the
one-shot are linearised at one point although they slew through the trip,
the noise of the loop delay and of the one-shot is left out, and the noise
of the bench reference (Section 2) is left out of the totals. The extracted
core was not simulated here, and its I0 equals the schematic's at the three
corners (SUNCHILL, Section 5.2). The reference limits assume that each is the whole budget named.
"""


def reflow(text):
    """Fill the paragraphs again after the figures went in, leaving tables and titles."""
    blocks = []
    for block in text.strip().split("\n\n"):
        lines = block.split("\n")
        if lines[0].startswith("|") or (len(lines) > 1 and set(lines[1]) <= set("=-")):
            blocks.append(block)
        else:
            blocks.append(textwrap.fill(" ".join(lines), width=78))
    return "\n\n".join(blocks) + "\n"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    work = ROOT / "build" / "noise"
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / "cells.spice"
    try:
        netlist.write_text("".join((ROOT / "build" / "xschem" / f"{cell}.spice").read_text() for cell in CELLS))
    except FileNotFoundError as error:
        print(f"{error.filename}: missing, run make netlists", file=sys.stderr)
        return 1

    results, ratios = {}, {}
    try:
        for corner in CORNERS:
            core, comparator, loop = simulate(corner, work, netlist)
            ratios[corner.name] = checks(corner, core, comparator)
            results[corner.name] = estimate(corner, core, comparator, loop)
    except (RunError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    tt = next(corner for corner in CORNERS if corner.name == "tt")
    ref = reference(results["tt"], tt.temp_c, results["tt"]["count"] * DIVIDE)

    for name, result in results.items():
        for key, value in result.items():
            print(f"{key}_{name} = {value:.6g}")
    for key, value in ref.items():
        print(f"{key} = {value:.6g}")
    (work / "summary.txt").write_text(reflow(summary(results, ref, ratios)))
    print(f"summary in {work / 'summary.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
