pd  quadosc in power-down
* ==============================================================================
* pd.sp  analog supply current with pd held high
* ==============================================================================
.include $ROOT/spice/quadosc.spice

* ---- supplies ------------------------------------------------------------------
VDDA  vdda  0     {vdd}
VDVDD dvdd  0     {dvdd}

* ---- pd held high, clk running -------------------------------------------------
VPDS  pd_s  0     {dvdd}
XBPD  pd    pd_s  dvdd  0 sg13g2_buf_1
VCKS  clk_s 0     pulse(0 {dvdd} 100n 2n 2n 248n 500n)
XBCK  clk   clk_s dvdd  0 sg13g2_buf_1

* ---- iref and loads ----------------------------------------------------------------
IREF  0     iref_s 1u
RREF  iref_s 0    100meg
VMETER_IREF iref_s iref 0
VOUTI iout_i 0    0.5
VOUTQ iout_q 0    0.5
CRD   ready  0    10f
CTO   timeout 0   10f

XDUT  vdda dvdd 0 pd clk iref iout_i iout_q ready timeout quadosc

.control
set num_threads=1
tran 10n 20u 0 20n
meas tran idd_a avg i(vdda) from=15u to=20u
let idd_na = -idd_a * 1e9
print idd_na
.endc
.end
