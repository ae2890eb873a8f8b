# ==============================================================================
# signal.py  zero crossings, phase, envelope and THD of sines
# ==============================================================================
from dataclasses import dataclass

import numpy as np

POINTS_PER_CYCLE = 256
HARMONICS = range(2, 10)
THD_BIN_SPAN = 2


class SignalError(ValueError):
    """The data cannot give the requested figure."""


@dataclass
class Envelope:
    start: np.ndarray
    end: np.ndarray
    value: np.ndarray


# ---- checks ------------------------------------------------------------------

def _check(time, *waves, points=2):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < points:
        raise SignalError(f"need at least {points} samples, got {time.size}")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise SignalError("time must be finite and strictly increasing")
    checked = []
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise SignalError("trace and time differ in length")
        if not np.all(np.isfinite(wave)):
            raise SignalError("trace holds non-finite values")
        checked.append(wave)
    return time, checked


def _need_cycles(crossings, min_cycles):
    cycles = len(crossings) - 1
    if cycles < max(min_cycles, 1):
        raise SignalError(f"need {max(min_cycles, 1)} whole cycles, found {max(cycles, 0)}")


# ---- level edges -------------------------------------------------------------

def _upward(time, wave):
    index = np.flatnonzero((wave[:-1] < 0) & (wave[1:] >= 0))
    fraction = -wave[index] / (wave[index + 1] - wave[index])
    return index, time[index] + fraction * (time[index + 1] - time[index])


def edges(time, wave, threshold):
    """Rising and falling times of wave through threshold (scalar or per sample)."""
    time, (wave,) = _check(time, wave)
    level = wave - np.broadcast_to(np.asarray(threshold, dtype=float), wave.shape)
    _, rising = _upward(time, level)
    _, falling = _upward(time, -level)
    return rising, falling


def level_at(time, wave, instant):
    return float(np.interp(instant, time, wave))


# ---- zero crossings ----------------------------------------------------------

def _armed_crossings(time, wave, hysteresis):
    half_range = 0.5 * (np.max(wave) - np.min(wave))
    if half_range <= 0:
        raise SignalError("trace is flat")
    band = hysteresis * half_range

    index, crossing = _upward(time, wave)
    state = np.zeros(wave.size)
    state[wave > band] = 1.0
    state[wave < -band] = -1.0
    marked = np.flatnonzero(state)
    if index.size == 0 or marked.size == 0:
        return crossing[:0]
    filled = state[marked]
    arming = marked[1:][(filled[:-1] < 0) & (filled[1:] > 0)]

    # last plain crossing before each armed excursion above the band
    chosen = np.searchsorted(index, arming, side="left") - 1
    chosen = chosen[chosen >= 0]
    return crossing[np.unique(chosen)]


def rising_crossings(time, wave, hysteresis=0.2):
    """Interpolated rising zero crossings after the mean of the window is removed.

    A crossing counts only once the wave has been below -hysteresis times its
    half range since the last one, so ripple near zero cannot add cycles.
    """
    time, (wave,) = _check(time, wave, points=3)
    mean = _integral_at(time, wave, time[-1], 1) / (time[-1] - time[0])
    crossings = _armed_crossings(time, wave - mean, hysteresis)

    # The mean over a part cycle is biased, so it is taken again over the whole cycles.
    if len(crossings) >= 2:
        span = crossings[-1] - crossings[0]
        mean = (_integral_at(time, wave, crossings[-1], 1) - _integral_at(time, wave, crossings[0], 1)) / span
        crossings = _armed_crossings(time, wave - mean, hysteresis)
    return crossings


def whole_cycles(time, wave, min_cycles=5):
    crossings = rising_crossings(time, wave)
    _need_cycles(crossings, min_cycles)
    return crossings


# ---- exact integrals of piecewise-linear data ----------------------------------

def _integral_at(time, wave, instants, power):
    """Integral of wave**power (power 1 or 2) from time[0] to each instant."""
    step = np.diff(time)
    low, high = wave[:-1], wave[1:]
    if power == 1:
        pieces = step * (low + high) / 2
    else:
        pieces = step * (low * low + low * high + high * high) / 3
    cumulative = np.concatenate(([0.0], np.cumsum(pieces)))

    instants = np.asarray(instants, dtype=float)
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise SignalError("integration limit outside the data")
    j = np.clip(np.searchsorted(time, instants, side="right") - 1, 0, time.size - 2)
    span = instants - time[j]
    slope = (wave[j + 1] - wave[j]) / step[j]
    start = wave[j]
    if power == 1:
        partial = start * span + slope * span ** 2 / 2
    else:
        partial = start ** 2 * span + start * slope * span ** 2 + slope ** 2 * span ** 3 / 3
    return cumulative[j] + partial


def mean_between(time, wave, start, end):
    """Mean of wave over each interval [start, end]."""
    time, (wave,) = _check(time, wave)
    start, end = np.asarray(start, dtype=float), np.asarray(end, dtype=float)
    return (_integral_at(time, wave, end, 1) - _integral_at(time, wave, start, 1)) / (end - start)


def _variance_between(time, wave, start, end):
    length = end - start
    mean = (_integral_at(time, wave, end, 1) - _integral_at(time, wave, start, 1)) / length
    square = (_integral_at(time, wave, end, 2) - _integral_at(time, wave, start, 2)) / length
    return np.maximum(square - mean ** 2, 0.0)


