# ==============================================================================
# test_signal.py  crossings, phase, envelope and THD on known sines
# ==============================================================================
import numpy as np
import pytest

from meas import signal
from synthetic import FREQUENCY, jittered_time, sine_pair

CYCLES = 20


@pytest.fixture
def time():
    return jittered_time(CYCLES / FREQUENCY, step=5e-9)


def distorted(time, second=0.005, third=0.01):
    phase = 2 * np.pi * FREQUENCY * time
    return np.sin(phase) + second * np.sin(2 * phase + 0.4) + third * np.sin(3 * phase + 1.3)


# ---- crossings and frequency ---------------------------------------------------

def test_crossings_land_on_the_zeros(time):
    wave = np.sin(2 * np.pi * FREQUENCY * time) + 0.3
    crossings = signal.rising_crossings(time, wave)
    expected = np.arange(1, CYCLES) / FREQUENCY
    assert len(crossings) == len(expected)
    assert np.max(np.abs(crossings - expected)) < 1e-11


def test_ripple_near_zero_adds_no_cycle(time):
    phase = 2 * np.pi * FREQUENCY * time
    wave = np.sin(phase) + 0.03 * np.sin(40 * phase)
    assert len(signal.rising_crossings(time, wave)) == CYCLES - 1
    assert signal.frequency(time, wave) == pytest.approx(FREQUENCY, rel=1e-4)


def test_frequency_reads_a_factor_of_two(time):
    wave = np.sin(4 * np.pi * FREQUENCY * time)
    assert signal.frequency(time, wave) == pytest.approx(2 * FREQUENCY, rel=1e-5)


def test_falling_edge_is_not_a_rising_crossing(time):
    wave = np.sin(2 * np.pi * FREQUENCY * time)
    crossings = signal.rising_crossings(time, wave)
    falling = signal.rising_crossings(time, -wave)
    offset = (falling[0] - crossings[0]) * FREQUENCY % 1
    assert offset == pytest.approx(0.5, abs=1e-4)


# ---- amplitude and phase -------------------------------------------------------

def test_amplitude_is_the_peak(time):
    wave = 1.3e-6 * np.sin(2 * np.pi * FREQUENCY * time) + 50e-9
    assert signal.amplitude(time, wave) == pytest.approx(1.3e-6, rel=1e-4)


@pytest.mark.parametrize("error", [0.0, 3.0, -2.0, 10.0])
def test_quadrature_error_reads_the_set_error(time, error):
    wave_i, wave_q = sine_pair(time, error_deg=error)
    assert signal.quadrature_error(time, wave_i, wave_q) == pytest.approx(error, abs=0.01)


def test_swapped_q_sign_is_caught(time):
    wave_i, wave_q = sine_pair(time)
    assert abs(signal.quadrature_error(time, wave_i, -wave_q)) == pytest.approx(180.0, abs=0.01)


def test_swapped_i_and_q_is_caught(time):
    wave_i, wave_q = sine_pair(time)
    assert abs(signal.quadrature_error(time, wave_q, wave_i)) == pytest.approx(180.0, abs=0.01)


def test_harmonics_do_not_move_the_phase(time):
    wave_i, wave_q = sine_pair(time, error_deg=2.0)
    wave_i = wave_i + 0.02 * np.sin(2 * 2 * np.pi * FREQUENCY * time + 0.7)
    assert signal.quadrature_error(time, wave_i, wave_q) == pytest.approx(2.0, abs=0.02)


# ---- envelope ------------------------------------------------------------------

def test_envelope_reads_the_peak(time):
    wave_i, wave_q = sine_pair(time, 1e-6, 1e-6)
    envelope = signal.cycle_envelope(time, wave_i, wave_q)
    assert np.allclose(envelope.value, 1e-6, rtol=1e-4)
    assert len(envelope.value) >= CYCLES - 2


def test_envelope_is_flat_under_quadrature_error_and_imbalance(time):
    wave_i, wave_q = sine_pair(time, 1.03, 0.97, error_deg=3.0)
    value = signal.cycle_envelope(time, wave_i, wave_q).value
    assert (np.max(value) - np.min(value)) / np.mean(value) < 1e-3

    instant = np.hypot(wave_i, wave_q)
    assert (np.max(instant) - np.min(instant)) / np.mean(instant) > 0.02


def test_envelope_follows_a_step(time):
    wave_i, wave_q = sine_pair(time)
    start = np.floor(time * FREQUENCY)
    scale = np.where(start >= 10, 1.1, 1.0)
    value = signal.cycle_envelope(time, scale * wave_i, scale * wave_q).value
    assert value[0] == pytest.approx(1.0, rel=1e-3)
    assert value[-1] == pytest.approx(1.1, rel=1e-3)


# ---- THD -----------------------------------------------------------------------

def test_thd_reads_known_distortion(time):
    assert signal.thd(time, distorted(time)) == pytest.approx(np.hypot(1.0, 0.5), rel=0.05)


def test_thd_catches_a_factor_of_two(time):
    single = signal.thd(time, distorted(time))
    double = signal.thd(time, distorted(time, 0.01, 0.02))
    assert double / single == pytest.approx(2.0, rel=0.05)


def test_thd_of_a_clean_sine_is_small(time):
    assert signal.thd(time, np.sin(2 * np.pi * FREQUENCY * time)) < 0.02


def test_thd_floor_at_the_bench_time_step():
    time = jittered_time(CYCLES / FREQUENCY, step=10e-9, seed=5)
    assert signal.thd(time, np.sin(2 * np.pi * FREQUENCY * time)) < 0.05


def test_thd_ignores_the_tenth_harmonic(time):
    phase = 2 * np.pi * FREQUENCY * time
    assert signal.thd(time, np.sin(phase) + 0.05 * np.sin(10 * phase)) < 0.05


def test_thd_needs_no_uniform_steps():
    time = jittered_time(CYCLES / FREQUENCY, step=12e-9, seed=3)
    assert signal.thd(time, distorted(time)) == pytest.approx(np.hypot(1.0, 0.5), rel=0.05)


# ---- refusals ------------------------------------------------------------------

def test_too_few_cycles_raise():
    time = jittered_time(3.5 / FREQUENCY)
    wave_i, wave_q = sine_pair(time)
    for call in (lambda: signal.frequency(time, wave_i),
                 lambda: signal.amplitude(time, wave_i),
                 lambda: signal.thd(time, wave_i),
                 lambda: signal.quadrature_error(time, wave_i, wave_q)):
        with pytest.raises(signal.SignalError):
            call()


def test_non_finite_data_raises(time):
    wave = np.sin(2 * np.pi * FREQUENCY * time)
    wave[len(wave) // 2] = np.nan
    with pytest.raises(signal.SignalError):
        signal.frequency(time, wave)


def test_flat_trace_raises(time):
    with pytest.raises(signal.SignalError):
        signal.rising_crossings(time, np.zeros_like(time))


def test_time_running_backwards_raises(time):
    wave = np.sin(2 * np.pi * FREQUENCY * time)
    with pytest.raises(signal.SignalError):
        signal.frequency(time[::-1], wave)
