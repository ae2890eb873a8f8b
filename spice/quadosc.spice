* ==============================================================================
* quadosc.spice  quadrature sine current source, top level
* ==============================================================================
* The wake-up sequencer runs in Icarus through d_cosim. Its image is built by
* `make rtl` into build/rtl/, which the benches find through $ROOT.
.subckt quadosc vdda dvdd vss pd clk iref iout_i iout_q ready timeout

* ------------------------------------------------------------------------------
* digital inputs and reset
* ------------------------------------------------------------------------------
XBPD  pd_b   pd      dvdd vss sg13g2_buf_1
XBCK  clk_b  clk     dvdd vss sg13g2_buf_1
XPOR  dvdd   vss     por  por
XRST  rst    pd_b    por  dvdd vss sg13g2_or2_1
XCW1  rst    vss     cparasitic c=5f
XCW2  clk_b  vss     cparasitic c=5f

* ------------------------------------------------------------------------------
* sequencer
* ------------------------------------------------------------------------------
XBNR  near_b near_d  dvdd vss sg13g2_buf_1
XBGD  good_b good_d  dvdd vss sg13g2_buf_1
* d_cosim takes the first node of a vector as its most significant bit. The input
* bridge has one threshold: a band between two would read as unknown, and Icarus
* takes 0 to x and x to 1 as two rising clock edges.
AIN   [good_b near_b rst clk_b] [dgood dnear drst dclk] seq_in
AWS   [dgood dnear drst dclk] [dtime dready dhold dfast drun dgrow dkick] seq_fsm
AOUT  [dtime dready dhold dfast drun dgrow dkick] [time_s ready_s hold_s fast_s run_s grow_s kick_s] seq_out
.model seq_in  adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=1n fall_delay=1n)
.model seq_out dac_bridge(out_low=0 out_high={dvdd} t_rise=2n t_fall=2n)
.model seq_fsm d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"])

* ------------------------------------------------------------------------------
* boundary buffers and level shifters
* ------------------------------------------------------------------------------
XBKK  kick_b  kick_s  dvdd vss sg13g2_buf_1
XBGR  grow_b  grow_s  dvdd vss sg13g2_buf_1
XBRN  run_b   run_s   dvdd vss sg13g2_buf_1
XBFS  fast_b  fast_s  dvdd vss sg13g2_buf_1
XBHD  hold_b  hold_s  dvdd vss sg13g2_buf_1
XBRD  ready   ready_s dvdd vss sg13g2_buf_1
XBTO  timeout time_s  dvdd vss sg13g2_buf_1
XUPD  vdda dvdd vss rst    pd_a   level_up
XUKK  vdda dvdd vss kick_b kick_a level_up
XUGR  vdda dvdd vss grow_b grow_a level_up
XURN  vdda dvdd vss run_b  run_a  level_up
XUFS  vdda dvdd vss fast_b fast_a level_up
XUHD  vdda dvdd vss hold_b hold_a level_up
XDNR  vdda dvdd vss near_a near_d level_down
XDGD  vdda dvdd vss good_a good_d level_down

* ------------------------------------------------------------------------------
* analog blocks
* ------------------------------------------------------------------------------
XBIAS vdda vss pd_a kick_a grow_a itail1 itail2 icm ibias ibias_det ibias_agc w1 cgm_bias
XCORE vdda vss pd_a hold_a itail1 itail2 icm ibias w1 w1 n1 n1 iout_i iout_q idet_i idet_q osc_core
XDET  vdda vss pd_a idet_i idet_q iref ibias_det vdet vref near_a good_a amp_detector
XAGC  vdda vss pd_a run_a fast_a vdet vref ibias_agc itail2 agc
XCW3  itail1 vss cparasitic c=10f
XCW4  itail2 vss cparasitic c=10f
XCW5  icm    vss cparasitic c=10f
XCW6  ibias  vss cparasitic c=10f
XCW7  vdet   vss cparasitic c=10f
XCW8  vref   vss cparasitic c=10f
XCW9  idet_i vss cparasitic c=10f
XCW10 idet_q vss cparasitic c=10f
.ends quadosc
