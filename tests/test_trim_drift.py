"""The trim drift bench's bookkeeping, on stand-in runs with known figures."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim_drift  # noqa: E402


def stand_in(table, calls):
    """A run function that answers from table[(temperature, forced code)]."""
    def run(root, folder, header, netlist, name, temp, code=None):
        calls.append((name, temp, code))
        return dict(table[(temp, code)])
    return run


def runs(cold_code=7, hot_code=9, probes=(0.5e-3, 0.5e-3, 0.5e-3, 0.5e-3)):
    return {
        (0, None): {"code": cold_code, "fall_v": 1.0480, "pair_delvto": probes[0]},
        (70, cold_code): {"code": cold_code, "fall_v": 1.0560, "pair_delvto": probes[1]},
        (70, None): {"code": hot_code, "fall_v": 1.0510, "pair_delvto": probes[2]},
        (0, hot_code): {"code": hot_code, "fall_v": 1.0430, "pair_delvto": probes[3]},
    }


def test_known_drift(monkeypatch):
    calls = []
    monkeypatch.setattr(trim_drift, "run", stand_in(runs(), calls))
    found = trim_drift.measure(Path("."), Path("."), Path("h"), Path("n"))
    # each trip is taken at the other temperature with the other end's code
    assert calls == [("trim_cold", 0, None), ("trip_hot", 70, 7), ("trim_hot", 70, None), ("trip_cold", 0, 9)]
    assert found["fall_trim0_at70_v"] == pytest.approx(1.0560)
    assert found["fall_trim70_at0_v"] == pytest.approx(1.0430)
    # against a trim at the same temperature: +5 mV hot, -5 mV cold
    assert found["shift_trim0_at70_mv"] == pytest.approx(5.0)
    assert found["shift_trim70_at0_mv"] == pytest.approx(-5.0)


def test_codes_in_the_other_order(monkeypatch):
    calls = []
    monkeypatch.setattr(trim_drift, "run", stand_in(runs(cold_code=12, hot_code=4), calls))
    found = trim_drift.measure(Path("."), Path("."), Path("h"), Path("n"))
    assert (found["code_cold"], found["code_hot"]) == (12, 4)
    assert calls[1] == ("trip_hot", 70, 12) and calls[3] == ("trip_cold", 0, 4)


def test_different_mismatch_fails(monkeypatch):
    monkeypatch.setattr(trim_drift, "run", stand_in(runs(probes=(0.5e-3, 0.5e-3, 0.5e-3, 0.7e-3)), []))
    with pytest.raises(trim_drift.DriftError, match="different mismatch"):
        trim_drift.measure(Path("."), Path("."), Path("h"), Path("n"))


def test_forced_code_not_applied_fails(monkeypatch):
    table = runs()
    table[(70, 7)]["code"] = 16
    monkeypatch.setattr(trim_drift, "run", stand_in(table, []))
    with pytest.raises(trim_drift.DriftError, match="forced trim code"):
        trim_drift.measure(Path("."), Path("."), Path("h"), Path("n"))


def test_figures_parse_and_garbled_value():
    text = "code = 7\nfall_v = 1.04825\nnoise line\nfall_v = 1.049\n"
    assert trim_drift.figures(text) == {"code": 7.0, "fall_v": 1.049}
    with pytest.raises(trim_drift.DriftError, match="garbled"):
        trim_drift.figures("fall_v = 1.04x\n")


def test_pair_devices_extracted_and_schematic():
    extracted = (".subckt core vdd vss m vref_cmp\n"
                 "x35 xcmp_din vref_cmp xcmp_tail vss sg13_lv_nmos w=2u l=0.5u\n"
                 "x106 xcmp_dip m xcmp_tail vss sg13_lv_nmos w=2u l=0.5u\n"
                 "x245 xcmp_dip m xcmp_tail vss sg13_lv_nmos w=2u l=0.5u\n.ends\n")
    assert trim_drift.pair_devices(extracted) == ["@n.xcore.x106.nsg13_lv_nmos[delvto]",
                                                  "@n.xcore.x245.nsg13_lv_nmos[delvto]"]
    schematic = (".subckt comparator vdd vss inp inn\n"
                 "xm1 dip inp tail vss sg13_lv_nmos w=4u l=0.5u\n"
                 "xm2 din inn tail vss sg13_lv_nmos w=4u l=0.5u\n.ends comparator\n")
    assert trim_drift.pair_devices(schematic) == ["@n.xcore.xcmp.xm1.nsg13_lv_nmos[delvto]"]
    with pytest.raises(trim_drift.DriftError):
        trim_drift.pair_devices(".subckt core a b\n.ends\n")


def test_failed_run_is_an_error(tmp_path, monkeypatch):
    # a run whose log reports a stop must raise, never return figures
    class Done:
        returncode = 0
        stdout = "code = 7\nfall_v = 1.05\npair_delvto = 0\ndoAnalyses: TRAN:  Timestep too small; time = 1e-3\n"
        stderr = ""
    monkeypatch.setattr(trim_drift, "deck", lambda *args: "deck")
    monkeypatch.setattr(trim_drift.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(trim_drift.DriftError, match="ngspice failed"):
        trim_drift.run(tmp_path, tmp_path, tmp_path / "h", tmp_path / "n", "trim_cold", 0)
    Done.stdout = "code = 7\npair_delvto = 0\n"
    with pytest.raises(trim_drift.DriftError, match="no fall_v"):
        trim_drift.run(tmp_path, tmp_path, tmp_path / "h", tmp_path / "n", "trim_cold", 0)
