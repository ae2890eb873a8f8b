Excess lag in the integrator
============================

The integrator's pair and its mirrors lag by about 1.9 deg at 1 MHz at typical, which
the pair_ac bench shows as lag_ota2_deg, and the conveyor adds more at fast. A
grounded C2 alone gave a quadrature error near 2 deg at typical (schematic). C2 now
returns to vss through a 3 kOhm rppd (0.5 um by 5.7 um), whose zero near 60 MHz
gives 2 to 3 deg of lead at 1 MHz and cancels most of the lag. The pair_ac bench at
typical now reads quad_err_deg from -0.08 to 0.26 deg over 30 samples.
