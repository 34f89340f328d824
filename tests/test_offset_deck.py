"""Runs the offset deck's control block on a behavioural stand-in with known offsets.

The stand-in core reads above when vtest, the step between its divider and comparator
references, is above a flip point that moves by a known step per trim code. The deck
must find the flip at code 16 as the raw offset and, at the code that the stand-in
controller reports as found, the magnitude of the trimmed one.
"""

import pytest

from test_trip_deck import CASES, run_stub, bisection

WINDOW = (-51.2, 51.2)

# the deck prints six digits, and half a final step is 0.05 mV
CLOSE = 0.02


def run_deck(tmp_path, code, raw_mv, step_mv, stop=None):
    core = (CASES / "offset_core.spice").read_text()
    core = core.replace("{raw}", repr(raw_mv * 1e-3)).replace("{slope}", repr(step_mv * 1e-3))
    return run_stub(tmp_path, "offset.sp", code, core, stop)


def test_known_offsets(tmp_path):
    # code 19 takes the flip from +4.937 mV to -0.763 mV
    figures, status, log = run_deck(tmp_path, 19, raw_mv=4.937, step_mv=-1.9)
    assert status == 0, log[-2000:]
    assert figures.get("code") == 19, log[-2000:]
    assert figures.get("raw_mv") == pytest.approx(bisection(WINDOW, 4.937), abs=CLOSE), log[-2000:]
    assert figures.get("cal_mv") == pytest.approx(-bisection(WINDOW, -0.763), abs=CLOSE), log[-2000:]


def test_other_offsets(tmp_path):
    # a second answer, with a negative raw offset: code 11 takes -5.068 mV to +1.432 mV
    figures, status, log = run_deck(tmp_path, 11, raw_mv=-5.068, step_mv=-1.3)
    assert status == 0, log[-2000:]
    assert figures.get("code") == 11, log[-2000:]
    assert figures.get("raw_mv") == pytest.approx(bisection(WINDOW, -5.068), abs=CLOSE), log[-2000:]
    assert figures.get("cal_mv") == pytest.approx(bisection(WINDOW, 1.432), abs=CLOSE), log[-2000:]


def test_short_transient_fails(tmp_path):
    # the trimmed pass runs out of transient, so the run fails without cal_mv
    figures, status, log = run_deck(tmp_path, 19, raw_mv=4.937, step_mv=-1.9, stop="3.75m")
    assert status != 0, log[-2000:]
    assert "raw_mv" in figures and "cal_mv" not in figures, log[-2000:]


def test_transient_shorter_than_trim_fails(tmp_path):
    figures, status, log = run_deck(tmp_path, 19, raw_mv=4.937, step_mv=-1.9, stop="2m")
    assert status != 0, log[-2000:]
    assert not figures, log[-2000:]
