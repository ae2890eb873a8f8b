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

* ---- starting guess of the operating point ----------------------------------------
* The DC loop through LDC has latched states with w1 at a rail, and at slow Newton,
* gmin stepping and source stepping all failed from the plain guess: the constant-gm
* core has its zero-current state as well. The guess below is each node's level at slow
* (frac = 0) and at fast (frac = 1) from this bench's own operating points, taken
* straight across in vdd; typ falls within 10 mV of it. A nodeset only starts Newton,
* so every figure below still comes from the circuit's own DC solution.
* 1 TOhm from every node to ground (rshunt) gives the integrator node and the bias's
* start node a DC path for Newton; it draws under 1 pA a node.
.option rshunt=1e12
.param frac = {(vdd - 1.08) / 0.24}
.nodeset v(ibias)={0.561 + 0.327 * frac} v(itail1)={0.561 + 0.327 * frac}
+        v(itail2)={0.561 + 0.327 * frac} v(icm)={0.561 + 0.327 * frac}
+        v(xbias.gp)={0.557 + 0.322 * frac} v(xbias.gn)={0.429 - 0.023 * frac}
+        v(xbias.vc)={0.508 + 0.115 * frac} v(xbias.sr)={1.010 + 0.192 * frac}
+        v(xbias.start)=0
.nodeset v(w1)={0.404 - 0.100 * frac} v(fb2)={0.404 - 0.100 * frac}
+        v(xdut.w2)={0.404 - 0.100 * frac} v(xdut.p2)={0.216 + 0.143 * frac}
+        v(xdut.p1)={0.214 + 0.175 * frac} v(n1)={0.214 + 0.187 * frac}
+        v(xdut.n2)={0.215 + 0.165 * frac}
+        v(xdut.ga1)={0.347 - 0.140 * frac} v(xdut.ga2)={0.347 - 0.140 * frac}
+        v(xdut.gp1)={0.599 + 0.358 * frac} v(xdut.gp2)={0.599 + 0.358 * frac}
+        v(xdut.casn)={0.471 - 0.030 * frac} v(xdut.casp)={0.442 + 0.213 * frac}
+        v(xdut.nb)={0.320 - 0.132 * frac}

.control
set num_threads=1
save i(voi) i(voq) i(vin) i(vfb) v(xdut.p2) v(xdut.n2) v(xdut.p1) v(n1) v(w1) v(fb2) v(xdut.w2)
op
let op_dc_error = abs(v(w1) - v(fb2))
if op_dc_error > 1e-4
  echo "error: no DC operating point: w1 and fb2 differ by $&op_dc_error V across LDC"
  quit 1
end
let p1_v = v(xdut.p1)
let n1_v = v(n1)
let p2_v = v(xdut.p2)
let n2_v = v(xdut.n2)
let w1_v = v(w1)
print p1_v n1_v p2_v n2_v w1_v

* ---- quadrature at 1 MHz --------------------------------------------------------
* Every ac below solves its own operating point; the op before it checks that one.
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
op
let op_dc_error = abs(v(w1) - v(fb2))
if op_dc_error > 1e-4
  echo "error: no DC operating point: w1 and fb2 differ by $&op_dc_error V across LDC"
  quit 1
end
ac lin 301 0.5meg 2meg
let t = i(vfb) / i(vin)
let tph = cph(t) * 180 / pi
let tmag = mag(t)
meas ac loop_gain_trim_min find tmag when tph = 0
print loop_gain_trim_min
alterparam ktrim = 3
reset
op
let op_dc_error = abs(v(w1) - v(fb2))
if op_dc_error > 1e-4
  echo "error: no DC operating point: w1 and fb2 differ by $&op_dc_error V across LDC"
  quit 1
end
ac lin 301 0.5meg 2meg
let t = i(vfb) / i(vin)
let tph = cph(t) * 180 / pi
let tmag = mag(t)
meas ac loop_gain_trim_max find tmag when tph = 0
print loop_gain_trim_max
alterparam ktrim = 1
alterparam vgrow = 1
reset
op
let op_dc_error = abs(v(w1) - v(fb2))
if op_dc_error > 1e-4
  echo "error: no DC operating point: w1 and fb2 differ by $&op_dc_error V across LDC"
  quit 1
end
ac lin 301 0.5meg 2meg
let t = i(vfb) / i(vin)
let tph = cph(t) * 180 / pi
let tmag = mag(t)
meas ac loop_gain_grow find tmag when tph = 0
print loop_gain_grow
.endc
.end
