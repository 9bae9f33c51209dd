.. ----------------------------------------------------------------------------
.. design_notes.rst : SUNCHILL design failures, causes and fixes
.. ----------------------------------------------------------------------------

=====================
SUNCHILL design notes
=====================

1. Failures met in the first cut
================================

Each failure below was met while the first cut was designed on its schematic
benches. The cause and the fix follow each one.

1.1 Converter core
------------------

The failures below were met on the core bench.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - nfet_01v8 W = 0.42 um, L = 20 um gave a NaN operating point at ss_cold.
     - The kit's model at that size and corner.
     - The weak nfet diodes use L = 18 um.
   * - The pair drains drifted with the mirror node.
     - The cascode gain saturates near 170 to 300 whatever its length.
     - Cascodes of W = 64 um, L = 4 um on a three-device VCN diode, raising
       the pair drains to about 0.22 V at tt.
   * - About 57 pA of impact-ionisation current reached ICHG at ss_cold and
       1.95 V.
     - pfet cascodes at L = 0.5 um.
     - Cascodes at L = 1 um.
   * - The pfet mirror had only 84 mV at ss_cold.
     - Narrow cascodes (W = 16 um).
     - W = 64 um, giving 0.16 V.
   * - The supply plateaus drifted by about 0.1% over milliseconds.
     - Trapezoidal ringing on the ICHG pole of the bench.
     - The bench integrates with Gear.
   * - Branch currents moved by picoamps.
     - The default 1 pS gmin across each junction, about 0.05% of I0.
     - Benches set gmin = 1e-15.
   * - I0 spread with a sigma of about 28% at ss_cold in mismatch.
     - Pair units of W = 2 um, L = 4 um and mirror units of W = 1 um, L = 4 um.
     - Pair units of W = 8 um, L = 4 um and mirror units of W = 2 um,
       L = 8 um, about 14%.

1.2 Comparator, one-shot and timing capacitor
---------------------------------------------

The failures below were met on the loop bench.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The one-shot input tripped near VDD - Vsg.
     - A short nfet foot on VBN gave only 2 to 7 times I0.
     - The foot was removed and the input nfet goes to VSS.
   * - A starve pfet on VBP drew about 20 uA.
     - L = 0.15 um has a low threshold.
     - Every VBP device has L of 0.5 um or more.
   * - Tail and load ran at I0, not 2·I0.
     - A single finger of W = 2 um bins as a narrow device.
     - Two fingers (nf = 2) of the bias unit.
   * - The comparator took 3.6 us.
     - About 40 fF on the first-stage output.
     - Minimum mirror and second-stage devices.
   * - The trip edge cost 0.18 to 0.25 us/V.
     - The Miller capacitance of the second stage held the first-stage
       output, so OUT fell slowly from a swing that grows with VDD.
     - Positive feedback of I0 into the first-stage output once OUT falls
       (M8, M9), about 0.01 us/V.
   * - OUT stayed low with the feedback in place.
     - The tail was still I0, equal to the feedback.
     - The 2·I0 tail.
   * - Injection readings of ±1 mV that were not real.
     - Trapezoidal ringing and 20 ns steps.
     - Gear integration and a 4 ns step in the loop bench.
   * - The one-shot drew 11 nA idle at ff_hot.
     - Subthreshold leakage of L = 0.15 um logic devices.
     - L = 0.25 um, 15 pA.
   * - Stretch of 52.6 ns at ss_cold after the length change.
     - A weak second starve.
     - M4 widened to W = 4 um, nf = 4.

1.3 Whole loop
--------------

The failures below were met on the whole, calibration and startup benches.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Periods of the whole loop alternated between 43 us and 70 us at tt.
     - Trapezoidal steps across the reset edges left RAMP about 0.25 V below
       ground in some cycles, a simulator artefact that Gear does not show.
     - Every whole-loop bench integrates with Gear.
   * - The calibration runs did not settle to 0.01%.
     - With reltol = 1e-3 the period wandered by about 0.05% from cycle to
       cycle.
     - reltol = 1e-5 and gmin = 1e-15, which hold the period to about 2 ppm
       at the same CPU time.
   * - Five of 30 mismatch samples at ss_cold never oscillated, with the
       comparator output held low and C0 held in reset.
     - The feedback current of M8 and M9 (I0) met a minimum-size mirror
       (M4, M5) whose mismatch in weak inversion let M5 sink less than I0,
       so the first stage latched.
     - M4 and M5 in two fingers at L = 1 um with M6 twice their size, and M8
       at L = 8 um for about I0/2. Every one of the 30 samples oscillates.
   * - A 10 us supply edge at 0 C, tt, left the oscillator stopped for 3.2 ms.
     - The start-up leg was a kick through C1 on the supply edge. During the
       injection surge VG rose, M25 discharged ARM, and the core fell back to
       its off state with no injection left.
     - A first fix, a static inverter on a VPM mirror, failed because the
       mirror senses the injection itself (start_ms 2.43 ms at ss_cold). The
       fix kept is a ratioed detector on ARM: M27, a VPM mirror of about I0/4,
       pulls ARM up together with the injection, and M25, a copy of M2, pulls
       it down, so the injection stops only once the pair itself carries a
       quarter of it. The loop now starts from a 10 us edge at every
       temperature tried, at the cost of about 2.5 nA.

1.4 Calibration constant
------------------------

K_TC was first derived by folding the TC2 of res_high_po into the first-order
TC1 + K'T2 of the reference design, which gave 9.49e-4 /K. A sweep of
ptat_core alone showed that V(R0)/T bends upwards at the cold end by about as
much as TC2 bends 1/R0 down, so the core itself wants about 6.1e-4 /K, and the
loop read up to 0.9 C high at the cold end.

The bend is the moderate-inversion term of the pair. BSIM4 joins weak and
moderate inversion in its effective gate drive (Vgsteff), and the weight of
that join carries exp(-voff/(n·vt)). At the pair's bin voff + voffl/Leff is
-0.105 V, so the term grows as the part cools and the 2:1 pair needs more
V(R0) per kelvin at -55 C than at +40 C. The derivation now solves the pair
from the BSIM4 currents of its bin and R0 from the res_high_po card with its
heads, instead of cutting the current to first order. The pair's drains are
taken far in saturation.

The derivation is compared with the core alone (benches/core_curvature.py, tt,
ICHG held at 0.2 V) in the table below. The residuals are those of the
-20 C/+30 C trim on the simulated core.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - Simulated core
     - Derivation
   * - V(R0) at 300 K
     - 21.016 mV
     - 21.109 mV
   * - R0 at 300 K
     - 2.098853 MΩ
     - 2.098853 MΩ
   * - V(R0)/T at -55 C, relative to 300 K
     - 1.02292
     - 1.02422
   * - V(R0)/T at +40 C, relative to 300 K
     - 0.99815
     - 0.99799
   * - Best single K_TC over -40 C to +40 C
     - 6.074e-4 /K
     - 6.090e-4 /K
   * - Worst residual with it, -40 C to +40 C
     - 0.081 C
     - 0.083 C
   * - Worst residual with it, -55 C to +40 C
     - 0.315 C
     - 0.319 C
   * - Worst residual with 9.49e-4 /K, -40 C to +40 C
     - 0.566 C
     -

The term was isolated in a scratch copy of the models in which only the pair's
bin (nshort_model.1) was changed. With voff and voffl set to zero, V(R0)/T at
-55 C falls from 1.0229 to 1.0009 and the core's best K_TC rises to
8.74e-4 /K (derivation 8.78e-4 /K), close to the TC2-folded value. With kt2
set to zero instead, the best K_TC falls to 4.74e-4 /K (derivation
4.74e-4 /K).

The remaining gap of 0.13% in V(R0)/T at -55 C comes from the pair's drains.
The cascodes hold them at 0.15 V to 0.22 V over temperature, where BSIM4's
Vdseff smoothing and DIBL still act, and their level is set by the bias
network, which the derivation does not model. Fed the simulated drain
voltages, the same pair model agrees within 25 ppm. The gap is nearly linear
in temperature, so the trim absorbs it, and the predicted residual curve
follows the simulated one within 0.01 C.

The pair's bin is the one that ngspice uses. ngspice takes the first card in
file order whose closed ranges hold the size, so L = 8 um reads the 8-20 um
bin (nshort_model.1, kt2 = -0.0453 V), and the earlier pair at L = 4 um read
the 4-8 um bin rather than the 2-4 um bin that the first derivation assumed.
Size terms (lkt2, wkt2, pkt2 and the rest) are now applied.

A single value chosen over -55 C to +40 C instead (5.42e-4 /K from the
derivation, 5.43e-4 /K from the core) gives 0.12 C on the core over both
ranges. The product keeps the value derived over the specified range.

In one whole-loop calibration run at tt the derived value gives error_c
0.199 C and error_55_c 0.563 C, against 0.678 C and 1.567 C for 9.49e-4 /K on
the same counts, so the -55 C stretch row is met. The loop's own fit
(fit_k_tc, 5.14e-4 /K) lies below the core's because the loop delay adds
curvature of its own. The calibration bench prints that fit for information,
and it is never shipped.

2. Failures met in the second cut
=================================

The second cut sized the core for matching, drew it in Magic and put its
extraction into every bench. The failures below were met on the way.

2.1 Matching of the core
------------------------

The core bench was run with 20 kit-mismatch samples at tt on the schematic
(`signoff sim signoff/sunchill.toml core --corner tt --samples 20`) for each
candidate sizing in the table below, which gives the spread (σ) of I0 and
V(R0). The pair and mirror sizes are W/L in um.

.. list-table::
   :header-rows: 1
   :widths: 24 24 26 26

   * - Pair unit
     - Mirror device
     - σ of I0
     - σ of V(R0)
   * - 8/4
     - 2/8
     - 8.4%
     - 6.1%
   * - 16/8
     - 2/8
     - 8.1%
     - 5.8%
   * - 8/4
     - 4/16
     - 4.7%
     - 3.6%
   * - 16/8
     - 4/16
     - 4.1%
     - 3.0%
   * - 8/4
     - 8/16
     - 3.8%
     - 3.1%
   * - 16/8
     - 8/16
     - 3.1%
     - 2.3%
   * - 16/8
     - 16/16
     - 2.3%
     - 1.8%
   * - 32/8
     - 16/16
     - 2.2%
     - 1.6%

