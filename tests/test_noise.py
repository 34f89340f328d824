from pathlib import Path

import numpy as np
import pytest

from meas import noise
from meas.raw import RawError
from meas.wave import MeasureError
from rawfile import write_raw

LOG = "integration_s = 2e-09\nswing_v = 0.3\ndrain_v = 1.05\ndrain_a = 1.5e-05\n"


def sweep(density):
    frequency = np.logspace(0, 11, 2201)
    return frequency, np.full_like(frequency, density)


def write_case(tmp_path, frequency, density, log=LOG):
    (tmp_path / "noise.log").write_text(log)
    write_raw(tmp_path / "noise.raw", {"frequency": frequency, "inoise_spectrum": density})
    return tmp_path / "noise.log", tmp_path / "noise.raw"


def test_white_noise_sees_half_over_window():
    frequency, density = sweep(20e-9)
    sigma = noise.decision_sigma(frequency, density, 2e-9)
    assert sigma == pytest.approx(20e-9 / np.sqrt(2 * 2e-9), rel=0.01)


def test_longer_window_sees_less_noise():
    frequency, density = sweep(20e-9)
    short = noise.decision_sigma(frequency, density, 1e-9)
    long = noise.decision_sigma(frequency, density, 4e-9)
    assert short / long == pytest.approx(2.0, rel=0.02)


def test_noise_below_the_band_passes_whole():
    # 1 uV/sqrt(Hz) from 1 Hz to 1 kHz only, far below 1 / T
    frequency = np.logspace(0, 11, 4401)
    density = np.where(frequency <= 1e3, 1e-6, 0.0)
    sigma = noise.decision_sigma(frequency, density, 2e-9)
    assert sigma == pytest.approx(1e-6 * np.sqrt(1e3 - 1), rel=0.02)


def test_short_sweep_fails():
    frequency = np.logspace(0, 8, 100)
    with pytest.raises(MeasureError, match="stops before"):
        noise.decision_sigma(frequency, np.ones(100) * 1e-8, 2e-9)


def test_measure_reads_log_and_raw(tmp_path):
    frequency, density = sweep(20e-9)
    figures = noise.measure(*write_case(tmp_path, frequency, density))
    assert figures["integration_ns"] == pytest.approx(2.0)
    assert figures["noise_band_mhz"] == pytest.approx(250.0)
    assert figures["density_nv"] == pytest.approx(20.0, rel=1e-3)
    assert figures["noise_uv"] == pytest.approx(20e-9 / np.sqrt(4e-9) * 1e6, rel=0.01)
    assert figures["drain_ua"] == pytest.approx(15.0)


def test_missing_log_figure_fails(tmp_path):
    frequency, density = sweep(20e-9)
    paths = write_case(tmp_path, frequency, density, log=LOG.replace("swing_v = 0.3\n", ""))
    with pytest.raises(MeasureError, match="swing_v"):
        noise.measure(*paths)


def test_garbled_log_figure_fails(tmp_path):
    frequency, density = sweep(20e-9)
    paths = write_case(tmp_path, frequency, density, log=LOG.replace("2e-09", "2e-0x"))
    with pytest.raises(MeasureError, match="garbled"):
        noise.measure(*paths)


def test_missing_log_fails(tmp_path):
    frequency, density = sweep(20e-9)
    log, raw = write_case(tmp_path, frequency, density)
    log.unlink()
    with pytest.raises(MeasureError, match="missing"):
        noise.measure(log, raw)


def test_truncated_raw_fails(tmp_path):
    frequency, density = sweep(20e-9)
    log, raw = write_case(tmp_path, frequency, density)
    raw.write_bytes(raw.read_bytes()[:-2000])
    with pytest.raises(RawError, match="truncated"):
        noise.measure(log, raw)


def device_sizes(path, names):
    """Model and parameters of the named instances of a netlist, without the comments."""
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0].lower() in names:
            model = next(field for field in fields if field.startswith("sg13_"))
            found[fields[0].lower()] = (model, sorted(field for field in fields if "=" in field))
    return found


def test_noise_deck_copies_the_comparator_pair_and_tail():
    root = Path(__file__).resolve().parents[1]
    names = {"xm1", "xm2", "xmt"}
    product = device_sizes(root / "spice" / "comparator.spice", names)
    deck = device_sizes(root / "benches" / "noise.sp", names)
    assert set(product) == names
    assert deck == product
