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

    tau = C0 * VREF / (p * I0(T)) + a + b / I0(T)

where a is the fixed part of the loop delay and b/I0 the part that runs on
the currents which the comparator and one-shot mirror from I0 (these a and b
are the model's delay terms, not the calibration's offset below). The
conversion control divides the oscillator by 4 and counts its edges during a
window of reference-clock cycles. Calibration code outside the macro turns
the count D into temperature with the nonlinear two-point trim
D = k·T' + b, T' = T/(1 + K_TC·(T - T0)), with k and b solved per part at
-20 C and +30 C and one K_TC for the kit.

## 1. Block diagram

The analog loop and the control are connected as shown below.

    VDD ──┬──────────────┬─────────────────┬──────────────┐
      ptat_core       timing_cap        comparator       oneshot ──RST, RSTB──> timing_cap switch
      ICHG ──p·I0──> C0 (RAMP) ──INP──>   ──OUT (CMP)──>  ──OSC──> sunchill_ctrl (÷4, window counter)
      VBP bias ───────────────────────────┴──────────────┘        CLK_REF, START, WINDOW ──┘
                                VREF ──INN─┘

The converter core, ptat_core, is a 2:1 nfet_01v8 pair over R0 (ten
res_high_po segments, 2.1 MOhm) with nfet cascodes on both pair drains, a
cascoded pfet mirror, a cascoded output mirror (p = 1) and a PTAT bias leg
(VBP) for the comparator and one-shot. Its start-up leg injects into the
mirror while the cascode bias legs carry nothing or while V(R0) shows less
than about 0.6·I0, so the core starts on the supply's level, not its slope.
An enable, EN, turns the core, the VBP bias and the injector off; the macro
holds it high. The pair units (W = 16 um, L = 8 um) sit in one common-centroid
row, and the mirror devices are two units each (W = 4 um, L = 16 um),
interdigitated, because kit mismatch in the mirror set most of the spread of
I0.

The control, sunchill_ctrl, divides OSC by 4 in a two-stage ripple counter and
counts the divided edges in a 16-bit saturating counter while a window of
exactly 2^W CLK_REF cycles is open, W = max(WINDOW, 4). Before it opens the
window it checks that the oscillator domain answers, and a conversion whose
oscillator never answers ends with DONE and NOOSC high and COUNT zero. The
window comes from a ripple counter that is held in reset outside a
conversion, and it crosses into the oscillator domain, and the counting state
back, through two-flop synchronisers. RST_N is asserted at once and released
on each clock. DONE rises once COUNT is final.
The datasheet (doc/datasheet.rst) gives the pins, the conversion's timing,
every row of the specification, the calibration, the move from the 1.1 V
130 nm design, the reference requirements, noise, power, layout and mismatch.

## 2. Views

The views of the IP and where they live are listed below.

