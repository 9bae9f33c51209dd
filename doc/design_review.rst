.. ----------------------------------------------------------------------------
.. design_review.rst : SUNCHILL plan review findings and their coverage
.. ----------------------------------------------------------------------------

=========================
SUNCHILL design review
=========================

1. Findings
===========

The plan was broken on concrete cases before design work, and each finding
below was fixed in the plan or left with its reason. The last column names
the bench or test of this project that covers it. Benches are those of the
sign-off configuration of kind models (schematic netlists of the leaf cells).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-1
     - serious
     - The pair drain that is not diode-connected follows VDD one for one, so
       DIBL at L = 4 um moves I0 by about 8.6% from 1.5 V to 1.95 V (about
       70 C/V).
     - nfet cascodes on both pair drains, gates on a ground-referenced bias.
     - core bench, supply_pct_per_v against the own row core_supply
       (0.27 %/V); supply bench against supply_sensitivity; planted fault
       no_pair_cascodes, which must fail core_supply.
   * - DR-2
     - serious
     - Delays timed by charging a node to a fraction of VDD (comparator edge,
       a long stretch, switch charge) add 3 to 4.7 C/V.
     - Trip edge falls through the second-stage NMOS, reset held while the
       comparator output is low, starved input stage tripping at a
       bias-referenced level, stretch at most 50 ns, half-size dummy on RSTB.
     - loop bench, delay_us, stretch_ns and injection_mv at 1.5 V and 1.95 V,
       own rows loop_stretch and loop_supply_delay; supply bench at every
       corner.
   * - DR-3
     - serious
     - A model with one offset current per corner misses the 1% agreement at
       -40 C, because the loop delay follows 1/I0.
     - Period modelled as C0·VREF/(p·I0)·(1 + ε(T)) + τ_fixed, fitted from
       the loop bench.
     - loop bench prints epsilon at each corner. The model and its row
       model_agreement are not built yet and are listed pending.
   * - DR-4
     - moderate
     - With every pfet gate of the macro on VBP, 100 pA of start-up current
       misses core_startup.
     - Separate bias leg for the comparator and one-shot, start-up leg of at
       least 1 nA switched off by a core mirror.
     - core bench, start_ms at every corner (core_startup) and
       startup_leak_pa (own row core_startup_leak, 10 pA).
   * - DR-5
     - moderate
     - The power rows name the whole circuit, but the control logic and the
       one-shot crowbar current were left out of the budget.
     - Logic line 20 nA, one-shot line 15 nA, total 125 nA.
     - whole bench power_uw at tt, analog loop only. The run with the control
       netlist is not built yet and is listed pending.
   * - DR-6
     - moderate
     - A full run costs 80 to 110 CPU-minutes, and stretch-only temperatures
       at the extreme corners could fail a binding row.
     - -55 C and -50 C only at tt, CPU budget restated.
     - calibration bench runs -55 C and -50 C at tt only; the wall time of the
       sign-off run and the CPU time of 1 ms of loop are recorded with each
       landing.
   * - DR-7
     - minor
     - The body effect on M1 lowers V(R0) to about 20 mV, so 2.3 MOhm gives
       8.5 nA.
     - R0 about 1.95 MOhm.
     - core bench, vr0_mv and i0_na.
   * - DR-8
     - minor
     - Without a WINDOW input a conversion could never finish in ngspice.
     - WINDOW[3:0] on the control and the macro, 6 in benches.
     - Not built yet (the control), listed pending.
   * - DR-9
     - minor
     - Swapped calibration pairs give the same trim, and bad counts read as
       absurd temperatures.
     - Fixed roles, k > 0 and K_TC > 0 required, out-of-range counts and
       counts with OVERFLOW set or DONE low rejected.
     - pytest cases in tests/cases, each of which must raise.
   * - DR-10
     - minor
     - RAMP overshoot reaches 0.42 V to 0.44 V, near the 0.45 V range.
     - Output mirror and comparator input hold to 0.5 V.
     - whole bench ramp_peak_v at every corner, own row ramp_peak (0.5 V).
   * - DR-11
     - minor
     - The kit's kt2 is larger than first assumed, so the best single K_TC is
       near 9.4e-4 to 1.0e-3 /K.
     - K_TC derived from the kit's cards over the specified range.
     - pytest derivation test and the calibration rows.

2. Second review
================

A second reading of the plan and the specification gave the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Failing case
     - State
   * - 1
     - The function and power rows judge only the analog loop, so a control
       held in reset or a miswired OSC pin would still pass, and power would
       omit the conversion current.
     - Not built yet. The whole bench must run a WINDOW = 6 conversion with
       START asserted at every corner, fail unless DONE rises and COUNT equals
       the measured frequency within one count, and average power over that
       conversion. The case is listed pending until the control exists.
