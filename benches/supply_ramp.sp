supply_ramp  quadosc whole, both supplies ramped from zero with pd low
* ==============================================================================
* supply_ramp.sp  wake-up of quadosc on a supply ramp with pd low
* ==============================================================================
* READY must stay low until a normal wake-up has finished, however slowly the
* supplies rise. Both supplies ramp together from 1 us over tramp; the power-on
* reset holds the sequencer until dvdd is up.
.include $ROOT/spice/quadosc.spice

* ---- timeline ------------------------------------------------------------------
.param tedge = 2n
.param tramp = 100u
.param tstart = 1u

* ---- convergence aid, as in the osc bench ----------------------------------------
.option rshunt=1e12

* ---- supplies ------------------------------------------------------------------
VDDA  vdda  0     pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
VDVDD dvdd  0     pwl(0 0 {tstart} 0 {tstart+tramp} {dvdd})

* ---- pd low and clk through kit buffers on the ramping dvdd --------------------------
VPDS  pd_s  0     0
XBPD  pd    pd_s  dvdd  0 sg13g2_buf_1
VCKS  clk_s 0     pulse(0 {dvdd} 100n {tedge} {tedge} {250n-tedge} 500n)
XBCK  clk   clk_s dvdd  0 sg13g2_buf_1

* ---- iref: 1 uA with 100 MOhm in parallel ------------------------------------------
IREF  0     iref_s 1u
RREF  iref_s 0    100meg
VMETER_IREF iref_s iref 0

* ---- outputs into 0.5 V, which rises with the supply of the next stage ---------------
VOUTI iout_i 0    pwl(0 0 {tstart} 0 {tstart+tramp} 0.5)
VOUTQ iout_q 0    pwl(0 0 {tstart} 0 {tstart+tramp} 0.5)
CRD   ready  0    10f
CTO   timeout 0   10f

XDUT  vdda dvdd 0 pd clk iref iout_i iout_q ready timeout quadosc

* ---- run to 80 us after the ramp ---------------------------------------------------
.tran 5n {tstart + tramp + 80u} 0 10n

.control
set num_threads=1
save v(dvdd) v(ready) v(timeout) i(vouti) i(voutq)
run

* ---- READY after the supplies are up ----------------------------------------------
* ready_early_pct is the largest READY level, as a share of dvdd, while dvdd is above
* 0.3 V and before READY's first rise at half of dvdd.
let dvdd_end = v(dvdd)[length(v(dvdd)) - 1]
let level90 = 0.9 * dvdd_end
let half = 0.5 * dvdd_end
let t90 = -1
let ready_at = -1
meas tran t90 when v(dvdd)=level90 rise=1
meas tran ready_at when v(ready)=half rise=1
let wake_us = (ready_at - t90) * 1e6
let t_on = -1
meas tran t_on when v(dvdd)=0.3 rise=1
let t_late = ready_at - 100n
meas tran ready_before max v(ready) from=$&t_on to=$&t_late
let ready_early_pct = ready_before / dvdd_end * 100

* The d_cosim input bridge has one threshold at half the final dvdd, so reset and
* the clock reach the logic at the same point of the ramp, and its outputs can
* pulse there before reset holds them. Timeout and a lost READY are judged once the
* supplies are up.
let timeout_max = -1
meas tran timeout_max max v(timeout) from=$&t90
let timeout_seen = 0
if timeout_max > half
  let timeout_seen = 1
end
let ready_lost_at = -1
meas tran ready_lost_at when v(ready)=half fall=1 from=$&ready_at
let ready_lost = 0
if ready_lost_at > ready_at
  let ready_lost = 1
end

* ---- amplitude 5 to 8 us after READY -------------------------------------------------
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
print wake_us ready_early_pct timeout_seen ready_lost amp_i_ua amp_q_ua amp_err_pct
.endc
.end
