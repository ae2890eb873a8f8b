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

Still open
----------

13 of the 30 mismatch samples at slow still find no operating point, and the bench
now stops on them. The rows loop_start, trim_low and trim_high therefore run at typ
and fast, and slow stays on the pending list.
