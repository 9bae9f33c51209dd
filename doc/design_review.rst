.. ----------------------------------------------------------------------------
.. design_review.rst : SUNCHILL review findings and their coverage
.. ----------------------------------------------------------------------------

=========================
SUNCHILL design review
=========================

1. Findings
===========

The architecture was broken on concrete cases before design work, and each
finding below was fixed in the architecture or left with its reason. The last
column names the bench or test of this project that covers it. Benches are
those of the sign-off configuration of kind models, which simulates the
extracted ptat_core and the schematics of the other leaf cells.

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
     - model bench at every corner: it fits I0(T) from the core and ε(T),
       τ_fixed from the loop at the ramp slopes of -40, 27 and +40 C, and
       compares the SystemVerilog model with the whole loop at -40 and +40 C
       (row model_agreement, 1%).
       Superseded by CR-3 in Section 4, which replaced this form.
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
     - whole bench at tt: power_uw comes from the conversion with the
       control's standard cells as transistors, once that conversion checks
       out, which it has not in ngspice (power_tt open). The d_cosim
       conversion gives power_analog_uw for the loop alone, and the flow's
       power report is printed as a cross-check.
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
     - whole bench at every corner, WINDOW = 6: rows conversion_done and
       conversion_count (COUNT within one count of the same run's frequency),
       and the same at tt with standard cells as transistors.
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
     - Superseded by FC-1 in Section 3. The folded value was wrong, and the
       kit's value is now 6.09e-4 /K.

2. Second review
================

A second reading of the architecture and the specification gave the case below.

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
     - The whole bench runs a WINDOW = 6 conversion of the macro with START
       asserted at every corner, with the control's gate-level netlist
       through d_cosim. It fails unless DONE rises and COUNT is within one
       count of what the same run's frequency predicts (rows conversion_done
       and conversion_count). At tt the same conversion runs with the
       standard cells as transistors, and power_uw is averaged over it.

3. Review of the first cut and of the plan for the later parts
==============================================================

The first cut was reviewed by reading its netlists, benches and product code
and by short runs outside CI. The plan for the drawn core, the model, the
control and the whole conversion was then reviewed by reading, with one cost
trial of a synthesised control in ngspice. Each case below was fixed at its cause, and the last
column names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - FC-1
     - serious
     - K_TC folded the TC2 of res_high_po into one constant (9.49e-4 /K).
       The simulated core alone wants about 6.4e-4 /K, and the loop read up
       to 0.9 C high at the cold end.
     - The derivation solves the pair from the BSIM4 currents of its bin,
       which carry the moderate-inversion term that bends V(R0)/T upwards at
       the cold end, and R0 from its card. The kit's value is 6.09e-4 /K,
       never fitted to the judged counts.
     - pytest holds derive_k_tc() to the shipped constant and checks the
       term on known answers; make core-curvature compares predicted and
       simulated V(R0)/T and R0(T) on ptat_core alone; the calibration bench
       prints fit_k_tc beside k_tc for information; cal_error_55 attempted
       again.
   * - FC-2
     - serious
     - ptat_core's VBN leg drew 10 nA and drove no device, and the core bench
       loaded VBN with devices the loop does not have.
     - Leg and port removed from ptat_core, oneshot and sunchill_osc. The core
       bench loads VBP with copies of every device that the comparator and
       one-shot hang on it.
     - whole bench power_uw at tt (0.163 uW before, 0.138 uW after on the
       schematic); core bench start_ms at every corner.
   * - FC-3
     - serious
     - Kit mismatch spread the 27 C frequency by 11% (σ) at tt, with the
       core mirror and the pair dominating.
     - Pair units W = 16 um, L = 8 um in a common-centroid row, each mirror
       device two units of W = 4 um, L = 16 um, interdigitated. I0 spreads
       by 3.1% (σ) at tt over 20 samples of the core bench, against 8.4%.
     - Own rows cal_error_mismatch (8 samples at tt, 1.5 C) and
       startup_frequency (30 samples at ss_cold, 10 kHz); make mismatch, 30
       samples at each corner, recorded in the design notes.
   * - FC-4
     - minor
     - core.supply_drift_pct was printed and judged by nothing.
     - Removed. The settling of I0 after each supply step is now a figure of
       its own, step_settle_us.
     - Own row core_step_settle (400 us).
   * - FC-5
     - moderate
     - error_c returned -1.0 when every error was NaN, duplicate temperatures
       were dropped, temperature_c defaulted DONE high and OVERFLOW low,
       two_point_trim took negative and over-range counts, and loop_run took a
       waveform that stopped short of its span.
     - Each raises. DONE and OVERFLOW are required arguments, and counts
       must lie in 0 to 65535.
     - pytest cases in tests/cases (bad_calibration_inputs.json and the
       osc_*.txt waveforms).
   * - FC-6
     - minor
     - The README quoted K_TC fits that no run made and described settling
       loosely, the set-up needed a manual pip step, the demo ran its points
       in turn, and the loop fixture was written out four times.
     - Figures from runs only, the settling check described as it is, make
       test and make demo install numpy and pytest into build/venv, the demo
       runs its points at once, and benches/loop_fixture.spice serves every
       whole-loop deck.
     - make test and make demo from a clean clone, as a user with an empty
       HOME and no pytest.
   * - RV-1
     - serious
     - The core bench read the start-up leg through a device probe, which the
       extraction renumbers, so every core figure would be void on the drawn
       core.
     - Every core figure comes from ports or named nets. The injector is read
       through a replica driven by the core's ARM and VPM nets, and stability
       is judged from I0 after 10 us supply steps.
     - core bench on the extracted core at every corner; own rows
       core_step_overshoot (10%) and core_step_settle (400 us).
   * - RV-2
     - serious
     - no_pair_cascodes patched the schematic only, so with the layout key set
       the unchanged layout was simulated and the slip went uncaught.
     - The patch changes the schematic and the layout script alike, so LVS
       still matches and the extraction carries the slip.
     - fault no_pair_cascodes against core_supply, on the extracted core.
   * - RV-3
     - serious
     - A conversion at WINDOW = 6 is 3.5 to 4 ms of simulated time, and the
       control is about 2,300 MOSFETs, which stopped on 'timestep too small'
       at the whole bench's tolerances.
     - The conversion has its own deck (benches/conversion_fixture.spice,
       written by benches/whole.py) with tolerances for logic, START once the
       loop has settled and a stop at DONE. The gate-level netlist runs
       through d_cosim at every corner, and the kit's standard cells as
       transistors at tt for the power rows.
     - whole bench at every corner (rows conversion_done, conversion_count)
       and at tt with standard cells (cells_conversion_done,
       cells_conversion_count, power_tt); make conversion-corners, recorded
       in the design notes. The standard-cell conversion gives no valid
       count in ngspice, so those rows stand open.
   * - RV-4
     - moderate
     - A slip that the core and loop benches see as well is fitted away, so
       it would move no row.
     - The planted slip bias_leg_on_r0 returns the VBP bias leg's pair copy
       to the top of R0 instead of ground, in the schematic and the layout
       script alike. The core bench sees a smaller I0 and the fit follows
       it, but the comparator and one-shot bias falls with it, which only
       the whole loop sees.
     - fault bias_leg_on_r0 against model_agreement (1.85% to 2.22% over the
       three corners in the CI run).
   * - RV-5
     - moderate
     - A count enable that bypasses the window synchroniser only shifts both
       window edges in zero-delay simulation, so a check within one count
       never sees it.
     - The logic bench's reference predicts COUNT, DONE and OVERFLOW exactly
       from the observed OSC and CLK_REF edges, with the synchronisers'
       latency, and checks the first and last divided edge at which COUNT
       moves.
     - fault count_enable against logic_bench (128 errors in the CI run, 0
       without the patch). Superseded by CR-2 in Section 4, since that
       reference copied the control's latencies.

