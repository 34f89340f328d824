import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import plot_datasheet as sheet  # noqa: E402
from meas.raw import RawError  # noqa: E402
from rawfile import write_raw  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def folder_with(tmp_path, lines):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    return tmp_path


def trim_record(codes, step=10e-6, high=1.2):
    """Trim lines holding each code for one step, with the bits of a change 1 ns apart."""
    time, lines = [], {bit: [] for bit in sheet.TRIM_BITS}
    for index, code in enumerate(codes):
        start = index * step
        for offset in range(7):
            time.append(start + offset * 1e-9 if offset < 6 else start + step - 1e-9)
            for position, bit in enumerate(sheet.TRIM_BITS):
                weight = 16 >> position
                previous = codes[index - 1] if index else code
                value = code if position < offset else previous
                lines[bit].append(high if value & weight else 0.0)
    columns = {"time": np.array(time), "v(above)": np.zeros(len(time))}
    columns.update({bit: np.array(values) for bit, values in lines.items()})
    return columns


def test_row_samples_reads_one_corner(tmp_path):
    folder = folder_with(tmp_path, ["trip_fall,slow sample 1,1.0480,V,schematic",
                                    "trip_rise,slow sample 1,1.0733,V,schematic",
                                    "trip_fall,slow sample 2,1.0519,V,schematic"])
    corner, values = sheet.row_samples(folder, "trip_fall")
    assert corner == "slow"
    assert values == [1.0480, 1.0519]


def test_row_samples_of_two_corners_fails(tmp_path):
    folder = folder_with(tmp_path, ["trip_fall,tt sample 1,1.05,V,schematic",
                                    "trip_fall,fast sample 1,1.04,V,schematic"])
    with pytest.raises(sheet.SheetError, match="not one corner"):
        sheet.row_samples(folder, "trip_fall")


def test_missing_row_fails(tmp_path):
    folder = folder_with(tmp_path, ["trip_rise,tt sample 1,1.07,V,schematic"])
    with pytest.raises(sheet.SheetError, match="no values for trip_fall"):
        sheet.row_samples(folder, "trip_fall")


def test_missing_values_fails(tmp_path):
    with pytest.raises(sheet.SheetError, match="missing"):
        sheet.read_values(tmp_path)


def test_garbled_values_fail(tmp_path):
    folder = folder_with(tmp_path, ["trip_fall,tt sample 1,1.05x,V,schematic"])
    with pytest.raises(sheet.SheetError, match="no number"):
        sheet.read_values(folder)


def test_truncated_values_fail(tmp_path):
    folder = folder_with(tmp_path, ["trip_fall,tt sample 1,1.05,V,schematic", "trip_fall,tt sam"])
    with pytest.raises(sheet.SheetError, match="broken line"):
        sheet.read_values(folder)


def test_values_with_other_columns_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,value\ntrip_fall,1.05\n")
    with pytest.raises(sheet.SheetError, match="columns"):
        sheet.read_values(tmp_path)


def test_bench_raw_needs_exactly_one(tmp_path):
    with pytest.raises(sheet.SheetError, match="0 ramp.raw"):
        sheet.bench_raw(tmp_path, "ramp", "ramp")
    for run in ("tt_1", "tt_2"):
        (tmp_path / "spec" / "ramp" / run).mkdir(parents=True)
        write_raw(tmp_path / "spec" / "ramp" / run / "ramp.raw",
                  {"time": np.linspace(0, 1, 5), "v(vdd)": np.ones(5)})
    with pytest.raises(sheet.SheetError, match="2 ramp.raw"):
        sheet.bench_raw(tmp_path, "ramp", "ramp")


def test_bench_raw_truncated_fails(tmp_path):
    run = tmp_path / "spec" / "dip" / "tt"
    run.mkdir(parents=True)
    write_raw(run / "dip.raw", {"time": np.linspace(0, 1, 50), "v(vdd)": np.ones(50)}, binary=True)
    (run / "dip.raw").write_bytes((run / "dip.raw").read_bytes()[:-100])
    with pytest.raises(RawError, match="truncated"):
        sheet.bench_raw(tmp_path, "dip", "dip")


def test_row_limits_of_a_locked_and_a_project_row():
    assert sheet.row_limits("trip_fall") == (1.025, 1.075)
    assert sheet.row_limits("trip_rise") == (1.05, 1.12)


def test_trim_search_known_codes():
    # a search that ends on 8 (10000 -> 01000 ...) and one that ends on 23
    for codes in ([16, 8, 12, 10, 9, 8], [16, 24, 20, 22, 23]):
        waves = trim_record(codes)
        time, found = sheet.code_steps(waves["time"], sheet.trim_codes(waves))
        assert list(found) == codes
        assert np.allclose(time, np.arange(len(codes)) * 10e-6, atol=10e-9)


def test_trim_codes_read_bit_order():
    waves = trim_record([1, 16])
    codes = sheet.trim_codes(waves)
    assert codes[0] == 1 and codes[-1] == 16


def test_trim_lines_never_high_fail():
    waves = trim_record([0, 0])
    with pytest.raises(sheet.SheetError, match="ever goes high"):
        sheet.trim_codes(waves)


def test_trip_folder_with_rows_at_two_corners_fails(tmp_path):
    folder = folder_with(tmp_path, ["trip_fall,tt sample 1,1.05,V,schematic",
                                    "trip_rise,slow sample 1,1.07,V,schematic"])
    with pytest.raises(sheet.SheetError, match="trip_fall at tt and trip_rise at slow"):
        sheet.trip_corner(folder)


def test_main_fails_on_a_missing_folder(tmp_path, capsys):
    (tmp_path / "trip").mkdir()
    folder = folder_with(tmp_path / "trip", ["trip_fall,tt sample 1,1.05,V,schematic",
                                             "trip_rise,tt sample 1,1.07,V,schematic"])
    code = sheet.main(["--trip", str(folder), "--ramp", str(tmp_path / "none"), "--dip", str(tmp_path),
                       "--function", str(tmp_path), "--trim", str(tmp_path), "--out", str(tmp_path)])
    assert code == 1
    assert "0 ramp.raw" in capsys.readouterr().err
