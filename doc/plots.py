#!/usr/bin/env python3
# ==============================================================================
# plots.py  datasheet plots from one sign-off run
# ==============================================================================
"""Usage: python3 doc/plots.py RUN_FOLDER [OUT_FOLDER]

RUN_FOLDER is what `signoff run signoff/quadosc.toml` leaves (build/signoff/quadosc).
The PNGs go to OUT_FOLDER, doc/plots by default."""

import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from meas import osc, raw, signal  # noqa: E402

SCRIPT = "doc/plots.py"
CORNER_ORDER = ("typ", "slow", "fast")
SIZE = (6.0, 3.5)
DPI = 100

WAKE_SPAN       = 45e-6
WAKE_MARGIN     = 5e-6
SHOWN_CYCLES    = 4
SPECTRUM_SPAN   = 10e6
SPECTRUM_FLOOR  = -120.0
SHOWN_HARMONICS = range(2, 6)

# sign-off rows that the corner plot must agree with, and the largest relative difference
ROWS      = {"freq": "MHz", "quad": "deg"}
AGREEMENT = 1e-4


class PlotError(Exception):
    """The run folder lacks something that a plot needs."""


# ---- run folder ------------------------------------------------------------------

def shown_path(folder):
    folder = Path(folder).resolve()
    try:
        return str(folder.relative_to(ROOT))
    except ValueError:
        return str(folder)


def find_corners(run, values):
    """Every corner that the osc bench ran, from its folders and from the freq rows."""
    bench = run / "spec" / "osc"
    if not bench.is_dir():
        raise PlotError(f"no osc bench in the run: {bench} is not a folder")
    found = {path.name for path in bench.iterdir() if path.is_dir()}
    found |= {entry["where"] for entry in values[1] if entry["row"] == "freq"}
    if "typ" not in found:
        raise PlotError(f"{bench / 'typ' / osc.RAW_NAME} is missing, and the typ plots need it")
    known = [corner for corner in CORNER_ORDER if corner in found]
    return known + sorted(set(found) - set(known))


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"sign-off values not found: {path}")
    with path.open(newline="") as stream:
        rows = list(csv.DictReader(stream))
    needed = {"row", "where", "value", "unit", "netlist"}
    if not rows or not needed <= set(rows[0]):
        raise PlotError(f"{path} has no rows with the columns {', '.join(sorted(needed))}")
    return path, rows


def signed_off(values, row, corner):
    path, rows = values
    unit = ROWS[row]
    matches = [entry for entry in rows if entry["row"] == row and entry["where"] == corner]
    if not matches:
        raise PlotError(f"{path} has no row {row} at corner {corner}")
    entry = matches[0]
    if entry["unit"] != unit:
        raise PlotError(f"{path}: row {row} at {corner} is in {entry['unit']}, not {unit}")
    return float(entry["value"]), entry["netlist"]


# ---- figures from one raw file ---------------------------------------------------------

def window(waves, start, end):
    keep = (waves.time >= start) & (waves.time <= end)
    return waves.time[keep], {name: wave[keep] for name, wave in waves.traces.items()}


def settled_window(waves, corner):
    """The window of the sign-off's settled figures, the 10 us before the iref step."""
    report = osc.Report()
    step = osc.find_step(waves.time, waves["i(vmeter_iref)"], report)
    span = osc.settled_window(waves.time, step, report)
    if span is None:
        raise PlotError(f"{corner}: no settled window ({'; '.join(report.lines)})")
    return span


def first_wake(waves):
    threshold = waves["v(dvdd)"] / 2
    pd_rise, pd_fall = signal.edges(waves.time, waves["v(pd)"], threshold)
    ready_rise, _ = signal.edges(waves.time, waves["v(ready)"], threshold)
    if pd_fall.size == 0:
        raise PlotError("typ: pd never falls, so there is no wake-up to plot")
    release = osc.find_releases(waves.time, threshold, waves["v(ready)"], pd_rise, pd_fall,
                                ready_rise)[0]
    if release.ready is None:
        raise PlotError(f"typ: READY does not rise after the release at {release.instant * 1e6:.3f} us")
    return release


