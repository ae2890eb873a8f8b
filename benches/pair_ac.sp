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
* From the plain guess Newton fails here: the DC loop through LDC has latched states
* with w1 at a rail, and the constant-gm core has its zero-current state. Gmin
* stepping reached the operating point only after some 4000 iterations, and at slow
* some samples not at all. The nodeset below gives every named net of the bias and
* of the extracted core its level from this bench's own operating points at slow,
* typ and fast, so that Newton converges in a few iterations. across() is the
* quadratic in vdd through the three corners. The nets that follow the trim add
* their steps to the lowest and highest trim, weighted by low and high (a quadratic
* in ktrim through 0, 1 and 3), and their GROW step, weighted by vgrow. A nodeset
* only starts Newton, so every figure below still comes from the circuit's own DC
* solution.
* The core's inner nets go by their extracted names (x1_tail for x1.tail), and
* ngspice stops on a nodeset of a net that does not exist, so this deck runs on the
* extracted osc_core only.
* 1 TOhm from every node to ground (rshunt) gives the integrator node and the bias's
* start node a DC path for Newton. It draws under 1 pA a node.
.option rshunt=1e12
* Newton may take 500 iterations before gmin stepping takes over. With ngspice's 100,
* some samples at slow went on to gmin stepping and failed there.
.option itl1=500
.param frac = {(vdd - 1.08) / 0.24}
.param low  = {(ktrim - 1) * (ktrim - 3) / 3}
.param high = {ktrim * (ktrim - 1) / 6}
.func across(vslow, vtyp, vfast) {vslow * (1 - frac) * (1 - 2 * frac)
+    + 4 * vtyp * frac * (1 - frac) + vfast * frac * (2 * frac - 1)}

* net                                    slow     typ    fast
.nodeset v(fb2)=               {across( 0.353,  0.275,  0.200)}
.nodeset v(ibias)=             {across( 0.561,  0.721,  0.888)}
.nodeset v(ibias_agc)=         {across( 0.596,  0.768,  0.944)}
.nodeset v(ibias_det)=         {across( 0.596,  0.768,  0.944)}
.nodeset v(icm)=               {across( 0.561,  0.721,  0.888)}
.nodeset v(itail1)=            {across( 0.561,  0.721,  0.888)}
.nodeset v(itail2)=            {across( 0.561,  0.721,  0.888)
+                              + low   * across( 0.038,  0.051,  0.064)
+                              + high  * across(-0.050, -0.067, -0.085)
+                              + vgrow * across(-0.046, -0.061, -0.076)}
.nodeset v(lagc)=              {across( 0.596,  0.768,  0.944)}
.nodeset v(ldet)=              {across( 0.596,  0.768,  0.944)}
.nodeset v(n1)=                {across( 0.214,  0.300,  0.397)}
.nodeset v(w1)=                {across( 0.353,  0.275,  0.200)}

