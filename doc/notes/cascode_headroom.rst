Bottom devices of the NMOS cascodes near triode
===============================================

The first cascode bias (casn diode 0.5 um by 4 um, casn at 0.433 V at slow) left the
bottom devices of the wide-swing NMOS cascodes with too little drain-source voltage
at slow, so the copy ratios moved with the signal and the loop-gain spread over the
mismatch samples widened. The casn diode is now 0.3 um by 6 um (W/L of 1/20). casn
then sits at 0.508 V at slow, and the bottom devices get 0.15 V at typical and
0.125 V at slow in the pair_ac operating point (schematic).
