pair_ac  MCBTA pair with C1, C2, R1: quadrature error at 1 MHz
* ==============================================================================
* pair_ac.sp  AC bench of the MCBTA pair
* ==============================================================================
* The w1/fb2 loop is closed at DC through LDC and opened for AC by CFB, so the
* integrator keeps its operating point under mismatch. The all-pass loop n1/fb1
* stays closed.

.param ktrim = 1
.param vgrow = 0

* ---- supply and bias -----------------------------------------------------------
* The constant-gm bias feeds the core, so that gm tracks R1 over the corners. The AGC
* trim is a bench copy of ibias_agc (0.5 uA): ktrim 0 to 3 spans its 0 to 1.5 uA range,
* and ktrim = 1 is its preset.
VDD   vdd   0     {vdd}
VPD   pd    0     0
VEQ   eq    0     0
VKICK kick  0     0
VGROW grow  0     {vgrow * vdd}
XBIAS vdd 0 pd kick grow itail1 itail2 icm ibias ibias_det ibias_agc kickout cgm_bias
VKO   kickout 0   0.6
VMDET ldet  ibias_det 0
VMAGC lagc  ibias_agc 0
XLDET ldet  ldet  vdd vdd sg13_lv_pmos w=2u l=2u
XLAGC lagc  lagc  vdd vdd sg13_lv_pmos w=2u l=2u
FTRIM itail2 0    VMAGC {ktrim}

* ---- loop break ----------------------------------------------------------------
LDC   fb2   w1    1k
CFB   fb2   fbac  1
VFB   fbac  0     0.27
VAC   ac    0     0 ac 1
CIN   ac    inj   1
VIN   inj   w1    0

* ---- outputs into 0.5 V --------------------------------------------------------
VOI   iout_i 0    0.5
VOQ   iout_q 0    0.5
VDI   idet_i 0    0.6
VDQ   idet_q 0    0.6

XDUT  vdd 0 pd eq itail1 itail2 icm ibias w1 fb2 n1 n1 iout_i iout_q idet_i idet_q osc_core

* The DC loop through LDC also has a latched state with w1 at vss, found at slow.
.nodeset v(w1)=0.26 v(fb2)=0.26 v(xdut.p2)=0.3 v(xdut.w2)=0.26

.control
set num_threads=1
save i(voi) i(voq) i(vin) i(vfb) v(xdut.p2) v(xdut.n2) v(xdut.p1) v(n1) v(w1) v(xdut.w2)
op
let p1_v = v(xdut.p1)
let n1_v = v(n1)
let p2_v = v(xdut.p2)
let n2_v = v(xdut.n2)
let w1_v = v(w1)
print p1_v n1_v p2_v n2_v w1_v

* ---- quadrature at 1 MHz --------------------------------------------------------
ac lin 1 1meg 1meg
let deg = 180/pi
let qerr = (cph(i(voi)) - cph(i(voq))) * deg - 90
let qerr = qerr - 360 * floor((qerr + 180) / 360)
let lag_int = (cph(i(voq)) - cph(v(xdut.p2))) * deg + 90
let lag_int = lag_int - 360 * floor((lag_int + 180) / 360)
let lag_ota = (cph(v(xdut.p2) - v(xdut.n2)) - cph(i(voi))) * deg
let lag_ota = lag_ota - 360 * floor((lag_ota + 180) / 360)
let quad_err_deg = qerr
let lag_integrator_deg = lag_int
let lag_ota2_deg = lag_ota
print quad_err_deg lag_integrator_deg lag_ota2_deg

* ---- zero-phase loop gain over the trim range and in GROW ------------------------
* The loop gain is fb2 over the current injected into w1. itail2 is 0.5 uA fixed plus
* the AGC trim, and grow adds 0.9 uA at preset.
ac lin 301 0.5meg 2meg
let t = i(vfb) / i(vin)
let tph = cph(t) * 180 / pi
let tmag = mag(t)
meas ac f_zero when tph = 0
meas ac loop_gain find tmag when tph = 0
print f_zero loop_gain
alterparam ktrim = 0
reset
ac lin 301 0.5meg 2meg
let t = i(vfb) / i(vin)
let tph = cph(t) * 180 / pi
let tmag = mag(t)
meas ac loop_gain_trim_min find tmag when tph = 0
print loop_gain_trim_min
alterparam ktrim = 3
reset
ac lin 301 0.5meg 2meg
let t = i(vfb) / i(vin)
let tph = cph(t) * 180 / pi
let tmag = mag(t)
meas ac loop_gain_trim_max find tmag when tph = 0
print loop_gain_trim_max
alterparam ktrim = 1
alterparam vgrow = 1
reset
ac lin 301 0.5meg 2meg
let t = i(vfb) / i(vin)
let tph = cph(t) * 180 / pi
let tmag = mag(t)
meas ac loop_gain_grow find tmag when tph = 0
print loop_gain_grow
.endc
.end
