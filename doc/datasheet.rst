.. ==============================================================================
.. datasheet.rst  quadosc quadrature sine current source, IHP SG13G2
.. ==============================================================================

==========================================================
quadosc: 1 MHz quadrature sine current source, IHP SG13G2
==========================================================

1 Design
========

quadosc is an analog hard macro that delivers two sine currents of 1 uA peak at
about 1 MHz, 90 degrees apart, into nodes held at 0.5 V. It serves as the electrode
current source and the I/Q demodulator reference of a bioimpedance front end. The
oscillator is a current-mode quadrature loop of two modified current backward
transconductance amplifiers (MCBTA): the first is an all-pass stage with R1 (rppd)
at its p terminal and C1 (cap_cmim) at its n terminal, the second an integrator on
C2. With C1 = C2 the loop oscillates where R1 gm2 = C1/C2, at w0 = gm1/C2, so gm1
sets the frequency and gm2 the amplitude condition. A constant-gm beta multiplier on
rppd makes every transconductance track 1/R, so the frequency follows 1/(R C)
without trim.

An amplitude detector rectifies copies of both outputs and compares them with a
reference derived from the 1 uA iref input. An AGC error amplifier integrates the
difference on cmim with an rppd zero and trims MCBTA2's tail current, at a fast
speed during wake-up and a normal speed once READY is asserted. A SystemVerilog
sequencer on the digital supply runs power-down, bias start, a kick, growth, trim
and READY, and flags a timeout. Every control crosses between the supplies through a
level shifter, and a power-on reset on dvdd holds the sequencer during a supply ramp.
All analog devices are sg13_lv, on vdda from 1.08 to 1.32 V, from -40 to 85 C.

::

                 +------------------------ osc_core ------------------------+
   kickout ----->| w1 -> MCBTA1 all-pass --------> MCBTA2 integrator ------>|--> iout_i, iout_q
                 |  ^   (R1 at p1, C1 at n1)  |    (C2 at p2, n2 quiet)     |
                 |  +-- fb2 <-----------------+------ MCBTA2 copy           |--> idet_i, idet_q
                 +----^------------------------------^----------------------+         |
                      | itail1, icm, ibias           | itail2 = fixed + grow + itrim  |
                 cgm_bias (beta multiplier)         agc <--- vdet, vref ---- amp_detector <-- iref
                      ^ kick, grow, pd               ^ agc_run, agc_fast       | amp_near, amp_good
        level_up <----+------------------------------+---- level_down <--------+
            ^                                                   |
   pd, clk -+-> por, wake_sequencer (dvdd) ----------------------+--> ready, timeout

The figures in this datasheet come from one sign-off run, ``signoff run`` of
signoff/osc_core.toml and signoff/quadosc.toml on commit 1d6b74e on an 8-core
host, unless a paragraph names another run. In that run osc_core is its extracted
layout (capacitance only) in every whole-circuit and core bench, the other analog
blocks are their schematics, and the sequencer runs in Icarus through d_cosim.
signoff's own table calls these figures "on the schematic", because every block
but osc_core is a schematic.

2 Pins
======

The macro has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - vdda
     - supply
     - analog supply, 1.08 to 1.32 V
   * - dvdd
     - supply
     - sequencer supply, 1.08 to 1.32 V, independent of vdda
   * - vss
     - supply
     - common ground
   * - pd
     - input
     - power-down, high is off; also the sequencer's asynchronous reset
   * - clk
     - input
     - sequencer clock, 2 MHz; needed for wake-up, READY and the timeout
   * - iref
     - input
     - 1 uA amplitude reference, sunk to vss in every state
   * - iout_i, iout_q
     - output
     - 1 uA peak sine currents into 0.5 V; iout_i leads iout_q by 90 degrees;
       high impedance in power-down
   * - ready
     - output
     - amplitude settled
   * - timeout
     - output
     - no READY within 100 us of a release; held until pd

3 Operation and wake-up
=======================

The sequencer moves through the states below. amp_near is asserted above 85 % of
the target amplitude and amp_good inside a 95 to 105 % window, both with 1 %
hysteresis and both held low while iref is below about 0.27 uA.

