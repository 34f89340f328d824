"""The model fit and trip search, on stand-in figures with known answers."""
import sys
from pathlib import Path

import pytest

from meas import model_fit
from meas.model_fit import FitError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model as model_bench  # noqa: E402

UNIT = 20e-15
PLATE = {"pa": 12 * UNIT + 8e-15, "pb": 12 * UNIT + 12e-15, "pc": 18 * UNIT + 18e-15, "ph": UNIT + 1e-15}
PARASITIC = 90e-15
INJECTION = 2e-3


def divider_mv(vdd, hys):
    """Node m against vref in a trip frame of the stand-in divider."""
    total = sum(PLATE.values()) + PARASITIC
    m = ((PLATE["pa"] + PLATE["pb"]) * (vdd - 0.6) - PLATE["pc"] * 0.6 - hys * PLATE["ph"] * 0.6) / total
    return (m + INJECTION) * 1e3


def core_figures(offset_mv=-20.0, step_mv=2.5, offset_per_v_mv=10.0, msb_error_mv=-3.0):
    return {
        "unit_f": UNIT,
        "threshold_code16_mv": offset_mv,
        "threshold_code8_mv": offset_mv - 8 * step_mv - msb_error_mv,
        "threshold_code24_mv": offset_mv + 8 * step_mv,
        "threshold_trip16_mv": offset_mv + offset_per_v_mv * (1.05 - 1.2),
        "divider_fall_1v00_mv": divider_mv(1.0, 0),
        "divider_fall_1v10_mv": divider_mv(1.1, 0),
        "divider_hys_1v10_mv": divider_mv(1.1, 1),
    }


POR = {"por_release_v": 0.9, "por_fall_v": 0.7}
OSC = {"osc_frequency_hz": 8000.0, "osc_frequency_low_hz": 8400.0}


def capacitors():
    return model_fit.node_m_capacitors((ROOT / "tests/cases/model_core_extracted.spice").read_text())


def test_known_fit():
    found = model_fit.fit(core_figures(), POR, OSC, capacitors(), 1.2, 1.2, 27)
    assert found["COMPARATOR_OFFSET_V"] == pytest.approx(-20e-3, abs=1e-9)
    assert found["COMPARATOR_STEP_V"] == pytest.approx(2.5e-3, abs=1e-9)
    assert found["COMPARATOR_MSB_ERROR_V"] == pytest.approx(-3e-3, abs=1e-9)
    assert found["COMPARATOR_OFFSET_PER_V"] == pytest.approx(10e-3, rel=1e-6)
    assert found["DIVIDER_TOP_A_F"] == pytest.approx(PLATE["pa"], rel=1e-9)
    assert found["DIVIDER_BOTTOM_F"] == pytest.approx(PLATE["pc"], rel=1e-9)
    assert found["DIVIDER_HYS_F"] == pytest.approx(PLATE["ph"], rel=1e-6)
    assert found["DIVIDER_PARASITIC_F"] == pytest.approx(PARASITIC, rel=1e-6)
    assert found["DIVIDER_INJECTION_V"] == pytest.approx(INJECTION, abs=1e-9)
    # 5 % more at 0.1 V less supply
    assert found["OSC_PER_V"] == pytest.approx(-0.5, rel=1e-9)


def test_node_m_from_extracted_and_schematic():
    extracted = capacitors()
    assert extracted["units"] == {"pa": 12, "pb": 12, "pc": 18, "ph": 1}
    assert extracted["wiring"]["pb"] == pytest.approx(12e-15)
    assert extracted["other_f"] == pytest.approx(30e-15)
    schematic = model_fit.node_m_capacitors((ROOT / "spice/divider.spice").read_text())
    assert schematic["units"] == extracted["units"]
    assert sum(schematic["wiring"].values()) == 0


def test_missing_unit_fails():
    text = (ROOT / "tests/cases/model_core_extracted.spice").read_text().replace("X3 m xdiv_pa", "X3 m xdiv_zz")
    with pytest.raises(FitError):
        model_fit.node_m_capacitors(text)