The core mirror dominated, so the pair alone gained little. The mirror of
W/L = 1 (16/16) met its matching but raised core_supply at ss_cold from 0.18
to 0.22 %/V, because its lower Vsg took about 47 mV from the pfet cascodes.
The mirror devices are therefore 8/16, drawn as two units of 4/16 each, and
the pair units 16/8. M9 and M27 went from W = 1 um to W = 2 um at L = 16 um,
so that they keep their share of I0 (about I0/2).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A pfet mirror of L = 32 um gave "could not find a valid modelname".
     - pfet_01v8 has no model bin beyond L = 20 um.
     - Mirror units at L = 16 um.
   * - core_supply rose to 0.22 %/V at ss_cold with mirror devices of
       W/L = 1.
     - The lower Vsg of the wider mirror left the pfet cascodes about
       47 mV less headroom.
     - Mirror devices of W/L = 0.5.

2.2 Drawn core
--------------

The failures below were met while the core was drawn and brought to a clean
DRC and an LVS match under `signoff run signoff/ptat_core.toml`.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Devices were all drawn at the origin.
     - The kit's device generators paint at the origin.
     - Each unit is drawn in its own cell and placed as an instance.
   * - Ties and vias missed the channel of units with a gate contact on one
       side only.
     - The generator centres the cell outline, not the channel.
     - The script measures the channel centre and offsets the placement.
   * - M23's gate floated, M26 was unconnected and ARM extracted shorted to
       VDD.
     - Tcl integer division gave 1/2 = 0 for the L = 1 and W = 1 devices.
     - Sizes are written as floating-point values.
   * - m1.2 spacing between a dummy tie and a via pad.
     - The tie ran 0.07 um from the pad.
     - The tie runs over the via.
   * - m3.6 at the top plate of C1.
     - The m3 pad of the via2 and via3 stack was too small.
     - A 0.6 um m3 patch.
   * - LU.2 in Magic's full rules.
     - nfets lay more than 15 um from a p-tap.
     - Tap rows under and over the pair row.
   * - Diffusion and li spacing at the new tap rows.
     - Their contacts were set in from the guard ring.
     - Tap diffusion and li run into the ring, with contacts 0.6 um in.
   * - Port labels moved off their nets.
     - Magic moves labels that sit on contacts onto the via layers.
     - Labels sit on plain metal.
   * - A failed script still left make satisfied.
     - Magic exits 0 after a Tcl error.
     - The make target removes the GDS first and checks that it exists.
   * - The own row of signoff/ptat_core.toml could not pass.
     - The core bench loaded VBP with the comparator and one-shot cells,
       which are not drawn, and kind analog judges only drawn blocks.
     - The core bench loads VBP with copies of the five devices that those
       cells hang on it, at their ramp-state drain and source voltages.
   * - function_corners and ramp_peak gave no value at ss_cold on the
       extracted core.
     - The ninth rising edge after 1.2 ms fell at 1.8034 ms, after the end
       of the 1.8 ms run.
     - The whole bench runs to 1.9 ms.

On the extracted core the peak start-up injection at tt rose from 22 nA to
about 108 nA, because the long ARM wire couples about 6 fF to VDD and to VPM.
The injection still stops once the core conducts (start_ms 1.06 ms at tt), and
the leak after start is unchanged (0.096 pA at tt).

2.3 Measurement code
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - step_response reported a 0.1% settling time of 18.57 us for a
       second-order step whose exact value is 16.67 us.
     - The exit from the band was interpolated on the absolute deviation,
       which folds when the next sample lies across the final value.
     - The exit is interpolated on the band edge of the outside sample's
       sign.
   * - An empty waveform raised IndexError in step_response.
     - No length check.
     - It raises ValueError.

2.4 Corner crossings
--------------------

The specified ranges allow the crossings below, each beyond the three corners
of sign-off. `make crossings` ran the core, leakage, loop and whole benches at
them once, on 2026-12-24, with the extracted core (the loop bench holds the
three schematic cells only). The leakage figures are from a second run of the
leakage bench after the fix in the table that follows.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Crossing
     - start_ms
     - core %/V
     - settle us
     - leak ppm
     - stretch ns
     - kHz
     - uW
   * - ss, -40 C, 1.95 V, RC high
     - 1.079
     - 0.161
     - 257
     - 0.16
     - 41.4
     - 14.90
     - 0.110
   * - ff, +40 C, 1.5 V, RC low
     - 1.039
     - 0.095
     - 190
     - 33.9
     - 30.6
     - 29.75
     - 0.133
   * - ss, -40 C, 1.5 V, RC low
     - 1.055
     - 0.155
     - 196
     - 0.12
     - 41.2
     - 25.03
     - 0.112
   * - ff, +40 C, 1.95 V, RC high
     - 1.070
     - 0.098
     - 247
     - 45.7
     - 30.6
     - 17.72
     - 0.132
   * - fs, 27 C, 1.8 V
     - 1.057
     - 0.092
     - 220
     - 3.5
     - 31.0
     - 22.53
     - 0.136
   * - sf, 27 C, 1.8 V
     - 1.054
     - 0.106
     - 216
     - 25.8
     - 32.6
     - 22.54
     - 0.139

Every row that these benches judge was met at every crossing. The loop supply
delay stayed between -0.071 and -0.037 us/V, the overshoot of I0 after the
supply steps below 1e-4 %, and the RAMP peak between 0.414 and 0.417 V.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The leakage bench read 1.3e10 ppm at fs, 27 C.
     - RAMP was held 5 mV below VREF, within the comparator's offset at fs,
       so the comparator tripped and the one-shot closed the switch. The
       bench, not the loop, was at fault.
     - RAMP and ICHG are held 50 mV below VREF. The bench prints rst_v, and a
       closed switch reads as a leakage far over the row's limit.

2.5 Calibration over mismatch
-----------------------------

`make mismatch` ran 30 fixed-seed samples of the calibration bench at each
corner on 2026-12-24, with the extracted core, each sample trimmed at its own
-20 C and +30 C points with the kit's K_TC. The tt samples came from a first
run whose row named no corners, so signoff drew samples at tt only. The row
now names all three, and a second run
(`signoff sim benches/mismatch.toml calibration --samples 30 --corner
ss_cold,ff_hot`) drew those at ss_cold and ff_hot. The results are given
below. No sample failed, and every sample oscillated and settled at every
temperature.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 14 14 14 16

   * - Corner
     - Samples
     - Nonlinear, least
     - Nonlinear, median
     - Nonlinear, worst
     - Linear, worst
     - σ of the +30 C count
   * - tt
     - 30
     - 0.068 C
     - 0.270 C
     - 0.556 C
     - 1.289 C
     - 3.7%
   * - ss_cold
     - 30
     - 0.036 C
     - 0.217 C
     - 0.490 C
     - 1.256 C
     - 3.7%
   * - ff_hot
     - 30
     - 0.052 C
     - 0.276 C
     - 0.618 C
     - 1.248 C
     - 3.7%

The first run took 13 min 53 s of wall time and 95 CPU-minutes on 8 cores
for 33 runs (the three nominal corners and 30 samples at tt). The count
spread near room temperature, 3.7% (σ), compares with the 11% that five
samples of the first cut gave for the frequency at 27 C.

3. Failures met in the conversion control
=========================================

The logic bench runs sunchill_ctrl inside the real-number model in Icarus.
Its first form predicted every change of COUNT, DONE and OVERFLOW to the edge
from a copy of the control's latencies, and the failure below was met on it.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A second START 5 to 16 CLK_REF cycles after the first, at 27 C and
       WINDOW = 6, gave COUNT 12 to 14 in nine of twelve cases, for a window
       of 11.3 divided OSC periods, and DONE rose at another edge than
       predicted. At -40 C with the second START after 5 cycles, COUNT was 10
       for 9.1 periods.
     - A restart closed the window for one CLK_REF cycle whatever the
       acknowledge. Before counting was acknowledged, the flush saw ack low at
       once and reopened the window. The gap of 30.5 us is shorter than a
       divided OSC period (about 170 us at 27 C), so the oscillator domain
       missed it, did not restart its counter, and carried the counts of the
       first window into the second.
     - A restart keeps a window that is not yet acknowledged open until the
       acknowledge arrives, then closes it and waits for the acknowledge to
       fall as before, so the counter always restarts at one.

3.1 Exact window and a dead oscillator
--------------------------------------

The first control closed its window on the first rising CLK_REF edge at which
bit WINDOW of the divider was high and counting had been acknowledged. A late
acknowledge therefore lengthened the window without a flag, and the logic
bench did not see it, because its reference copied the control's latencies
and judged the window against itself. The second control and its bench were
built from the failures below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Windows of 15 to 24 CLK_REF cycles for WINDOW from 0 to 3 on the model,
       and COUNT 9, 6 and 3 against 11.30 with OSC starting 0.5, 1.0 and
       2.5 ms after START at WINDOW = 6, with DONE high and OVERFLOW low.
     - The end of the window waited for the acknowledge, and the window
       opened whether or not the oscillator domain was alive.
     - The control first raises its request to the oscillator domain and
       waits for the acknowledge (probe), withdraws it and waits for the
       acknowledge to fall (flush), and only then opens the window. The
       window ends on the 2^W-th rising edge, W = max(WINDOW, 4), whatever
       the acknowledge does. The request changes only once the acknowledge
       has followed it, except at the end of the window.
   * - With no oscillator the first control never raised DONE.
     - Nothing bounded the waits for the acknowledge.
     - The window's ripple counter also times each wait. After 256 CLK_REF
       cycles (7.8 ms) without an answer the conversion ends with DONE and
       NOOSC high, and COUNT and OVERFLOW read zero while NOOSC is high.
   * - A window of one CLK_REF cycle (30.5 us) can fall between two divided
       edges of the oscillator (400 us at the 10 kHz floor of the counter
       range) and never be seen.
     - The oscillator domain samples the request only on divided edges.
     - WINDOW below 4 is raised to 4, a window of 488 us, longer than one
       divided period anywhere in the counter range.
   * - Run on the routed netlist, the bench read unknown outputs and outputs
       not yet cleared 1 ns after RST_N fell.
     - The kit's cell models with a unit delay take a few gate delays to
       carry RST_N through the reset synchronisers.
     - The pins allow 20 ns, with no clock edge, and the bench judges the
       outputs then.
   * - The count_enable slip (counter enabled by the request itself) left
       every count and window of the bench unchanged.
     - In zero-delay simulation both ends of the count move by the same two
       divided edges.
     - The logic bench also checks the crossings of the routed netlist
       (sunchill/crossings.py): a flop that reads the other domain must read
       one flop through buffers only and feed only the data pin of one flop
       of its own domain. The slip gives 18 crossing errors.

