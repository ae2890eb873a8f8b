.. ==============================================================================
.. model_sweeps.rst  wake-up of the behavioural model over its operating range
.. ==============================================================================

==============================
quadosc model wake-up sweeps
==============================

1 Runs
======

``make sweeps`` runs the model bench at typ, slow and fast and at typ with vdda at
1.08 and 1.32 V, so that each set of model parameters comes from block benches at
that corner and supply. benches/model_sweeps.py then wakes the model with the
sequencer in d_cosim for every combination of dvdd (1.08 and 1.32 V), every bias
current scaled by 0.8, 1.0 and 1.2, and iref at 0.9, 1.0 and 1.1 uA, 90 runs of
120 us. Each run is judged against the wake-up row's limits: READY within 50 us of
the release, and the envelope of the first cycle after READY within 10 % of the
envelope over the last 10 us. The final amplitude follows iref, since the detector's
reference does.

2 Results
=========

The table below comes from the sweep on commit 1d6b74e (model bench by ``signoff
sim``, the model's wake-up by ngspice with the sequencer in Icarus). Every one of the
90 runs met both limits. READY came 20.6 to 43.1 us after the release, latest at
slow with the bias currents scaled by 0.8, and the amplitude at READY was within
-6.8 to +3.6 % of its final value. The model's wake-up time is looser than its
frequency (datasheet, Section 8), so these runs show the sequencer and the AGC over
the range, not the transistors' wake-up time.

.. include:: model_sweeps_table.rst
