// ==============================================================================
// quadosc.va  behavioural model of the quadrature oscillator macro
// ==============================================================================
// Continuous time only: OpenVAF compiles cross, timer, transition and absdelay
// but gets them wrong, so every switch below is a smooth tanh step and every
// comparator a state node with positive feedback.

`include "disciplines.vams"
`include "constants.vams"

// ---- shared helpers ------------------------------------------------------------
`define STEP(x, width)  (0.5 * (1.0 + tanh((x) / (width))))
`define LOGIC(v)        `STEP((v) - 0.5 * vlogic, 0.02 * vlogic)

// ==============================================================================
// quadosc_model  oscillator, detector, comparators, AGC and bias
// ==============================================================================
// The defaults are the typ corner as the model bench extracted it (signoff sim
// of the model bench at typ on this design); the bench passes each corner's own
// values on the model card, all but tlag, which no bench measures.
module quadosc_model(pd, kick, grow, agc_run, agc_fast, hold, iref, iout_i, iout_q, amp_near, amp_good);
    inout pd, kick, grow, agc_run, agc_fast, hold, iref, iout_i, iout_q, amp_near, amp_good;
    electrical pd, kick, grow, agc_run, agc_fast, hold, iref, iout_i, iout_q, amp_near, amp_good;

    // oscillator states; z1, z2 and the conveyor copies w1c, w2c in uA
    electrical p1, n1, p2, c2z, z1, z2, w1c, w2c, bias_on;
    // detector, reference, comparator filter and comparator states
    electrical vdet, vrf, vcmp, cmp_in, near_s, low_s, high_s;
    // AGC: the OTA's lagged output in nA, the integrator, its trim current in uA for
    // probing, and the trim path's lag in uA
    electrical ota1, ota2, vc, cap, trim, lag1, lag2;

    // ---- bias, from the cgm_bias bench ------------------------------------------
    parameter real    itail1     = 1.003e-06  from (0:inf);  // MCBTA1 tail input
    parameter real    ifix2      = 5.015e-07  from [0:inf);  // MCBTA2 fixed tail input
    parameter real    igrow2     = 8.943e-07  from [0:inf);  // added in GROW
    parameter real    ikick      = 9.972e-07  from [0:inf);  // kick current out of w1
    parameter real    tbias      = 0.5e-6     from (0:inf);  // bias start after release
    parameter real    tail_ratio = 3.0        from (0:inf);  // pair tail per tail input

    // ---- core, from the osc_core AC benches ---------------------------------------
    parameter real    r1         = 5.512e+04  from (0:inf);  // p1 to ground
    parameter real    cp1        = 9.314e-14  from [0:inf);  // p1 node
    parameter real    alpha1     = 0.9805     from (0:inf);  // conveyor 1, w to p and n
    parameter real    tauw1      = 2.473e-09  from [0:inf);  // conveyor 1 lag
    parameter real    c1         = 3.015e-12  from (0:inf);  // n1 node
    parameter real    g1         = 3.184e-07  from [0:inf);  // n1 node
    parameter real    c2         = 2.972e-12   from (0:inf);  // p2 node, through rz2
    parameter real    rz2        = 4716       from (0:inf);
    parameter real    cp2        = 0.0        from [0:inf);  // p2 node, direct (the bench folds it into c2)
    parameter real    g2         = 1.556e-07  from [0:inf);  // p2 node
    parameter real    alpha2     = 0.9697     from (0:inf);  // conveyor 2, w to p
    parameter real    tauw2      = 3.424e-09   from [0:inf);  // conveyor 2 lag
    parameter real    gm1        = 1.968e-05  from (0:inf);  // MCBTA1 at itail1
    parameter real    tau1       = 7.926e-09  from [0:inf);  // MCBTA1 excess lag
    parameter real    gm2        = 1.941e-05  from (0:inf);  // MCBTA2 at tail2_ref
    parameter real    tail2_ref  = 9.877e-07  from (0:inf);
    parameter real    gm2_exp    = 0.6144     from (0:2); // gm2 against tail current
    parameter real    tau2       = 7.556e-09  from [0:inf);  // MCBTA2 excess lag
    parameter real    kout_i     = 2.006      from (0:inf);  // iout_i per MCBTA2 loop current
    parameter real    kout_q     = 1.996        from (0:inf);  // iout_q per MCBTA1 loop current
    parameter real    ghold      = 1e-4       from (0:inf);  // precharge switches

    // ---- detector, from the amp_detector bench --------------------------------------
    parameter real    amp0       = 1.0e-6     from (0:inf);  // output amplitude of vdet0
    parameter real    vdet0      = 0.2507     from (0:inf);
    parameter real    kdet       = 2.533e+05   from (0:inf);  // vdet per A of amplitude
    parameter real    tdet       = 8.838e-08  from (0:inf);  // vdet pole
    parameter real    tcmp1      = 1.26e-06   from (0:inf);  // comparator filter poles
    parameter real    tcmp2      = 9.311e-07  from (0:inf);
    parameter real    kref       = 2.5e+05    from (0:inf);  // vref per A of iref
    parameter real    tref       = 2.628e-07  from [0:inf);  // vref pole
    parameter real    iref_floor = 0.275e-6   from [0:inf);  // no comparator output below
    parameter real near_on    = 0.855, near_off = 0.845;
    parameter real low_on     = 0.955, low_off  = 0.945;
    parameter real high_on    = 1.055, high_off = 1.045;
    parameter real    tcomp      = 50e-9      from (0:inf);  // comparator response
    parameter real    rin        = 10e3       from (0:inf);  // iref pin

    // ---- AGC, from the agc bench ---------------------------------------------------
    parameter real    gma_slow   = 1.952e-07  from (0:inf);  // OTA, normal speed
    parameter real    gma_fast   = 5.197e-07  from (0:inf);  // OTA, fast speed
    parameter real    tota_slow  = 1.875e-07  from [0:inf);  // OTA lag, normal speed
    parameter real    tota_fast  = 1.423e-07  from [0:inf);  // OTA lag, fast speed
    parameter real    ima_slow   = 1.765e-08  from (0:inf);  // OTA current limits
    parameter real    ima_fast   = 4.693e-08  from (0:inf);
    parameter real    goa        = 1.748e-10  from [0:inf);  // OTA output
    parameter real    rz         = 2.026e+06  from (0:inf);  // zero resistor, normal speed
    parameter real    rz_fast    = 1.054e+06  from (0:inf);  // zero resistor, fast speed
    parameter real    ci         = 4.352e-12  from (0:inf);  // integrating capacitor
    parameter real    cp         = 1.42e-13   from (0:inf);  // ripple capacitor, normal speed
    parameter real    cp_fast    = 8.222e-14  from (0:inf);  // ripple capacitor, fast speed
    parameter real    gt         = 2.907e-06  from (0:inf);  // V-to-I slope at the preset
    parameter real    itrim_pre  = 4.862e-07  from (0:inf);  // trim at the preset
    parameter real    itrim_max  = 1.62e-06   from (0:inf);  // trim range
    parameter real    gsw        = 1e-4       from (0:inf);  // preset switches
    // Lag from the trim current to the envelope that no block bench shows (the
    // detector's and the core's envelope response), as two poles of tlag / 2.
    // Set at typ on the agc_fast bench's transistors: the first fast speed's
    // ringing and a later one's step (note The AGC's fast speed on transistors).
    parameter real    tlag       = 0.3e-6     from [0:inf);

    // ---- sweeps and logic ---------------------------------------------------------
    parameter real    bias_scale = 1.0        from (0:inf);  // every bias current
    parameter real    dtail2     = 0.0;                   // added MCBTA2 tail input
    parameter real    vlogic     = 1.2        from (0:inf);

    real on, hold_on, kick_on, grow_on, run_on, fast_on;
    real itail2, gm2_now, itl1, itl2, i1, i2, iw;
    real amp, ii, iq, vref_now, floor_ok;
    real near_thr, low_thr, high_thr;
    real gma, ima, iota, tota, rz_now, cp_now, trim_k, trim_vs, itrim;

    analog begin
        // ---- control inputs -----------------------------------------------------
        on      = V(bias_on);
        hold_on = `LOGIC(V(hold));
        kick_on = `LOGIC(V(kick));
        grow_on = `LOGIC(V(grow));
        run_on  = `LOGIC(V(agc_run)) * (1.0 - `LOGIC(V(pd)));
        fast_on = `LOGIC(V(agc_fast));

        // bias settles after release
        I(bias_on) <+ (V(bias_on) - (1.0 - `LOGIC(V(pd)))) / 1.0;
        I(bias_on) <+ ddt(tbias * V(bias_on));

        // ---- AGC trim, smooth V-to-I through the preset point ------------------------
        trim_k  = itrim_max / itrim_pre - 1.0;
        trim_vs = itrim_max * trim_k / ((1.0 + trim_k) * (1.0 + trim_k) * gt);
        itrim   = itrim_max / (1.0 + trim_k * exp(-V(vc) / trim_vs));
        I(trim) <+ V(trim) - 1e6 * itrim;
        I(lag1) <+ V(lag1) - V(trim);
        I(lag1) <+ ddt(0.5 * tlag * V(lag1));
        I(lag2) <+ V(lag2) - V(lag1);
        I(lag2) <+ ddt(0.5 * tlag * V(lag2));

        // ---- tail currents and transconductances --------------------------------------
        itail2  = bias_scale * (ifix2 + grow_on * igrow2 + 1e-6 * V(lag2)) + dtail2;
        itail2  = max(itail2, 1e-12);
        gm2_now = gm2 * pow(itail2 / tail2_ref, gm2_exp);
        itl1    = tail_ratio * itail1 * bias_scale;
        itl2    = tail_ratio * itail2;

        // OTA pairs steer at most their tail. Both MCBTAs are the same cell, so
        // gm1 follows a bias change with MCBTA2's exponent.
        i1 = on * itl1 * tanh(gm1 * pow(bias_scale, gm2_exp) * (V(p1) - V(n1)) / itl1);
        i2 = on * itl2 * tanh(gm2_now * V(p2) / itl2);

        // excess lag of the conveyor and mirrors, z1 and z2 in uA
        I(z1) <+ V(z1) - 1e6 * i1;
        I(z1) <+ ddt(tau1 * V(z1));
        I(z2) <+ V(z2) - 1e6 * i2;
        I(z2) <+ ddt(tau2 * V(z2));

        // ---- MCBTA1, all-pass ----------------------------------------------------------
        // Both conveyors invert: w current leaves p and n.
        iw = 1e-6 * V(z2) - on * kick_on * ikick * bias_scale;
        I(w1c) <+ V(w1c) - 1e6 * alpha1 * iw;
        I(w1c) <+ ddt(tauw1 * V(w1c));
        I(p1) <+ V(p1) / r1 + ddt(cp1 * V(p1)) + on * 1e-6 * V(w1c);
        I(n1) <+ g1 * V(n1) + ddt(c1 * V(n1)) + on * 1e-6 * V(w1c) - 1e-6 * V(z1);
        I(n1, p1) <+ ghold * hold_on * V(n1, p1);

        // ---- MCBTA2, integrator ----------------------------------------------------------
        I(p2, c2z) <+ V(p2, c2z) / rz2;
        I(c2z)     <+ ddt(c2 * V(c2z));
        I(w2c)     <+ V(w2c) - alpha2 * V(z1);
        I(w2c)     <+ ddt(tauw2 * V(w2c));
        I(p2)      <+ g2 * V(p2) + ddt(cp2 * V(p2)) + on * 1e-6 * V(w2c);
        I(p2)      <+ ghold * hold_on * V(p2);

        // ---- outputs -------------------------------------------------------------------
        ii = kout_i * 1e-6 * V(z2);
        iq = kout_q * 1e-6 * V(z1);
        I(iout_i) <+ -ii;
        I(iout_q) <+ -iq;

        // ---- detector on the continuous I/Q envelope --------------------------------------
        amp = sqrt(ii * ii + iq * iq + 1e-18);
        I(vdet) <+ V(vdet) - on * (vdet0 + kdet * (amp - amp0));
        I(vdet) <+ ddt(tdet * V(vdet));
        I(vcmp) <+ V(vcmp) - V(vdet);
        I(vcmp) <+ ddt(tcmp1 * V(vcmp));
        I(cmp_in) <+ V(cmp_in) - V(vcmp);
        I(cmp_in) <+ ddt(tcmp2 * V(cmp_in));

        I(iref) <+ V(iref) / rin;
        I(vrf) <+ V(vrf) - kref * V(iref) / rin;
        I(vrf) <+ ddt(tref * V(vrf));
        vref_now = V(vrf);
        floor_ok = `STEP(V(iref) / rin - iref_floor, 0.02 * iref_floor + 1e-12);

        // ---- comparators with hysteresis ------------------------------------------------
        near_thr = vref_now * (near_on - (near_on - near_off) * V(near_s));
        low_thr  = vref_now * (low_on - (low_on - low_off) * V(low_s));
        high_thr = vref_now * (high_on - (high_on - high_off) * V(high_s));
        I(near_s) <+ V(near_s) - `STEP(V(vdet) - near_thr, 1e-4);
        I(near_s) <+ ddt(tcomp * V(near_s));
        I(low_s)  <+ V(low_s) - `STEP(V(cmp_in) - low_thr, 1e-4);
        I(low_s)  <+ ddt(tcomp * V(low_s));
        I(high_s) <+ V(high_s) - `STEP(V(cmp_in) - high_thr, 1e-4);
        I(high_s) <+ ddt(tcomp * V(high_s));

        V(amp_near) <+ vlogic * on * floor_ok * V(near_s);
        V(amp_good) <+ vlogic * on * floor_ok * V(low_s) * (1.0 - V(high_s));

        // ---- AGC error amplifier, integrating on ci with the rz zero ------------------------
        gma  = gma_slow + fast_on * (gma_fast - gma_slow);
        ima  = ima_slow + fast_on * (ima_fast - ima_slow);
        tota = tota_slow + fast_on * (tota_fast - tota_slow);
        rz_now = rz + fast_on * (rz_fast - rz);
        cp_now = cp + fast_on * (cp_fast - cp);
        iota = run_on * ima * tanh(gma * (vref_now - V(vdet)) / ima);
        I(ota1)    <+ V(ota1) - 1e9 * iota + 0.5 * tota * ddt(V(ota1));
        I(ota2)    <+ V(ota2) - V(ota1) + 0.5 * tota * ddt(V(ota2));
        I(vc)      <+ -1e-9 * V(ota2) + goa * V(vc) + cp_now * ddt(V(vc));
        I(vc, cap) <+ V(vc, cap) / rz_now;
        I(cap)     <+ ddt(ci * V(cap));
        I(vc)      <+ gsw * (1.0 - run_on) * V(vc);
        I(cap)     <+ gsw * (1.0 - run_on) * V(cap);
    end