The logic bench (benches/logic.py) takes its expectations from the pins: a
window of exactly 2^W reference cycles, COUNT within one of f/4 times that
window, DONE at most 24 reference cycles plus 64 OSC periods after the window,
counted from START or from the first OSC edge after START, and NOOSC with
COUNT zero within 272 cycles when no oscillator runs. It waits on the
design's own DONE with a time-out. On the RTL the window is read from the
request net. The routed netlist need not keep that name, so there the window
is judged from COUNT alone, to the cycle with oscillators of about 43 ns and
2 us (180 and 4 counts a reference cycle) for WINDOW 0 to 14. At WINDOW = 15
the 16-bit count resolves the window only to about six cycles on the routed
netlist. The benches run the nominal oscillator at -40, 0, 27 and +40 C,
every WINDOW from 0 to 15, oscillators starting 0.5, 1.0 and 2.5 ms after
START, no oscillator, fourteen restarts from 6 to 125 cycles after START,
reset during a conversion, both ends of the counter range (10 kHz and
200 kHz) and saturation.

The runs below were made outside CI while the control was built, with
benches/logic.py on the RTL and on a routed netlist of the same RTL.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Run
     - Result
   * - The first control (commit 205468f, with a NOOSC pin tied low) against
       the new bench, RTL only
     - 36 errors: windows of 3 to 97 cycles where 16 or 64 were due, late
       oscillators short by up to 8 counts, and no DONE without an oscillator
   * - The second control, RTL and routed netlist
     - 0 errors, 0 unknown outputs, 0 crossing errors
   * - The count_enable slip applied and the flow run again
     - 0 errors in every bench, 18 crossing errors
   * - The request synchronised by three flops in place of two
       (tests/cases/three_flop_window_sync.patch), RTL and routed netlist
     - 0 errors, 0 crossing errors, once the DONE latency allowance was
       stated for any synchroniser depth (below)

The first allowance, 16 cycles and 40 OSC periods, was the two-flop control's
own worst case, so the three-flop variant failed it by up to 0.3 ms. The
allowance in the pins is therefore 24 cycles and 64 OSC periods, which holds a
synchroniser of three flops each way.

4. Failures met in the flow of the control
==========================================

The conversion control sunchill_ctrl goes through the kit's stock OpenROAD
flow on sky130hd (`make flow`, or the bench flow of the sign-off
configuration). The flow repairs at the slow corner (ss, -40 C, 1.44 V) and
the fast corner (ff, -40 C, 1.95 V) with a 5% derate, and the figures are
taken afterwards with one corner loaded in each session. The failures below
were met in the first runs, each with its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The flow did not start (no rule for the RTL path).
     - ORFS sets DESIGN_DIR only after it reads the design configuration.
     - The configuration finds its own folder from DESIGN_CONFIG.
   * - Hold repair after CTS found 30 endpoints down to -29.8 ns on the
       window divider and added 13 delay buffers.
     - With both corners loaded, a ripple stage's clock takes the slow
       latency of the stages before it at the fast corner too. One corner at
       a time, the same paths meet hold.
     - Registers on divided clocks are left out of hold repair in the flow
       only, and their hold is judged one corner at a time.
   * - The tree builder put three clkbuf_8 and clkbuf_16 buffers on CLK_REF
       (12 sinks) and three on OSC (3 sinks), and port buffering added 24
       clkdlybuf4s50_1.
     - The stock flow builds a tree for every clock and buffers every port.
     - The clocks are removed before CTS and defined again after it, and the
       ports are left unbuffered. The routed netlist holds no buffer on any
       clock.
   * - Every hold path on a window stage read 0.000 ns.
     - OpenSTA keeps times in single precision, so with true divided periods
       up to 1 s an edge time near 31 ms has a resolution of about 2 ns.
     - Each window stage is modelled with two CLK_REF periods. Its edges
       still fall on falling CLK_REF edges plus the ripple latency.
   * - Removal of osc_rst_n at the counter failed by 3.36 ns at the slow
       corner.
     - The check is made against a divide-by-4 edge right after the release,
       but the same reset holds both divider stages, so that edge comes two
       OSC periods later.
     - A hold false path from osc_reset_sync[1] to OSC_DIV2 and OSC_DIV4,
       with that reason in the SDC.
   * - Removal of ref_rst_n failed by 0.10 ns at the slow corner, and START
       and WINDOW failed hold by up to 0.16 ns.
     - The clock-to-output time of ref_reset_sync[1] is shorter than the
       removal time of dfrtp_1 at ss, -40 C. The control inputs are
       asynchronous to CLK_REF.
     - Hold repair added one dlygate4sd3_1 on ref_rst_n. The control inputs
       keep their bound from the input delay and have no hold check.
   * - With the second control, removal of ref_rst_n at DONE and NOOSC
       failed by 0.05 ns at the slow corner after routing, while repair after
       CTS had found no hold violation.
     - Repair works on placement parasitics with a 0.05 ns margin, and the
       routed extraction at the slow corner took about 0.1 ns more from these
       paths.
     - HOLD_SLACK_MARGIN is 0.3 ns. Repair then found 19 endpoints and added
       7 hold buffers, and the routed hold slack is 0.171 ns.

The results of the first cut are given below, with those of the second control
(the CI run at commit 85e2380) in brackets.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Slow
     - Fast
   * - Worst setup slack (the 1 us bound of the domain crossings)
     - 898.18 ns (897.37 ns)
     - 899.65 ns (899.51 ns)
   * - Worst hold slack (first cut: removal of osc_rst_n at osc_div[0])
     - 0.094 ns (0.837 ns)
     - 0.182 ns (0.171 ns)
   * - Detailed router violations
     - 0
     - 0

The routed netlist holds 150 cells (51 flip-flops, one hold buffer and two
tie cells) and 2,178 MOSFETs in its SPICE form. The second control's holds 220 cells
(55 flip-flops, seven hold buffers and two tie cells) and 2,690 MOSFETs, and
OpenROAD's report under the same assumptions gives 87.6 nW, because the tool's
default activity also toggles NOOSC, which gates the sixteen COUNT outputs.
The replay (Section 6.3) measures 26.8 nW during a conversion. OpenROAD's power report at
the typical Liberty (tt, 25 C, 1.8 V) gives 43 nW, about 24 nA, with CLK_REF
at 32.768 kHz, OSC at 25 kHz, the tool's default activity on the data inputs,
and every window stage at 16 kHz. This is an upper bound for a conversion,
since the stages above the first halve their rate in turn. A 5 ns
transient of the netlist held in reset, at tt and 27 C, ends at 2.4 nA of
supply current.

5. Real-number model
====================

5.1 Form and fit
----------------

The SystemVerilog model (model/sunchill_model.sv) writes the oscillator
period as::

    tau   = C0·VREF/(P·I0(T)) + a + b/I0(T),
    I0(T) = I0_REF·(T/T_REF)/(1 + A1·dT + A2·dT²)

with dT = T - T_REF and T_REF = 300.15 K, and it counts its OSC edges through
rtl/sunchill_ctrl.sv. The loop delay a + b/I0(T) has a fixed part a
(DELAY_A, in s) and a part b/I0 (DELAY_B, in C) that runs on the currents
which the comparator and one-shot mirror from I0. The model bench
(benches/model.py) fits the model at the corner that it runs at, from block
simulations at that corner only, and sunchill/model_fit.py holds the fit. No
figure of the whole loop enters it.

1. ptat_core alone is run at -40 C, 27 C and +40 C with the core bench's
   loads (copies of the VBP devices, ICHG held at 0.2 V through 10 kOhm). The
   charging current read after 2.5 ms gives I0_REF, A1 and A2, exactly
   through the three points (P = 1).
2. In the same run ICHG is then swept from 0 V to VREF at the slope of a
   C0 ramp. The drop of the current that the core delivers gives the
   capacitance of its own output node.
3. The comparator, one-shot and timing capacitor are closed as in the loop
   bench, at the corner's supply, and fed the fitted I0(T) at -40, -30, -10,
   +10 and +40 C as charging and bias current. The period of the last two
   cycles and the RAMP capacitance (current over slope) are read.
4. The loop delay at each of the five points is the period less the time to
   charge that point's RAMP capacitance to VREF at its own slope. a and b are
   fitted to the five delays by least squares, and the worst residual is
   printed as fit_residual_us. A fit whose delay is not positive somewhere
   from -60 C to +60 C is refused.
5. C0 is the mean RAMP capacitance plus the core's output capacitance.

