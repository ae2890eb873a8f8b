agc_fast  analog loop with the AGC held at its fast speed, iref steps 2 %
* ==============================================================================
* agc_fast.sp  settling of the AGC loop at its fast speed, on transistors
* ==============================================================================
* cgm_bias, osc_core, amp_detector and agc are wired as in quadosc, and the
* sequencer's lines are driven here at the vdda level: pd released at 2 us, hold
* to 4 us, a kick of one clock period, and from then on agc_run and agc_fast held
* high with GROW off, so the AGC itself raises the trim and the oscillator grows
* to its amplitude. iref steps by +2 % at 40 us. The post script prints the
* envelope's ringing before the step, the ringing left 20 us after it and the
* step's overshoot.

* ---- timeline ------------------------------------------------------------------
.param tedge = 2n
.param tstep = 40u

* ---- convergence aid, as in the osc bench ----------------------------------------
.option rshunt=1e12

* ---- supply and the sequencer's lines --------------------------------------------
VDDA  vdda   0  {vdd}
VPD   pd_a   0  pwl(0 {vdd} 2u {vdd} {2u+tedge} 0)
VHD   hold_a 0  pwl(0 {vdd} 4u {vdd} {4u+tedge} 0)
VKK   kick_a 0  pwl(0 0 4u 0 {4u+tedge} {vdd} 4.5u {vdd} {4.5u+tedge} 0)
VGR   grow_a 0  0
VRN   run_a  0  pwl(0 0 4.5u 0 {4.5u+tedge} {vdd})
VFS   fast_a 0  pwl(0 0 4.5u 0 {4.5u+tedge} {vdd})

* ---- iref: 1 uA with 100 MOhm in parallel, +2 % step ------------------------------
IREF  0     iref_s pwl(0 1u {tstep} 1u {tstep+10n} 1.02u)
RREF  iref_s 0    100meg
VMETER_IREF iref_s iref 0

* ---- outputs into 0.5 V --------------------------------------------------------
VOUTI iout_i 0    0.5
VOUTQ iout_q 0    0.5

* ---- analog blocks, wired as in quadosc ------------------------------------------
XBIAS vdda 0 pd_a kick_a grow_a itail1 itail2 icm ibias ibias_det ibias_agc w1 cgm_bias
XCORE vdda 0 pd_a hold_a itail1 itail2 icm ibias w1 w1 n1 n1 iout_i iout_q idet_i idet_q osc_core
XDET  vdda 0 pd_a idet_i idet_q iref ibias_det vdet vref near_a good_a amp_detector
XAGC  vdda 0 pd_a run_a fast_a vdet vref ibias_agc itail2 agc
XCW3  itail1 0 cparasitic c=10f
XCW4  itail2 0 cparasitic c=10f
XCW5  icm    0 cparasitic c=10f
XCW6  ibias  0 cparasitic c=10f
XCW7  vdet   0 cparasitic c=10f
XCW8  vref   0 cparasitic c=10f
XCW9  idet_i 0 cparasitic c=10f
XCW10 idet_q 0 cparasitic c=10f
XCW11 near_a 0 cparasitic c=5f
XCW12 good_a 0 cparasitic c=5f

.control
set num_threads=1
set filetype=binary
save i(vouti) i(voutq) i(vmeter_iref)
tran 5n 72u 0 10n
write agc_fast.raw i(vouti) i(voutq) i(vmeter_iref)
.endc
.end
