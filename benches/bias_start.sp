bias_start bench: cgm_bias start-up after power-down release and on a supply ramp
* ==============================================================================
* bias_start.sp  cgm_bias start-up, release and supply ramp
* ==============================================================================

.param tedge=5n trelease=2u tkick=12u tgrow=14u tsleep=17u tramp0=1u tramp=10u

* ---- consumer loads ----------------------------------------------------------
* Port diodes as drawn in the consumers, each with the top level's 10 fF of wire.
.subckt load vdd port wd=2u ngd=2
XM port port vdd vdd sg13_lv_pmos w={wd} l=2u ng={ngd}
XC port 0 cparasitic c=10f
.ends load

* The kick sink draws from the conveyor input w1: 2 uA in, a cascoded NMOS diode out.
.subckt wload vdd port istart=2u tstart=1n trise=1n
IB vdd port pwl(0 {istart} {tstart} {istart} {tstart+trise} 2u)
XM port port 0 0 sg13_lv_nmos w=4u l=1u ng=1
XC port 0 cparasitic c=10f
.ends wload

* ---- case a: power-down release, steady supply ---------------------------------
* The cell and the buffers have their own supply sources, so that the cell's current is
* read apart from the loads and the buffers.
Vdda    vdda    0 {vdd}
Vcella  vcella  0 {vdd}
Vlogic  vlogic  0 {vdd}
Vpda    pda_in  0 PWL(0 {vdd} {trelease} {vdd} {trelease+tedge} 0 {tsleep} 0 {tsleep+tedge} {vdd})
Vkicka  kicka_in 0 PWL(0 0 {tkick} 0 {tkick+tedge} {vdd} {tkick+1u} {vdd} {tkick+1u+tedge} 0)
Vgrowa  growa_in 0 PWL(0 0 {tgrow} 0 {tgrow+tedge} {vdd} {tgrow+2u} {vdd} {tgrow+2u+tedge} 0)
Xbufpda  pda   pda_in   vlogic 0 sg13g2_buf_1
Xbufkick kicka kicka_in vlogic 0 sg13g2_buf_1
Xbufgrow growa growa_in vlogic 0 sg13g2_buf_1

Xbiasa vcella 0 pda kicka growa t1a t2a tcma tba tdeta tagca tkicka cgm_bias

Vma1 l1a t1a    0
Vma2 l2a t2a    0
Vma3 l3a tcma   0
Vma4 l4a tba    0
Vma5 l5a tdeta  0
Vma6 l6a tagca  0
Vma7 l7a tkicka 0
Xla1 vdda l1a load
Xla2 vdda l2a load
IAGC l2a 0 0.5u
Xla3 vdda l3a load
Xla4 vdda l4a load
Xla5 vdda l5a load wd=10u ngd=10
Xla6 vdda l6a load
Xla7 vdda l7a wload

* ---- case b: supply ramp, power-down held low ------------------------------------
* The bench's own currents ramp with the supply. At zero supply a fixed sink pulled
* its node below ground, and the operating point was then found only by ngspice's
* transient fallback instead of as a DC solution.
Vramp  vramp   0 PWL(0 0 {tramp0} 0 {tramp0+tramp} {vdd})
Vpdb   pdb_in  0 0
Xbufpdb pdb pdb_in vramp 0 sg13g2_buf_1

Xbiasb vramp 0 pdb 0 0 t1b t2b tcmb tbb tdetb tagcb tkickb cgm_bias

Vmb1 l1b t1b 0
Xlb1 vramp l1b   load
Xlb2 vramp t2b   load
IAGCB t2b 0 pwl(0 0 {tramp0} 0 {tramp0+tramp} 0.5u)
Xlb3 vramp tcmb  load
Xlb4 vramp tbb   load
Xlb5 vramp tdetb load wd=10u ngd=10
Xlb6 vramp tagcb load
Xlb7 vramp tkickb wload istart=0 tstart={tramp0} trise={tramp}

