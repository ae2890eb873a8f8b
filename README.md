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

doc/datasheet.rst is the datasheet: every row at each corner with its limit,
margin and source, the wake-up, mismatch and crossings, power-down, the layout, the
behavioural model and the sequencer, with plots made by doc/plots.py. Its figures
come from the sign-off run of commit 18a56a7 (`signoff run` of both configurations,
on this machine, an 8-core host), in which osc_core is its extracted layout (C only)
in every whole-circuit and core bench and the other analog blocks are schematics;
signoff's table calls these figures "on the schematic" for that reason. Both
configurations ended SIGNOFF PASS with every row met; the stretch rows quad_mm_fine
and thd_low, which gate nothing, are missed. The main figures of that run are below
(corners typ, slow, fast).

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| freq (MHz) | 0.6 to 1.4 | 0.941 | 0.788 | 1.110 |
| amp (uA, I and Q) | 0.8 to 1.2 (0.9 to 1.1 at typ) | 1.010, 1.018 | 1.009, 1.000 | 0.967, 0.970 |
| iq_imbalance (%) | at most 3 | 0.78 | 0.89 | 0.34 |
| quad (deg) | -3 to 3 | 0.34 | 0.80 | -0.67 |
| quad_mm (deg, mean less and plus 3 sigma) | -3 to 3 | 0.59 to 1.33 | 1.13 to 2.16 | -0.36 to 0.26 |
| thd (%, I and Q) | at most 2 | 0.73, 0.81 | 0.86, 1.28 | 0.55, 0.54 |
| wake (us) | at most 50 | 26.1 to 26.6 | 23.6 to 25.0 | 24.6 to 25.0 |
| wake_ff_cold, wake_ss_hot (us; READY rises once) | at most 50 | | 36.6 (ss, 1.08 V, 85 C) | 26.1 (ff, 1.32 V, -40 C) |
| agc_fast_grow_ring, agc_fast_ring (%) | at most 2, at most 0.5 | 0.18, 0.008 | 0.37, 0.003 | 0.12, 0.005 (0.008, 0.004 at -40 C) |
| idd_active (uA) | at most 60 at typ | 56.8 | | |
| idd_pd (nA) | at most 200 at fast | | | 146.6 |
| model_freq (%) | -5 to 5 | 2.78 | 1.86 | 3.29 |
| agc_pm (deg, normal and fast) | at least 45 | 56.2, 50.1 | 57.0, 51.3 | 55.5, 48.2 |
| ready_mm (us, 5 samples) | at most 50 | 24.1 to 30.1 | 23.1 to 39.6 | |
| ready_mm_amp (%, 5 samples) | at most 10 | 1.1 to 5.2 | 2.7 to 5.3 | |

The sequencer's testbench passes its 42 checks and its reset test finds no unknown
output; the routed sequencer has no violation and its worst slack is 0.118 ns (hold
at fast). osc_core's own configuration passes DRC, LVS and core_quad (0.97, 2.54,
-0.67 degrees). The quadosc configuration's run, with the model image and pytest
before it, took 17 min 45 s of wall time and 100 CPU-minutes of user time.

CI (`.ci/run` on a clean clone of commit 7cca01d with an empty HOME, alone on this
machine) exited 0 in 1188 s of wall time and 106.0 CPU-minutes of user time on 8
cores, inside the specification's 30 minutes; earlier clean runs of commits 8a565be
and 403bde3 took 1396 s and 126.7 CPU-minutes, and 1253 s and 114.7 CPU-minutes.
The CPU time is above the 80 CPU-minutes the project had aimed at: the wake bench
(two runs of about 5 minutes of wall time) and the agc_fast bench (four runs of
about 1.5 minutes) came with the AGC change, and their time-outs are 30 minutes
each. Every run ended SIGNOFF PASS on both configurations, and its values.csv
equals that of the sign-off run above. Commits after 7cca01d change documents only.

## 4 Use

The project needs the `signoff` command (the project's sign-off; only a run that
ends in SIGNOFF PASS is signed off), ngspice 45 with XSPICE and the Icarus d_cosim
shim, Icarus Verilog 13 built with libvvp, OpenVAF (as `openvaf`), yosys with
read_slang, Magic, OpenROAD with the OpenROAD-flow-scripts under FLOW_HOME (default
/opt/orfs/flow), a Python with the klayout module ($PYTHON_EXE, default
/opt/eda/bin/python3), GNU make, a Python 3 with venv, and the IHP SG13G2 kit under
PDK_ROOT. `make` builds the sequencer image for d_cosim, the Verilog-A model
(build/model/quadosc.osdi), the Python environment (build/venv, from
requirements.txt), the gm/ID tables of sizing/gmid.py and the layout of osc_core
(build/gds/osc_core.gds).