The bench then runs the model in Icarus at -40 C and +40 C, and at -20 C,
0 C and +30 C, where neither the core nor the loop runs of the fit are made.
It takes the model's frequency from ten periods of OSC and checks it against
the equation within 1e-6, so that the parameters are known to have reached
the model. The whole loop (sunchill_osc) runs at the same five temperatures
as the calibration bench runs it, until two windows of eight periods agree
within 0.01%. agreement_pct is the worst frequency error of the model at
±40 C (row model_agreement), and off_fit_pct the worst at -20, 0 and +30 C
(row model_agreement_off_fit, an own row with the specification's 1%).

In the runs of Section 5.2 the loop delays that the fit reads at tt run from
2.240 us at -40 C to 1.799 us at +40 C, and the fitted a = 0.201 us and b = 16.69 fC give 2.251 us
and 1.811 us there. The delay is therefore about 11% fixed and 89% mirrored
from I0 at 27 C. The worst residual is 0.011 to 0.013 us at every corner, a
bow that is largest at the two ends and at -10 C and that b/I0 alone does not
follow. It is 0.03% of the period.

5.2 Agreement
-------------

The agreement at each corner is given below, as `signoff sim
signoff/sunchill.toml model --corner CORNER` printed it at commit 1c29be1. In
every run the whole loop and the core runs simulated the extracted ptat_core
as it stood in the tree at that commit (the first-cut core), and the loop
runs the schematics of the other three cells. Frequencies are in kHz, and the
model's are from the Icarus run. The judged temperatures of the
specification's row are given first.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt, -40 C
     - tt, +40 C
     - ss_cold, -40 C
     - ss_cold, +40 C
     - ff_hot, -40 C
     - ff_hot, +40 C
   * - Model (Icarus)
     - 18.338
     - 23.321
     - 14.831
     - 18.872
     - 23.507
     - 29.881
   * - Whole loop (extracted core)
     - 18.346
     - 23.308
     - 14.846
     - 18.870
     - 23.503
     - 29.845
   * - Model error
     - -0.0466%
     - +0.0593%
     - -0.0985%
     - +0.0127%
     - +0.0155%
     - +0.1220%

The row model_agreement (specification limit 1%) reads 0.0593% at tt,
0.0985% at ss_cold and 0.1220% at ff_hot. The same runs at the temperatures
outside the fit are given below, in the same units.

.. list-table::
   :header-rows: 1
   :widths: 16 30 18 18 18

   * - Corner
     - Figure
     - -20 C
     - 0 C
     - +30 C
   * - tt
     - Model (Icarus)
     - 19.635
     - 20.898
     - 22.728
   * - tt
     - Whole loop (extracted core)
     - 19.623
     - 20.880
     - 22.713
   * - tt
     - Model error
     - +0.0603%
     - +0.0835%
     - +0.0660%
   * - ss_cold
     - Model (Icarus)
     - 15.884
     - 16.908
     - 18.391
   * - ss_cold
     - Whole loop (extracted core)
     - 15.884
     - 16.904
     - 18.388
   * - ss_cold
     - Model error
     - -0.0006%
     - +0.0255%
     - +0.0177%
   * - ff_hot
     - Model (Icarus)
     - 25.165
     - 26.779
     - 29.120
   * - ff_hot
     - Whole loop (extracted core)
     - 25.133
     - 26.738
     - 29.082
   * - ff_hot
     - Model error
     - +0.1280%
     - +0.1515%
     - +0.1308%

The row model_agreement_off_fit (1%) reads 0.0835% at tt, 0.0255% at ss_cold
and 0.1515% at ff_hot. The fitted parameters of the same runs are given below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - I0_REF
     - 10.018 nA
     - 9.0685 nA
     - 11.400 nA
   * - A1
     - 6.579e-4 /K
     - 6.559e-4 /K
     - 6.596e-4 /K
   * - A2
     - 4.33e-9 /K²
     - 7.05e-8 /K²
     - -7.35e-8 /K²
   * - C0
     - 1.0640 pF
     - 1.1935 pF
     - 0.9424 pF
   * - of which core output
     - 36.2 fF
     - 39.0 fF
     - 34.2 fF
   * - a (DELAY_A)
     - 0.201 us
     - 0.236 us
     - 0.157 us
   * - b (DELAY_B)
     - 16.69 fC
     - 17.50 fC
     - 15.87 fC
   * - Loop delay read, -40 C to +40 C
     - 2.240 to 1.799 us
     - 2.601 to 2.088 us
     - 1.860 to 1.492 us
   * - Worst residual of the fit
     - 0.0125 us
     - 0.0129 us
     - 0.0107 us
   * - CPU time of the bench
     - 148 s
     - 143 s
     - 179 s

The bench took 86 s of CPU time at tt with the earlier form (three loop runs
and whole-loop runs at ±40 C only) in the same tree, so the two extra loop
runs and three extra whole-loop runs cost 61 s at tt. At ss_cold and ff_hot
the two corners ran side by side on two cores.

The planted slip bias_leg_on_r0 wires the source of M21, the VBP leg's copy
of M2, to VR0 in the schematic and the layout script alike. The patched
layout matches the patched schematic in LVS (`signoff run
signoff/ptat_core.toml --only lvs` on a patched copy). With the earlier form
of the model, ICHG fell to 6.594 nA at tt, which the fit follows, but the slow
bias of the comparator and one-shot is seen by the whole loop only, and
model_agreement read 2.03% at tt, 1.85% at ss_cold and 2.22% at ff_hot. The
slip has not been run against the present form.

The tables above are from the first-cut core and comparator. The CI run at
commit 693e143, on the redrawn core (Section 8.2) and the cascoded comparator
tail (Section 8.1), gives the figures below. The model runs slow against
the loop by 0.14% to 0.28% everywhere. The cause of that common offset was
not examined.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - model_agreement (-40 C, +40 C)
     - 0.255%
     - 0.279%
     - 0.234%
   * - model_agreement_off_fit (-20, 0, +30 C)
     - 0.184%
     - 0.206%
     - 0.153%
   * - Model delay a + b/I0 at -40 C, +40 C
     - 2.309 us, 1.797 us
     - 2.660 us, 2.079 us
     - 1.930 us, 1.494 us
   * - a
     - -0.072 us
     - -0.040 us
     - -0.099 us
   * - b
     - 19.10 fC
     - 19.65 fC
     - 18.49 fC
   * - Worst residual of the fit
     - 0.0065 us
     - 0.0061 us
     - 0.0065 us
   * - CPU time of the bench
     - 227 s
     - 262 s
     - 261 s

With the cascoded comparator tail the fixed part a fits slightly negative, at
2% to 7% of the whole delay. The loop delay falls a little faster with
temperature than 1/I0, and a takes up that slope. The whole delay stays
positive over the counter's range, which the fit checks, and the residual
halved against the first cut.

5.3 Sweep of the model
----------------------

`make model-sweep` fits the model at each corner as the bench does, but on
the schematic netlists of build/xschem and a kit header of the same form as
signoff's, since it runs outside signoff. It then counts one WINDOW = 15
conversion of the RTL counter in Icarus at every degree from -55 C to +40 C
and trims the counts at -20 C and +30 C with the product's calibration code
and the kit's K_TC. The table goes to build/model_sweep/model_sweep.csv and a
summary to build/model_sweep/summary.txt. The schematic core's output node
holds about 26 fF against 36 fF extracted at tt, which moves the period by
about 1% and is removed by the trim. The worst errors of the run at commit
1c29be1, with the schematic of the first-cut ptat_core then in the tree, are
given below. Every figure is from the model.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Nonlinear, -40 to +40 C
     - Nonlinear, -55 to +40 C
     - Linear, -40 to +40 C
     - Linear, -55 to +40 C
   * - tt
     - 0.103 C at +40 C
     - 0.175 C at -52 C
     - 0.935 C at -40 C
     - 2.068 C at -55 C
   * - ss_cold
     - 0.113 C at +3 C
     - 0.229 C at -54 C
     - 0.965 C at -40 C
     - 2.104 C at -55 C
   * - ff_hot
     - 0.094 C at -35 C
     - 0.192 C at -54 C
     - 0.971 C at -40 C
     - 2.087 C at -55 C

No corner failed. The run took 258 s of CPU time for 24 ngspice runs and
three Icarus runs of 96 conversions each, and 4 min 22 s of wall time. The
fit gave a = 0.201, 0.236 and 0.157 us and b = 16.69, 17.50 and 15.87 fC at
tt, ss_cold and ff_hot, with worst residuals of 0.0125, 0.0130 and 0.0107 us.
Below -40 C the model's I0(T) and b/I0 are both extrapolated.
The errors from -55 C are about twice those of the earlier form (0.098 to
0.110 C at commit e116f97), and the cause has not been examined. The RTL
count differs from the floor of f/4 over the 1 s window by one count in 163
of the 288 conversions, since the window opens and closes at any phase
of the divided clock. The model's nonlinear error stays near 0.1 C, below the
0.24 C that the calibration bench reads on the whole loop at tt. The model's
I0(T) holds only the curvature that its three fit points give it, so the
sweep does not stand in for the calibration rows.

The sweep was run again at commit 693e143, on the redrawn core and the
cascoded comparator (schematics), in 238 CPU-s and 4 min 1 s of wall time.
Its worst errors are 0.127, 0.169 and 0.067 C nonlinear from -40 C to +40 C
and 0.208, 0.279 and 0.106 C from -55 C at tt, ss_cold and ff_hot, against
1.023, 1.061 and 0.895 C linear from -40 C. The fit gave a = -0.072, -0.041
and -0.099 us and b = 19.11, 19.65 and 18.49 fC with worst residuals of
0.0065, 0.0060 and 0.0065 us. The schematic core's output node now holds
3.8 fF at ss_cold, since the cascode on ICHG is W = 8 um.

5.4 Failures met
----------------

The failures below were met while the model bench and the sweep were built.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first model ran 3.35% (-40 C) and 3.46% (+40 C) fast against the
       whole loop at tt.
     - The whole loop charges the core's ICHG node together with C0. It is
       the drain of the W = 64 um output cascode and its wire, 36 fF on the
       extracted core, and the loop bench does not hold it.
     - The core run sweeps ICHG at the ramp's slope and reads that
       capacitance, and C0 of the model is the sum. The error fell to 0.084%.
   * - Two consecutive loop periods differed by 4e-4.
     - The loop bench's own tolerances (default reltol and gmin).
     - The loop runs use the whole loop's options (reltol 1e-5, abstol
       1e-15, gmin 1e-15) and must agree within 1e-4.
   * - A loop run failed its span check.
     - The stop time was printed to the deck with seven digits and checked
       at full precision.
     - The span is rounded once and used for both.
   * - The first sweep never finished a conversion, and COUNT stayed unknown.
     - RST_N started low, so the asynchronous resets saw no edge, and it rose
       before the first OSC edge, so the oscillator domain never reset.
     - The testbench drives RST_N low after time zero and holds it for
       0.5 ms. Every conversion is bounded by 2^WINDOW + 64 reference cycles.
   * - Every conversion then read the first one's count.
     - DONE of the previous conversion was still high when the testbench
       waited for it.
     - The testbench waits for DONE to fall before it waits for it to rise.
   * - The earlier form, period = C0·VREF/(P·I0)·(1 + ε(T)) + τ_fixed, fitted
       ε = -0.112 and τ_fixed = 6.63 us at tt, against a loop delay of 1.80
       to 2.24 us read on the loop bench.
     - Three parameters went exactly through three loop runs, and a delay
       that nearly scales with the ramp lets ε and τ_fixed trade against
       each other. Two of the fit temperatures were also the judged ones.
     - The delay is a + b/I0(T), fitted by least squares to five loop runs
       with the residual printed, and the model is also judged at -20, 0
       and +30 C. The fitted delay is 2.25 to 1.81 us at tt.
   * - The fit with no loop points gave numpy's empty-mean warnings before it
       failed.
     - The capacitances were averaged before the number of points was
       checked.
     - The number of points is checked first.
   * - The first test case of a delay that turns negative only beyond the
       loop points (a = 3.0 us, b = -25.5 fC) was already negative at -40 C.
     - b/I0 was sized at -60 C's current instead of -40 C's.
     - a = 2.55 us and b = -20 fC, positive from -40 C up and negative at
       -60 C.
   * - With the new defaults of the model (a = 0.2 us, b = 17 fC), the logic
       bench's range cases would have run at 10.34 kHz and 199 kHz instead of
       the range ends, and the saturation case would not have saturated.
     - Their I0_REF values were set for the earlier default of an 8% delay.
     - I0_REF is 4.1784 nA and 86.875 nA for 10.000 kHz and 200.0 kHz, and
       the saturation case sets a = b = 0 for a 40 ns period.

