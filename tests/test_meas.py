import numpy as np
import pytest

from meas import dip, function, power, ramp
from meas.raw import RawError, read_raw
from meas.wave import MeasureError, crossings
from rawfile import write_raw

MS = 1e-3


def supply_ramp(time, rise, top=1.2, start=0.0):
    return np.clip((time - start) / rise, 0, 1) * top


# raw files

@pytest.mark.parametrize("binary", [False, True])
def test_raw_round_trip(tmp_path, binary):
    time = np.linspace(0, 1e-3, 51)
    path = tmp_path / "a.raw"
    write_raw(path, {"time": time, "v(vdd)": 2 * time}, binary=binary)
    waves = read_raw(path)
    assert np.allclose(waves["time"], time)
    assert np.allclose(waves["v(vdd)"], 2 * time)


@pytest.mark.parametrize("binary", [False, True])
def test_raw_truncated_fails(tmp_path, binary):
    path = tmp_path / "a.raw"
    write_raw(path, {"time": np.linspace(0, 1, 40), "v(x)": np.ones(40)}, binary=binary)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(RawError, match="truncated"):
        read_raw(path)


def test_raw_garbled_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, {"time": np.linspace(0, 1, 10), "v(x)": np.ones(10)})
    path.write_text(path.read_text().replace("1.000000000000e+00", "1.0e+0x", 1))
    with pytest.raises(RawError, match="garbled"):
        read_raw(path)


def test_raw_missing_fails(tmp_path):
    with pytest.raises(RawError, match="missing"):
        read_raw(tmp_path / "none.raw")


def test_raw_without_values_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 3\n")
    with pytest.raises(RawError):
        read_raw(path)


# crossings

def test_crossing_known_time():
    time = np.linspace(0, 2 * MS, 201)
    value = 1000.0 * time
    assert crossings(time, value, 0.5, "rise") == pytest.approx([0.5 * MS], rel=1e-9)
    assert crossings(time, value, 0.5, "fall").size == 0
    assert crossings(time, -value, -0.5, "fall") == pytest.approx([0.5 * MS], rel=1e-9)


def test_crossing_rejects_unknown_edge():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, "both")


# power-up

def ramp_record(release_at, loose=()):
    time = np.linspace(0, 6 * MS, 6001)
    vdd = supply_ramp(time, 1 * MS)
    rst_n = np.where(time >= release_at, vdd, 0.0)
    for low, high in loose:
        band = (vdd >= low) & (vdd <= high) & (time < release_at)
        rst_n = np.where(band, vdd, rst_n)
    return {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n}


def test_ramp_known_release():
    figures, _ = ramp.measure(ramp_record(3 * MS))
    assert figures["release_ms"] == pytest.approx(3.0 - 1.12 / 1.2, abs=2e-3)
    assert figures["release_v"] == pytest.approx(1.2)
    assert figures["hold_from_v"] == pytest.approx(ramp.FLOOR_V)


@pytest.mark.parametrize("bands", [((0.4, 0.5), (0.75, 0.8)), ((0.75, 0.8), (0.4, 0.5))])
def test_ramp_hold_takes_highest_loose_level(bands):
    figures, _ = ramp.measure(ramp_record(3 * MS, bands))
    assert figures["hold_from_v"] == pytest.approx(0.8, abs=2e-3)


def test_ramp_glitch_release_sets_release_level():
    record = ramp_record(3 * MS)
    time, vdd = record["time"], record["v(vdd)"]
    record["v(rst_n)"] = np.where((vdd >= 0.9) & (time < 0.8 * MS), vdd, record["v(rst_n)"])
    figures, _ = ramp.measure(record)
    assert figures["release_v"] == pytest.approx(0.9, abs=2e-3)
    assert figures["release_ms"] == pytest.approx(3.0 - 1.12 / 1.2, abs=2e-3)


