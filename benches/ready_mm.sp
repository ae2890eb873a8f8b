ready_mm  quadosc whole, one clean release, for mismatch samples
* ==============================================================================
* ready_mm.sp  READY of the whole circuit under mismatch
* ==============================================================================
* Mirror mismatch puts DC and f0 ripple on the detector copies, and ripple beyond
* the amp_good window would hold READY back on a good oscillator (quadosc design
* review and coverage, Section 2, case 2). Each mismatch sample is released once;
* the bench prints the wake-up time, the peak of each output before READY and the
* amplitude of each output from 5 to 8 us after READY, with the larger error of
* the two from the 1 uA of iref.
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

* ---- time in us, for the stop condition ------------------------------------------
VTUS  time_us 0   pwl(0 0 1 1e6)

XDUT  vdda dvdd 0 pd clk iref iout_i iout_q ready timeout quadosc

.control
set num_threads=1
save v(pd) v(dvdd) v(ready) v(time_us) i(vouti) i(voutq)

* ---- run to 8 us after READY ---------------------------------------------------
* The run stops 8.3 us after READY rises, so a late sample still gets its window
* and fails on its figures. 112 us leaves that window to a READY just before the
* timeout, 100 us after the release; a sample without READY by then is not resumed,
* which would start the run again, and prints nothing.
stop when v(ready) > 0.5
tran 5n 112u 0 10n
let ready_seen = v(time_us)[length(v(time_us)) - 1]
let window_end = ready_seen + 8.3
delete all
stop when v(time_us) > $&window_end
if ready_seen < 111.9
  resume
end

* ---- wake-up time, peak before READY, amplitude after READY --------------------
let half = v(dvdd)[0] / 2
meas tran release_at when v(pd)=half fall=1
meas tran ready_at when v(ready)=half rise=1
let wake_us = (ready_at - release_at) * 1e6
meas tran iout_i_max max i(vouti) from=$&release_at to=$&ready_at
meas tran iout_i_min min i(vouti) from=$&release_at to=$&ready_at
meas tran iout_q_max max i(voutq) from=$&release_at to=$&ready_at
meas tran iout_q_min min i(voutq) from=$&release_at to=$&ready_at
let peak_i_ua = iout_i_max * 1e6
if -iout_i_min > iout_i_max
  let peak_i_ua = -iout_i_min * 1e6
end
let peak_q_ua = iout_q_max * 1e6
if -iout_q_min > iout_q_max
  let peak_q_ua = -iout_q_min * 1e6
end
let wake_peak_ua = peak_i_ua
if peak_q_ua > peak_i_ua
  let wake_peak_ua = peak_q_ua
end
let t0 = ready_at + 5e-6
let t1 = ready_at + 8e-6
meas tran iout_i_pp pp i(vouti) from=$&t0 to=$&t1
meas tran iout_q_pp pp i(voutq) from=$&t0 to=$&t1
let amp_i_ua = iout_i_pp / 2 * 1e6
let amp_q_ua = iout_q_pp / 2 * 1e6
let err_i = abs(amp_i_ua - 1) * 100
let err_q = abs(amp_q_ua - 1) * 100
let amp_err_pct = err_i
if err_q > err_i
  let amp_err_pct = err_q
end
print wake_us peak_i_ua peak_q_ua wake_peak_ua amp_i_ua amp_q_ua amp_err_pct
.endc
.end