6. Failures met in the whole conversion
=======================================

The whole bench converts once with the macro at WINDOW = 6 (benches/whole.py
with benches/conversion_fixture.spice). The failures below were met while it
was built, at tt and ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - d_cosim stopped on "NULL handle passed to vpi_scan".
     - Icarus elaborated every module of the kit's cell library as a root.
     - The Verilog is compiled with the wrapper named as its one root
       (iverilog -s sunchill_ctrl_cosim).
   * - DONE never rose in the first d_cosim deck.
     - d_cosim maps the first node of each list to the most significant bit
       of the vector, so CLK_REF drove OSC.
     - The wrapper's vectors hold CLK_REF and OVERFLOW in their top bits, as
       the node lists run.
   * - The waveform was refused as "time is not strictly increasing".
     - XSPICE event steps write rows that repeat the time of the row before.
     - The reader merges such rows into the later one when asked, and refuses
       a time that falls.
   * - DONE seemed to rise at the end of the run.
     - linearize after a run stopped at DONE fills the grid up to the
       requested stop time.
     - The waveform is written as computed, without linearize.
   * - With the standard cells as transistors DONE rose 3.7 CLK_REF cycles
       after START with COUNT at zero, and flops of the reference domain
       changed state between clock edges.
     - Under gear integration a lone dfrtp_1 of the kit, toggling on a
       32.768 kHz clock, switched on both clock edges (24 transitions for 12
       rising edges, at reltol 1e-3 and at 1e-4). Under trapezoidal
       integration it switched 12 times.
     - The standard-cell conversion runs with method=trap. The d_cosim
       conversion keeps gear, which the loop needs at the reset edges.

6.1 Standard-cell conversion
----------------------------

The conversion with the control's standard cells as transistors never gave a
valid count, at tt or in `make conversion-corners`. The attempts below were
each run on the same deck at tt, and a deck on one or two flops alone was used
to find the cause. The waveforms of the control's inner nets show its flops
changing state between clock edges, mostly in the OSC domain, within a time
step of an OSC edge (for example osc_reset_sync1 falling to 0.015 V for one
step while RST_N, its D input and VDD all stay at 1.8 V).

.. list-table::
   :header-rows: 1
   :widths: 34 16 50

   * - Settings
     - CPU time
     - Result
   * - gear, reltol 1e-3, abstol 1e-12, vntol 1e-6, sparse solver, PULSE and
       PWL sources, 4.5 ms
     - 1,739 s
     - DONE rose 0.35 ms after START, COUNT 0.
   * - gear, reltol 1e-3, abstol 1e-11, vntol 1e-4, KLU
     - 0.66 ms in 210 s
     - DONE 0.12 ms after START, COUNT 0. The reference reset synchroniser
       fell with RST_N high.
   * - as above with chgtol 1e-16 and 1e-17
     - 0.66 ms in 423 s and 501 s
     - Counting began 22 us after the window opened, and the state was
       wrong before START.
   * - trapezoidal, reltol 1e-3, abstol 1e-11, vntol 1e-4, KLU
     - 3.1 ms in 215 s
     - DONE 0.52 ms after START, COUNT 0. Flop outputs rang by ±60 mV from
       step to step, and osc_reset_sync1 followed OSC.
   * - trapezoidal with xmu 0.4, and reltol 1e-4 with and without xmu
     - 1.1 ms in 385 s to 714 s
     - Flops of both domains flipped.
   * - gear, reltol 1e-3, sources without breakpoints (tanh edges of 10 ns)
     - 1.1 ms in 369 s
     - The reference domain counted correctly. The OSC domain still
       flipped at OSC edges.
   * - as above with the largest step held to 50 ns and to 20 ns
     - 1.1 ms in 590 s and 1,222 s
     - The same.
   * - gear, reltol 1e-2, sources without breakpoints
     - 1.1 ms in 272 s
     - The OSC domain still flipped at OSC edges, although a lone toggling
       dfrtp_1 on a PULSE clock switched correctly at this setting.
   * - gear with maxord 1 (backward Euler), reltol 1e-3, abstol 1e-12,
       vntol 1e-6, KLU, sources without breakpoints, 4.4 ms
     - 2,810 s
     - DONE 2.07 ms, 1.57 ms after START, COUNT 0.
   * - gear with trtol 1 in place of the default 7, reltol 1e-3, abstol 1e-12,
       vntol 1e-6, KLU, sources without breakpoints, 4.4 ms
     - 1,900 s
     - DONE 1.90 ms, 1.40 ms after START, COUNT 0.
   * - gear with maxord 1 and trtol 1, reltol 1e-3, abstol 1e-12, vntol 1e-6,
       KLU, sources without breakpoints, 4.4 ms
     - 6,076 s
     - DONE 2.98 ms, 2.48 ms after START, where the window closes, so the
       reference domain ran right. COUNT 1 against 11.02 from the same run's
       22.565 kHz: the OSC domain still flipped.

On one dfrtp_1 toggling on a PULSE clock, gear switched Q on both clock
edges (24 transitions for 12 rising edges) at reltol 1e-3 and 1e-4 and with a
step of at most 10 ns, while a clock with tanh edges and no breakpoint gave
12. The same flop with its special_nfet_01v8 devices replaced by nfet_01v8
gave 12 under gear with the PULSE clock. On the loop's clock the same
replacement did not help (below), so that model is not the cause. A reset
synchroniser and divide-by-4 clocked by 254 ns pulses
with 200 ps edges gave the right count only for some settings, and a tighter
reltol made it worse. No option set gave a valid conversion, so the
standard-cell rows and the power rows that depend on them stay open.

The last three rows of the table above are the ninth attempt. They were run on
the conversion deck of `make conversion-corners` at tt from a scratch copy of
commit eb86160 whose only change put each option set into the standard-cell
view, three runs at once on one thread each. The last gives the best figure so
far, but its count still fails, and it takes about 100 minutes of CPU time
for one conversion, so the standard-cell view of the whole bench keeps gear
with reltol 1e-3, abstol 1e-12, vntol 1e-6 and KLU.

The ninth attempt also cut the failure down to the OSC-domain front of the
control: its reset synchroniser and divide-by-4 (four dfrtp_1, one dfrtn_1 and
two inv_1, wired as the gate-level netlist wires them). benches/divider_cells.py
(`make divider-cells`) runs that front on a PULSE clock, on the same pulse
train with tanh edges and no breakpoint, and on OSC of the analog loop, under
gear and trapezoidal integration. The loop is the extracted core with the
other analog cells from their schematics. It ran at tt at commit 8dedc92, on
one thread in 2 min 12 s of wall time, with the results below. An edge error of zero and no
fall of the synchroniser after release are right.

.. list-table::
   :header-rows: 1
   :widths: 22 16 20 20 22

   * - Clock
     - Method
     - Synchroniser falls
     - Divider edge error
     - OSC rises after release
   * - PULSE
     - gear
     - 0
     - 0
     - 19
   * - PULSE
     - trapezoidal
     - 0
     - 0
     - 19
   * - tanh edges
     - gear
     - 0
     - 29
     - 19
   * - tanh edges
     - trapezoidal
     - 0
     - 0
     - 19
   * - analog loop
     - gear
     - 17
     - 29
     - 19
   * - analog loop
     - trapezoidal
     - 6
     - 1
     - 11

On the loop's clock under gear, a flop of the front changes state within one
time step while its clock, data, reset and supply all hold still, some
nanoseconds before the OSC edge, and a node between two series pfets of the
flop reaches 2.28 V, above the 1.8 V supply, which no path in the cell can
give. The flip is therefore numerical, not the circuit's. The loop under
trapezoidal integration loses OSC pulses (11 rises after release where gear
gives 19), so neither method serves the whole conversion.

The following variants of the loop-clock case were run once each from scratch
copies of the bench's deck during the ninth attempt, and are not committed.
None gave a right count: device bypass off; rshunt 1e12 and 1e10; gmin 1e-9;
chgtol 1e-16 to 1e-18 with trtol 1; the largest step held to 5 ns, 2 ns and
1 ns (the last taking 1,353 s for 1.1 ms); the supply of the loop split from
that of the flops; OSC copied to the flops through an ideal buffer; the
special_nfet_01v8 devices of the cells replaced by nfet_01v8 at W = 0.42 um
(the continuous nfet_01v8 model starts at 0.42 um); and 0.3 fF added from
every inner node of the cells to ground.

`make conversion-corners` ran the standard-cell conversion at tt, ss_cold and
ff_hot at commit 8e0f1d6 (gear, reltol 1e-3, sources without breakpoints),
three runs at once in 5 min 30 s of wall time. It failed at every corner, as
the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - CPU time
     - DONE
     - COUNT
   * - tt
     - 326 s
     - 0.92 ms, 0.42 ms after START
     - 0
   * - ss_cold
     - 320 s
     - 1.20 ms, 0.70 ms after START
     - 0
   * - ff_hot
     - 177 s
     - 0.31 ms, before START
     - 0

