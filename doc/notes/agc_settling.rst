AGC settling below its target in the whole circuit
==================================================

In the osc bench at typical (schematic), the amplitude settled near 0.925 uA in
RUN instead of 1.0 uA, stepped down by about 4 % each time the AGC changed from
fast to normal speed, and READY fell and rose again. The AGC itself had no offset:
its output currents matched gm times the input error, and the circuit's own vdet
and vref waveforms replayed into the AGC alone left 1.5 mV. The cause was a slow
loop mode. With itail2 held fixed, the oscillator's envelope behaves as a leaky
integrator (about 15 uA of envelope per uA of itail2 with a time constant near
8 us at typical), while the AGC was sized for a pure integrator plant. With its
zero at 9 kHz, about a third of each disturbance stayed in a mode of about 25 us,
and the speed change fed that mode through the series rppd.

The integrator's gm was doubled in both speeds and its capacitor halved to 4 pF.
The agc bench now estimates the normal crossover at 75 to 93 kHz and the fast one
at 264 to 325 kHz, with the zero at a fifth of the crossover, which is above the
35 to 55 kHz that the plan gives for the normal speed. In a shortened scratch copy of
the osc bench at typical the envelope then settled at 0.982 uA, and at 1.092 uA
after the iref step. READY still falls once on the first entry into RUN.
