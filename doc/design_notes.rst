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
