#!/usr/bin/env python3
# ==============================================================================
# sequencer_tb.py  self-checking bench and reset test of the sequencer
# ==============================================================================
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(os.path.abspath(__file__)).parent.parent
sys.path.insert(0, str(ROOT))

from meas import raw, signal  # noqa: E402
import tools  # noqa: E402

RESET_BENCH = ROOT / "benches" / "sequencer_reset_tb.sv"
DECK = ROOT / "benches" / "sequencer_tb.sp"
KIT_OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"

# ---- sequencer and bench constants ---------------------------------------------
HIGH           = 1.2
PERIOD         = 500e-9
SLACK          = 20e-9
BIAS_CYCLES    = 4
GOOD_CYCLES    = 12
SETTLE_CYCLES  = 8
LOST_CYCLES    = 8
TIMEOUT_CYCLES = 200
IREF_HIGH      = 10.5e-3
IREF_OPEN      = 5e-3
AMPLITUDE      = 1e-6
AMPLITUDE_TOL  = 10.0
TEND           = 298e-6
TOOL_MINUTES   = 10

LOGIC = ("pd", "rst", "amp_near", "amp_good", "kick", "grow", "agc_run", "agc_fast", "hold",
         "ready", "timeout")
OUTPUTS = ("kick", "grow", "agc_run", "agc_fast", "hold", "ready", "timeout")
TRACES = ["v(dvdd)", "v(iref)", "i(vouti)", "i(voutq)"] + [f"v({name})" for name in LOGIC]


class BenchError(tools.ToolError):
    """A tool failed or a waveform is missing, so no figure can be given."""


# ---- tools -----------------------------------------------------------------------

def compile_rtl(folder):
    """Icarus images of the cosim wrapper and of the reset test, from the RTL as it is now."""
    text = tools.compile_rtl(folder / "sequencer.vvp", "sequencer_cosim", tools.RTL,
                             folder / "iverilog_cosim.log", TOOL_MINUTES)
    text += tools.compile_rtl(folder / "sequencer_reset.vvp", "sequencer_reset_tb",
                              [tools.RTL[0], RESET_BENCH], folder / "iverilog_reset.log", TOOL_MINUTES)
    return len(re.findall(r"(?i)warning", text))


