Loop gain in GROW under mismatch
================================

The plan added about 15 % to itail2 in GROW. On the pair_ac bench at typical with
30 mismatch samples (schematic), itail2 raised by 0.3 uA over its 1.0 uA preset
left the worst sample at a zero-phase loop gain of 0.885, so that chip would never
start, and every re-kick would fail the same way. The sigma of the loop gain is
about 8.6 %, mostly from the copy ratios of the small mirrors. grow now adds
0.9 uA, and the AGC's trim spans 0 to 1.5 uA over a 0.5 uA fixed part. The
pair_ac bench prints the loop gain at both trim ends and in GROW for each sample,
and three project rows hold them on the right side of one.
