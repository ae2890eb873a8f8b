# ==============================================================================
# osc.py  figures of the osc bench from its raw file
# ==============================================================================
import math
import sys
from dataclasses import dataclass

import numpy as np

from meas import post, signal

RAW_NAME = "osc.raw"
TRACES = ("v(pd)", "v(ready)", "v(timeout)", "v(dvdd)",
          "i(vouti)", "i(voutq)", "i(vdda)", "i(vmeter_iref)")

SETTLED_WINDOW = 10e-6
MIN_CYCLES     = 5
STEP_SPAN      = 40e-6
STEP_TAIL      = 10e-6
STEP_MIN_RISE  = 0.03          # smallest relative iref rise taken as the step
STEP_SMOOTHING = 1e-6          # median filter length on the iref meter
STEP_GRID      = 20000
PLATEAU        = 5e-6

# READY needs at least 12 cycles of the 2 MHz clock after a release, so a release
# that pd ends sooner is noted and not timed.
FASTEST_WAKE   = 6e-6

# The step is found at the middle of its ramp, so a run that stops exactly 40 us
# after the nominal step is taken as long enough when it falls short by this much.
STEP_SLACK     = 0.5e-6

SETTLED_FIGURES = (("amp_ua", 2), ("iq_imbalance_pct", 1), ("freq_mhz", 1),
                   ("quad_err_deg", 1), ("thd_pct", 2), ("idd_ua", 1))

# harmonics named in the notes of the settled window
NOTED_HARMONICS = (2, 3)


class MeasureError(Exception):
    """The data does not hold the bench's timeline."""


class Report:
    def __init__(self):
        self.lines = []
        self.figures = []

    def figure(self, name, value):
        value = float(value)
        self.figures.append((name, value))
        self.lines.append(f"{name} = {value:.6g}")

    def note(self, text):
        self.lines.append(f"# {text}")


def _window(waves, start, end):
    keep = (waves.time >= start) & (waves.time <= end)
    return waves.time[keep], {name: wave[keep] for name, wave in waves.traces.items()}


# ---- iref step -------------------------------------------------------------------

@dataclass
class Step:
    instant: float
    ratio: float


def find_step(time, meter, report):
    """The +10 % iref step, or None when the meter shows none."""
    grid = np.linspace(time[0], time[-1], STEP_GRID)
    level = np.interp(grid, time, np.abs(meter))
    spacing = grid[1] - grid[0]
    half = max(1, int(round(STEP_SMOOTHING / spacing / 2)))
    padded = np.concatenate((np.full(half, level[0]), level, np.full(half, level[-1])))
    smooth = np.median(np.lib.stride_tricks.sliding_window_view(padded, 2 * half + 1), axis=1)

    after = np.median(smooth[grid >= grid[-1] - PLATEAU])
    below = np.flatnonzero(smooth < (1 - STEP_MIN_RISE) * after)
    if after <= 0 or below.size == 0:
        report.note("no iref step found in the iref meter current")
        return None
    last_low = grid[below[-1]]
    before = np.median(smooth[(grid >= last_low - PLATEAU) & (grid <= last_low)])
    if before < 0.5 * after:
        report.note(f"no iref step found: the meter rises from {before * 1e6:.4f} uA "
                    f"to {after * 1e6:.4f} uA, more than a step")
        return None

    rising, _ = signal.edges(grid, smooth, 0.5 * (before + after))
    if rising.size == 0:
        report.note("no iref step found in the iref meter current")
        return None
    step = Step(instant=float(rising[-1]), ratio=float(after / before))
    report.note(f"iref step at {post.us(step.instant)}: {before * 1e6:.4f} uA before, "
                f"{after * 1e6:.4f} uA after ({(step.ratio - 1) * 100:.2f} percent)")
    return step


# ---- releases and wake-up -----------------------------------------------------------

@dataclass
class Release:
    instant: float
    end: float
    interrupted: bool
    ready_at_release: bool
    ready: float = None


def find_releases(time, threshold, ready, pd_rise, pd_fall, ready_rise):
    found = []
    for instant in pd_fall:
        later_pd = pd_rise[pd_rise > instant]
        end = float(later_pd[0]) if later_pd.size else float(time[-1])
        release = Release(instant=float(instant), end=end, interrupted=bool(later_pd.size),
                          ready_at_release=signal.level_at(time, ready, instant)
                          > signal.level_at(time, threshold, instant))
        inside = ready_rise[(ready_rise > instant) & (ready_rise < end)]
        if inside.size and not release.ready_at_release:
            release.ready = float(inside[0])
        found.append(release)
    return found


def wake_peaks(waves, releases, report):
    """Largest output current, I or Q, from each timed release to its READY."""
    for release in releases:
        if release.ready_at_release or release.ready is None:
            continue
        time, traces = _window(waves, release.instant, release.ready)
        peaks = {name: float(np.max(np.abs(traces[name]))) for name in ("i(vouti)", "i(voutq)")}
        worst = max(peaks, key=peaks.get)
        report.note(f"release at {post.us(release.instant)}: largest output before READY on "
                    f"{worst}")
        report.figure("wake_peak_ua", peaks[worst] * 1e6)