def test_ramp_release_edge_is_not_a_loose_reset():
    record = ramp_record(3 * MS)
    time, vdd = record["time"], record["v(vdd)"]
    record["v(rst_n)"] = np.clip((time - 3 * MS) / (0.02 * MS), 0, 1) * vdd
    figures, _ = ramp.measure(record)
    assert figures["hold_from_v"] == pytest.approx(ramp.FLOOR_V)


def test_ramp_without_release_fails():
    with pytest.raises(MeasureError, match="never released"):
        ramp.measure(ramp_record(10 * MS))


# brown-out

def dip_record(flag_after, reset_after, low_reset_after=1.5 * MS, low_drop=True):
    time = np.linspace(0, 30 * MS, 30001)
    vdd = supply_ramp(time, 0.1 * MS)
    down = (time >= 8 * MS) & (time < 16 * MS)
    vdd = np.where(down, np.maximum(1.2 - (time - 8 * MS) * 1000.0, 0.95), vdd)
    if low_drop:
        vdd = np.where(time >= 20 * MS, np.maximum(1.2 - (time - 20 * MS) * 4000.0, 0.82), vdd)
    crossing = 8 * MS + (1.2 - 1.075) / 1000.0
    low_crossing = 20 * MS + (1.2 - 1.075) / 4000.0
    released = ((time >= 3 * MS) & (time < crossing + reset_after)) | (
        (time >= 18 * MS) & (time < low_crossing + low_reset_after))
    rst_n = np.where(released, vdd, 0.0)
    bod = np.where((time >= crossing + flag_after) & (time < 18 * MS), vdd, 0.0)
    return {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n, "v(bod)": bod}


@pytest.mark.parametrize("flag_after, reset_after", [(1.0 * MS, 2.0 * MS), (2.0 * MS, 1.0 * MS)])
def test_dip_latencies_in_both_orders(flag_after, reset_after):
    figures, _ = dip.measure(dip_record(flag_after, reset_after))
    assert figures["flag_ms"] == pytest.approx(flag_after / MS, abs=2e-3)
    assert figures["reset_ms"] == pytest.approx(reset_after / MS, abs=2e-3)
    assert figures["low_reset_ms"] == pytest.approx(1.5, abs=2e-3)


@pytest.mark.parametrize("low_reset_after", [0.7 * MS, 3.1 * MS])
def test_dip_low_drop_latency(low_reset_after):
    figures, _ = dip.measure(dip_record(1 * MS, 2 * MS, low_reset_after))
    assert figures["low_reset_ms"] == pytest.approx(low_reset_after / MS, abs=2e-3)
    assert figures["reset_ms"] == pytest.approx(2.0, abs=2e-3)


def test_dip_without_flag_fails():
    record = dip_record(1 * MS, 1 * MS)
    record["v(bod)"] = np.zeros_like(record["v(bod)"])
    with pytest.raises(MeasureError, match="bod"):
        dip.measure(record)


def test_dip_without_low_drop_gives_no_low_figure():
    figures, notes = dip.measure(dip_record(1 * MS, 1 * MS, low_drop=False))
    assert "low_reset_ms" not in figures
    assert figures["reset_ms"] == pytest.approx(1.0, abs=2e-3)
    assert any("low drop" in note for note in notes)


# whole-circuit invariants

def function_record():
    time = np.linspace(0, 30 * MS, 30001)
    vdd = supply_ramp(time, 1 * MS)
    vdd = np.where(time >= 10 * MS, np.maximum(1.2 - (time - 10 * MS) * 1000.0, 0.95), vdd)
    vdd = np.where(time >= 16.25 * MS, np.minimum(0.95 + (time - 16.25 * MS) * 1000.0, 1.2), vdd)
    vref = np.minimum(vdd, 0.6)
    crossing = 10 * MS + (1.2 - 1.075) / 1000.0
    running = ((time >= 5 * MS) & (time < crossing + 1.5 * MS)) | (time >= 21 * MS)
    rst_n = np.where(running, vdd, 0.0)
    bod = np.where((time >= crossing + 1.5 * MS) & (time < 21 * MS), vdd, 0.0)
    return time, vdd, vref, rst_n, bod


