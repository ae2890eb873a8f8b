# ==============================================================================
# agc_fast.py  figures of the agc_fast bench from its raw file
# ==============================================================================
# The bench holds the AGC at its fast speed, lets the oscillator grow and steps
# iref by 2 %. The envelope is sqrt(var I + var Q) over a sliding window of one
# period, read every 20 ns. Figures:
#   grow_ring_pct       envelope peak to peak in the 10 us before the step, in % of
#                       its mean: what is left of the ringing after growth
#   fast_ring_pct       envelope peak to peak from 20 to 30 us after the step, in %
#                       of its mean: ringing that does not die
#   fast_overshoot_pct  largest excursion past the new level in the 20 us after
#                       the step, in % of the step. The integrator and its zero
#                       make a loop of type two, whose step overshoots at any
#                       margin, so this figure is printed and not read as damping.
# The one-period window attenuates a ringing at 300 kHz by about a seventh.
import sys

import numpy as np

from meas import post, signal

RAW_NAME = "agc_fast.raw"
TRACES = ("i(vouti)", "i(voutq)", "i(vmeter_iref)")
GRID = 20e-9
BEFORE = 10e-6          # settled window before the step
AFTER = 20e-6           # overshoot window after the step
LATE = (20e-6, 30e-6)   # late window after the step
MIN_STEP = 0.01         # smallest relative envelope step taken as a step response
STEP_FRACTION = 0.01    # relative iref rise that marks the step


class MeasureError(Exception):
    """The data does not hold the bench's timeline."""


def find_step(time, meter):
    """Instant at which iref rises by half its step."""
    low = abs(meter[0])
    high = abs(meter[-1])
    if high < low * (1 + STEP_FRACTION):
        raise MeasureError(f"iref does not step up: {low:.4g} A at the start, {high:.4g} A at the end")
    above = np.flatnonzero(np.abs(meter) > 0.5 * (low + high))
    return float(time[above[0]])


def analyse(waves):
    time = waves.time
    step = find_step(time, waves["i(vmeter_iref)"])
    if step - BEFORE < time[0] or step + LATE[1] > time[-1]:
        raise MeasureError("the data does not reach from 10 us before the step to 30 us after it")
    before = (time >= step - BEFORE) & (time <= step)
    period = 1.0 / signal.frequency(time[before], waves["i(vouti)"][before])
    grid = np.arange(step - BEFORE + period, step + LATE[1] - period, GRID)
    envelope = signal.sliding_envelope(time, waves["i(vouti)"], waves["i(voutq)"], period, grid)

    lines = [f"# step at {step * 1e6:.3f} us, period {period * 1e9:.2f} ns"]
    settled = grid <= step - period / 2
    level0 = float(np.mean(envelope[settled]))
    grow_ring = 100 * float(np.ptp(envelope[settled])) / level0

    late = (grid >= step + LATE[0]) & (grid <= step + LATE[1] - period)
    level1 = float(np.mean(envelope[late]))
    late_ring = 100 * float(np.ptp(envelope[late])) / level1
    rise = level1 - level0
    lines.append(f"# envelope {level0 * 1e6:.4f} uA before the step, {level1 * 1e6:.4f} uA 20 to 30 us after")
    if rise < MIN_STEP * level0:
        raise MeasureError(f"the envelope rose by {100 * rise / level0:.2f} % only, too little to read a step response")

    response = (grid > step) & (grid <= step + AFTER)
    overshoot = (float(np.max(envelope[response])) - level1) / rise
    lines.append(f"grow_ring_pct = {grow_ring:.6g}")
    lines.append(f"fast_ring_pct = {late_ring:.6g}")
    lines.append(f"fast_overshoot_pct = {100 * overshoot:.6g}")
    return lines


def main():
    return post.main(analyse, RAW_NAME, TRACES, (signal.SignalError, MeasureError))


if __name__ == "__main__":
    sys.exit(main())
