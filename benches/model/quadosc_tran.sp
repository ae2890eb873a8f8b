model quadosc  whole circuit from a release to settled RUN cycles
* ==============================================================================
* quadosc_tran.sp  quadosc on transistors, one release, stopped after READY
* ==============================================================================
* The run stops ${settle} after READY, so that it holds about ten cycles in RUN at
* every corner, and at tstop if READY never rises. Only the frequency is read, so
* reltol is relaxed to 3e-3: at typ it moved the frequency by 7 ppm against 1e-3
* and took 84 s of CPU instead of 119 s.
.include ${header}
.include ${netlist}
.include ${stdcells}
.include quadosc_top.spice

.param tedge = 2n
.option rshunt=1e12 reltol=3e-3

* ---- supplies, pd and clk ------------------------------------------------------------
VDDA  vdda  0     {vdd}
VDVDD dvdd  0     {dvdd}
VPDS  pd_s  0     pwl(0 {dvdd} 2u {dvdd} {2u+tedge} 0)
XBPD  pd    pd_s  dvdd  0 sg13g2_buf_1
VCKS  clk_s 0     pulse(0 {dvdd} 100n {tedge} {tedge} {250n-tedge} 500n)
XBCK  clk   clk_s dvdd  0 sg13g2_buf_1

* ---- iref: 1 uA with 100 MOhm in parallel ---------------------------------------------
IREF  0     iref_s 1u
RREF  iref_s 0    100meg
VMETER_IREF iref_s iref 0

* ---- outputs into 0.5 V --------------------------------------------------------------
VOUTI iout_i 0    0.5
VOUTQ iout_q 0    0.5
CRD   ready  0    10f
CTO   timeout 0   10f

XDUT  vdda dvdd 0 pd clk iref iout_i iout_q ready timeout quadosc

.control
set num_threads=1
set filetype=binary
save v(ready) i(vouti) i(voutq)
stop when v(ready) > {${dvdd} / 2}
tran 5n ${tstop} 0 10n
let ready_at = time[length(time) - 1]
print ready_at
let stop_at = ready_at + ${settle}
delete all
stop when time > $$&stop_at
resume
write quadosc.raw v(ready) i(vouti) i(voutq)
.endc
.end
