# ==============================================================================
# synthetic.py  known sines and osc bench traces for the tests
# ==============================================================================
import numpy as np
from spicelib.raw.raw_write import RawWrite, Trace

FREQUENCY = 0.95e6
AMPLITUDE = 1.0e-6
QUAD_ERROR = 1.5
IDD = 40e-6
DVDD = 1.2
EDGE = 5e-9


def jittered_time(end, step=4e-9, seed=7, extra=()):
    """Non-uniform time points like a simulator's, with the given instants added."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * end / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.concatenate((time[time < end], [end], np.asarray(extra, dtype=float)))
    return np.unique(time)


def sine_pair(time, amplitude_i=1.0, amplitude_q=1.0, error_deg=0.0, frequency=FREQUENCY):
    """I = A sin(wt); Q lags I by 90 degrees plus error_deg."""
    phase = 2 * np.pi * frequency * time
    return (amplitude_i * np.sin(phase),
            amplitude_q * np.sin(phase - np.pi / 2 - np.radians(error_deg)))


def pwl(time, corners):
    points, values = zip(*corners)
    return np.interp(time, points, values)


def digital(time, changes, high=DVDD):
    """Logic wave from (instant, level) changes, with EDGE rise and fall."""
    corners = [(0.0, changes[0][1] * high)]
    level = changes[0][1]
    for instant, new in changes[1:]:
        corners += [(instant, level * high), (instant + EDGE, new * high)]
        level = new
    return pwl(time, corners)


# ---- osc bench timeline ----------------------------------------------------------

PD_CHANGES = ((0.0, 1), (2e-6, 0), (60e-6, 1), (60.15e-6, 0), (63e-6, 1), (64e-6, 0))
READY_CHANGES = ((0.0, 0), (27e-6, 1), (60e-6, 0), (86e-6, 1))
STEP = 120e-6
END = 160e-6

# (start, end, envelope factor) over cycles that begin in [start, end)
ENVELOPE_REGIONS = (
    (27e-6, 30e-6, 1.06),       # largest distance first after the first READY, above
    (33e-6, 36e-6, 0.975),
    (86e-6, 88e-6, 1.02),       # largest distance last after the second READY, below
    (90e-6, 93e-6, 0.955),
)
IMBALANCE = ((0.0, 62e-6, 0.03), (62e-6, 130e-6, -0.02), (130e-6, END, 0.03))
STEP_RIPPLE = 0.002
HARMONICS_I = ((2, 0.005, 0.3), (3, 0.01, 1.1))
HARMONICS_Q = ((3, 0.02, 0.4),)


def _growth(start):
    """Envelope factor over the wake-ups: from 0.05 at the first release, from 0.7 at the last."""
    factor = np.ones_like(start)
    factor[start < 2e-6] = 0.0
    first = (start >= 2e-6) & (start < 60e-6)
    factor[first] = np.minimum(1.0, 0.05 + (start[first] - 2e-6) / 20e-6)
    factor[(start >= 60e-6) & (start < 64e-6)] = 0.7
    last = start >= 64e-6
    factor[last] = np.minimum(1.0, 0.7 + (start[last] - 64e-6) / 33e-6)
    return factor


def cycle_factor(start):
    factor = _growth(start)
    for low, high, value in ENVELOPE_REGIONS:
        factor[(start >= low) & (start < high)] *= value
    after = start >= STEP
    factor[after] *= 1.1
    late = start >= STEP + 5e-6
    parity = np.where(np.floor(start * FREQUENCY + 0.5) % 2 == 0, 1.0, -1.0)
    factor[late] *= 1 + STEP_RIPPLE * parity[late]
    return factor


def imbalance(time):
    value = np.zeros_like(time)
    for low, high, share in IMBALANCE:
        value[(time >= low) & (time < high)] = share
    return value


def osc_traces(end=END, seed=7):
    edges = [instant for instant, _ in PD_CHANGES + READY_CHANGES]
    time = jittered_time(end, seed=seed, extra=[e for e in edges if e < end])
    phase = 2 * np.pi * FREQUENCY * time
    start = np.floor(time * FREQUENCY) / FREQUENCY
    envelope = AMPLITUDE * cycle_factor(start)
    share = imbalance(time)

    shape_i = np.sin(phase)
    for order, size, offset in HARMONICS_I:
        shape_i += size * np.sin(order * phase + offset)
    lag = phase - np.pi / 2 - np.radians(QUAD_ERROR)
    shape_q = np.sin(lag)
    for order, size, offset in HARMONICS_Q:
        shape_q += size * np.sin(order * lag + offset)

    pd = digital(time, PD_CHANGES)
    on = pd < DVDD / 2
    supply = np.where(on, IDD + 2e-6 * np.sin(2 * phase), 50e-9)
    meter = pwl(time, [(0, 1e-6), (STEP, 1e-6), (STEP + 50e-9, 1.1e-6), (end, 1.1e-6)])
    for instant, _ in PD_CHANGES[1:]:
        meter += 0.5e-6 * np.exp(-np.clip(time - instant, 0, None) / 20e-9) * (time >= instant)

    traces = {
        "v(pd)":          pd,
        "v(ready)":       digital(time, READY_CHANGES),
        "v(timeout)":     np.zeros_like(time),
        "v(dvdd)":        np.full_like(time, DVDD),
        "i(vouti)":       envelope * (1 + share) * shape_i,
        "i(voutq)":       envelope * (1 - share) * shape_q,
        "i(vdda)":        -supply,
        "i(vmeter_iref)": -meter,
    }
    return time, traces


def expected_osc():
    """Figures that osc_traces must give, in printed order per name."""
    gain_i = np.sqrt(1 + sum(size ** 2 for _, size, _ in HARMONICS_I))
    gain_q = np.sqrt(1 + sum(size ** 2 for _, size, _ in HARMONICS_Q))
    thd_i = 100 * np.sqrt(sum(size ** 2 for _, size, _ in HARMONICS_I))
    thd_q = 100 * np.sqrt(sum(size ** 2 for _, size, _ in HARMONICS_Q))
    share = -0.02
    amps = [1e6 * AMPLITUDE * (1 + share) * gain_i, 1e6 * AMPLITUDE * (1 - share) * gain_q]

    # before each READY the envelope has reached 1; I is the larger share before
    # the pulses at 60 us and Q the larger after them
    phase = np.linspace(0, 2 * np.pi, 200001)
    crest_i = np.max(np.abs(np.sin(phase) + sum(size * np.sin(order * phase + offset)
                                                for order, size, offset in HARMONICS_I)))
    crest_q = np.max(np.abs(np.sin(phase) + sum(size * np.sin(order * phase + offset)
                                                for order, size, offset in HARMONICS_Q)))
    peaks = [1e6 * AMPLITUDE * 1.03 * crest_i, 1e6 * AMPLITUDE * 1.02 * crest_q]
    return {
        "wake_us":           [25.0, 22.0],
        "amp_ua":            amps,
        "iq_imbalance_pct":  [abs(amps[0] - amps[1]) / (0.5 * (amps[0] + amps[1])) * 100],
        "wake_peak_ua":      peaks,
        "freq_mhz":          [FREQUENCY / 1e6],
        "quad_err_deg":      [QUAD_ERROR],
        "thd_pct":           [thd_i, thd_q],
        "idd_ua":            [IDD * 1e6],
        "ready_amp_err_pct": [6.0, 4.5],
        "step_residual_pct": [2 * STEP_RIPPLE * 1.1 / 0.1 * 100],
    }


# ---- raw files -------------------------------------------------------------------

def write_raw(path, time, traces):
    raw = RawWrite(plot_name="Transient Analysis", fastacces=False)
    raw.add_trace(Trace("time", time))
    for name, wave in traces.items():
        whattype = "current" if name.startswith("i(") else "voltage"
        raw.add_trace(Trace(name, np.asarray(wave, dtype=float), whattype=whattype))
    raw.save(str(path))
