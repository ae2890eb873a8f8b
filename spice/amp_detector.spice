* ==============================================================================
* amp_detector.spice  full-wave I/Q amplitude detector with window comparators
* ==============================================================================

* ------------------------------------------------------------------------------
* comparator with hysteresis taps
* ------------------------------------------------------------------------------
.subckt amp_detector_comparator vdd vss pd ibias plus tap_low tap_high out out_b

* input pair and mirror load
XMtail   tail    ibias   vdd  vdd  sg13_lv_pmos w=1u   l=2u   $ 50 nA unit of ibias
XMplus   first   plus    tail tail sg13_lv_pmos w=2u   l=1u   $ weak inversion, inputs near 0.25 V
XMminus  mirror  minus   tail tail sg13_lv_pmos w=2u   l=1u
XMdiode  mirror  mirror  vss  vss  sg13_lv_nmos w=1u   l=2u
XMload   first   mirror  vss  vss  sg13_lv_nmos w=1u   l=2u

* gain stage
XMgain   second  first   vss  vss  sg13_lv_nmos w=2u   l=2u ng=2   $ twice the load, balances the 50 nA source
XMsource second  ibias   vdd  vdd  sg13_lv_pmos w=1u   l=2u
XMoff    second  pd      vss  vss  sg13_lv_nmos w=0.15u l=0.13u   $ small gates: NMOS gate leakage is about 5 nA/um2 at fast

* output inverters
XMi1p    out_b   second  vdd  vdd  sg13_lv_pmos w=0.3u l=0.5u
XMi1n    out_b   second  vss  vss  sg13_lv_nmos w=0.15u l=0.13u
XMi2p    out     out_b   vdd  vdd  sg13_lv_pmos w=0.3u l=0.5u
XMi2n    out     out_b   vss  vss  sg13_lv_nmos w=0.15u l=0.13u

* hysteresis: the lower tap is used while the output is high
XSlow    minus   out     tap_low  vss sg13_lv_nmos w=0.3u l=0.13u
XShigh   minus   out_b   tap_high vss sg13_lv_nmos w=0.3u l=0.13u

* wire load
XCW1 tail   vss cparasitic c=5f
XCW2 first  vss cparasitic c=5f
XCW3 mirror vss cparasitic c=5f
XCW4 minus  vss cparasitic c=5f
XCW5 second vss cparasitic c=5f
.ends amp_detector_comparator

* ------------------------------------------------------------------------------
* amplitude detector
* ------------------------------------------------------------------------------
.subckt amp_detector vdd vss pd idet_i idet_q iref ibias vdet vref amp_near amp_good

* power-down
XMpdp    pdb     pd      vdd  vdd  sg13_lv_pmos w=0.3u l=0.5u
XMpdn    pdb     pd      vss  vss  sg13_lv_nmos w=0.15u l=0.13u

* bias input, 10 units of 50 nA
XMbias   ibias   ibias   vdd  vdd  sg13_lv_pmos w=10u   l=2u ng=10
XMbiasup ibias   pdb     vdd  vdd  sg13_lv_pmos w=1u   l=0.5u

* ------------------------------------------------------------------------------
* class-AB input stack
* ------------------------------------------------------------------------------
* The middle node is held by the top of the reference ladder (about 0.55 V), so
* the inputs stay inside the oscillator's output compliance at every corner. Any
* mismatch between the two stack currents flows into the ladder and moves vref
* with it (2 nA is 0.3 %).
XMqtop   stack_top  ibias      vdd  vdd  sg13_lv_pmos w=0.5u l=4u   $ about 12 nA quiescent
XMqsrc   sink_bias  ibias      vdd  vdd  sg13_lv_pmos w=0.5u l=4u
XMqdiode sink_bias  sink_bias  vss  vss  sg13_lv_nmos w=1u   l=4u
XMqbot   stack_bot  sink_bias  vss  vss  sg13_lv_nmos w=1u   l=4u
XMnb     stack_top  stack_top  stack_mid vss sg13_lv_nmos w=2u l=0.5u   $ replica of the input followers
XMpb     stack_bot  stack_bot  stack_mid vdd sg13_lv_pmos w=2u l=0.5u
XMtopoff stack_top  pd         vss  vss  sg13_lv_nmos w=0.15u l=0.13u
XCtop    stack_top  vss  cap_cmim w=8.2u l=8.2u   $ holds the gates against the input swing
XCbot    stack_bot  vss  cap_cmim w=8.2u l=8.2u

