# ==============================================================================
# model.py  model bench: block parameters, Verilog-A model, transistor check
# ==============================================================================
import math
import os
import re
import shutil
import sys
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from meas import agc_fast, raw, signal  # noqa: E402
import tools  # noqa: E402

DECKS = ROOT / "benches" / "model"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

AMP0 = 1.0e-6          # output amplitude of the detector's reference point
AMP_STEP = 1.1e-6      # second detector amplitude
TAIL_SPAN = 0.15       # MCBTA2 tail input below and above, for gm2's exponent
GROWTH_SPAN = 0.05     # tail input about the condition, for the envelope plant
SETTLE = 12e-6         # RUN time kept after READY
TRAN_STOP = 90e-6      # transistor run, if READY never rises
MODEL_STOP = 100e-6
TOOL_MINUTES = 30
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class BenchError(tools.ToolError):
    pass


# ---- running decks -------------------------------------------------------------

class Run:
    def __init__(self, folder):
        self.folder = folder

    def deck(self, name, template, values, wanted=()):
        text = Template((DECKS / template).read_text()).safe_substitute(values)
        if "${" in text:
            raise BenchError(f"{template}: a placeholder is left: {text[text.index('${'):][:30]}")
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        log = f"{name}.log"
        text = tools.run(["ngspice", "-b", deck.name], self.folder / log, TOOL_MINUTES, cwd=self.folder,
                         scan=True, errors=self.folder / f"{name}.err")
        printed = {}
        for line in text.splitlines():
            match = VALUE.match(line)
            if match:
                printed[match.group(1).lower()] = float(match.group(2))
        missing = [key for key in wanted if key not in printed]
        if missing:
            raise BenchError(f"{name}: no value printed for {', '.join(missing)}, see {log}")
        for key in wanted:
            if not math.isfinite(printed[key]):
                raise BenchError(f"{name}: {key} is not finite")
        return printed

    def table(self, name):
        path = self.folder / name
        if not path.exists():
            raise BenchError(f"{name} was not written")
        lines = path.read_text().splitlines()
        try:
            data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
        except ValueError as error:
            raise BenchError(f"{name}: unreadable line ({error})") from error
        if data.ndim != 2 or data.shape[0] < 2:
            raise BenchError(f"{name}: no data")
        return data


def complex_columns(data):
    """First column the frequency, then real and imaginary pairs."""
    columns = [data[:, k] + 1j * data[:, k + 1] for k in range(1, data.shape[1] - 1, 2)]
    return data[:, 0], columns


def at(frequency, values, target):
    return np.interp(target, frequency, values.real) + 1j * np.interp(target, frequency, values.imag)


def lag_time(phase, omega):
    """First-order lag whose phase at omega is phase (radians, negative for a lag)."""
    return max(-math.tan(phase) / omega, 0.0)


# ---- block benches ---------------------------------------------------------------

def bias_bench(run, base):
    names = ["itail1", "ifix2", "icm", "ibias", "ibias_det", "ibias_agc", "itail2_grow", "ikick"]
    printed = run.deck("bias", "bias.sp", base, names)
    bias = {name: abs(printed[name]) for name in names}
    bias["igrow2"] = bias.pop("itail2_grow") - bias["ifix2"]
    if bias["itail1"] < 0.2e-6 or bias["ifix2"] < 0.1e-6:
        raise BenchError(f"bias: the constant-gm bias did not start (itail1 {bias['itail1']:.3g} A)")
    return bias


