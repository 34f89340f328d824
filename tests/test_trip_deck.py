"""Runs the trip deck's control block on a behavioural stand-in with known trips.

The stand-in controller holds a fixed trim code where the product's search would run
and passes the bench code on in the bench modes. The stand-in core reads above while
its decision clock is high and VDD is above the falling trip, or above the rising trip
while hys is high. Both trips move by a known step per trim code, so the answer also
shows whether the deck carried the found code into its frames.
"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# the deck's bisection windows and frames per pass
FALL_WINDOW = (1.0, 1.1024)
RISE_WINDOW = (1.03, 1.1324)
TRIES = 10

# the deck prints six digits (10 uV at 1.05 V), and half a final step is 50 uV
CLOSE = 2e-5


def bisection(window, flip, tries=TRIES):
    """Centre of the last interval of a bisection of window around a flip at flip."""
    low, high = window
    size = (high - low) / 2 ** tries
    return low + size * (math.floor((flip - low) / size) + 0.5)


def run_stub(tmp_path, deck_name, code, core, stop=None):
    """Runs benches/deck_name with the stand-ins; returns figures, exit status and log."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    text = (ROOT / "benches" / deck_name).read_text()
    controller = (CASES / "bench_controller.spice").read_text()
    for bit in range(5):
        controller = controller.replace("{bit%d}" % bit, "1.2" if code >> bit & 1 else "0")

    text, found = re.subn(r"^\.include \$ROOT/benches/trim_bench\.spice\n", controller, text,
                          flags=re.MULTILINE)
    assert found == 1, "the deck no longer includes the bench controller"
    text, found = re.subn(r"^\.include \$ROOT/spice/core\.spice\n", core, text, flags=re.MULTILINE)
    assert found == 1, "the deck no longer includes the core"
    text = text.replace("\n", "\n.param vdd=1.2\n", 1)
    if stop is not None:
        text, found = re.subn(r"^\.tran (\S+) (\S+)", r".tran \1 " + stop, text, flags=re.MULTILINE)
        assert found == 1, "the deck has no .tran line"

    deck = tmp_path / ("stub_" + deck_name)
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE):
        figures[name] = float(value)
    return figures, run.returncode, run.stdout + run.stderr


def run_deck(tmp_path, code, fall, rise, slope=-1e-3, stop=None):
    core = (CASES / "trip_core.spice").read_text()
    core = core.replace("{fall}", repr(fall)).replace("{rise}", repr(rise))
    core = core.replace("{slope}", repr(slope))
    return run_stub(tmp_path, "trip.sp", code, core, stop)


def test_known_trips(tmp_path):
    # code 21 moves both trips down by 5 mV
    figures, status, log = run_deck(tmp_path, 21, fall=1.05032, rise=1.07915)
    assert status == 0, log[-2000:]
    assert figures.get("code") == 21, log[-2000:]
    assert figures.get("fall_v") == pytest.approx(bisection(FALL_WINDOW, 1.04532), abs=CLOSE), log[-2000:]
    assert figures.get("rise_v") == pytest.approx(bisection(RISE_WINDOW, 1.07415), abs=CLOSE), log[-2000:]


def test_other_trips(tmp_path):
    # a second answer, so that a constant cannot pass; code 9 moves both down by 14 mV
    figures, status, log = run_deck(tmp_path, 9, fall=1.03887, rise=1.10123, slope=2e-3)
    assert status == 0, log[-2000:]
    assert figures.get("code") == 9, log[-2000:]
    assert figures.get("fall_v") == pytest.approx(bisection(FALL_WINDOW, 1.02487), abs=CLOSE), log[-2000:]
    assert figures.get("rise_v") == pytest.approx(bisection(RISE_WINDOW, 1.08723), abs=CLOSE), log[-2000:]


def test_trip_outside_window_fails_the_rows(tmp_path):
    # a trip beyond its window must read beyond the specification's limits
    figures, status, log = run_deck(tmp_path, 16, fall=1.2, rise=0.9)
    assert status == 0, log[-2000:]
    assert figures["fall_v"] > 1.075
    assert figures["rise_v"] < 1.05


def test_short_transient_fails(tmp_path):
    # the rising pass runs out of transient, so the run fails without rise_v
    figures, status, log = run_deck(tmp_path, 21, fall=1.05032, rise=1.07915, stop="8m")
    assert status != 0, log[-2000:]
    assert "fall_v" in figures and "rise_v" not in figures, log[-2000:]


def test_transient_shorter_than_trim_fails(tmp_path):
    figures, status, log = run_deck(tmp_path, 21, fall=1.05032, rise=1.07915, stop="2m")
    assert status != 0, log[-2000:]
    assert not figures, log[-2000:]
