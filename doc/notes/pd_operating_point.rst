No operating point for the pd bench at slow
===========================================

The pd bench holds the whole macro in power-down and measures the vdda current
from a transient. At slow with dvdd at 1.08 V (commit ef945e2) ngspice found no
operating point: Newton, dynamic and true gmin stepping and source stepping failed,
and the transient operating point stopped on a timestep too small with every node
at NaN. Row idd_pd is judged at fast, so CI was not affected.

Cause
-----

In power-down every bias branch is off, and at ss and -40 C an off device carries
a few fA or less. A node whose every neighbour is off then has a conductance to the
rails down to a fraction of a fS, far below ngspice's gmin of 1 pS, so Newton is left with a nearly singular
matrix and the result of gmin stepping turns on rounding. The same circuit
converged or failed on changes that do not touch its DC solution: at commit
3195dde, where the AGC's ripple capacitor has gone, the bench solved through
dynamic gmin stepping, and it failed again with that capacitor put back or with a
node shunt of 100 TOhm.

The conductance of each node was estimated from how far it moved when every node
got 1 TOhm to ground (``.option rshunt`` in a private copy of the slow deck, never
in the bench). The nodes that were clamped are listed in the following table, with
their levels at slow before the change.

==============  ==============================  =============  ==============
Node            Between                         Level, V       Conductance
==============  ==============================  =============  ==============
good_2          XMgd2 and XMgd3 (gates at 0)    0.357          0.3 fS
pr_n (AGC)      XMpr3 and XMpr4 (gates at 0)    0.266          5 fS
fs_n (AGC)      XMfs3 and XMfs4 (gates at 0)    0.266          5 fS
near_1, near_2  XMnr1 (gate high), XMnr3 (pd)   0.449          0.12 pS
good_1, good_3  XMgd1 (gate high), XMgd4 (pd)   0.357          0.15 pS
==============  ==============================  =============  ==============

With pd high, near_b, low_b and the comparator outputs settle so that the PMOS
stacks of amp_near and amp_good are cut at both ends, and their inner nodes sit
below the PMOS threshold, where the devices between them do not conduct either.
The AGC's NAND stacks for preset and fast have both NMOS off, since agc_run and
agc_fast are low in reset. Diagnostic shunts of 100 GOhm on near_1, near_2 and
good_1 to good_3 alone made the deck converge on all 20 perturbations of the first
set below. The same shunts on the floating nodes of any other block, or of the
detector's rectifier, reference and comparators, left 11 to 18 of the 20.

Other nodes as low are left as they are. The midpoints of the detector's stacked
switches (rfold_m, fsm_i, fsm_q, 10 to 25 fS) float by design, since a clamp at
either rail would put the full supply across one switch and undo the stack. The
power-on reset's u and s (30 to 80 fS) sit on dvdd. In osc_core the PMOS source
and cascode nodes under casp (cs1, cs2, kb, the ps, ns and ws nodes and the z
copies' tz nodes, 0.2 to 0.5 pS) are the lowest, and shunts on them did not help.

Fix
---

Each of these stacks gets one minimum power-down device, so that every inner node
is held through conducting devices:

* amp_detector: XMnr7 (near_2 to vdd) and XMgd9 (good_3 to vdd), PMOS 0.15/0.5 um
  on pdb. With near_2 and good_3 at vdd, the PMOS whose gates are low conduct and
  carry near_1, good_2 and good_1 to vdd as well.
* agc: XMpr5 (pr_n to vss) and XMfs5 (fs_n to vss), NMOS 0.15/0.13 um on pd.

The sketch gives the amp_near stack with its clamp.

.. code-block:: text

   vdd ──XMnr1 (near_b)── near_1 ──XMnr2 (bad)── near_2 ──XMnr3 (pd)── amp_near
                                                    │
                                   vdd ──XMnr7 (pdb)┘

To judge the change, the slow deck was solved by Newton, gmin and source stepping
alone (the transient operating point cut to 1 ns) under 39 perturbations: the
ripple capacitor of ef945e2 in or out, and node shunts from 10 to 20,000 TOhm. These
are private decks in the run folder, not benches. Before the change 19 of the 39
solved, after it 37. Two decks (shunts of 70 TOhm, with and without the capacitor)
still go on to the transient operating point, which solves them.

Results
-------

The pd bench was run at each condition with ``signoff sim signoff/quadosc.toml pd
--corner CORNER --at dvdd=VALUE`` before (commit 3195dde) and after the clamps
(commit 58a67cf), on the schematic with the extracted osc_core. Every run solved
its operating point by dynamic gmin stepping, with no shunt. The current of each
run is given in the following table.

=======  =========  ===========  ===========
Corner   dvdd, V    Before, nA   After, nA
=======  =========  ===========  ===========
typ      1.20       4.474        4.549
slow     1.08       0.1668       0.1777
slow     1.32       0.1669       0.1778
fast     1.08       159.3        160.5
fast     1.32       159.3        160.5
=======  =========  ===========  ===========

At fast (1.32 V, 85 C), where idd_pd is judged against 200 nA, the clamps add
1.2 nA. At ef945e2 the slow run with dvdd at 1.08 V gave no figure.

The same bench at the crossing corners slow_dvdd_high and slow_hot with dvdd at
1.08 V (``signoff sim benches/crossings.toml pd``, commit 58a67cf) solved too and
read 0.1777 and 10.83 nA. With the clamps the osc bench at typ gives the figures of
the sign-off run of 1d6b74e to the digits printed there (0.945 MHz, wake 20.1 to
21.0 us, idd_active 55.4 uA), and bias_start reads at most 1.13 us (slow) against
5 us at every corner.
