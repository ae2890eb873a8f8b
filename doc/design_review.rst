.. ==============================================================================
.. design_review.rst  design-review findings and their cover
.. ==============================================================================

==================================
quadosc design review and coverage
==================================

1 Findings of the plan review
=============================

The plan was read by four reviewers before any circuit existed. The table below
gives each finding with its severity, what the design does about it and the
bench or run that exercises it. A finding whose cover is not built yet is listed
in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 10 40 30

   * - No.
     - Severity
     - Finding and fix
     - Covered by
   * - 1
     - blocker
     - An AGC released at a high gm2 preset overshoots READY by a factor of two.
       grow is separate from the AGC, which is held at its preset until
       amp_near (85 %) and then runs in fast mode until amp_good has been held
       4 cycles. READY then waits for amp_good held 8 cycles at normal speed
       (state SETTLE). The timeout re-presets the AGC before it kicks again.
     - osc: wake and wake_amp after every release
   * - 2
     - blocker
     - Grounded R1 leaves p1 and n1 at vss. A standing icm of 6 uA into p1
       lifts both to about 0.3 V, and a 1 uA copy into six R1 units sets n2.
       Power-down and BIAS short n1 to p1 and p2 to n2 (hold).
     - osc prints p1_v, n1_v, n2_v; pair_ac prints every input level
   * - 3
     - serious
     - Excess I-to-Q lag from the conveyor and mirror poles. MCBTA2's poles
       sit above 100 f0, and a 3 kOhm rppd in series with C2 puts a zero near
       60 f0 that cancels the remaining lag of OTA2.
     - pair_ac prints lag_integrator_deg and lag_ota2_deg; rows quad, quad_mm
   * - 4
     - serious
     - A probe at w1/fb2 measures the oscillation loop. The loops bench
       measures the all-pass loop at n1/fb1 and prints the oscillation loop's
       zero-phase gain apart. The class-A conveyor of mcbta has no local
       feedback loop, so there is no conveyor loop to measure.
     - loops: row loop_pm
   * - 5
     - serious
     - The instantaneous envelope ripples with quadrature error and
       imbalance. Every figure uses the per-cycle envelope.
     - meas tests of the flat envelope; row agc_step
   * - 6
     - serious
     - The AGC crossover must stay within a narrow band at every corner. The
       AGC's transconductance follows the constant-gm bias, like the plant. The
       plant turned out to leak (an envelope time constant near 8 us), so the
       normal crossover was raised from the plan's 35 to 55 kHz to 75 to 93 kHz
       by the agc bench's estimate, with the zero at a fifth of it. The model
       then showed the fast speed short of margin (41.7 degrees at typ) with the
       ripple pole at its crossover, so the drawn ripple capacitor was removed
       (the note on the AGC phase margin at the fast speed).
     - row agc_step at every corner; row agc_pm (model) at both speeds
   * - 7
     - serious
     - Controls crossing from dvdd to vdda without a shifter. Every control
       crosses through level_up or level_down.
     - row idd_pd at dvdd 1.08 V and 1.32 V
   * - 8
     - minor
     - THD of a plain pair at high gm/ID. The input pairs run at gm/ID 12 at
       typical.
     - rows thd, idd_active; thd_low printed
   * - 9
     - minor
     - With iref missing, comparator offset decides amp_good. Both
       comparators have an absolute floor. The iref_open bench (the whole
       circuit, one release, iref open, run outside CI with ``signoff sim``)
       kept READY low to 117 us and raised TIMEOUT 100.6 us after the release
       at typ, slow and fast (schematic). With no reference, amp_near never
       rises, so the sequencer stays in GROW with the AGC at its preset, and
       the outputs grow to 2.5 to 3.5 uA peak at typ (half their
       peak-to-peak over 90 to 100 us) until the timeout re-presets them.
     - detector bench prints amp_good with iref open; iref_open bench
   * - 10
     - minor
     - Frequency extremes lie at R wcs hot and R bcs cold.
     - crossing runs of stage 2 (pending)
   * - 11
     - minor
     - No bench for short pd pulses or the re-kick after the timeout. The osc
       bench releases three times.
     - osc: wake and wake_amp per release; sequencer bench (pending)
   * - 12
     - serious
     - MCBTA2's n copy would put signal into n2. Its n copy goes to vdd.
     - pair_ac per-stage lag; rows quad, quad_mm
   * - 13
     - serious
     - The DC window of n1 at slow. The sinks on n1 and p2 are long-L and not
       cascoded, and the levels at slow are printed by pair_ac.
     - pair_ac at slow; rows amp, thd at slow
   * - 14
     - serious
     - An open w1/fb2 loop lets offsets push OTA2 to a rail. pair_ac closes
       the loop at DC through a 1 kH inductor and injects through 1 F.
     - pair_ac prints its operating points; row quad_mm
   * - 15
     - minor
     - A 10 MOhm iref source leaks 5 % of the target. Benches use 100 MOhm.
     - rows amp_typ, freq

