<!-- ------------------------------------------------------------------------
     README.md : SUNCHILL temperature-to-digital IP
     ------------------------------------------------------------------------ -->

# SUNCHILL

SUNCHILL is a temperature-to-digital IP for a cold-chain logger tag on SKY130.
It reads package temperature from -40 C to +40 C and is specified to a
calibrated error of ±1.5 C at under half a microwatt. A subthreshold converter
makes a current I0(T) that is nearly proportional to absolute temperature. A
cascoded mirror charges the timing capacitor C0 with it, a two-stage nanoamp
comparator ends each ramp at VREF = 0.4 V, and a current-starved one-shot
discharges C0. The oscillator period is

    tau = C0 * VREF / (p * I0 - I_OS)

where I_OS stands for the delays of the loop. The conversion control divides
the oscillator by 4 and counts its edges during a window of reference-clock
cycles. Calibration code outside the macro turns the count D into temperature
with the nonlinear two-point trim D = k·T' + b, T' = T/(1 + K_TC·(T - T0)),
with k and b solved per part at -20 C and +30 C and one K_TC for the kit.

## 1. Block diagram

The analog loop and the control are connected as shown below.

    VDD ──┬──────────────┬─────────────────┬──────────────┐
      ptat_core       timing_cap        comparator       oneshot ──RST, RSTB──> timing_cap switch
      ICHG ──p·I0──> C0 (RAMP) ──INP──>   ──OUT (CMP)──>  ──OSC──> sunchill_ctrl (÷4, window counter)
      VBP, VBN bias ──────────────────────┴──────────────┘        CLK_REF, START, WINDOW ──┘
                                VREF ──INN─┘

## 2. Blocks

The blocks and their sources are listed below.

| Block | Source | Ports | State |
|---|---|---|---|
| ptat_core | xschem/ptat_core.sch, layout/ptat_core.tcl | VDD VSS ICHG VBP | drawn, DRC and LVS clean |
| timing_cap | xschem/timing_cap.sch | VSS RAMP RST RSTB | schematic |
| comparator | xschem/comparator.sch | VDD VSS INP INN VBP OUT | schematic |
| oneshot | xschem/oneshot.sch | VDD VSS IN VBP VBN RST RSTB OSC | schematic |
| sunchill_osc | spice/sunchill_osc.spice | VDD VSS VREF OSC | hand-written SPICE |
| sunchill_ctrl | not built yet | CLK_REF RST_N START WINDOW[3:0] OSC COUNT[15:0] DONE OVERFLOW | pending |
| calibration, period | sunchill/calibration.py, sunchill/period.py | Python | product code with pytest tests |

## 3. Results

The table below gives every row of the specification and the project's own
rows as `signoff run signoff/sunchill.toml` printed them in the CI job
(`.ci/run`) on a clean clone on 2026-12-23. Every
figure comes from the schematic netlists of the four leaf cells (no layout is
drawn yet), simulated in ngspice 45 at the corners tt (1.8 V, 27 C), ss_cold
(ss, 1.5 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.95 V,
+40 C, resistors and capacitors low).

| Row | Bench | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| cal_error_tt | calibration | ≤ 1.5 C | 0.61 C | | | schematic (the row asks for extracted) |
| cal_error_corners | calibration | ≤ 2.5 C | 0.61 C | 0.55 C | 0.65 C | schematic (the row asks for extracted) |
| cal_error_55 (stretch) | calibration | ≤ 1.0 C | 1.42 C, missed | | | schematic |
| function_tt | whole | 12 to 50 kHz | 22.65 kHz | | | schematic |
| function_corners | whole | 10 to 200 kHz | 22.65 kHz | 14.89 kHz | 30.01 kHz | schematic |
| core_startup | core | ≤ 1.5 ms | 1.012 ms | 1.016 ms | 1.009 ms | schematic |
| startup_mismatch | startup | ≥ 10 periods, 30 samples | | 16 to 24 | | schematic |
| supply_sensitivity | supply | ≤ 4 C/V | 2.67 C/V | 2.54 C/V | 2.81 C/V | schematic |
| ramp_settle | ramp | ≤ 1% | 2e-7 % | 6e-4 % | 1e-4 % | schematic |
| power_tt | whole | ≤ 0.5 uW | 0.163 uW | | | schematic, analog loop only |
| power_stretch (stretch) | whole | ≤ 0.25 uW | 0.163 uW | | | schematic, analog loop only |
| core_supply (own) | core | ≤ 0.27 %/V | 0.113 %/V | 0.178 %/V | 0.110 %/V | schematic |
| core_startup_leak (own) | core | ≤ 10 pA | 0.11 pA | 0.0002 pA | 0.46 pA | schematic |
| loop_stretch (own) | loop | ≤ 50 ns | 31.0 ns | 41.3 ns | 30.0 ns | schematic |
| loop_supply_delay (own) | loop | ≤ 0.11 us/V | -0.046 us/V | -0.076 us/V | -0.037 us/V | schematic |
| ramp_peak (own) | whole | ≤ 0.5 V | 0.416 V | 0.414 V | 0.417 V | schematic |
| model_agreement | model | ≤ 1% | not built | | | |
| logic_bench, logic_reset | logic | 0 | not built | | | |
| flow_setup, flow_hold, flow_route | flow | ≥ 0 ns, 0 | not built | | | |

