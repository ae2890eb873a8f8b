* ==============================================================================
* osc_core.spice  MCBTA quadrature oscillator core
* ==============================================================================
* MCBTA1 is the all-pass (R1 at p1, C1 at n1, fb1 back into n1), MCBTA2 the
* integrator (C2 at p2, n2 on a quiet reference). Both conveyors invert, so the
* integrator output leads the all-pass output by 90 degrees: iout_i and idet_i
* come from MCBTA2, iout_q and idet_q from MCBTA1.
.subckt osc_core vdd vss pd eq itail1 itail2 icm ibias w1 fb2 n1 fb1 iout_i iout_q idet_i idet_q

* ------------------------------------------------------------------------------
* power-down inverter
* ------------------------------------------------------------------------------
XMIP  pdb   pd    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u
XMIN  pdb   pd    vss   vss sg13_lv_nmos w=0.3u l=0.13u

* ------------------------------------------------------------------------------
* cascode and source bias, from ibias
* ------------------------------------------------------------------------------
XMBD  ibias ibias vdd   vdd sg13_lv_pmos w=2u   l=2u ng=2   $ port diode, 1 uA, sets bp
XMBO  ibias pdb   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u
XMBN  casn  ibias vdd   vdd sg13_lv_pmos w=1u   l=2u        $ 0.5 uA into the casn diode
XMBND casn  casn  vss   vss sg13_lv_nmos w=0.3u l=6u        $ W/L 1/20 diode: bottom devices get 0.1 V
XMBM  nb    ibias vdd   vdd sg13_lv_pmos w=1u   l=2u
XMBMD nb    nb    vss   vss sg13_lv_nmos w=2u   l=2u
XMBP  casp  nb    vss   vss sg13_lv_nmos w=2u   l=2u        $ 0.5 uA out of the casp diode
XMBPD casp  casp  vdd   vdd sg13_lv_pmos w=0.5u l=4u
XMBK1 kb    ibias vdd   vdd sg13_lv_pmos w=2u   l=2u ng=2   $ 1 uA, two conveyor source units
XMBK2 nk    casp  kb    vdd sg13_lv_pmos w=2u   l=0.5u
XMBKD nk    nk    vss   vss sg13_lv_nmos w=4u   l=2u ng=2   $ gate of the conveyor shift sinks
XMBOC casn  pd    vss   vss sg13_lv_nmos w=0.5u l=0.13u
XMBON nb    pd    vss   vss sg13_lv_nmos w=0.5u l=0.13u
XMBOK nk    pd    vss   vss sg13_lv_nmos w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* common-mode current into p1 and the n2 reference
* ------------------------------------------------------------------------------
XMCD  icm   icm   vdd   vdd sg13_lv_pmos w=2u  l=2u ng=2    $ port diode, 1 uA
XMCO  icm   pdb   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u
XMC1  cs1   icm   vdd   vdd sg13_lv_pmos w=12u l=2u ng=12   $ 6 uA lifts p1 to 0.34 V
XMC1C p1    casp  cs1   vdd sg13_lv_pmos w=12u l=0.5u ng=4
XMC2  cs2   icm   vdd   vdd sg13_lv_pmos w=2u  l=2u ng=2    $ 1 uA into six R1 units: n2 = p1
XMC2C n2    casp  cs2   vdd sg13_lv_pmos w=2u  l=0.5u

* ------------------------------------------------------------------------------
* R1, C1, C2 and the n2 reference
* ------------------------------------------------------------------------------
XR1   p1    vss   vss  rppd w=0.5u l=108u                    $ 57 kOhm: I and Q equal, as |I/Q| = 1/sqrt(gm1 R1)
XC1   n1    vss   cap_cmim w=44u l=44u                       $ 2.9 pF, 1.0 MHz with the loop lag
XC2   p2    c2z   cap_cmim w=44u l=44u
XRZ   c2z   vss   vss  rppd w=0.5u l=9.5u                    $ 5 kOhm zero: lead against OTA2 and the drawn wiring
XRR1  n2    r21   vss  rppd w=0.5u l=108u                    $ six matched R1 units
XRR2  r21   r22   vss  rppd w=0.5u l=108u
XRR3  r22   r23   vss  rppd w=0.5u l=108u
XRR4  r23   r24   vss  rppd w=0.5u l=108u
XRR5  r24   r25   vss  rppd w=0.5u l=108u
XRR6  r25   vss   vss  rppd w=0.5u l=108u
XCR   n2    vss   cap_cmim w=26u l=26u                       $ 1 pF keeps n2 quiet

* ------------------------------------------------------------------------------
* precharge while eq is high
* ------------------------------------------------------------------------------
XMEQ1 n1    eq    p1    vss sg13_lv_nmos w=0.5u l=0.13u
XMEQ2 p2    eq    n2    vss sg13_lv_nmos w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* MCBTA1, all-pass
* ------------------------------------------------------------------------------
X1    vdd vss pdb pd itail1 ibias casp casn nk w1 p1 n1 gw1 ga1 gp1 mcbta
X1N   vdd vss ibias casp casn gw1 n1 mcbta_n
X1F   vdd vss fb1    ga1 gp1 casp casn mcbta_z
X1W   vdd vss w2     ga1 gp1 casp casn mcbta_z
X1Q   vdd vss iout_q ga1 gp1 casp casn mcbta_z
X1R   vdd vss iout_q ga1 gp1 casp casn mcbta_z
X1D   vdd vss idet_q ga1 gp1 casp casn mcbta_z

* ------------------------------------------------------------------------------
* MCBTA2, integrator
* ------------------------------------------------------------------------------
* It has no n copy, so n2 carries no signal current.
X2    vdd vss pdb pd itail2 ibias casp casn nk w2 p2 n2 gw2 ga2 gp2 mcbta
X2F   vdd vss fb2    ga2 gp2 casp casn mcbta_z
X2I   vdd vss iout_i ga2 gp2 casp casn mcbta_z
X2J   vdd vss iout_i ga2 gp2 casp casn mcbta_z
X2D   vdd vss idet_i ga2 gp2 casp casn mcbta_z
.ends osc_core
