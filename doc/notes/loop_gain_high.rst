Oscillation loop gain above one at preset
=========================================

With R1 sized from gm2 = 1/R1 alone (about 46 kOhm), the zero-phase loop gain at
the AGC preset read 1.2 on the pair_ac bench at typical (schematic), because the
mirror ratios and the lag of the conveyor add gain that the equation of the plan
leaves out. A loop gain that high leaves the AGC no room to trim down. R1 was
raised to 100 um of 0.5 um rppd (about 53 kOhm), which puts the mean of 30
mismatch samples at about 0.97 with itail2 at its preset of 1.0 uA.