def test_function_clean_record_has_no_fault():
    assert function.check(*function_record()) == []


def test_function_release_edge_is_not_a_loose_reset():
    time, vdd, vref, rst_n, bod = function_record()
    edge = (time >= 5 * MS) & (time < 5.02 * MS)
    rst_n = np.where(edge, (time - 5 * MS) / (0.02 * MS) * vdd, rst_n)
    assert function.check(time, vdd, vref, rst_n, bod) == []


def test_function_catches_early_release():
    time, vdd, vref, rst_n, bod = function_record()
    rst_n = np.where((time >= 0.85 * MS) & (time < 5 * MS), vdd, rst_n)
    faults = function.check(time, vdd, vref, rst_n, bod)
    assert any("released at" in text for text in faults)


def test_function_catches_loose_reset():
    time, vdd, vref, rst_n, bod = function_record()
    rst_n = np.where((time >= 0.8 * MS) & (time < 0.9 * MS), 0.4 * vdd, rst_n)
    faults = function.check(time, vdd, vref, rst_n, bod)
    assert faults and all("not held" in text for text in faults)


def test_function_catches_missed_brownout():
    time, vdd, vref, rst_n, bod = function_record()
    rst_n = np.where(time >= 5 * MS, vdd, 0.0)
    bod = np.zeros_like(bod)
    faults = function.check(time, vdd, vref, rst_n, bod)
    assert any("not asserted" in text for text in faults)
    assert any("not flagged" in text for text in faults)


def test_function_catches_spurious_reset():
    time, vdd, vref, rst_n, bod = function_record()
    rst_n = np.where((time >= 7 * MS) & (time < 8 * MS), 0.0, rst_n)
    faults = function.check(time, vdd, vref, rst_n, bod)
    assert any("above 1.08" in text for text in faults)


def test_function_catches_release_without_reference():
    time, vdd, vref, rst_n, bod = function_record()
    vref = np.where(time < 6 * MS, 0.0, vref)
    faults = function.check(time, vdd, vref, rst_n, bod)
    assert any("without a reference" in text for text in faults)


# power

def power_record(currents):
    time = np.linspace(0, 10 * MS, 100001)
    vdd = supply_ramp(time, 0.1 * MS)
    rst_n = np.where(time >= 2 * MS, vdd, 0.0)
    phase = np.mod(time, 1 * MS)
    hdr_n = np.where(phase < 0.375 * MS, 0.0, vdd)
    record = {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n, "v(hdr_n)": hdr_n}
    for block, amps in currents.items():
        record[f"i(vi_{block})"] = np.full_like(time, amps)
    return record


def test_power_known_average():
    currents = {"osc": 1e-9, "ctrl": 10e-9, "por": 0.5e-9, "core": 2e-9}
    figures, _ = power.measure(power_record(currents))
    assert figures["osc_nw"] == pytest.approx(1.2, rel=1e-3)
    assert figures["ctrl_nw"] == pytest.approx(12.0, rel=1e-3)
    assert figures["avg_nw"] == pytest.approx(13.5 * 1.2, rel=1e-3)
    assert figures["frame_ms"] == pytest.approx(1.0, rel=1e-3)
    assert figures["sample_pj"] == pytest.approx(2.4, rel=1e-3)


def test_power_pulse_average():
    record = power_record({"osc": 0.0, "ctrl": 0.0, "por": 0.0, "core": 0.0})
    time = record["time"]
    pulse = (np.mod(time, 1 * MS) < 0.1 * MS).astype(float) * 10e-9
    record["i(vi_core)"] = pulse
    figures, _ = power.measure(record)
    assert figures["core_nw"] == pytest.approx(1.2, rel=2e-2)


def test_power_needs_four_frames():
    record = power_record({"osc": 0.0, "ctrl": 0.0, "por": 0.0, "core": 0.0})
    keep = record["time"] < 5.5 * MS
    record = {name: values[keep] for name, values in record.items()}
    with pytest.raises(MeasureError, match="frame starts"):
        power.measure(record)