| View | Block | Path | State |
|---|---|---|---|
| Schematic | ptat_core, timing_cap, comparator, oneshot | xschem/*.sch, netlisted to build/xschem/ by `make` | hand-drawn xschem |
| Netlist | sunchill_osc, the analog loop | spice/sunchill_osc.spice | hand-written SPICE |
| Netlist | sunchill, the macro | spice/sunchill.spice | hand-written SPICE |
| Layout | ptat_core | layout/ptat_core.tcl, run by `make layout` to build/layout/ptat_core.gds | Magic script, DRC and LVS clean |
| Layout plot | ptat_core | doc/ptat_core_layout.png, from layout/plot_layout.py (`make plot`) | generated |
| RTL | sunchill_ctrl | rtl/sunchill_ctrl.sv | synthesisable SystemVerilog |
| Gate-level netlist | sunchill_ctrl | build/flow/sunchill_ctrl.v and .spice, from flow/run_flow.py and flow/netlist_spice.py (`make flow`) | stock OpenROAD flow on sky130hd, generated |
| d_cosim view | sunchill_ctrl | spice/sunchill_ctrl_cosim.spice, spice/sunchill_ctrl_cosim.v | hand-written |
| Model | whole sensor | model/sunchill_model.sv, fitted by sunchill/model_fit.py | real-number SystemVerilog, fitted at each corner by the model bench |
| Logic benches | sunchill_ctrl in the model, RTL and routed netlist | tb/*.sv, run by benches/logic.py | self-checking Icarus benches, reset test and crossing check |
| Standard cells with diffusion areas | sky130_fd_sc_hd | build/flow/sky130_fd_sc_hd_areas.spice, from flow/cell_areas.py (`make flow`) | generated from the kit's cell netlist |
| Benches | every block | benches/*.spice (decks), benches/*.py (command benches) | ngspice |
| Product code | calibration, K_TC derivation, period, conversion and step measurement, OSC replay and power, model fit, noise estimate, clock-domain crossings | sunchill/*.py, tests/ | Python with pytest |
| Datasheet | the IP | doc/datasheet.rst | |
| Sign-off | macro, drawn core | signoff/sunchill.toml, signoff/ptat_core.toml | `signoff run` |

## 3. Pins

The pins of the macro sunchill are given below. WINDOW[3:0] and COUNT[15:0]
are written WINDOW3 to WINDOW0 and COUNT15 to COUNT0 in its SPICE netlist.

| Pin | Direction | Supply | Function |
|---|---|---|---|
| VDD | supply | 1.5 to 1.95 V | analog and logic supply, 1.8 V nominal |
| VSS | supply | 0 V | ground |
| VREF | input, analog | VDD | comparator reference, 0.4 V from the bench |
| CLK_REF | input | VDD | 32.768 kHz reference clock |
| RST_N | input | VDD | reset, asserted low without a clock (outputs low within 20 ns), released on CLK_REF and on OSC |
| START | input | VDD | a rising edge starts a conversion, also during one |
| WINDOW[3:0] | input | VDD | window of 2^W CLK_REF cycles, W = max(WINDOW, 4), 15 in use (1 s), 6 in the benches; held from START to DONE |
| COUNT[15:0] | output | VDD | divided oscillator edges in the window, saturating at 65,535; zero while NOOSC is high |
| DONE | output | VDD | high once COUNT is final, low from the next START |
| OVERFLOW | output | VDD | high with DONE where COUNT saturated |
| NOOSC | output | VDD | high with DONE where the oscillator did not answer within 256 CLK_REF cycles |
| OSC | output | VDD | oscillator output, one reset pulse a period |

The leaf cells connect inside the macro as the block diagram shows.
ptat_core has the pins VDD, VSS, EN (enable, held high in the macro), ICHG
(the charging current p·I0 into C0) and VBP (the bias gate voltage for the
comparator and one-shot).

## 4. Key parameters

The parameters below come from the CI job's run of `signoff run
signoff/sunchill.toml` at commit 693e143, on the extracted core, with the
other three leaf cells simulated from their schematics and the control
through d_cosim. Min and max are the least and greatest value over tt,
ss_cold and ff_hot, and typ is the value at tt.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Oscillator frequency at the corner's temperature | 15.08 | 22.92 | 30.37 | kHz |
| I0 at 27 C | 8.96 | 9.88 | 11.22 | nA |
| Calibrated error, -40 to +40 C, nonlinear trim | 0.16 | 0.20 | 0.21 | C |
| Supply sensitivity, 1.5 to 1.95 V at 27 C | 0.68 | 0.68 | 0.72 | C/V |
| Average power at 1.8 V, 27 C, whole circuit (d_cosim conversion and standard-cell replay), without wire capacitance in the control | | 0.168 | | uW |
| Conversion at WINDOW = 6, DONE after the supply ramp starts | 3.82 | 4.10 | 4.77 | ms |
| Count at WINDOW = 15 (1 s), 27 C, from the frequency | | 5,731 | | counts |
| Core start-up after a 1 ms supply ramp | 1.03 | 1.04 | 1.06 | ms |
| Core within 1% after its supply or EN is final, worst of six cases | 0.16 | 0.19 | 0.34 | ms |
| Core area | | 16,141 | | um² |
| Control, routed on sky130hd | | 220 | | cells |

## 5. Results

### 5.1 Specification rows

Every row of the specification and the project's own rows are given below as
the CI job's `signoff run signoff/sunchill.toml` printed them at commit 693e143
(Section 7). The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.5 V, -40 C,
resistors and capacitors high) and ff_hot (ff, 1.95 V, +40 C, resistors and
capacitors low). Every whole-loop figure comes from the extracted ptat_core
with timing_cap, comparator and oneshot from their schematics, and the whole
bench's conversion holds the control's gate-level netlist through d_cosim.
The loop bench holds the three schematic cells only, and the core benches
the extracted core only.

| Row | Bench | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|---|
| cal_error_tt | calibration | ≤ 1.5 C | 0.197 C |  |  | extracted core |
| cal_error_corners | calibration | ≤ 2.5 C | 0.197 C | 0.163 C | 0.208 C | extracted core |
| cal_error_55 (stretch) | calibration | ≤ 1.0 C | 0.547 C |  |  | extracted core |
| function_tt | whole | 12 to 50 kHz | 22.92 kHz |  |  | extracted core, conversion |
| function_corners | whole | 10 to 200 kHz | 22.92 kHz | 15.08 kHz | 30.37 kHz | extracted core, conversion |
| core_startup | core | ≤ 1.5 ms | 1.041 ms | 1.063 ms | 1.032 ms | extracted core |
| startup_mismatch | startup | ≥ 10 periods, 30 samples |  | 19 to 23 |  | extracted core |
| supply_sensitivity | supply | ≤ 4 C/V | 0.684 C/V | 0.689 C/V | 0.722 C/V | extracted core |
| ramp_settle | ramp | ≤ 1% | 3e-4 % | 8e-4 % | 5e-7 % | extracted core |
| power_tt | whole | ≤ 0.5 uW | 0.168 uW |  |  | d_cosim conversion and standard-cell replay without wire capacitance, extracted core |
| power_stretch (stretch) | whole | ≤ 0.25 uW | 0.168 uW |  |  | as power_tt |
| model_agreement | model | ≤ 1% | 0.255% | 0.279% | 0.234% | model against the whole loop, extracted core |
| logic_bench | logic | 0 | 0 |  |  | RTL and routed netlist in the model, Icarus, and crossings |
| logic_reset | logic | 0 | 0 |  |  | RTL and routed netlist, Icarus |
| flow_setup | flow | ≥ 0 ns | 897.4 ns |  |  | routed control, slow and fast |
| flow_hold | flow | ≥ 0 ns | 0.171 ns |  |  | routed control, slow and fast |
| flow_route | flow | 0 | 0 |  |  | routed control |
| model_agreement_off_fit (own) | model | ≤ 1% | 0.184% | 0.206% | 0.153% | model at -20, 0 and +30 C, extracted core |
| supply_budget (own) | supply | ≤ 1.5 C/V | 0.684 C/V | 0.689 C/V | 0.722 C/V | extracted core |
| core_i0 (own) | core | 9 to 11 nA | 9.882 nA |  |  | extracted core |
| core_start_final (own) | core_start | ≤ 1.5 ms | 0.188 ms | 0.161 ms | 0.339 ms | extracted core, six start cases |
| core_start_mismatch (own) | core_enable | ≤ 1.5 ms, 8 samples | 0.147 to 0.218 ms | 0.147 to 0.180 ms | 0.308 to 0.366 ms | extracted core |
| core_inject_off (own) | core_held | ≥ 1 nA, 8 samples | 16.9 to 17.2 uA | 18.1 to 18.5 uA | 19.3 to 19.6 uA | extracted core |
| core_en_low (own) | core_enable | ≤ 1 nA | 0.159 nA | 0.129 nA | 0.167 nA | extracted core |
| conversion_done (own) | whole | ≥ 1 | 1 | 1 | 1 | extracted core, d_cosim |
| conversion_count (own) | whole | ≤ 1 count | 0.19 | 0.36 | 0.17 | extracted core, d_cosim |
| cells_conversion_done (own) | whole | ≥ 1 | 0 (pending) |  |  | standard cells as transistors |
| cells_conversion_count (own) | whole | ≤ 1 count | not measured (pending) |  |  | standard cells as transistors |
| replay_done (own) | whole | ≥ 1 | 1 |  |  | standard cells on the replayed OSC |
| replay_count (own) | whole | ≤ 0 counts | 0 |  |  | standard cells on the replayed OSC |
| core_supply (own) | core | ≤ 0.27 %/V | -0.014 %/V | 0.075 %/V | -0.027 %/V | extracted core |
| core_startup_leak (own) | core | ≤ 10 pA | 0.072 pA | 0.0005 pA | 0.30 pA | extracted core |
| core_step_overshoot (own): I0 swing past its final value after 10 us supply steps, as a share of its peak excursion | core | ≤ 10% | 0.18 % | 0.26 % | 0.056 % | extracted core |
| core_step_settle (own) | core | ≤ 400 us | 176 us | 207 us | 154 us | extracted core |
| loop_stretch (own) | loop | ≤ 50 ns | 30.5 ns | 41.3 ns | 29.6 ns | schematic |
| loop_supply_delay (own) | loop | ≤ 0.11 us/V | -0.031 us/V | -0.035 us/V | -0.023 us/V | schematic |
| ramp_leakage (own) | leakage | ≤ 270 ppm | 9.4 ppm | 0.16 ppm | 34.4 ppm | extracted core |
| startup_frequency (own) | startup | ≥ 10 kHz, 30 samples |  | 13.29 to 16.25 kHz |  | extracted core |
| cal_error_mismatch (own) | calibration | ≤ 1.5 C, 8 samples | 0.100 to 0.510 C |  |  | extracted core |
| ramp_peak (own) | whole | ≤ 0.5 V | 0.416 V | 0.414 V | 0.417 V | extracted core, conversion |

signoff prints "met on the schematic" for every row whose bench holds one of
the three undrawn cells. The drawn core in those benches is its extraction,
as the netlists in the run folders show.

### 5.2 Schematic and extracted core side by side

The core and calibration figures of the same corners are given below on the
schematic core (`signoff sim signoff/sunchill.toml core calibration
--schematic --corner tt,ss_cold,ff_hot --samples 0`, run at commit 693e143)
and on the extracted core (the clean-clone CI run at commit 2169092, which
differs from the run of Section 7 only in the samples of the row
core_inject_off).

| Figure | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted |
|---|---|---|---|---|---|---|
| I0 | 9.882 nA | 9.882 nA | 7.278 nA | 7.278 nA | 11.611 nA | 11.611 nA |
| V(R0) | 21.02 mV | 21.02 mV | 16.54 mV | 16.54 mV | 21.97 mV | 21.97 mV |
| start_ms | 1.025 | 1.041 | 1.046 | 1.063 | 1.016 | 1.032 |
| supply_pct_per_v | -0.014 | -0.014 | 0.076 | 0.075 | -0.027 | -0.027 |
| step_settle_us | 161 | 176 | 193 | 207 | 139 | 154 |
| Peak start-up injection | 42 nA | 77 nA | 121 nA | 154 nA | 37 nA | 53 nA |
| Calibrated error, nonlinear trim | 0.186 C | 0.197 C | 0.120 C | 0.163 C | 0.219 C | 0.208 C |
| Calibrated error, linear trim | 0.692 C | 0.681 C | 0.762 C | 0.717 C | 0.658 C | 0.669 C |
| Error at -55 C to +40 C, nonlinear trim | 0.573 C | 0.547 C | | | | |
| fit_k_tc, information only | 5.57e-4 /K | 5.40e-4 /K | 5.88e-4 /K | 5.59e-4 /K | 5.37e-4 /K | 5.28e-4 /K |

The trimmed error against temperature is plotted below from the same two runs
(`make calibration-plot`), schematic core on the left and extracted core on
the right. The dashed curves are the linear trim through the same two points.

![Trimmed error against temperature](doc/calibration_error.png)

The oscillator frequency against temperature is plotted below from the same
two runs, four times the count of each 1 s window.

![Frequency against temperature](doc/frequency.png)

The drawn core is shown below (`make plot`). It measures 229 um by 70.5 um
(16,141 um²), and its width is set by the 210 um segments of R0 at the bottom.
The pair row and the mirror rows sit above R0, inside a substrate guard ring,
with the pfets in an n-well ring at the top.

![ptat_core layout](doc/ptat_core_layout.png)

### 5.3 Calibration constant

K_TC is derived from the kit's model cards by sunchill/derivation.py. It solves
the 2:1 pair from the BSIM4 currents of its nfet_01v8 bin (nshort_model.1 at W
= 16 um, L = 8 um) and R0 from the res_high_po card (TC1 = 5.14e-4 /K, TC2 =
1.22e-6 /K²). The single value that minimises the worst predicted residual
over -40 C to +40 C is 6.09e-4 /K, and that value is the one constant in the
calibration code. `make core-curvature` checks it against ptat_core alone at
tt. On the redrawn core (run at commit 693e143, schematic) the core's own best
value is 6.13e-4 /K, and the derived value trims it to 0.086 C. Section 1.4 of doc/design_notes.rst names the term that sets the
curvature, the moderate-inversion term of the pair. The calibration bench
prints fit_k_tc, a fit to its own counts, for information only. It lies
below the kit's value because the loop delay adds curvature of its own.

### 5.4 Mismatch and crossings

`make mismatch` runs 30 fixed-seed samples of the calibration, core_enable
and core_held benches at each corner, and `make crossings` runs the core,
core start-up, leakage, loop and whole benches at the crossings of the
specified ranges. Both run outside CI, and their results are recorded in
Sections 2 and 8 of doc/design_notes.rst. The 30 calibration samples were
run on the first drawn core (worst trimmed error 0.556 C at tt, 0.490 C at
ss_cold, 0.618 C at ff_hot) and have not been run again on the redrawn core,
whose 8 samples at tt in CI give at most 0.510 C. The start-up samples were
run on the redrawn core at commit 693e143: over 30 samples the core was
within 1% of its final current at most 0.218 ms at tt, 0.180 ms at ss_cold
and 0.418 ms at ff_hot after its supply or EN was final, and the held-off
injector conducted at least 16.7 uA. At the six crossings, also at commit
693e143, every row that they judge was met, every start case settled within
0.42 ms, and every conversion finished with COUNT within 0.50 counts of its
own frequency.

### 5.5 Control, model and whole conversion

The logic bench passed with no errors, no unknown output after reset and no
crossing error, on the RTL and on the routed netlist, and the flow routed the
control with no violation and 0.171 ns of worst hold slack. The model agreed
with the whole loop within 0.28% at ±40 C and 0.21% at -20, 0 and +30 C at
every corner, and `make model-sweep` (run at commit 693e143, model fitted on
the schematic cells) trimmed its counts from -55 C to +40 C to within 0.28 C
with the nonlinear trim and 2.21 C with the linear one.

The whole bench converts at WINDOW = 6 with the control's gate-level netlist
through d_cosim, and COUNT lay within 0.37 counts of what the run's own
frequency predicts at every corner. At tt the control's standard cells,
replayed on that conversion's OSC, reached the same COUNT (11) and DONE, and
the whole circuit drew 0.168 uW without wire capacitance in the control:
0.1403 uW in the analog loop, 0.0269 uW in the control and 0.0003 uW for the
OSC pin (datasheet, Section 9). The same cells clocked by the loop's own OSC
still give no valid count in ngspice, because the time step crosses the whole
OSC edge and the kit's flops then change state between clock edges (design
notes, Section 6.1, nine recorded attempts). Those two rows stand in signoff/pending.

## 6. Set-up

Two commands do all the set-up on a fresh machine with the SKY130 kit under
$PDK_ROOT (default /opt/pdk), xschem, ngspice, Magic, Icarus Verilog and
OpenROAD-flow-scripts under $FLOW_HOME (default /opt/orfs/flow) on the PATH,
and python3 with its venv module.

    make demo     # a whole conversion of the macro at 27 C, and a trim at -20 C and +30 C read at +10 C
    make test     # the product tests (pytest)

Both create build/venv on first use and install numpy and pytest into it from
PyPI, so no pip step of your own is needed. `PYTHON=...` selects another
interpreter that already has the packages. `make demo` netlists the leaf
cells, runs the control through the stock flow (`make flow`, about 1.5
minutes), and then runs, at the typical corner (1.8 V) outside sign-off in
build/demo, one WINDOW = 6 conversion of the macro with the gate-level
control through d_cosim and three whole-loop points with the schematic core.
It prints COUNT against the count that the conversion's own frequency
predicts, each loop point as it finishes, then the trim and the reading at
+10 C with its error.

## 7. Sign-off

The project needs `signoff`, the sign-off command of this workplace, to judge
its benches against the specification. `make signoff` runs `signoff run` on
each configuration in signoff/, and `.ci/run` runs the whole CI job (install,
build, `make test`, `make signoff`, then it prints signoff/pending). The last
line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending, the
project's list of unmet rows and parts not built yet. signoff/ptat_core.toml
signs the drawn core off alone (DRC in KLayout and Magic, LVS, capacitance
extraction and its own row core_supply_drawn), and signoff/sunchill.toml
simulates that extraction in every bench. Its command benches call
`python3`, which needs numpy, and `.ci/run` installs it.

The whole bench (benches/whole.py) converts once with the macro at WINDOW =
6. The supply ramps up in 100 us, RST_N is released at 0.2 ms and START is
asserted at 0.5 ms, once the loop has settled, and the run stops when DONE
rises. CLK_REF, RST_N, START and WINDOW come from 1 kOhm drivers with 10 ns
edges, and every output is loaded with 5 fF. At every corner the control is
its routed gate-level netlist in Icarus through d_cosim. The bench fails
unless DONE rises with NOOSC low and COUNT is within one count of the count
that the same run's OSC frequency predicts over 64 reference periods, and it
prints that frequency for the function rows. Icarus cannot take back a time step
that ngspice rejects after the Verilog side has run to its end, so the shim
reports a time reversal and waits. The bench reads every such report, fails
if an edge of CLK_REF, RST_N, START or OSC lies within 10 ns of one, and
prints their number and the longest (cosim_reversals, cosim_reversal_ns).

The power rows are measured at tt in two transistor-level runs that join at
OSC, because the kit's flops cannot be clocked by the loop's own OSC in
ngspice (the time step crosses the whole OSC edge). The d_cosim conversion
gives the analog loop's supply power (power_loop_uw). The control's standard
cells then run alone as transistors under gear, with diffusion areas given to
every device by flow/cell_areas.py, on a PWL replay of that conversion's OSC
edges and with CLK_REF, RST_N and START as PULSE and PWL sources of 1 ns
ramps at the same mid-supply crossings. Their DONE must rise within a quarter
CLK_REF period of the d_cosim DONE and their COUNT must equal the d_cosim
COUNT (own rows replay_done and replay_count). Only then is power_uw printed,
the sum of the loop's power, the control's supply power (power_ctrl_uw) and
VDD times the charge that the OSC pin draws on rising edges
(power_osc_pin_uw), each averaged from START to DONE. The conversion with
the cells clocked by the loop itself also runs at tt and stays a listed miss.
`make conversion-corners` runs the replay at every corner.

The logic bench (benches/logic.py) runs the self-checking Icarus benches of
tb/ around the real-number model, on the RTL and on the routed netlist with
the kit's cell models, and the reset test, which drives X on every input
before reset and counts unknown outputs after it. Its expectations come from
the pins (Section 3 of the datasheet): a window of exactly 2^W reference
cycles, COUNT within one of f/4 times that window, DONE within its stated
latency, and NOOSC with COUNT zero when no oscillator runs. It also checks
the routed netlist's clock-domain crossings with sunchill/crossings.py, which
stands in for signoff's own crossing check because that check serves only a
configuration of kind block (the 'tool:' row of signoff/pending). The flow
bench (flow/run_flow.py) runs the kit's stock OpenROAD flow on sky130hd at
the slow (ss, -40 C, 1.44 V) and fast (ff, -40 C, 1.95 V) Liberty corners
with a 5% derate, and times each corner in its own session. The model bench
(benches/model.py) fits the model's I0(T) from the core at -40, 27 and +40 C.
It then feeds the fitted current to the comparator, one-shot and timing
capacitor at -40, -30, -10, +10 and +40 C, and fits a and b of the period law
to the five loop delays by least squares, with the worst residual printed.
The model runs in Icarus, and its frequency is compared with the whole loop
at -40 C and +40 C (model_agreement) and at -20, 0 and +30 C, outside the fit
(model_agreement_off_fit).

The core bench holds ptat_core alone. It loads VBP with copies of the six
devices that the comparator and one-shot hang on it, at their ramp-state
voltages (benches/vbp_load.spice), and ICHG with 1 pF held at 0.2 V through
10 kOhm. Every core figure
comes from a port or a named net, since the extraction renumbers devices. The
start-up injector is read through a replica of its device driven by the
core's ARM and VPM nets, and stability is judged from I0 after three 10 us
supply steps. The core_start bench runs the core alone from supply ramps of
1 us, 1 ms, 10 ms and 100 ms, through a sag to 1.0 V and back, and from EN
rising on a steady supply, and prints for each case the time after the
supply or EN is final at which the current last leaves a 1% band around its
end value. The core_enable bench repeats the 1 ms ramp and EN cases in a
span short enough for mismatch samples and reads the core's supply current
2.5 ms after EN falls. The core_held bench holds the core off by a source on
its VPM net while the supply is swept from 1.5 V to 1.95 V, and reads the
injector's current from that source. The loop bench closes the comparator, one-shot and timing
capacitor around a bench current of 10 nA·T/300 K. The leakage bench holds
RAMP and ICHG 50 mV below VREF with the comparator and one-shot in their ramp
state.

The supply and calibration benches are Python commands (benches/supply.py,
benches/calibration.py) that run one ngspice at a time. Each point is a
whole-loop run from a 10 us supply edge that counts as settled once the mean
periods of two consecutive windows of 8 periods agree within 0.01%. A run
that has not settled is repeated with a longer span (1.8, 2.7, then 4.0 ms),
and a point that never settles fails the bench. Mismatch samples of the
calibration bench judge -40 C to +40 C only, and the nominal run at tt adds
-55 C and -50 C for the stretch row.

The CI job was last run on a clean clone of commit 110725f with an empty HOME
on 2026-12-25. It exited 0 after 23 min 23 s of wall time and 120 CPU-minutes
on 8 cores. pytest passed 233 tests, signoff/ptat_core.toml ended SIGNOFF
PASS, and signoff/sunchill.toml ended SIGNOFF OPEN with only the rows of
signoff/pending failing (cells_conversion_done and cells_conversion_count).
The worst figure that signoff printed for each row in that run matches
Section 5.1, taken from the run at commit 693e143, to the digits given there.
The whole bench at tt is the longest path, at about 19 minutes. The time of
every bench of the run at commit 693e143 is in the design notes, Section 7.

The planted faults and what catches them are listed below. All four were
caught in the run at commit 110725f: no_pair_cascodes with core_supply at
13.95 to 19.28 %/V, missing_via by LVS, bias_leg_on_r0 with core_i0 at
6.53 nA, and count_enable with 18 crossing errors of the routed netlist in
the logic bench.

| Fault | Patch | Build | Must fail |
|---|---|---|---|
| Pair cascodes left out, in the schematic and the layout script alike | tests/faults/no_pair_cascodes.patch | netlist and layout | core_supply, on the extracted core |
| Via 1 at the source of pair unit M1A left out | tests/faults/missing_via.patch | layout | LVS of ptat_core |
| Source of the VBP leg's M21 on VR0, in the schematic and the layout script alike | tests/faults/bias_leg_on_r0.patch | netlist and layout | core_i0, on the extracted core (it also moves the model's I0_REF) |
| Count enable of sunchill_ctrl taken from the request, not from its synchroniser | tests/faults/count_enable.patch | the flow, for the routed netlist | logic_bench, through the crossing check |

