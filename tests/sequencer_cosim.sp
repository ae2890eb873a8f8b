sequencer in d_cosim with a clock and stepped comparators
* ==============================================================================
* sequencer_cosim.sp  wake sequencer in d_cosim, no transistors
* ==============================================================================
* Run from a copy in which $ROOT is replaced by the project's root.

* ---- timeline ------------------------------------------------------------------
* release at 2 us, amp_near at 12 us, amp_good at 16 us
* amp_good lost 2 us at 30 us (READY holds) and 6 us at 40 us (READY falls)
* a 150 ns pulse at 60 us with both comparators high
* rst 76 to 77 us, comparators low from 76 us: timeout and a second kick
* rst again at 182 us
.param high = 1.2
.param edge = 10n

VCLK  clk   0  pulse(0 {high} 100n {edge} {edge} {250n-edge} 500n)
VRST  rst   0  pwl(0 {high} 2u {high} {2u+edge} 0
+                  60u 0 {60u+edge} {high} 60.15u {high} {60.15u+edge} 0
+                  76u 0 {76u+edge} {high} 77u {high} {77u+edge} 0
+                  182u 0 {182u+edge} {high})
VNEAR near  0  pwl(0 0 12u 0 {12u+edge} {high} 76u {high} {76u+edge} 0)
VGOOD good  0  pwl(0 0 16u 0 {16u+edge} {high}
+                  30u {high} {30u+edge} 0 32u 0 {32u+edge} {high}
+                  40u {high} {40u+edge} 0 46u 0 {46u+edge} {high}
+                  76u {high} {76u+edge} 0)

* ---- sequencer -----------------------------------------------------------------
* d_cosim gives the first node of a vector its most significant bit.
* The input bridge has one threshold: a band between in_low and in_high reads as
* unknown, and Icarus takes 0 to x and x to 1 as two rising clock edges.
AIN   [good near rst clk] [dgood dnear drst dclk] bridge_in
ASEQ  [dgood dnear drst dclk] [dtime dready dhold dfast drun dgrow dkick] sequencer
AOUT  [dtime dready dhold dfast drun dgrow dkick] [timeout ready hold agc_fast agc_run grow kick] bridge_out
.model bridge_in  adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1n fall_delay=1n)
.model bridge_out dac_bridge(out_low=0 out_high={high} t_rise=2n t_fall=2n)
.model sequencer  d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"])

.control
set num_threads=1
tran 1n 188u 0 1n
write sequencer.raw v(rst) v(near) v(good) v(kick) v(grow) v(agc_run) v(agc_fast) v(hold) v(ready) v(timeout)
.endc
.end