def reset_test(folder):
    text = tools.run(["vvp", "-n", str(folder / "sequencer_reset.vvp")], folder / "sequencer_reset.log",
                     TOOL_MINUTES, cwd=folder)
    found = {}
    for name in ("unknown_outputs", "checked_samples", "ready_cycles", "timeout_cycles"):
        match = re.search(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
        if not match:
            raise BenchError(f"the reset test printed no {name}")
        found[name] = int(match.group(1))
    if found["checked_samples"] == 0:
        raise BenchError("the reset test checked nothing")
    return found


def simulate(folder, model):
    if not model.is_file():
        raise BenchError(f"oscillator model {model} not found")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not Path(pdk_root, KIT_OSDI).is_dir():
        raise BenchError("PDK_ROOT does not hold the ihp-sg13g2 kit")

    deck = DECK.read_text()
    for key, value in (("$PDK_ROOT", pdk_root), ("$ROOT", str(ROOT)), ("$RUN", str(folder))):
        deck = deck.replace(key, value)
    (folder / "sequencer_tb.sp").write_text(deck)

    # OSDI models must be known before the netlist is parsed, so they are loaded by
    # the start-up file of the run folder.
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    init += [f"osdi {path}" for path in sorted(Path(pdk_root, KIT_OSDI).glob("*.osdi"))]
    init += [f"osdi {model.resolve()}"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    (folder / "sequencer_tb.raw").unlink(missing_ok=True)
    tools.run(["ngspice", "-b", "sequencer_tb.sp"], folder / "sequencer_tb_ngspice.log", TOOL_MINUTES,
              cwd=folder, env=environment, scan=True)

    try:
        waves = raw.read(folder / "sequencer_tb.raw", TRACES)
    except raw.RawFileError as error:
        raise BenchError(str(error)) from error
    if waves.time[-1] < TEND * 0.999:
        raise BenchError(f"the transient stopped at {waves.time[-1] * 1e6:.3f} us")
    return waves


# ---- waveform helpers --------------------------------------------------------------

class Timeline:
    def __init__(self, waves):
        self.waves = waves
        self.time = waves.time
        self.edges = {name: signal.edges(self.time, waves[f"v({name})"], HIGH / 2) for name in LOGIC}
        self.edges["iref_high"] = signal.edges(self.time, waves["v(iref)"], IREF_HIGH)
        self.edges["iref_open"] = signal.edges(self.time, waves["v(iref)"], IREF_OPEN)

    def rises(self, name, start=0.0, end=np.inf):
        instants = self.edges[name][0]
        return instants[(instants > start) & (instants < end)]

    def falls(self, name, start=0.0, end=np.inf):
        instants = self.edges[name][1]
        return instants[(instants > start) & (instants < end)]

    def level(self, name, instant):
        return signal.level_at(self.time, self.waves[f"v({name})"], instant)

    def high(self, name, instant):
        return self.level(name, instant) > HIGH / 2

    def peak(self, name, start, end):
        inside = (self.time >= start) & (self.time <= end)
        values = [self.level(name, start), self.level(name, end)]
        values += list(self.waves[f"v({name})"][inside])
        return float(max(values))

    def longest_between_levels(self, name, start):
        """Longest stay of a logic trace between 10 and 90 % of the high level."""
        inside = self.time >= start
        time = self.time[inside]
        wave = self.waves[f"v({name})"][inside]
        middle = (wave > 0.1 * HIGH) & (wave < 0.9 * HIGH)
        longest, begin = 0.0, None
        for index in range(time.size):
            if middle[index] and begin is None:
                begin = time[max(index - 1, 0)]
            elif not middle[index] and begin is not None:
                longest = max(longest, time[index] - begin)
                begin = None
        if begin is not None:
            longest = max(longest, time[-1] - begin)
        return longest

    def amplitude_error(self, instant, end):
        """Worst envelope error, in percent of 1 uA, over the cycle holding instant and the two after."""
        inside = (self.time >= instant - 2e-6) & (self.time <= min(instant + 4e-6, end))
        envelope = signal.cycle_envelope(self.time[inside], self.waves["i(vouti)"][inside],
                                         self.waves["i(voutq)"][inside], min_cycles=3)
        chosen = (envelope.end > instant) & (envelope.start < instant + 2.5e-6)
        if not np.any(chosen):
            raise signal.SignalError("no whole cycle at READY")
        errors = 100.0 * (envelope.value[chosen] / AMPLITUDE - 1.0)
        return float(errors[np.argmax(np.abs(errors))])


def cycles(delay):
    return delay / PERIOD


class Checks:
    def __init__(self):
        self.rows = []

    def add(self, name, passed, value, expected):
        self.rows.append((name, bool(passed), value, expected))

    def measure(self, name, function, expected, judge):
        """Run a measurement; one that cannot be made fails."""
        try:
            value = function()
        except (signal.SignalError, IndexError, ValueError) as error:
            self.add(name, False, f"not measured ({error})", expected)
            return None
        self.add(name, judge(value), value, expected)
        return value

    @property
    def failures(self):
        return sum(1 for row in self.rows if not row[1])

    def write(self, path, header):
        lines = list(header)
        for name, passed, value, expected in self.rows:
            shown = f"{value:.4g}" if isinstance(value, (float, np.floating)) else str(value)
            lines.append(f"{'pass' if passed else 'FAIL'}  {name:<28} {shown:<24} {expected}")
        lines.append(f"failed checks: {self.failures} of {len(self.rows)}")
        path.write_text("\n".join(lines) + "\n")


# ---- scenarios -----------------------------------------------------------------------

def check_wakeup(checks, line, label, release, end):
    """A normal wake-up from release: one kick, grow, fast trim, settle and one READY."""
    kicks = line.rises("kick", release, end)
    grows = line.rises("grow", release, end)
    grow_off = line.falls("grow", release, end)
    fast_on = line.rises("agc_fast", release, end)
    fast_off = line.falls("agc_fast", release, end)
    ready_on = line.rises("ready", release, end)
    counts = (kicks.size, grows.size, grow_off.size, fast_on.size, fast_off.size, ready_on.size)
    checks.add(f"{label}_edge_counts", counts == (1,) * 6, " ".join(str(count) for count in counts),
               "one each of kick, grow on, grow off, agc_fast on, agc_fast off, READY on")
    # The first of each edge is still timed, so that a failed count comes with figures.
    if min(counts) == 0:
        return None

    kick, ready = kicks[0], ready_on[0]
    ready_off = line.falls("ready", ready, end)
    checks.add(f"{label}_ready_held", ready_off.size == 0,
               (ready_off[0] - ready) * 1e6 if ready_off.size else "held",
               "READY stays high once risen (us to its first fall)")
    checks.add(f"{label}_kick_cycles", 2 + BIAS_CYCLES < cycles(kick - release) <= 3 + BIAS_CYCLES,
               cycles(kick - release), f"release to kick, {2 + BIAS_CYCLES} to {3 + BIAS_CYCLES} cycles")
    width = line.falls("kick", kick, end)
    checks.add(f"{label}_kick_width_cycles",
               width.size > 0 and abs(width[0] - kick - PERIOD) < SLACK,
               cycles(width[0] - kick) if width.size else "no fall", "1 cycle")
    in_order = (abs(grows[0] - kick) < SLACK and kick < grow_off[0]
                and abs(grow_off[0] - fast_on[0]) < SLACK and fast_on[0] < fast_off[0] < ready)
    checks.add(f"{label}_order", in_order,
               " < ".join(f"{instant * 1e6:.3f}" for instant in (kick, grow_off[0], fast_off[0], ready)),
               "kick with grow, grow off at agc_fast on, agc_fast off, READY (us)")
    # SETTLE ends after SETTLE_CYCLES consecutive cycles of amp_good through the
    # two-flop synchroniser, so a loss inside it starts the count again.
    settle = cycles(ready - fast_off[0])
    lost = line.falls("amp_good", fast_off[0] - 2 * PERIOD, ready).size > 0
    held = all(line.high("amp_good", ready - k * PERIOD) for k in range(2, SETTLE_CYCLES + 2))
    if lost:
        passed, expected = settle > SETTLE_CYCLES - 1 and held, \
            f"agc_fast off to READY above {SETTLE_CYCLES} cycles, amp_good held the {SETTLE_CYCLES} before"
    else:
        passed, expected = SETTLE_CYCLES - 1 < settle < SETTLE_CYCLES + SLACK / PERIOD, \
            f"agc_fast off to READY, {SETTLE_CYCLES} cycles"
    checks.add(f"{label}_settle_cycles", passed, settle, expected)
    checks.add(f"{label}_agc_run", line.high("agc_run", ready + PERIOD) and not line.high("hold", ready),
               f"agc_run {line.level('agc_run', ready + PERIOD):.3g} V, hold {line.level('hold', ready):.3g} V",
               "agc_run high and hold low with READY")
    wake = (ready - release) * 1e6
    checks.add(f"{label}_wake_us", wake < TIMEOUT_CYCLES * PERIOD * 1e6, wake,
               f"release to READY, below {TIMEOUT_CYCLES * PERIOD * 1e6:.0f} us")
    checks.add(f"{label}_no_timeout", line.peak("timeout", release + SLACK, end) < 0.1 * HIGH,
               line.peak("timeout", release + SLACK, end), "timeout below 0.12 V (V)")
    checks.measure(f"{label}_amp_err_pct", lambda: line.amplitude_error(ready, end),
                   f"envelope at READY within {AMPLITUDE_TOL:.0f} % of 1 uA",
                   lambda value: abs(value) <= AMPLITUDE_TOL)
    return ready


def amp_good_losses(line, start, end):
    """Losses of amp_good that begin in the window, as (start, end); end is inf if it never returns."""
    losses = []
    for fall in line.falls("amp_good", start, end):
        back = line.rises("amp_good", fall)
        losses.append((fall, back[0] if back.size else np.inf))
    return losses


def check_short_loss(checks, line, label, start, end):
    losses = amp_good_losses(line, start, end)
    longest = max((cycles(back - fall) for fall, back in losses), default=0.0)
    checks.add(f"{label}_loss_cycles", len(losses) > 0 and longest < LOST_CYCLES - 1, longest,
               f"amp_good lost at least once, each loss below {LOST_CYCLES - 1} cycles")
    lowest = float(np.min(line.waves["v(ready)"][(line.time > start) & (line.time < end)]))
    checks.add(f"{label}_ready_kept", line.rises("ready", start, end).size == 0 and lowest > 0.9 * HIGH,
               lowest, "READY stays above 1.08 V (V)")


def check_long_loss(checks, line, label, start, end):
    """The first loss in the window outlasts LOST_CYCLES: READY falls, re-trims and returns."""
    losses = amp_good_losses(line, start, end)
    if not losses:
        checks.add(f"{label}_loss_cycles", False, "no loss", f"amp_good lost above {LOST_CYCLES + 1} cycles")
        return
    fall, back = losses[0]
    checks.add(f"{label}_loss_cycles", cycles(back - fall) > LOST_CYCLES + 1, cycles(back - fall),
               f"amp_good lost above {LOST_CYCLES + 1} cycles")
    checks.add(f"{label}_ready_before", line.high("ready", fall - SLACK), line.level("ready", fall - SLACK),
               "READY high when amp_good is lost (V)")

    ready_off = line.falls("ready", fall, end)
    if ready_off.size == 0:
        checks.add(f"{label}_ready_drop_cycles", False, "READY kept", f"{LOST_CYCLES + 1} to {LOST_CYCLES + 2} cycles")
        return
    delay = cycles(ready_off[0] - fall)
    checks.add(f"{label}_ready_drop_cycles", LOST_CYCLES + 1 < delay <= LOST_CYCLES + 2 + SLACK / PERIOD,
               delay, f"loss to READY low, {LOST_CYCLES + 1} to {LOST_CYCLES + 2} cycles")
    fast_on = line.rises("agc_fast", fall, end)
    checks.add(f"{label}_retrim", fast_on.size > 0 and abs(fast_on[0] - ready_off[0]) < SLACK
               and line.high("agc_run", ready_off[0] + PERIOD) and not line.high("grow", ready_off[0] + PERIOD),
               f"agc_fast on {fast_on[0] * 1e6:.3f} us" if fast_on.size else "agc_fast never on",
               "agc_fast on with READY low, agc_run held, no grow")
    ready_on = line.rises("ready", ready_off[0], end)
    fast_off = line.falls("agc_fast", ready_off[0], end)
    returned = (ready_on.size == 1 and line.falls("ready", ready_off[0] + SLACK, end).size == 0
                and fast_off.size > 0 and fast_off[0] < ready_on[0]
                and line.rises("kick", fall, end).size == 0)
    checks.add(f"{label}_ready_return_us", returned,
               (ready_on[0] - ready_off[0]) * 1e6 if ready_on.size else "no return",
               "READY back once after agc_fast off, no kick")


def check_pd_pulse(checks, line, label, start, end):
    pulse_on, pulse_off = line.rises("pd", start, end), line.falls("pd", start, end)
    if pulse_on.size == 0 or pulse_off.size == 0:
        raise BenchError(f"no pd pulse between {start * 1e6:.1f} and {end * 1e6:.1f} us")
    width = pulse_off[0] - pulse_on[0]
    checks.add(f"{label}_pd_width_ns", 0 < width < PERIOD, width * 1e9, "pd pulse shorter than a cycle")
    checks.add(f"{label}_ready_before", line.high("ready", pulse_on[0] - SLACK),
               line.level("ready", pulse_on[0] - SLACK), "READY high before pd (V)")
    ready_off = line.falls("ready", pulse_on[0] - SLACK, end)
    delay = (ready_off[0] - pulse_on[0]) * 1e9 if ready_off.size else np.inf
    checks.add(f"{label}_ready_off_ns", delay < SLACK * 1e9, delay, "READY low within 20 ns of pd")
    outputs_reset = (line.high("hold", pulse_on[0] + SLACK) and not line.high("agc_run", pulse_on[0] + SLACK)
                     and not line.high("kick", pulse_on[0] + SLACK))
    checks.add(f"{label}_outputs_reset", outputs_reset,
               f"hold {line.level('hold', pulse_on[0] + SLACK):.3g} V, "
               f"agc_run {line.level('agc_run', pulse_on[0] + SLACK):.3g} V", "hold high and agc_run low at once")
    release = line.falls("rst", pulse_on[0], end)
    if release.size == 0:
        raise BenchError("rst never falls after the pd pulse")
    check_wakeup(checks, line, label, release[0], end)


def check_timeout(checks, line, label, start, end):
    """iref open from start: no amp_good, so the timeout and a fresh kick follow."""
    pulse = line.rises("pd", start, end)
    release = line.falls("rst", start, end)
    if pulse.size == 0 or release.size == 0:
        raise BenchError(f"no release between {start * 1e6:.1f} and {end * 1e6:.1f} us")
    release = release[0]
    checks.add(f"{label}_no_amp_good", line.peak("amp_good", release, end) < 0.1 * HIGH,
               line.peak("amp_good", release, end), "amp_good low with iref open (V)")

    timeout_on = line.rises("timeout", release, end)
    delay = cycles(timeout_on[0] - release) if timeout_on.size else np.inf
    checks.add(f"{label}_timeout_cycles", timeout_on.size == 1 and TIMEOUT_CYCLES + 1 < delay <= TIMEOUT_CYCLES + 2,
               delay, f"release to timeout, {TIMEOUT_CYCLES + 1} to {TIMEOUT_CYCLES + 2} cycles "
               f"({TIMEOUT_CYCLES * PERIOD * 1e6:.0f} us)")
    if timeout_on.size == 0:
        return
    timeout = timeout_on[0]

    kicks = line.rises("kick", release, end)
    first = kicks.size > 0 and 2 + BIAS_CYCLES < cycles(kicks[0] - release) <= 3 + BIAS_CYCLES
    again = kicks.size == 2 and abs(kicks[-1] - timeout) < SLACK
    width = line.falls("kick", timeout - SLACK, end)
    again = again and width.size > 0 and abs(width[0] - kicks[-1] - PERIOD) < SLACK
    checks.add(f"{label}_rekick", first and again,
               " ".join(f"{instant * 1e6:.3f}" for instant in kicks),
               "a kick after release and a one-cycle kick with timeout (us)")
    preset = (line.peak("agc_run", release + SLACK, end) < 0.1 * HIGH
              and line.peak("agc_fast", release + SLACK, end) < 0.1 * HIGH
              and line.high("grow", timeout + PERIOD) and not line.high("hold", timeout + PERIOD))
    checks.add(f"{label}_agc_preset", preset,
               f"agc_run peak {line.peak('agc_run', release + SLACK, end):.3g} V, "
               f"grow {line.level('grow', timeout + PERIOD):.3g} V",
               "AGC at its preset (agc_run, agc_fast low), grow high after the re-kick")
    checks.add(f"{label}_ready_low", line.peak("ready", release, end) < 0.1 * HIGH,
               line.peak("ready", release, end), "READY below 0.12 V (V)")

    clear = line.rises("pd", timeout, np.inf)
    held = clear.size > 0 and np.min(line.waves["v(timeout)"][(line.time > timeout + SLACK)
                                                               & (line.time < clear[0])]) > 0.9 * HIGH
    cleared = line.falls("timeout", timeout, np.inf)
    checks.add(f"{label}_held_until_pd", held and cleared.size > 0 and cleared[0] - clear[0] < SLACK,
               (cleared[0] - clear[0]) * 1e9 if held and cleared.size else "not held",
               "timeout high until pd, low within 20 ns of it (ns)")


def check_supply_ramp(checks, line):
    """dvdd from 0 with pd low: the power-on reset holds rst until the supply is up."""
    dvdd = line.waves["v(dvdd)"]
    final = float(dvdd[-1])
    t90 = signal.edges(line.time, dvdd, 0.9 * final)[0]
    rst_on, rst_off = line.rises("rst"), line.falls("rst")
    if t90.size == 0 or rst_on.size == 0 or rst_off.size == 0:
        raise BenchError("the supply ramp or the power-on reset is missing from the waveforms")
    checks.add("ramp_reset_asserted", rst_on[0] < t90[0], line.level("dvdd", rst_on[0]),
               "rst high before dvdd reaches 90 % (dvdd at rst, V)")
    checks.add("ramp_release_after_supply_us", rst_off[0] > t90[0], (rst_off[0] - t90[0]) * 1e6,
               "rst falls after dvdd reaches 90 %")
    # Before rst reaches the bridge threshold the logic has no supply and reads unknown.
    start = rst_on[0] + SLACK
    ready_on = line.rises("ready", start)
    stop = ready_on[0] - SLACK if ready_on.size else line.time[-1]
    checks.add("ramp_ready_low", line.peak("ready", start, stop) < 0.1 * HIGH,
               line.peak("ready", start, stop), "READY below 0.12 V from reset to the wake-up (V)")
    longest = max(line.longest_between_levels(name, start) for name in OUTPUTS)
    checks.add("outputs_known_ns", longest < 10e-9, longest * 1e9,
               "no output between 10 and 90 % for 10 ns or more after reset")
    return rst_off[0]


def judge(line):
    checks = Checks()
    glitch, opened, closed = line.rises("iref_high"), line.falls("iref_open"), line.rises("iref_open")
    pd_on = line.rises("pd")
    if glitch.size != 1 or opened.size != 2 or closed.size != 1 or pd_on.size != 3:
        raise BenchError(f"stimulus edges missing: {glitch.size} iref glitches, {opened.size} opens, "
                         f"{closed.size} closes, {pd_on.size} pd pulses")

    # Each window opens a little before its stimulus edge, which the model may
    # answer within the edge itself.
    release = check_supply_ramp(checks, line)
    check_wakeup(checks, line, "ramp_wake", release, glitch[0] - SLACK)
    check_short_loss(checks, line, "glitch", glitch[0] - SLACK, opened[0] - SLACK)
    check_long_loss(checks, line, "long_loss", opened[0] - SLACK, pd_on[0] - SLACK)
    check_pd_pulse(checks, line, "pd_pulse", pd_on[0] - SLACK, opened[1] - SLACK)
    check_timeout(checks, line, "timeout", opened[1] - SLACK, pd_on[2])
    return checks


# ---- main ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--model", help="compiled oscillator model, in place of model/quadosc.va")
    arguments = parser.parse_args()
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sequencer_tb: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "sequencer_tb.log"

    try:
        warnings = compile_rtl(folder)
        reset = reset_test(folder)
        model = Path(arguments.model).resolve() if arguments.model else tools.compile_model(folder, TOOL_MINUTES)
        line = Timeline(simulate(folder, model))
        checks = judge(line)
    except (tools.ToolError, raw.RawFileError, signal.SignalError) as error:
        log.write_text(f"bench failed: {error}\n")
        print(f"sequencer_tb: {error}", file=sys.stderr)
        return 1

    checks.add("icarus_warnings", warnings == 0, warnings, "no warning from iverilog -Wall")
    header = [f"reset test: {reset['checked_samples']} output samples, {reset['ready_cycles']} cycles "
              f"with READY, {reset['timeout_cycles']} with timeout, {reset['unknown_outputs']} unknown",
              f"model: {model}", ""]
    checks.write(log, header)
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"failures = {checks.failures}")
    print(f"checks written to {log}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