```
make typ            # the layout, then the whole circuit at the typical corner (osc bench)
make check          # pytest, the own rule check, signoff run on each configuration, the pending list
make bench BENCH=pair_ac CORNER=slow   # the layout, then one bench at one corner
make layout-png     # doc/osc_core_layout.png from the drawn core
make plots RUN=build/signoff/quadosc   # the datasheet's plots from a sign-off run
make sweeps         # wake-up sweeps of the model over supplies, bias and iref, outside CI
make flow           # the sequencer through the stock OpenROAD flow, into build/flow
make crossings      # block benches at the crossing corners and the supply ramps, outside CI
make pair_ac_guess  # new starting guess of pair_ac after a change to the core or its bias
```

`make check` is the command that CI runs (.ci/run). signoff runs
signoff/osc_core.toml (the drawn core: DRC, LVS, extraction, core_quad, the layout
fault) and signoff/quadosc.toml (every row of the specification: the whole circuit
on transistors, the model bench, the sequencer's testbench and flow, and three
faults: a start-up capacitor tied to the wrong rail, the first half of the AGC's
zero resistor drawn as one segment, and a re-kick that no longer kicks). The wake
bench watches one release for 80 us at the far crossings of the corners, and the
agc_fast bench holds the AGC at its fast speed on transistors. The detector, agc,
levels, iref_open and supply_ramp benches carry no row, so signoff run skips them;
they run with `make bench`.

## 5 Files

The sources are laid out as follows.

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: mcbta.spice (the subcircuits mcbta, mcbta_n and mcbta_z: the MCBTA core, its conveyor copy into n, used by MCBTA1 alone, and an output copy), osc_core, cgm_bias, amp_detector, agc, level_shifter, por, and the top level quadosc |
| layout/ | osc_core.py (the drawing of the core), plot.py (its picture), rule_check.py (LU.b and wide-metal spacing) |
| rtl/ | wake_sequencer.sv, its d_cosim wrapper and the make rules of its Icarus image |
| model/ | quadosc.va, the Verilog-A model of the macro and of its AGC loop in the envelope domain |
| flow/ | the OpenROAD flow configuration, constraints and timing script of the sequencer |
| benches/ | plain ngspice decks; tools.py, shared by the command benches for tool runs, compiles and fatal log lines; the model bench (model.py and its decks in benches/model/); the sequencer's testbench, reset test and flow script; the wake-up sweeps; the crossing configuration and script; the pair_ac starting-guess generator |
| meas/ | Python post scripts of the osc, wake and agc_fast benches (zero crossings, I/Q phase, per-cycle and sliding envelopes, spectrum, THD, READY edges) and their shared entry |
| sizing/ | gm/ID tables built in ngspice |
| tests/ | pytest tests of meas, the plots, the sequencer and the rule check; tests/cases holds the generators of the garbled raw files and of the rule-check layouts, which each test session writes afresh; tests/faults the planted faults |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet with its plots (doc/plots, made by doc/plots.py) and its row table (datasheet_rows.rst, made by doc/datasheet_tables.py), the model sweeps, the design review table, the crossing runs, the core's DC levels, the layout picture, and in doc/notes a note on each design failure and its attempts (among them THD, the detector copies, the pd bench's operating point and the output peak before READY) |

## 6 Open items

Every row is met in the run of commit 18a56a7. signoff/pending, which CI prints,
holds six items:

- wake_peak: the largest output before READY in the run's osc bench is 9.3 to
  9.6 uA at typ, 6.0 to 6.3 uA at slow and 12.9 to 13.0 uA at fast against the
  project's budget of 1.5 uA, so its row is not added. An analog release of GROW
  was tried on a copy of the design and not adopted (doc/notes/wake_peak.rst).
- four_phase_outputs: not built; the specification names them as later work.
- band_100k_to_1m: the tunable band from 100 kHz to 1 MHz is not built either.
- thd_budget, quad_mm_budget and idd_active_budget: the project's budgets for THD
  under 0.5 % (0.54 to 1.28 %, row thd_low), the 3-sigma quadrature band inside
  1.5 degrees (2.16 degrees at slow, row quad_mm_fine) and idd_active under 52 uA
  at typ (56.8 uA) are not met.

Quadrature within 1 degree at every corner (quad_fine), I/Q imbalance under 3 % and
wake-up under 45 us on every ready_mm sample are met.
