Power-down leakage of the detector and the AGC
==============================================

The first detector drew 124 nA and the first AGC 42 nA with pd high at fast
(1.32 V, 85 C) on their own benches (schematic), most of the macro's 200 nA. Three
kit effects were found in those runs: NMOS gate tunnelling of about 5 nA per um2
with the gate high, an NMOS at L = 0.5 um that leaks more when off than one at
minimum length, and a long NMOS tail that leaked 17 nA at zero gate voltage. Each
fold and reference leg now has two stacked narrow off switches, the logic devices
are at minimum size, and the AGC's bias branches are switched. The detector bench
reads 12 nA and the AGC bench 10 nA in power-down at fast.