2 Cases of the second review
============================

The second review gave four cases, read against the plan without simulation.
Each was run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30

   * - Case
     - Finding and fix
     - Covered by
   * - 1
     - Mismatch can leave the loop below unity in GROW. With the plan's 15 %
       grow, the pair_ac bench with bench bias showed a worst sample of 0.885
       at typical among 30 (zero-phase gain sigma 8.6 %). grow now adds 0.9 uA
       to the 1.0 uA preset of itail2, the AGC trim spans 0.5 to 2.0 uA of
       itail2, and pair_ac takes its bias from cgm_bias. In the signoff run at
       typical, the worst of 30 samples reads 1.24 in GROW, 0.80 at the lowest
       trim and 1.28 at the highest (schematic). The same rows run at fast; at
       slow ngspice finds no operating point for 13 of the 30 samples, so
       that corner is on the pending list.
     - project rows loop_start, trim_low, trim_high (pair_ac, 30 samples at
       typ and fast); pair_ac at slow (pending)
   * - 2
     - Detector ripple can fill the amp_good window. A second filter
       (830 kOhm and 1 pF, about 190 kHz) feeds only the comparators, outside
       the AGC loop. The detector bench reads 0.45 to 0.78 % peak-to-peak
       ripple at the comparator input over the three corners (schematic).
       The ready_mm bench releases 5 whole-circuit mismatch samples at typ:
       READY rose on every one, 21.1 to 49.6 us after the release, but on 2
       of the 5 the outputs were more than 10 % from 1 uA after READY (worst
       25.7 %), with the detector reading inside its window (schematic,
       signoff sim). The case stays open for the amplitude.
     - detector bench ripple figures; project rows ready_mm (met) and
       ready_mm_amp (missed, pending)
   * - 3
     - The sequencer had no reset on a supply ramp with pd low. A power-on
       reset on dvdd is ORed with pd into the sequencer's asynchronous reset.
     - por_start bench; the whole-circuit ramp with pd low (pending)
   * - 4
     - The circuit never ran with vdda and dvdd apart. The shifter bench
       toggles both shifter types with the supplies at 1.08/1.32 V and
       1.32/1.08 V in every process corner and at -40 and 85 C.
     - project row shifter_delay

3 Findings of the review for the drawn core and the model
=========================================================

A third reading of the plan for the drawn core and the model gave five more
findings. The table gives each with what was done and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 10 40 30

   * - No.
     - Severity
     - Finding and fix
     - Covered by
   * - 16
     - blocker
     - Once osc_core is simulated as its extracted layout, a circuit fault in
       its schematic is no longer simulated, so it cannot be caught. The
       circuit fault moved to cgm_bias, which stays schematic: its start-up
       capacitor tied to vss instead of vdd, so a supply ramp with pd low no
       longer lifts the start node.
     - the faults check of signoff run (row bias_start)
   * - 17
     - serious
     - THD at fast cannot be mended by a re-bias. The conveyor input is now
       level-shifted: the gate of the conveyor diode and its p and n copies
       sits 1 uA times 88 kOhm below w, so the cascodes of the copies that
       feed w leave triode at fast, while casn and the slow bottom devices
       keep their levels. The note on THD at fast from the conveyor inputs
       gives the three attempts.
     - row thd at every corner on the extracted core
   * - 18
     - serious
     - A model frequency compared with a core without the AGC compares the
       parameters with themselves. The model bench takes its transistor
       frequency from quadosc whole, from a release to 12 us past READY, and
       the model's own AGC sets its loop gain. The circuit fault that moves a
       model figure shortens the AGC's zero resistor, which moves agc_pm and
       leaves the frequency alone.
     - rows model_freq, agc_pm; the fault agc_zero_short
   * - 19
     - serious
     - CI's CPU time grows past its budget with the stage 2 benches. The
       transient tolerances were set by a comparison on the osc bench, the
       pair_ac bench solves its operating points from a full starting guess,
       and the circuit fault was aimed at a bench of seconds. The README gives
       the CPU time of the CI run.
     - the CI run recorded in the README
   * - 20
     - serious
     - ready_mm ran at typ only and ended at 60 us, and two samples took
       49.6 us. Both late samples carried the largest DC on one detector
       copy, which the full-wave rectifier reads as amplitude. Each detector
       input now has a DC servo, amp_near reads vdet instead of the twice
       filtered comparator input, and the bench runs each sample to 8 us past
       READY. The notes on late READY and on the output amplitude after READY
       under mismatch give the runs.
     - project rows ready_mm and ready_mm_amp at typ and slow