.. list-table::
   :header-rows: 1
   :widths: 10 26 40 24

   * - State
     - Entered on
     - Analog
     - Leaves on
   * - OFF
     - pd high (asynchronous)
     - every current path off, AGC at its preset, n1 and p2 precharged
     - pd low, synchronised in 2 cycles
   * - BIAS
     - release
     - bias running, precharge held
     - 4 cycles
   * - GROW
     - BIAS done, or a timeout
     - one-cycle kick into w1, grow adds 0.9 uA to MCBTA2's tail, AGC at its preset
     - amp_near
   * - TRIM
     - amp_near
     - grow off, AGC released at its fast speed
     - amp_good held 12 cycles
   * - SETTLE
     - TRIM done
     - AGC at its normal speed
     - amp_good held 8 cycles: RUN
   * - RUN
     - SETTLE done
     - READY high, AGC at its normal speed
     - amp_good lost for 8 cycles: back to TRIM

If READY has not risen 100 us after a release, timeout rises and stays until pd, and
the sequencer presets the AGC and kicks again. A pd pulse shorter than a clock period
resets the sequencer at once. Figure 1 shows the first wake-up of the osc bench at
typ. READY rises 20.1 to 21.0 us after each of the osc bench's three
releases at typ, 36.0 to 38.1 us at slow and 22.6 to 23.0 us at fast, against 50 us.
The kick drives the outputs to about 4.7 uA peak, the fast AGC then pulls them back,
and from READY on the envelope stays within 3.5 % of its settled value.

.. figure:: plots/wakeup.png

   Figure 1. Wake-up at typ: output currents, pd and READY (osc bench).

4 Electrical characteristics
============================

The table below lists every row of the specification and of the project, with its
limit, the values at each corner, the margin to the nearest limit (negative where the
limit is missed) and the source of the figure. Rows printed by a bench with several
values per corner (both outputs, every release, every sample) show their range.
"extracted core" means the whole circuit or the core on transistors with osc_core
extracted and the other blocks as schematics; "schematic" a block bench on its
schematic; "model" the Verilog-A model; "logic" the sequencer in Icarus; "routed
logic" the sequencer after the stock OpenROAD flow. Stretch rows are printed and gate
nothing.

.. include:: datasheet_rows.rst

The corners are typ (tt, vdda and dvdd 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, rppd
and cmim wcs) and fast (ff, 1.32 V, 85 C, rppd and cmim bcs). Amplitude, frequency,
quadrature error, THD and supply current are taken over the 10 us before the +10 %
iref step of the osc bench, and the amplitude after READY over every whole cycle from
READY to the next event. idd_active is judged at typ alone, where the specification
states it; the values at the other corners are printed only.

Figure 2 shows both outputs at typ over four cycles, and Figure 3 their spectrum.
Figure 4 shows the frequency and quadrature error over the corners.

.. figure:: plots/iq.png

   Figure 2. iout_i and iout_q at typ in the settled window (osc bench).

.. figure:: plots/spectrum.png

   Figure 3. Output spectrum at typ, Hann window over the whole cycles of the settled
   window (osc bench).

.. figure:: plots/corners.png

   Figure 4. Frequency and quadrature error at typ, slow and fast (osc bench).

The plots are generated by doc/plots.py (``make plots``) from the same sign-off run.

5 Mismatch and crossings
========================

Matching is judged on fixed-seed mismatch samples. pair_ac runs the extracted core
with its bias on 30 samples at each corner: quad_mm holds the mean and 3 sigma of the
quadrature error, and loop_start, trim_low and trim_high hold the zero-phase loop gain
of every sample in GROW and at both ends of the AGC's range, so that every sample
starts and the AGC can reach the oscillation condition from both sides. ready_mm runs
the whole circuit on 5 samples at typ and at slow from a release to 8 us past READY.
In the run, quad_mm read -1.72 and -0.90 degrees (mean less and plus 3 sigma) at typ.
Every pair_ac sample held its loop rows, the worst being 1.23 in GROW, 0.83 at the
lowest trim and 1.25 at the highest, all at slow. ready_mm read 24.1 to 35.6 us at typ
and 25.6 to 58.1 us at slow, where sample 4 misses the 50 us limit; ready_mm_amp read
4.9 to 8.3 % at typ and 4.3 to 10.2 % at slow, where sample 5 misses the 10 % limit.
Both stay on the pending list (Section 10).

