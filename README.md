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

RESULTS_TABLE

## 4 Use

The project needs the `signoff` command (the project's sign-off; only a run that
ends in SIGNOFF PASS is signed off), ngspice 45 with XSPICE and the Icarus d_cosim
shim, Icarus Verilog 13 built with libvvp, yosys with read_slang, GNU make, a
Python 3 with venv, and the IHP SG13G2 kit under PDK_ROOT. `make` builds the
sequencer image for d_cosim, the Python environment (build/venv, from
requirements.txt) and the gm/ID tables of sizing/gmid.py.

Two commands set up and run the design:

```
make typ      # the whole circuit at the typical corner (osc bench, about 10 minutes)
make check    # the tests: pytest, then signoff run on signoff/quadosc.toml, then the pending list
```

`make check` is the command that CI runs (.ci/run). A single bench at one corner
runs with `make bench BENCH=pair_ac CORNER=slow`.

## 5 Files

The sources are laid out as follows.

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: mcbta, osc_core, cgm_bias, amp_detector, agc, level_shifter, por, and the top level quadosc |
| rtl/ | wake_sequencer.sv, its d_cosim wrapper and the make rules of its Icarus image |
| benches/ | plain ngspice decks: osc, pair_ac, pd, loops, bias_start, shifter, por_start, detector, agc |
| meas/ | Python measurement of the osc bench (zero crossings, I/Q phase, per-cycle envelope, THD) |
| sizing/ | gm/ID tables built in ngspice |
| tests/ | pytest tests of meas and of the sequencer; tests/cases holds generated garbled raw files and their generator; tests/faults the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and a note on each design failure |