def detector_bench(run, base, bias, core):
    period = 1.0 / core["freq_zero"]
    tstep = 14e-6
    tstop = 28e-6
    window = 4 * period
    values = dict(base, ibias_det=bias["ibias_det"], amp_a=AMP0, amp_b=AMP_STEP, tstep=tstep,
                  tstop=tstop, freq=core["freq_zero"], kdet_i=core["kdet_i"], kdet_q=core["kdet_q"],
                  ta0=tstep - window, ta1=tstep, tb0=tstop - window, tb1=tstop)
    printed = run.deck("detector", "detector.sp", values, ["vdet_a", "vdet_b", "vref_v", "iref_v"])
    omega = 2 * math.pi * 1e6
    frequency, (zdet,) = complex_columns(run.table("ac_vdet.txt"))
    ydet = 1 / at(frequency, zdet, 1e6)
    frequency, (zcmp, zin) = complex_columns(run.table("ac_vcmp.txt"))
    omega_cmp = 2 * math.pi * 1e5
    ycmp = 1 / at(frequency, zcmp, 1e5)
    hin = at(frequency, zcmp, 1e5) / at(frequency, zin, 1e5)
    detector = {
        "vdet0": printed["vdet_a"],
        "kdet": (printed["vdet_b"] - printed["vdet_a"]) / (AMP_STEP - AMP0),
        "kref": printed["vref_v"] / abs(printed["iref_v"]),
        "vref": printed["vref_v"],
        "tdet": ydet.imag / (omega * ydet.real),
        "tcmp1": ycmp.imag / (omega_cmp * ycmp.real),
        "tcmp2": hin.imag / omega_cmp,
    }
    # vref's pole, from its node admittance at 100 kHz
    frequency, (zref,) = complex_columns(run.table("ac_vref.txt"))
    yref = 1 / at(frequency, zref, 1e5)
    detector["tref"] = yref.imag / (omega_cmp * yref.real)
    if detector["kdet"] <= 0 or detector["vref"] <= 0:
        raise BenchError(f"detector: no gain or no reference ({detector})")
    return detector


def agc_preset_bench(run, base, bias):
    values = dict(base, ibias_agc=bias["ibias_agc"], ifix2=bias["ifix2"])
    printed = run.deck("agc_preset", "agc_preset.sp", values, ["itrim_pre"])
    return {"itrim_pre": abs(printed["itrim_pre"])}


def vc_network(data):
    """Conductance, Rz, Ci and the remaining capacitance at vc, from the
    admittance seen by VF, whose current flows out of vc. Rz and Ci come from the
    admittance at 100 kHz with the total capacitance taken out; higher up, the
    resistor's own distributed capacitance shows."""
    frequency, (current,) = complex_columns(data)
    admittance = -current
    low = admittance[0]
    total = low.imag / (2 * math.pi * frequency[0])
    omega = 2 * math.pi * 1e5
    inverse = 1 / (at(frequency, admittance, 1e5) - low.real - 1j * omega * total)
    ci = 1 / (omega * inverse.imag)
    rz = 1 / (omega ** 2 * ci ** 2 * inverse.real)
    return {"goa": max(low.real, 0.0), "rz": rz, "ci": ci, "cp": max(total - ci, 1e-15)}


def agc_bench(run, base, bias, detector):
    values = dict(base, ibias_agc=bias["ibias_agc"], ifix2=bias["ifix2"], vref=detector["vref"],
                  vdet_low=detector["vref"] - 0.3, vdet_high=detector["vref"] + 0.3)
    printed = run.deck("agc", "agc.sp", values,
                       ["itrim_pre", "vpre", "ima_slow", "imb_slow", "ima_fast", "imb_fast"])

    # V-to-I about the preset
    data = run.table("dc_trim.txt")
    shift, trim = data[:, 0], np.abs(data[:, 1])
    zero = int(np.argmin(np.abs(shift)))
    slope = (trim[zero + 1] - trim[zero - 1]) / (shift[zero + 1] - shift[zero - 1])

    # OTA at each speed: current into vc per volt of vref - vdet, and its lag as
    # two equal poles that give the phase it shows at 100 kHz
    gma, tota = {}, {}
    omega_ota = 2 * math.pi * 1e5
    for speed in ("slow", "fast"):
        frequency, (current,) = complex_columns(run.table(f"ac_gma_{speed}.txt"))
        gma[speed] = -current[0].real
        lag = -np.angle(at(frequency, current, 1e5) / current[0])
        if not 0 <= lag < math.pi / 2:
            raise BenchError(f"agc: the OTA's phase at 100 kHz at {speed} speed is {-math.degrees(lag):.1f} degrees")
        tota[speed] = 2 * math.tan(lag / 2) / omega_ota
    # network at vc at each speed (the fast one shorts half of Rz)
    network = {speed: vc_network(run.table(name)) for speed, name in (("slow", "ac_vc.txt"),
                                                                        ("fast", "ac_vc_fast.txt"))}
    ci = network["slow"]["ci"]
    agc = {
        "itrim_pre": abs(printed["itrim_pre"]),
        "itrim_max": float(np.max(trim)),
        "gt": slope,
        "gma_slow": gma["slow"],
        "gma_fast": gma["fast"],
        "tota_slow": tota["slow"],
        "tota_fast": tota["fast"],
        "ima_slow": 0.5 * (abs(printed["ima_slow"]) + abs(printed["imb_slow"])),
        "ima_fast": 0.5 * (abs(printed["ima_fast"]) + abs(printed["imb_fast"])),
        "goa": network["slow"]["goa"],
        "rz": network["slow"]["rz"],
        "rz_fast": network["fast"]["rz"],
        "ci": ci,
        "cp": network["slow"]["cp"],
        "cp_fast": network["fast"]["cp"],
    }
    if agc["gt"] <= 0 or agc["gma_slow"] <= 0 or agc["gma_fast"] <= agc["gma_slow"] or agc["ci"] <= 0:
        raise BenchError(f"agc: unexpected signs or sizes ({agc})")
    if agc["itrim_max"] <= agc["itrim_pre"]:
        raise BenchError("agc: the trim does not rise above its preset")
    return agc


