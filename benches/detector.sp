* detector bench: amplitude steps and ramps, iref open, power-down
* ==============================================================================
* detector.sp  amplitude detector steps, thresholds and power-down
* ==============================================================================

* ------------------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------------------
Vvdd     vdd      0  {vdd}
Vpd      pd       0  PWL(0 0 225u 0 225.01u {vdd})
Iibias   ibias    0  PWL(0 0.5u 225u 0.5u 225.01u 0)
Ribias   ibias    vdd  100meg

* iref from a 1 uA source with 100 MOhm, open from 210 us to 225 us
Iiref    0        iref  PWL(0 1u 210u 1u 210.01u 0 225u 0 225.01u 1u)
Riref    iref     0  100meg

* ------------------------------------------------------------------------------
* quadrature input currents, 0.5 uA peak at 100 %
* ------------------------------------------------------------------------------
* 80 90 95 100 105 110 % steps of 10 us (100 % for 20 us), a ramp from 110 %
* down to 80 % by 140 us and up to 115 % by 210 us, 100 % with iref open,
* then power-down with iref present and no input
Vamp     amp      0  PWL(0 0.80 10u 0.80 10.01u 0.90 20u 0.90 20.01u 0.95 30u 0.95
+                        30.01u 1.00 50u 1.00 50.01u 1.05 60u 1.05 60.01u 1.10
+                        70u 1.10 140u 0.80 210u 1.15 210.01u 1.00 225u 1.00 225.01u 0)
Bin_i    0        idet_i  I = 0.5u*v(amp)*sin(2*pi*1e6*time)
Bin_q    0        idet_q  I = -0.5u*v(amp)*cos(2*pi*1e6*time)
Rin_i    idet_i   0  100meg
Rin_q    idet_q   0  100meg

* ------------------------------------------------------------------------------
* device under test and its loads
* ------------------------------------------------------------------------------
Xdet     vdd 0 pd idet_i idet_q iref ibias vdet vref amp_near amp_good amp_detector
Cvdet    vdet     0  10f
Cvref    vref     0  10f
Cnear    amp_near 0  5f
Cgood    amp_good 0  5f

.control
set num_threads=1
save v(vdd) v(vdet) v(vref) v(xdet.cmp_in) v(amp_near) v(amp_good) v(idet_i) i(Vvdd)
tran 10n 240u 0 10n

* ---- levels at 100 % -----------------------------------------------------------
meas tran vdet_v   avg v(vdet)  from=45u to=50u
meas tran vref_v   avg v(vref)  from=45u to=50u
meas tran vdet_pp  pp  v(vdet)  from=45u to=50u
meas tran cmp_v    avg v(xdet.cmp_in) from=45u to=50u
meas tran cmp_pp   pp  v(xdet.cmp_in) from=47u to=50u
meas tran in_v     avg v(idet_i) from=45u to=50u
meas tran idd_a    avg i(Vvdd)  from=45u to=50u
let vdet_mv    = vdet_v*1e3
let vref_mv    = vref_v*1e3
let match_pct  = 100*(vdet_v/vref_v - 1)
let ripple_pct = 100*vdet_pp/vref_v
let ripple_cmp_pct = 100*cmp_pp/cmp_v
let input_mv   = in_v*1e3
let idd_ua     = -idd_a*1e6
print vdet_mv vref_mv match_pct ripple_pct ripple_cmp_pct input_mv idd_ua

* ---- step linearity and detector slope --------------------------------------------
meas tran v80  avg v(vdet) from=5u  to=10u
meas tran v90  avg v(vdet) from=15u to=20u
meas tran v95  avg v(vdet) from=25u to=30u
meas tran v105 avg v(vdet) from=55u to=60u
meas tran v110 avg v(vdet) from=65u to=70u
meas tran c80  avg v(xdet.cmp_in) from=6u  to=10u
meas tran c110 avg v(xdet.cmp_in) from=66u to=70u
let ratio_80_pct  = 100*v80/vref_v
let ratio_90_pct  = 100*v90/vref_v
let ratio_95_pct  = 100*v95/vref_v
let ratio_105_pct = 100*v105/vref_v
let ratio_110_pct = 100*v110/vref_v
let kdet_v_per_ua = (v110 - v80)/0.3
print ratio_80_pct ratio_90_pct ratio_95_pct ratio_105_pct ratio_110_pct kdet_v_per_ua

* ---- thresholds on the ramps -----------------------------------------------------
* Each threshold is read from the comparators' own filtered input at the
* switching instant, mapped to amplitude through its 80 % and 110 % steps, so
* the filter lag drops out.
meas tran vdd_v max v(vdd)
let half = vdd_v/2
meas tran t_good_dn  when v(amp_good)=half rise=1 from=71u  to=140u
meas tran t_good_lo  when v(amp_good)=half fall=1 from=71u  to=140u
meas tran t_near_dn  when v(amp_near)=half fall=1 from=71u  to=140u
meas tran t_near_up  when v(amp_near)=half rise=1 from=141u to=210u
meas tran t_good_up  when v(amp_good)=half rise=1 from=141u to=210u
meas tran t_good_off when v(amp_good)=half fall=1 from=141u to=210u
meas tran x_good_dn  find v(xdet.cmp_in) at=t_good_dn
meas tran x_good_lo  find v(xdet.cmp_in) at=t_good_lo
meas tran x_near_dn  find v(xdet.cmp_in) at=t_near_dn
meas tran x_near_up  find v(xdet.cmp_in) at=t_near_up
meas tran x_good_up  find v(xdet.cmp_in) at=t_good_up
meas tran x_good_off find v(xdet.cmp_in) at=t_good_off
let scale = 30/(c110 - c80)
let near_pct         = 80 + scale*(x_near_up  - c80)
let good_lo_pct      = 80 + scale*(x_good_up  - c80)
let good_hi_pct      = 80 + scale*(x_good_off - c80)
let near_fall_pct    = 80 + scale*(x_near_dn  - c80)
let good_lo_fall_pct = 80 + scale*(x_good_lo  - c80)
let good_hi_fall_pct = 80 + scale*(x_good_dn  - c80)
print near_pct good_lo_pct good_hi_pct near_fall_pct good_lo_fall_pct good_hi_fall_pct

* ---- iref open and power-down ----------------------------------------------------
meas tran good_open avg v(amp_good) from=220u to=225u
meas tran near_open avg v(amp_near) from=220u to=225u
meas tran idd_pd_a  avg i(Vvdd)     from=232u to=240u
meas tran good_pd   avg v(amp_good) from=232u to=240u
meas tran near_pd   avg v(amp_near) from=232u to=240u
let good_no_iref = good_open gt half
let near_no_iref = near_open gt half
let idd_pd_na    = -idd_pd_a*1e9
let outputs_pd   = (good_pd gt 0.1) + (near_pd gt 0.1)
print good_no_iref near_no_iref idd_pd_na outputs_pd
.endc
.end
