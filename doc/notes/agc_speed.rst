AGC crossover three times too high
==================================

The first AGC, a symmetrical OTA on 8 pF with a 1.8 MOhm zero and a V-to-I gain of
6.2 uA/V, gave an estimated normal-speed crossover near 140 kHz at typical against
35 to 55 kHz. The integrator's output copies were also single 20 um devices whose
ratio drifted with temperature. The copies are now stacks of 2 um devices matched
to the OTA's diodes, Rz is 2.2 MOhm and the V-to-I gain is about 3 uA/V. The agc
bench now estimates the normal crossover at 38.7, 44.7 and 49.7 kHz at slow, typical
and fast, and the fast one at 136 to 167 kHz (schematic).