The d_cosim conversion, whose bridges see only the analog OSC, is valid at
every corner.

6.2 Crossings of the conversion
-------------------------------

The crossings of Section 2.4 were run again once the whole bench had become
the conversion of the macro (`signoff sim benches/crossings.toml core leakage
loop whole --samples 0` at the six crossing corners, at commit 36c0f28, 1 min
23 s of wall time and 7.7 CPU-minutes on six cores). The core, leakage and
loop figures were those of Section 2.4, and every conversion through d_cosim
finished, as the table below gives. The standard-cell and power rows name tt
only, so they had no figure at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Crossing
     - Frequency
     - COUNT
     - Expected
     - DONE
   * - ss, -40 C, 1.95 V, RC high
     - 14.91 kHz
     - 8
     - 7.28
     - 3.43 ms
   * - ff, +40 C, 1.5 V, RC low
     - 29.76 kHz
     - 14
     - 14.53
     - 2.94 ms
   * - ss, -40 C, 1.5 V, RC low
     - 25.03 kHz
     - 13
     - 12.22
     - 3.12 ms
   * - ff, +40 C, 1.95 V, RC high
     - 17.74 kHz
     - 9
     - 8.66
     - 3.18 ms
   * - fs, 27 C, 1.8 V
     - 22.54 kHz
     - 11
     - 11.01
     - 3.09 ms
   * - sf, 27 C, 1.8 V
     - 22.56 kHz
     - 11
     - 11.01
     - 3.09 ms

6.3 Power by replay
-------------------

The power rows are measured in two transistor-level runs at tt that join at
OSC (architecture, Section 5.1). The whole bench first converts with the
control through d_cosim, which gives the analog loop's supply power. The
control's standard cells then run alone as transistors under gear, on a PWL
replay of that conversion's OSC. Every MOSFET of the kit's cells is given
AD = AS = 0.29 um times W and PD = PS = 2(W + 0.29 um) by flow/cell_areas.py,
since the kit's netlist has none. Each replayed edge is a straight ramp
centred on a mid-supply crossing of the d_cosim OSC, with the median 10% to
90% time of that run's OSC edges, and drives the OSC pin through 100 Ohm. OSC
is held low during the supply ramp, where the loop's pulses do not reach the
supply. CLK_REF, RST_N and START are PULSE and PWL sources with 1 ns ramps
centred on the fixture's mid-supply crossings, and every output carries 5 fF.
The replay must reach the d_cosim COUNT and OVERFLOW exactly and raise DONE
within a quarter CLK_REF period of the d_cosim DONE. Only then is power_uw
printed, as the sum of the loop's supply power, the control's supply power
and the power that the replayed OSC delivers into the control's OSC pin, each
averaged from START to the d_cosim DONE.

The replay was built from the attempts below. Each replayed the same d_cosim
conversion at tt (DONE 3.0899 ms, COUNT 11) of the extracted core with the
other analog blocks from their schematics, under gear with vntol 1e-6, KLU and
a largest step of 500 ns, up to three runs at once on one thread each.

.. list-table::
   :header-rows: 1
   :widths: 34 12 54

   * - Clock sources and tolerances
     - CPU time
     - Result
   * - the fixture's tanh edges (10 ns), reltol 1e-3, abstol 1e-12
     - 365 s
     - The OSC domain counted right (osc_div0 toggled on every OSC rise after
       release). The step crossed whole CLK_REF edges, ref_reset_sync1 never
       rose after RST_N, and DONE rose at 2.80 ms, 0.29 ms before the d_cosim
       DONE.
   * - PULSE and PWL with the fixture's 10 ns edges (12.5 ns ramps), reltol
       1e-3, abstol 1e-12
     - 423 s
     - DONE never rose, because start_sync0 never took START. At each CLK_REF
       rise one step of 2.5 ns inside the ramp crossed the edge of the clock
       inverter inside dfrtp_1, and the master latch node (a_543_47) went from
       0 to 1.81 V with D high, while the node between its series pfets
       (a_651_413) stood at 1.95 V.
   * - PULSE and PWL with 1 ns ramps, reltol 1e-3, abstol 1e-12
     - 532 s
     - DONE 3.0899 ms, COUNT 11, control 22.23 nW.
   * - as above with abstol 1e-13
     - 533 s
     - The same, control 22.23 nW.
   * - as above with a largest step of 200 ns
     - 681 s
     - The same, control 22.30 nW.
   * - as above with reltol 5e-4
     - 633 s
     - The same, control 21.94 nW.
   * - as above with reltol 1e-4
     - 1,016 s
     - The same, control 21.73 nW.

The bench keeps 1 ns ramps with reltol 5e-4 and abstol 1e-13, the tightest
setting that keeps the replay near 10 CPU-minutes (580 to 670 s in the four
runs at tt with it). Reltol 1e-4 moved the control's power by 1% for 60% more
CPU time.

The whole bench then ran at tt with these settings (`signoff sim
signoff/sunchill.toml whole --corner tt`, on the routed control of commit
205468f, with the extracted core and the other analog blocks from their
schematics). The replayed OSC edges took 0.27 ns rising and 0.16 ns falling.
The two runs compare as the table below gives. An earlier run of the same
deck gave the same figures in 31 s and 590 s.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - d_cosim conversion
     - Replay
   * - DONE
     - 3.0899 ms
     - 3.0899 ms, 3.7 ns earlier
   * - COUNT
     - 11 (11.01 expected)
     - 11
   * - OVERFLOW
     - 0
     - 0
   * - CPU time
     - 25 s
     - 666 s

The power from START to the d_cosim DONE in the same run is given below.
power_uw meets power_tt (0.5 uW) and the stretch row power_stretch (0.25 uW).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Part
     - Figure
     - Power
   * - analog loop, d_cosim run
     - power_loop_uw
     - 0.1378 uW
   * - control, replay
     - power_ctrl_uw
     - 0.0220 uW
   * - OSC pin, replay
     - power_osc_pin_uw
     - 0.00005 uW
   * - whole circuit
     - power_uw
     - 0.1598 uW

In these runs the OSC pin figure was the pin's voltage times its current. A
capacitive pin returns on the falling edge what it took on the rising one, so
that figure nets to 0.05 nW over whole cycles. A run of the same replay to
0.45 ms put 7.2 fC into the pin on each rising edge, so the one-shot draws
about 0.29 nW from VDD for it. The bench therefore prints VDD times the charge
drawn on rising edges as power_osc_pin_uw, which is what the one-shot's supply
delivers. Either is below 0.2% of power_uw.

The first replay of the second control (with NOOSC) drew 232 uW whenever
its request was high, and its COUNT read 0 against 11. The RTL names the
counter register count and the gated output COUNT, and SPICE node names
ignore case, so count[0] and the port COUNT0 became one node, driven by the
register and by the NOR gate that clears COUNT while NOOSC is high.
flow/netlist_spice.py now renames an inner net whose name differs from a port
only in case (17 nets, count0_inner to count15_inner and overflow_inner), and
stops on any other pair of nets that differ only in case. The d_cosim view
and the Icarus benches were not affected, since Verilog names keep their case.

With the second control and the renamed nets, the CI run at commit 85e2380
(the whole bench at tt, extracted core, the other analog blocks from their
schematics) gave the figures below. The conversion is longer than the first
control's, because the window now opens only after the oscillator domain has
answered a probe and a flush.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - d_cosim conversion
     - Replay
   * - DONE
     - 4.158 ms
     - 4.158 ms
   * - COUNT
     - 11 (11.01 expected)
     - 11
   * - CPU time
     - 30 s
     - 1,140 s
   * - Power from START to DONE
     - loop 0.1378 uW
     - control 0.0268 uW, OSC pin 0.0003 uW

power_uw is 0.1649 uW, which meets power_tt (0.5 uW) and power_stretch
(0.25 uW). The control draws 14.9 nA against its budget line of 20 nA. The
replay now costs about 19 CPU-minutes at tt, because the conversion is 35%
longer and because it ran beside the other benches of the CI job.

`make conversion-corners` (bench whole_replay) ran again on the second
control at commit 1e4bff0, three runs at once in 25 minutes of wall time,
and every replay met its rows, as the table below gives. The control draws
55 nW at ss_cold against 27 nW at tt. The cause was not examined, and only
the tt figure judges a row.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 14 30

   * - Corner
     - d_cosim COUNT and DONE
     - Replay COUNT and DONE
     - Replay CPU time
     - power_uw (loop, control, OSC pin)
   * - tt
     - 11, 4.158 ms
     - 11, 4.158 ms
     - 1,346 s
     - 0.1649 uW (0.1378, 0.0268, 0.0003)
   * - ss_cold
     - 7, 4.829 ms
     - 7, 4.829 ms
     - 1,216 s
     - 0.1377 uW (0.0826, 0.0550, 0.0001)
   * - ff_hot
     - 15, 3.883 ms
     - 15, 3.883 ms
     - 1,438 s
     - 0.2245 uW (0.1790, 0.0451, 0.0005)

The conversion with the cells clocked by the loop itself (cells_done,
cells_count_error) stays a listed miss. With the area cells the same deck ran
for 1,280 s at tt against 319 s on the kit's netlist, and gave no DONE by
4.4 ms with COUNT 8. It therefore keeps the kit's netlist and its cost (326 s
in the run above, DONE 0.92 ms, before the window can close, COUNT 0).

`signoff sim benches/conversion_corners.toml whole_replay --corner
tt,ss_cold,ff_hot -j 3` ran the d_cosim conversion and its replay at the three
corners, three runs at once in 10 min 42 s of wall time, with the same
settings and netlists. Every replay met its rows, as the table below gives.
The replayed OSC edges took 0.55 ns rising and 0.22 ns falling at ss_cold, and
0.21 ns and 0.13 ns at ff_hot. Only the tt power judges a row.