def core_bench(run, base, bias, agc):
    itail2 = bias["ifix2"] + agc["itrim_pre"]
    values = dict(base, itail1=bias["itail1"], itail2=itail2, icm=bias["icm"], ibias=bias["ibias"],
                  itail2_low=itail2 * (1 - TAIL_SPAN), itail2_high=itail2 * (1 + TAIL_SPAN),
                  points=57, fstart=0.4e6, fstop=1.8e6)
    printed = run.deck("core", "core.sp", values, ["op_error", "op_error_low", "op_error_high"])
    for key in ("op_error", "op_error_low", "op_error_high"):
        if printed[key] > 1e-4:
            raise BenchError(f"core: no DC operating point ({key} {printed[key]:.3g} V across LDC)")

    names = ["iw", "ifb", "vp1", "vn1", "vp2", "vn2", "ioi", "ioq", "idi", "idq"]
    frequency, columns = complex_columns(run.table("ac_w1.txt"))
    w1 = dict(zip(names, columns))
    _, columns = complex_columns(run.table("ac_p1.txt"))
    p1 = dict(zip(names, columns))
    _, columns = complex_columns(run.table("ac_p2.txt"))
    p2 = dict(zip(names, columns))

    # zero-phase frequency of the loop opened at w1
    loop = w1["ifb"] / w1["iw"]
    phase = np.angle(loop)
    crossing = np.nonzero((phase[:-1] > 0) != (phase[1:] > 0))[0]
    crossing = [k for k in crossing if abs(phase[k] - phase[k + 1]) < math.pi]
    if not crossing:
        raise BenchError("core: the opened loop's phase never crosses zero between the sweep's ends")
    k = crossing[0]
    freq_zero = frequency[k] + (frequency[k + 1] - frequency[k]) * phase[k] / (phase[k] - phase[k + 1])
    omega = 2 * math.pi * freq_zero

    def pick(run_values, name):
        return at(frequency, run_values[name], freq_zero)

    # p1 drive: R1 and its node, MCBTA1 and the n1 node. MCBTA1's loop copy fb1
    # sits on n1, so its detector copy, of the same size, stands for it.
    y_p1 = 1 / pick(p1, "vp1")
    gm1 = pick(p1, "idq") / (pick(p1, "vp1") - pick(p1, "vn1"))
    y_n1 = pick(p1, "idq") / pick(p1, "vn1")

    # p2 drive: C2 with its series zero, MCBTA2 through its loop copy fb2
    y_p2_sweep = 1 / p2["vp2"]
    omega_sweep = 2 * math.pi * frequency
    c2 = np.mean(y_p2_sweep.imag / omega_sweep)
    fit = np.polyfit(omega_sweep ** 2, y_p2_sweep.real, 1)
    gm2 = pick(p2, "ifb") / (pick(p2, "vp2") - pick(p2, "vn2"))
    kout_i = abs(pick(p2, "ioi") / pick(p2, "ifb"))

    # w1 drive: the two conveyors, each as a copy with a lag
    alpha1 = -pick(w1, "vp1") * y_p1 / pick(w1, "iw")
    alpha2 = -pick(w1, "vp2") * (1 / pick(p2, "vp2")) / pick(w1, "idq")

    # MCBTA2 against its tail input
    gm2_tail = []
    for name in ("ac_p2_low.txt", "ac_p2_high.txt"):
        _, (vp2, vn2, ifb) = complex_columns(run.table(name))
        gm2_tail.append(abs(at(frequency, ifb / (vp2 - vn2), freq_zero)))
    exponent = math.log(gm2_tail[1] / gm2_tail[0]) / math.log((1 + TAIL_SPAN) / (1 - TAIL_SPAN))

    for name, value in (("gm1", gm1), ("gm2", gm2), ("alpha1", alpha1), ("alpha2", alpha2)):
        if value.real <= 0:
            raise BenchError(f"core: {name} has the wrong sign ({value:.3g}); the model's loop would not match")

    return {
        "freq_zero": freq_zero,
        "loop_gain_zero": abs(at(frequency, loop, freq_zero)),
        "r1": 1 / y_p1.real,
        "cp1": max(y_p1.imag / omega, 0.0),
        "c1": y_n1.imag / omega,
        "g1": max(y_n1.real, 0.0),
        "c2": c2,
        "rz2": max(fit[0] / c2 ** 2, 1.0),
        "g2": max(fit[1], 0.0),
        "gm1": abs(gm1),
        "tau1": lag_time(np.angle(gm1), omega),
        "gm2": abs(gm2),
        "tau2": lag_time(np.angle(gm2), omega),
        "tail2_ref": itail2,
        "gm2_exp": exponent,
        "alpha1": abs(alpha1),
        "tauw1": lag_time(np.angle(alpha1), omega),
        "alpha2": abs(alpha2),
        "tauw2": lag_time(np.angle(alpha2), omega),
        "kout_i": kout_i,
        "kout_q": abs(pick(w1, "ioq") / pick(w1, "idq")),
        "kdet_i": abs(pick(w1, "idi") / pick(w1, "ioi")),
        "kdet_q": abs(pick(w1, "idq") / pick(w1, "ioq")),
    }


