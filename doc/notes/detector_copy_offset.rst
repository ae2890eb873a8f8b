Detector copies at half the output amplitude
============================================

With the loop at half the output amplitude (attempt 6 of the note on THD), each
detector input was first fed by one full copy (mcbta_z), so that the detector
still sees 0.5 uA. The osc bench met every row, and ready_mm at slow woke all five
samples in 23.6 to 34.1 us. At typ one of the five samples raised no READY within
the 112 us of the bench and another took 67.1 us (``signoff sim`` of ready_mm at
commit 3f4fb3a, extracted core).

Cause
-----

A diagnostic copy of the bench with the detector and sequencer nets saved showed
the AGC held in TRIM on the late samples. On sample 3 the filtered comparator
input sat at 1.04 to 1.06 of vref, on the upper edge of the amp_good window,
while vdet and the output envelope swung by about 14 % with a period near 40 us.
On sample 5 the envelope fell to 0.93 uA when the AGC went to its normal speed and
took some 35 us to come back into the window. The random DC of a copy grows with
its current and falls with the square root of its area. One full copy carries
twice the current of the earlier half copies (two full-size devices in series) at
half their area, so its DC offset on the detector input is about 2.8 times
larger, which the detector's DC servo and the comparator window have to absorb.

Attempt: series copies of four times the area
---------------------------------------------

Each detector copy was made two devices of twice the width in series: the full
current of a copy at four times its area, which brings the offset back to about
1.4 times that of the half copies. With the same draws, the five typical samples
woke in 25.6 to 45.6 us, with amplitude errors of 1.0 to 10.2 % (sample 4 left
READY with iout_i at 0.898 uA and iout_q at 0.995 uA). At slow the errors grew to
6.2 to 15.8 % on four samples, and the fifth stopped on a time step too small at
13.2 us (``signoff sim`` of ready_mm at commit 94a0e54). A series stack shares the
0.1 V below the NMOS cascode at slow between two devices, so its ratio to the
single-device output copies moves with the corner, while one copy of the same
structure keeps that ratio exact. The single full copy was restored. Both rows
stay on the pending list with the figures of that run at typ and of this one at
slow.
