Transient tolerances of the whole-circuit benches
=================================================

The osc bench took about 14 minutes a corner, and a slower machine did not finish it
within its time-out. ngspice cuts trtol from 7 to 1 for the whole circuit as soon
as an XSPICE device is present (the d_cosim sequencer and its bridges), which
shrinks every step that truncation error sets. ``.option xtrtol=7`` keeps the
default. The osc bench was run at typ with ``signoff sim`` on the schematic core
(before the core was drawn) under four settings. Figures are the osc bench's own,
CPU time is user time on this machine.

===========================  =========  ===============  =====  ===========  ==========  =========  ========
Options (method gear)        CPU (min)  amp I, Q (uA)    f MHz  quad (deg)   THD (%)     wake (us)  step (%)
===========================  =========  ===============  =====  ===========  ==========  =========  ========
reltol 1e-4 (CI, landed)     about 14   0.985, 0.972     1.008  0.16         0.60, 0.77  33.6-34.0  0.12
reltol 1e-4, xtrtol 7        10.5       0.985, 0.972     1.008  0.160        0.60, 0.76  33.6-34.0  0.07
reltol 1e-3, xtrtol 7        6.2        0.982, 0.968     1.008  0.159        0.60, 0.76  33.6-34.0  0.26
reltol 1e-3, xtrtol 7,       3.7        0.979, 0.966     1.019  0.365        0.56, 0.73  36.1-36.5  0.11
chgtol 1e-13
===========================  =========  ===============  =====  ===========  ==========  =========  ========

reltol 1e-3 with xtrtol 7 moves the amplitudes down by 0.3 % and leaves frequency,
quadrature, THD and wake-up as they were, so every bench now runs with it. A larger
charge tolerance was faster still, but it moved the frequency by 1 %, the
quadrature by 0.2 degrees and the wake-up by 2.5 us, and it is not used.

What else sets the steps was read from a 30 us cut of the osc bench at typ (one
release, schematic core, reltol 1e-3 and xtrtol 7): 5,264 accepted and 707
rejected timepoints, 23,861 Newton iterations. Away from the clock, every step sat
at the 10 ns limit. 2,028 of the 2,114 steps under 2 ns lay within 10 ns of a clock
edge, where the two kit buffers in the clock path switch. With the clock held the
same cut took 3,097 timepoints and 7,112 iterations, but the macro then never left
power-down, so that figure only bounds what the clock costs. A 20 ns step limit
cut the run time by 9 %,
and trap integration by 6 %. Feeding the bench clock through 2
kOhm and 20 fF instead of a kit buffer saved nothing.

Once the core was drawn, the same cut on its extracted netlist (284 MOS fingers
and dummies and 867 capacitors, against 117 devices in the schematic) took 99 s
instead of 56 s.

Trapezoidal integration
-----------------------

With the level-shifted conveyor input, the detector's DC servo and the redrawn
core, the osc bench at fast stopped at 101.355 us, 354 ns after the release that
follows the 1 us pd pulse, on a timestep too small with no node named (gear,
reltol 1e-3, xtrtol 7, extracted core). With trap integration and the same
tolerances the same deck ran through, and every bench now uses it. At typ the two
methods gave the same figures within 0.4 % of amplitude (trap 0.977 and 1.014 uA,
gear 0.973 and 1.010 uA), 0.001 MHz and 0.003 degrees (osc bench, ``signoff sim``,
extracted core).
