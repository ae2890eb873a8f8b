model growth  Verilog-A model, envelope growth at a fixed MCBTA2 tail
* ==============================================================================
* model_growth.sp  growth and decay of the model's envelope, AGC at its preset
* ==============================================================================
* The AGC stays at its preset and dtail2 sets the tail input, so the envelope
* grows or decays at the rate that the AGC loop sees as its plant. A short kick
* starts a growing run below the target, a long one a decaying run above it.
VPD   pd    0     0
VHOLD hold  0     pwl(0 ${vlogic} 1u ${vlogic} 1.002u 0)
VKICK kick  0     pwl(0 0 1u 0 1.002u ${vlogic} ${tkick} ${vlogic} {${tkick}+2n} 0)
VGROW grow  0     0
VRUN  agc_run 0   0
VFAST agc_fast 0  0
IREF  0     iref  ${iref}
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
write model_growth.raw i(voi) i(voq)
.endc
.end