# ---- model runs ------------------------------------------------------------------

MODEL_KEYS = ["itail1", "ifix2", "igrow2", "ikick", "r1", "cp1", "alpha1", "tauw1", "c1", "g1", "c2", "rz2",
              "g2", "alpha2", "tauw2", "gm1", "tau1", "gm2", "tail2_ref", "gm2_exp", "tau2", "kout_i", "kout_q",
              "vdet0", "kdet", "tdet", "tcmp1", "tcmp2", "kref", "tref", "gma_slow", "gma_fast", "tota_slow",
              "tota_fast", "ima_slow", "ima_fast", "goa", "rz", "rz_fast", "ci", "cp", "cp_fast", "gt",
              "itrim_pre", "itrim_max"]


def model_card(parameters, vlogic, extra=None):
    values = {key: parameters[key] for key in MODEL_KEYS}
    values["amp0"] = AMP0
    values["vlogic"] = vlogic
    values.update(extra or {})
    return " ".join(f"{key}={value:.6g}" for key, value in values.items())


def settled_frequency(path, ready_name, names, stop):
    waves = raw.read(path, [ready_name] + names)
    time = waves.time
    ready = waves[ready_name]
    high = np.nonzero(ready > 0.5 * np.max(ready))[0]
    if high.size == 0 or np.max(ready) < 0.3:
        raise BenchError(f"{path.name}: READY never rose")
    ready_at = time[high[0]]
    start, end = ready_at + 1e-6, min(ready_at + SETTLE, stop)
    keep = (time >= start) & (time <= end)
    frequency = signal.frequency(time[keep], waves[names[0]][keep], min_cycles=5)
    return ready_at, frequency


def settled_mean(path, ready_at, name):
    waves = raw.read(path, [name])
    keep = (waves.time >= ready_at + 1e-6) & (waves.time <= ready_at + SETTLE)
    if np.count_nonzero(keep) < 10:
        raise BenchError(f"{path.name}: too few points of {name} after READY")
    return float(np.mean(waves[name][keep]))


def envelope_rate(path, low, high, growing):
    """Growth rate of ln(envelope) where the envelope passes AMP0, and the rate's
    slope against amplitude there, from a parabola in time over the cycles whose
    envelope lies between low and high."""
    waves = raw.read(path, ["i(voi)", "i(voq)"])
    # The crossings' hysteresis scales with the largest swing in the record, so a
    # growing run is read up to its first swing above the window and a decaying
    # run from its last one on.
    above = np.flatnonzero(np.abs(waves["i(voi)"]) > 1.5 * high)
    if growing:
        keep = slice(0, above[0] if above.size else None)
    else:
        keep = slice(above[-1] if above.size else 0, None)
    envelope = signal.cycle_envelope(waves.time[keep], waves["i(voi)"][keep], waves["i(voq)"][keep])
    middle = 0.5 * (envelope.start + envelope.end)
    keep = (envelope.value > low) & (envelope.value < high) & (middle > 3e-6)
    if np.count_nonzero(keep) < 4:
        raise BenchError(f"{path.name}: fewer than four cycles with the envelope between {low:.2g} and {high:.2g} A")
    time, value = middle[keep], envelope.value[keep]
    curve = np.polyfit(time - time[0], np.log(value), 2)
    order = np.argsort(value)
    instant = np.interp(AMP0, value[order], time[order]) - time[0]
    rate = 2 * curve[0] * instant + curve[1]
    # d rate / d amplitude = (d rate / dt) / (dA / dt)
    slope = 2 * curve[0] / (rate * AMP0) if abs(rate) > 0 else 0.0
    return rate, slope


