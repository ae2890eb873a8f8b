loops  local loops of the oscillator core
* ==============================================================================
* loops.sp  all-pass loop phase margin and oscillation loop gain
* ==============================================================================
* The all-pass loop n1/fb1 is opened for AC by CFB1 and kept at DC by LDC1.
* The conveyors are open-loop diode inputs and hold no loop of their own.
* The oscillation loop w1/fb2 is opened the same way and its gain at zero
* phase is printed apart, since its margin is zero by design.

* ---- supply and bench bias ---------------------------------------------------
VDD   vdd   0     {vdd}
VPD   pd    0     0
VEQ   eq    0     0
ITL1  itail1 0    1u
ITL2  itail2 0    1u
ICM   icm   0     1u
IBI   ibias 0     1u

* ---- all-pass loop break ---------------------------------------------------------
LDC1  fb1   n1    1k
CFB1  fb1   fb1ac 1
VFB1  fb1ac 0     0.3
IINJ  0     n1    0 ac 1u

* ---- oscillation loop break -------------------------------------------------------
LDC2  fb2   w1    1k
CFB2  fb2   fb2ac 1
VFB2  fb2ac 0     0.27
VAC2  ac2   0     0
CIN2  ac2   inj2  1
VIN2  inj2  w1    0

* ---- outputs into 0.5 V --------------------------------------------------------
VOI   iout_i 0    0.5
VOQ   iout_q 0    0.5
VDI   idet_i 0    0.6
VDQ   idet_q 0    0.6

XDUT  vdd 0 pd eq itail1 itail2 icm ibias w1 fb2 n1 fb1 iout_i iout_q idet_i idet_q osc_core

.control
set num_threads=1
op

* ---- all-pass loop ------------------------------------------------------------
ac dec 40 10k 1g
let loop = i(vfb1) / 1u
let lmag = mag(loop)
let lph = cph(loop) * 180 / pi
meas ac f_cross when lmag = 1 fall=1
meas ac ph_cross find lph when lmag = 1 fall=1
let pm_deg = 180 - abs(ph_cross)
print f_cross pm_deg

* ---- oscillation loop, zero-phase gain ------------------------------------------
* close the all-pass loop again and drive the oscillation loop
alter iinj acmag = 0
alter vac2 acmag = 1
alter cfb1 = 1e-18
alter ldc1 = 1e-12
ac lin 301 0.5meg 2meg
let t = i(vfb2) / i(vin2)
let tph = cph(t) * 180 / pi
let tmag = mag(t)
meas ac f_zero when tph = 0
meas ac osc_loop_gain find tmag when tph = 0
print f_zero osc_loop_gain
.endc
.end
