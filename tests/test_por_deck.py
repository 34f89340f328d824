"""Runs the por deck's measurements on a behavioural stand-in for the power-on reset.

The stand-in drives por_n to VDD above a threshold and to 0 V below it, so every
crossing of por_n with half of VDD falls at that threshold, a known answer. The
threshold may change after a given time of the deck, which gives the cases the
deck must catch: por_n following VDD up on the second power-up, no release before
the fast fall, no release at all, and a re-assertion on each length of fall that
differs from the release.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "por.sp"


def run_deck(tmp_path, threshold, tfall=None):
    """threshold: an expression of time, in volts; returns the printed figures."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    text = DECK.read_text()
    # the kit flip-flop loads go, and the stand-in takes the power-on reset's place
    text = re.sub(r"^Xff\d+ .*\n", "", text, flags=re.MULTILINE)
    # 10 ns of RC after the step: the step in the capacitor's voltage makes the
    # simulator cut its time step back onto the edge (1.2 mV late on a 10 us ramp)
    stand_in = ("Bdut pb 0 v = v(vpor) / (1 + exp(-(v(vpor) - (" + threshold + ")) / 1m))\n"
                "Rout pb pn 10k\nCout pn 0 1p\nRdut vpor 0 1meg\n")
    text, found = re.subn(r"^Xdut vpor 0 pn por\n", stand_in, text, flags=re.MULTILINE)
    assert found == 1, "the deck no longer places the power-on reset as Xdut"
    deck = tmp_path / "por_stub.sp"
    if tfall is not None:
        text, found = re.subn(r"^\.param tfall=\S+$", ".param tfall=" + tfall, text, flags=re.MULTILINE)
        assert found == 1, "the deck has no tfall parameter"
    deck.write_text(text.replace(".param tramp=1m", ".param vdd=1.2\n.param tramp=1m", 1))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE):
        figures[name] = float(value)
    return figures, run.stdout + run.stderr


# On the 10 us second power-up the deck's time steps (tstep 1u) leave the stand-in's
# crossing up to 10.5 mV late (0.78 V read as 0.790 V); on the 1 ms ramp it is
# within 0.02 mV. Both bounds still catch the 60 mV of a crossing time passed
# through $& with 7 digits, a factor of 2, and a rise read for a fall.
SLOW = 0.005
FAST = 0.015


def test_known_threshold(tmp_path):
    figures, log = run_deck(tmp_path, "0.85")
    for name in ("release_v", "fall_v"):
        assert figures.get(name) == pytest.approx(0.85, abs=SLOW), (name, log[-2000:])
    assert figures.get("repeat_v") == pytest.approx(0.85, abs=FAST), log[-2000:]
    assert figures["dip_caught"] == 1


def test_other_threshold(tmp_path):
    # a second answer, so that a constant or a scaled reading cannot pass both
    figures, log = run_deck(tmp_path, "0.7")
    for name in ("release_v", "fall_v"):
        assert figures.get(name) == pytest.approx(0.7, abs=SLOW), (name, log[-2000:])
    assert figures.get("repeat_v") == pytest.approx(0.7, abs=FAST), log[-2000:]


def test_second_power_up_differs(tmp_path):
    # only the second power-up sees the lower threshold, at t12 = 109.04 ms with tramp = 1m
    figures, log = run_deck(tmp_path, "time > 108.5m ? 0.78 : 0.9")
    assert figures.get("release_v") == pytest.approx(0.9, abs=SLOW), log[-2000:]
    assert figures.get("repeat_v") == pytest.approx(0.78, abs=FAST), log[-2000:]


def test_por_n_follows_vdd_up(tmp_path):
    # the failure of the review's case: por_n already high at 0.3 V on the second power-up
    figures, log = run_deck(tmp_path, "time > 108.5m ? 0.1 : 0.85")
    assert figures.get("repeat_v") == 0.3, log[-2000:]


def test_not_released_before_the_fall(tmp_path):
    # the threshold rises above VDD after the 0.4 V dip, so the case is never set up
    figures, log = run_deck(tmp_path, "time > 105.5m ? 2 : 0.85")
    assert figures.get("repeat_v") == 0, log[-2000:]


def test_no_second_release_prints_no_figure(tmp_path):
    # a release that never comes must leave no repeat_v for the sign-off to read
    figures, log = run_deck(tmp_path, "time > 108.5m ? 2 : 0.85")
    assert "repeat_v" not in figures, log[-2000:]
    assert figures.get("release_v") == pytest.approx(0.85, abs=SLOW)


# With tramp = 1m the fall starts at t2 = 3.01 ms and ends at t2 + tfall. The stand-in
# re-asserts at 0.65 V during the fall and at 0.9 V from 0.4 ms after it, so a rise read
# for the fall, or a crossing taken after the fall, gives 0.85 or 0.9.
FALL_ENDS = {"10u": 3.02e-3, "1m": 4.01e-3, "100m": 103.01e-3}


def fall_threshold(tfall):
    return f"time > {FALL_ENDS[tfall] + 0.4e-3} ? 0.9 : (time > 3.0e-3 ? 0.65 : 0.85)"


@pytest.mark.parametrize("tfall", ["10u", "1m", "100m"])
def test_fall_known_threshold(tmp_path, tfall):
    figures, log = run_deck(tmp_path, fall_threshold(tfall), tfall)
    assert figures.get("release_v") == pytest.approx(0.85, abs=SLOW), log[-2000:]
    assert figures.get("fall_v") == pytest.approx(0.65, abs=FAST), log[-2000:]
    assert figures.get("repeat_v") == pytest.approx(0.9, abs=FAST), log[-2000:]


def test_no_fall_fails(tmp_path):
    # por_n held high through the fast fall must not leave a passing fall_v behind
    figures, log = run_deck(tmp_path, "time > 3.0m ? -1 : 0.85", "10u")
    assert figures.get("fall_v", 0) < 0.05, log[-2000:]
