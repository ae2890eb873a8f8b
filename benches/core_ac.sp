core_ac  drawn osc_core alone: quadrature error at 1 MHz
* ==============================================================================
* core_ac.sp  AC bench of osc_core on bench bias currents
* ==============================================================================
* The w1/fb2 loop is closed at DC through LDC and opened for AC by CFB, as in the
* pair bench. The four bias inputs are sunk by bench current sources at the
* constant-gm bias's nominal values, each with 1 GOhm across it. itail2 is the
* fixed 0.5 uA plus the AGC trim at its preset, 0.5 uA.

* ---- supply and bias -----------------------------------------------------------
VDD   vdd   0     {vdd}
VPD   pd    0     0
VEQ   eq    0     0
IT1   itail1 0    1u
RT1   itail1 0    1g
IT2   itail2 0    1u
RT2   itail2 0    1g
ICM   icm   0     1u
RCM   icm   0     1g
IB    ibias 0     1u
RB    ibias 0     1g

* ---- loop break ----------------------------------------------------------------
LDC   fb2   w1    1k
CFB   fb2   fbac  1
VFB   fbac  0     0.27
VAC   ac    0     0 ac 1
CIN   ac    inj   1
VIN   inj   w1    0

* ---- outputs into 0.5 V, detector copies at 0.6 V as in the pair bench ---------
VOI   iout_i 0    0.5
VOQ   iout_q 0    0.5
VDI   idet_i 0    0.6
VDQ   idet_q 0    0.6

XDUT  vdd 0 pd eq itail1 itail2 icm ibias w1 fb2 n1 n1 iout_i iout_q idet_i idet_q osc_core

.control
set num_threads=1
save i(voi) i(voq) v(w1) v(fb2) v(n1)
let op_dc_error = 1
op
let op_dc_error = abs(v(w1) - v(fb2))
if op_dc_error > 1e-4
  echo "error: no DC operating point: w1 and fb2 differ by $&op_dc_error V across LDC"
  quit 1
end
let w1_v = v(w1)
let n1_v = v(n1)
print w1_v n1_v

* ---- quadrature at 1 MHz --------------------------------------------------------
ac lin 1 1meg 1meg
let deg = 180/pi
let qerr = (cph(i(voi)) - cph(i(voq))) * deg - 90
let qerr = qerr - 360 * floor((qerr + 180) / 360)
let quad_err_deg = qerr
print quad_err_deg
.endc
.end
