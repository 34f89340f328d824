"""The convergence bench: its bookkeeping, the place of its tight option, and failing inputs."""
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import converge  # noqa: E402

HEADER_LINES = """* tt deck=offset
.lib /kit/models/cornerMOSlv.lib mos_tt
.option seed=1 reltol=1e-4 method=gear
.temp 27
.param vdd=1.2
"""

# a netlist that already holds every subcircuit the decks include, so nothing is read in
CELLS = "".join(f".subckt {name} a b\n.ends\n" for name in
                ("trim_bench_ctrl", "divider", "comparator", "core", "sg13g2_buf_1"))

# a deck whose number of time points follows reltol: a diode charging a capacitor
POINTS_DECK = """points: {name}
v1 a 0 sin(0 1 1k)
d1 a b dd
.model dd d
c1 b 0 1u
.tran 10u 5m
.control
run
let points = length(time)
{echoes}
.endc
.end
"""


def points_deck(name, figure):
    """The points deck printing every figure of deck name, figure as the count of points."""
    code, levels = converge.DECKS[name]
    echoes = ['echo "code = 3"'] if code else []
    echoes += [f'echo "{level} = $&points"' if level == figure else f'echo "{level} = 1"' for level in levels]
    return POINTS_DECK.format(name=name, echoes="\n".join(echoes))


def trip(code, fall, rise):
    return {"code": code, "fall_v": fall, "rise_v": rise}


