READY falls again after the speed change on the oscillator model
================================================================

In the sequencer bench (sequencer_tb, ``signoff sim`` of commit 5f85a40 at typical,
sequencer in Icarus with model/quadosc.va at its default parameters) every wake-up
raises READY twice. After the release that ends the supply ramp, READY rises 20.7 us
after release, falls 4.0 us later and rises again after a second trim, 37.2 us after
release. The release after the 150 ns pd pulse does the same. The envelope at the
first READY is 7.5 % below 1 uA. The other checks of the bench pass.

The model's kick leaves an envelope of about 4.3 uA, and the fast AGC is still
pulling the amplitude back up from below when amp_good has been held 12 cycles. The
filtered comparator input stands at 0.96 of the reference when SETTLE begins. The
speed change then lowers the AGC output by the step across its series resistor, and
the comparator input falls through the lower threshold (0.945 of the reference on
its way down) 3.3 us after the change. That is inside the 4 us of SETTLE, but the
two-flop synchroniser hides it for up to two more cycles, so the count completes and
READY rises about 0.7 us after amp_good has fallen. RUN returns to TRIM 4 us later.

Not fixed yet. Either the model's recovery from the kick is checked against the
transistor circuit, or SETTLE is made longer than the comparator filter's delay
plus the step's fall. In a scratch run of the same bench with SETTLE_CYCLES = 16,
READY rose once, 37.7 us after release (the bench's own 8-cycle settle check
failed, as it follows the RTL).

Fixed by the AGC change of the note AGC phase margin at the fast speed: without the
drawn ripple capacitor the fast loop is better damped and READY rises once on the
model, 33.7 us after the release that ends the supply ramp (sequencer_tb in the
sign-off run of commit 1d6b74e, model defaults from the model bench at typ). amp_good
still falls once inside SETTLE there, and the count starts again, so READY comes
34 cycles after agc_fast falls instead of 8. The bench's settle check first asked
for exactly 8 cycles, which is what the sequencer does only while amp_good is held;
it now asks for 8 cycles when amp_good is held through SETTLE, and otherwise for more
than 8 with amp_good held over the 8 cycles that the synchroniser passed before READY.