def wake_figures(releases, report):
    for release in releases:
        if release.ready_at_release:
            report.note(f"release at {post.us(release.instant)}: READY already high at release, "
                        f"no wake-up to time")
            report.figure("wake_us", math.nan)
        elif release.ready is not None:
            report.note(f"release at {post.us(release.instant)}, READY rose at {post.us(release.ready)}")
            report.figure("wake_us", (release.ready - release.instant) * 1e6)
        elif release.interrupted and release.end - release.instant < FASTEST_WAKE:
            report.note(f"release at {post.us(release.instant)} interrupted by pd rising at "
                        f"{post.us(release.end)}, sooner than READY can rise")
        elif release.interrupted:
            report.note(f"release at {post.us(release.instant)}: READY did not rise before pd "
                        f"rose at {post.us(release.end)}")
            report.figure("wake_us", math.nan)
        else:
            report.note(f"release at {post.us(release.instant)}: READY never rose before the end "
                        f"of the data")
            report.figure("wake_us", math.nan)


# ---- settled windows --------------------------------------------------------------------

def settled_window(time, step, report):
    """The 10 us before the iref step, where the reference is its nominal 1 uA.

    The window after the step runs at a 1.1 uA reference and serves only the
    step residual, so the settled figures are not taken there.
    """
    if step is None:
        report.note("no window before the iref step, so its figures are not measured")
        return None
    if step.instant - SETTLED_WINDOW < time[0]:
        report.note("the iref step comes too early for a settled window before it")
        return None
    return (step.instant - SETTLED_WINDOW, step.instant)


def settled_figures(waves, window, report):
    if window is None:
        for name, count in SETTLED_FIGURES:
            for _ in range(count):
                report.figure(name, math.nan)
        return

    start, end = window
    time, traces = _window(waves, start, end)
    wave_i, wave_q = traces["i(vouti)"], traces["i(voutq)"]
    supply = -traces["i(vdda)"]
    report.note(f"settled window {post.us(start)} to {post.us(end)}")
    if np.any(traces["v(ready)"] < traces["v(dvdd)"] / 2):
        report.note("READY is not high over the whole settled window")

    def attempt(name, compute):
        try:
            report.figure(name, compute())
        except signal.SignalError as error:
            report.note(f"{name} not measured in this window: {error}")
            report.figure(name, math.nan)

    def supply_mean():
        crossings = signal.whole_cycles(time, wave_i, MIN_CYCLES)
        return signal.mean_between(time, supply, crossings[0], crossings[-1]) * 1e6

    def imbalance():
        amp_i = signal.amplitude(time, wave_i, MIN_CYCLES)
        amp_q = signal.amplitude(time, wave_q, MIN_CYCLES)
        return abs(amp_i - amp_q) / (0.5 * (amp_i + amp_q)) * 100

    def note_harmonics(label, wave):
        try:
            found = signal.spectrum(time, wave, MIN_CYCLES)
        except signal.SignalError as error:
            report.note(f"harmonics of {label} not measured: {error}")
            return
        fundamental = found.harmonic(1)
        parts = [f"H{order} {100 * np.sqrt(found.harmonic(order) / fundamental):.3f} %"
                 for order in NOTED_HARMONICS]
        crossings = signal.whole_cycles(time, wave, MIN_CYCLES)
        mean = signal.mean_between(time, wave, crossings[0], crossings[-1])
        report.note(f"{label} harmonics {', '.join(parts)}, mean {mean * 1e6:+.4f} uA")

    attempt("amp_ua", lambda: signal.amplitude(time, wave_i, MIN_CYCLES) * 1e6)
    attempt("amp_ua", lambda: signal.amplitude(time, wave_q, MIN_CYCLES) * 1e6)
    attempt("iq_imbalance_pct", imbalance)
    attempt("freq_mhz", lambda: signal.frequency(time, wave_i, MIN_CYCLES) / 1e6)
    attempt("quad_err_deg", lambda: signal.quadrature_error(time, wave_i, wave_q, MIN_CYCLES))
    attempt("thd_pct", lambda: signal.thd(time, wave_i, MIN_CYCLES))
    attempt("thd_pct", lambda: signal.thd(time, wave_q, MIN_CYCLES))
    attempt("idd_ua", supply_mean)
    note_harmonics("iout_i", wave_i)
    note_harmonics("iout_q", wave_q)


def envelope_level(waves, start, end):
    """Mean per-cycle envelope over whole cycles in [start, end]."""
    time, traces = _window(waves, start, end)
    envelope = signal.cycle_envelope(time, traces["i(vouti)"], traces["i(voutq)"], MIN_CYCLES)
    return float(np.mean(envelope.value))


