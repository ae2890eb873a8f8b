Model frequency 5 % high without the conveyors' lag
===================================================

The first cut of the Verilog-A model carried each conveyor as a plain copy and put
the excess lag of each MCBTA only on its transconductance. The model bench at typ
(signoff sim of the model bench before commit fd565a4, extracted core) gave
0.995 MHz on the model against 0.945 MHz on transistors, a frequency error of
+5.3 % against the 5 % limit. The core bench had measured the conveyors at 2.4 ns
(w1 to p1) and 4.2 ns (w2 to p2), 2.3 degrees of loop phase at 0.96 MHz, and the
model's loop phase falls by about 7 degrees for each 100 kHz there, so the missing
lag alone moves the model's frequency up by about 3 %. Each conveyor now drives its
outputs through a first-order lag with the measured time. The same run then gave
0.959 MHz against 0.945 MHz (+1.5 %), and +1.8 % and +1.7 % at slow and fast
(signoff sim of commit fd565a4, model bench, extracted core).

The first detector bench stepped its Q input from 0 to 0.5 uA at the first instant,
since a quadrature pair starts with one input at its peak. The detector's input
servos took about 10 us to take that step out, and vdet was still falling when the
bench read it, which put the AGC's target amplitude 13 % low. The input amplitude
now ramps up over the first microsecond, and vdet is read 13 us later.
