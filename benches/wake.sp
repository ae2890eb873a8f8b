wake  quadosc whole, one release run on to 80 us after it
* ==============================================================================
* wake.sp  wake-up of the whole circuit, READY watched long after it rises
* ==============================================================================
* One clean release, and the run goes on for 80 us after it whatever READY does,
* so that a READY that falls again, or never rises, shows. The post script prints
* the wake-up time, the number of READY edges after the release and the time of
* the timeout if it rises. Same stimulus as the osc bench.
.include $ROOT/spice/quadosc.spice

* ---- timeline ------------------------------------------------------------------
.param tedge = 2n
.param trel  = 2u

* ---- convergence aid, as in the osc bench ----------------------------------------
.option rshunt=1e12

* ---- supplies ------------------------------------------------------------------
VDDA  vdda  0     {vdd}
VDVDD dvdd  0     {dvdd}

* ---- pd and clk through kit buffers -------------------------------------------
VPDS  pd_s  0     pwl(0 {dvdd} {trel} {dvdd} {trel+tedge} 0)
XBPD  pd    pd_s  dvdd  0 sg13g2_buf_1
VCKS  clk_s 0     pulse(0 {dvdd} 100n {tedge} {tedge} {250n-tedge} 500n)
XBCK  clk   clk_s dvdd  0 sg13g2_buf_1

* ---- iref: 1 uA with 100 MOhm in parallel ------------------------------------------
IREF  0     iref_s 1u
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
save v(pd) v(dvdd) v(ready) v(timeout) i(vouti) i(voutq)
tran 5n 82u 0 10n
write wake.raw v(pd) v(dvdd) v(ready) v(timeout) i(vouti) i(voutq)
.endc
.end