def test_moves_known():
    found = converge.shifts("trip", trip(16, 1.0513, 1.0749), trip(17, 1.0645, 1.0749))
    assert found["trip_fall_moved_mv"] == pytest.approx(13.2, abs=1e-6)
    assert found["trip_rise_moved_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["trip_code_moved"] == 1
    assert found["trip_fall_v"] == 1.0513 and found["trip_fall_v_tight"] == 1.0645


def test_moves_both_orders():
    one = converge.shifts("trip", trip(16, 1.0513, 1.0749), trip(14, 1.0645, 1.0740))
    other = converge.shifts("trip", trip(14, 1.0645, 1.0740), trip(16, 1.0513, 1.0749))
    for name in ("trip_fall_moved_mv", "trip_rise_moved_mv", "trip_code_moved"):
        assert one[name] == pytest.approx(other[name])
    assert one["trip_rise_moved_mv"] == pytest.approx(0.9, abs=1e-6)
    assert one["trip_code_moved"] == 2


def test_offset_moves_stay_in_mv():
    found = converge.shifts("offset", {"code": 16, "raw_mv": -4.2, "cal_mv": 1.55},
                            {"code": 16, "raw_mv": -4.0, "cal_mv": 3.15})
    assert found["offset_raw_moved_mv"] == pytest.approx(0.2)
    assert found["offset_cal_moved_mv"] == pytest.approx(1.6)


@pytest.mark.parametrize("first,second", [(0.4, 2.5), (2.5, 0.4)])
def test_worst_of_unequal_moves(first, second):
    found = {"trip_fall_moved_mv": first, "offset_cal_moved_mv": second,
             "trip_code_moved": 0.0, "offset_code_moved": 1.0}
    assert converge.worst(found) == {"moved_mv": 2.5, "code_moved": 1.0}
    found.update(trip_code_moved=1.0, offset_code_moved=0.0)
    assert converge.worst(found)["code_moved"] == 1.0


def test_worst_without_moves_fails():
    with pytest.raises(converge.ConvergeError):
        converge.worst({"trip_fall_v": 1.05})


def test_worst_of_a_deck_without_code():
    found = converge.shifts("model_core", *({name: value for name in converge.DECKS["model_core"][1]}
                                            for value in (-1.55, -1.45)))
    assert converge.worst(found) == {"moved_mv": pytest.approx(0.1)}


def test_numeric_header_drops_only_the_deck():
    header = HEADER_LINES + ".param deck=model_core\n.param vddio=3.3\n"
    kept = converge.numeric_header(header)
    assert ".param deck" not in kept
    assert kept == HEADER_LINES + ".param vddio=3.3\n"
    assert converge.numeric_header(HEADER_LINES) == HEADER_LINES


def test_unknown_deck_fails(tmp_path):
    run, header, netlist = points_root(tmp_path)
    with pytest.raises(converge.ConvergeError, match="no deck"):
        converge.measure(tmp_path, run, header, netlist, ["power"])


def test_main_needs_the_deck(tmp_path, monkeypatch, capsys):
    run, header, netlist = points_root(tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.delenv("SIGNOFF_DECK", raising=False)
    assert converge.main() == 2
    assert "SIGNOFF_DECK" in capsys.readouterr().err


def test_main_runs_the_named_deck(tmp_path, monkeypatch, capsys):
    """One call measures the deck it is given, on the header without its deck line."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    run, header, netlist = points_root(tmp_path)
    header.write_text(header.read_text() + ".param deck=offset\n")
    monkeypatch.chdir(tmp_path)
    for name, value in (("SIGNOFF_DIR", run), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_DECK", "offset")):
        monkeypatch.setenv(name, str(value))
    assert converge.main() == 0
    printed = capsys.readouterr().out
    assert "offset_raw_mv = " in printed and "code_moved = 0" in printed
    assert "trip_" not in printed and "model_core_" not in printed
    assert float(re.search(r"^moved_mv = (\S+)$", printed, re.MULTILINE)[1]) > 100


@pytest.mark.parametrize("missing", ["code", "fall_v", "rise_v"])
def test_missing_figure_fails(missing):
    tight = trip(16, 1.05, 1.07)
    del tight[missing]
    with pytest.raises(converge.ConvergeError, match=missing):
        converge.shifts("trip", trip(16, 1.05, 1.07), tight)


def test_tight_option_comes_last(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    header = tmp_path / "header.spice"
    for name in converge.DECKS:
        own = converge.deck(ROOT, name, header, netlist, False).split("\n")
        tight = converge.deck(ROOT, name, header, netlist, True).split("\n")
        assert converge.TIGHT not in own
        assert tight.count(converge.TIGHT) == 1
        options = [number for number, line in enumerate(tight) if line.lower().startswith(".option")]
        assert options[-1] == tight.index(converge.TIGHT)
        assert tight[-1] == ".end" and own[-1] == ".end"
        assert tight[:-2] == own[:-1], "the tight deck differs from its own deck by more than the option"


def points_root(tmp_path, trip_text=None):
    """A project root whose trip and offset decks count their time points."""
    (tmp_path / "benches").mkdir()
    for name, (code, levels) in converge.DECKS.items():
        text = points_deck(name, next(iter(levels)))
        if name == "trip" and trip_text:
            text = trip_text
        (tmp_path / "benches" / f"{name}.sp").write_text(text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    header = tmp_path / "header.spice"
    header.write_text(".option reltol=1e-3\n")
    run = tmp_path / "run"
    run.mkdir()
    return run, header, netlist


def test_tight_run_takes_the_option(tmp_path):
    """The tight run counts the points of reltol 1e-6, the own run those of the header's 1e-3."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    run, header, netlist = points_root(tmp_path)
    found = converge.measure(tmp_path, run, header, netlist, list(converge.DECKS))
    direct = {}
    for reltol in ("1e-3", "1e-6"):
        text = points_deck("trip", "fall_v")
        text = text.replace(".tran", f".option reltol={reltol}\n.tran")
        direct[reltol] = converge.simulate(run, f"direct_{reltol}", text, ("fall_v",))["fall_v"]
    assert direct["1e-6"] > direct["1e-3"] + 100, "the stand-in no longer follows reltol"
    assert found["trip_fall_v"] == direct["1e-3"]
    assert found["trip_fall_v_tight"] == direct["1e-6"]
    assert found["trip_fall_moved_mv"] == pytest.approx(1e3 * (direct["1e-6"] - direct["1e-3"]))
    assert found["trip_rise_moved_mv"] == 0
    assert found["trip_code_moved"] == 0 and found["code_moved"] == 0
    # the same count of points moves a level in V by a thousand times a level in mV
    assert found["model_core_threshold_code16_moved_mv"] == found["offset_raw_moved_mv"] > 100
    assert found["trip_fall_moved_mv"] == pytest.approx(1e3 * found["offset_raw_moved_mv"])
    assert found["moved_mv"] == found["trip_fall_moved_mv"]


@pytest.mark.parametrize("printed,says", [('echo "code = 3"\necho "fall_v = 1.05x"', "garbled"),
                                         ('echo "code = 3"', "no fall_v")])
def test_garbled_or_truncated_run_fails(tmp_path, printed, says):
    assert shutil.which("ngspice"), "ngspice is not installed"
    text = f"broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n{printed}\n.endc\n.end\n"
    run, header, netlist = points_root(tmp_path, text)
    with pytest.raises(converge.ConvergeError, match=says):
        converge.measure(tmp_path, run, header, netlist, list(converge.DECKS))
