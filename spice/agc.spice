* ==============================================================================
* agc.spice  AGC integrator and tail-current trim
* ==============================================================================

* ------------------------------------------------------------------------------
* copy stack: five series devices at the diode's length
* ------------------------------------------------------------------------------
* Each finger copies 1/80 of the OTA diode. The stack stops at five devices: a
* longer channel carries its current later, and the AGC loop has little phase to
* spare (note The AGC's fast speed on transistors).
.subckt agc_copy_stack d g s b w=1u ng=2
XM1  d   g  n1  b  sg13_lv_nmos w={w} l=2u ng={ng}
XM2  n1  g  n2  b  sg13_lv_nmos w={w} l=2u ng={ng}
XM3  n2  g  n3  b  sg13_lv_nmos w={w} l=2u ng={ng}
XM4  n3  g  n4  b  sg13_lv_nmos w={w} l=2u ng={ng}
XM5  n4  g  s   b  sg13_lv_nmos w={w} l=2u ng={ng}
.ends agc_copy_stack

.subckt agc vdd vss pd agc_run agc_fast vdet vref ibias itrim

* ------------------------------------------------------------------------------
* control
* ------------------------------------------------------------------------------
* Logic PMOS use L=0.5u and logic NMOS minimum length: at fast these give the
* lowest off current of each type.
XMpdp    pdb     pd       vdd   vdd sg13_lv_pmos w=0.3u  l=0.5u
XMpdn    pdb     pd       vss   vss sg13_lv_nmos w=0.15u l=0.13u

* preset = not (agc_run and pdb)
XMpr1    preset  agc_run  vdd   vdd sg13_lv_pmos w=0.3u  l=0.5u
XMpr2    preset  pdb      vdd   vdd sg13_lv_pmos w=0.3u  l=0.5u
XMpr3    preset  agc_run  pr_n  vss sg13_lv_nmos w=0.15u l=0.13u
XMpr4    pr_n    pdb      vss   vss sg13_lv_nmos w=0.15u l=0.13u
* pr_n and fs_n float between two off NMOS in power-down: pulled to vss
XMpr5    pr_n    pd       vss   vss sg13_lv_nmos w=0.15u l=0.13u
XMrnp    run     preset   vdd   vdd sg13_lv_pmos w=0.3u  l=0.5u
XMrnn    run     preset   vss   vss sg13_lv_nmos w=0.15u l=0.13u

* slow_b = not (agc_fast and pdb), fast = its inverse
XMfs1    slow_b  agc_fast vdd   vdd sg13_lv_pmos w=0.3u  l=0.5u
XMfs2    slow_b  pdb      vdd   vdd sg13_lv_pmos w=0.3u  l=0.5u
XMfs3    slow_b  agc_fast fs_n  vss sg13_lv_nmos w=0.15u l=0.13u
XMfs4    fs_n    pdb      vss   vss sg13_lv_nmos w=0.15u l=0.13u
XMfs5    fs_n    pd       vss   vss sg13_lv_nmos w=0.15u l=0.13u
XMfsp    fast    slow_b   vdd   vdd sg13_lv_pmos w=0.3u  l=0.5u
XMfsn    fast    slow_b   vss   vss sg13_lv_nmos w=0.15u l=0.13u

* ------------------------------------------------------------------------------
* bias from ibias, PMOS unit 1u/4u at 50 nA
* ------------------------------------------------------------------------------
XMbd     ibias   ibias    vdd   vdd sg13_lv_pmos w=10u l=4u ng=10   $ 0.5 uA port diode
XMbup    ibias   pdb      vdd   vdd sg13_lv_pmos w=0.3u l=0.5u
XMbota   ota_s   ibias    vdd   vdd sg13_lv_pmos w=10u l=4u ng=10   $ 0.5 uA OTA tail
XMbpr    vpre_s  ibias    vdd   vdd sg13_lv_pmos w=5u  l=4u ng=5    $ 0.25 uA, preset level and tail bias
XMbprs   vpre    pd       vpre_s vdd sg13_lv_pmos w=0.3u l=0.5u     $ long PMOS off leaks 3 nA at fast: stacked
XMbcs    cas_s   ibias    vdd   vdd sg13_lv_pmos w=2u  l=4u ng=2    $ 0.1 uA, cascode gate
XMbcss   cas_g   pd       cas_s vdd sg13_lv_pmos w=0.3u l=0.5u

* vpre sits one pair Vgs above the tail diode, so the tail keeps its own Vgs
* across it at the preset
XMprd    vpre    vpre     tail_g vss sg13_lv_nmos w=2u l=1u         $ replica of the pair at its preset density
XMtld    tail_g  tail_g   vss   vss sg13_lv_nmos w=1u   l=4u
XMcsd    cas_g   cas_g    vss   vss sg13_lv_nmos w=0.15u l=24u       $ bottom Vds of the output mirror near 0.2 V

XMpro    vpre    pd       vss   vss sg13_lv_nmos w=0.15u l=0.13u
XMtlo    tail_g  pd       vss   vss sg13_lv_nmos w=0.15u l=0.13u
XMcso    cas_g   pd       vss   vss sg13_lv_nmos w=0.15u l=0.13u

* ------------------------------------------------------------------------------
* OTA, symmetrical, output copies of 3/80 (normal) and 8/80 (fast)
* ------------------------------------------------------------------------------
* The pair runs at 0.25 uA a side so that its diode poles stay near 2 MHz.
* Both legs are divided by the same NMOS stacks, so their ratio errors
* cancel, and the source leg is turned by a small PMOS mirror 1:1.
XMin1    d1c     vref     ota_s ota_s sg13_lv_pmos w=8u l=4u ng=2   $ gm/ID 22, offset 0.4 mV sigma
XMin2    d2c     vdet     ota_s ota_s sg13_lv_pmos w=8u l=4u ng=2
XMd1c    d1c     d1c      d1    vss sg13_lv_nmos w=8u l=1u ng=2
XMd1     d1      d1       vss   vss sg13_lv_nmos w=8u l=2u ng=16    $ W/L 4 in the copy stacks' 0.5u fingers
XMd2c    d2c     d2c      d2    vss sg13_lv_nmos w=8u l=1u ng=2
XMd2     d2      d2       vss   vss sg13_lv_nmos w=8u l=2u ng=16

* Preset takes the pair current away from the diodes, so no OTA current
* reaches the preset switches and vc returns exactly to vpre.
XMd1o    d1c     preset   vss   vss sg13_lv_nmos w=0.15u l=0.13u
XMd2o    d2c     preset   vss   vss sg13_lv_nmos w=0.15u l=0.13u

* sink legs: copies of d1 in stacks of five 2u devices, three fingers normal and
* five more in fast, so that the ratio keeps the diode's threshold.
* The core's envelope is a leaky integrator (about 8 us at 1 uA, 15 uA of
* envelope per uA of itail2 at typ), so the proportional gain gm Rz sets the
* crossover and the zero Rz Ci the slow integrator mode that lifts the envelope
* after GROW's undershoot. The loop carries about 0.3 us of lag that no block
* bench shows (the detector and the core's envelope), so the fast speed may
* cross only about 40 % above the normal one: it has 8/3 of the normal gm on
* half of Rz, whose zero then moves up twice, so TRIM ends sooner. The cascodes
* are 2 um long for the same reason as the short stacks.
XMsnc    vc      d1c      sn_d  vss sg13_lv_nmos w=1.5u l=2u ng=3
XSsn     sn_d    d1       vss   vss agc_copy_stack w=1.5u ng=3
XMsfc    vc      d1c      sf_d  vss sg13_lv_nmos w=2.5u l=2u ng=5
XSsf     sf_d    d1       sf_s  vss agc_copy_stack w=2.5u ng=5
XMsfs    sf_s    fast     vss   vss sg13_lv_nmos w=0.5u l=0.5u

* source legs: the same copies of d2 into a PMOS mirror 1:1
XMscc    sp      d2c      sc_d  vss sg13_lv_nmos w=1.5u l=2u ng=3
XSsc     sc_d    d2       vss   vss agc_copy_stack w=1.5u ng=3
XMscfc   sp      d2c      scf_d vss sg13_lv_nmos w=2.5u l=2u ng=5
XSscf    scf_d   d2       scf_s vss agc_copy_stack w=2.5u ng=5
XMscfs   scf_s   fast     vss   vss sg13_lv_nmos w=0.5u l=0.5u
XMspd    sp      sp       vdd   vdd sg13_lv_pmos w=1u l=3u          $ 9 nA, pole near 0.5 MHz in normal speed
XMsp     vc      sp       vdd   vdd sg13_lv_pmos w=1u l=3u
XMspo    sp      pdb      vdd   vdd sg13_lv_pmos w=0.3u l=0.5u

* ------------------------------------------------------------------------------
* integrator on vpre: C with the series zero
* ------------------------------------------------------------------------------
* Ci is returned to vpre, so the preset and power-down switches only short it
* and the preset level needs no charging current.
XRz1     vc      rz1      vss   rppd w=0.5u l=700u                  $ Rz 2.2 MOhm in six
XRz2     rz1     rz2      vss   rppd w=0.5u l=700u
XRz3     rz2     rz3      vss   rppd w=0.5u l=700u
XRz4     rz3     rz4      vss   rppd w=0.5u l=700u
XRz5     rz4     rz5      vss   rppd w=0.5u l=700u
XRz6     rz5     cap      vss   rppd w=0.5u l=700u
XCi      cap     vpre     cap_cmim w=52u l=52u                         $ 4 pF: zero near 19 kHz, integrator mode about 9 us

* At the fast speed a transmission gate shorts the last three segments: Rz is
* 1.1 MOhm and the zero near 37 kHz. It sits near vpre, so both halves conduct.
XMrzn    rz3     fast     cap   vss sg13_lv_nmos w=1u l=0.13u      $ some 20 kOhm against 1.1 MOhm
XMrzp    rz3     slow_b   cap   vdd sg13_lv_pmos w=1u l=0.13u

* The ripple pole is left to the capacitance that vc and Rz carry of their own,
* near 0.5 MHz with the whole Rz. It holds the detector's ripple at f0 off the
* trim in RUN, where that ripple would add to the THD.

* preset: vc and cap to vpre while agc_run is low or pd is high
XMtv1    vc      preset   vpre  vss sg13_lv_nmos w=1u l=0.5u
XMtv2    vc      run      vpre  vdd sg13_lv_pmos w=1u l=0.5u
XMtc1    cap     preset   vpre  vss sg13_lv_nmos w=1u l=0.5u        $ discharges 4 pF in about 0.5 us
XMtc2    cap     run      vpre  vdd sg13_lv_pmos w=1u l=0.5u

* ------------------------------------------------------------------------------
* V-to-I: degenerated pair 1:2, tail 1.5 uA, folded to the output mirror
* ------------------------------------------------------------------------------
* With vc at vpre the pair splits its tail 1:2 at equal current density, so the
* preset is a third of the tail at every corner. 216 kOhm of degeneration
* against about 100 kOhm of 1/gm sets Gt near 3.2 uA/V.
XMv1     fold    vc       vs1   vss sg13_lv_nmos w=4u  l=1u
XMv2     fold2   vpre     vs2   vss sg13_lv_nmos w=8u  l=1u ng=2
XRv1a    vs1     vs1m     vss   rppd w=0.5u l=140u                   $ 2 x 72 kOhm
XRv1b    vs1m    vt       vss   rppd w=0.5u l=140u
XRv2     vs2     vt       vss   rppd w=0.5u l=140u                   $ 72 kOhm
XMtl     vt      tail_g   vt_s  vss sg13_lv_nmos w=6u l=4u ng=6     $ 1.5 uA, six units of the diode
XMts     vt_s    pdb      vss   vss sg13_lv_nmos w=0.5u l=0.13u     $ tail switch: the long tail leaks 17 nA off
XMfd     fold    fold     vdd   vdd sg13_lv_pmos w=4u l=2u ng=2
XMfc     om      fold     vdd   vdd sg13_lv_pmos w=4u l=2u ng=2
XMfd2    fold2   fold2    vdd   vdd sg13_lv_pmos w=8u l=2u ng=4     $ dummy load: the pair sees equal Vds
XMfo     fold    pdb      vdd   vdd sg13_lv_pmos w=0.3u l=0.5u
XMfo2    fold2   pdb      vdd   vdd sg13_lv_pmos w=0.3u l=0.5u

* output mirror 1:1, wide-swing cascodes
XMomc    om      cas_g    om_s  vss sg13_lv_nmos w=1u l=1u
XMom     om_s    om       vss   vss sg13_lv_nmos w=1u l=4u         $ strong enough that om clears the cascode at fast
XMotc    itrim   cas_g    ot_s  vss sg13_lv_nmos w=1u l=1u
XMot     ot_s    om       vss   vss sg13_lv_nmos w=1u l=4u
XMomo    om      pd       vss   vss sg13_lv_nmos w=0.15u l=0.13u

* ------------------------------------------------------------------------------
* wire load
* ------------------------------------------------------------------------------
XCW1  pdb     vss cparasitic c=5f
XCW2  preset  vss cparasitic c=5f
XCW3  run     vss cparasitic c=5f
XCW4  slow_b  vss cparasitic c=5f
XCW5  fast    vss cparasitic c=5f
XCW6  ibias   vss cparasitic c=5f
XCW7  ota_s   vss cparasitic c=5f
XCW8  tail_g  vss cparasitic c=5f
XCW9  vpre    vss cparasitic c=5f
XCW10 cas_g   vss cparasitic c=5f
XCW11 d1      vss cparasitic c=5f
XCW12 d2      vss cparasitic c=5f
XCW13 sp      vss cparasitic c=5f
XCW14 vc      vss cparasitic c=5f
XCW15 cap     vss cparasitic c=5f
XCW16 vs1     vss cparasitic c=5f
XCW17 vs2     vss cparasitic c=5f
XCW18 vt      vss cparasitic c=5f
XCW19 vt_s    vss cparasitic c=5f
XCW20 vpre_s  vss cparasitic c=5f
XCW21 d1c     vss cparasitic c=5f
XCW22 d2c     vss cparasitic c=5f
XCW23 fold    vss cparasitic c=5f
XCW24 om      vss cparasitic c=5f
XCW25 om_s    vss cparasitic c=5f
XCW26 ot_s    vss cparasitic c=5f
XCW27 fold2   vss cparasitic c=5f
XCW28 sn_d    vss cparasitic c=5f
XCW29 sc_d    vss cparasitic c=5f
XCW30 cas_s   vss cparasitic c=5f
.ends agc