* ------------------------------------------------------------------------------
* rectifier, I channel
* ------------------------------------------------------------------------------
XMn_i    neg_i   stack_top idet_i vss sg13_lv_nmos w=2u l=0.5u   $ sources the negative half
XMp_i    pos_i   stack_bot idet_i vdd sg13_lv_pmos w=2u l=0.5u   $ sinks the positive half
XDneg_i  neg_i   neg_i   vdd  vdd  sg13_lv_pmos w=8u   l=4u ng=2   $ PMOS signal unit 4u/4u, L for matching
XDpos_i  pos_i   pos_i   low_i vss sg13_lv_nmos w=8u   l=1u          $ wide cascode diode, little headroom
XDlow_i  low_i   low_i   vss  vss  sg13_lv_nmos w=8u   l=4u ng=4
XMcas_i  fsw_i   pos_i   mid_i vss sg13_lv_nmos w=8u   l=1u          $ holds the copy at the diode's Vds
XSf_i    fold_i  pdb     fsm_i vss sg13_lv_nmos w=0.5u l=0.13u     $ two narrow switches: the wide cascode leaks 16 nA off
XSf2_i   fsm_i   pdb     fsw_i vss sg13_lv_nmos w=0.5u l=0.13u
XMfold_i mid_i   low_i   vss  vss  sg13_lv_nmos w=8u   l=4u ng=4
XDfold_i fold_i  fold_i  vdd  vdd  sg13_lv_pmos w=8u   l=4u ng=2
XMdn_i   vdet    neg_i   vdd  vdd  sg13_lv_pmos w=8u   l=4u ng=2
XMdp_i   vdet    fold_i  vdd  vdd  sg13_lv_pmos w=8u   l=4u ng=2
XMcn_i   vcmp    neg_i   vdd  vdd  sg13_lv_pmos w=4u   l=4u   $ half copies for the comparator filter
XMcp_i   vcmp    fold_i  vdd  vdd  sg13_lv_pmos w=4u   l=4u
XMnup_i  neg_i   pdb     vdd  vdd  sg13_lv_pmos w=1u   l=0.5u
XMfup_i  fold_i  pdb     vdd  vdd  sg13_lv_pmos w=1u   l=0.5u

* ------------------------------------------------------------------------------
* rectifier, Q channel
* ------------------------------------------------------------------------------
XMn_q    neg_q   stack_top idet_q vss sg13_lv_nmos w=2u l=0.5u
XMp_q    pos_q   stack_bot idet_q vdd sg13_lv_pmos w=2u l=0.5u
XDneg_q  neg_q   neg_q   vdd  vdd  sg13_lv_pmos w=8u   l=4u ng=2
XDpos_q  pos_q   pos_q   low_q vss sg13_lv_nmos w=8u   l=1u          $ wide cascode diode, little headroom
XDlow_q  low_q   low_q   vss  vss  sg13_lv_nmos w=8u   l=4u ng=4
XMcas_q  fsw_q   pos_q   mid_q vss sg13_lv_nmos w=8u   l=1u
XSf_q    fold_q  pdb     fsm_q vss sg13_lv_nmos w=0.5u l=0.13u
XSf2_q   fsm_q   pdb     fsw_q vss sg13_lv_nmos w=0.5u l=0.13u          $ holds the copy at the diode's Vds
XMfold_q mid_q   low_q   vss  vss  sg13_lv_nmos w=8u   l=4u ng=4
XDfold_q fold_q  fold_q  vdd  vdd  sg13_lv_pmos w=8u   l=4u ng=2
XMdn_q   vdet    neg_q   vdd  vdd  sg13_lv_pmos w=8u   l=4u ng=2
XMdp_q   vdet    fold_q  vdd  vdd  sg13_lv_pmos w=8u   l=4u ng=2
XMcn_q   vcmp    neg_q   vdd  vdd  sg13_lv_pmos w=4u   l=4u
XMcp_q   vcmp    fold_q  vdd  vdd  sg13_lv_pmos w=4u   l=4u
XMnup_q  neg_q   pdb     vdd  vdd  sg13_lv_pmos w=1u   l=0.5u
XMfup_q  fold_q  pdb     vdd  vdd  sg13_lv_pmos w=1u   l=0.5u

