THD at fast from the conveyor inputs
====================================

The THD row is missed at fast: 2.23 % on iout_q and 1.47 % on iout_i in the osc
bench's settled window (schematic, CI run). The harmonics show the cause. The runs
below are a cut of the osc bench with one clean release and a transient to 50 us,
run with ``signoff sim`` at each corner; the figures are taken over 38 to 49 us
(schematic). This cut is not a committed bench.

Cause
-----

At fast the distortion is second harmonic (HD2 2.06 % of the fundamental on iout_q,
1.24 % on iout_i; HD3 0.31 % and 0.12 %), and both outputs carry a DC offset (mean
-0.38 uA on iout_i, -0.20 uA on iout_q). The conveyor inputs w1 and w2 sit at the
gate-source voltage of the conveyor's NMOS diode, which is only 0.19 V at fast
(0.165 to 0.211 V over a cycle). The z copies that feed them (fb2 into w1, MCBTA1's
w2 copy into w2) sink through NMOS cascodes whose sources sit at 0.174 V at fast, so
those cascodes are in triode over the whole cycle. Their NMOS half no longer copies
the pair current, the DC loop pulls both pairs off balance to make up for it, and
the pairs then distort on one side.

At slow the distortion is mostly third harmonic (HD3 1.54 % on iout_q) and comes
from the pair and the p and n copies, whose bottom devices have only 0.08 to 0.14 V
and whose cascodes see p1 and n1 down to 0.16 and 0.13 V.

Attempt 1: a higher conveyor input level
----------------------------------------

The conveyor's diode and its p and n copies (XMWD1, XMPK1, XMNK1 in mcbta.spice,
W = 4 um, L = 1 um) were made narrower or longer, which raises w by up to 0.12 V.
THD of iout_q and iout_i in percent:

============  ===========  ===========  ===========  ==========
Size (um)     fast         typ          slow         w1 at fast
============  ===========  ===========  ===========  ==========
4 / 1 (now)   2.11, 1.25   0.77, 0.60   1.60, 0.87   0.191 V
2 / 1         1.32, 1.02   0.70, 0.44   2.18, 0.97   0.245 V
1.5 / 1       1.06, 0.86   0.74, 0.40   2.45, 1.06   0.269 V
1 / 1         0.65, 0.56   0.92, 0.37   2.98, 0.78   0.304 V
1 / 2         0.55, 0.25   1.80, 0.84   3.86, 1.08   0.357 V
============  ===========  ===========  ===========  ==========

