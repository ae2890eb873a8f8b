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

The loop runs at half the output amplitude. Each output (iout_i from MCBTA2,
iout_q from MCBTA1) is two z copies in parallel, while the loop copies and each
detector input are one copy, so the pairs and the class-A conveyors carry 0.5 uA of
signal when the outputs give 1 uA. R1 is 57 kOhm (rppd, 0.5 by 108 um), which makes
|I/Q| = 1/sqrt(gm1 R1) equal to 1, and C2's series zero is 5 kOhm (0.5 by 9.5 um)
against the lag of OTA2 and of the drawn wiring. MCBTA2 has no n copy, so n2, held
at p1's level by six R1 units, carries no signal current.

An amplitude detector rectifies copies of both outputs and compares them with a
reference derived from the 1 uA iref input. An AGC error amplifier integrates the
difference on cmim with an rppd zero and trims MCBTA2's tail current, at a fast
speed during wake-up and a normal speed once READY is asserted. The fast speed has
8/3 of the normal transconductance on half of the zero resistor, so it crosses
about 40 % higher and its zero and integrator mode are twice as fast; the
normal speed keeps the whole resistor, whose own capacitance holds the detector's
ripple at f0 off the trim (note The AGC's fast speed on transistors). A SystemVerilog
sequencer on the digital supply runs power-down, bias start, a kick, growth, trim
and READY, and flags a timeout. Every control crosses between the supplies through a
level shifter, and a power-on reset on dvdd holds the sequencer during the first
supply ramp. After dvdd has collapsed and returns, it can fail to fire, so pd must be
held high while dvdd comes back.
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

The figures in this datasheet come from the sign-off run of commit 18a56a7
(``signoff run`` on signoff/osc_core.toml and signoff/quadosc.toml, on an 8-core
host), unless a paragraph names another run. In that run osc_core is its extracted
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
     - power-down, high is off; also the sequencer's asynchronous reset; hold high
       while dvdd ramps after a supply loss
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
typ. READY rises 26.1 to 26.6 us after each of the osc bench's three releases at
typ, 23.6 to 25.0 us at slow and 24.6 to 25.0 us at fast, against 50 us. The wake
bench watches one release for 80 us at the two far crossings of the corners'
ranges: READY rose once, 26.1 us after the release at ff, 1.32 V, -40 C (R and C
bcs) and 36.6 us after it at ss, 1.08 V, 85 C (R and C wcs). Before READY the
outputs overshoot after the kick and the growth phase, to 9.3 to 9.6 uA peak at typ,
6.0 to 6.3 uA at slow and 12.9 to 13.0 uA at fast (the osc bench's largest output
before READY, wake_peak_ua). The fast AGC then pulls them back, and from READY on
the envelope stays within 1.5 % of its settled value. The overshoot is an open item
(Section 10).

The agc_fast bench holds the AGC at its fast speed on transistors (cgm_bias, the
extracted osc_core, amp_detector and agc wired as in quadosc, the sequencer's lines
driven) and steps iref by 2 %. The envelope's peak to peak 25 to 35 us after the
fast speed takes over was 0.18, 0.37 and 0.12 % at typ, slow and fast and 0.008 %
at ff, 1.32 V, -40 C; 20 to 30 us after the step it was under 0.008 % everywhere.
The step overshot its new level by 7.3 % at typ, 13.0 % at fast and 12.2 % at ff,
-40 C, and not at all at slow.

A step of iref moves the amplitude target, and the envelope leaves the amp_good
window while it follows: after the osc bench's +10 % step READY fell 6.1 us later
and rose again 10.0 us after that at typ (6.6 and 11.0 us at slow), and stayed high
at fast. The AGC of commit 2305df1, before the fast speed was changed, did the same
at typ and slow (``signoff sim`` of the osc bench with that AGC).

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
states it; the values at the other corners are printed only (39.5 uA at slow and
78.3 uA at fast).

The osc bench also prints the second and third harmonics and the mean of each output
over the settled window, given in the following table. The class-A conveyors make
most of the second harmonic and the pairs the third, and the slow corner has the
most of both because of its temperature rather than its headroom (note THD at fast
from the conveyor inputs, attempts 4 to 6).

.. list-table::
   :header-rows: 1

   * - Corner
     - H2 (%), I and Q
     - H3 (%), I and Q
     - Mean (uA), I and Q
   * - typ
     - 0.34, 0.44
     - 0.54, 0.61
     - +0.088, +0.028
   * - slow
     - 0.50, 1.03
     - 0.55, 0.67
     - +0.164, +0.061
   * - fast
     - 0.17, 0.13
     - 0.46, 0.48
     - -0.053, -0.036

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
The quad_mm band (mean less and plus 3 sigma) in the run is given in the following
table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean - 3 sigma (deg)
     - Mean + 3 sigma (deg)
   * - typ
     - 0.59
     - 1.33
   * - slow
     - 1.13
     - 2.16
   * - fast
     - -0.36
     - 0.26

Every pair_ac sample held its loop rows, the worst being 1.22 in GROW, 0.84 at the
lowest trim and 1.24 at the highest, all at slow. Every ready_mm sample met both
rows. READY rose 24.1 to 30.1 us after the release at typ and 23.1 to 39.6 us at
slow, against 50 us, and ready_mm_amp read 1.1 to 5.2 % at typ and 2.7 to 5.3 % at
slow, against 10 %.

Each block's shortest bench ran once at six crossing corners between the signed-off
ones (slow hot, fast cold at 1.08 V, R and C wcs hot and bcs cold, both supplies
apart), and the whole circuit on supply ramps of 1 us and 100 us with pd low, by the
script of ``make crossings`` on commit fc82b0d. Every row that a block bench judges
was met at every crossing, the pd bench included, which now finds its operating
point at every one of them. The loop's zero-phase frequency spanned 0.784 to
1.162 MHz, READY stayed low until a normal wake-up had finished on every ramp, and
no run failed. doc/crossings.rst has the runs. ``make crossings`` was not rerun on
the AGC of commit 18a56a7; the whole circuit's wake-up at the two far crossings
(ff at 1.32 V and -40 C, ss at 1.08 V and 85 C) is now judged in every sign-off run
by the wake bench (Section 3).

6 Power-down
============

With pd high every current path is off and the outputs are high impedance. The
logic stack nodes of the detector and the AGC that would float in power-down are
clamped (near_2 and good_3 of the detector to vdd, pr_n and fs_n of the AGC to vss),
so that the operating point of the pd bench is defined. The pd bench holds the whole
circuit in power-down with dvdd at 1.08 and 1.32 V. In the run it read 146.6 nA at
fast (ff, 1.32 V, 85 C) with dvdd at either end, against 200 nA. idd_pd is judged at
fast alone, where the specification states it, so the run holds no other corner.
The pd bench now finds its operating point at every corner. A separate run of it
at typ and slow on the design before the AGC change of commit 18a56a7 (``signoff
sim`` of commit fe02ffe) read 4.2 nA
at typ and 0.18 nA at slow with dvdd at either end, and it solved at all six
crossing corners (Section 5). iref is sunk in every state and is not counted.

7 Layout
========

osc_core (the two MCBTAs with C1, C2, R1 and the n2 reference) is drawn by
layout/osc_core.py with KLayout's PCells of the kit: common-centroid input pairs,
mirrors and copy groups with dummies, R1 among the n2 reference units, C1 and C2 side
by side, guard rings and substrate ties, ports on metal. It holds 129 devices in
132.2 by 268.1 um (35,444 um2). In the same run its own configuration passed DRC
with no violation, LVS with 129 devices and 16 ports matched and the layout fault
(a crossed input pair, caught by LVS), and core_quad on the extraction read 0.97,
2.54 and -0.67 degrees at typ, slow and fast. The project's own check of the kit's
LU.b rule and the wide-metal spacing rules, run by ``make check``, found 0
violations. Figure 5 is the layout.

.. figure:: osc_core_layout.png

   Figure 5. osc_core layout, 132.2 x 268.1 um (``make layout-png``).

The other analog blocks and the sequencer are not drawn yet, so the macro's area is
not stated.

8 Behavioural model
===================

model/quadosc.va, compiled by OpenVAF, holds the oscillator as two integrators on the
nodes n1 and p2 with finite transconductances and node conductances, R1 and its node
capacitance at p1, C2 with its series zero, a first-order lag on each transconductance
and on each conveyor, and pairs that steer at most their tail current. The detector
acts on the continuous envelope sqrt(I^2 + Q^2) through its own pole, two comparator
filter poles and the window comparators with hysteresis and the iref floor; vref
follows iref through its own pole. The AGC drives the node vc through its
transconductance at each speed, delayed by the OTA's own lag, with the zero
resistor, the integrating and the ripple capacitance, and a smooth V-to-I around
its preset. The trim current reaches MCBTA2's tail through a further lag, tlag,
that stands for what no block bench shows (the detector's and the core's envelope
response); it was set once, at typ, beside the agc_fast bench on transistors (note
The AGC's fast speed on transistors). A second module, quadosc_agc_loop, holds the
same AGC around an envelope plant for an AC run of the loop gain.

The model bench (benches/model.py) takes every parameter from block benches run at
the same corner through the sign-off's netlist: cgm_bias into its consumers' port
diodes; AC runs of the extracted osc_core that drive w1, p1 and p2 in turn at the
loop's zero-phase frequency, with MCBTA1's loop current read from its detector
copy (the loop copy sits on n1, and the detector copy is of the same size); a
transient of amp_detector on quadrature inputs and the pole of its vref node; the
agc block's transconductance and its phase at 100 kHz (the OTA's lag, as two equal
poles), admittance at vc and V-to-I. The model then wakes with
the sequencer in d_cosim, and quadosc on transistors runs from a release to 12 us past
READY. model_freq compares the two frequencies over the cycles of RUN. For agc_pm the
envelope plant (growth rate per tail current and the amplitude's own compression) is
read from two runs of the model with the tail held 5 % above and below its settled
value, and the loop gain of quadosc_agc_loop gives the phase margin at each speed.
The growth rate is read from the growing run up to its first swing above the
window, and the decay rate from the decaying run's last swing above it on. The
model also runs the agc_fast bench's timeline (the fast speed held, a 2 % iref
step) and prints its figures beside those of the transistors. The model's
defaults in model/quadosc.va follow the model bench at typ, all but tlag.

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
     - 0.9666
     - 0.9405
     - 2.78
     - 56.2
     - 50.1
     - 88.6, 126.7
   * - slow
     - 0.8033
     - 0.7886
     - 1.86
     - 57.0
     - 51.3
     - 95.4, 137.4
   * - fast
     - 1.1461
     - 1.1095
     - 3.29
     - 55.5
     - 48.2
     - 82.9, 116.4

The model runs above the transistors by 1.9 to 3.3 % at every corner. The fast
speed at fast has the least phase margin, 3.2 degrees above the 45 degree limit.
On the agc_fast timeline the model's step overshot 15.9, 8.7 and 23.0 % at typ,
slow and fast against 7.3, none and 13.0 % on transistors (model_fast and the
agc_fast bench in the same run), so the model's loop is the less damped of the
two. The model wakes later than the transistors: READY came 29.6, 30.6 and 30.1 us
after the release on the model against 26.1, 23.6 and 24.6 us on transistors at
typ, slow and fast in the same runs (wake_model_us and wake_tran_us), because the
kick and the recovery from it are large-signal events that the model's tanh pairs
and first-order lags follow only roughly. The model serves the AGC loop and the
sequencer's bench; a wake-up time that matters is taken from transistors.

The wake-up sweeps (``make sweeps``) run the model bench at the three corners and at
typ with vdda at 1.08 and 1.32 V, and then wake the model with the sequencer at dvdd
1.08 and 1.32 V, every bias current scaled by 0.8, 1.0 and 1.2, and iref at 0.9, 1.0
and 1.1 uA. ``make sweeps`` was not rerun on this design, so its table
(doc/model_sweeps.rst) and the figures here are from the 90 runs on commit 1d6b74e's
design, before the core ran at half the output amplitude and before the model
carried the OTA's lag, vref's pole and tlag. There every run met the
wake-up limits: READY came 20.6 to 43.1 us after the release and the amplitude at
READY was within -6.8 to +3.6 % of its final value, which followed iref from 0.84
to 1.10 uA.

9 Sequencer
===========

rtl/wake_sequencer.sv runs on dvdd. Its testbench (benches/sequencer_tb.py) runs it
in d_cosim beside the model and the transistor power-on reset: a wake-up after a
supply ramp with pd low, a short and a long loss of amp_good, a pd pulse of 150 ns
while running, and the timeout with iref open and its re-kick. An Icarus test drives
unknown and random inputs through four resets and counts unknown outputs. The stock
OpenROAD flow (``make flow``, flow/) places and routes it at the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate on a
2 MHz clock, and each corner is timed again on the routed layout. In the run the
testbench passed all 42 of its checks, the reset test found no unknown output in 7,392 samples over 121 cycles of RUN and 58
of timeout, and the routed sequencer had setup slack of 399.26 and 399.69 ns and hold
slack of 0.281 and 0.118 ns at slow and fast, with no routing, antenna, slew,
capacitance or fanout violation. The setup slack is set by the input and output
delays of 100 ns against the 500 ns period, not by logic depth. The router skips via
enclosure rules that it cannot read from the kit's technology LEF, so its count of 0
does not cover them; the flow's own KLayout DRC and LVS were not run.

10 Unmet and open items
=======================

Every row of the specification and of the project is met in the run, and the two
stretch rows that are missed (quad_mm_fine and thd_low) stand for project budgets
below. The open items are on signoff/pending and are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Item
     - Figure in the run
     - Reason
   * - wake_peak
     - 9.3 to 9.6 uA at typ, 6.0 to 6.3 uA at slow, 12.9 to 13.0 uA at fast
       (osc bench); 8.5 to 10.6 uA at typ and 5.3 to 7.0 uA at slow (ready_mm)
     - Largest output before READY against the project's budget of 1.5 uA, so its
       row is not added. GROW ends 2 to 3 clocks after amp_near, while the kicked
       envelope grows fast. An analog release of GROW brought it to 1.2 to 2.2 uA
       on a copy of the design but cost one typical ready_mm sample 11.5 % of
       amplitude after READY, so it was not adopted (note Output peak before READY).
   * - four_phase_outputs
     - not built
     - The specification names four-phase outputs (iout_ib, iout_qb and the phase4
       input) as later work.
   * - band_100k_to_1m
     - not built
     - The specification names a tunable band from 100 kHz to 1 MHz as later work.

The project's budgets are met in part. The following table gives each budget with
its figure in the run.

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - Budget
     - Figure in the run
     - Status
   * - THD under 0.5 %, H2 and H3 each under 0.3 %
     - 0.54 to 1.28 % (thd_low), worst on iout_q at slow; H2 0.13 to 1.03 %,
       H3 0.46 to 0.67 %
     - not met
   * - 3-sigma quadrature band inside 1.5 degrees
     - mean plus 3 sigma 2.16 degrees at slow (quad_mm_fine)
     - not met
   * - idd_active under 52 uA at typ, so that the four-phase copies fit
     - 56.8 uA
     - not met
   * - Output peak before READY at most 1.5 uA
     - 6.0 to 13.0 uA (wake_peak above)
     - not met
   * - Quadrature error within 1 degree at every corner
     - 0.34, 0.80 and -0.67 degrees (quad_fine)
     - met
   * - I/Q imbalance under 3 %
     - 0.34 to 0.89 % (iq_imbalance)
     - met
   * - Wake-up under 45 us on every ready_mm sample
     - 23.1 to 39.6 us
     - met

The other analog blocks and the sequencer are not drawn, so no extracted figure
covers them and the macro has no outline yet.