4. Review of the drawn core, the control and the whole conversion
=================================================================

The landed design was reviewed again by reading and by runs outside CI. The
findings on the control, its bench, the power rows and the CPU budget are
given below with their fixes and the runs that cover them, together with
the core's part of PR-3 and PR-5 from the review of the plan for the
repairs. CR-7 (the on-chip reference) and the reference and power-down parts
of PR-3 and PR-5 are not yet covered.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - CR-1
     - serious
     - The window closed only once counting was acknowledged, so a late
       acknowledge lengthened it without a flag: 15 to 24 cycles for WINDOW
       0 to 3, and COUNT 8, 5, 3 and 3 against 11 with OSC starting 0.5 to
       2.5 ms after START.
     - The control proves the oscillator domain alive (request answered,
       withdrawn and answered again) before it opens the window, and the
       window ends on its 2^W-th cycle whatever the answer does. Each wait
       gives up after 256 CLK_REF cycles with DONE and NOOSC high and COUNT
       zero. WINDOW below 4 is raised to 4, as the pin tables state.
     - logic bench on the RTL and the routed netlist: every WINDOW from 0 to
       15, oscillators 0.5, 1.0 and 2.5 ms late, no oscillator, restarts,
       both ends of the counter range (logic_bench, 0 errors). The first
       control gave 36 errors on the same bench (design notes, Section 3.1).
   * - CR-2
     - serious
     - The logic bench's reference copied the control's latencies and judged
       the window against itself, and the harness moved on when the
       reference finished, so CR-1 passed. count_enable was caught only on
       edge timing, and a valid three-flop synchroniser would fail.
     - Expectations come from the pins: window exactly 2^W cycles (request
       net on the RTL, COUNT to the cycle with fast oscillators on both
       views), COUNT within one of f/4 times the window, DONE within
       (2^W + 24)·Tref + 64·Tosc, waiting on the design's DONE with a
       time-out. The benches also run on the routed netlist with the kit's
       cell models, and a crossing check of the routed netlist
       (sunchill/crossings.py) requires every flop fed from the other domain
       to feed only a second flop of its own.
     - count_enable against logic_bench through 18 crossing errors; the
       three-flop variant (tests/cases/three_flop_window_sync.patch) passed
       the RTL and routed-netlist benches with 0 errors, run once (design
       notes, Section 3.1). signoff's own crossing check serves only a
       configuration of kind block, so the project's check stands in, with a
       'tool:' row in signoff/pending.
   * - CR-6
     - serious
     - power_tt stood open because the control's cells cannot be clocked by
       the loop's OSC in ngspice.
     - Two transistor-level runs joined at OSC: the d_cosim conversion for
       the analog loop, and the control's cells with diffusion areas
       (flow/cell_areas.py) under gear on a PWL replay of its OSC, whose DONE
       and COUNT must equal the d_cosim ones. The loop-clocked conversion
       stays a listed miss.
     - whole bench at tt: own rows replay_done and replay_count, power_tt
       and power_stretch; make conversion-corners at every corner (design
       notes, Section 6.3).
   * - CR-3
     - moderate
     - model_agreement was judged only at -40 and +40 C, two of the three
       fit temperatures, and the fitted delay was unphysical (ε = -0.112,
       τ_fixed = 6.6 us against a loop delay of 1.8 to 2.2 us).
     - The model's period is C0·VREF/(p·I0(T)) + a + b/I0(T), with a and b
       fitted by least squares over five loop-bench runs from -40 to +40 C
       and the residual printed. README, datasheet and model state this one
       law.
     - model bench at every corner: model_agreement at ±40 C, own row
       model_agreement_off_fit at -20, 0 and +30 C (1%). On the first-cut
       core the fitted delay was 2.25 to 1.81 us at tt against 2.24 to
       1.80 us read from the loop bench; on the redrawn core it is 2.31 to
       1.80 us with a residual of 0.0065 us (design notes, Section 5).
   * - CR-4
     - moderate
     - bias_leg_on_r0 was caught only through a blind spot of the model's
       fit, while its direct effect (I0 at 6.59 nA against 10.02 nA) was
       judged by no row.
     - An own row holds I0 at 27 C, typical, to 9 to 11 nA, and the fault
       is declared against it. It still moves the model's I0_REF.
     - the fault against core_i0 in CI (core bench, extracted core).
   * - CR-5
     - serious
     - The start-up injector conducted through coupling from a rising
       supply. Through a 100 ms ramp the core stayed below 1 pA until the
       ramp ended.
     - A start that acts on the supply's level: the injector runs while the
       bias legs are off or while V(R0) shows less than about 0.6·I0, and
       every flag is read from a core node by a gate only (design notes,
       Section 8.2).
     - own row core_start_final on the core alone at every corner (ramps of
       1 us, 1 ms, 10 ms and 100 ms, a sag to 1.0 V, EN rising, 1.5 ms);
       core_start_mismatch over 8 samples at every corner in CI and 30 in
       make mismatch; the same cases at the six crossings, outside CI.
   * - CR-8
     - moderate
     - 2.64 C/V at tt, two thirds of it from the capacitance of the W = 64 um
       pfet cascodes on ICHG and 0.56 C/V from the comparator's uncascoded
       tail.
     - Cascodes M7, M8, M17 at W = 8 um, L = 0.25 um; the comparator tail
       cascoded with a bias made from VBP inside the comparator (design
       notes, Sections 8.1 and 8.3).
     - supply row at every corner and own row supply_budget (1.5 C/V) at
       every corner; no_pair_cascodes still fails core_supply.
   * - CR-9
     - minor
     - The documents held the control within its 20 nA line from a replay
       without wire capacitance, and read core_step_overshoot as I0's move.
     - Power figures stated as lower bounds; the row names its measure.
     - documents only
   * - PR-3 (core)
     - serious
     - An injector that conducts whenever the core is off contradicts a
       standby of leakage only, and cutting it with EN makes EN rising a
       start event that no row covered.
     - ptat_core has EN. With EN low the mirror, pair, VBP and injector are
       held off; with EN high and the core off the injector conducts.
     - own rows core_inject_off (held-off injector at least 1 nA over 1.5 to
       1.95 V, 8 samples at every corner), core_en_low (1 nA), and the EN
       case of core_start_final and core_start_mismatch.
   * - PR-5 (core)
     - moderate
     - EN added to the schematic alone would break LVS and every bench, and
       the circuit fault patches would stop applying.
     - The EN devices came with the start-up redesign, in the schematic and
       the layout script together, and the fault patches were rebased.
     - ptat_core.toml at SIGNOFF PASS; no_pair_cascodes, bias_leg_on_r0 and
       missing_via caught in CI.
   * - PR-4
     - serious
     - CI already took 72 to 135 CPU-minutes, and new rows could push it past
       its 30-minute aim.
     - Each new row is costed before it is added, and the CPU time of every
       bench of the CI run is kept in the design notes.
     - design notes, Section 7; the CI wall time in the README.