Further figures of the same run are listed below, all from the schematic.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| I0 | 10.05 nA | 7.37 nA | 11.83 nA | core |
| V(R0) | 21.1 mV | 16.6 mV | 22.0 mV | core |
| Start-up injection while the core is off | 16.9 nA | 18.3 nA | 16.8 nA | core |
| Loop delay at 1.5 V and 1.95 V | 1.90, 1.88 us | 2.48, 2.45 us | 1.72, 1.70 us | loop |
| Delay ratio ε | 0.046 | 0.042 | 0.049 | loop |
| Switch injection at 1.5 V and 1.95 V | 0.02, 0.06 mV | 0.31, 0.81 mV | 0.20, 0.14 mV | loop |
| Linear two-point trim, worst error | 0.75 C | 0.82 C | 0.71 C | calibration |
| Nonlinear two-point trim, worst error | 0.61 C | 0.55 C | 0.65 C | calibration |

K_TC is derived from the kit's model cards by sunchill/derivation.py. It solves
the 2:1 pair from the BSIM4 currents of its nfet_01v8 bin (nshort_model.1 at W
= 16 um, L = 8 um) and R0 from the res_high_po card (TC1 = 5.14e-4 /K, TC2 =
1.22e-6 /K²). The single value that minimises the worst predicted residual over
-40 C to +40 C is 6.09e-4 /K, and that value is the one constant in the
calibration code. `make core-curvature` checks it against ptat_core alone at
tt, whose own best value is 6.07e-4 /K and which the derived value trims to
0.083 C. Section 1.4 of doc/design_notes.rst names the term that sets the
curvature. The figures in the tables above were taken before the pair was
resized, with the earlier constant, 9.49e-4 /K. A typical calibration run with
6.09e-4 /K (`signoff sim signoff/sunchill.toml calibration --corner tt`) gave
error_c 0.199 C and error_55_c 0.563 C, against 0.678 C and 1.567 C with
9.49e-4 /K on the same counts. Its fit_k_tc, a fit to the loop's own counts
printed for information only, was 5.14e-4 /K.

One millisecond of the whole loop costs 8.2 s of CPU time in one ngspice
thread at tt (whole bench, 1.8 ms in 14.8 s). The CI job on a clean clone
(`.ci/run`, with its planted fault) took 4 min 0 s of wall time and
28 CPU-minutes on 8 cores, of which the spec checks of `signoff run` took
234 s.

## 4. Set-up

Two commands do all the set-up on a fresh machine with the SKY130 kit under
$PDK_ROOT (default /opt/pdk), xschem and ngspice on the PATH.

    make demo     # whole-loop runs at -20 C and +30 C, a trim, and a reading at +10 C
    make test     # the product tests (pytest)

`make demo` netlists the leaf cells and runs the whole loop at the typical
corner (1.8 V) outside sign-off, in build/demo. It prints the counts, the trim
and the reading at +10 C with its error. The project's Python needs numpy and
pytest (`python3 -m pip install numpy pytest`).

## 5. Sign-off

The project needs `signoff`, the sign-off command of this workplace, to judge
its benches against the specification. `make signoff` runs `signoff run` on
each configuration in signoff/, and `.ci/run` runs the whole CI job (install,
build, `make test`, `make signoff`, then it prints signoff/pending). The last
line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending, the
project's list of unmet rows and parts not built yet.

The whole bench measures the analog loop only (sunchill_osc, schematic),
because the conversion control is not built yet. Its power figure therefore
leaves out the control logic, which is budgeted at up to 20 nA during a
conversion. Once the control exists, the whole bench must run a WINDOW = 6
conversion with START asserted at every corner, fail unless DONE rises and
COUNT equals the measured frequency within one count, and average its power
over that conversion.

The core bench loads VBP and VBN with kit devices of the sizes that the
comparator and one-shot hang on them, plus 150 fF, rather than with the two
blocks themselves, and ICHG with 1 pF held near 0.2 V. The loop bench closes
the comparator, one-shot and timing capacitor around a bench current of
10 nA·T/300 K. The supply and calibration benches are Python commands
(benches/supply.py, benches/calibration.py) that run one ngspice at a time,
each run settled to 0.01% by its own check. One planted fault,
tests/faults/no_pair_cascodes.patch, leaves out the pair cascodes and must
fail the own row core_supply. It does in the CI run, and a `signoff sim` of
the core bench on a patched copy read 15.8 %/V at tt against 0.27 %/V.

The converter core is drawn by layout/ptat_core.tcl, which `make layout` runs
in Magic to build/layout/ptat_core.gds (229 um by 76 um, 17,515 um²). Its
plot is doc/ptat_core_layout.png (`make plot`). signoff/ptat_core.toml signs
the core off alone (DRC, LVS, capacitance extraction and the own row
core_supply_drawn), and signoff/sunchill.toml simulates its extraction. A
second planted fault, tests/faults/missing_via.patch, leaves out the via at
the source of M1A and must fail LVS.
