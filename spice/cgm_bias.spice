* ==============================================================================
* cgm_bias.spice  constant-gm bias with start-up and kick
* ==============================================================================

.subckt cgm_bias vdd vss pd kick grow itail1 itail2 icm ibias ibias_det ibias_agc kickout

* ---- power-down inverter -------------------------------------------------------
* PMOS at L=0.5u, where its off current at fast is a tenth of that at minimum L.
XMIP1 pdb   pd   vdd vdd sg13_lv_pmos w=0.3u  l=0.5u  ng=1
XMIN1 pdb   pd   vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* ---- beta multiplier core -----------------------------------------------------
* MP1 sets gm: W=2u L=2u at 1.00 uA, gm/ID 11.6, gm 11.6 uS, gm Rs 1.09 at typ
XMP1  gp  gp  vdd vdd sg13_lv_pmos w=2u l=2u ng=1
XMP2  gn  gp  sr  sr  sg13_lv_pmos w=8u l=2u ng=4          $ K=4, bulk on source
XRS1  vdd r1  vss rppd w=0.5u l=46u                        $ Rs 93.8 kOhm in four
XRS2  r1  r2  vss rppd w=0.5u l=46u
XRS3  r2  r3  vss rppd w=0.5u l=46u
XRS4  r3  sr  vss rppd w=0.5u l=46u
XMN4C gp  vc  c4  vss sg13_lv_nmos w=4u   l=1u  ng=4       $ cascodes at W/L 1
XMN4S c4  pdb n4  vss sg13_lv_nmos w=1u   l=0.13u ng=1     $ same switch as every output leg
XMN4  n4  gn  vss vss sg13_lv_nmos w=2u   l=16u ng=4       $ unit sink 0.25 uA a finger
XMN3C gn  vc  c3  vss sg13_lv_nmos w=4u   l=1u  ng=4
XMN3S c3  pdb n3  vss sg13_lv_nmos w=1u   l=0.13u ng=1
XMN3  n3  gn  vss vss sg13_lv_nmos w=2u   l=16u ng=4

* ---- cascode bias -------------------------------------------------------------
XMPC  vc  gp  vdd vdd sg13_lv_pmos w=0.5u l=2u  ng=1       $ 0.25 uA
XMNC  vc  vc  vss vss sg13_lv_nmos w=0.5u l=40u ng=1       $ sink Vds 0.16 V at slow

* ---- start-up -----------------------------------------------------------------
* start is precharged in power-down and pulled up by XCST on a supply ramp.
* It is discharged by a unit sink once the core runs, so no current is left.
XMST  gp    start ns  vss sg13_lv_nmos w=0.15u l=3u    ng=1     $ weak, so the core is released near its target
XMSW  ns    pdb   vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPRE start pdb   vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMSSC start vc    nss vss sg13_lv_nmos w=2u    l=1u    ng=2
XMSS  nss   gn    vss vss sg13_lv_nmos w=1u    l=16u   ng=2
XCST  vdd   start cap_cmim w=8u l=8u                       $ 96 fF against 15 fF on start