.nodeset v(xbias.c3)=          {across( 0.156,  0.266,  0.369)}
.nodeset v(xbias.c4)=          {across( 0.159,  0.277,  0.413)}
.nodeset v(xbias.gn)=          {across( 0.429,  0.410,  0.406)}
.nodeset v(xbias.gp)=          {across( 0.557,  0.716,  0.879)}
.nodeset v(xbias.n3)=          {across( 0.155,  0.265,  0.368)}
.nodeset v(xbias.n4)=          {across( 0.158,  0.276,  0.411)}
.nodeset v(xbias.ns)=          0
.nodeset v(xbias.nss)=         0
.nodeset v(xbias.o1)=          {across( 0.158,  0.276,  0.411)}
.nodeset v(xbias.o2)=          {across( 0.159,  0.277,  0.412)
+                              + low   * across( 0.001,  0.002,  0.002)
+                              + high  * across(-0.001, -0.002, -0.003)
+                              + vgrow * across(-0.001, -0.002, -0.003)}
.nodeset v(xbias.o3)=          {vgrow * across( 0.156,  0.275,  0.410)}
.nodeset v(xbias.o4)=          {across( 0.158,  0.276,  0.411)}
.nodeset v(xbias.o5)=          {across( 0.158,  0.276,  0.411)}
.nodeset v(xbias.o6)=          {across( 0.160,  0.278,  0.414)}
.nodeset v(xbias.o7)=          {across( 0.160,  0.278,  0.414)}
.nodeset v(xbias.o8)=          0
.nodeset v(xbias.pdb)=         {vdd}
.nodeset v(xbias.r1)=          {across( 1.063,  1.176,  1.290)}
.nodeset v(xbias.r2)=          {across( 1.045,  1.153,  1.261)}
.nodeset v(xbias.r3)=          {across( 1.028,  1.129,  1.231)}
.nodeset v(xbias.s1)=          {across( 0.159,  0.278,  0.413)}
.nodeset v(xbias.s2)=          {across( 0.159,  0.278,  0.413)
+                              + low   * across( 0.001,  0.002,  0.002)
+                              + high  * across(-0.001, -0.002, -0.003)
+                              + vgrow * across(-0.001, -0.002, -0.003)}
.nodeset v(xbias.s3)=          {across( 0.459,  0.578,  0.646)
+                              + low   * across( 0.001,  0.002,  0.003)
+                              + high  * across(-0.002, -0.003, -0.004)
+                              + vgrow * across(-0.302, -0.302, -0.234)}
.nodeset v(xbias.s4)=          {across( 0.159,  0.278,  0.413)}
.nodeset v(xbias.s5)=          {across( 0.159,  0.278,  0.413)}
.nodeset v(xbias.s6)=          {across( 0.160,  0.279,  0.415)}
.nodeset v(xbias.s7)=          {across( 0.160,  0.279,  0.415)}
.nodeset v(xbias.sr)=          {across( 1.010,  1.106,  1.202)}
.nodeset v(xbias.start)=       0
.nodeset v(xbias.vc)=          {across( 0.508,  0.551,  0.623)}

