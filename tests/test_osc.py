# ==============================================================================
# test_osc.py  osc bench figures from whole synthetic raw files
# ==============================================================================
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import synthetic
from meas import osc, raw

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")

TOLERANCE = {
    "wake_us":           dict(abs=0.01),
    "amp_ua":            dict(rel=1e-3),
    "iq_imbalance_pct":  dict(abs=0.02),
    "wake_peak_ua":      dict(rel=1e-3),
    "freq_mhz":          dict(rel=1e-5),
    "quad_err_deg":      dict(abs=0.02),
    "thd_pct":           dict(rel=0.05),
    "idd_ua":            dict(rel=1e-3),
    "ready_amp_err_pct": dict(abs=0.05),
    "step_residual_pct": dict(rel=0.02),
}


def run_osc(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "meas.osc"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
        else:
            assert line.startswith("#"), f"line is neither a figure nor a comment: {line!r}"
            assert "=" not in line, f"comment looks like a figure: {line!r}"
    return result, figures


def write_osc(folder, time, traces):
    synthetic.write_raw(folder / "osc.raw", time, traces)
    return folder


@pytest.fixture(scope="module")
def full_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osc")
    time, traces = synthetic.osc_traces()
    return run_osc(write_osc(folder, time, traces))


# ---- whole timeline --------------------------------------------------------------

def test_full_run_exits_clean(full_run):
    result, _ = full_run
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("name", sorted(TOLERANCE))
def test_full_run_figures(full_run, name):
    _, figures = full_run
    expected = synthetic.expected_osc()[name]
    assert len(figures.get(name, [])) == len(expected)
    for measured, known in zip(figures[name], expected):
        assert measured == pytest.approx(known, **TOLERANCE[name])


def test_interrupted_release_is_a_comment(full_run):
    result, figures = full_run
    assert "interrupted by pd rising at 63.003 us, sooner than READY can rise" in result.stdout
    assert len(figures["wake_us"]) == 2


def test_amplitudes_keep_their_order(full_run):
    # Q is the larger here; the ngspice end-to-end case has I the larger.
    _, figures = full_run
    amp_i, amp_q = figures["amp_ua"]
    assert amp_q > amp_i


def test_wake_peak_names_the_larger_output(full_run):
    result, _ = full_run
    lines = [line for line in result.stdout.splitlines() if "largest output before READY" in line]
    assert [line.split()[-1] for line in lines] == ["i(vouti)", "i(voutq)"]


def test_wake_peak_finds_a_spike_on_either_output(tmp_path):
    time, traces = synthetic.osc_traces()
    for name in ("i(vouti)", "i(voutq)"):
        spiked = {key: wave.copy() for key, wave in traces.items()}
        spike = (time > 10e-6) & (time < 10.2e-6)
        spiked[name][spike] = -3.3e-6
        _, figures = run_osc(write_osc(tmp_path, time, spiked))
        assert figures["wake_peak_ua"][0] == pytest.approx(3.3, rel=1e-6), name
        assert figures["wake_peak_ua"][1] < 1.1, name


def test_harmonics_are_noted(full_run):
    result, _ = full_run
    line = next(line for line in result.stdout.splitlines() if "iout_q harmonics" in line)
    h2, h3 = (float(value) for value in re.findall(r"H[23] ([0-9.]+) %", line))
    assert h2 < 0.05
    assert h3 == pytest.approx(2.0, rel=0.05)


def test_largest_distance_first_and_last(full_run):
    result, figures = full_run
    assert figures["ready_amp_err_pct"][0] == pytest.approx(6.0, abs=0.05)
    assert figures["ready_amp_err_pct"][1] == pytest.approx(4.5, abs=0.05)
    lines = [line for line in result.stdout.splitlines() if "largest distance" in line]
    where = [float(re.search(r"cycle at ([0-9.]+) us", line).group(1)) for line in lines]
    assert 27 <= where[0] < 30
    assert 90 <= where[1] < 93


def test_swapped_q_reads_about_180(tmp_path):
    time, traces = synthetic.osc_traces()
    traces["i(voutq)"] = -traces["i(voutq)"]
    result, figures = run_osc(write_osc(tmp_path, time, traces))
    assert result.returncode == 0
    assert len(figures["quad_err_deg"]) == 1
    assert all(abs(value) > 170 for value in figures["quad_err_deg"])


def test_swapped_i_and_q_reads_about_180(tmp_path):
    time, traces = synthetic.osc_traces()
    traces["i(vouti)"], traces["i(voutq)"] = traces["i(voutq)"], traces["i(vouti)"]
    _, figures = run_osc(write_osc(tmp_path, time, traces))
    assert all(abs(value) > 170 for value in figures["quad_err_deg"])


# ---- missing parts of the timeline -------------------------------------------------

def test_ready_never_rising_gives_nan(tmp_path):
    time, traces = synthetic.osc_traces()
    traces["v(ready)"] = np.zeros_like(time)
    result, figures = run_osc(write_osc(tmp_path, time, traces))
    assert result.returncode == 0
    assert len(figures["wake_us"]) == 2
    assert all(math.isnan(value) for value in figures["wake_us"])
    assert "READY did not rise before pd rose at 60.003 us" in result.stdout
    assert all(math.isnan(value) for value in figures["ready_amp_err_pct"])
    assert "READY is not high over the whole settled window" in result.stdout
    assert figures["amp_ua"][0] == pytest.approx(synthetic.expected_osc()["amp_ua"][0], rel=1e-3)


def test_ready_high_through_the_pulses_gives_nan(tmp_path):
    time, traces = synthetic.osc_traces()
    traces["v(ready)"] = synthetic.digital(time, ((0.0, 0), (27e-6, 1)))
    result, figures = run_osc(write_osc(tmp_path, time, traces))
    assert result.returncode == 0
    assert figures["wake_us"][0] == pytest.approx(25.0, abs=0.01)
    assert len(figures["wake_us"]) == 3
    assert all(math.isnan(value) for value in figures["wake_us"][1:])
    assert "READY already high at release" in result.stdout


def test_failed_window_leaves_no_old_value(tmp_path):
    time, traces = synthetic.osc_traces()
    window = (time >= synthetic.STEP - 10.5e-6) & (time < synthetic.STEP)
    traces["i(vouti)"][window] = 0.0
    traces["i(voutq)"][window] = 0.0
    result, figures = run_osc(write_osc(tmp_path, time, traces))
    assert result.returncode == 0
    for name in ("amp_ua", "iq_imbalance_pct", "freq_mhz", "quad_err_deg", "thd_pct", "idd_ua"):
        values = figures[name]
        assert values and all(math.isnan(value) for value in values), name
    assert math.isnan(figures["step_residual_pct"][0])


def test_short_data_after_step_gives_nan(tmp_path):
    time, traces = synthetic.osc_traces(end=159e-6)
    result, figures = run_osc(write_osc(tmp_path, time, traces))
    assert result.returncode == 0
    assert math.isnan(figures["step_residual_pct"][0])
    assert "short of 40.000 us" in result.stdout


def test_no_step_gives_nan(tmp_path):
    time, traces = synthetic.osc_traces(end=118e-6)
    result, figures = run_osc(write_osc(tmp_path, time, traces))
    assert result.returncode == 0
    assert "no iref step found" in result.stdout
    assert math.isnan(figures["step_residual_pct"][0])
    assert len(figures["amp_ua"]) == 2
    assert all(math.isnan(value) for value in figures["amp_ua"])


def test_short_segment_gives_nan_figures(tmp_path):
    time, traces = synthetic.osc_traces()
    pd = traces["v(pd)"]
    pd[(time > 29e-6) & (time < 30e-6)] = synthetic.DVDD
    _, figures = run_osc(write_osc(tmp_path, time, traces))
    assert math.isnan(figures["ready_amp_err_pct"][0])
    assert figures["ready_amp_err_pct"][-1] == pytest.approx(4.5, abs=0.05)


def test_no_release_exits_non_zero(tmp_path):
    time, traces = synthetic.osc_traces(end=20e-6)
    traces["v(pd)"] = np.zeros_like(time)
    result, figures = run_osc(write_osc(tmp_path, time, traces))
    assert result.returncode != 0
    assert "no power-down release" in result.stderr
    assert not figures


# ---- unreadable input ----------------------------------------------------------------

def test_missing_raw_exits_non_zero(tmp_path):
    result, figures = run_osc(tmp_path)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert not figures


def test_empty_raw_exits_non_zero(tmp_path):
    (tmp_path / "osc.raw").write_bytes(b"")
    result, _ = run_osc(tmp_path)
    assert result.returncode != 0


@pytest.mark.parametrize("name", ["truncated", "zeroed", "bad_header", "noise"])
def test_garbled_raw_exits_non_zero(garbled_cases, tmp_path, name):
    shutil.copy(garbled_cases / f"{name}.raw", tmp_path / "osc.raw")
    result, figures = run_osc(tmp_path)
    assert result.returncode != 0
    assert not figures


def test_missing_trace_exits_non_zero(tmp_path):
    time, traces = synthetic.osc_traces(end=20e-6)
    del traces["v(timeout)"]
    result, _ = run_osc(write_osc(tmp_path, time, traces))
    assert result.returncode != 0
    assert "v(timeout)" in result.stderr


def test_unset_run_folder_exits_non_zero():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "meas.osc"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0


# ---- a raw file that ngspice writes -----------------------------------------------------

DECK = """behavioural osc bench traces
Vdvdd   dvdd    0      1.2
Vpd     pd      0      pwl(0 1.2 2u 1.2 2.005u 0)
Vready  ready   0      pwl(0 0 20u 0 20.005u 1.2)
Vtime   timeout 0      0
Vdda    vdda    0      1.2
Rdda    vdda    0      30k
Bi      0       outi   i = 1.1u*sin(2*pi*1.05meg*time)
Vouti   outi    0      0.5
Bq      0       outq   i = 0.9u*sin(2*pi*1.05meg*time - pi/2 - 2*pi/180)
Voutq   outq    0      0.5
Iref    irefpin 0      pwl(0 1u 60u 1u 60.05u 1.1u)
Vmeter_iref irefpin 0  0
.options reltol=1e-4
.control
set num_threads=1
tran 5n 102u 0 5n
write osc.raw v(pd) v(ready) v(timeout) v(dvdd) i(vouti) i(voutq) i(vdda) i(vmeter_iref)
.endc
.end
"""


def test_ngspice_raw_end_to_end(tmp_path):
    (tmp_path / "osc.sp").write_text(DECK)
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"
    simulation = subprocess.run([ngspice, "-b", "osc.sp"], cwd=tmp_path, capture_output=True,
                                text=True, timeout=300)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr

    result, figures = run_osc(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["wake_us"] == [pytest.approx(18.0, abs=0.01)]
    assert figures["amp_ua"] == [pytest.approx(1.1, rel=1e-3), pytest.approx(0.9, rel=1e-3)]
    assert figures["iq_imbalance_pct"] == [pytest.approx(20.0, abs=0.05)]
    assert figures["wake_peak_ua"] == [pytest.approx(1.1, rel=1e-3)]
    assert figures["freq_mhz"] == [pytest.approx(1.05, rel=1e-5)]
    assert figures["quad_err_deg"] == [pytest.approx(2.0, abs=0.02)]
    assert figures["idd_ua"] == [pytest.approx(40.0, rel=1e-3)]
    assert len(figures["ready_amp_err_pct"]) == 1
    assert figures["ready_amp_err_pct"][0] < 0.05
    assert figures["step_residual_pct"][0] < 0.5


def test_reader_matches_ngspice_names(tmp_path):
    (tmp_path / "osc.sp").write_text(DECK.replace("102u", "8u").replace("60u", "4u")
                                     .replace("60.05u", "4.05u"))
    subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "osc.sp"], cwd=tmp_path,
                   capture_output=True, timeout=120, check=True)
    waves = raw.read(tmp_path / "osc.raw", osc.TRACES)
    assert np.all(waves["i(vdda)"] < 0)