# ---- envelope after READY -------------------------------------------------------------

def ready_amplitude_error(waves, release, step, report):
    """Largest distance of the envelope from its settled value, READY to segment end."""
    end = release.end
    if step is not None and release.ready < step.instant < end:
        end = step.instant
    settled = max(end - SETTLED_WINDOW, release.ready)
    report.note(f"envelope judged from READY at {post.us(release.ready)} to {post.us(end)}, "
                f"settled from {post.us(settled)}")
    try:
        time, traces = _window(waves, release.ready, end)
        envelope = signal.cycle_envelope(time, traces["i(vouti)"], traces["i(voutq)"])
        tail = envelope.value[envelope.start >= settled]
        if tail.size < MIN_CYCLES:
            raise signal.SignalError(f"need {MIN_CYCLES} whole cycles in the settled part, "
                                     f"found {tail.size}")
    except signal.SignalError as error:
        report.note(f"envelope after READY not measured: {error}")
        report.figure("ready_amp_err_pct", math.nan)
        return
    level = float(np.mean(tail))
    deviation = np.abs(envelope.value - level) / level * 100
    worst = int(np.argmax(deviation))
    report.note(f"envelope {level * 1e6:.4f} uA settled, {envelope.value.size} cycles, "
                f"largest distance in the cycle at {post.us(envelope.start[worst])}")
    report.figure("ready_amp_err_pct", deviation[worst])


# ---- amplitude step ------------------------------------------------------------------

def step_residual(waves, step, before, report):
    if step is None or before is None:
        report.figure("step_residual_pct", math.nan)
        return
    if waves.time[-1] < step.instant + STEP_SPAN - STEP_SLACK:
        report.note(f"data ends {post.us(waves.time[-1] - step.instant)} after the iref step, "
                    f"short of {post.us(STEP_SPAN)}")
        report.figure("step_residual_pct", math.nan)
        return

    try:
        level = envelope_level(waves, *before)
    except signal.SignalError as error:
        report.note(f"envelope before the iref step not measured: {error}")
        report.figure("step_residual_pct", math.nan)
        return

    end = min(step.instant + STEP_SPAN, waves.time[-1])
    start = end - STEP_TAIL
    time, traces = _window(waves, start, end)
    if np.any(traces["v(ready)"] < traces["v(dvdd)"] / 2):
        report.note(f"READY is not high over the whole step window {post.us(start)} to {post.us(end)}")
    try:
        envelope = signal.cycle_envelope(time, traces["i(vouti)"], traces["i(voutq)"], MIN_CYCLES)
    except signal.SignalError as error:
        report.note(f"envelope after the iref step not measured: {error}")
        report.figure("step_residual_pct", math.nan)
        return
    size = level * (step.ratio - 1)
    spread = float(np.max(envelope.value) - np.min(envelope.value))
    report.note(f"step window {post.us(start)} to {post.us(end)}, {envelope.value.size} cycles, "
                f"envelope {level * 1e6:.4f} uA before and {np.mean(envelope.value) * 1e6:.4f} uA "
                f"after the step")
    report.figure("step_residual_pct", spread / size * 100)


# ---- whole bench ---------------------------------------------------------------------

def analyse(waves):
    report = Report()
    time = waves.time
    dvdd = waves["v(dvdd)"]
    if np.min(dvdd) <= 0:
        raise MeasureError("v(dvdd) is not positive, so no logic level can be read")
    threshold = dvdd / 2
    pd_rise, pd_fall = signal.edges(time, waves["v(pd)"], threshold)
    ready_rise, ready_fall = signal.edges(time, waves["v(ready)"], threshold)
    timeout_rise, _ = signal.edges(time, waves["v(timeout)"], threshold)
    report.note(f"data {post.us(time[0])} to {post.us(time[-1])}, {time.size} points")
    if pd_fall.size == 0:
        raise MeasureError("no power-down release: pd never falls in the data")
    for instant in timeout_rise:
        report.note(f"timeout rose at {post.us(instant)}")
    for instant in ready_fall:
        report.note(f"READY fell at {post.us(instant)}")

    step = find_step(time, waves["i(vmeter_iref)"], report)
    releases = find_releases(time, threshold, waves["v(ready)"], pd_rise, pd_fall, ready_rise)
    wake_figures(releases, report)
    wake_peaks(waves, releases, report)

    window = settled_window(time, step, report)
    settled_figures(waves, window, report)

    judged = [release for release in releases if release.ready is not None]
    if not judged:
        report.note("READY never rose after a release, so no envelope after READY exists")
        report.figure("ready_amp_err_pct", math.nan)
    for release in judged:
        ready_amplitude_error(waves, release, step, report)

    step_residual(waves, step, window, report)
    return report


def main():
    return post.main(lambda waves: analyse(waves).lines, RAW_NAME, TRACES, (MeasureError,))


if __name__ == "__main__":
    sys.exit(main())