endmodule

// ==============================================================================
// quadosc_agc_loop  the AGC loop in the envelope domain, for its phase margin
// ==============================================================================
// The oscillator becomes its envelope: a relative excess of MCBTA2's tail input
// over the oscillation condition grows the amplitude at growth per second. The
// loop is broken between trim_out (the trim current, as a voltage in uA) and
// trim_in, so that an ac run gives its gain and phase.
module quadosc_agc_loop(trim_in, trim_out, amp_out);
    inout trim_in, trim_out, amp_out;
    electrical trim_in, trim_out, amp_out;
    electrical amp, lag1, lag2, vdet, ota1, ota2, vc, cap;

    parameter real    amp0       = 1.0e-6;
    parameter real    growth     = 2.164e+12;             // 1/s of envelope per A of tail input
    parameter real    compress   = 4.759e+10;             // 1/s per A of amplitude above amp0
    parameter real    itrim0     = 4.224e-07;             // trim at the oscillation condition
    parameter real    vdet0      = 0.2507;
    parameter real    kdet       = 2.533e+05;
    parameter real    tdet       = 8.838e-08;
    parameter real    vref       = 0.25;
    parameter real    gma_slow   = 1.952e-07;
    parameter real    gma_fast   = 5.197e-07;
    parameter real    tota_slow  = 1.875e-07;
    parameter real    tota_fast  = 1.423e-07;
    parameter real    goa        = 1.748e-10;
    parameter real    rz         = 2.026e+06;
    parameter real    rz_fast    = 1.054e+06;
    parameter real    ci         = 4.352e-12;
    parameter real    cp         = 1.42e-13;
    parameter real    cp_fast    = 8.222e-14;
    parameter real    gt         = 2.907e-06;
    parameter real    itrim_pre  = 4.862e-07;
    parameter real    itrim_max  = 1.62e-06;
    parameter real    tlag       = 0.3e-6;               // as in quadosc_model
    parameter integer fast       = 0          from [0:1];

    real gma, tota, rz_now, cp_now, trim_k, trim_vs, itrim;

    analog begin
        // amplitude in uA about amp0
        I(lag1) <+ V(lag1) - V(trim_in);
        I(lag1) <+ ddt(0.5 * tlag * V(lag1));
        I(lag2) <+ V(lag2) - V(lag1);
        I(lag2) <+ ddt(0.5 * tlag * V(lag2));
        I(amp) <+ ddt(V(amp)) - 1e6 * amp0 * (growth * (1e-6 * V(lag2) - itrim0) - compress * 1e-6 * V(amp));
        V(amp_out) <+ V(amp);

        I(vdet) <+ V(vdet) - (vdet0 + kdet * 1e-6 * V(amp));
        I(vdet) <+ ddt(tdet * V(vdet));

        gma  = fast ? gma_fast : gma_slow;
        tota = fast ? tota_fast : tota_slow;
        rz_now = fast ? rz_fast : rz;
        cp_now = fast ? cp_fast : cp;
        I(ota1)    <+ V(ota1) - 1e9 * gma * (vref - V(vdet)) + 0.5 * tota * ddt(V(ota1));
        I(ota2)    <+ V(ota2) - V(ota1) + 0.5 * tota * ddt(V(ota2));
        I(vc)      <+ -1e-9 * V(ota2) + goa * V(vc) + cp_now * ddt(V(vc));
        I(vc, cap) <+ V(vc, cap) / rz_now;
        I(cap)     <+ ddt(ci * V(cap));

        trim_k  = itrim_max / itrim_pre - 1.0;
        trim_vs = itrim_max * trim_k / ((1.0 + trim_k) * (1.0 + trim_k) * gt);
        itrim   = itrim_max / (1.0 + trim_k * exp(-V(vc) / trim_vs));
        V(trim_out) <+ itrim * 1e6;
    end
endmodule
