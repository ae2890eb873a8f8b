# ==============================================================================
# tools.py  tool runs and compiles of the command benches
# ==============================================================================
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "quadosc.va"
RTL = [ROOT / "rtl" / "wake_sequencer.sv", ROOT / "rtl" / "sequencer_cosim.sv"]

# Lines that void a simulation although the tool exits 0. A bench's own stdout
# must carry none of them either, so every tool writes into a log file.
FATAL = re.compile(r"(?i)^\s*(error|fatal)|error:|timestep too small|aborted|mismatched xspice|"
                   r"no such command|unable to open|undefined parameter|unknown model|could not find|"
                   r"cannot load|unrecognized parameter")


class ToolError(Exception):
    """A tool could not run, failed or logged a fatal line."""


def run(command, log, minutes, cwd=None, env=None, scan=False, errors=None):
    """Run command with stdout and stderr in log, or stderr in errors where that
    is given, so that a note on stderr cannot split a printed line; return the
    text of log."""
    name = Path(command[0]).name
    if shutil.which(command[0]) is None:
        raise ToolError(f"{name} is not on the path")
    with open(log, "w") as handle, open(errors or os.devnull, "w") as error_handle:
        try:
            done = subprocess.run(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=handle,
                                  stderr=error_handle if errors else subprocess.STDOUT,
                                  timeout=60 * minutes)
        except subprocess.TimeoutExpired as expired:
            raise ToolError(f"{name} ran past {minutes} minutes, see {log}") from expired
        except OSError as error:
            raise ToolError(f"{name} could not start ({error})") from error
    if done.returncode != 0:
        raise ToolError(f"{name} exited with {done.returncode}, see {log}")

    text = Path(log).read_text(errors="replace")
    if scan:
        for path in (log, errors) if errors else (log,):
            for line in Path(path).read_text(errors="replace").splitlines():
                if FATAL.search(line):
                    raise ToolError(f"{Path(path).name}: {line.strip()}")
    return text


def compile_model(folder, minutes):
    """OSDI image of model/quadosc.va in folder, for any host CPU."""
    if not MODEL_SOURCE.is_file():
        raise ToolError(f"oscillator model {MODEL_SOURCE} not found")
    image = folder / "quadosc.osdi"
    image.unlink(missing_ok=True)
    run(["openvaf", "--target_cpu", "generic", "-o", str(image), str(MODEL_SOURCE)], folder / "openvaf.log",
        minutes, cwd=folder)
    if not image.is_file():
        raise ToolError("openvaf wrote no model image")
    return image


def compile_rtl(image, top, sources, log, minutes):
    """Icarus image of top; return iverilog's log text."""
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(path) for path in sources]
    return run(command, log, minutes, cwd=image.parent)