4 Repairs with the drawn core
=============================

The corners were closed on the shortest bench that shows each case.

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - Case and fix
     - Covered by
   * - pair_ac found no operating point for 13 of 30 samples at slow. A
       transient from power-down started every sample, so the circuits start.
       The bench now starts Newton from every named net's level (generated by
       benches/pair_ac_guess.py) and solves each trim state after a reset;
       every sample at every corner converges in a few iterations.
     - project rows loop_start, trim_low, trim_high at typ, slow and fast
   * - bias_start's operating point came from ngspice's transient fallback at
       slow, because the bench's fixed load currents pulled nodes below ground
       at zero supply. The bench currents now ramp with the supply.
     - row bias_start
   * - READY rose late at slow because the envelope passed through the
       amp_good window for about five cycles on its way down from the GROW
       overshoot, which ended TRIM and left the AGC at normal speed in the
       undershoot. TRIM now needs amp_good held 12 cycles.
     - row wake at slow; tests/test_sequencer.py
   * - Crossing corners and supply ramps were never run. They run with
       ``make crossings``, recorded in the quadosc crossing corners and ramps.
     - doc/crossings.rst

5 Findings of the review for margin, four-phase outputs and the band
====================================================================

A fourth reading covered the plan's later work (margin on the open rows,
four-phase outputs, the 100 kHz to 1 MHz band and the drawn macro) against the
landed design. Each finding is given with what was done and the run or test that
covers it. Findings whose part is not built yet stand in signoff/pending. Rows 26
and 27 came later, from runs of the power-on reset after a supply loss and of
the AGC's fast speed at the far crossings of the corners.

.. list-table::
   :header-rows: 1
   :widths: 4 10 40 30

   * - No.
     - Severity
     - Finding and fix
     - Covered by
   * - 21
     - blocker
     - A common mode fixed near 0.3 V would move the THD failure to fast,
       where the NMOS cascodes into p1, n1 and p2 need 0.39 V. Runs on the
       extracted core showed that the level is a small part of the slow THD:
       42 mV more on p1 removed a tenth of it, and temperature decides the
       rest. The second harmonic comes from the class-A conveyors and the
       third from the pairs, so the loop now runs at half the output
       amplitude (two copies per output), and the level keeps its PTAT slope
       (R1 57 kOhm, p1 at 0.23, 0.32 and 0.41 V at slow, typ and fast). The
       note on THD gives the runs (attempts 4 to 6).
     - row thd at every corner on the extracted core; the osc bench prints
       H2, H3 and the mean of each output
   * - 22
     - serious
     - The inverted copies of four-phase outputs would need a new PMOS diode
       on the MA branch, loaded like gp, or each inverse would lead its
       output by 0.45 to 1.1 degrees at fast. Four-phase outputs are not
       built yet.
     - signoff/pending (four_phase_outputs)
   * - 23
     - blocker
     - A band switched by R1 and the bias resistor must switch C2's zero, the
       conveyor shift resistor, the AGC's zero and its V-to-I degeneration
       with R1. The band's design is not written yet.
     - signoff/pending (band_100k_to_1m)
   * - 24
     - serious
     - A band switched by C1 and C2 banks must scale the detector's DC servo,
       the AGC's zero and every filter capacitor with f0, which brings the
       banks to some 90,000 um2. The band's design is not written yet.
     - signoff/pending (band_100k_to_1m)
   * - 25
     - serious
     - A peak under 1.5 uA before READY cannot be met while GROW ends through
       the synchroniser, 2 to 3 clocks after amp_near, against a growth of up
       to 2e6 per second. An analog release of GROW by amp_near with a small
       kick was run on a copy of the design and brought the peak to 1.2 to
       2.9 uA, but it cost a typical mismatch sample its amplitude after READY,
       so it was not adopted. The note on the output peak before READY gives
       the runs.
     - signoff/pending (wake_peak); the osc bench and ready_mm print the peak
   * - 26
     - serious
     - After dvdd collapses and returns, the power-on reset can fail to fire:
       the falling edge leaves x below ground until junction leakage lifts
       it. The datasheet now asks for pd held high while dvdd returns.
     - datasheet Sections 1 and 2; comment in spice/por.spice
   * - 27
     - blocker
     - The fast AGC speed rang at ff, -40 C and READY fell again at ss,
       85 C; the model lacked the OTA's lag. Shorter copy stacks, a fast speed
       on half of Rz, the model with both lags.
     - rows wake_*, ready_once_*, agc_fast_*; agc_pm
