model wake  Verilog-A model of quadosc with the sequencer, one release
* ==============================================================================
* model_wake.sp  behavioural quadosc and wake_sequencer from a release to RUN
* ==============================================================================
* The sequencer runs in Icarus through d_cosim and drives the model's control
* inputs directly: the model takes no level shifters or boundary buffers.
.option xtrtol=7

* ---- clock, pd and iref ---------------------------------------------------------------
VCK   clk   0     pulse(0 ${dvdd} 100n 2n 2n 248n 500n)
VPD   pd    0     pwl(0 ${dvdd} 2u ${dvdd} 2.002u 0)
IREF  0     iref  ${iref}

* ---- sequencer ------------------------------------------------------------------------
AIN   [good near pd clk] [dgood dnear drst dclk] seq_in
ASEQ  [dgood dnear drst dclk] [dtime dready dhold dfast drun dgrow dkick] seq_fsm
AOUT  [dtime dready dhold dfast drun dgrow dkick] [timeout ready hold agc_fast agc_run grow kick] seq_out
.model seq_in  adc_bridge(in_low=${vhalf} in_high=${vhalf} rise_delay=1n fall_delay=1n)
.model seq_out dac_bridge(out_low=0 out_high=${vlogic} t_rise=2n t_fall=2n)
.model seq_fsm d_cosim(simulation="ivlng" sim_args=["${vvp}"])

* ---- model and loads ------------------------------------------------------------------
VOI   iout_i 0    0.5
VOQ   iout_q 0    0.5
NOSC  pd kick grow agc_run agc_fast hold iref iout_i iout_q near good quadosc
* ngspice drops an OSDI model's first parameter when it follows the parenthesis
* directly, hence the space
.model quadosc quadosc_model( ${params})

.control
pre_osdi ${osdi}
set num_threads=1
set filetype=binary
tran 5n ${tstop} 0 10n
write model_wake.raw v(nosc#trim) v(ready) v(timeout) v(near) v(good) v(kick) v(grow) v(agc_run) v(agc_fast) i(voi) i(voq)
.endc
.end
