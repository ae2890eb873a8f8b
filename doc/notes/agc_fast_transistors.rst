The AGC's fast speed on transistors
===================================

What failed
-----------
With sixteen fast fingers of ten-device copy stacks beside six normal ones, the AGC
held at its fast speed rang on transistors. The agc_fast bench (cgm_bias, the
extracted osc_core, amp_detector and agc wired as in quadosc, the sequencer's lines
driven, the fast speed held, a 2 % iref step at 40 us) left the envelope ringing
12.8 % peak to peak at typ and 7.1 % at slow 25 to 35 us after the fast speed took
over, and 4.8 % and 1.7 % 20 to 30 us after the step. Read from the envelope's
peaks after growth, the ringing decayed with a damping ratio of 0.041 at 276 kHz
at typ, 0.038 at slow and 0.125 at fast. At ff, 1.32 V, -40 C it did not decay:
the envelope swung between about 0.7 and 1.35 uA to the end of the run and the
step could not be read. The wake bench (one release, watched 80 us) gave no READY
at ff, 1.32 V, -40 C, and at ss, 1.08 V, 85 C READY rose 26.6 us after the
release and then fell and rose again (three edges). All of these are signoff sim
runs of the two benches on the design of commit 2305df1.

The model had judged the same loop at 52.0, 47.7 and 56.3 degrees (agc_pm, sign-off
run of commit fc82b0d), so agc_pm did not see the fault.

Cause
-----
- The fast speed's gain: sixteen fast fingers put the fast crossover near a
  quarter of the oscillation frequency.
- Lag that the model did not have. The model bench took the OTA's
  transconductance at 1 kHz. An AC run of the agc block to 1 MHz (the model
  bench's agc deck at typ) showed the OTA's output current 15.1 degrees late at
  100 kHz at the normal speed and 14.3 at the fast one: each copy leg is a stack
  of ten 2 um devices under a 10 um cascode, and a channel 20 um long at a few nA
  carries its current late. vref reaches the OTA through a pole that the detector
  bench reads as 0.26 us at typ, which the model also lacked. What remained,
  about 0.3 us from the detector and the core's envelope response, no block bench
  shows.
- The model bench's cards lost their first parameter: ngspice drops an OSDI
  model's first parameter when it follows the parenthesis directly, so itail1
  (and amp0 in the loop module) always took their defaults.

Attempts
--------
1. Fast legs cut from sixteen fingers to six, and to eight, nothing else changed
   (copies of the design, not committed). The ringing after growth fell to 0.9 %
   or less at every corner and ff, -40 C, and the wake bench gave READY once,
   28.6 us at ff, -40 C, 27.6 us at ss, 85 C and 22.6 us at slow (six fingers). But
   the step at ff, -40 C still rang for three peaks at six fingers and five at
   eight, and the model with the lags below gives six fingers 28 degrees at the
   fast speed at typ. Not adopted.
2. Less gain at both speeds, ten-device stacks: four normal and two fast fingers,
   and three and one. READY came 36.1 and 43.1 us after the release at slow and
   45.6 and 51.6 us at ss, 85 C: the slow integrator mode that lifts the envelope
   into the amp_good window after GROW's undershoot lost its speed with the gain.
   Not adopted.
3. Five-device stacks (a finger copies 1/80 of the OTA diode) under 2 um cascodes,
   three normal fingers (the normal gain as before) and one fast finger (a third
   more). The OTA's lag at 100 kHz at the normal speed fell from 15.1 degrees as
   found (12.0 with two fast fingers of ten devices) to 6.2 (AC runs of the agc
   block at typ), every agc_fast figure was met and agc_pm read 49.1 to 57.7
   degrees. But in the sign-off run of commit e6204cd ready_mm missed: READY came
   51.1 us after the release on slow sample 2 (24.6 to 51.1 us at slow, 26.6 to
   42.1 at typ). The envelope sat 20 to 25 % low after GROW's undershoot and rose
   with the integrator mode, near the zero at 18 kHz, about 9 us. Three fast
   fingers instead of one brought READY at ss, 85 C from 41.6 to 26.6 us but
   gave 37 degrees in the loop module at typ.
4. Rz halved and Ci doubled (two cmim), six normal and four fast fingers: the
   same zero, and more phase from Rz's smaller own capacitance. READY on slow
   sample 2 came at 49.6 us. Not adopted.
5. Rz halved to 1.1 MOhm in three segments with Ci at 4 pF, so the zero and the
   integrator mode are twice as fast, and six normal and two fast fingers of
   five-device stacks, so each speed crosses where it did in attempt 3. In the
   sign-off run of commit c318ad6 every row was met (ready_mm 23.6 to 38.1 us at
   slow), but the THD rose from 0.75 and 0.97 % to 1.53 and 1.56 % at typ and to
   1.61 and 1.90 % at slow against 2 %: with half of Rz its own capacitance moved
   the ripple pole from about 0.5 to 1.8 MHz, and twice the gm put about twice the
   detector's ripple at f0 onto the trim in RUN. Not adopted.
6. Kept: the RUN speed of attempt 3 (three normal fingers, Rz 2.2 MOhm in six
   segments, the ripple pole near 0.5 MHz) and a fast speed that adds five fingers
   and shorts the last three segments of Rz with a transmission gate, so that in
   TRIM the loop has 8/3 of the normal gm on half of Rz: it crosses about 40 %
   above the normal speed and its zero and integrator mode are twice as fast. The
   model bench reads Rz and the ripple capacitance at each speed. On copies of the
   design: ready_mm at slow, samples 1 to 3, 23.1 to 39.6 us; agc_pm 48.2 to
   57.0 degrees at the three corners; the agc_fast step overshot 12.2 % at ff,
   -40 C.

The model
---------
The agc bench of the model bench now sweeps the OTA to 1 MHz and reads its phase at
100 kHz as two equal poles (tota_slow, tota_fast); the detector bench reads vref's
pole (tref); the model carries both, and a lag tlag on the trim path, two poles of
0.15 us, for what no bench measures. tlag was set at typ: with it, the model on
the typ card with the as-found OTA's transconductances, current limits and lags
rang after growth with a damping ratio of 0.038 at 256 kHz (transistors 0.041 at
276 kHz), and with attempt 3's parameters its step overshot 10.3 % against 11.1 %
on transistors (model_fast runs against the agc_fast bench at typ). On the as-found
card the loop module gives the fast speed -6 degrees, crossing at 251 kHz, where
agc_pm had read 52.0. For attempt 5 the model's step overshot more than the
transistors' (16.6 % against 7.2 % at typ, copies of the design). The model bench
runs the agc_fast timeline on the model beside the transistor bench, and the decks
put a space after the card's parenthesis.

Figures
-------
Sign-off run of commit 18a56a7 (signoff run of both configurations, extracted core,
SIGNOFF PASS): wake_ff_cold 26.1 us and wake_ss_hot 36.6 us, READY rising once at
both; agc_fast_grow_ring 0.18, 0.37 and 0.12 % at typ, slow and fast and 0.008 %
at ff, -40 C; agc_fast_ring under 0.008 % everywhere; agc_pm 56.2, 57.0 and 55.5
degrees at the normal speed and 50.1, 51.3 and 48.2 at the fast one; ready_mm 24.1
to 30.1 us at typ and 23.1 to 39.6 us at slow; wake 23.6 to 26.6 us; THD 0.54 to
1.28 %. On the agc_fast timeline the model's step overshot 15.9, 8.7 and 23.0 %
against 7.3, none and 13.0 % on transistors, so the model's loop is now the less
damped of the two.
