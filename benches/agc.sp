* agc bench: preset, trim range, loop gain, ripple and power-down
* ==============================================================================
* agc.sp  AGC integrator and trim with its own bias, ideal vdet and vref
* ==============================================================================

* ------------------------------------------------------------------------------
* supplies, controls and bias
* ------------------------------------------------------------------------------
Vvdd     vdd      0  {vdd}
Vbias    vbias    0  {vdd}
Vload    vload    0  {vdd}
Vpd      pd       0  PWL(0 {vdd} 5u {vdd} 5.01u 0)
Vrun     agc_run  0  PWL(0 0 15u 0 15.01u {vdd} 600u {vdd} 600.01u 0)
Vfast    agc_fast 0  PWL(0 0 15u 0 15.01u {vdd} 33u {vdd} 33.01u 0 59u 0 59.01u {vdd})
Vkick    kick     0  0
Vgrow    grow     0  0

* ibias from the constant-gm bias, so gm and Gt follow it over the corners
Xbias    vbias 0 pd kick grow vbias vbias vbias vbias vbias ibias vbias cgm_bias
Ribias   ibias    vdd  100meg

* ------------------------------------------------------------------------------
* vref at 0.25 V and vdet around it
* ------------------------------------------------------------------------------
* error vref - vdet: 50 mV in preset, +10 mV and -10 mV in fast and then in
* normal speed, 0 with 52 mV pp at 4 MHz (the detector's ripple), then -150 mV
* to the bottom of the range and +150 mV to its top
Vref     vref     0  0.25
Verr     err      0  PWL(0 0.05 15u 0.05 15.01u 0.01 25u 0.01 25.01u -0.01 33u -0.01
+                        33.01u 0.01 43u 0.01 43.01u -0.01 53u -0.01 53.01u 0 59u 0
+                        59.01u -0.15 209u -0.15 209.01u 0.15)
Vrip     rip      0  PWL(0 0 53u 0 53.01u 1 59u 1 59.01u 0)
Bvdet    vdet     0  V = 0.25 - v(err) + 0.026*v(rip)*sin(2*pi*4e6*time)

* ------------------------------------------------------------------------------
* device under test, itrim into an itail2 diode with 0.5 uA fixed
* ------------------------------------------------------------------------------
XMload   tail2    tail2    vload vload sg13_lv_pmos w=2u l=2u ng=2
Ifixed   tail2    0  0.5u
Vmeter   tail2    itrim    0
Xagc     vdd 0 pd agc_run agc_fast vdet vref ibias itrim agc
XCW1     itrim    0  cparasitic c=10f

* ------------------------------------------------------------------------------
* replicas of Rz and of the detector load, 0.1 uA each
* ------------------------------------------------------------------------------
Irz      0        rz_0  0.1u
XRrz1    rz_0     rz_1  0 rppd w=0.5u l=700u
XRrz2    rz_1     rz_2  0 rppd w=0.5u l=700u
XRrz3    rz_2     0     0 rppd w=0.5u l=700u
Irdet    0        rd_0  0.1u
XRrd1    rd_0     rd_1  0 rppd w=0.5u l=646.02u
XRrd2    rd_1     rd_2  0 rppd w=0.5u l=7.38u
XRrd3    rd_2     rd_3  0 rppd w=0.5u l=68.56u
XRrd4    rd_3     rd_4  0 rppd w=0.5u l=7.38u
XRrd5    rd_4     0     0 rppd w=0.5u l=34.15u

.control
set num_threads=1
save v(xagc.vc) v(xagc.cap) v(xagc.vpre) i(Vmeter) i(Vvdd) v(rz_0) v(rd_0)
tran 20n 620u 0 20n

* ---- power-down and preset -------------------------------------------------------
meas tran idd_pd_a   avg i(Vvdd)   from=3u   to=5u
meas tran itrim_pd_a avg i(Vmeter) from=3u   to=5u
meas tran preset_a   avg i(Vmeter) from=10u  to=15u
meas tran hold_0     find i(Vmeter) at=9u
meas tran hold_1     find i(Vmeter) at=15u
let idd_pd_na       = -idd_pd_a*1e9
let itrim_pd_na     = itrim_pd_a*1e9
let itrim_preset_ua = preset_a*1e6
let hold_na_per_us  = 1e3*(hold_1 - hold_0)/6
print idd_pd_na itrim_pd_na itrim_preset_ua hold_na_per_us

* ---- integrator at +10 mV and -10 mV ----------------------------------------------
* The slope of cap is I/C and vc - cap is I Rz. The difference of the two
* signs of error takes the OTA offset out.
let vcz = v(xagc.vc) - v(xagc.cap)
* The OTA settles for about 3 us after preset and after each sign change.
meas tran fp_cap0 find v(xagc.cap) at=19u
meas tran fp_cap1 find v(xagc.cap) at=25u
meas tran fp_rz   avg  vcz from=19u to=25u
meas tran fm_cap0 find v(xagc.cap) at=28u
meas tran fm_cap1 find v(xagc.cap) at=33u
meas tran fm_rz   avg  vcz from=28u to=33u
meas tran np_cap0 find v(xagc.cap) at=37u
meas tran np_cap1 find v(xagc.cap) at=43u
meas tran np_rz   avg  vcz from=37u to=43u
meas tran nm_cap0 find v(xagc.cap) at=47u
meas tran nm_cap1 find v(xagc.cap) at=53u
meas tran nm_rz   avg  vcz from=47u to=53u
meas tran rz_v    avg  v(rz_0) from=10u to=50u
meas tran rdet_v  avg  v(rd_0) from=10u to=50u
let rate_fast   = (fp_cap1 - fp_cap0)/6e-6 - (fm_cap1 - fm_cap0)/5e-6
let rate_normal = (np_cap1 - np_cap0)/6e-6 - (nm_cap1 - nm_cap0)/6e-6
let drop_fast   = fp_rz - fm_rz
let drop_normal = np_rz - nm_rz
let rz_mohm     = rz_v/0.1e-6/1e6
let wz          = rate_normal/drop_normal
let zero_khz    = wz/(2*pi)/1e3
let zero_khz_fast = rate_fast/drop_fast/(2*pi)/1e3
let c_pf        = 1e12/(wz*rz_mohm*1e6)
let gm_ns_normal = 1e9*drop_normal/(rz_mohm*1e6)/0.02
let gm_ns_fast   = 1e9*drop_fast/(rz_mohm*1e6)/0.02
let gm_rz_normal = drop_normal/0.02
let gm_rz_fast   = drop_fast/0.02
let offset_mv    = 1e3*0.01*(np_rz + nm_rz)/(np_rz - nm_rz)
print rz_mohm c_pf zero_khz zero_khz_fast gm_ns_normal gm_ns_fast gm_rz_normal gm_rz_fast offset_mv

* ---- ripple and supply current in normal speed -------------------------------------
meas tran ripple_a pp  i(Vmeter) from=55u to=59u
meas tran idd_a    avg i(Vvdd)   from=37u to=53u
let itrim_ripple_na = ripple_a*1e9
let idd_ua          = -idd_a*1e6
print itrim_ripple_na idd_ua

* ---- trim range, Gt and re-preset --------------------------------------------------
meas tran min_a  avg i(Vmeter) from=199u to=209u
meas tran max_a  avg i(Vmeter) from=590u to=600u
meas tran re_a   avg i(Vmeter) from=610u to=620u
meas tran vc_lo  find v(xagc.vc) when i(Vmeter)=0.4u rise=1 from=210u to=600u
meas tran vc_hi  find v(xagc.vc) when i(Vmeter)=0.6u rise=1 from=210u to=600u
let itrim_min_ua      = min_a*1e6
let itrim_max_ua      = max_a*1e6
let itrim_represet_ua = re_a*1e6
let represet_err_pct  = 100*(re_a/preset_a - 1)
let gt_ua_per_v       = 0.2/(vc_hi - vc_lo)
print itrim_min_ua itrim_max_ua itrim_represet_ua represet_err_pct gt_ua_per_v

* ---- loop crossover ----------------------------------------------------------------
* L(s) = Kdet Gt (0.6/uA) (w0/2) gm (Rz + 1/(sC)) / s with w0 = 2 pi 1 MHz.
* Kdet is the detector slope, 0.648 uA of rectified current per uA of
* amplitude into the detector load (0.255 V at typ), here from its replica.
let kdet_v    = 0.648e-6*rdet_v/0.1e-6
let plant     = kdet_v*gt_ua_per_v*0.6*pi*1e6
let g_normal  = plant*gm_rz_normal
let g_fast    = plant*gm_rz_fast
let wc_normal = sqrt((g_normal^2 + sqrt(g_normal^4 + 4*g_normal^2*wz^2))/2)
let wc_fast   = sqrt((g_fast^2 + sqrt(g_fast^4 + 4*g_fast^2*wz^2))/2)
let xover_khz_normal = wc_normal/(2*pi)/1e3
let xover_khz_fast   = wc_fast/(2*pi)/1e3
let zero_ratio       = zero_khz/xover_khz_normal
print kdet_v xover_khz_normal xover_khz_fast zero_ratio
.endc
.end