* ------------------------------------------------------------------------------
* DC servo on each input
* ------------------------------------------------------------------------------
* The core's offsets put up to a few hundred nA of DC on each detector copy, and
* a full-wave rectifier reads A sin + D high by about D^2/2A, so the AGC set the
* outputs up to 25 % low. Sixteenth copies of the two halves integrate the input's
* DC on Cdc, and Mdc takes it out of the input against a standing 0.4 uA source.
* Mdc is a copy of the iref diode, which runs in every state, and power-down holds
* Cdc at that diode's gate, so the servo starts at zero correction. The loop is
* estimated to cross near 80 kHz, and its f0 ripple is 90 degrees from the signal.
XMsn_i   sn_i    neg_i     vdd  vdd  sg13_lv_pmos w=0.5u l=4u        $ negative half
XMsnd_i  sn_i    sn_i      vss  vss  sg13_lv_nmos w=0.5u l=4u
XMsnm_i  dc_i    sn_i      vss  vss  sg13_lv_nmos w=0.5u l=4u
XMsp_i   dc_i    fold_i    vdd  vdd  sg13_lv_pmos w=0.5u l=4u        $ positive half
XCdc_i   dc_i    vss       cap_cmim w=32u l=32u                      $ 1.5 pF
XSdc_i   dc_i    pd        iref_low vss sg13_lv_nmos w=0.15u l=0.13u
XMdc_i   idet_i  dc_i      vss  vss  sg13_lv_nmos w=9u   l=4u ng=9   $ 9/22 of iref
XMds_i   idet_i  ibias     vdd  vdd  sg13_lv_pmos w=8u   l=2u ng=8   $ 0.4 uA standing source

XMsn_q   sn_q    neg_q     vdd  vdd  sg13_lv_pmos w=0.5u l=4u
XMsnd_q  sn_q    sn_q      vss  vss  sg13_lv_nmos w=0.5u l=4u
XMsnm_q  dc_q    sn_q      vss  vss  sg13_lv_nmos w=0.5u l=4u
XMsp_q   dc_q    fold_q    vdd  vdd  sg13_lv_pmos w=0.5u l=4u
XCdc_q   dc_q    vss       cap_cmim w=32u l=32u
XSdc_q   dc_q    pd        iref_low vss sg13_lv_nmos w=0.15u l=0.13u
XMdc_q   idet_q  dc_q      vss  vss  sg13_lv_nmos w=9u   l=4u ng=9
XMds_q   idet_q  ibias     vdd  vdd  sg13_lv_pmos w=8u   l=2u ng=8

* ------------------------------------------------------------------------------
* detector loads
* ------------------------------------------------------------------------------
* vdet: R = 393k from the ladder segments a to e, pole at 2 MHz with the
* parasitics, inside the AGC loop. vcmp: half current into 2R and 1 pF, pole
* at 200 kHz, then a second RC pole, for the comparators only.
XRdet_a  vdet    det_ab  vss  rppd w=0.5u l=646.02u
XRdet_b  det_ab  det_bc  vss  rppd w=0.5u l=7.38u
XRdet_c  det_bc  det_cd  vss  rppd w=0.5u l=68.56u
XRdet_d  det_cd  det_de  vss  rppd w=0.5u l=7.38u
XRdet_e  det_de  vss     vss  rppd w=0.5u l=34.15u
XCdet    vdet    vss     cap_cmim w=10u l=10u

XRcmp_a  vcmp    cmp_1   vss  rppd w=0.5u l=646.02u
XRcmp_b  cmp_1   cmp_2   vss  rppd w=0.5u l=7.38u
XRcmp_c  cmp_2   cmp_3   vss  rppd w=0.5u l=68.56u
XRcmp_d  cmp_3   cmp_4   vss  rppd w=0.5u l=7.38u
XRcmp_e  cmp_4   cmp_5   vss  rppd w=0.5u l=34.15u
XRcmp_f  cmp_5   cmp_6   vss  rppd w=0.5u l=646.02u
XRcmp_g  cmp_6   cmp_7   vss  rppd w=0.5u l=7.38u
XRcmp_h  cmp_7   cmp_8   vss  rppd w=0.5u l=68.56u
XRcmp_i  cmp_8   cmp_9   vss  rppd w=0.5u l=7.38u
XRcmp_j  cmp_9   vss     vss  rppd w=0.5u l=34.15u
XCcmp    vcmp    vss     cap_cmim w=26u l=26u

* second pole for the comparators only: 830 kOhm and 1 pF, 190 kHz
XRflt_a  vcmp    flt_1   vss  rppd w=0.5u l=800u
XRflt_b  flt_1   cmp_in  vss  rppd w=0.5u l=800u
XCflt    cmp_in  vss     cap_cmim w=26u l=26u

