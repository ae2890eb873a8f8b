# ==============================================================================
# test_wake_bench.py  wake and agc_fast bench figures from synthetic raw files
# ==============================================================================
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import synthetic

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


def run_post(module, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


# ---- wake bench ------------------------------------------------------------------------

WAKE_END = 82e-6


def write_wake(folder, ready_changes, pd_changes=((0.0, 1), (2e-6, 0)), peak=None):
    time = synthetic.jittered_time(WAKE_END, step=20e-9)
    wave_i, wave_q = synthetic.sine_pair(time)
    wave_i, wave_q = 1e-6 * wave_i, 1e-6 * wave_q
    if peak is not None:
        instant, value = peak
        wave_i = wave_i + value * np.exp(-((time - instant) / 0.2e-6) ** 2)
    traces = {
        "v(pd)": synthetic.digital(time, pd_changes),
        "v(dvdd)": np.full(time.size, synthetic.DVDD),
        "v(ready)": synthetic.digital(time, ready_changes),
        "v(timeout)": np.zeros(time.size),
        "i(vouti)": wave_i,
        "i(voutq)": wave_q,
    }
    synthetic.write_raw(folder / "wake.raw", time, traces)


def test_ready_once(tmp_path):
    # the spike sits on a crest of I, so I reaches 6 uA there
    write_wake(tmp_path, ((0.0, 0), (30e-6, 1)), peak=(10.25 / synthetic.FREQUENCY, 5e-6))
    result, figures = run_post("meas.wake", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["wake_us"] == pytest.approx(28.0, abs=0.01)
    assert figures["ready_edges"] == 1
    assert figures["wake_peak_ua"] == pytest.approx(6.0, rel=0.02)


def test_ready_falling_again_counts_every_edge(tmp_path):
    write_wake(tmp_path, ((0.0, 0), (28.6e-6, 1), (35.6e-6, 0), (46.1e-6, 1)))
    result, figures = run_post("meas.wake", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["wake_us"] == pytest.approx(26.6, abs=0.01)
    assert figures["ready_edges"] == 3
    assert re.search(r"READY fell at 35\.[56]", result.stdout)


def test_no_ready_gives_nan_and_no_edges(tmp_path):
    write_wake(tmp_path, ((0.0, 0),))
    result, figures = run_post("meas.wake", tmp_path)
    assert result.returncode == 0, result.stderr
    assert math.isnan(figures["wake_us"])
    assert figures["ready_edges"] == 0


def test_second_release_is_refused(tmp_path):
    write_wake(tmp_path, ((0.0, 0), (30e-6, 1)), pd_changes=((0.0, 1), (2e-6, 0), (50e-6, 1), (51e-6, 0)))
    result, figures = run_post("meas.wake", tmp_path)
    assert result.returncode != 0
    assert figures == {}


def test_missing_wake_raw_exits_non_zero(tmp_path):
    result, figures = run_post("meas.wake", tmp_path)
    assert result.returncode != 0
    assert figures == {}


# ---- agc_fast bench --------------------------------------------------------------------

FAST_END = 72e-6
FAST_STEP = 40e-6


def write_fast(folder, envelope):
    time = synthetic.jittered_time(FAST_END, step=10e-9)
    wave_i, wave_q = synthetic.sine_pair(time, amplitude_q=1.01, error_deg=0.5)
    scale = 1e-6 * envelope(time)
    meter = synthetic.pwl(time, ((0.0, 1e-6), (FAST_STEP, 1e-6), (FAST_STEP + 10e-9, 1.02e-6),
                                 (FAST_END, 1.02e-6)))
    traces = {"i(vouti)": scale * wave_i, "i(voutq)": scale * wave_q, "i(vmeter_iref)": meter}
    synthetic.write_raw(folder / "agc_fast.raw", time, traces)


def damped_step(time, overshoot_decay=2e-6, ring=200e3, ringing_after_growth=0.0):
    """Envelope of 1 before the step and 1.02 after it, with a damped ring at 200 kHz."""
    after = np.clip(time - FAST_STEP, 0.0, None)
    step = np.where(time > FAST_STEP, 0.02 * (1 - np.exp(-after / overshoot_decay)
                                               * np.cos(2 * np.pi * ring * after)), 0.0)
    growth = ringing_after_growth * np.sin(2 * np.pi * ring * time)
    return 1.0 + step + growth


def test_settled_loop_reads_small_ringing(tmp_path):
    write_fast(tmp_path, damped_step)
    result, figures = run_post("meas.agc_fast", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["grow_ring_pct"] < 0.05
    assert figures["fast_ring_pct"] < 0.05
    assert 0 < figures["fast_overshoot_pct"] < 100


def test_sustained_ringing_reads_its_peak_to_peak(tmp_path):
    write_fast(tmp_path, lambda time: damped_step(time, ringing_after_growth=0.02))
    result, figures = run_post("meas.agc_fast", tmp_path)
    assert result.returncode == 0, result.stderr
    # 4 % peak to peak, less the one-period window's loss at 200 kHz
    assert figures["grow_ring_pct"] == pytest.approx(4 * np.sinc(200e3 / synthetic.FREQUENCY), rel=0.05)
    assert figures["fast_ring_pct"] == pytest.approx(figures["grow_ring_pct"], rel=0.05)


def test_envelope_without_a_step_is_refused(tmp_path):
    write_fast(tmp_path, lambda time: np.ones(time.size))
    result, figures = run_post("meas.agc_fast", tmp_path)
    assert result.returncode != 0
    assert "too little" in result.stderr
    assert "fast_ring_pct" not in figures


def test_missing_agc_fast_raw_exits_non_zero(tmp_path):
    result, figures = run_post("meas.agc_fast", tmp_path)
    assert result.returncode != 0
    assert figures == {}
