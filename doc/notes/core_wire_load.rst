Quadrature error of the first osc_core layout
=============================================

The first drawing of osc_core passed DRC and LVS, but its extracted netlist missed
the core_quad row at typ and fast. The core_ac bench (osc_core alone on bench bias
currents, `signoff sim` on the analog configuration of the drawn core) gave the
figures below, in degrees. The schematic column is the same bench with
`--schematic`, which has no wire loads since the estimated loads were removed.

======  =========  ====================  ================
Corner  Schematic  First layout          Present layout
======  =========  ====================  ================
typ     0.28       -3.93                 -0.20
slow    1.28       -2.28                 0.89
fast    -0.37      -7.28                 -1.32
======  =========  ====================  ================

The first-layout and present-layout columns come from the extracted layout. The
present figures are those of `signoff run` on the drawn core's configuration.

Cause
-----

Every net with tracks in more than one routing channel was taken to a Metal4 spine
at the right edge of the cell, so most nets ran over the full width and height of the
core. Magic extracted 80 to 290 fF on most nodes, against the 5 fF a node that the
schematic had assumed. The nodes that set the integrator's phase are MCBTA2's mirror
gates (ga2, gb2, gp2), the conveyor input w2 and the sources of the cascodes in the
copies that feed iout_i and w2. Each sees about 1/gm of a 1.5 uA device, so 100 fF
there moves the quadrature error by 0.4 to 1.0 deg at fast (schematic runs with one
added capacitor, not committed).

Fix
---

A net now joins its channels through its own Metal4 link, placed next to its
columns and kept off the resistors. Each MCBTA has a column of the floorplan in every
row, so its pair, mirrors, copies and cascodes lie over one another. In each
channel the signal nets with most columns take the tracks nearest the row, fingers
in a row that share a gate net share one Metal1 bus and one column, and the legs of
MCBTA2 and the w2 copy of MCBTA1 sit innermost in their common-centroid groups.
C1, C2 and CR moved beside the resistors. The wiring came down to 1530 fF in all,
and the cell from 56,300 to 31,700 um2.
