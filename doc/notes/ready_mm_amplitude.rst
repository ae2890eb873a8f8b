Output amplitude after READY under mismatch
===========================================

The AGC holds the sum of the two rectified detector copies at the reference, so
each output amplitude follows the detector reading, the ratio of its output copy
to its detector copy and the I/Q balance of the core. On the ready_mm bench at
typical (schematic, ``signoff sim`` with reltol=1e-3, method=gear and xtrtol=7,
5 whole-circuit mismatch samples) the worst output was 25.7 % from 1 uA, and 2
of the 5 samples were above the specification's 10 %.

Runs
----

Every figure here is from the schematic, run by ``signoff sim
signoff/quadosc.toml ready_mm --corner typ --samples 5 -j 2`` (or ``--corner
slow``) or by the same command on a configuration that points the bench at the
diagnostic copy.

A diagnostic copy of the bench and of quadosc.spice, kept under build/ and not
committed, put 0 V meters in series with idet_i, idet_q and the AGC's itrim and
wrote vdet and vref. Voltage sources draw no mismatch, so each sample kept its
draws. The figures below are the means over the bench's window, 5 to 8 us after
READY. The copy ratio is the output amplitude over twice the detector copy
amplitude, and the detector sum is the sum of the two detector copy amplitudes
(1.0 uA at the target).

The table below gives the landed design.

====== ============= =========== ======== ============= ======== ===========
sample outputs       DC on the   detector copy ratio    I/Q of   vdet / vref
       I / Q (uA)    copies (nA) sum (uA) I / Q         detector
====== ============= =========== ======== ============= ======== ===========
1      1.051 / 1.003 -29 / -24   1.024    0.981 / 1.027 1.097    1.039
2      0.776 / 0.743 325 / 171   0.741    1.063 / 0.989 0.972    0.983
3      0.912 / 0.913 50 / 247    0.894    1.014 / 1.030 1.015    0.963
4      0.951 / 0.972 101 / 156   0.925    1.005 / 1.078 1.050    0.993
5      0.992 / 1.097 124 / 114   0.998    1.072 / 1.025 0.865    1.024
====== ============= =========== ======== ============= ======== ===========

The detector copies carried 25 to 325 nA of DC from the core's offsets. A full-
wave rectifier reads A sin + D high by about D squared over 2A (43 % on the I
copy of sample 2, whose DC was 0.89 of its amplitude), so the AGC set the
outputs low. This was most of the common error. The copy ratios spread by 3 %
(one sigma) and the I/Q ratio of the detector copies by 9 %, which is the
balance of the core times the copy ratios.

Fixes
-----

Each detector input has a DC servo (amp_detector). Sixteenth copies of the two
rectified halves integrate the input's DC on 1.5 pF, and a sink copied from the
iref diode takes it out against a standing 0.4 uA source, so the followers carry
no DC. Power-down holds the capacitor at the iref diode's gate, so the servo
starts at zero correction. With the servo alone the DC error was gone (vdet over
the rectified mean of the copies 384 to 396 kOhm on every sample, against 395 to
503 kOhm before), and the outputs read 1.016 to 1.166 uA.

The smaller errors were then reduced at their devices.

* mcbta_zh is built from full-size copy devices, two in series, at four times the
  area of the half-width devices it replaces. The ratio to the output copies
  stays one half.
* The detector's NMOS fold mirrors (8u/4u) have four times the area, and the PMOS
  output mirror of the reference ladder (L = 8 um) twice. The iref diode and its
  copies were also tried at L = 8 um. One slow sample then stopped at the release
  on a time step too small at the iref pin, so they stay at 4 um.
* The PMOS mirror of the AGC's source leg is 1u/3u instead of 0.5u/1.5u. On the
  agc bench at typical with 10 samples its offset went from -5.4 to 13.7 mV to
  -2.0 to 9.3 mV.

The bench (without meters) with all changes gave the figures below at typical
and slow (ss, 1.08 V, -40 C). The core's draws differ from the first table from
the mcbta_zh change on, so these are other chips.

====== ============= ========== ============= ===========
sample outputs, typ  error, typ outputs, slow error, slow
       I / Q (uA)    (%)        I / Q (uA)    (%)
====== ============= ========== ============= ===========
1      1.022 / 0.939 6.1        1.010 / 0.883 11.7
2      1.016 / 0.999 1.6        1.008 / 0.955 4.5
3      0.920 / 0.940 8.0        0.920 / 0.917 8.3
4      0.980 / 1.000 2.0        0.982 / 0.972 2.8
5      1.058 / 1.129 12.9       1.049 / 1.132 13.2
====== ============= ========== ============= ===========

What is left
------------

Sample 5 at typical and samples 1 and 5 at slow still miss the limit. In the
diagnostic run of sample 5 at typical, made while the iref copies were at 8 um,
its Q output was 11.7 % high, made up of a core I/Q imbalance of 3.7 % (detector
copies I/Q 0.928), a detector sum 6.0 % high and a copy ratio 1.6 % high. The
detector sum is 1.6 % from vdet sitting above vref and about 3 % from the
reference path reading high against the detector path.

vdet carries 21 to 59 mV of f0 ripple (Fourier amplitude) on the 5 samples and
38 mV on the detector bench with ideal inputs, where a full-wave sum has no f0
term. The positive half passes one more mirror than the negative half, which is
the likely cause, but it was not checked. With the AGC's devices free of
mismatch, vdet still settled 3.4 % below vref on one sample and 1.3 % above on
another, so that part of the offset does not come from the AGC's matching.

The quiescent current of the input followers was not separated from the other
errors of the detector path. On the detector bench at typical with ideal inputs,
vdet read 1.8 % above vref before these changes and 0.5 % above after them.

The I/Q balance is set by gm1 R1 and the caps of the core, which the AGC cannot
trim. It spread by 4 % (one sigma) over the 5 samples and is left as it is.
