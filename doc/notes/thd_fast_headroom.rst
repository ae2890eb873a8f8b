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
0.101 V at slow and 0.174 V at fast. Either one changes the bias of every NMOS
cascode of the core, so the row stays on signoff/pending with its figure.
