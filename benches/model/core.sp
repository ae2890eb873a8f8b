model core  osc_core small-signal parameters for the model
* ==============================================================================
* core.sp  osc_core node admittances, transconductances and lags
* ==============================================================================
* The w1/fb2 loop is closed at DC through LDC and opened for AC as in the pair
* bench. The bias inputs are sunk at the values of the bias bench. Three AC runs
* drive w1, p1 and p2 in turn, and a fourth and fifth repeat the p2 run with the
* MCBTA2 tail input 15 % below and above.
.include ${header}
.include ${netlist}

* ---- supply and bias -----------------------------------------------------------
VDD   vdd   0     {vdd}
VPD   pd    0     0
VEQ   eq    0     0
IT1   itail1 0    ${itail1}
RT1   itail1 0    1g
IT2   itail2 0    ${itail2}
RT2   itail2 0    1g
ICM   icm   0     ${icm}
RCM   icm   0     1g
IB    ibias 0     ${ibias}
RB    ibias 0     1g

* ---- loop break ----------------------------------------------------------------
LDC   fb2   w1    1k
CFB   fb2   fbac  1
VFB   fbac  0     0.27
VAC   ac    0     0 ac 1
CIN   ac    inj   1
VIN   inj   w1    0

* ---- current drives into p1 and p2 ------------------------------------------------
IP1   0     xdut.p1 0 ac 0
IP2   0     xdut.p2 0 ac 0

* ---- outputs into 0.5 V, detector copies at 0.6 V as in the pair bench ---------
VOI   iout_i 0    0.5
VOQ   iout_q 0    0.5
VDI   idet_i 0    0.6
VDQ   idet_q 0    0.6

XDUT  vdd 0 pd eq itail1 itail2 icm ibias w1 fb2 n1 n1 iout_i iout_q idet_i idet_q osc_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(w1) v(fb2) i(vin) i(vfb) i(voi) i(voq) i(vdi) i(vdq) v(xdut.p1) v(n1) v(xdut.p2) v(xdut.n2)

op
let op_error = abs(v(w1) - v(fb2))
print op_error

* ---- run w1: loop gain and conveyor 1 ------------------------------------------------
ac lin ${points} ${fstart} ${fstop}
wrdata ac_w1.txt real(i(vin)) imag(i(vin)) real(i(vfb)) imag(i(vfb)) real(v(xdut.p1)) imag(v(xdut.p1)) real(v(n1)) imag(v(n1)) real(v(xdut.p2)) imag(v(xdut.p2)) real(v(xdut.n2)) imag(v(xdut.n2)) real(i(voi)) imag(i(voi)) real(i(voq)) imag(i(voq)) real(i(vdi)) imag(i(vdi)) real(i(vdq)) imag(i(vdq))

* ---- run p1: R1, n1 node and MCBTA1 -----------------------------------------------------
alter @vac[acmag] = 0
alter @ip1[acmag] = 1
ac lin ${points} ${fstart} ${fstop}
wrdata ac_p1.txt real(i(vin)) imag(i(vin)) real(i(vfb)) imag(i(vfb)) real(v(xdut.p1)) imag(v(xdut.p1)) real(v(n1)) imag(v(n1)) real(v(xdut.p2)) imag(v(xdut.p2)) real(v(xdut.n2)) imag(v(xdut.n2)) real(i(voi)) imag(i(voi)) real(i(voq)) imag(i(voq)) real(i(vdi)) imag(i(vdi)) real(i(vdq)) imag(i(vdq))

* ---- run p2: p2 node and MCBTA2 ------------------------------------------------------
alter @ip1[acmag] = 0
alter @ip2[acmag] = 1
ac lin ${points} ${fstart} ${fstop}
wrdata ac_p2.txt real(i(vin)) imag(i(vin)) real(i(vfb)) imag(i(vfb)) real(v(xdut.p1)) imag(v(xdut.p1)) real(v(n1)) imag(v(n1)) real(v(xdut.p2)) imag(v(xdut.p2)) real(v(xdut.n2)) imag(v(xdut.n2)) real(i(voi)) imag(i(voi)) real(i(voq)) imag(i(voq)) real(i(vdi)) imag(i(vdi)) real(i(vdq)) imag(i(vdq))

* ---- MCBTA2 at a lower and a higher tail input ------------------------------------
alter it2 dc = ${itail2_low}
op
let op_error_low = abs(v(w1) - v(fb2))
print op_error_low
ac lin ${points} ${fstart} ${fstop}
wrdata ac_p2_low.txt real(v(xdut.p2)) imag(v(xdut.p2)) real(v(xdut.n2)) imag(v(xdut.n2)) real(i(vfb)) imag(i(vfb))
alter it2 dc = ${itail2_high}
op
let op_error_high = abs(v(w1) - v(fb2))
print op_error_high
ac lin ${points} ${fstart} ${fstop}
wrdata ac_p2_high.txt real(v(xdut.p2)) imag(v(xdut.p2)) real(v(xdut.n2)) imag(v(xdut.n2)) real(i(vfb)) imag(i(vfb))
.endc
.end