.. list-table::
   :header-rows: 1
   :widths: 16 18 16 18 14 18

   * - Corner
     - d_cosim COUNT
     - d_cosim DONE
     - Replay COUNT and DONE
     - Replay CPU time
     - power_uw (loop, control)
   * - tt
     - 11 (11.01 expected)
     - 3.090 ms
     - 11, 3.7 ns earlier
     - 580 s
     - 0.160 uW (0.138, 0.022)
   * - ss_cold
     - 7 (7.25 expected)
     - 3.212 ms
     - 7, 4.2 ns earlier
     - 465 s
     - 0.100 uW (0.083, 0.017)
   * - ff_hot
     - 14 (14.58 expected)
     - 2.937 ms
     - 14, 4.2 ns earlier
     - 603 s
     - 0.217 uW (0.179, 0.038)

7. CPU budget of the CI job
===========================

The CI job ran on a clean clone of commit 693e143 with an empty HOME in
22 min 40 s of wall time and 121 CPU-minutes on 8 cores. The time of each
bench of `signoff run signoff/sunchill.toml` in that run is given below.
Each run is one ngspice or Icarus process on one thread, and its time is
taken from the first and last file of its run folder, so it is wall time on
a loaded machine and bounds its CPU time from above. The spec check took
1,088 s and the faults 129 s.

.. list-table::
   :header-rows: 1
   :widths: 22 14 20 20 24

   * - Bench
     - Runs
     - Sum of runs
     - Longest run
     - Note
   * - calibration
     - 11
     - 3,137 s
     - 363 s
     - three corners and 8 mismatch samples at tt
   * - whole
     - 3
     - 1,190 s
     - 1,086 s (tt)
     - tt: d_cosim conversion, replay 1,014 CPU-s and loop-clocked cells
       163 CPU-s beside it
   * - startup
     - 30
     - 860 s
     - 34 s
     - mismatch samples at ss_cold
   * - model
     - 3
     - 648 s
     - 226 s
     - five loop fits and five whole-loop runs a corner
   * - supply
     - 3
     - 409 s
     - 150 s
     -
   * - ramp
     - 3
     - 227 s
     - 88 s
     -
   * - loop
     - 3
     - 123 s
     - 43 s
     -
   * - core_start
     - 3
     - 107 s
     - 37 s
     - six cases on the core alone, 103 ms
   * - flow
     - 1
     - 100 s
     - 100 s
     - stock OpenROAD flow and two timing sessions
   * - core_enable
     - 27
     - 65 s
     - 4 s
     - nominal and 8 samples at every corner
   * - logic
     - 1
     - 32 s
     - 32 s
     - RTL and routed netlist, five benches each, and crossings
   * - core
     - 3
     - 12 s
     - 4 s
     -
   * - core_held
     - 24
     - 3 s
     - 1 s
     - DC sweep, 8 samples at every corner
   * - leakage
     - 3
     - 3 s
     - 1 s
     -

The rows of the repairs were costed before they were added. core_start
takes 28 CPU-s at tt for its six cases, so it runs at every corner. A sample
of core_enable took 8 to 13 CPU-s while its start cases began from an
operating point and 3 to 4 s once they began from the zero state, and the
held-off sweep moved to core_held, about 1.5 s a sample. The first clean-clone
run of the repairs (commit 77b81f4) took 28 min 1 s and 143 CPU-minutes with
30 start-up samples at ff_hot, close to the 150 CPU-minute aim, so CI holds
8 samples at every corner and `make mismatch` 30, which took 4.5 CPU-minutes
for both benches at the three corners. The run at commit 2169092, with 8
samples, took 25 min 36 s and 131 CPU-minutes. The model bench grew from
304 s to 648 s with its off-fit temperatures, and the bias_leg_on_r0 fault
now runs the core bench instead of the model bench.

8. Failures met in the repairs
==============================

Each failure below was met while the loop's supply sensitivity was repaired.
The cause and the fix follow each one.

8.1 Comparator tail
-------------------

The first-stage tail M1 (2·I0 from VBP) is cascoded by M10, a pfet of four
fingers of 2 um at L = 0.5 um. Its gate VCP is made inside the comparator, so
the ports stay as they were. M11 (W = 1 um, L = 8 um on VBP, the size of M8)
feeds about I0/2 into the nfet diode M12, M13 mirrors about half of it into
the weak pfet diode M14 (W = 1 um, L = 16 um), and VCP sits one Vsg of M14
below VDD. M1 keeps the difference between the Vsg of M14 and that of M10
across it, about 5 VT, at every supply. The input pair moved from W = 2 um,
L = 0.5 um to four 2 um fingers at L = 0.35 um, whose lower Vsg (0.78 V
against 0.89 V at ss_cold) makes room for the two tail devices. Averaged over
eight periods of the settled loop at tt, the comparator now draws 26.69 nA
against 20.65 nA before, inside its 40 nA line, and the analog loop 82.52 nA
(0.149 uW) on the schematic cells (`make power-branches` at commit 5ad9d20 and
at commit e116f97).

The headroom at ss_cold (1.5 V, -40 C) with INP = INN = 0.5 V, the worst
input state, is given below. It comes from a transient of the schematic
comparator biased by the extracted core, read 2.95 ms after a 1 ms supply
ramp, with the model's vdsat and VT = 20.1 mV. With INP = INN = 0 V the
cascode has 583 mV, and the tail current moves by 0.12% between the two
states.

.. list-table::
   :header-rows: 1
   :widths: 16 30 18 18 18

   * - Device
     - Role
     - Vds
     - Vds - vdsat
     - Vds/VT
   * - M1
     - tail, 14.35 nA
     - 118.8 mV
     - 75.7 mV
     - 5.9
   * - M10
     - tail cascode
     - 97.3 mV
     - 62.8 mV
     - 4.8
   * - M11
     - bias source on VBP
     - 965 mV
     - 927 mV
     - 48
   * - M12
     - nfet diode
     - 535 mV
     - 499 mV
     - 27
   * - M13
     - nfet mirror into VCP
     - 486 mV
     - 451 mV
     - 24
   * - M14
     - pfet diode, sets VCP
     - 1014 mV
     - 977 mV
     - 50

From 1.5 V to 1.95 V the tail current now moves by 0.12% at tt, 0.22% at
ss_cold and 0.10% at ff_hot, against 1.50% at tt before (same scratch
transient, INP = INN = 0.4 V).

The supply bench was run one corner at a time (`signoff sim
signoff/sunchill.toml supply --corner X`) on the extracted core, with
timing_cap, comparator and oneshot from their schematics, at commit 38119db
(before) and 5ad9d20 (after). Its figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - Before
     - After
     - Change
   * - tt
     - 2.6385 C/V
     - 2.4525 C/V
     - -0.186 C/V
   * - ss_cold
     - 2.5054 C/V
     - 2.3372 C/V
     - -0.168 C/V
   * - ff_hot
     - 2.7816 C/V
     - 2.5869 C/V
     - -0.195 C/V

The loop's own rows from the same two commits (loop and leakage benches,
schematic comparator) are given below. Every row is met before and after.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - loop_stretch
     - loop_supply_delay
     - ramp_leakage
   * - tt
     - 32.3 ns, 30.5 ns
     - -0.046 us/V, -0.031 us/V
     - 9.31 ppm, 9.31 ppm
   * - ss_cold
     - 41.4 ns, 41.3 ns
     - -0.071 us/V, -0.035 us/V
     - 0.158 ppm, 0.158 ppm
   * - ff_hot
     - 31.0 ns, 29.6 ns
     - -0.033 us/V, -0.023 us/V
     - 33.9 ppm, 33.9 ppm

The loop starts at every corner. The startup bench gives 14.84 kHz at
ss_cold without mismatch and 14.29 and 14.72 kHz on two mismatch samples
(`--samples 2`), 22.54 kHz at tt and 29.85 kHz at ff_hot.

The repair was expected to remove 0.56 C/V and removed about 0.19 C/V. Whole
loops of 2 ms at tt on the extracted core, with the fixture's tolerances and
the mean of the last 19 periods, show why. From 1.5 V to 1.95 V the period
shortened by 140.7 ns with the first cut, by 126.4 ns with M1 replaced by an
ideal copy of its current at a fixed Vsd, by 126.4 ns with the cascode on the
old pair, and by 131.0 ns with the cascode on the new pair. The tail is
therefore worth 0.27 C/V in the whole loop, the cascode takes all of it, and
the wider pair gives 0.09 C/V back. The rest of the comparator's supply
dependence is in its second stage (below).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The cascode did not fit on the first-cut pair. At ss_cold, 1.5 V,
       INP = INN = 0.5 V, TAIL sat 105 mV below VDD, which left M10 14 mV.
     - The pair's Vsg of 0.89 V at W = 2 um, L = 0.5 um.
     - Pair of four 2 um fingers at L = 0.35 um (Vsg 0.78 V), which leaves
       216 mV for M1 and M10.
   * - The first VCP bias left M1 only 15 mV at ss_cold.
     - M14 at W = 0.42 um, L = 8 um sat below a cascode of 2 um fingers at
       L = 1 um in Vsg, since the kit's pfet threshold there is about 0.15 V
       higher.
     - M10 short and wide (L = 0.5 um, four 2 um fingers), M14 at L = 16 um
       and I0/4.
   * - A pair at L = 0.25 um (Vsg 0.71 V, the most headroom) read about
       0.05 C/V more than L = 0.35 um in the whole loop. The delay from the
       crossing to OSC fell by 15.0 ns from 1.5 V to 1.95 V, against 11.8 ns.
     - Most likely the shorter pair's lower gain, so FIRST passes more
       slowly through the level at which M6 outruns M7, which M6's DIBL
       moves with VDD.
     - L = 0.35 um, with 97 mV left to M10 in the worst input state.
   * - The wider pair gave back 0.09 C/V. The reset pulse now shortens by
       2.9 ns from 1.5 V to 1.95 V, where it lengthened by 3.9 ns with the
       old pair and the same cascode.
     - Not isolated. It lies in the comparator's recovery after the reset
       (OSC rising to OUT back above 0.55 V), which takes 185.8 ns at 1.5 V
       and 178.9 ns at 1.95 V, against 201.3 ns and 201.1 ns with the old
       pair.
     - Kept, since the old pair has no room for the cascode at ss_cold.
   * - With an ideal tail the delay from the crossing to OSC still fell by
       12 ns from 1.5 V to 1.95 V at tt (0.2 C/V).
     - M6's drain sits at VDD until the trip, and its DIBL lowers the FIRST
       level at which OUT leaves VDD by 3.6 mV over the supply range (loop
       bench fixture, scratch run).
     - Open. A cascode on M6, or M4 to M6 at a longer L together, would
       remove it.