# ---- frequency, amplitude, envelope --------------------------------------------

def frequency(time, wave, min_cycles=5):
    """Frequency in Hz from the whole cycles between the first and last crossing."""
    crossings = whole_cycles(time, wave, min_cycles)
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def amplitude(time, wave, min_cycles=5):
    """Peak amplitude from the RMS over whole cycles, mean removed."""
    time, (wave,) = _check(time, wave)
    crossings = whole_cycles(time, wave, min_cycles)
    variance = _variance_between(time, wave, crossings[0], crossings[-1])
    return float(np.sqrt(2.0 * variance))


def cycle_envelope(time, wave_i, wave_q, min_cycles=1):
    """Per-cycle envelope sqrt(mean I^2 + mean Q^2) over the cycles of I.

    Each cycle's own mean is removed first. For I = A cos and Q = A sin the
    envelope reads A.
    """
    time, (wave_i, wave_q) = _check(time, wave_i, wave_q)
    crossings = whole_cycles(time, wave_i, min_cycles)
    start, end = crossings[:-1], crossings[1:]
    value = np.sqrt(_variance_between(time, wave_i, start, end)
                    + _variance_between(time, wave_q, start, end))
    return Envelope(start=start, end=end, value=value)


def sliding_envelope(time, wave_i, wave_q, period, instants):
    """Envelope sqrt(var I + var Q) over one period centred on each instant.

    A window of one whole period takes out the ripple of the harmonics and of
    any imbalance between I and Q, so a slow change of the amplitude shows alone.
    """
    time, (wave_i, wave_q) = _check(time, wave_i, wave_q)
    instants = np.asarray(instants, dtype=float)
    start, end = instants - period / 2, instants + period / 2
    if period <= 0 or np.any(start < time[0]) or np.any(end > time[-1]):
        raise SignalError("the sliding window leaves the data")
    return np.sqrt(_variance_between(time, wave_i, start, end) + _variance_between(time, wave_q, start, end))


# ---- uniform resampling over whole cycles --------------------------------------

def _resample(time, waves, crossings):
    cycles = len(crossings) - 1
    count = cycles * POINTS_PER_CYCLE
    grid = crossings[0] + (crossings[-1] - crossings[0]) * np.arange(count) / count
    return cycles, [np.interp(grid, time, wave) for wave in waves]


def _phasor(samples, cycles):
    spectrum = np.fft.rfft(samples - np.mean(samples))
    return spectrum[cycles]


# ---- phase ---------------------------------------------------------------------

def quadrature_error(time, wave_i, wave_q, min_cycles=5):
    """Phase of Q after I in degrees, less 90, over the whole cycles of I.

    The phases are those of the fundamentals, so harmonics do not move them.
    """
    time, (wave_i, wave_q) = _check(time, wave_i, wave_q)
    crossings = whole_cycles(time, wave_i, min_cycles)
    cycles, (samples_i, samples_q) = _resample(time, (wave_i, wave_q), crossings)
    phasor_i, phasor_q = _phasor(samples_i, cycles), _phasor(samples_q, cycles)
    if abs(phasor_q) < 1e-6 * abs(phasor_i) or abs(phasor_i) == 0:
        raise SignalError("Q has no fundamental at the frequency of I")
    lag = np.degrees(np.angle(phasor_i) - np.angle(phasor_q))
    return float((lag - 90.0 + 180.0) % 360.0 - 180.0)


# ---- distortion ----------------------------------------------------------------

@dataclass
class Spectrum:
    frequency: np.ndarray
    power: np.ndarray
    cycles: int

    def harmonic(self, order):
        """Power of one harmonic, summed over the bins that the Hann window spreads it to."""
        centre = order * self.cycles
        return self.power[centre - THD_BIN_SPAN:centre + THD_BIN_SPAN + 1].sum()


def spectrum(time, wave, min_cycles=5):
    """Hann-windowed power spectrum over whole cycles, mean removed.

    The fundamental falls exactly on bin cycles and harmonic n on bin n * cycles.
    """
    time, (wave,) = _check(time, wave)
    crossings = whole_cycles(time, wave, min_cycles)
    cycles, (samples,) = _resample(time, (wave,), crossings)
    samples = samples - np.mean(samples)
    window = np.hanning(samples.size + 1)[:-1]
    power = np.abs(np.fft.rfft(samples * window)) ** 2
    frequency = np.arange(power.size) / (crossings[-1] - crossings[0])
    return Spectrum(frequency=frequency, power=power, cycles=cycles)


def thd(time, wave, min_cycles=5, harmonics=HARMONICS):
    """THD in percent by Hann-windowed FFT over whole cycles, harmonics 2 to 9."""
    found = spectrum(time, wave, min_cycles)
    if found.cycles < 2 * THD_BIN_SPAN + 1:
        raise SignalError(f"THD needs at least {2 * THD_BIN_SPAN + 1} whole cycles")

    fundamental = found.harmonic(1)
    if fundamental <= 0:
        raise SignalError("no fundamental")
    distortion = sum(found.harmonic(order) for order in harmonics)
    return float(100.0 * np.sqrt(distortion / fundamental))