.nodeset v(xdut.c2z)=          0
.nodeset v(xdut.casn)=         {across( 0.471,  0.448,  0.441)}
.nodeset v(xdut.casp)=         {across( 0.443,  0.548,  0.657)}
.nodeset v(xdut.cs1)=          {across( 0.936,  0.992,  1.049)}
.nodeset v(xdut.cs2)=          {across( 0.935,  0.991,  1.047)}
.nodeset v(xdut.ga1)=          {across( 0.358,  0.279,  0.211)}
.nodeset v(xdut.ga2)=          {across( 0.357,  0.279,  0.213)
+                              + low   * across(-0.024, -0.031, -0.035)
+                              + high  * across( 0.029,  0.037,  0.045)
+                              + vgrow * across( 0.027,  0.034,  0.040)}
.nodeset v(xdut.gp1)=          {across( 0.601,  0.777,  0.960)}
.nodeset v(xdut.gp2)=          {across( 0.600,  0.778,  0.963)
+                              + low   * across( 0.028,  0.038,  0.048)
+                              + high  * across(-0.037, -0.049, -0.060)
+                              + vgrow * across(-0.034, -0.044, -0.054)}
.nodeset v(xdut.n2)=           {across( 0.215,  0.298,  0.380)}
.nodeset v(xdut.nb)=           {across( 0.328,  0.254,  0.188)}
.nodeset v(xdut.p1)=           {across( 0.214,  0.298,  0.388)}
.nodeset v(xdut.p2)=           {across( 0.216,  0.296,  0.363)
+                              + low   * across( 0.001, -0.000, -0.007)
+                              + high  * across(-0.002, -0.001,  0.003)
+                              + vgrow * across(-0.001, -0.001,  0.003)}
.nodeset v(xdut.pdb)=          {vdd}
.nodeset v(xdut.w2)=           {across( 0.353,  0.275,  0.204)}
.nodeset v(xdut.x1_gb)=        {across( 0.358,  0.278,  0.205)}
.nodeset v(xdut.x1_ns)=        {across( 0.935,  0.991,  1.047)}
.nodeset v(xdut.x1_ps)=        {across( 0.935,  0.991,  1.047)}
.nodeset v(xdut.x1_sa)=        {across( 0.093,  0.143,  0.174)}
.nodeset v(xdut.x1_sb)=        {across( 0.093,  0.144,  0.173)}
.nodeset v(xdut.x1_sc)=        {across( 0.101,  0.164,  0.235)}
.nodeset v(xdut.x1_snk)=       {across( 0.090,  0.148,  0.215)}
.nodeset v(xdut.x1_spk)=       {across( 0.090,  0.148,  0.215)}
.nodeset v(xdut.x1_swd)=       {across( 0.096,  0.147,  0.172)}
.nodeset v(xdut.x1_tail)=      {across( 0.719,  0.760,  0.803)}
.nodeset v(xdut.x1_tp)=        {across( 0.930,  0.983,  1.045)}
.nodeset v(xdut.x1_ws)=        {across( 0.936,  0.991,  1.046)}
.nodeset v(xdut.x1d_sz)=       {across( 0.100,  0.158,  0.218)}
.nodeset v(xdut.x1d_tz)=       {across( 0.930,  0.982,  1.034)}
.nodeset v(xdut.x1f_sz)=       {across( 0.087,  0.145,  0.207)}
.nodeset v(xdut.x1f_tz)=       {across( 0.928,  0.980,  1.032)}
.nodeset v(xdut.x1q_sz)=       {across( 0.097,  0.154,  0.213)}
.nodeset v(xdut.x1q_tz)=       {across( 0.929,  0.981,  1.033)}
.nodeset v(xdut.x1w_sz)=       {across( 0.092,  0.143,  0.170)}
.nodeset v(xdut.x1w_tz)=       {across( 0.928,  0.980,  1.031)}
.nodeset v(xdut.x2_gb)=        {across( 0.358,  0.278,  0.202)
+                              + low   * across(-0.023, -0.031, -0.040)
+                              + high  * across( 0.028,  0.037,  0.047)
+                              + vgrow * across( 0.026,  0.033,  0.042)}
.nodeset v(xdut.x2_ns)=        {vdd}
.nodeset v(xdut.x2_ps)=        {across( 0.935,  0.991,  1.047)}
.nodeset v(xdut.x2_sa)=        {across( 0.093,  0.143,  0.174)
+                              + low   * across( 0.017,  0.020, -0.011)
+                              + high  * across(-0.019, -0.024, -0.010)
+                              + vgrow * across(-0.017, -0.022, -0.008)}
.nodeset v(xdut.x2_sb)=        {across( 0.092,  0.144,  0.173)
+                              + low   * across( 0.016,  0.020, -0.019)
+                              + high  * across(-0.018, -0.023, -0.005)
+                              + vgrow * across(-0.017, -0.021, -0.003)}
.nodeset v(xdut.x2_sc)=        {across( 0.100,  0.164,  0.237)
+                              + low   * across( 0.018,  0.024,  0.030)
+                              + high  * across(-0.020, -0.027, -0.034)
+                              + vgrow * across(-0.019, -0.025, -0.031)}
.nodeset v(xdut.x2_snk)=       {across( 0.115,  0.177,  0.245)}
.nodeset v(xdut.x2_spk)=       {across( 0.091,  0.148,  0.211)}
.nodeset v(xdut.x2_swd)=       {across( 0.097,  0.147,  0.173)}
.nodeset v(xdut.x2_tail)=      {across( 0.721,  0.758,  0.783)
+                              + low   * across(-0.034, -0.047, -0.062)
+                              + high  * across( 0.044,  0.060,  0.078)
+                              + vgrow * across( 0.041,  0.055,  0.070)}
.nodeset v(xdut.x2_tp)=        {across( 0.930,  0.983,  1.044)
+                              + low   * across(-0.020, -0.027, -0.004)
+                              + high  * across( 0.024,  0.032,  0.033)
+                              + vgrow * across( 0.022,  0.029,  0.029)}
.nodeset v(xdut.x2_ws)=        {across( 0.936,  0.991,  1.046)}
.nodeset v(xdut.x2d_sz)=       {across( 0.101,  0.158,  0.216)
+                              + low   * across( 0.018,  0.023,  0.025)
+                              + high  * across(-0.020, -0.026, -0.031)
+                              + vgrow * across(-0.019, -0.024, -0.027)}
.nodeset v(xdut.x2d_tz)=       {across( 0.930,  0.982,  1.032)
+                              + low   * across(-0.020, -0.027, -0.034)
+                              + high  * across( 0.024,  0.032,  0.040)
+                              + vgrow * across( 0.022,  0.029,  0.036)}
.nodeset v(xdut.x2f_sz)=       {across( 0.093,  0.143,  0.167)
+                              + low   * across( 0.018,  0.022,  0.013)
+                              + high  * across(-0.020, -0.025, -0.020)
+                              + vgrow * across(-0.018, -0.023, -0.018)}
.nodeset v(xdut.x2f_tz)=       {across( 0.929,  0.980,  1.029)
+                              + low   * across(-0.019, -0.026, -0.033)
+                              + high  * across( 0.024,  0.032,  0.040)
+                              + vgrow * across( 0.022,  0.029,  0.036)}
.nodeset v(xdut.x2i_sz)=       {across( 0.098,  0.154,  0.211)
+                              + low   * across( 0.018,  0.023,  0.024)
+                              + high  * across(-0.020, -0.026, -0.030)
+                              + vgrow * across(-0.019, -0.024, -0.027)}
.nodeset v(xdut.x2i_tz)=       {across( 0.930,  0.981,  1.031)
+                              + low   * across(-0.020, -0.027, -0.034)
+                              + high  * across( 0.024,  0.032,  0.040)
+                              + vgrow * across( 0.022,  0.029,  0.036)}

