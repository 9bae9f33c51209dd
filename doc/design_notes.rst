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

K_TC was first derived for an nfet_01v8 pair unit of W = 1 um, whose bin
(kt2 = -0.0337 V) gave 9.10e-4 /K. The pair unit was drawn at W = 8 um, in the
bin with kt2 = -0.0464 V, so the product constant is the value derived for
that bin, 9.49e-4 /K. The bin's size terms (lkt2, wkt2, pkt2) are left out, as
the derivation in the datasheet states.
