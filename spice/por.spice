* ==============================================================================
* por.spice  power-on reset on dvdd
* ==============================================================================
* por follows the slope of dvdd, not its level: while dvdd rises, the current of CR
* through the diode MND, copied by MNX, holds y low against MPU. Once dvdd is flat, x
* decays through MND and por falls some microseconds later. The fall then turns MPU off
* and clamps x, so the cell holds its state with no current. At the first power-up CR
* lifts x with dvdd, so MNX holds y low from the first tenths of a volt and the cell
* starts in reset. When dvdd collapses, its falling edge drives x below ground through
* CR, and x creeps back only by junction leakage; until it has leaked back, a return
* of dvdd may not fire the cell, so pd must be held high while dvdd comes back.
.subckt por dvdd vss por

* ---- slope sensor -------------------------------------------------------------
XCR    dvdd   x      cap_cmim w=32u l=32u                         $ 1.5 pF: 16 nA at 1.08 V in 100 us
XMND   x      x      vss    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNX1  y      x      s      vss  sg13_lv_nmos w=1.5u  l=0.13u ng=10  $ stacked copy of 10, minimum L for least leakage
XMNX2  s      x      vss    vss  sg13_lv_nmos w=1.5u  l=0.13u ng=10
XMXC1  x      stage2 c      vss  sg13_lv_nmos w=0.15u l=0.13u ng=1   $ weak clamp, so that CR wins at power-up
XMXC2  c      stage2 vss    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1

* ---- pull-up and hold ---------------------------------------------------------------
* MPU (tens of nA) sets the slowest ramp that fires and is on only in reset. Once por
* has fallen, the small MPH holds y, so that no gate stays biased across MPU's 30 um2
* of thin oxide, which would draw a few nA of tunnelling current.
XMPU1  u      stage2 dvdd   dvdd sg13_lv_pmos w=0.15u l=100u  ng=1
XMPU2  y      stage2 u      dvdd sg13_lv_pmos w=0.15u l=100u  ng=1
XMPH   y      stage1 dvdd   dvdd sg13_lv_pmos w=0.15u l=0.5u  ng=1

* ---- output -------------------------------------------------------------------------
* The first inverter's PMOS is long, so that the slow edge on y draws little crowbar current.
XMI1P  stage1 y      dvdd   dvdd sg13_lv_pmos w=0.15u l=1u    ng=1
XMI1N  stage1 y      vss    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMI2P  stage2 stage1 dvdd   dvdd sg13_lv_pmos w=0.3u  l=0.5u  ng=1
XMI2N  stage2 stage1 vss    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMI3P  por    stage2 dvdd   dvdd sg13_lv_pmos w=0.6u  l=0.5u  ng=1
XMI3N  por    stage2 vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ---- wire load estimate -------------------------------------------------------------
XCW1   x      vss    cparasitic c=10f                             $ with CR's bottom plate
XCW2   y      vss    cparasitic c=5f
XCW3   s      vss    cparasitic c=5f
XCW4   c      vss    cparasitic c=5f
XCW5   u      vss    cparasitic c=5f
XCW6   stage1 vss    cparasitic c=5f
XCW7   stage2 vss    cparasitic c=5f

.ends por
