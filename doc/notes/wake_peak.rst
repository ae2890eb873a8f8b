Output peak before READY
========================

Between the release and READY the outputs overshoot their 1 uA target. With the
loop at half the output amplitude (two copies per output) the osc bench reads 9.3
to 9.6 uA at typ, 6.0 to 6.3 uA at slow and 12.9 to 13.0 uA at fast
(``signoff sim`` of commit 22af9ea, extracted core), and the ready_mm samples 8.5
to 10.5 uA at typ and 5.2 to 7.0 uA at slow. The project's budget is 1.5 uA.

Cause
-----

GROW ends through the sequencer's two-flop synchroniser, 2 to 3 clocks (1.0 to
1.5 us) after amp_near rises at 85 % of the target, while the envelope grows at up
to 2e6 per second. The kick of 1 uA into w1 starts the loop far above its noise,
so the envelope reaches amp_near within a few microseconds and is several times
the target before grow falls. A lower grow current cannot cure it, since the
slowest mismatch sample would then not start (row loop_start).

Attempt: analog release of GROW
-------------------------------

A copy of the design released the growth current and the AGC's preset in the
analog domain: a kit NOR and two AND-OR gates on vdda end grow and start the fast
AGC when amp_near rises, a faster amp_near comparator at 45 % of the target, the
grow leg ramped on over about 0.3 us, the core's tail sinks soft-started over about
2 us, a start-up boost of the detector's input stack, and a kick of about 20 nA.
Merged with the core at half the output amplitude, the osc bench read 1.22 to
1.72 uA at typ, 1.52 to 1.61 uA at slow and 1.85 to 2.22 uA at fast, with every
specification row still met and wake-up at 20.1 to 28.0 us. The typical ready_mm
samples read 1.6 to 2.9 uA, and sample 4 left READY with an amplitude error of
11.5 % against the 10 % of ready_mm_amp. amp_near at 30 % instead of 45 % left the
fast corner at 2.14 to 2.25 uA: what remains is the fast AGC's ringing after the
release, which the threshold does not reach. These runs used ``signoff sim`` on
that copy; the change was not adopted, and the overshoot stays on the pending list
with the figures above.
