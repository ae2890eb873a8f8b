READY raised before the AGC's speed change had settled
======================================================

The sequencer raised READY and changed the AGC to its normal speed on the same
clock edge. The change steps the AGC's output through its series rppd, and in the
osc bench at typical (schematic) the envelope fell from 1.03 uA to 0.83 uA within
2 us after READY on the release that follows the 150 ns pd pulse, so wake_amp read
14.3 % against 10 %. The sequencer now has a SETTLE state between TRIM and RUN. It
changes the AGC to normal speed once amp_good has been held 4 cycles in fast speed,
and raises READY only after amp_good has been held 8 more cycles at normal speed.
