Late READY under mismatch
=========================

On the ready_mm bench at typical (schematic, 5 whole-circuit mismatch samples,
``signoff sim`` with reltol=1e-3, method=gear and xtrtol=7), READY rose 21.1 to
49.6 us after the release, with 2 of the 5 samples at 49.6 us against the
specification's 50 us.

Cause
-----

Each late sample had one detector copy with the largest DC of the five (325 nA on
the I copy of sample 2, 247 nA on the Q copy of sample 3). On both, the comparators' filtered input
sat at 0.86 to 0.94 of vref for about 30 us after the AGC had settled, below the
entry of the amp_good window, and vref drifted by about 6 % in that time (234 to
248 mV on sample 2). READY came only when the drift brought the input into the
window. These figures come from a diagnostic copy of the bench with 0 V meters on
the detector inputs.

Each wake-up also lost about 1.5 us in GROW. amp_near read the comparators'
filtered input, two poles near 200 kHz behind vdet. On sample 1 vdet passed 85 %
of vref near 5.1 us, amp_near rose near 6.5 us and grow fell near 8.2 us, while
the outputs stood at their 4 uA limit.

Fix
---

The DC servo of the detector inputs (see the note on the output amplitude after
READY) keeps the DC out of the rectifiers. amp_near now reads vdet, which has one
pole at 2 MHz. amp_near only ends GROW, where the ripple on vdet can only make it rise early.
With both changes and the same draws, READY rose 16.1 to 26.6 us after the
release on the 5 samples. With every change of both notes, and other draws of
the core, the bench reads the figures below (slow is ss, 1.08 V, -40 C).

====== ============== ============== ================= =================
sample wake-up, typ   peak I / Q,    wake-up, slow     peak I / Q, slow
       (us)           typ (uA)       (us)              (uA)
====== ============== ============== ================= =================
1      20.6           4.37 / 2.71    22.1              2.75 / 2.78
2      27.6           4.66 / 2.79    32.6              3.09 / 3.00
3      38.6           4.74 / 3.53    53.1              3.26 / 3.75
4      22.6           4.27 / 3.30    31.6              2.80 / 3.26
5      34.1           4.56 / 3.34    60.6              3.18 / 3.51
====== ============== ============== ================= =================

At slow, samples 3 and 5 still wake after the 50 us that the slow rows will hold.
Their time was not split by a diagnostic run.

Overshoot
---------

The outputs still overshoot to 4.3 to 4.7 uA peak on iout_i at typical and 2.7
to 3.7 uA at slow before READY. On sample 1 the kick and the first 0.5 us of
GROW took them from 0.2 to 2.7 uA, and GROW carried them on to the limit of the
core. The sequencer ends GROW 2 to 3 clock cycles (1 to 1.5 us) after amp_near,
which is longer than the growth takes, so a lower grow current or threshold
alone would not stop it near the target. This is left for the kick and the
sequencer.

Bench
-----

The bench now stops 8.3 us after READY rises, so that a late sample still gets
its window and fails on its figures. The run is bounded at 112 us, which leaves
that window to a READY just before the timeout at 100 us. It also prints the
peak of each output from the release to READY (peak_i_ua, peak_q_ua).

A sample takes about 1.5 CPU minutes at typical (7 min 43 s of user time for the
5 samples, against 9 min 45 s for the 60 us runs before) and about 2.2 at slow
(10 min 56 s). The run time follows the wake-up time.
