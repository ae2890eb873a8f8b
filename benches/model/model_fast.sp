model fast  Verilog-A model with the AGC held at its fast speed, iref steps 2 %
* ==============================================================================
* model_fast.sp  the agc_fast bench's timeline on the model
* ==============================================================================
* The same lines as the agc_fast bench on transistors: pd released at 2 us, hold
* to 4 us, a kick of one clock period, agc_run and agc_fast high from 4.5 us with
* GROW off, and iref 2 % higher from 40 us. The sources carry the transistor
* bench's names, so that meas.agc_fast reads both.
VPD   pd    0     pwl(0 ${vlogic} 2u ${vlogic} 2.002u 0)
VHOLD hold  0     pwl(0 ${vlogic} 4u ${vlogic} 4.002u 0)
VKICK kick  0     pwl(0 0 4u 0 4.002u ${vlogic} 4.5u ${vlogic} 4.502u 0)
VGROW grow  0     0
VRUN  agc_run 0   pwl(0 0 4.5u 0 4.502u ${vlogic})
VFAST agc_fast 0  pwl(0 0 4.5u 0 4.502u ${vlogic})
IREF  0     iref_s pwl(0 ${iref} 40u ${iref} 40.01u {1.02 * ${iref}})
VMETER_IREF iref_s iref 0
VOUTI iout_i 0    0.5
VOUTQ iout_q 0    0.5
NOSC  pd kick grow agc_run agc_fast hold iref iout_i iout_q near good quadosc
* ngspice drops an OSDI model's first parameter when it follows the parenthesis
* directly, hence the space
.model quadosc quadosc_model( ${params})

.control
pre_osdi ${osdi}
set num_threads=1
set filetype=binary
tran 5n 72u 0 10n
write agc_fast.raw i(vouti) i(voutq) i(vmeter_iref)
.endc
.end