def test_reversed_trim_fails():
    figures = core_figures()
    figures["threshold_code8_mv"], figures["threshold_code24_mv"] = figures["threshold_code24_mv"], figures["threshold_code8_mv"]
    with pytest.raises(FitError, match="not positive"):
        model_fit.fit(figures, POR, OSC, capacitors(), 1.2, 1.2, 27)
    figures = core_figures()
    figures["threshold_code8_mv"] = figures["threshold_code16_mv"] + 1
    with pytest.raises(FitError, match="not positive"):
        model_fit.fit(figures, POR, OSC, capacitors(), 1.2, 1.2, 27)


@pytest.mark.parametrize("release, fall, good", [(0.9, 0.7, True), (0.7, 0.9, False)])
def test_por_levels_in_both_orders(release, fall, good):
    por = {"por_release_v": release, "por_fall_v": fall}
    if good:
        assert model_fit.fit(core_figures(), por, OSC, capacitors(), 1.2, 1.2, 27)["POR_FALL_V"] == fall
    else:
        with pytest.raises(FitError):
            model_fit.fit(core_figures(), por, OSC, capacitors(), 1.2, 1.2, 27)


@pytest.mark.parametrize("model_v, transistor_v", [(1.0500, 1.0460), (1.0460, 1.0500)])
def test_trip_error_in_both_orders(model_v, transistor_v):
    assert model_fit.trip_error_mv(model_v, transistor_v) == pytest.approx(4.0, abs=1e-9)


def test_figures_read_and_reject():
    assert model_fit.figures("code = 7\nfall_v = 1.0481\n", ("code", "fall_v")) == {"code": 7.0, "fall_v": 1.0481}
    with pytest.raises(FitError, match="missing"):
        model_fit.figures("code = 7\n", ("code", "fall_v"))
    with pytest.raises(FitError, match="garbled"):
        model_fit.figures("code = 7\nfall_v = 1.04.8\n", ("code", "fall_v"))
    with pytest.raises(FitError):
        model_fit.figures("fall_v = nan\n", ("fall_v",))


def ideal_parameters(offset_v, extra_v=0.0):
    parameters = {
        "DIVIDER_TOP_A_F": 12 * UNIT, "DIVIDER_TOP_B_F": 12 * UNIT, "DIVIDER_BOTTOM_F": 18 * UNIT,
        "DIVIDER_HYS_F": UNIT, "DIVIDER_PARASITIC_F": 0.0, "DIVIDER_INJECTION_V": 0.0,
        "COMPARATOR_OFFSET_V": offset_v, "COMPARATOR_OFFSET_PER_V": 0.0, "COMPARATOR_STEP_V": 2.5e-3,
        "COMPARATOR_FIT_VDD": 1.2, "POR_RELEASE_V": 0.9, "POR_FALL_V": 0.7,
        "OSC_FREQUENCY_HZ": 8000.0, "OSC_PER_V": 0.0, "OSC_FIT_VDD": 1.2, "FIT_TEMP_C": 27.0,
    }
    if extra_v:
        parameters["EXTRA_OFFSET_V"] = extra_v
    return parameters


def test_model_trip_known_answer(tmp_path):
    # -20.5 mV of offset trims to code 24 with -0.5 mV left, which moves the trip
    # from 1.05 V by -0.5 mV times 43/24
    found = model_bench.model_trip(ROOT, tmp_path, ideal_parameters(-20.5e-3), "test", 1.2, 27)
    assert found["code"] == 24
    assert found["fall_v"] == pytest.approx(0.6 + (18 * 0.6 - 0.5e-3 * 43) / 24, abs=0.15e-3)
    assert found["rise_v"] == pytest.approx(0.6 + (19 * 0.6 - 0.5e-3 * 43) / 24, abs=0.15e-3)


def test_model_trip_out_of_range_fails(tmp_path):
    with pytest.raises(FitError, match="failed"):
        model_bench.model_trip(ROOT, tmp_path, ideal_parameters(0.0, extra_v=0.1), "test", 1.2, 27)