def corner_figures(waves, corner, values):
    start, end = settled_window(waves, corner)
    time, traces = window(waves, start, end)
    wave_i, wave_q = traces["i(vouti)"], traces["i(voutq)"]
    figures = {"window": (start, end),
               "freq": signal.frequency(time, wave_i, osc.MIN_CYCLES) / 1e6,
               "quad": signal.quadrature_error(time, wave_i, wave_q, osc.MIN_CYCLES)}

    # Both figures come from the raw file over the osc post script's settled window and are
    # taken exactly as meas/osc.py takes them, so a difference from values.csv means that
    # the raw file and the table come from different runs.
    netlists = set()
    for row in ROWS:
        value, netlist = signed_off(values, row, corner)
        netlists.add(netlist)
        if abs(figures[row] - value) > AGREEMENT * max(abs(value), 1.0):
            raise PlotError(f"{corner}: {row} from {osc.RAW_NAME} is {figures[row]:.6g}, "
                            f"values.csv holds {value:.6g}")
    figures["netlist"] = "/".join(sorted(netlists))
    return figures


# ---- plots ---------------------------------------------------------------------------

def save(figure, out, name, source):
    path = out / name
    figure.savefig(path, dpi=DPI, facecolor="white",
                   metadata={"Description": f"generated by {SCRIPT} from {source}"})
    plt.close(figure)
    return path