def phase_margin(run, name):
    frequency, (ret,) = complex_columns(run.table(name))
    magnitude = np.abs(ret)
    phase = np.degrees(np.unwrap(np.angle(ret)))
    phase -= 360 * round(phase[0] / 360)
    above = magnitude >= 1
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if not crossings.size:
        raise BenchError(f"{name}: the loop gain never falls through unity")
    margins = []
    for k in crossings:
        fraction = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
        margins.append((180 + phase[k] + fraction * (phase[k + 1] - phase[k]),
                        frequency[k] * (frequency[k + 1] / frequency[k]) ** fraction))
    return min(margins)


# ---- bench -------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    dvdd = float(os.environ.get("SIGNOFF_DVDD", vdd))
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    run = Run(folder)

    # model and sequencer images of this tree
    tools.compile_model(folder, TOOL_MINUTES)
    tools.compile_rtl(folder / "sequencer.vvp", "sequencer_cosim", tools.RTL, folder / "iverilog.log",
                      TOOL_MINUTES)
    top = (ROOT / "spice" / "quadosc.spice").read_text().replace("$ROOT/build/rtl/sequencer.vvp",
                                                                  str(folder / "sequencer.vvp"))
    (folder / "quadosc_top.spice").write_text(top)

    base = {"header": header, "netlist": netlist, "vdd": vdd, "dvdd": dvdd}

    # ---- block benches at this corner ----------------------------------------------
    # The core is measured at the AGC's preset trim, the detector at the core's
    # zero-phase frequency and copy ratios, and the AGC at the detector's vref.
    bias = bias_bench(run, base)
    preset = agc_preset_bench(run, base, bias)
    core = core_bench(run, base, bias, preset)
    detector = detector_bench(run, base, bias, core)
    agc = agc_bench(run, base, bias, detector)
    parameters = dict(bias, **core, **detector, **agc)

    # ---- the model with the sequencer -------------------------------------------------
    common = {"osdi": str(folder / "quadosc.osdi"), "vlogic": dvdd, "vhalf": dvdd / 2, "iref": 1e-6}
    run.deck("model_wake", "model_wake.sp", dict(common, dvdd=dvdd, vvp=str(folder / "sequencer.vvp"),
                                                 tstop=MODEL_STOP,
                                                 params=model_card(parameters, dvdd)))
    model_ready, model_freq = settled_frequency(folder / "model_wake.raw", "v(ready)", ["i(voi)", "i(voq)"],
                                                MODEL_STOP)
    model_trim = settled_mean(folder / "model_wake.raw", model_ready, "v(nosc#trim)") * 1e-6

    # ---- envelope plant of the AGC loop from the model ----------------------------------
    # The settled trim of the wake-up run marks the oscillation condition. With
    # the AGC at its preset, the tail input is then held 5 % above and below it,
    # and the two envelope rates give the plant's gain.
    condition = parameters["ifix2"] + model_trim
    rates, tails, slopes = {}, {}, {}
    for sign, tkick in ((+1, 1.02e-6), (-1, 1.5e-6)):
        tails[sign] = condition * (1 + sign * GROWTH_SPAN)
        name = "model_growth_up" if sign > 0 else "model_growth_down"
        extra = {"dtail2": tails[sign] - parameters["ifix2"] - parameters["itrim_pre"]}
        card = model_card(parameters, common["vlogic"], extra)
        run.deck(name, "model_growth.sp", dict(common, tkick=tkick, tstop=60e-6, params=card))
        (folder / "model_growth.raw").rename(folder / f"{name}.raw")
        rates[sign], slopes[sign] = envelope_rate(folder / f"{name}.raw", 0.7 * AMP0, 1.4 * AMP0, sign > 0)
    # the pairs' own compression, from the run whose rate is read more firmly
    firm = max(rates, key=lambda sign: abs(rates[sign]))
    compress = max(-slopes[firm], 0.0)
    growth = (rates[+1] - rates[-1]) / (tails[+1] - tails[-1])
    if growth <= 0:
        raise BenchError(f"model: the envelope does not grow faster with more tail current ({rates})")
    itrim0 = model_trim

    # ---- loop gain at both speeds ------------------------------------------------------------
    margins = {}
    for speed, fast in (("normal", 0), ("fast", 1)):
        loop = {"amp0": AMP0, "growth": growth, "compress": compress, "itrim0": itrim0,
                "vdet0": parameters["vdet0"], "kdet": parameters["kdet"], "tdet": parameters["tdet"],
                "vref": parameters["kref"] * 1e-6, "gma_slow": parameters["gma_slow"],
                "gma_fast": parameters["gma_fast"], "tota_slow": parameters["tota_slow"],
                "tota_fast": parameters["tota_fast"], "goa": parameters["goa"], "rz": parameters["rz"],
                "rz_fast": parameters["rz_fast"], "cp_fast": parameters["cp_fast"],
                "ci": parameters["ci"], "cp": parameters["cp"], "gt": parameters["gt"],
                "itrim_pre": parameters["itrim_pre"], "itrim_max": parameters["itrim_max"], "fast": fast}
        card = " ".join(f"{key}={value:.6g}" for key, value in loop.items())
        run.deck(f"agc_loop_{speed}", "agc_loop.sp", dict(common, params=card))
        shutil.copy(folder / "agc_loop.txt", folder / f"agc_loop_{speed}.txt")
        margins[speed] = phase_margin(run, f"agc_loop_{speed}.txt")

    # ---- the agc_fast bench's timeline on the model ----------------------------------------
    # Its figures stand beside those of the agc_fast bench on transistors at the
    # same corner.
    # Where the model's envelope cannot be read as a step response (a loop that
    # rings without end), that is printed as a note and the bench goes on.
    run.deck("model_fast", "model_fast.sp", dict(common, params=model_card(parameters, dvdd)))
    try:
        model_fast = agc_fast.analyse(raw.read(folder / "agc_fast.raw", agc_fast.TRACES))
    except agc_fast.MeasureError as error:
        model_fast = [f"# model_fast: {error}"]

    # ---- transistors: quadosc from a release to settled RUN ----------------------------------
    run.deck("quadosc_tran", "quadosc_tran.sp", dict(base, stdcells=f"{pdk}/{STDCELLS}", tstop=TRAN_STOP,
                                                     settle=SETTLE))
    tran_ready, tran_freq = settled_frequency(folder / "quadosc.raw", "v(ready)", ["i(vouti)", "i(voutq)"],
                                              TRAN_STOP)

    # ---- parameters and figures ------------------------------------------------------------
    with open(folder / "parameters.txt", "w") as handle:
        for key in sorted(parameters):
            handle.write(f"{key:12s} {parameters[key]:.6g}\n")
        for key, value in (("growth", growth), ("itrim0", itrim0), ("compress", compress), ("condition", condition),
                           ("rate_up", rates[+1]), ("rate_down", rates[-1])):
            handle.write(f"{key:12s} {value:.6g}\n")

    print(f"freq_err_pct = {100 * (model_freq - tran_freq) / tran_freq:.4f}")
    print(f"agc_pm_deg = {margins['normal'][0]:.3f}")
    print(f"agc_pm_deg = {margins['fast'][0]:.3f}")
    print(f"freq_model_mhz = {model_freq / 1e6:.5f}")
    print(f"freq_tran_mhz = {tran_freq / 1e6:.5f}")
    print(f"freq_zero_mhz = {core['freq_zero'] / 1e6:.5f}")
    print(f"agc_crossover_khz = {margins['normal'][1] / 1e3:.2f}")
    print(f"agc_crossover_khz = {margins['fast'][1] / 1e3:.2f}")
    print(f"wake_model_us = {(model_ready - 2e-6) * 1e6:.3f}")
    for line in model_fast:
        if line.startswith("#"):
            print(line, file=sys.stderr)
        else:
            print(f"model_{line}")
    print(f"wake_tran_us = {(tran_ready - 2e-6) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (tools.ToolError, raw.RawFileError, signal.SignalError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
