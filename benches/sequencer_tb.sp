sequencer_tb  wake sequencer in d_cosim around the oscillator's behavioural model
* ==============================================================================
* sequencer_tb.sp  sequencer, power-on reset and oscillator model
* ==============================================================================
* benches/sequencer_tb.py replaces $ROOT, $PDK_ROOT and $RUN and judges the raw file.

* ---- timeline (us) ---------------------------------------------------------------
* 1 to 21     dvdd ramps from 0 with pd low; por holds rst, then a normal wake-up
* 80          iref 1.1 uA for 1.5 us: amp_good lost for less than 8 cycles
* 95          iref open for 8 us: READY falls, re-trim, READY returns
* 140         pd pulse of 150 ns while running, then a normal wake-up
* 190         iref open, pd 190.5 to 191.5: no amp_good, timeout and re-kick
* 296         pd clears the timeout
.param high  = 1.2
.param edge  = 5n
.param tramp = 20u

* ---- kit models and cells at typ --------------------------------------------------
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/por.spice

* ---- supply, clock and pd -----------------------------------------------------------
VDVDD dvdd  0    pwl(0 0 1u 0 {1u+tramp} {high})
* The clock swings to dvdd, so that the logic sees no edge before its supply is up.
VCKS  clk_s 0    pulse(0 1 100n {edge} {edge} {250n-edge} 500n)
BCLK  clk   0    v = v(dvdd) * v(clk_s)
VPD   pd    0    pwl(0 0 140u 0 {140u+edge} {high} 140.15u {high} {140.15u+edge} 0
+                    190.5u 0 {190.5u+edge} {high} 191.5u {high} {191.5u+edge} 0
+                    296u 0 {296u+edge} {high})

* ---- power-on reset ORed with pd --------------------------------------------------------
XPOR  dvdd  0    por   por
XRST  rst   pd   por   dvdd 0 sg13g2_or2_1
XCW1  rst   0    cparasitic c=5f

* ---- sequencer ------------------------------------------------------------------------
* d_cosim takes the first node of a vector as its most significant bit. The input
* bridge has one threshold, because Icarus takes 0 to x and x to 1 as two rising
* clock edges.
AIN   [amp_good amp_near rst clk] [dgood dnear drst dclk] seq_in
ASEQ  [dgood dnear drst dclk] [dtime dready dhold dfast drun dgrow dkick] seq_fsm
AOUT  [dtime dready dhold dfast drun dgrow dkick] [timeout ready hold agc_fast agc_run grow kick] seq_out
.model seq_in  adc_bridge(in_low={high/2} in_high={high/2} rise_delay=1n fall_delay=1n)
.model seq_out dac_bridge(out_low=0 out_high={high} t_rise=2n t_fall=2n)
.model seq_fsm d_cosim(simulation="ivlng" sim_args=["$RUN/sequencer.vvp"])

* ---- oscillator model ------------------------------------------------------------------
* The model's pd is rst, as the level-shifted rst drives the analog blocks.
NOSC  rst kick grow agc_run agc_fast hold iref iout_i iout_q amp_near amp_good oscillator
.model oscillator quadosc_model

* ---- reference glitch, open iref ----------------------------------------------------------
* A step of iref moves the comparators' thresholds at once, and an open iref takes
* amp_good away through their absolute floor, so each loss starts with its stimulus.
* An open iref also drives the AGC to its limit and lowers the amplitude, which makes
* the loss outlast it, so the short loss is a 10 % step instead.
IREF  0     iref  pwl(0 1u 80u 1u {80u+edge} 1.1u 81.5u 1.1u {81.5u+edge} 1u
+                     95u 1u {95u+edge} 0 103u 0 {103u+edge} 1u
+                     190u 1u {190u+edge} 0)

VOUTI iout_i 0   0.5
VOUTQ iout_q 0   0.5

* ---- run ---------------------------------------------------------------------------------
.save v(dvdd) v(pd) v(por) v(rst) v(clk) v(iref) v(amp_near) v(amp_good)
+     v(kick) v(grow) v(agc_run) v(agc_fast) v(hold) v(ready) v(timeout) i(vouti) i(voutq)

.control
tran 5n 298u 0 20n
write sequencer_tb.raw
.endc
.end