Each block's shortest bench ran once at six crossing corners between the signed-off
ones (slow hot, fast cold at 1.08 V, R and C wcs hot and bcs cold, both supplies
apart), and the whole circuit on supply ramps of 1 us and 100 us with pd low, by
``make crossings`` on commit 7edd461's design. Every row that a block bench judges was
met there, the loop's zero-phase frequency spanned 0.787 to 1.164 MHz, and READY
stayed low until a normal wake-up had finished on every ramp. The AGC has changed
since (its drawn ripple capacitor is gone, the note AGC phase margin at the fast
speed); its crossing runs were not repeated. doc/crossings.rst has the runs.

6 Power-down
============

With pd high every current path is off and the outputs are high impedance. The pd
bench holds the whole circuit in power-down with dvdd at 1.08 and 1.32 V.
It read 159.3 nA at fast (ff, 1.32 V, 85 C) with dvdd at either
end, against 200 nA. The pd bench finds no operating point at slow with dvdd at 1.08 V (the
transient operating point stops on a time step too small); idd_pd is judged at fast
alone, where the specification states it, so this does not bear on the row, and it
stays on the pending list. iref is sunk in every state and is not counted.

7 Layout
========

osc_core (the two MCBTAs with C1, C2, R1 and the n2 reference) is drawn by
layout/osc_core.py with KLayout's PCells of the kit: common-centroid input pairs,
mirrors and copy groups with dummies, R1 among the n2 reference units, C1 and C2 side
by side, guard rings and substrate ties, ports on metal. It holds 129 devices in
126.7 by 260.6 um (33,009 um2). In the same run its own configuration passed DRC
with 0 errors, LVS with a match and the layout fault (a crossed input pair, caught by
LVS), and core_quad on the extraction read -1.32, -0.09 and -2.53 degrees at typ, slow and fast. The project's own check of the
kit's LU.b rule and the wide-metal spacing rules (``make rules``) finds 0
violations. Figure 5 is the layout.

.. figure:: osc_core_layout.png

   Figure 5. osc_core layout, 126.7 x 260.6 um (``make layout-png``).

The other analog blocks and the sequencer are not drawn yet, so the macro's area is
not stated.

8 Behavioural model
===================

model/quadosc.va, compiled by OpenVAF, holds the oscillator as two integrators on the
nodes n1 and p2 with finite transconductances and node conductances, R1 and its node
capacitance at p1, C2 with its series zero, a first-order lag on each transconductance
and on each conveyor, and pairs that steer at most their tail current. The detector
acts on the continuous envelope sqrt(I^2 + Q^2) through its own pole, two comparator
filter poles and the window comparators with hysteresis and the iref floor. The AGC
drives the node vc through its transconductance at each speed, with the zero resistor,
the integrating and the ripple capacitance, and a smooth V-to-I around its preset.
A second module, quadosc_agc_loop, holds the same AGC around an envelope plant for
an AC run of the loop gain.