(The 4 / 1 typ figures are the CI run's; the rest come from the cut above.)

Every size that fixes fast breaks slow. A smaller W/L moves the conveyor devices
from weak into moderate inversion, and at slow their 0.1 V of drain-source voltage
no longer keeps them in saturation: the diode and its p copy then sit at different
drain voltages (0.111 V and 0.103 V on average at 1 / 1), and the copy ratio moves
with p1. The size stays at 4 / 1.

What a fix needs
----------------

w must rise by about 0.1 V at fast while the conveyor devices stay in weak
inversion at slow, or the copies that feed w need a sink with less headroom, for
instance a bottom drain voltage that tracks 4 kT/q instead of the casn diode's
0.101 V at slow and 0.174 V at fast. A casn that tracks 4 kT/q would take the slow
bottom devices to 0.08 V, so the fix is a change of the conveyor input instead.

Attempts 2 and 3 were first run in the same cut of the osc bench, with xtrtol=7
added to the options, and the figures are again taken over 38 to 49 us (schematic).
The chosen one was then run in the osc bench itself.

Attempt 2: a resistor in series with the conveyor diode
-------------------------------------------------------

An rppd between w and the drain of the diode's cascode, with the diode's gate and
its p and n copies on the far end, lifts w by the diode current times R. No current
is added and no new match is needed. THD of iout_i and iout_q in percent, cut runs:

==============  ============  ============  ==============  ================
rppd (um)       fast          slow          quad at fast    freq at fast
==============  ============  ============  ==============  ================
none (before)   1.25, 2.11    0.87, 1.60    -0.50 deg       1.203 MHz
0.5 / 150       0.88, 1.06    0.92, 1.71    -1.44 deg       1.166 MHz
0.5 / 200       0.81, 0.91                  -1.82 deg       1.151 MHz
==============  ============  ============  ==============  ================

The shift follows the signal, since the diode current runs from 1 to 3 uA, so w
swings from 0.28 to 0.45 V at fast with 150 um. The larger swing costs 0.9 to 1.3
degrees of quadrature and 3 to 4 % of frequency at fast, as expected from the
capacitance at w taking a current in quadrature with the signal. An offset of
-0.24 uA on iout_i and an HD2 of 0.9 to 1.0 % are still left at fast. At slow the
top of w reaches 0.56 V and the HD3 of iout_q rises to 1.64 %.

Attempt 3: a level-shifted diode gate
-------------------------------------

The cascode's drain stays on w, and the gates of the diode and of its p and n
copies move to a node gw that an rppd (0.5 um by 170 um, 88 kOhm) joins to w. A sink
draws 1 uA from gw, and two more source units (1 uA) are added to w, so the diode
still takes Ib + Iw. The shift is then constant over the cycle (78 mV at fast and
91 mV at slow with the ideal 1 uA bias of the loops bench), and w swings as little
as before.

With the sink mirrored from nb, the NMOS diode of the casp bias, the cut gave 0.53
and 0.42 % at fast but an offset of +0.155 uA on iout_i at slow (+0.026 uA before),
a systematic mismatch between the sink and the added source units. The sink now
mirrors a bias leg of its own (XMBK1, XMBK2, XMBKD in osc_core), two source units
cascoded by casp into an NMOS diode of the sink's size, which leaves +0.066 uA at
slow. In the
cut this version gave 0.65 and 0.69 % at fast. Its slow cut figures (1.78 and
1.90 %, mostly HD2) were taken before READY rose at 49.1 us, so they are not settled
figures. An ideal 90 mV source in the place of the rppd and sink gave 0.60 and
0.69 % at fast in the cut, so the rppd and sink lose little against an ideal shift.

The diode with its shifted gate forms a loop through the rppd and the gate
capacitance. Broken at the diode's drain in a copy of the loops bench, it crosses
unity near 43 MHz with 61 degrees of phase margin at fast and 50 degrees at slow
(schematic), against 82 degrees at slow before the change.

The osc bench (``signoff sim``, with xtrtol=7 added to the options, schematic) then
gave the figures below for attempt 3. Amplitude and THD are given for iout_i and
iout_q, and wake for the three timed releases. The typ and fast runs lacked the 5 fF
wire estimate on nk, and the slow run with it gave the same figures.

==================  ==============  ==============  ==============
Figure              typ             slow            fast
==================  ==============  ==============  ==============
THD (%)             0.55, 0.65      0.73, 1.58      0.66, 0.70
amp (uA)            0.969, 0.937    0.989, 0.934    0.938, 0.901
freq (MHz)          1.001           0.826           1.199
quad (deg)          -0.08           0.15            -0.63
idd (uA)            55.2            38.3            76.6
wake (us)           41.6 to 42.6    45.0 to 47.1    37.1 to 39.0
wake_amp (%)        0.33 to 1.10    0.81, two nan   0.59 to 1.28
agc_step (%)        0.11            4.32            0.38
==================  ==============  ==============  ==============

The THD row is met at every corner, and the fast and typical corners meet 1.4 %.
The slow figure of iout_q is the HD3 of the all-pass stage, which the change leaves
as it was (1.61 % before). In the cut at slow the OTA input p1 - n1 already carries
1.27 % HD3, and the lowest points of p1 and n1 (0.16 and 0.13 V) leave the NMOS
cascodes of the p and n copies and of fb1 only 0.01 to 0.06 V, which makes them the
likely source.

The change costs 3.6 uA at typical. Wake-up is 6 to 8 us slower at every corner.
After the AGC changes from fast to normal speed, the envelope falls further than
before (from 0.966 to 0.714 uA within 3 us in the cut at fast, against 0.941 to
0.846 uA before the change), and the normal speed then takes about 16 us to bring it
back into the amp_good window. At slow READY rises 0.9 us and 4.9 us before the pd
pulses of the osc bench at 50 and 100 us, so the envelope after READY is too short
to be judged on those two releases and the wake_amp row is not measured there. The cause of the larger fall is not yet known.
A shorter rppd (0.5 um by 130 um) gave the same wake-up at slow (46.0 to 47.1 us,
THD 0.75 and 1.56 %), so the slower wake-up does not follow the size of the shift.

The levels bench puts w1 at 0.404, 0.351 and 0.304 V at slow, typ and fast (0.341,
0.263 and 0.191 V before). The bottom devices keep their drain voltage at slow
(0.101 V for the pair loads and p copies, 0.108 V for the conveyor diode, against
0.101 and 0.106 V before), since casn is unchanged.

The ready_mm bench at typ (5 whole-circuit mismatch samples) gives wake-up times of
21.1 to 43.1 us (21.1 to 49.6 us before) and amp_err_pct of 5.2 to 21.8 %, with two
samples above 10 % as before. The pd bench at fast gives 118.3 nA (117.5 nA before).

The loops bench gives an all-pass phase margin of 92.5, 92.6 and 92.4 degrees at
typ, slow and fast (92.6 before). In pair_ac with 30 mismatch samples, loop_start is
at least 1.265 at typ and 1.282 at fast, trim_low at most 0.781 and 0.753, and
trim_high at least 1.311 and 1.332, and quad_mm is -0.40 degrees (3 sigma) at typ
and -0.88 degrees at fast. The starting guess of pair_ac was moved to the new w
levels (0.404 V at slow, 0.304 V at fast), without which Newton found no operating
point at slow.

Every figure of attempt 3 comes from the schematic. The whole sign-off run, the
other corners of ready_mm and the drawn core were not run with this change.

On the drawn core
-----------------

With the core simulated as its extracted layout, the detector's DC servo and the
two-in-series detector copies, the osc bench (``signoff sim`` of commit ef945e2,
trap integration) reads THD of iout_i and iout_q of 0.79 and 1.34 % at typ, 1.46
and 2.80 % at slow and 0.77 and 1.14 % at fast. The extracted wiring adds about
0.6 points at typ and 1.2 points at slow on iout_q against the schematic. The
slow figure is the HD3 of the all-pass stage described above, which none of the
three attempts reached, so the row stays on the pending list with this figure.

The slow corner and the second harmonic
---------------------------------------

The CI run of 3debbc3 left THD at 2.89 % on iout_q at slow, with the second
harmonic the largest at every corner (H2 2.26 % and H3 1.79 % on iout_q at slow).
The sources were separated in a cut of the osc bench: one clean release at 2 us,
a transient to 65 us, and the figures over 55 to 65 us, run with ``signoff sim``
on the extracted core unless said otherwise. The cut is not a committed bench. On
commit 3195dde it reproduced the CI figures of the osc bench at each corner
(typ 0.78 and 1.39 %, slow 1.51 and 2.92 %, fast 0.71 and 1.13 %).

The runs below separate the causes. THD, H2 and H3 are of iout_q, in percent.

=====================================================  ======  ======  ======
Run (slow unless named)                                THD     H2      H3
=====================================================  ======  ======  ======
3195dde as it is                                       2.92    2.28    1.81
R1 and its n2 units 8 % longer, icm copies 12.5 %      2.71    1.94    1.87
more, p1 up 42 mV (attempt 4)
as above, tail mirror three times longer (attempt 5)   2.78    2.03    1.88
as attempt 4, vdda 1.32 V                              2.42    1.61    1.79
as attempt 4, 27 C                                     1.78    1.28    1.22
as attempt 4 at typ, -40 C                             2.03    1.43    1.43
=====================================================  ======  ======  ======

Headroom is not the main cause. Lifting p1, n1 and p2 by 42 mV (attempt 4), which
takes the lowest point of n1 from 0.130 to 0.171 V, removed only a tenth of the
distortion, and 240 mV more supply removed less than a fifth. A tail source of
three times the length (attempt 5), against the common-mode swing of 125 mV at
MCBTA1's tail, changed nothing. Temperature decides it: the same silicon gives
1.78 % at 27 C and 2.71 % at -40 C. Each pair's input swings about 56 mV, which
is large against 2 n kT/q (about 52 mV at -40 C), and each conveyor diode runs
from 1 to 3 uA.

Two schematic runs of attempt 4 at typ and slow then split the pairs from the
conveyors. With the output copies doubled and the detector copies made full, the
AGC holds the loop at half the output amplitude. With the conveyor bias halved as
well (same conveyor modulation), H3 fell by four (0.76 to 0.18 % at typ, 1.59 to
0.39 % at slow) and H2 did not fall (0.88 to 1.19 % at typ). With the conveyor bias
kept (half the conveyor modulation), H2 fell by half as well (0.58 % at typ, 0.77 %
at slow). The pairs make the third harmonic and the class-A conveyors the second.

Attempt 6: the loop at half the output amplitude
------------------------------------------------

Each output is now two copies in parallel and each detector input one full copy
(the two-in-series half copies are gone), so the loop runs at 0.5 uA while the
outputs give 1 uA. The conveyors keep their 2 uA bias. The integrator's n copy,
which only sent 2 uA into vdd, was removed to pay for the copies. R1 went from 53
to 57 kOhm (0.5 by 108 um, with its six n2 units), which brings |I/Q| =
1/sqrt(gm1 R1) to 1, and C2's zero from 3 to 5 kOhm (0.5 by 9.5 um) for the lag of
the drawn wiring. The osc bench on the extracted core (``signoff sim`` of commit
3f4fb3a) gives:

==================  ==============  ==============  ==============
Figure              typ             slow            fast
==================  ==============  ==============  ==============
THD (%), I and Q    0.75, 0.97      1.05, 1.48      0.59, 0.75
amp (uA), I and Q   1.011, 1.019    0.999, 1.008    0.965, 0.969
I/Q imbalance (%)   0.78            0.88            0.35
quad (deg)          0.27            0.83            -0.84
freq (MHz)          0.940           0.789           1.107
wake (us)           27.6 to 28.6    27.1 to 27.6    27.1 to 27.5
idd (uA)            56.7            39.5            78.2
==================  ==============  ==============  ==============

THD is met at every corner with 0.52 points of margin at slow. The project's
budget of 0.5 % (H2 and H3 each under 0.3 %) is not met: the extracted wiring
still adds much of what is left. On the schematic the cut gave 0.40 and 0.56 %
at typ (R1 of 104 um) and 0.63 and 0.91 % at slow (R1 of 108 um), with a zero
resistor of 9 um. The supply current at typ is 1.3 uA
above the 55.4 uA before, and 4.7 uA above the project's budget of 52 uA.