* ---- power-down clamps --------------------------------------------------------
XMPD1 gp    pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPD2 gn    pd  vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPD3 vc    pd  vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* ---- output sinks -------------------------------------------------------------
* Each leg is cascode, switch and sink. The switch sits at the sink's drain, where it has
* the full gate drive when on and stacks three off devices in power-down.
XMO1C itail1    vc  s1  vss sg13_lv_nmos w=4u   l=1u    ng=4
XMO1S s1        pdb o1  vss sg13_lv_nmos w=1u   l=0.13u ng=1
XMO1  o1        gn  vss vss sg13_lv_nmos w=2u   l=16u   ng=4   $ 1.0 uA
XMO2C itail2    vc  s2  vss sg13_lv_nmos w=2u   l=1u    ng=2
XMO2S s2        pdb o2  vss sg13_lv_nmos w=1u   l=0.13u ng=1
XMO2  o2        gn  vss vss sg13_lv_nmos w=1u   l=16u   ng=2   $ 0.5 uA fixed part
XMO4C icm       vc  s4  vss sg13_lv_nmos w=4u   l=1u    ng=4
XMO4S s4        pdb o4  vss sg13_lv_nmos w=1u   l=0.13u ng=1
XMO4  o4        gn  vss vss sg13_lv_nmos w=2u   l=16u   ng=4   $ 1.0 uA
XMO5C ibias     vc  s5  vss sg13_lv_nmos w=4u   l=1u    ng=4
XMO5S s5        pdb o5  vss sg13_lv_nmos w=1u   l=0.13u ng=1
XMO5  o5        gn  vss vss sg13_lv_nmos w=2u   l=16u   ng=4   $ 1.0 uA
XMO6C ibias_det vc  s6  vss sg13_lv_nmos w=2u   l=1u    ng=2
XMO6S s6        pdb o6  vss sg13_lv_nmos w=1u   l=0.13u ng=1
XMO6  o6        gn  vss vss sg13_lv_nmos w=1u   l=16u   ng=2   $ 0.5 uA
XMO7C ibias_agc vc  s7  vss sg13_lv_nmos w=2u   l=1u    ng=2
XMO7S s7        pdb o7  vss sg13_lv_nmos w=1u   l=0.13u ng=1
XMO7  o7        gn  vss vss sg13_lv_nmos w=1u   l=16u   ng=2   $ 0.5 uA

* ---- switched sinks -------------------------------------------------------------
* kick and grow switch the leg at the sink's drain, so that gn and vc see no charge step.
* A minimum-length switch leaks under 1 nA off at fast, where a long switched cascode leaked 12 nA.
XMO3C itail2    vc   s3  vss sg13_lv_nmos w=3.6u l=1u    ng=4
XMO3S s3        grow o3  vss sg13_lv_nmos w=1u   l=0.13u ng=1
XMO3  o3        gn   vss vss sg13_lv_nmos w=1.8u l=16u   ng=3   $ grow 0.9 uA, 3.6 units
XMO8S kickout   kick o8  vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ no cascode: w1 sits at 0.3 V at fast
XMO8  o8        gn   vss vss sg13_lv_nmos w=2u   l=16u   ng=4   $ kick 1.0 uA

* ---- wire load estimate -------------------------------------------------------
XCW1  pdb   vss cparasitic c=5f
XCW4  gp    vss cparasitic c=5f
XCW5  gn    vss cparasitic c=5f
XCW6  sr    vss cparasitic c=5f
XCW7  vc    vss cparasitic c=5f
XCW8  n3    vss cparasitic c=5f
XCW9  n4    vss cparasitic c=5f
XCW10 start vss cparasitic c=5f
XCW11 ns    vss cparasitic c=5f
XCW12 nss   vss cparasitic c=5f
XCW13 c3    vss cparasitic c=5f
XCW14 c4    vss cparasitic c=5f
XCW15 o1    vss cparasitic c=5f
XCW16 o2    vss cparasitic c=5f
XCW17 o3    vss cparasitic c=5f
XCW18 o4    vss cparasitic c=5f
XCW19 o5    vss cparasitic c=5f
XCW20 o6    vss cparasitic c=5f
XCW21 o7    vss cparasitic c=5f
XCW22 o8    vss cparasitic c=5f
XCW23 r1    vss cparasitic c=5f
XCW24 r2    vss cparasitic c=5f
XCW25 r3    vss cparasitic c=5f
XCW26 s1    vss cparasitic c=5f
XCW27 s2    vss cparasitic c=5f
XCW28 s3    vss cparasitic c=5f
XCW29 s4    vss cparasitic c=5f
XCW30 s5    vss cparasitic c=5f
XCW31 s6    vss cparasitic c=5f
XCW32 s7    vss cparasitic c=5f

.ends cgm_bias