* ------------------------------------------------------------------------------
* reference: 7/11 of iref into the ladder
* ------------------------------------------------------------------------------
* NMOS copies here gain about 1 % per 16 mV of drain voltage, so every NMOS
* copy in the signal and reference paths is cascoded to the Vds of its diode.
XMiref   iref    iref    iref_low vss sg13_lv_nmos w=44u l=1u ng=22   $ 22 units, sunk in every state
XDiref   iref_low iref_low vss vss  sg13_lv_nmos w=22u   l=4u ng=22   $ at L = 8 um a slow sample stalled at release
XMr7cas  rfold_sw iref   r7_mid vss sg13_lv_nmos w=14u   l=1u ng=7
XMr7     r7_mid  iref_low vss  vss  sg13_lv_nmos w=7u   l=4u ng=7   $ 7 of 22, then 2 to 4 gives 7/11
XSr      rfold   pdb     rfold_m  vss sg13_lv_nmos w=0.3u l=0.13u   $ stacked: iref stays on in power-down
XSr2     rfold_m pdb     rfold_sw vss sg13_lv_nmos w=0.3u l=0.13u
XDr      rfold   rfold   vdd  vdd  sg13_lv_pmos w=16u  l=8u ng=4    $ DC only, so L is set for matching
XMrout   stack_mid rfold vdd  vdd  sg13_lv_pmos w=32u  l=8u ng=8
XMrup    rfold   pdb     vdd  vdd  sg13_lv_pmos w=1u   l=0.5u

* ladder from vss: taps 0.845 0.855 0.945 0.955 1.000 1.045 1.055 of vref
XRlad_a  tap_845  vss      vss rppd w=0.5u l=646.02u
XRlad_b  tap_855  tap_845  vss rppd w=0.5u l=7.38u
XRlad_c  tap_945  tap_855  vss rppd w=0.5u l=68.56u
XRlad_d  tap_955  tap_945  vss rppd w=0.5u l=7.38u
XRlad_e  vref     tap_955  vss rppd w=0.5u l=34.15u
XRlad_f  tap_1045 vref     vss rppd w=0.5u l=34.15u
XRlad_g  tap_1055 tap_1045 vss rppd w=0.5u l=7.38u
XRlad_h  stack_mid tap_1055 vss rppd w=0.5u l=860.0u
XCref    vref     vss      cap_cmim w=10u l=10u
XCmid    stack_mid vss     cap_cmim w=8.2u l=8.2u

* ------------------------------------------------------------------------------
* comparators
* ------------------------------------------------------------------------------
* Window budget at each edge of the 5 % window: ripple on cmp_in 0.5 % peak
* (1.0 % pp at typ, mostly f0 and 2 f0 from the rectifiers), copy and
* comparator offset 1.5 % (3 sigma), hysteresis 0.5 %, AGC offset 1 %,
* which leaves about 1.5 %.
* amp_near only ends GROW, so it reads vdet with its one 2 MHz pole: behind the
* comparator filter it rose about 1.5 us late while the amplitude grew fourfold.
Xnear    vdd vss pd ibias vdet   tap_845  tap_855  near  near_b  amp_detector_comparator
Xlow     vdd vss pd ibias cmp_in tap_945  tap_955  low   low_b   amp_detector_comparator
Xhigh    vdd vss pd ibias cmp_in tap_1045 tap_1055 high  high_b  amp_detector_comparator

* iref floor: outputs stay low below about 0.27 uA of iref
XMflp    floor   ibias   vdd  vdd  sg13_lv_pmos w=1u   l=2u   $ 50 nA
XMfln    floor   iref_low vss vss  sg13_lv_nmos w=4u   l=4u ng=4   $ 4/22 of iref
XMfloff  floor   pd      vss  vss  sg13_lv_nmos w=0.15u l=0.13u
XMokp    ok      floor   vdd  vdd  sg13_lv_pmos w=0.3u l=0.5u
XMokn    ok      floor   vss  vss  sg13_lv_nmos w=0.15u l=0.13u
XMbadp   bad     ok      vdd  vdd  sg13_lv_pmos w=0.3u l=0.5u
XMbadn   bad     ok      vss  vss  sg13_lv_nmos w=0.15u l=0.13u

