# ==============================================================================
# wake.py  figures of the wake bench from its raw file
# ==============================================================================
# The wake bench releases pd once and runs on for 80 us, so READY is watched long
# after it rises. Figures: the wake-up time to the first READY rise, the number of
# READY edges after the release (one for a READY that rises and stays), and the
# largest output before READY.
import math
import sys

import numpy as np

from meas import post, signal

RAW_NAME = "wake.raw"
TRACES = ("v(pd)", "v(dvdd)", "v(ready)", "v(timeout)", "i(vouti)", "i(voutq)")


class MeasureError(Exception):
    """The data does not hold the bench's timeline."""


def analyse(waves):
    """Return the printed lines: figures as 'name = value', notes after '#'."""
    time = waves.time
    dvdd = waves["v(dvdd)"]
    if np.min(dvdd) <= 0:
        raise MeasureError("v(dvdd) is not positive, so no logic level can be read")
    threshold = dvdd / 2
    pd_rise, pd_fall = signal.edges(time, waves["v(pd)"], threshold)
    if pd_fall.size != 1 or pd_rise.size:
        raise MeasureError(f"the bench releases pd once and never raises it again; the data has "
                           f"{pd_fall.size} falls and {pd_rise.size} rises")
    release = float(pd_fall[0])
    if signal.level_at(time, waves["v(ready)"], release) > signal.level_at(time, threshold, release):
        raise MeasureError("READY is high at the release")
    ready_rise, ready_fall = signal.edges(time, waves["v(ready)"], threshold)
    ready_rise = ready_rise[ready_rise > release]
    ready_fall = ready_fall[ready_fall > release]
    timeout_rise, _ = signal.edges(time, waves["v(timeout)"], threshold)

    lines = [f"# data {post.us(time[0])} to {post.us(time[-1])}, {time.size} points; release at {post.us(release)}"]
    for instant in ready_rise:
        lines.append(f"# READY rose at {post.us(instant)}")
    for instant in ready_fall:
        lines.append(f"# READY fell at {post.us(instant)}")
    for instant in timeout_rise:
        lines.append(f"# timeout rose at {post.us(instant)}")

    if ready_rise.size:
        wake = (ready_rise[0] - release) * 1e6
        keep = (time >= release) & (time <= ready_rise[0])
        peak = max(float(np.max(np.abs(waves[name][keep]))) for name in ("i(vouti)", "i(voutq)"))
        lines.append(f"wake_us = {wake:.6g}")
        lines.append(f"wake_peak_ua = {peak * 1e6:.6g}")
    else:
        lines.append("# READY never rose after the release")
        lines.append(f"wake_us = {math.nan}")
    lines.append(f"ready_edges = {ready_rise.size + ready_fall.size}")
    return lines


def main():
    return post.main(analyse, RAW_NAME, TRACES, (signal.SignalError, MeasureError))


if __name__ == "__main__":
    sys.exit(main())
