.. ==============================================================================
.. osc_core_levels.rst  DC levels of the oscillator core
.. ==============================================================================

=============================
osc_core terminal DC levels
=============================

The levels below come from the levels bench (``signoff sim signoff/quadosc.toml
levels --corner CORNER``) on the schematic. The core runs from cgm_bias with the AGC
trim at its preset, and each level is the mean over 25 to 30 us after the release,
by which time the oscillation has decayed to the amplitude given in the last row.
The slow corner (ss, 1.08 V, -40 C) is the one with the least headroom.

.. list-table::
   :header-rows: 1

   * - Node
     - slow (V)
     - typ (V)
     - fast (V)
   * - w1 (conveyor 1 input)
     - 0.341
     - 0.263
     - 0.191
   * - p1
     - 0.214
     - 0.298
     - 0.389
   * - n1
     - 0.214
     - 0.300
     - 0.401
   * - w2 (conveyor 2 input)
     - 0.341
     - 0.263
     - 0.196
   * - p2
     - 0.216
     - 0.296
     - 0.359
   * - n2
     - 0.215
     - 0.298
     - 0.380
   * - itail1, itail2, icm, ibias (port diodes)
     - 0.561
     - 0.721
     - 0.888
   * - casn
     - 0.471
     - 0.448
     - 0.441
   * - casp
     - 0.442
     - 0.546
     - 0.655
   * - tail of MCBTA1, MCBTA2
     - 0.720, 0.721
     - 0.759, 0.757
     - 0.806, 0.781
   * - ga1, ga2 (NMOS load gates)
     - 0.347, 0.347
     - 0.271, 0.271
     - 0.206, 0.209
   * - gp1, gp2 (PMOS source diodes)
     - 0.599, 0.598
     - 0.775, 0.775
     - 0.955, 0.959
   * - bottom VDS of the pair loads
     - 0.101
     - 0.150
     - 0.174
   * - bottom VDS of the conveyor diode
     - 0.106
     - 0.156
     - 0.169
   * - bottom VDS of the p2 copy
     - 0.101
     - 0.158
     - 0.218
   * - iout_i peak at 25 to 30 us (uA)
     - 0.20
     - 0.71
     - decayed

At slow the bottom devices of the NMOS cascodes keep about 0.10 V, just above the
four thermal voltages that weak-inversion saturation needs, and the tail of each
pair keeps 0.36 V. At fast the inputs of MCBTA2 sit 21 mV apart at DC (p2 below
n2) and those of MCBTA1 12 mV apart, which the integrator and the all-pass loop
absorb.

The table predates the level-shifted conveyor input. With it the conveyor inputs
sit higher: w1 at 0.404, 0.351 and 0.304 V and w2 at 0.403, 0.350 and 0.304 V at
slow, typ and fast (pair_ac operating points on the schematic, from the runs of the
note on THD at fast), while the bottom devices keep the levels above.

The table also predates the core at half the output amplitude (two copies per
output, R1 of 57 kOhm). In the sign-off run of commit fc82b0d the osc bench, with
the extracted core oscillating at its settled amplitude, read the following means
over 40 to 50 us (p1_v, n1_v and n2_v): p1 at 0.320, 0.229 and 0.411 V, n1 at
0.321, 0.228 and 0.413 V, and n2 at 0.322, 0.232 and 0.411 V at typ, slow and fast.
