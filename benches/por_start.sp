por_start bench: power-on reset on a fast and a slow dvdd ramp
* ==============================================================================
* por_start.sp  reset width after the ramp, settled current, supply dip
* ==============================================================================

.param tstart=0.5u tfast=1u tslow=100u tdip=150u tdipedge=100n tdiphold=2u

* ---- ramps ----------------------------------------------------------------------
* Each cell has a supply source of its own, so that its current is read apart from its load.
* The fast ramp also dips by 50 mV once settled.
Vcellf vcellf 0 PWL(0 0 {tstart} 0 {tstart+tfast} {dvdd} {tdip} {dvdd}
+ {tdip+tdipedge} {dvdd-0.05} {tdip+tdipedge+tdiphold} {dvdd-0.05} {tdip+2*tdipedge+tdiphold} {dvdd})
Vloadf vloadf 0 PWL(0 0 {tstart} 0 {tstart+tfast} {dvdd} {tdip} {dvdd}
+ {tdip+tdipedge} {dvdd-0.05} {tdip+tdipedge+tdiphold} {dvdd-0.05} {tdip+2*tdipedge+tdiphold} {dvdd})
Vcells vcells 0 PWL(0 0 {tstart} 0 {tstart+tslow} {dvdd})
Vloads vloads 0 PWL(0 0 {tstart} 0 {tstart+tslow} {dvdd})

* ---- cells and their loads: the reset OR with pd ------------------------------------------
Xporf vcellf 0 porf por
Xorf  rstf porf pdf vloadf 0 sg13g2_or2_1
XCf   porf 0 cparasitic c=5f
Vpdf  pdf 0 0
Xpors vcells 0 pors por
Xors  rsts pors pds vloads 0 sg13g2_or2_1
XCs   pors 0 cparasitic c=5f
Vpds  pds 0 0

.control
set num_threads=1
save v(vcellf) v(vcells) v(porf) v(pors) i(vcellf) i(vcells)
tran 10n 200u 0 50n

* ---- reset width after each ramp reaches 90 % ----------------------------------------
* A reset that ends before 90 % reads negative. One that never rises above half the
* 90 % level, or never falls, prints nan.
let supply = -1
meas tran supply find v(vcellf) at=120u
let half = supply/2
let level90 = 0.9*supply
foreach ramp f s
  let t90 = -1
  let tend = -1
  let last = -1
  let peak = -1
  meas tran t90 when v(vcell$ramp)=$&level90 rise=1
  meas tran peak max v(por$ramp) from=0 to=$&t90
  meas tran tend when v(por$ramp)=$&half fall=last from=0 to=140u
  meas tran last find v(por$ramp) at=140u
  if t90 > 0 and tend > 0 and peak > 0.5*level90 and last < 0.1*supply
    let por_us = (tend - t90)*1e6
    print por_us
  else
    echo "por_us = nan"
  end
end

* ---- settled current, nA ---------------------------------------------------------------
let iddf = -1
let idds = -1
meas tran iddf avg i(vcellf) from=120u to=140u
meas tran idds avg i(vcells) from=180u to=200u
if iddf > -1 and idds > -1
  let idd_na = -iddf*1e9
  print idd_na
  let idd_na = -idds*1e9
  print idd_na
else
  echo "idd_na = nan"
end

* ---- 50 mV dip: highest por level, mV ---------------------------------------------------
let dip = -1
meas tran dip max v(porf) from=150u to=200u
if dip > -1
  let dip_por_mv = dip*1e3
  print dip_por_mv
else
  echo "dip_por_mv = nan"
end
.endc

.end