.control
set num_threads=1
save v(pda) v(vramp) v(l7a) i(vma1) i(vma2) i(vma3) i(vma4) i(vma5) i(vma6) i(vma7) i(vmb1) i(vcella)
tran 5n 20u 0 10n

* ---- supply and final currents --------------------------------------------------
* Each measure starts from a negative marker, so that one that fails is caught below.
let supply = -1
let finala = -1
let finalb = -1
meas tran supply find v(vramp) at=19u
meas tran finala avg i(vma1) from=10u to=11u
meas tran finalb avg i(vmb1) from=19u to=20u
let half   = supply/2
let level90 = 0.9*supply

* ---- case a: time from pd falling to itail1 within 5 % ---------------------------
let tfall = -1
let tsettlea = -1
let erra = abs(i(vma1) - finala) - 0.05*abs(finala)
meas tran tfall when v(pda)=$&half fall=1
meas tran tsettlea when erra=0 cross=last from=1.5u to=11u
let endoka = -1
meas tran endoka find erra at=11u
if tfall > 0 and tsettlea > tfall and endoka < 0 and finala > 0.1u
  let start_us = (tsettlea - tfall)*1e6
  print start_us
else
  echo "start_us = nan"
end

* ---- case b: time from the ramp at 90 % to itail1 within 5 % --------------------
* A bias that is settled before the ramp reaches 90 % reads zero.
let t90 = -1
let tsettleb = -1
let errb = abs(i(vmb1) - finalb) - 0.05*abs(finalb)
meas tran t90 when v(vramp)=$&level90 rise=1
meas tran tsettleb when errb=0 cross=last from=0 to=20u
let endokb = -1
meas tran endokb find errb at=20u
if t90 > 0 and tsettleb > 0 and endokb < 0 and finalb > 0.1u
  let start_us = (tsettleb - t90)*1e6
  if start_us < 0
    let start_us = 0
  end
  print start_us
else
  echo "start_us = nan"
end

* ---- output currents, case a ------------------------------------------------------
* Probes 1 to 7 settled, 8 the kick sink during kick, 9 itail2 during grow, 10 the cell
* supply settled, 11 the cell and 12 its outputs together in power-down again.
let iddcell = -i(vcella)
let iddloads = i(vma1)+i(vma2)+i(vma3)+i(vma4)+i(vma5)+i(vma6)+i(vma7)
let missing = 0
foreach k 1 2 3 4 5 6 7
  let raw$k = -1
  meas tran raw$k avg i(vma$k) from=10u to=11u
end
let raw8 = -1
let raw9 = -1
let raw10 = -1
let raw11 = -1
let raw12 = -1
meas tran raw8  avg i(vma7) from=12.5u to=13u
meas tran raw9  avg i(vma2) from=15.5u to=16u
meas tran raw10 avg iddcell  from=10u to=11u
meas tran raw11 avg iddcell  from=19u to=20u
meas tran raw12 avg iddloads from=19u to=20u
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  if raw$k = -1
    let missing = missing + 1
  end
end
if missing = 0
  let itail1_ua      = raw1*1e6
  let itail2_ua      = raw2*1e6
  let icm_ua         = raw3*1e6
  let ibias_ua       = raw4*1e6
  let ibias_det_ua   = raw5*1e6
  let ibias_agc_ua   = raw6*1e6
  let kickout_off_na = raw7*1e9
  let kickout_ua     = raw8*1e6
  let itail2_grow_ua = raw9*1e6
  let idd_cell_ua    = raw10*1e6
  let idd_pd_na      = raw11*1e9
  let idd_pd_load_na = raw12*1e9
  print itail1_ua itail2_ua icm_ua ibias_ua ibias_det_ua ibias_agc_ua
  print kickout_off_na kickout_ua itail2_grow_ua
  print idd_cell_ua idd_pd_na idd_pd_load_na
else
  echo "output current measures failed: $&missing"
end
.endc

.end
