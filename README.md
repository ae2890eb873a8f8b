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
1.32 V.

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

Every figure below comes from the CI run of commit 8cbaa88 (`.ci/run` on a clean clone
with an empty HOME, which runs
`signoff run signoff/quadosc.toml` on the schematic of every block, sequencer in
Icarus through d_cosim); none comes from a model or an extracted layout, as neither
exists yet. The corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, R and C
wcs) and fast (ff, 1.32 V, 85 C, R and C bcs). The run ends in SIGNOFF OPEN: every
failed item is on signoff/pending, so the design is not signed off.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| amp_typ, amp (uA, I and Q) | 0.9 to 1.1 (typ), 0.8 to 1.2 | 0.985, 0.972 | 0.992, 0.952 | 0.977, 0.906 | met |
| freq (MHz) | 0.6 to 1.4 | 1.008 | 0.834 | 1.204 | met |
| quad (deg) | -3 to 3 | 0.16 | 0.42 | -0.44 | met |
| quad_mm (deg, 3 sigma of 30 samples, pair_ac) | -3 to 3 | 0.40 | | | met |
| thd (%, I and Q) | at most 2 | 0.60, 0.77 | 0.83, 1.61 | 1.47, 2.23 | missed at fast |
| wake (us, three releases) | at most 50 | 33.6 to 34.0 | 40.0 to 40.6 | 31.6 to 32.0 | met |
| wake_amp (%) | at most 10 | 1.2 to 1.7 | 0.2 to 1.2 | 6.3 to 6.9 | met |
| idd_active (uA) | at most 60 | 51.6 | (35.9) | (73.2) | met |
| idd_pd (nA, dvdd 1.08 and 1.32 V) | at most 200 | | | 117.5 | met |
| agc_step (%) | at most 10 | 0.12 | 2.96 | 0.70 | met |
| loop_pm (deg, all-pass loop) | at least 45 | 92.6 | | | met |
| bias_start (us) | at most 5 | | 1.12 (worst) | | met |
| loop_start (GROW, 30 samples, pair_ac) | at least 1 | 1.24 (worst) | not run (pair_ac_slow) | 1.20 (worst) | met at typ and fast |
| trim_low, trim_high (30 samples, pair_ac) | at most 1, at least 1 | 0.80, 1.28 (worst) | not run (pair_ac_slow) | 0.71, 1.24 (worst) | met at typ and fast |
| ready_mm (us, 5 whole-circuit mismatch samples) | at most 50 | 21.1 to 49.6 | | | met |
| ready_mm_amp (%, 5 to 8 us after READY, 5 samples) | at most 10 | 4.6 to 25.7 | | | missed on 2 of 5 |
| shifter_delay (ns, supplies apart, -40 and 85 C) | at most 10 | | 2.79 (worst) | | met |
| por_width (us) | at least 1 | | | 4.33 (worst) | met |
| model_freq, agc_pm | | | | | not built |
| sequencer_bench, sequencer_reset, sequencer_slack, sequencer_route | | | | | not built |

Figures in parentheses are printed but judged only at typ. The amplitude, THD,
frequency and current figures are taken over the 10 us before the +10 % iref step,
where the reference is 1 uA. Each osc run takes about 14 minutes at one corner on
this machine with the three corners in parallel, above the 10 minutes that the
plan allows, and the whole CI run took 1029 s (about 17 minutes) on 8 cores.
pair_ac takes about 9 s a sample, ready_mm about 5 minutes a sample, pd about
1 minute, and loops, bias_start, shifter and por_start a few seconds each.

## 4 Use

The project needs the `signoff` command (the project's sign-off; only a run that
ends in SIGNOFF PASS is signed off), ngspice 45 with XSPICE and the Icarus d_cosim
shim, Icarus Verilog 13 built with libvvp, yosys with read_slang, GNU make, a
Python 3 with venv, and the IHP SG13G2 kit under PDK_ROOT. `make` builds the
sequencer image for d_cosim, the Python environment (build/venv, from
requirements.txt) and the gm/ID tables of sizing/gmid.py.

Two commands set up and run the design:

```
make typ      # the whole circuit at the typical corner (osc bench, about 14 minutes)
make check    # the tests: pytest, then signoff run on signoff/quadosc.toml, then the pending list
```

`make check` is the command that CI runs (.ci/run). A single bench at one corner
runs with `make bench BENCH=pair_ac CORNER=slow`. The detector, agc, levels and
iref_open benches carry no row, so signoff run skips them; they run the same way.
doc/osc_core_levels.rst gives the levels bench's table, and the quadosc design
review and coverage gives the iref_open bench's result.

## 5 Files

The sources are laid out as follows.

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: mcbta, osc_core, cgm_bias, amp_detector, agc, level_shifter, por, and the top level quadosc |
| rtl/ | wake_sequencer.sv, its d_cosim wrapper and the make rules of its Icarus image |
| benches/ | plain ngspice decks: osc, pair_ac, pd, loops, bias_start, shifter, por_start, ready_mm, detector, agc, levels, iref_open |
| meas/ | Python measurement of the osc bench (zero crossings, I/Q phase, per-cycle envelope, THD) |
| sizing/ | gm/ID tables built in ngspice |
| tests/ | pytest tests of meas and of the sequencer; tests/cases holds the generator of the garbled raw files, which each test session writes afresh and which are not committed; tests/faults the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and a note on each design failure |

## 6 Open items

THD at the fast corner is above its limit: the NMOS cascodes that feed the conveyor
inputs run in triode there (the note THD at fast from the conveyor inputs holds
the first attempt). On 2 of 5 whole-circuit mismatch samples the amplitude after
READY is more than 10 % from 1 uA. pair_ac finds no operating point for 13 of its
30 mismatch samples at slow, and the osc bench takes about 14 minutes a corner.
The Verilog-A model, the sequencer's own testbench and OpenROAD flow, the layout
of osc_core, their planted faults and the datasheet are not built, and the
crossing corners and a whole-circuit supply ramp with pd low have not been run.
signoff/pending lists each of these with its figure or reason, and CI prints that
list.
