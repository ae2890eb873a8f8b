model agc  AGC error amplifier, integrator network and trim for the model
* ==============================================================================
* agc.sp  AGC transconductance, zero network and V-to-I at both speeds
* ==============================================================================
* VF holds the integrator node vc at the preset level vpre, so the OTA's output
* current is read in it and the network's admittance is driven through it.
.include ${header}
.include ${netlist}

* ---- supply, bias and the detector's levels ---------------------------------------
VDD   vdd   0     {vdd}
VPD   pd    0     0
VRUN  run   0     0
VFAST fast  0     0
IB    ibias 0     ${ibias_agc}
VREF  vref  0     ${vref}
VDET  vdet  0     ${vref} ac 0

* ---- trim output into MCBTA2's port diode, beside the fixed tail -------------------
VMT   l2    itrim 0
XL2   l2    l2    vdd vdd sg13_lv_pmos w=2u l=2u ng=2
IFIX  l2    0     ${ifix2}

XAGC  vdd 0 pd run fast vdet vref ibias itrim agc
VF    xagc.vc xagc.vpre 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- preset ---------------------------------------------------------------------------
op
let itrim_pre = i(vmt)
let vpre = v(xagc.vpre)
print itrim_pre vpre

* ---- V-to-I, released -------------------------------------------------------------------
alter vrun dc = ${vdd}
dc vf -0.4 0.5 0.01
wrdata dc_trim.txt i(vmt)

* ---- OTA at normal speed ------------------------------------------------------------
alter vf dc = 0
alter @vdet[acmag] = 1
ac dec 10 100 1meg
wrdata ac_gma_slow.txt real(i(vf)) imag(i(vf))
alter vdet dc = ${vdet_low}
op
let ima_slow = i(vf)
print ima_slow
alter vdet dc = ${vdet_high}
op
let imb_slow = i(vf)
print imb_slow

* ---- OTA at fast speed -------------------------------------------------------------
alter vfast dc = ${vdd}
alter vdet dc = ${vref}
ac dec 10 100 1meg
wrdata ac_gma_fast.txt real(i(vf)) imag(i(vf))
alter vdet dc = ${vdet_low}
op
let ima_fast = i(vf)
print ima_fast
alter vdet dc = ${vdet_high}
op
let imb_fast = i(vf)
print imb_fast

* ---- network admittance at vc ------------------------------------------------------------
alter vfast dc = 0
alter vdet dc = ${vref}
alter @vdet[acmag] = 0
alter @vf[acmag] = 1
ac dec 10 100 10meg
wrdata ac_vc.txt real(i(vf)) imag(i(vf))
alter vfast dc = ${vdd}
ac dec 10 100 10meg
wrdata ac_vc_fast.txt real(i(vf)) imag(i(vf))
.endc
.end