The model bench (benches/model.py) takes every parameter from block benches run at
the same corner through the sign-off's netlist: cgm_bias into its consumers' port
diodes; AC runs of the extracted osc_core that drive w1, p1 and p2 in turn at the
loop's zero-phase frequency; a transient of amp_detector on quadrature inputs; the
agc block's transconductance, admittance at vc and V-to-I. The model then wakes with
the sequencer in d_cosim, and quadosc on transistors runs from a release to 12 us past
READY. model_freq compares the two frequencies over the cycles of RUN. For agc_pm the
envelope plant (growth rate per tail current and the amplitude's own compression) is
read from two runs of the model with the tail held 5 % above and below its settled
value, and the loop gain of quadosc_agc_loop gives the phase margin at each speed.

The run gave the figures below. The normal speed is the one held in RUN, the fast
one the one used in TRIM.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (MHz)
     - Transistors (MHz)
     - model_freq (%)
     - agc_pm normal (deg)
     - agc_pm fast (deg)
     - Crossover normal, fast (kHz)
   * - typ
     - 0.9607
     - 0.9454
     - 1.63
     - 79.4
     - 54.7
     - 85.6, 280.4
   * - slow
     - 0.8015
     - 0.7860
     - 1.97
     - 85.5
     - 63.7
     - 54.5, 189.5
   * - fast
     - 1.1391
     - 1.1179
     - 1.89
     - 75.9
     - 58.9
     - 79.6, 258.4

The model runs above the transistors by 1.6 to 2.0 % at every corner. Its wake-up
timing is looser: READY came 33.6, 32.6 and 20.6 us after release on the model
against 20.1, 38.1 and 22.6 us on transistors in the same runs, because the kick and
the recovery from it are large-signal events that the model's tanh pairs and
first-order lags follow only roughly. The model serves the AGC loop and the
sequencer's bench; a wake-up time that matters is taken from transistors.

The wake-up sweeps (``make sweeps``) run the model bench at the three corners and at
typ with vdda at 1.08 and 1.32 V, and then wake the model with the sequencer at dvdd
1.08 and 1.32 V, every bias current scaled by 0.8, 1.0 and 1.2, and iref at 0.9, 1.0
and 1.1 uA, 90 runs on commit 1d6b74e. Every run met the wake-up limits: READY
came 20.6 to 43.1 us after the release and the amplitude at READY was within -6.8 to
+3.6 % of its final value, which followed iref from 0.84 to 1.10 uA. The table is in
doc/model_sweeps.rst.

9 Sequencer
===========

rtl/wake_sequencer.sv runs on dvdd. Its testbench (benches/sequencer_tb.py) runs it
in d_cosim beside the model and the transistor power-on reset: a wake-up after a
supply ramp with pd low, a short and a long loss of amp_good, a pd pulse of 150 ns
while running, and the timeout with iref open and its re-kick. An Icarus test drives
unknown and random inputs through four resets and counts unknown outputs. The stock
OpenROAD flow (``make flow``, flow/) places and routes it at the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate on a
2 MHz clock, and each corner is timed again on the routed layout. In the run the testbench passed all 42 of its checks,
the reset test found no unknown output in 7,392 samples over 121 cycles of RUN and 58
of timeout, and the routed sequencer had setup slack of 399.26 and 399.69 ns and hold
slack of 0.281 and 0.118 ns at slow and fast, with no routing, antenna, slew,
capacitance or fanout violation. The setup slack is set by the input and output
delays of 100 ns against the 500 ns period, not by logic depth. The router skips via
enclosure rules that it cannot read from the kit's technology LEF, so its count of 0
does not cover them; the flow's own KLayout DRC and LVS were not run.

10 Unmet and open items
=======================

Three rows are missed, and each stands on signoff/pending with its figure and reason.

.. list-table::
   :header-rows: 1
   :widths: 16 24 60

   * - Row
     - Figure in the run
     - Reason
   * - thd
     - 2.89 % on iout_q at slow
     - HD3 of the all-pass stage: at slow, p1 and n1 swing down to about 0.15 V
       and leave the NMOS cascodes of the conveyor copies in triode. Three attempts
       are recorded in the note THD at fast from the conveyor inputs; they mended
       fast and typ. The ripple capacitor's removal from the AGC added 0.09 points.
   * - ready_mm
     - 58.1 us on slow sample 4
     - The late slow samples were not split by a diagnostic run. The cause found
       at typ earlier (DC on a detector copy holding the comparators' input below
       the amp_good window) was mended by the detector's input servo; the note
       Late READY under mismatch has those runs.
   * - ready_mm_amp
     - 10.2 % on slow sample 5
     - Core I/Q imbalance, AGC offset and ripple on vdet, split in the note Output
       amplitude after READY under mismatch.

The pd bench finds no operating point at slow with dvdd at 1.08 V, outside the rows
(Section 6). The other analog blocks and the sequencer are not drawn, so no extracted
figure covers them and the macro has no outline yet.
