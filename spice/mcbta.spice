* ==============================================================================
* mcbta.spice  MCBTA core and its output copies
* ==============================================================================
* Iz = gm (Vp - Vn) leaves every z copy. The conveyor is class A and inverting:
* the current into w leaves p and n with the opposite sign, so Ip = In = -Iw.

* ------------------------------------------------------------------------------
* mcbta  differential-pair OTA and class-A current conveyor
* ------------------------------------------------------------------------------
.subckt mcbta vdd vss pdb pd itail bp casp casn nk w p n gw ga gp

* tail mirror, 1 uA in, 3 uA out
XMTD  itail itail vdd   vdd sg13_lv_pmos w=2u  l=2u ng=2    $ port diode, gm/ID 12
XMT   tail  itail vdd   vdd sg13_lv_pmos w=6u  l=2u ng=6    $ 3 uA tail, 0.25 V left at slow
XMTO  itail pdb   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u     $ off in power-down

* input pair
XMA   ga    p     tail  tail sg13_lv_pmos w=4u l=2u ng=2    $ gm/ID 13 at 1.5 uA, gm 19 uS
XMB   gb    n     tail  tail sg13_lv_pmos w=4u l=2u ng=2    $ bulk on tail: no body effect at 1.08 V

* pair loads, wide-swing cascoded diodes
XMDA1 sa    ga    vss   vss sg13_lv_nmos w=3u l=1u          $ weak inversion, bottom VDS 0.15 V
XMDA2 ga    casn  sa    vss sg13_lv_nmos w=3u l=0.5u
XMDB1 sb    gb    vss   vss sg13_lv_nmos w=3u l=1u
XMDB2 gb    casn  sb    vss sg13_lv_nmos w=3u l=0.5u

* db copy into the PMOS source diode of every z copy
XMCB1 sc    gb    vss   vss sg13_lv_nmos w=3u l=1u
XMCB2 gp    casn  sc    vss sg13_lv_nmos w=3u l=0.5u
XMPD1 tp    gp    vdd   vdd sg13_lv_pmos w=4u l=1u          $ source diode, gm/ID 16 at 1.5 uA
XMPD2 gp    casp  tp    vdd sg13_lv_pmos w=4u l=0.5u

* conveyor input: Ib = 2 uA into w, cascoded diode takes Ib + Iw
* The diode's gate gw sits 1 uA times XRW below w. The NMOS cascodes of the z copies
* that feed w need about 8 kT/q under it, more than the diode's VGS at fast.
XMWS1 ws    bp    vdd   vdd sg13_lv_pmos w=6u l=2u ng=6     $ 6 units: Ib and the 1 uA of the shift
XMWS2 w     casp  ws    vdd sg13_lv_pmos w=6u l=0.5u
XMWD1 swd   gw    vss   vss sg13_lv_nmos w=4u l=1u          $ 1 to 3 uA over the swing, 17 kOhm at w
XMWD2 w     casn  swd   vss sg13_lv_nmos w=4u l=0.5u
XRW   w     gw    vss  rppd w=0.5u l=170u                    $ 88 kOhm: w 78 mV above gw at fast, 91 mV at slow
XMWK  gw    nk    vss   vss sg13_lv_nmos w=4u l=2u ng=2     $ shift sink, matches XMBKD in the bias

* conveyor copy into p
XMPS1 ps    bp    vdd   vdd sg13_lv_pmos w=4u l=2u ng=4
XMPS2 p     casp  ps    vdd sg13_lv_pmos w=4u l=0.5u
XMPK1 spk   gw    vss   vss sg13_lv_nmos w=4u l=1u
XMPK2 p     casn  spk   vss sg13_lv_nmos w=4u l=0.5u        $ cascode: p2 loss sets the integrator phase

* power-down clamps
XMOA  ga    pd    vss   vss sg13_lv_nmos w=0.5u l=0.13u
XMOB  gb    pd    vss   vss sg13_lv_nmos w=0.5u l=0.13u
XMOW  w     pd    vss   vss sg13_lv_nmos w=0.5u l=0.13u
XMOP  gp    pdb   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u
.ends mcbta

* ------------------------------------------------------------------------------
* mcbta_n  conveyor copy into n
* ------------------------------------------------------------------------------
* Only the all-pass stage has one. The integrator's n input is a quiet reference,
* and a copy sent to a rail there would only waste its 2 uA.
.subckt mcbta_n vdd vss bp casp casn gw n
XMNS1 ns    bp    vdd   vdd sg13_lv_pmos w=4u l=2u ng=4
XMNS2 n     casp  ns    vdd sg13_lv_pmos w=4u l=0.5u
XMNK1 snk   gw    vss   vss sg13_lv_nmos w=4u l=1u
XMNK2 n     casn  snk   vss sg13_lv_nmos w=4u l=0.5u
.ends mcbta_n

* ------------------------------------------------------------------------------
* mcbta_z  one full output copy, cascoded push-pull
* ------------------------------------------------------------------------------
* Each output is two copies in parallel and each detector input one, so the loop
* runs at half the output amplitude and the AGC holds it there. That halves the
* modulation of the pairs and of the class-A conveyors, whose diode current would
* otherwise run from 1 to 3 uA and make most of the second harmonic. A single copy
* keeps the detector's ratio to the outputs exact at every corner; series copies of
* four times the area lost up to 16 % of output amplitude at slow.
.subckt mcbta_z vdd vss z ga gp casp casn
XMZP1 tz    gp    vdd   vdd sg13_lv_pmos w=4u l=1u          $ copy of I(MB)
XMZP2 z     casp  tz    vdd sg13_lv_pmos w=4u l=0.5u
XMZN1 sz    ga    vss   vss sg13_lv_nmos w=3u l=1u          $ copy of I(MA)
XMZN2 z     casn  sz    vss sg13_lv_nmos w=3u l=0.5u
.ends mcbta_z
