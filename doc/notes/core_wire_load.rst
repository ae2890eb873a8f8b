Quadrature error of the first osc_core layout
=============================================

The first drawing of osc_core passed DRC and LVS, but its extracted netlist missed
the core_quad row at typ and fast. The core_ac bench (osc_core alone on bench bias
currents, `signoff sim` on the analog configuration of the drawn core) gave the
figures below, in degrees. The schematic column is the same bench with
`--schematic`, which has no wire loads since the estimated loads were removed.

======  =========  ====================  ================
Corner  Schematic  First layout          Second layout
======  =========  ====================  ================
typ     0.28       -3.93                 -0.20
slow    1.28       -2.28                 0.89
fast    -0.37      -7.28                 -1.32
======  =========  ====================  ================

The first-layout and second-layout columns come from the extracted layout, both
drawn to the schematic before the level-shifted conveyor input. The second-layout
figures are those of `signoff run` on the drawn core's configuration.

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

Level-shifted conveyor input
----------------------------

The redraw for the level-shifted conveyor input adds the shift resistor XRW, the
shift sink XMWK and the bias branch of nk (XMBK1, XMBK2, XMBKD, XMBOK), and the
series detector copies of mcbta_zh. Each 170 um XRW is folded into four legs
above C1 and beside CR, with both pins on the channel above the passives. Its
gw node sits about 100 kOhm from ground, so a femtofarad there costs more phase
than on any other node of the conveyor. The two shift sinks and XMBKD form one
segment of the bias row, each sink at the end nearer its own MCBTA.

A first cut put the sinks at both ends of a common-centroid segment and kept MEQ2
beside MEQ1. Magic extracted 23.5 and 21.5 fF on gw1 and gw2, about 3 fF of it
to p1 and p2, whose tracks ran along the bias channel to MEQ2, and 2 fF from gw1
to gw2. The sinks now sit side by side per MCBTA and MEQ2 has its own segment
under the MCBTA2 conveyor, which brought gw1 and gw2 to 16.1 and 16.8 fF and p1
and p2 down by 10 fF each.

The table below gives core_quad in degrees for the present schematic, with
`--schematic`, for the first cut and for the present layout, both from the
extracted layout (`signoff run signoff/osc_core.toml --out build/h_relayout/run`).

======  =========  =========  ================
Corner  Schematic  First cut  Present layout
======  =========  =========  ================
typ     -0.38      -1.38      -1.32
slow    0.71       -0.14      -0.09
fast    -1.17      -2.59      -2.53
======  =========  =========  ================

The present layout is 126.7 by 260.6 um (33,009 um2) with 1797 fF of wiring.
The fast corner keeps 0.47 deg of the 3 deg limit. No further step to shorten
the gw and w wiring has been run.
