Drain-voltage error of plain NMOS mirrors
=========================================

The sg13_lv NMOS has a gm/gds of only 20 to 50 (sizing/gmid.py), so a plain NMOS
mirror whose output sits a few hundred millivolts from its diode copies with an
error of 10 to 20 %, even at L = 16 um. A 17 % error was seen in the detector's
first reference mirror at typical (schematic). Every precision NMOS mirror of the
macro is cascoded.
