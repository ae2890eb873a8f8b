<!-- ======================================================================== -->
<!-- README.md  quadosc quadrature sine current source                         -->
<!-- ======================================================================== -->
# quadosc

quadosc is an analog hard macro for IHP SG13G2 that delivers two 1 MHz sine
currents of 1 uA peak, 90 degrees apart, into nodes held at 0.5 V. It is meant for
the electrode current driver and the I/Q demodulator references of a wearable
bioimpedance chip. The oscillator is a current-mode quadrature loop of two
modified current backward transconductance amplifiers (MCBTA) with grounded
C1, C2 (cap_cmim) and a grounded R1 (rppd). A constant-gm bias on rppd makes every
transconductance track 1/R, so the frequency follows 1/(R C) without trim. An AGC
holds the amplitude to an external 1 uA reference by trimming the tail current of
the second MCBTA, and a SystemVerilog sequencer wakes the macro from power-down and
raises READY once the amplitude has settled. Analog blocks use sg13_lv devices on
vdda, the sequencer runs on dvdd, and each supply may lie anywhere from 1.08 to
1.32 V. The oscillator core (two MCBTAs with C1, C2 and R1) is drawn by a KLayout
script, and every whole-circuit bench simulates its extracted layout.

## 1 Block diagram

```
                 +------------------------ osc_core ------------------------+
   kickout ----->| w1 -> MCBTA1 all-pass --------> MCBTA2 integrator ------>|--> iout_i, iout_q
                 |  ^   (R1 at p1, C1 at n1)  |    (C2 at p2, n2 quiet)     |
                 |  +-- fb2 <-----------------+------ MCBTA2 copy           |--> idet_i, idet_q
                 +----^------------------------------^----------------------+         |
                      | itail1, icm, ibias           | itail2 = fixed + grow + itrim  |
                 cgm_bias (beta multiplier)         agc <--- vdet, vref ---- amp_detector <-- iref
                      ^ kick, grow, pd               ^ agc_run, agc_fast       | amp_near, amp_good
                      |                              |                         |
        level_up <----+------------------------------+---- level_down <--------+
            ^                                                   |
   pd, clk -+-> por, wake_sequencer (dvdd, Icarus through d_cosim) -> ready, timeout
```

## 2 Pins

The macro has the following pins.

| Pin | Direction | Function |
|---|---|---|
| vdda, dvdd, vss | supply | analog and digital supplies, each 1.08 to 1.32 V, common ground |
| pd | input | power-down, high is off; also the sequencer's asynchronous reset |
| clk | input | sequencer clock, 2 MHz; needed for wake-up, READY and the timeout |
| iref | input | 1 uA amplitude reference, sunk to vss in every state |
| iout_i, iout_q | output | 1 uA peak sine currents into 0.5 V; high impedance in power-down |
| ready, timeout | output | amplitude settled; no READY within 100 us of a release |

## 3 Results

The figures below come from ``signoff sim`` runs of commit ef945e2 on this
machine (typical 8-core host): osc at each corner, ready_mm with 5 mismatch samples
at typ and slow, and the block benches at each corner. osc_core is its extracted
layout (C only) in every whole-circuit and core bench; cgm_bias, amp_detector, agc,
the shifters and the power-on reset are schematics, and the sequencer runs in
Icarus through d_cosim. pair_ac (30 samples a corner) comes from commit c210daa
with the regenerated starting guess, whose core is the same. No figure comes from a
model, which does not exist yet. The corners are typ (tt, 1.2 V, 27 C), slow (ss,
1.08 V, -40 C, R and C wcs) and fast (ff, 1.32 V, 85 C, R and C bcs).

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| amp_typ, amp (uA, I and Q) | 0.9 to 1.1 (typ), 0.8 to 1.2 | 0.977, 1.014 | 1.015, 0.944 | 0.968, 0.933 | met |
| freq (MHz) | 0.6 to 1.4 | 0.945 | 0.786 | 1.117 | met |
| quad (deg) | -3 to 3 | -1.67 | -1.17 | -2.69 | met |
| quad_mm (deg, mean less and plus 3 sigma of 30 samples, pair_ac) | -3 to 3 | -1.72, -0.90 | | | met (judged at typ) |
| core_quad (deg, core_ac, drawn core alone) | -3 to 3 | -1.32 | -0.09 | -2.53 | met |
| thd (%, I and Q) | at most 2 | 0.79, 1.34 | 1.46, 2.80 | 0.77, 1.14 | missed at slow |
| wake (us, three releases) | at most 50 | 27.1 to 27.5 | 36.0 to 38.1 | 23.6 to 24.0 | met |
| wake_amp (%) | at most 10 | 2.1 to 2.3 | 0.8 to 1.9 | 2.6 to 2.8 | met |
| idd_active (uA) | at most 60 | 55.4 | (38.7) | (76.2) | met |
| idd_pd (nA, dvdd 1.08 and 1.32 V) | at most 200 | | | 159.3 | met |
| agc_step (%) | at most 10 | 0.14 | 1.96 | 0.26 | met |
| loop_pm (deg) | at least 45 | 93.1 | 93.0 | 93.5 | met |
| bias_start (us) | at most 5 | 0.46 | 1.13 | 0.73 | met |
| loop_start, trim_low, trim_high (30 samples, worst) | at least 1, at most 1, at least 1 | | 1.23, 0.83, 1.25 (worst of all corners) | | met |
| ready_mm (us, 5 samples) | at most 50 | 24.6 to 33.1 | 25.6 to 54.6 | | missed on 1 slow sample |
| ready_mm_amp (%, 5 to 8 us after READY) | at most 10 | 3.0 to 8.5 | 3.8 to 10.3 | | missed on 1 slow sample |
| shifter_delay (ns) | at most 10 | | 2.79 (worst) | | met |
| por_width (us) | at least 1 | | | 4.38 (worst) | met |
| model_freq, agc_pm, sequencer rows | | | | | not built |

