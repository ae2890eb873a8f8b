levels  osc_core terminal levels with its bias, AGC trim at preset
* ==============================================================================
* levels.sp  DC levels of every osc_core terminal
* ==============================================================================
* The core runs from cgm_bias with the trim at its preset (a bench copy of
* ibias_agc). Levels are the means over 25 to 30 us after the release.

* ---- supply, controls and bias -------------------------------------------------
VDD   vdd   0     {vdd}
VPD   pd    0     pwl(0 {vdd} 1u {vdd} 1.002u 0)
VEQ   eq    0     pwl(0 {vdd} 2u {vdd} 2.002u 0)
VKICK kick  0     0
VGROW grow  0     pwl(0 0 2u 0 2.002u {vdd} 3u {vdd} 3.002u 0)
XBIAS vdd 0 pd kick grow itail1 itail2 icm ibias ibias_det ibias_agc w1 cgm_bias
VMDET ldet  ibias_det 0
VMAGC lagc  ibias_agc 0
XLDET ldet  ldet  vdd vdd sg13_lv_pmos w=2u l=2u
XLAGC lagc  lagc  vdd vdd sg13_lv_pmos w=2u l=2u
FTRIM itail2 0    VMAGC 1

* ---- outputs into 0.5 V, detector copies into 0.55 V -----------------------------
VOI   iout_i 0    0.5
VOQ   iout_q 0    0.5
VDI   idet_i 0    0.55
VDQ   idet_q 0    0.55

XDUT  vdd 0 pd eq itail1 itail2 icm ibias w1 w1 n1 n1 iout_i iout_q idet_i idet_q osc_core

.control
set num_threads=1
tran 5n 30u 0 10n
meas tran w1_v     avg v(w1)           from=25u to=30u
meas tran p1_v     avg v(xdut.p1)      from=25u to=30u
meas tran n1_v     avg v(n1)           from=25u to=30u
meas tran w2_v     avg v(xdut.w2)      from=25u to=30u
meas tran p2_v     avg v(xdut.p2)      from=25u to=30u
meas tran n2_v     avg v(xdut.n2)      from=25u to=30u
meas tran itail1_v avg v(itail1)       from=25u to=30u
meas tran itail2_v avg v(itail2)       from=25u to=30u
meas tran icm_v    avg v(icm)          from=25u to=30u
meas tran ibias_v  avg v(ibias)        from=25u to=30u
meas tran casn_v   avg v(xdut.casn)    from=25u to=30u
meas tran casp_v   avg v(xdut.casp)    from=25u to=30u
meas tran tail1_v  avg v(xdut.x1.tail) from=25u to=30u
meas tran tail2_v  avg v(xdut.x2.tail) from=25u to=30u
meas tran ga1_v    avg v(xdut.ga1)     from=25u to=30u
meas tran gp1_v    avg v(xdut.gp1)     from=25u to=30u
meas tran ga2_v    avg v(xdut.ga2)     from=25u to=30u
meas tran gp2_v    avg v(xdut.gp2)     from=25u to=30u
meas tran load_vds_v  avg v(xdut.x1.sa)  from=25u to=30u
meas tran conv_vds_v  avg v(xdut.x1.swd) from=25u to=30u
meas tran copy_vds_v  avg v(xdut.x2.spk) from=25u to=30u
meas tran iout_pk  max i(voi)          from=25u to=30u
let iout_pk_ua = iout_pk * 1e6
print w1_v p1_v n1_v w2_v p2_v n2_v itail1_v itail2_v icm_v ibias_v casn_v casp_v
print tail1_v tail2_v ga1_v gp1_v ga2_v gp2_v load_vds_v conv_vds_v copy_vds_v iout_pk_ua
.endc
.end
