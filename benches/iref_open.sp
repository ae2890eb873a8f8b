iref_open  quadosc whole with the iref pin open
* ==============================================================================
* iref_open.sp  whole-circuit transient with no amplitude reference
* ==============================================================================
* With iref missing the detector's reference sits at zero, and only the comparators'
* absolute floor keeps amp_good low (Design review of the quadosc plan, finding 9).
* READY must stay low, and TIMEOUT must rise 100 us after the release. The bench has
* no row: it runs outside CI with signoff sim, and its result is recorded in the
* quadosc design review and coverage.
.include $ROOT/spice/quadosc.spice

* ---- timeline ------------------------------------------------------------------
* pd is released at 2 us and stays low; the run ends 15 us after the timeout.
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

* ---- iref open: only the 100 MOhm of the osc bench's source is left ----------------
RREF  iref  0     100meg

* ---- outputs into 0.5 V --------------------------------------------------------
VOUTI iout_i 0    0.5
VOUTQ iout_q 0    0.5
CRD   ready  0    10f
CTO   timeout 0   10f

XDUT  vdda dvdd 0 pd clk iref iout_i iout_q ready timeout quadosc

.control
set num_threads=1
save v(pd) v(dvdd) v(ready) v(timeout) i(vouti) i(voutq)
tran 5n 117u 0 10n

* ---- READY over the whole run, TIMEOUT from the release ---------------------------
let half = v(dvdd)[0] / 2
meas tran release_at when v(pd)=half fall=1
meas tran ready_max max v(ready) from=2u to=117u
let ready_rose = ready_max gt half
meas tran timeout_at when v(timeout)=half rise=1
let timeout_us = (timeout_at - release_at) * 1e6
meas tran iout_i_pp pp i(vouti) from=90u to=100u
meas tran iout_q_pp pp i(voutq) from=90u to=100u
let amp_i_ua = iout_i_pp / 2 * 1e6
let amp_q_ua = iout_q_pp / 2 * 1e6
print ready_rose timeout_us amp_i_ua amp_q_ua
.endc
.end
