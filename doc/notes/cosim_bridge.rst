Sequencer clocked twice or not at all through d_cosim
=====================================================

The first top level connected the sequencer's vectors in the order of the
SystemVerilog wrapper, bit 0 first. d_cosim gives the first node of a vector its
most significant bit, so the clock landed on amp_good and the sequencer never left
reset. With the order reversed, the input bridge still had a band between 0.45 V
and 0.55 V that reads as unknown. Icarus takes a change from 0 to x and one from x
to 1 as two rising edges, so the sequencer ran at twice the clock rate (the timeout
rose 50.6 us after a release in a scratch run at typical), and with the 50 ps edges
of the kit buffer it did not leave OFF in one scratch run of quadosc at typical. The bridge now has
one threshold at dvdd/2, and the d_cosim test of the sequencer uses the same.
