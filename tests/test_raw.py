# ==============================================================================
# test_raw.py  raw files written by ngspice, and broken ones
# ==============================================================================
import shutil
import subprocess

import numpy as np
import pytest

from meas import raw

TAU = 1e3 * 1e-9

DECK = """rc step for the raw reader
V1 in 0 pulse(0 1 1u 10n 10n 5u 10u)
R1 in out 1k
C1 out 0 1n
Vmeter out load 0
R2 load 0 1meg
.control
set num_threads=1
tran 10n 6u
write rc_binary.raw v(in) v(out) i(v1) i(vmeter)
set filetype=ascii
write rc_ascii.raw v(in) v(out) i(v1) i(vmeter)
.endc
.end
"""


@pytest.fixture(scope="module")
def ngspice_raws(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.sp").write_text(DECK)
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"
    result = subprocess.run([ngspice, "-b", "rc.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "rc_binary.raw", folder / "rc_ascii.raw"


# ---- good files ----------------------------------------------------------------

@pytest.mark.parametrize("kind", [0, 1], ids=["binary", "ascii"])
def test_reads_what_ngspice_wrote(ngspice_raws, kind):
    waves = raw.read(ngspice_raws[kind], ["V(OUT)", "v(in)", "i(v1)"])
    time, out = waves.time, waves["v(out)"]
    assert time[0] == 0 and time[-1] == pytest.approx(6e-6)
    charged = (time > 1.1e-6) & (time < 6e-6)
    expected = 1 - np.exp(-(time[charged] - 1.01e-6) / TAU)
    assert np.max(np.abs(out[charged] - expected)) < 0.02
    assert np.max(waves["v(in)"]) == pytest.approx(1.0)
    assert np.min(waves["i(v1)"]) == pytest.approx(-1e-3, rel=0.05)


def test_binary_and_ascii_agree(ngspice_raws):
    binary = raw.read(ngspice_raws[0], ["v(out)"])
    ascii_ = raw.read(ngspice_raws[1], ["v(out)"])
    assert np.allclose(binary.time, ascii_.time, rtol=1e-9)
    assert np.allclose(binary["v(out)"], ascii_["v(out)"], atol=1e-9)


# ---- refusals ------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawFileError, match="not found"):
        raw.read(tmp_path / "osc.raw", ["v(out)"])


def test_empty_file_fails(tmp_path):
    (tmp_path / "osc.raw").write_bytes(b"")
    with pytest.raises(raw.RawFileError, match="empty"):
        raw.read(tmp_path / "osc.raw", ["v(out)"])


def test_missing_trace_fails(ngspice_raws):
    with pytest.raises(raw.TraceError, match="v\\(ready\\)"):
        raw.read(ngspice_raws[0], ["v(out)", "v(ready)"])


@pytest.mark.parametrize("cut", [0.5, 0.999])
def test_truncated_ngspice_file_fails(ngspice_raws, tmp_path, cut):
    for source in ngspice_raws:
        data = source.read_bytes()
        broken = tmp_path / source.name
        broken.write_bytes(data[:int(len(data) * cut)])
        with pytest.raises(raw.RawFileError):
            raw.read(broken, ["v(out)"])


def test_header_only_fails(ngspice_raws, tmp_path):
    data = ngspice_raws[0].read_bytes()
    broken = tmp_path / "header.raw"
    broken.write_bytes(data[:data.index(b"Binary:") + 8])
    with pytest.raises(raw.RawFileError):
        raw.read(broken, ["v(out)"])


def test_text_in_ascii_values_fails(ngspice_raws, tmp_path):
    data = ngspice_raws[1].read_bytes()
    middle = data.index(b"\n", len(data) // 2)
    broken = tmp_path / "text.raw"
    broken.write_bytes(data[:middle] + b" lost line\n" + data[middle:])
    with pytest.raises(raw.RawFileError):
        raw.read(broken, ["v(out)"])


def test_zeroed_binary_section_fails(ngspice_raws, tmp_path):
    data = bytearray(ngspice_raws[0].read_bytes())
    start = len(data) // 2
    data[start:start + 2000] = bytes(2000)
    broken = tmp_path / "zeroed.raw"
    broken.write_bytes(bytes(data))
    with pytest.raises(raw.RawFileError):
        raw.read(broken, ["v(out)"])


@pytest.mark.parametrize("name", ["truncated", "zeroed", "bad_header", "noise"])
def test_generated_garbled_cases_fail(garbled_cases, name):
    with pytest.raises(raw.RawFileError):
        raw.read(garbled_cases / f"{name}.raw", ["v(pd)"])
