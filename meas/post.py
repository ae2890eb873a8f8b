# ==============================================================================
# post.py  the shared entry of the benches' post scripts
# ==============================================================================
import os
import sys
from pathlib import Path

from meas import raw


def us(seconds):
    """An instant in microseconds, as the post scripts' notes print it."""
    return f"{seconds * 1e6:.3f} us"


def main(analyse, raw_name, traces, errors=()):
    """Read raw_name in $SIGNOFF_DIR, print the lines that analyse returns.

    Exits 2 without a run folder and 1 on a raw file that cannot be read or an
    error of the kinds in errors, with the reason on stderr and no figure.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        waves = raw.read(Path(folder) / raw_name, traces)
        lines = analyse(waves)
    except (raw.RawFileError, *errors) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0
