"""Figures of the model records, on stand-in logs with known answers."""
import sys
from pathlib import Path

import pytest

from meas import model_records
from meas.model_fit import FitError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model as model_bench  # noqa: E402


def linearity_log(trips):
    return "".join(f"forced_code = {code} fall_v = {trip:.6f} \n" for code, trip in enumerate(trips))


def stand_in_trips(carry_mv=0.0, other_code=None, other_mv=0.0):
    """2 mV a code from 1.0 V, code 16 and up moved by carry_mv, one code moved by other_mv."""
    trips = [1.0 + 2e-3 * code + (carry_mv * 1e-3 if code >= 16 else 0.0) for code in range(32)]
    if other_code is not None:
        trips[other_code] += other_mv * 1e-3
    return trips


def test_linearity_known_answer():
    found = model_records.linearity(linearity_log(stand_in_trips(carry_mv=-3.1)))
    assert found["step_mv"] == pytest.approx((62 - 3.1) / 31, abs=1e-4)
    assert found["step_min_mv"] == pytest.approx(-1.1, abs=1e-4)
    assert found["dnl_worst_code"] == 16
    assert found["dnl_worst"] == pytest.approx(-1.1 / found["step_mv"] - 1, abs=1e-3)
    assert found["monotonic"] is False
    assert found["span_mv"] == pytest.approx(58.9, abs=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_linearity_worst_in_both_orders(sign):
    # a 1 mV step error at code 16 against a 0.5 mV one of the other sign at code 8
    found = model_records.linearity(linearity_log(stand_in_trips(carry_mv=sign * 1.0, other_code=8, other_mv=-sign * 0.5)))
    assert found["dnl_worst_code"] == 16
    assert found["dnl_worst"] * sign > 0
    assert found["monotonic"] is True


def test_linearity_rejects_short_and_garbled_logs():
    text = linearity_log(stand_in_trips())
    with pytest.raises(FitError, match="31 readable"):
        model_records.linearity("".join(text.splitlines(keepends=True)[:31]))
    with pytest.raises(FitError):
        model_records.linearity(text.replace("fall_v = 1.020000", "fall_v = 1.02.0"))
    lines = text.splitlines(keepends=True)
    lines[3], lines[4] = lines[4], lines[3]
    with pytest.raises(FitError, match="in order"):
        model_records.linearity("".join(lines))


DRIFT = """0 0 code = 8 fall_v = 1.053000
0 70 code = 8 fall_v = 1.049500
70 0 code = 9 fall_v = 1.056000
70 70 code = 9 fall_v = 1.052000
"""


def test_drift_known_answer():
    found = model_records.drift(DRIFT)
    assert found[0.0]["code"] == 8
    assert found[0.0]["drift_mv"] == pytest.approx(-3.5, abs=1e-6)
    assert found[70.0]["code"] == 9
    assert found[70.0]["drift_mv"] == pytest.approx(-4.0, abs=1e-6)
    assert found[70.0]["at_trim_v"] == pytest.approx(1.052)


def test_drift_rejects_bad_logs():
    with pytest.raises(FitError, match="unread"):
        model_records.drift(DRIFT.replace("0 70 code = 8 fall_v = 1.049500", "0 70 code = 8"))
    with pytest.raises(FitError, match="empty"):
        model_records.drift("")
    with pytest.raises(FitError, match="fewer than two"):
        model_records.drift("\n".join(DRIFT.splitlines()[1:]))


def fit_at(offset_v, step_v, frequency_hz, temp_c):
    return {"COMPARATOR_OFFSET_V": offset_v, "COMPARATOR_STEP_V": step_v,
            "OSC_FREQUENCY_HZ": frequency_hz, "FIT_TEMP_C": temp_c}


def test_temperature_terms_known_answer():
    found = model_records.temperature_terms(
        (0, fit_at(10e-3, 1.5e-3, 7000.0, 0)),
        (27, fit_at(9e-3, 1.6e-3, 8000.0, 27)),
        (70, fit_at(3e-3, 1.85e-3, 9400.0, 70)))
    assert found["COMPARATOR_OFFSET_PER_C"] == pytest.approx(-0.1e-3, rel=1e-9)
    assert found["COMPARATOR_STEP_PER_C"] == pytest.approx(0.35e-3 / 70 / 1.6e-3, rel=1e-9)
    assert found["OSC_PER_C"] == pytest.approx(2400 / 70 / 8000, rel=1e-9)


def test_temperature_terms_reject_wrong_order():
    fit = fit_at(10e-3, 1.5e-3, 7000.0, 0)
    with pytest.raises(FitError, match="cold, typical, hot"):
        model_records.temperature_terms((70, fit), (27, fit), (0, fit))


def test_temperature_svh_from_three_runs(tmp_path):
    folders = []
    for temp, offset in ((70, 3e-3), (0, 10e-3), (27, 9e-3)):
        folder = tmp_path / f"run_{temp}"
        folder.mkdir()
        parameters = {"DIVIDER_TOP_A_F": 249.5e-15, **fit_at(offset, 1.6e-3, 8000.0, temp)}
        (folder / "model_params.svh").write_text(model_records.svh(parameters, "test"))
        folders.append(folder)
    found = model_records.svh_parameters(model_records.temperature_svh(folders))
    assert found["FIT_TEMP_C"] == 27
    assert found["COMPARATOR_OFFSET_V"] == pytest.approx(9e-3)
    assert found["COMPARATOR_OFFSET_PER_C"] == pytest.approx(-0.1e-3)
    assert found["DIVIDER_TOP_A_F"] == pytest.approx(249.5e-15)
    with pytest.raises(FitError, match="three temperatures"):
        model_records.temperature_svh(folders[:2])
    (folders[0] / "model_params.svh").write_text("`define MEDSUP_MODEL_PARAMS #( \\\n  .COMPARATOR_OFFSET_V(0.0.1) \\\n)\n")
    with pytest.raises(FitError, match="garbled"):
        model_records.temperature_svh(folders)


def test_core_view():
    assert model_bench.view((ROOT / "tests/cases/model_core_extracted.spice").read_text()) == "extracted layout"
    assert model_bench.view("* core\n.subckt core vdd vss\n.ends\n") == "schematic"
    with pytest.raises(FitError):
        model_bench.view("* por\n.subckt por vdd vss por_n\n.ends\n")
