import numpy as np
import pytest

from meas import vref
from meas.raw import RawError, read_raw
from meas.wave import MeasureError
from rawfile import write_raw

MS = 1e-3
TAU = 0.13e-6


def record(spikes, released_at=1 * MS, stop=8 * MS, dip=None):
    """Supply at 1.2 V, reset released at released_at, vref at 0.6 V with spikes.

    Each spike is (time, charge into the source in C), decaying with TAU behind
    the 100 kohm source, so its area over the resistance is exactly that charge.
    """
    time = np.unique(np.concatenate([np.linspace(0, stop, 4001)]
                                    + [at + np.append(-1e-12, np.linspace(0, 20 * TAU, 400)) for at, _ in spikes]))
    vdd = np.full_like(time, 1.2)
    if dip is not None:
        vdd[(time > dip[0]) & (time < dip[1])] = 0.95
    rst_n = np.where(time > released_at, vdd, 0.0)
    level = np.full_like(time, vref.SOURCE_V)
    for at, charge in spikes:
        later = time >= at
        level[later] += charge * vref.SOURCE_OHM / TAU * np.exp(-(time[later] - at) / TAU)
    return time, vdd, level, rst_n


def test_known_charge_and_peaks():
    spikes = []
    for frame in range(5):
        start = (2 + frame) * MS
        spikes += [(start + 0.3 * MS, 72e-15), (start + 0.43 * MS, -20e-15)]
    figures = vref.measure_vref(*record(spikes))
    assert figures["frames"] == 5
    assert figures["charge_fc"] == pytest.approx(52.0, abs=1.0)
    assert figures["period_ms"] == pytest.approx(1.0, rel=1e-3)
    assert figures["high_mv"] == pytest.approx(72e-15 * 1e5 / TAU * 1e3, rel=0.01)
    assert figures["low_mv"] < -10


@pytest.mark.parametrize("order", [(30e-15, 90e-15), (90e-15, 30e-15)])
def test_least_and_most_in_both_orders(order):
    spikes = [((2 + frame) * MS, order[frame % 2]) for frame in range(4)]
    figures = vref.measure_vref(*record(spikes))
    assert figures["charge_least_fc"] == pytest.approx(30.0, abs=0.5)
    assert figures["charge_most_fc"] == pytest.approx(90.0, abs=0.5)


def test_spikes_before_release_and_in_a_dip_are_left_out():
    spikes = [(0.5 * MS, 500e-15), (2 * MS, 72e-15), (3 * MS, 72e-15), (5.5 * MS, 400e-15),
              (7 * MS, 72e-15)]
    figures = vref.measure_vref(*record(spikes, dip=(5 * MS, 6 * MS)))
    assert figures["frames"] == 3
    assert figures["charge_most_fc"] == pytest.approx(72.0, abs=1.0)


def test_never_released_fails():
    time, vdd, level, rst_n = record([(2 * MS, 72e-15)])
    with pytest.raises(MeasureError, match="never released"):
        vref.measure_vref(time, vdd, level, np.zeros_like(time))


def test_quiet_reference_fails():
    with pytest.raises(MeasureError, match="frames"):
        vref.measure_vref(*record([]))


def test_truncated_record_fails(tmp_path):
    time, vdd, level, rst_n = record([(2 * MS, 72e-15), (3 * MS, 72e-15)])
    path = tmp_path / "function.raw"
    write_raw(path, {"time": time, "v(vdd)": vdd, "v(vref)": level, "v(rst_n)": rst_n}, binary=True)
    path.write_bytes(path.read_bytes()[:-1000])
    with pytest.raises(RawError, match="truncated"):
        vref.measure(read_raw(path))


def test_record_without_vref_fails(tmp_path):
    time, vdd, level, rst_n = record([(2 * MS, 72e-15), (3 * MS, 72e-15)])
    path = tmp_path / "function.raw"
    write_raw(path, {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n})
    with pytest.raises(RawError, match="v\\(vref\\)"):
        vref.measure(read_raw(path))


def test_start_up_disturbance_is_its_own_figure():
    spikes = [(0.7 * MS, 100e-15), (0.8 * MS, -40e-15), (2 * MS, 72e-15), (3 * MS, 72e-15)]
    figures = vref.measure_vref(*record(spikes))
    assert figures["startup_high_mv"] == pytest.approx(100e-15 * 1e5 / TAU * 1e3, rel=0.01)
    assert figures["startup_low_mv"] == pytest.approx(-40e-15 * 1e5 / TAU * 1e3, rel=0.01)
    assert figures["high_mv"] == pytest.approx(72e-15 * 1e5 / TAU * 1e3, rel=0.01)


def test_frames_cut_by_release_or_record_end_are_left_out():
    # one frame at the release, two whole ones, one cut by the end of the record
    spikes = [(1.05 * MS, 30e-15), (2 * MS, 72e-15), (3 * MS, 72e-15), (7.9 * MS, 10e-15)]
    figures = vref.measure_vref(*record(spikes))
    assert figures["frames"] == 2
    assert figures["charge_least_fc"] == pytest.approx(72.0, abs=1.0)
