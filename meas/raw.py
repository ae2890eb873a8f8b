# ==============================================================================
# raw.py  ngspice raw file reader with strict checks
# ==============================================================================
from dataclasses import dataclass
from pathlib import Path

import numpy as np

try:
    from spicelib import RawRead
except ImportError as error:
    raise ImportError("meas needs spicelib: install requirements.txt, for example into "
                      "build/venv, and put that python first on PATH") from error


class RawFileError(Exception):
    """The raw file is missing, empty, truncated or garbled."""


class TraceError(RawFileError):
    """A requested trace is not in the raw file."""


@dataclass
class Waves:
    path: Path
    time: np.ndarray
    traces: dict

    def __getitem__(self, name):
        return self.traces[name.lower()]


# ---- reading -----------------------------------------------------------------

def read(path, names):
    """Return the time axis and the named traces of a transient raw file.

    Names are matched without regard to case. Every failure to read raises
    RawFileError, so a broken file never turns into zeros.
    """
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"raw file not found: {path}")
    if path.stat().st_size == 0:
        raise RawFileError(f"raw file is empty: {path}")

    # spicelib raises many exception types on bad input, so all are caught here
    try:
        raw = RawRead(str(path), verbose=False)
        available = raw.get_trace_names()
    except Exception as error:
        raise RawFileError(f"cannot read raw file {path}: {type(error).__name__}: {error}") from error
    if not available:
        raise RawFileError(f"raw file holds no plot: {path}")

    lookup = {name.lower(): name for name in available}
    missing = [name for name in names if name.lower() not in lookup]
    if missing:
        raise TraceError(f"{path}: missing trace(s) {', '.join(missing)}; "
                         f"the file holds {', '.join(available)}")

    try:
        time = np.asarray(raw.get_time_axis(), dtype=float)
        traces = {name.lower(): np.asarray(raw.get_wave(lookup[name.lower()]), dtype=float)
                  for name in names}
    except Exception as error:
        raise RawFileError(f"cannot read traces of {path}: {type(error).__name__}: {error}") from error

    # ---- sanity of the data ----------------------------------------------------
    if time.ndim != 1 or time.size < 2:
        raise RawFileError(f"{path}: fewer than two time points")
    if not np.all(np.isfinite(time)):
        raise RawFileError(f"{path}: non-finite time values")
    if np.any(np.diff(time) <= 0):
        raise RawFileError(f"{path}: time axis is not strictly increasing (garbled data)")
    for name, wave in traces.items():
        if wave.shape != time.shape:
            raise RawFileError(f"{path}: trace {name} has {wave.size} points, time has {time.size}")
        if not np.all(np.isfinite(wave)):
            raise RawFileError(f"{path}: trace {name} holds non-finite values")

    return Waves(path=path, time=time, traces=traces)