def plot_wake(waves, release, out, source):
    end = min(max(WAKE_SPAN, release.ready + WAKE_MARGIN), waves.time[-1])
    time, traces = window(waves, 0.0, end)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                         gridspec_kw={"height_ratios": (3, 1)})
    top.plot(time * 1e6, traces["i(vouti)"] * 1e6, lw=0.6, label="iout_i")
    top.plot(time * 1e6, traces["i(voutq)"] * 1e6, lw=0.6, label="iout_q")
    top.set_ylabel("current (uA)")
    top.legend(loc="upper right", ncol=2, fontsize="small")

    bottom.plot(time * 1e6, traces["v(pd)"], lw=0.8, color="tab:gray", label="pd")
    bottom.plot(time * 1e6, traces["v(ready)"], lw=0.8, color="tab:red", label="READY")
    bottom.set_ylabel("(V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="center", ncol=2, fontsize="small")

    for axes in (top, bottom):
        axes.axvline(release.ready * 1e6, color="tab:red", lw=0.8, ls="--")
    top.annotate(f"READY {release.ready * 1e6:.1f} us", (release.ready * 1e6, 1.0),
                 xycoords=("data", "axes fraction"), xytext=(-4, -12),
                 textcoords="offset points", ha="right", fontsize="small", color="tab:red")
    top.set_xlim(0, end * 1e6)
    figure.tight_layout()
    return save(figure, out, "wakeup.png", source)


def plot_spectrum(waves, span, out, source):
    time, traces = window(waves, *span)
    spectra = {label: signal.spectrum(time, traces[name], osc.MIN_CYCLES)
               for label, name in (("iout_i", "i(vouti)"), ("iout_q", "i(voutq)"))}

    figure, axes = plt.subplots(figsize=SIZE)
    harmonics = {}
    for label, found in spectra.items():
        shown = found.frequency <= SPECTRUM_SPAN
        level = 10 * np.log10(np.maximum(found.power[shown], 1e-300) / found.power[found.cycles])
        axes.plot(found.frequency[shown] / 1e6, np.maximum(level, SPECTRUM_FLOOR), lw=0.8,
                  label=label)
        harmonics[label] = [10 * np.log10(found.harmonic(order) / found.harmonic(1))
                            for order in SHOWN_HARMONICS]
    axes.set_xlim(0, SPECTRUM_SPAN / 1e6)
    axes.set_ylim(SPECTRUM_FLOOR, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.grid(lw=0.3)
    axes.legend(loc="upper right", fontsize="small")
    figure.tight_layout()
    return save(figure, out, "spectrum.png", source), spectra["iout_i"].cycles, harmonics


def plot_cycles(waves, span, out, source):
    time, traces = window(waves, *span)
    crossings = signal.whole_cycles(time, traces["i(vouti)"], SHOWN_CYCLES)
    start, end = crossings[-SHOWN_CYCLES - 1], crossings[-1]
    keep = (time >= start) & (time <= end)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time[keep] * 1e6, traces["i(vouti)"][keep] * 1e6, lw=1.0, label="iout_i")
    axes.plot(time[keep] * 1e6, traces["i(voutq)"][keep] * 1e6, lw=1.0, label="iout_q")
    axes.axhline(0, color="black", lw=0.4)
    axes.set_xlim(start * 1e6, end * 1e6)
    peak = max(np.max(np.abs(traces[name][keep])) for name in ("i(vouti)", "i(voutq)")) * 1e6
    axes.set_ylim(-1.15 * peak, 1.4 * peak)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("current (uA)")
    axes.grid(lw=0.3)
    axes.legend(loc="upper right", ncol=2, fontsize="small")
    figure.tight_layout()
    return save(figure, out, "iq.png", source), (start, end)


def plot_corners(figures, out, source):
    corners = list(figures)
    position = np.arange(len(corners))
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    panels = ((left, "freq", "frequency (MHz)", "{:.3f}", "tab:blue"),
              (right, "quad", "quadrature error (deg)", "{:.2f}", "tab:orange"))
    for axes, name, label, style, color in panels:
        points = [figures[corner][name] for corner in corners]
        axes.plot(position, points, "o", color=color)
        for x, y in zip(position, points):
            axes.annotate(style.format(y), (x, y), xytext=(6, 0), textcoords="offset points",
                          va="center", fontsize="small")
        axes.set_ylabel(label)
    right.axhline(0, color="black", lw=0.4)
    for axes in (left, right):
        axes.set_xticks(position, corners)
        axes.set_xlim(-0.5, len(corners) - 0.5)
        axes.set_xlabel("corner")
        axes.grid(lw=0.3)
    figure.tight_layout()
    return save(figure, out, "corners.png", source)


# ---- whole run -----------------------------------------------------------------------

def us(seconds):
    return f"{seconds * 1e6:.3f}"


def make_plots(run, out):
    run, out = Path(run), Path(out)
    if not run.is_dir():
        raise PlotError(f"run folder not found: {run}")
    values = read_values(run)
    corners = find_corners(run, values)

    waves = {corner: raw.read(run / "spec" / "osc" / corner / osc.RAW_NAME, osc.TRACES)
             for corner in corners}
    figures = {corner: corner_figures(waves[corner], corner, values) for corner in corners}
    typ = waves["typ"]
    release = first_wake(typ)
    span = figures["typ"]["window"]
    netlists = "/".join(sorted({found["netlist"] for found in figures.values()}))
    source = f"{shown_path(run)} (osc bench, {netlists} netlist)"

    out.mkdir(parents=True, exist_ok=True)
    written = [plot_wake(typ, release, out, source)]
    path, cycles, harmonics = plot_spectrum(typ, span, out, source)
    written.append(path)
    path, shown = plot_cycles(typ, span, out, source)
    written.append(path)
    written.append(plot_corners(figures, out, source))

    # ---- table of the plotted numbers ----
    print(f"run {source}")
    print(f"{'corner':8}{'netlist':12}{'window (us)':22}{'freq (MHz)':>12}{'quad (deg)':>12}")
    for corner, found in figures.items():
        start, end = found["window"]
        print(f"{corner:8}{found['netlist']:12}{us(start) + ' to ' + us(end):22}"
              f"{found['freq']:12.6g}{found['quad']:12.4g}")
    print()
    print(f"typ wake-up: pd released at {us(release.instant)} us, READY at {us(release.ready)} us, "
          f"{us(release.ready - release.instant)} us")
    print(f"typ spectrum over {cycles} whole cycles of iout_i in the settled window")
    print(f"{'output':8}" + "".join(f"{'HD' + str(order) + ' (dBc)':>12}" for order in SHOWN_HARMONICS))
    for label, levels in harmonics.items():
        print(f"{label:8}" + "".join(f"{level:12.1f}" for level in levels))
    print(f"typ I and Q shown from {us(shown[0])} to {us(shown[1])} us")
    print()
    for path in written:
        print(f"wrote {shown_path(path)} ({path.stat().st_size // 1024} kB)")


def main(arguments):
    if len(arguments) not in (1, 2):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    out = arguments[1] if len(arguments) == 2 else ROOT / "doc" / "plots"
    try:
        make_plots(arguments[0], out)
    except (PlotError, raw.RawFileError, signal.SignalError, osc.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
