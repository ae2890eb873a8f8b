osc  quadosc whole, three releases and an amplitude step
* ==============================================================================
* osc.sp  whole-circuit transient of quadosc
* ==============================================================================
.include $ROOT/spice/quadosc.spice

* ---- timeline ------------------------------------------------------------------
* pd is released at 2 us, pulsed for 150 ns at 50 us (under one clock period), held
* for 1 us at 100 us and pulsed again for 1 us at 104 us, during the wake-up that
* follows. iref steps by 10 % at 160 us.
.param tedge = 2n
.param tstep = 160u

* ---- convergence aid --------------------------------------------------------------
* At slow the initial operating point in power-down failed with the AGC's nodes
* isolated by their off switches. 1 TOhm from every node to ground gives it a path
* and draws under 1 nA in all.
.option rshunt=1e12

* ---- supplies ------------------------------------------------------------------
VDDA  vdda  0     {vdd}
VDVDD dvdd  0     {dvdd}

* ---- pd and clk through kit buffers -------------------------------------------
VPDS  pd_s  0     pwl(0 {dvdd} 2u {dvdd} {2u+tedge} 0
+                     50u 0 {50u+tedge} {dvdd} 50.15u {dvdd} {50.15u+tedge} 0
+                     100u 0 {100u+tedge} {dvdd} 101u {dvdd} {101u+tedge} 0
+                     104u 0 {104u+tedge} {dvdd} 105u {dvdd} {105u+tedge} 0)
XBPD  pd    pd_s  dvdd  0 sg13g2_buf_1
VCKS  clk_s 0     pulse(0 {dvdd} 100n {tedge} {tedge} {250n-tedge} 500n)
XBCK  clk   clk_s dvdd  0 sg13g2_buf_1

* ---- iref: 1 uA with 100 MOhm in parallel, +10 % step ---------------------------
IREF  0     iref_s pwl(0 1u {tstep} 1u {tstep+10n} 1.1u)
RREF  iref_s 0    100meg
VMETER_IREF iref_s iref 0

* ---- outputs into 0.5 V --------------------------------------------------------
VOUTI iout_i 0    0.5
VOUTQ iout_q 0    0.5
CRD   ready  0    10f
CTO   timeout 0   10f

XDUT  vdda dvdd 0 pd clk iref iout_i iout_q ready timeout quadosc

.control
set num_threads=1
set filetype=binary
save v(pd) v(ready) v(timeout) v(dvdd) i(vouti) i(voutq) i(vdda) i(vmeter_iref) v(xdut.xcore.p1) v(xdut.n1) v(xdut.xcore.n2)
tran 5n 200u 0 10n
write osc.raw v(pd) v(ready) v(timeout) v(dvdd) i(vouti) i(voutq) i(vdda) i(vmeter_iref)

* ---- operating points in the first settled window -------------------------------
meas tran p1_v avg v(xdut.xcore.p1) from=40u to=50u
meas tran n1_v avg v(xdut.n1) from=40u to=50u
meas tran n2_v avg v(xdut.xcore.n2) from=40u to=50u
.endc
.end
