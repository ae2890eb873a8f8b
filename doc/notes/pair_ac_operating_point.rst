No operating point for pair_ac at slow
======================================

At slow the pair_ac bench printed figures with no meaning: quad_err_deg near
130 deg, p2 at vdda and w1 at 1 mV. ngspice's Newton, gmin stepping and source
stepping had all failed, and its fallback, an operating point by a short
transient, had stopped with LDC still far from its DC current, so w1 and fb2
differed by 0.25 V although LDC is a short at DC.

Cause
-----

Two parts of the bench are hard for Newton at -40 C. The beta-multiplier core of
cgm_bias has its zero-current state beside the working one, and its start node has
no DC path once power-down is released. The integrator node p2 sees only cascoded
output resistances, so the loop through LDC has a very high DC gain and latched
states with w1 at a rail. With the bias replaced by ideal current sources the same
core converged by gmin stepping (a cut of the bench run with ngspice alone, not
committed), so the bias was the part that stopped it.

Fix
---

The bench now gives Newton a starting guess for the bias nodes, the port diodes and
the core's loop nodes: each node's level at slow and at fast from the bench's own
operating points, taken straight across in vdd. 1 TOhm from every node to ground
(rshunt) gives p2 and the start node a DC path. Nominal slow, typ and fast then
converge, and every sample at typ and fast. Before each AC run the bench solves the
operating point and stops with an error when w1 and fb2 differ by more than 0.1 mV,
so a failed operating point can no longer print figures.

Second fix
----------

The bench then still lost 13 of the 30 mismatch samples at slow. Three changes
brought that to 1 of 30 (``signoff sim`` of pair_ac at slow, 30 samples,
schematic):

* ngspice may take 500 Newton iterations (``itl1``) before gmin stepping. Three
  samples needed more than the default 100, and gmin stepping then failed.
* The nodes that follow itail2 (itail2, ga2, gp2, p2) take their guess from a
  quadratic in the trim step, fitted to the operating points at the trim ends at
  slow and fast, so that the trim-end and GROW states start close to their
  solution too.
* Each of the four states (preset, lowest trim, highest trim, GROW) is solved after
  a reset and checked, and its one sweep follows, so the operating point that is
  checked and the one that the sweep solves again start from the same guess. Before,
  a later ac could fall back to ngspice's transient operating point while the op
  before it had converged, and an op that gave no solution at all left the check
  without a value and let the run go on.

A transient of the same 30 samples from power-down, with cgm_bias feeding the core
and w1 joined to fb2 (a scratch copy of the bench, not committed), started every
sample: the bias reached its level and the core settled or oscillated about its
operating point, so no sample is a circuit that fails to start. Four of these
transients (samples 3, 8, 10 and 22) stopped at the release with a timestep too
small at reltol 1e-3 and ran through at reltol 1e-4.

Still open
----------

Sample 11 at slow finds no operating point at the lowest trim. The same sample
settles from power-down at that trim to a clean DC state (w1 0.331 V, p2 0.196 V,
transient of 30 us, scratch copy), so the circuit has that operating point and
Newton does not reach it from the guess. The 29 others give a GROW loop gain of
1.16 or more, a lowest-trim loop gain of 0.84 or less and a highest-trim loop gain
of 1.19 or more. The rows loop_start, trim_low and trim_high stay at typ and fast,
and slow stays on the pending list.
