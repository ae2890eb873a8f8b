# ==============================================================================
# test_sequencer.py  wake sequencer in d_cosim and through yosys
# ==============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import raw, signal

ROOT = Path(__file__).resolve().parents[1]
DECK = Path(__file__).parent / "sequencer_cosim.sp"
SOURCES = [ROOT / "rtl" / "wake_sequencer.sv", ROOT / "rtl" / "sequencer_cosim.sv"]

HIGH = 1.2
PERIOD = 500e-9
EDGE_SLACK = 20e-9
OUTPUTS = ("kick", "grow", "agc_run", "agc_fast", "hold", "ready", "timeout")
INPUTS = ("rst", "near", "good")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on the path"
    return path


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    build = subprocess.run([tool("make"), "-s", "rtl"], cwd=ROOT, capture_output=True, text=True,
                           timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr

    folder = tmp_path_factory.mktemp("sequencer")
    (folder / "sequencer.sp").write_text(DECK.read_text().replace("$ROOT", str(ROOT)))
    simulation = subprocess.run([tool("ngspice"), "-b", "sequencer.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=300)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    waves = raw.read(folder / "sequencer.raw", [f"v({name})" for name in INPUTS + OUTPUTS])

    edges = {}
    for name in INPUTS + OUTPUTS:
        edges[name] = signal.edges(waves.time, waves[f"v({name})"], HIGH / 2)
    return waves, edges


def rises(edges, name):
    return edges[name][0]


def falls(edges, name):
    return edges[name][1]


def between(instants, start, end):
    return instants[(instants > start) & (instants < end)]


def cycles(delay):
    return delay / PERIOD


def level(waves, name, instant):
    return signal.level_at(waves.time, waves[f"v({name})"], instant) > HIGH / 2


# ---- first release ---------------------------------------------------------------

def test_kick_grow_agc_run_ready_in_order(run):
    _, edges = run
    release = falls(edges, "rst")[0]
    kick = between(rises(edges, "kick"), release, 12e-6)
    assert kick.size == 1
    grow_on = between(rises(edges, "grow"), release, 12e-6)
    grow_off = between(falls(edges, "grow"), release, 20e-6)
    run_on = between(rises(edges, "agc_run"), release, 20e-6)
    ready_on = between(rises(edges, "ready"), release, 30e-6)
    assert grow_on.size == grow_off.size == run_on.size == ready_on.size == 1
    assert kick[0] == pytest.approx(grow_on[0], abs=EDGE_SLACK)
    assert kick[0] < grow_off[0] <= run_on[0] + EDGE_SLACK < ready_on[0]
    assert falls(edges, "hold")[0] == pytest.approx(kick[0], abs=EDGE_SLACK)


def test_release_waits_two_sync_cycles_and_four_bias_cycles(run):
    _, edges = run
    release = falls(edges, "rst")[0]
    delay = cycles(rises(edges, "kick")[0] - release)
    assert 6 < delay <= 7


def test_kick_lasts_one_cycle(run):
    _, edges = run
    width = falls(edges, "kick")[0] - rises(edges, "kick")[0]
    assert width == pytest.approx(PERIOD, abs=EDGE_SLACK)


def test_grow_holds_until_amp_near(run):
    _, edges = run
    near = rises(edges, "near")[0]
    grow_off = falls(edges, "grow")[0]
    assert 2 < cycles(grow_off - near) <= 3


def test_trim_runs_fast_until_amp_good_held_twelve_cycles(run):
    waves, edges = run
    good = rises(edges, "good")[0]
    ready = rises(edges, "ready")[0]
    fast_off = falls(edges, "agc_fast")[0]
    assert rises(edges, "agc_fast")[0] == pytest.approx(rises(edges, "agc_run")[0], abs=EDGE_SLACK)
    assert 13 < cycles(fast_off - good) <= 14
    assert level(waves, "agc_run", fast_off + PERIOD)
    assert not level(waves, "ready", fast_off + PERIOD)
    assert level(waves, "agc_run", ready + PERIOD)
    assert not level(waves, "grow", ready + PERIOD)


def test_ready_waits_for_amp_good_held_eight_cycles_at_normal_speed(run):
    waves, edges = run
    fast_off = falls(edges, "agc_fast")[0]
    ready = rises(edges, "ready")[0]
    assert 7 < cycles(ready - fast_off) < 8 + EDGE_SLACK / PERIOD
    assert not level(waves, "agc_fast", ready + PERIOD)


# ---- losing amp_good ---------------------------------------------------------------

def test_short_loss_of_amp_good_keeps_ready(run):
    _, edges = run
    assert between(falls(edges, "ready"), 30e-6, 40e-6).size == 0


def test_loss_for_eight_cycles_returns_to_trim(run):
    waves, edges = run
    lost = between(falls(edges, "good"), 39e-6, 41e-6)[0]
    ready_off = between(falls(edges, "ready"), lost, 50e-6)
    assert ready_off.size == 1
    assert 9 < cycles(ready_off[0] - lost) <= 10
    assert between(rises(edges, "agc_fast"), lost, 50e-6)[0] == pytest.approx(ready_off[0],
                                                                              abs=EDGE_SLACK)
    assert level(waves, "agc_run", ready_off[0] + PERIOD)
    assert between(rises(edges, "ready"), ready_off[0], 60e-6).size == 1


# ---- reset --------------------------------------------------------------------------

def test_pulse_shorter_than_a_cycle_resets_at_once(run):
    waves, edges = run
    pulse = between(rises(edges, "rst"), 59e-6, 61e-6)[0]
    assert between(falls(edges, "ready"), pulse, 61e-6)[0] - pulse < EDGE_SLACK
    assert between(falls(edges, "agc_run"), pulse, 61e-6)[0] - pulse < EDGE_SLACK
    assert between(rises(edges, "hold"), pulse, 61e-6)[0] - pulse < EDGE_SLACK
    assert between(rises(edges, "kick"), pulse, 70e-6).size == 1
    assert between(rises(edges, "ready"), pulse, 76e-6).size == 1


def test_timeout_kicks_again_without_the_agc(run):
    waves, edges = run
    release = between(falls(edges, "rst"), 76e-6, 78e-6)[0]
    timeout = rises(edges, "timeout")
    assert timeout.size == 1
    assert 201 < cycles(timeout[0] - release) <= 202
    kicks = between(rises(edges, "kick"), release, 182e-6)
    assert kicks.size == 2
    assert kicks[1] == pytest.approx(timeout[0], abs=EDGE_SLACK)
    assert between(rises(edges, "agc_run"), release, 182e-6).size == 0
    assert level(waves, "grow", 181e-6)


def test_timeout_holds_until_reset(run):
    waves, edges = run
    reset = rises(edges, "rst")[-1]
    assert level(waves, "timeout", reset - PERIOD)
    assert falls(edges, "timeout")[0] - reset < EDGE_SLACK
    assert level(waves, "hold", reset + PERIOD)


def test_no_output_sits_between_the_levels(run):
    waves, _ = run
    step = np.diff(waves.time)
    for name in OUTPUTS:
        wave = waves[f"v({name})"]
        middle = (wave[:-1] > 0.1 * HIGH) & (wave[:-1] < 0.9 * HIGH)
        assert step[middle].sum() < 50e-9, name


# ---- synthesis ------------------------------------------------------------------------

@pytest.mark.parametrize("top", ["wake_sequencer", "sequencer_cosim"])
def test_yosys_synthesises_without_latches(tmp_path, top):
    script = (f"read_slang --top {top} {' '.join(str(path) for path in SOURCES)}; "
              f"synth -top {top}; check -assert; stat")
    result = subprocess.run([tool("yosys"), "-p", script], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    statistics = result.stdout.split("Printing statistics")[-1]
    assert "LATCH" not in statistics.upper()
    flops = sum(int(count) for count in re.findall(r"^\s+(\d+)\s+\$_DFF\w*", statistics, re.MULTILINE))
    assert flops >= 20


def test_icarus_builds_without_warnings(tmp_path):
    result = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", "sequencer_cosim",
                             "-o", str(tmp_path / "sequencer.vvp")] + [str(path) for path in SOURCES],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "warning" not in (result.stdout + result.stderr).lower()


def prove_next_state(tmp_path, code):
    script = (f"read_slang --top wake_sequencer {SOURCES[0]}; proc; async2sync; "
              f"sat -seq 1 -set state {code} -prove state_next 0 -verify")
    return subprocess.run([tool("yosys"), "-p", script], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)


@pytest.mark.parametrize("code", [6, 7])
def test_unused_state_codes_go_to_off(tmp_path, code):
    result = prove_next_state(tmp_path, code)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert "SUCCESS" in result.stdout


def test_off_proof_fails_for_a_used_state(tmp_path):
    result = prove_next_state(tmp_path, 3)
    assert result.returncode != 0
    assert "FAIL" in result.stdout