The benches run for this repair took the CPU times below (user time of each
`signoff sim` at one corner).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - supply, before
     - 90 s
     - 84 s
     - 108 s
   * - supply, after
     - 87 s
     - 90 s
     - 129 s
   * - loop, before
     - 39 s
     - 43 s
     - 43 s
   * - loop, after
     - 59 s
     - 47 s
     - 51 s
   * - leakage, before and after
     - 4 s
     - 4 s
     - 4 s
   * - startup, after (no mismatch)
     - 31 s
     - 21 s, 48 s for two samples
     - 37 s
   * - make power-branches, after
     - 27 s
     -
     -

8.2 Start-up and enable of the core
-----------------------------------

The injector M24 pulls VPM down whenever ARM is high, and ARM is EN and
(OFF or LOW). OFF is high while the cascode bias legs carry nothing: the
off leakage of the short pfet M44 holds it up, and M45, a copy of the VCN
diode, pulls it down as soon as the bias legs run. LOW is high while the
core's current is below about 0.6·I0. It compares M28, a copy of M2, with
M29, a copy of an M1 unit whose source sits on VR0, through the pfet mirror
M30, M31 of ratio 1.5. While V(R0) is small the two copies carry the same
current and LOW is pulled up. Once V(R0) passes n·VT·ln(1.5), M29 carries
less than two thirds of M28 and LOW falls. The comparison needs no current
reference, because V(R0) grows linearly with the current while the pair's
own ΔVGS does not. Neither flag has a device on a node of the core, so the
start-up can disturb the core only through the injector. With EN low, M32
and M44 set LOW and OFF high, the NOR of ARMB and ENB holds ARM low, M39
holds VPM at VDD, M40 holds VG at VSS and M41 holds VBP at VDD, so the core,
the comparator's and one-shot's bias and the injector are all off.

The failures below were met in turn, each in a start-up case on the core
alone (the core_start bench's cases, or the whole set at the crossings).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first operating point failed at ss_cold with every supply at 0 V.
     - The nfet bin at W = 0.42 um, L = 20 um, whose ss card gives no valid
       point at -40 C (the same bin that set the bias legs at L = 18 um).
     - L = 18 um for every narrow nfet.
   * - The first detector flagged only the bias legs (a VPM copy against an
       nfet gated by VPC with its source on VCN). A 10 ms ramp at ss_cold
       settled 1.67 ms after the supply was final.
     - That comparison does not depend on the current's size. The kick at
       1.2 V started the bias legs, the detector released, the core could
       not hold at that supply and decayed to 0.05 nA, and it then grew back
       by itself in about 3 ms.
     - The V(R0) comparison (M28 to M31), which holds the injector on until
       the current is near its final value.
   * - With the V(R0) comparison alone the core never started at ss_cold.
     - With no sense current the output floats. During the ramp the diode
       node lagged VDD, the copy lifted the output to 0.58 V, and the gate
       read it as a running core.
     - A reset of the output by the bias-leg flag, first through an nfet on
       VCN (next row), then as the separate flag OFF.
   * - At ff_hot with resistors high (crossing ff_hot_rc_high) the core
       oscillated between 4 nA and 145 nA with a period near 1 ms, after a
       1 us ramp and after EN.
     - The reset nfet (gate VPC, source VCN) conducts at VPC - VCN = 0.48 V
       there and fed its current into VCN. VCN rose, VPC fell, the nfet
       turned off and the bias legs relaxed back.
     - No start-up device has a source or drain on a core node. OFF is read
       from VCN by the gate of M45 alone, against the leakage of M44.
   * - With LOW tipped high by M32's leakage only, a 100 ms ramp at ff_hot
       left LOW at 0.4 V and the core at 5 pA, 2.89 ms after the supply was
       final.
     - At a few pA of core current the sense copies carry fA, below the
       leakage that decides LOW.
     - OFF joins LOW in the gate. The bias legs are off in that state, so
       OFF is high and the injector runs.
   * - M44 at W = 1 um, L = 0.15 um leaked 0.32 nA at tt, the largest item
       of the start-up leg.
     - The W = 1 um bin leaks far more than the minimum width at L = 0.15 um.
     - W = 0.42 um, 13 pA at tt.
   * - Two cores in one DC operating point at ss_cold gave a false point of
       195 nA in ICHG.
     - Convergence, not a third state. The same core alone finds 7.27 nA.
     - The held-off core is swept alone in its own bench (core_held), at
       the kit's usual gmin of 1 pS, since its inner nodes sit behind off
       devices. The start cases run from the zero state (uic), because
       their operating point at 0 V supply needed ngspice's transient
       fallback at ss_cold over mismatch.
   * - The core's supply current with EN low read 0.48 to 0.61 nA.
     - It was read 0.5 ms after EN fell, while the VCN diodes still
       discharged through M45 against M44.
     - The current is read 2.5 ms after EN falls: 0.12 to 0.15 nA on the
       schematic core.

The figures of the start-up cases on the schematic core are given below
(`signoff sim benches/crossings.toml core_start --schematic` at the three
corners and the six crossings). Each is the time after the supply, or EN,
reached its final value at which the charging current last left a 1% band
around its value at the end of the run. A negative figure means that the
core had settled before the ramp ended.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - 1 us ramp
     - 1 ms ramp
     - 10 ms ramp
     - 100 ms ramp
     - sag to 1.0 V
     - EN
   * - tt
     - 0.157 ms
     - 0.025 ms
     - -3.32 ms
     - -39.4 ms
     - 0.074 ms
     - 0.162 ms
   * - ss_cold
     - 0.151 ms
     - 0.045 ms
     - -1.43 ms
     - -20.6 ms
     - 0.109 ms
     - 0.153 ms
   * - ff_hot
     - 0.278 ms
     - 0.016 ms
     - -3.96 ms
     - -45.3 ms
     - 0.060 ms
     - 0.282 ms
   * - ss_cold_hv
     - 0.106 ms
     - 0.041 ms
     - -3.34 ms
     - -39.1 ms
     - 0.096 ms
     - 0.104 ms
   * - ff_hot_lv
     - 0.112 ms
     - 0.013 ms
     - -2.23 ms
     - -28.5 ms
     - 0.058 ms
     - 0.113 ms
   * - ss_cold_rc_low
     - 0.118 ms
     - 0.025 ms
     - -1.37 ms
     - -19.2 ms
     - 0.078 ms
     - 0.121 ms
   * - ff_hot_rc_high
     - 0.342 ms
     - 0.031 ms
     - -4.02 ms
     - -46.5 ms
     - 0.088 ms
     - 0.348 ms
   * - fs_typ
     - 0.160 ms
     - 0.028 ms
     - -3.44 ms
     - -41.1 ms
     - 0.075 ms
     - 0.165 ms
   * - sf_typ
     - 0.156 ms
     - 0.021 ms
     - -3.19 ms
     - -37.7 ms
     - 0.073 ms
     - 0.160 ms

On the drawn core, `make mismatch` at commit 693e143 ran 30 samples of
core_enable and core_held at each corner (4.5 CPU-minutes in all). After the
1 ms ramp or EN the core was within 1% of its final current at most 0.218 ms
at tt, 0.180 ms at ss_cold and 0.418 ms at ff_hot later, and the held-off
injector conducted at least 16.7, 17.9 and 19.1 uA. `make crossings` at the
same commit (22 CPU-minutes) ran every core bench, the leakage, loop and
whole benches at the six crossings on the drawn core: every start case
settled within 0.42 ms (ff_hot_rc_high), the held-off injector conducted at
least 15.4 uA (fs_typ), EN low left at most 0.17 nA, and every conversion
finished with COUNT within 0.50 counts of its own frequency and no time
reversal.

8.3 Pfet cascodes on ICHG
-------------------------

M7, M8 and M17 are W = 8 um, L = 0.25 um, down from W = 64 um, L = 1 um, so
the drain junction and overlap capacitance that VDD biases on ICHG shrinks
eightfold, and the short channel keeps their Vsg low. At W = 8 um, L = 1 um
the mirror units were left 90 mV of Vsd at ss_cold, 1.5 V (PA at 1.41 V),
near the edge of weak-inversion saturation. At L = 0.25 um PA sits at
1.274 V, which leaves the units 226 mV. ICHG moves by 0.009% from 0 V to
0.45 V at tt and ff_hot (DC sweep of the schematic core). The supply bench
on the schematic core, with the cascoded comparator tail of Section 8.1,
reads 0.663 C/V at tt, 0.671 C/V at ss_cold and 0.681 C/V at ff_hot
(`signoff sim signoff/sunchill.toml supply --schematic` at commit f7127a3),
against 2.64 C/V at tt before both repairs.

8.4 Time reversals of the d_cosim conversion
--------------------------------------------

The first clean-clone CI run after the core redesign (commit 77b81f4)
failed the whole bench at ss_cold. The conversion itself finished (DONE at
4.768 ms, COUNT 7 against 7.36), but the log held three lines "Error: time
reversal (0.004768380231->0.004768378719) in Icarus Shim VPI!", and the
bench fails on any error line. ngspice had rejected a time step around the
rising DONE edge after the Icarus side had already run to the step's end,
1.5 ns ahead, and the shim, which cannot go back, waited until ngspice
caught up. The same run with the first drawn core had never taken such a
step back, so the failure came with the new analog timing, not with the
control.

A reversal can change the conversion only if an input of the control changed
inside it, since the Verilog side would then see that edge late. The bench
therefore no longer fails on the reversal lines alone. It reads each one
(sunchill/conversion.py, with pytest cases for a clean log, an edge inside a
reversal or within 10 ns of it, and garbled lines), takes the mid-supply
crossings of CLK_REF, RST_N, START and OSC from the same run, and fails if
any of them lies inside a reversal widened by 10 ns on each side. Every
other error line still fails the run. At ss_cold the three reversals lie
1.5 ns long at most, and no input edge is near them (`signoff sim
signoff/sunchill.toml whole --corner ss_cold`, 43 CPU-s).
