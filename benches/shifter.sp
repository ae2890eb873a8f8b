shifter bench: level_up and level_down toggled both ways
* ==============================================================================
* shifter.sp  shifter delay and static current
* ==============================================================================

.param tedge=0.2n trise=20n tfall=70n

* ---- supplies -------------------------------------------------------------------
* The shifters have their own supply sources, so that their static current is read
* apart from the drivers and the loads.
Vdda   vdda   0 {vdd}
Vdvdd  dvdd   0 {dvdd}
Vsa    vsa    0 {vdd}
Vsd    vsd    0 {dvdd}

* ---- level_up: dvdd buffer in, vdda gates out ---------------------------------------
Vupin  up_s   0 PWL(0 0 {trise} 0 {trise+tedge} {dvdd} {tfall} {dvdd} {tfall+tedge} 0)
Xbufup up_in  up_s   dvdd 0 sg13g2_buf_1
Xup    vsa vsd 0 up_in up_out level_up
Xldup  up_load up_out vdda 0 sg13g2_inv_1
XCup   up_out 0 cparasitic c=20f

* ---- level_down: vdda buffer in, dvdd buffer out --------------------------------------
Vdnin  dn_s   0 PWL(0 0 {trise} 0 {trise+tedge} {vdd} {tfall} {vdd} {tfall+tedge} 0)
Xbufdn dn_in  dn_s   vdda 0 sg13g2_buf_1
Xdn    vsa vsd 0 dn_in dn_out level_down
Xlddn  dn_load dn_out dvdd 0 sg13g2_buf_1
XCdn   dn_out 0 cparasitic c=10f

.control
set num_threads=1
save v(vdda) v(dvdd) v(up_in) v(up_out) v(dn_in) v(dn_out) i(vsa) i(vsd)
tran 10p 120n 0 50p

* ---- delays, 50 % in to 50 % out ----------------------------------------------------
* Each measure starts from a negative marker, so that a shifter that never switches
* prints nan below.
let supplya = -1
let supplyd = -1
meas tran supplya find v(vdda) at=1n
meas tran supplyd find v(dvdd) at=1n
let halfa = supplya/2
let halfd = supplyd/2
let upr = -1
let upf = -1
let dnr = -1
let dnf = -1
meas tran upr trig v(up_in) val=$&halfd rise=1 targ v(up_out) val=$&halfa rise=1
meas tran upf trig v(up_in) val=$&halfd fall=1 targ v(up_out) val=$&halfa fall=1
meas tran dnr trig v(dn_in) val=$&halfa rise=1 targ v(dn_out) val=$&halfd rise=1
meas tran dnf trig v(dn_in) val=$&halfa fall=1 targ v(dn_out) val=$&halfd fall=1

* ---- settled levels ---------------------------------------------------------------------
let uphigh = -1
let uplow = -1
let dnhigh = -1
let dnlow = -1
meas tran uphigh find v(up_out) at=60n
meas tran uplow  find v(up_out) at=115n
meas tran dnhigh find v(dn_out) at=60n
meas tran dnlow  find v(dn_out) at=115n
let levels = uphigh gt 0.9*supplya and uplow gt -1 and uplow lt 0.1*supplya
let levels = levels and dnhigh gt 0.9*supplyd and dnlow gt -1 and dnlow lt 0.1*supplyd
let levels = levels and supplya gt 0 and supplyd gt 0

if levels
  foreach d upr upf dnr dnf
    if $d > 0
      let delay_ns = $d*1e9
      print delay_ns
    else
      echo "delay_ns = nan"
    end
  end
else
  echo "shifter stuck: up $&uphigh $&uplow, down $&dnhigh $&dnlow"
  echo "delay_ns = nan"
end

* ---- static current of both shifters, in, high and low ---------------------------------
let idd = -i(vsa) - i(vsd)
let iddhigh = -1
let iddlow = -1
meas tran iddhigh avg idd from=50n to=65n
meas tran iddlow  avg idd from=100n to=120n
if levels and iddhigh > -1 and iddlow > -1
  let static_na = iddhigh*1e9
  print static_na
  let static_na = iddlow*1e9
  print static_na
else
  echo "static_na = nan"
end
.endc

.end