* amp_near = near and iref present and not pd
XMnr1    near_1  near_b  vdd    vdd sg13_lv_pmos w=0.5u l=0.5u
XMnr2    near_2  bad     near_1 vdd sg13_lv_pmos w=0.5u l=0.5u
XMnr3    amp_near pd     near_2 vdd sg13_lv_pmos w=0.5u l=0.5u
XMnr4    amp_near near_b vss    vss sg13_lv_nmos w=0.15u l=0.13u
XMnr5    amp_near bad    vss    vss sg13_lv_nmos w=0.15u l=0.13u
XMnr6    amp_near pd     vss    vss sg13_lv_nmos w=0.15u l=0.13u
* In power-down near_b is high and pd is high, so near_1 and near_2 sit between two
* off PMOS and the operating point at ss, -40 C did not converge. XMnr7 ties them to vdd.
XMnr7    near_2  pdb     vdd    vdd sg13_lv_pmos w=0.15u l=0.5u   $ power-down clamp

* amp_good = above the low edge, below the high edge, iref present, not pd
XMgd1    good_1  low_b   vdd    vdd sg13_lv_pmos w=0.5u l=0.5u
XMgd2    good_2  high    good_1 vdd sg13_lv_pmos w=0.5u l=0.5u
XMgd3    good_3  bad     good_2 vdd sg13_lv_pmos w=0.5u l=0.5u
XMgd4    amp_good pd     good_3 vdd sg13_lv_pmos w=0.5u l=0.5u
XMgd5    amp_good low_b  vss    vss sg13_lv_nmos w=0.15u l=0.13u
XMgd6    amp_good high   vss    vss sg13_lv_nmos w=0.15u l=0.13u
XMgd7    amp_good bad    vss    vss sg13_lv_nmos w=0.15u l=0.13u
XMgd8    amp_good pd     vss    vss sg13_lv_nmos w=0.15u l=0.13u
XMgd9    good_3  pdb     vdd    vdd sg13_lv_pmos w=0.15u l=0.5u   $ power-down clamp, as XMnr7

* ------------------------------------------------------------------------------
* wire load
* ------------------------------------------------------------------------------
XCW1  pdb       vss cparasitic c=5f
XCW2  stack_top vss cparasitic c=5f
XCW3  stack_mid vss cparasitic c=5f
XCW4  stack_bot vss cparasitic c=5f
XCW5  sink_bias vss cparasitic c=5f
XCW6  neg_i     vss cparasitic c=5f
XCW7  pos_i     vss cparasitic c=5f
XCW8  fold_i    vss cparasitic c=5f
XCW9  neg_q     vss cparasitic c=5f
XCW10 pos_q     vss cparasitic c=5f
XCW11 fold_q    vss cparasitic c=5f
XCW12 vcmp      vss cparasitic c=5f
XCW13 rfold     vss cparasitic c=5f
XCW14 rfold_sw  vss cparasitic c=5f
XCW15 tap_845   vss cparasitic c=5f
XCW16 tap_855   vss cparasitic c=5f
XCW17 tap_945   vss cparasitic c=5f
XCW18 tap_955   vss cparasitic c=5f
XCW19 tap_1045  vss cparasitic c=5f
XCW20 tap_1055  vss cparasitic c=5f
XCW21 near      vss cparasitic c=5f
XCW22 near_b    vss cparasitic c=5f
XCW23 low_b     vss cparasitic c=5f
XCW24 high      vss cparasitic c=5f
XCW25 floor     vss cparasitic c=5f
XCW26 ok        vss cparasitic c=5f
XCW27 bad       vss cparasitic c=5f
XCW28 near_1    vss cparasitic c=5f
XCW29 near_2    vss cparasitic c=5f
XCW30 good_1    vss cparasitic c=5f
XCW31 good_2    vss cparasitic c=5f
XCW32 good_3    vss cparasitic c=5f
XCW33 low       vss cparasitic c=5f
XCW34 high_b    vss cparasitic c=5f
XCW35 det_ab    vss cparasitic c=5f
XCW36 low_i     vss cparasitic c=5f
XCW37 mid_i     vss cparasitic c=5f
XCW38 low_q     vss cparasitic c=5f
XCW39 mid_q     vss cparasitic c=5f
XCW40 iref_low  vss cparasitic c=5f
XCW41 r7_mid    vss cparasitic c=5f
XCW42 fsm_i     vss cparasitic c=5f
XCW43 fsw_i     vss cparasitic c=5f
XCW44 fsm_q     vss cparasitic c=5f
XCW45 fsw_q     vss cparasitic c=5f
XCW46 rfold_m   vss cparasitic c=5f
XCW47 flt_1     vss cparasitic c=5f
XCW48 cmp_in    vss cparasitic c=5f
XCW49 sn_i      vss cparasitic c=5f
XCW50 sn_q      vss cparasitic c=5f
.ends amp_detector
