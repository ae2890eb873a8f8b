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

Extracted core
--------------

With osc_core simulated as its extracted layout, the bench took about 26 s of CPU a
run, because most of its operating points went through gmin stepping. At typ the
preset took 4138 Newton iterations (7.4 s, solved twice): Newton failed after its
500 iterations, dynamic gmin stepping failed and true gmin stepping completed. The
nodeset held only 23 nets, and the MCBTAs' inner nets (tails, cascode sources,
mirror nodes) were left to ngspice's own guess.

The nodeset now holds every named net of cgm_bias and of the extracted osc_core, 94
in all. Each level comes from the bench's own operating points of the four states
at slow, typ and fast, and follows a quadratic in vdd through the three corners.
The nets that move with the trim add their steps to the two trim ends and to GROW.
Every operating point of the nominal corners then converges by Newton alone in 5
iterations (6 at slow), and no sample at any corner needs gmin stepping. Loop break,
sweep, checks and the reset before each state are unchanged.

The core's inner nets carry their extracted names (x1_tail for x1.tail), and ngspice
stops on a nodeset of a net that does not exist, so the bench now runs on the
extracted osc_core only. ``signoff sim --schematic`` of pair_ac stops with an error
at the first such nodeset. The schematic's sample 11 at slow, which found no
operating point at the lowest trim, is therefore no longer run, and on the
extracted core that sample solves.

The CPU time (user) on the extracted osc_core is given in the following table.
The nominal runs are
``signoff sim signoff/quadosc.toml pair_ac --corner CORNER --samples 0`` into
build/h_pairac/base_CORNER0 (before) and build/h_pairac/final_CORNER0 (after). The
old bench at slow was run on the 30 sample decks by ngspice alone
(build/h_pairac/old_s30), and the new one by ``signoff sim`` with 30 samples
(build/h_pairac/final_CORNER30).

==========================================  ==========  ==========
Run                                         Before      After
==========================================  ==========  ==========
one nominal corner, ``signoff sim`` call    27.4 s      6.6 s
typ nominal, ngspice alone                  24.6 s      4.6 s
30 samples at slow, ngspice alone           770 s       --
30 samples at typ, ``signoff sim`` call     --          155.0 s
30 samples at slow, ``signoff sim`` call    --          154.5 s
30 samples at fast, ``signoff sim`` call    --          154.3 s
==========================================  ==========  ==========

The old bench at slow took 5.8 to 81 s a sample (25.7 s on average), and 19 of its
30 samples went through gmin stepping. It still solved every sample on the
extracted core, sample 11 at the lowest trim included. The new bench takes about
5.2 s a run, so 30 samples at three corners take about 7.7 CPU-minutes.

Every printed figure of the nominal corners is the same before and after to the
five digits printed, except for changes of at most 2e-5 in quad_err_deg (typ),
loop_gain_trim_min (typ and fast) and loop_gain (fast). Over the 30 samples at slow
the two benches differ by at most 2.2e-4 in a loop gain and 6.5e-4 deg in
quad_err_deg, which is within the Newton tolerance (reltol 1e-3).

Figures
-------

Every sample at every corner solved all four states. The worst values over 30
mismatch samples on the extracted osc_core with the cgm_bias schematic, from
``signoff sim signoff/quadosc.toml pair_ac --corner CORNER -j 2 --out
build/h_pairac/final_CORNER30``, are given in the following table.

==========  ==================  =======  ======  ======  ======
Row         Figure              Worst    typ     slow    fast
==========  ==================  =======  ======  ======  ======
loop_start  loop_gain_grow      min      1.300   1.223   1.267
trim_low    loop_gain_trim_min  max      0.763   0.761   0.704
trim_high   loop_gain_trim_max  min      1.345   1.249   1.313
quad_mm     quad_err_deg        3 sigma  -0.568  0.766   -1.482
==========  ==================  =======  ======  ======  ======

The loop rows are met at slow as well, so slow can join their corners. The
quadrature rows are judged at typ only. At fast, outside that row's corners, the
3-sigma bound of -1.48 deg lies outside the 1 deg of quad_mm_fine, and the nominal
fast figure is -1.16 deg before and after this change.
