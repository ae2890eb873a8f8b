AGC phase margin at the fast speed
==================================

The model bench measures the AGC loop on the model, with the envelope plant taken
from the model's own growth and decay about the settled amplitude and the AGC's
transconductance, zero network and V-to-I slope taken from the agc block at the same
corner. As first drawn, the fast speed crossed at 227, 160 and 218 kHz and kept
41.7, 49.8 and 46.4 degrees at typ, slow and fast (signoff sim of the model bench,
commit 9a43cb0), so the row agc_pm missed at typ. The normal speed kept 69 to 79
degrees. The ripple capacitor at vc (a drawn 0.18 pF, with 0.15 pF of the node's own
on top) put the ripple pole near 240 kHz, right at the fast crossover, where it took
about 43 degrees. The agc bench's own estimate of the fast crossover (about 300 kHz
at typ) had already placed it above the 100 to 150 kHz of the plan.

The same AGC gave a second READY on the model. The model's envelope was still
climbing back from the kick's undershoot when TRIM ended, so the step at the change
to the normal speed took amp_good away inside SETTLE, and the sequencer bench saw
READY rise, fall 4 us later and rise again (the note READY falls again after the
speed change on the oscillator model).

Attempt 1 cut the fast copy legs from sixteen fingers to eight. The model bench gave
52.8, 61.5 and 56.3 degrees and READY rose once on the model (signoff sim of the
model bench with the change, not committed), but the osc bench at
slow then took 42.5 to 44.6 us to READY, 6.5 us more than before, and its first
release left too few cycles before the next pd pulse to judge the amplitude after
READY (signoff sim of the osc bench with the change, not committed).

Attempt 2, the one kept, leaves the fast legs at sixteen fingers and removes the
drawn ripple capacitor, so the ripple pole moves to about 520 kHz on the node's own
capacitance. The model bench gives 54.7, 63.7 and 58.9 degrees at the fast speed and
70 to 85 degrees at the normal speed, and the transistor run inside it reaches READY
20.1, 38.1 and 22.6 us after release at typ, slow and fast (signoff sim of the model
bench on the design of commit 1d6b74e; its sign-off run gave the same figures). The
agc bench's ripple on the trim current at 4 MHz rose from 2.54 to 2.85 nA peak to
peak at typ (4.03 nA at fast), about 0.3 % of the tail (signoff sim of the agc bench
on the designs of commits 9a43cb0 and 1d6b74e), and READY rises once on the model.