Figures in parentheses are printed but judged only at typ. The amplitude, THD,
frequency and current figures are taken over the 10 us before the +10 % iref step.
The peak output during wake-up reaches 4.9 to 5.5 uA on iout_i at typ and 3.1 to
3.8 uA at slow (ready_mm). The drawn core measures 126.7 by 260.6 um (33,009 um2)
and passes DRC, LVS and the project's own LU.b and wide-metal spacing check.

Run times, CPU (user) on this machine: osc about 8.7 minutes a corner (26.0 for
the three, trap integration, extracted core); ready_mm about 2.2 minutes a sample
(22.4 for the ten); pair_ac about 5.8 s a sample (8.7 minutes for 90); the drawn
core's own sign-off 31 s. CI (`.ci/run` on a clean clone of commit 7edd461 with an
empty HOME) exited 0 in 615 s of wall time and 57.3 CPU-minutes of user time on 8
cores, with `make crossings` running beside it on two cores; it gave the same
figures as the table above, ended SIGNOFF PASS on the drawn core and SIGNOFF OPEN
on the whole circuit, every failed item being on signoff/pending. signoff's table
calls these figures "on the schematic", since every block but osc_core is its
schematic; osc_core is simulated from the Magic extraction of its layout. A second
CI run, on a clean clone of commit 22e4dd5 (documents, the pending list and a
may_fail entry of a bench without a row changed since 7edd461), exited 0 in 617 s
of wall time and 61.2 CPU-minutes of user time, alone on the machine, with the
same verdicts. That is above the 55 CPU-minutes planned for this stage, and the
pending list says so.

## 4 Use

The project needs the `signoff` command (the project's sign-off; only a run that
ends in SIGNOFF PASS is signed off), ngspice 45 with XSPICE and the Icarus d_cosim
shim, Icarus Verilog 13 built with libvvp, yosys with read_slang, Magic, a Python
with the klayout module ($PYTHON_EXE, default /opt/eda/bin/python3), GNU make, a
Python 3 with venv, and the IHP SG13G2 kit under PDK_ROOT. `make` builds the
sequencer image for d_cosim, the Python environment (build/venv, from
requirements.txt), the gm/ID tables of sizing/gmid.py and the layout of osc_core
(build/gds/osc_core.gds).

```
make typ            # the whole circuit at the typical corner (osc bench)
make check          # pytest, the own rule check, signoff run on each configuration, the pending list
make bench BENCH=pair_ac CORNER=slow
make layout-png     # doc/osc_core_layout.png from the drawn core
make crossings      # block benches at the crossing corners and the supply ramps, outside CI
make pair_ac_guess  # new starting guess of pair_ac after a change to the core or its bias
```

`make check` is the command that CI runs (.ci/run). signoff runs
signoff/osc_core.toml (the drawn core: DRC, LVS, extraction, core_quad, the layout
fault) and signoff/quadosc.toml (every row of the specification on the whole
circuit). The detector, agc, levels, iref_open and supply_ramp benches carry no
row, so signoff run skips them; they run with `make bench`.

## 5 Files

The sources are laid out as follows.

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: mcbta, osc_core, cgm_bias, amp_detector, agc, level_shifter, por, and the top level quadosc |
| layout/ | osc_core.py (the drawing of the core), plot.py (its picture), rule_check.py (LU.b and wide-metal spacing) |
| rtl/ | wake_sequencer.sv, its d_cosim wrapper and the make rules of its Icarus image |
| benches/ | plain ngspice decks, the crossing configuration and its script, the pair_ac starting-guess generator |
| meas/ | Python measurement of the osc bench (zero crossings, I/Q phase, per-cycle envelope, THD) |
| sizing/ | gm/ID tables built in ngspice |
| tests/ | pytest tests of meas, the sequencer and the rule check; tests/cases holds the generators of the garbled raw files and of the rule-check layouts, which each test session writes afresh; tests/faults the planted faults |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | the design review table, the crossing runs, the core's DC levels, the layout picture and a note on each design failure |

## 6 Open items

THD at slow is above its limit on the drawn core (2.80 % on iout_q), after three
recorded attempts that mended fast. On one of the five whole-circuit mismatch
samples at slow READY rises 54.6 us after the release and the amplitude after it is
10.3 % from 1 uA. The pd bench finds no operating point at slow with dvdd at
1.08 V, outside CI. The Verilog-A model, the sequencer's own testbench and flow,
their faults and the datasheet are not built. signoff/pending lists each of these
with its figure or reason, and CI prints that list.
