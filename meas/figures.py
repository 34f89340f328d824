"""Shared entry point: read a bench's raw file and print its figures."""
import os
import sys
from pathlib import Path

from .raw import RawError, read_raw
from .wave import MeasureError


def run(bench, measure):
    folder = os.environ.get("SIGNOFF_DIR")
    if len(sys.argv) > 1:
        path = Path(sys.argv[1])
    elif folder:
        path = Path(folder) / f"{bench}.raw"
    else:
        print(f"{bench}: no raw file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    return report(bench, lambda: measure(read_raw(path)))


def report(bench, measure):
    """Prints the notes and figures that measure returns, or its error."""
    try:
        figures, notes = measure()
    except (RawError, MeasureError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