.control
set num_threads=1
save i(voi) i(voq) i(vin) i(vfb) v(xdut.p2) v(xdut.n2) v(xdut.p1) v(n1) v(w1) v(fb2) v(xdut.w2)

* Each state below is solved from the nodeset after a reset, so the op that is checked
* and the one that its ac solves again take the same path. op_dc_error starts at 1,
* so an op that gives no solution at all stops the run as well.

* ---- preset: operating point, quadrature at 1 MHz, loop gain ----------------------
let op_dc_error = 1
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

* The loop gain is fb2 over the current injected into w1. itail2 is 0.5 uA fixed plus
* the AGC trim, and grow adds 0.9 uA at preset. 1 MHz is point 100 of the sweep.
reset
ac lin 301 0.5meg 2meg
let deg = 180/pi
let qerr = (cph(i(voi)) - cph(i(voq))) * deg - 90
let qerr = qerr - 360 * floor((qerr + 180) / 360)
let lag_int = (cph(i(voq)) - cph(v(xdut.p2))) * deg + 90
let lag_int = lag_int - 360 * floor((lag_int + 180) / 360)
let lag_ota = (cph(v(xdut.p2) - v(xdut.n2)) - cph(i(voi))) * deg
let lag_ota = lag_ota - 360 * floor((lag_ota + 180) / 360)
meas ac quad_err_deg find qerr at=1meg
meas ac lag_integrator_deg find lag_int at=1meg
meas ac lag_ota2_deg find lag_ota at=1meg
let t = i(vfb) / i(vin)
let tph = cph(t) * 180 / pi
let tmag = mag(t)
meas ac f_zero when tph = 0
meas ac loop_gain find tmag when tph = 0
print quad_err_deg lag_integrator_deg lag_ota2_deg f_zero loop_gain

* ---- lowest trim ------------------------------------------------------------------
alterparam ktrim = 0
reset
let op_dc_error = 1
op
let op_dc_error = abs(v(w1) - v(fb2))
if op_dc_error > 1e-4
  echo "error: no DC operating point: w1 and fb2 differ by $&op_dc_error V across LDC"
  quit 1
end
reset
ac lin 301 0.5meg 2meg
let t = i(vfb) / i(vin)
let tph = cph(t) * 180 / pi
let tmag = mag(t)
meas ac loop_gain_trim_min find tmag when tph = 0
print loop_gain_trim_min

* ---- highest trim -----------------------------------------------------------------
alterparam ktrim = 3
reset
let op_dc_error = 1
op
let op_dc_error = abs(v(w1) - v(fb2))
if op_dc_error > 1e-4
  echo "error: no DC operating point: w1 and fb2 differ by $&op_dc_error V across LDC"
  quit 1
end
reset
ac lin 301 0.5meg 2meg
let t = i(vfb) / i(vin)
let tph = cph(t) * 180 / pi
let tmag = mag(t)
meas ac loop_gain_trim_max find tmag when tph = 0
print loop_gain_trim_max

* ---- GROW at the preset -------------------------------------------------------------
alterparam ktrim = 1
alterparam vgrow = 1
reset
let op_dc_error = 1
op
let op_dc_error = abs(v(w1) - v(fb2))
if op_dc_error > 1e-4
  echo "error: no DC operating point: w1 and fb2 differ by $&op_dc_error V across LDC"
  quit 1
end
reset
ac lin 301 0.5meg 2meg
let t = i(vfb) / i(vin)
let tph = cph(t) * 180 / pi
let tmag = mag(t)
meas ac loop_gain_grow find tmag when tph = 0
print loop_gain_grow
.endc
.end
