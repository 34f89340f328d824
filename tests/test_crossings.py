"""Tests for the crossings record on a small case tree in tests/cases/crossings."""
import copy
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"


@pytest.fixture
def config():
    with open(CASES / "config.toml", "rb") as handle:
        return tomllib.load(handle)


@pytest.fixture
def out(tmp_path):
    shutil.copytree(CASES / "out", tmp_path / "out")
    return tmp_path / "out"


# stops

def test_stop_names_node_and_time():
    log = (CASES / "out/osc.slow_hot/spec/osc/slow_hot_tramp_1m/run.log").read_text()
    assert crossings.stops(log) == [{"time": pytest.approx(6.27731e-3, rel=1e-9), "at": "xosc.x"}]


def test_stop_without_node_says_so():
    log = (CASES / "out/osc.fast_cold/spec/osc/fast_cold_tramp_10u/run.log").read_text()
    found = crossings.stops(log)
    assert len(found) == 1
    assert found[0]["time"] == pytest.approx(0.484e-3)
    assert "cause unrecorded" in found[0]["at"]


def test_stop_on_an_instance_and_in_order():
    log = ('doAnalyses: TRAN:  Timestep too small; time = 2e-06, timestep = 1e-19: '
           'trouble with bsim4-instance m.xdut.m1\n'
           'doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1e-19: trouble with node "a"\n')
    assert [(s["time"], s["at"]) for s in crossings.stops(log)] == [
        (2e-6, "bsim4-instance m.xdut.m1"), (1e-6, "a")]


def test_clean_log_has_no_stop():
    assert crossings.stops((CASES / "out/osc.slow_hot/spec/osc/slow_hot_tramp_10u/run.log").read_text()) == []


def test_failed_operating_point_counts_as_a_stop():
    found = crossings.stops("Error: Transient op failed, cause unrecorded\n")
    assert found and found[0]["time"] == 0


# signoff's tables

def test_values_read_exactly():
    values = crossings.read_values((CASES / "out/osc.slow_hot/spec/values.csv").read_text())
    assert values[1] == ("osc_start", "slow_hot tramp=1m", 4.2, "ms", "schematic")
    assert len(values) == 4


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit\nosc_freq,slow_hot,6.99,kHz\n",
    "row,where,value,unit,netlist\nosc_freq,slow_hot,6.99\n",
    "row,where,value,unit,netlist\nosc_freq,slow_hot,fast,kHz,schematic\n",
])
def test_values_garbled_fail(text):
    with pytest.raises(crossings.RecordError):
        crossings.read_values(text)


def test_table_read_exactly():
    rows = crossings.read_table((CASES / "out/osc.slow_hot/spec/table.md").read_text())
    assert [row["Status"] for row in rows] == ["missed on the schematic", "met on the schematic", "printed"]
    assert rows[0]["Worst"] == "4.2"


def test_table_truncated_fails():
    text = (CASES / "out/osc.slow_hot/spec/table.md").read_text()
    with pytest.raises(crossings.RecordError):
        crossings.read_table(text[: text.index("missed") + 3])
    with pytest.raises(crossings.RecordError):
        crossings.read_table("")
    with pytest.raises(crossings.RecordError):
        crossings.read_table(text.replace("| Worst |", "| Best |"))


# cases and drift

def test_cases_follow_rows_and_corner_order(config):
    assert crossings.cases(config) == [("osc", "slow_hot"), ("osc", "fast_cold"), ("function", "fast_cold")]
    config["corner"].reverse()
    assert crossings.cases(config) == [("osc", "fast_cold"), ("osc", "slow_hot"), ("function", "fast_cold")]


def test_drift_found_either_way(config):
    assert crossings.drift(config, copy.deepcopy(config)) == []
    other = copy.deepcopy(config)
    other["cell"] = [{"name": "osc", "layout": "build/layout/osc.gds"}]
    assert any("cell osc" in line for line in crossings.drift(config, other))
    assert any("cell osc" in line for line in crossings.drift(other, config))
    other = copy.deepcopy(config)
    other["bench"][1]["deck"] = "benches/other.sp"
    assert any("bench function" in line for line in crossings.drift(config, other))
    other["spice"]["options"] = "reltol=1e-3"
    assert any("[spice]" in line for line in crossings.drift(other, config))


def test_drift_when_the_sign_off_lacks_a_bench(config):
    other = copy.deepcopy(config)
    other["bench"] = other["bench"][:1]
    assert any("not in the sign-off" in line for line in crossings.drift(config, other))


# the record

def test_case_with_a_missed_row_and_a_stop(config, out):
    result = crossings.collect(config, "osc", "slow_hot", out)
    rows = {item["row"]["name"]: item for item in result["rows"]}
    assert rows["osc_start"]["status"].startswith("missed")
    assert [value for _, value, _ in rows["osc_start"]["figures"]] == [1.1, 4.2]
    assert rows["osc_freq"]["status"].startswith("met")
    assert [run["run"] for run in result["runs"] if run["stops"]] == ["slow_hot_tramp_1m"]
    assert not crossings.clean(result)


@pytest.mark.parametrize("order", [("met on the schematic", "missed on the schematic"),
                                   ("missed on the schematic", "met on the schematic")])
def test_one_missed_row_spoils_a_case_in_either_order(config, out, order):
    result = crossings.collect(config, "osc", "slow_hot", out)
    result["runs"] = []
    result["rows"][0]["status"], result["rows"][1]["status"] = order
    assert not crossings.clean(result)
    result["rows"][0]["status"] = result["rows"][1]["status"] = "met on the schematic"
    assert crossings.clean(result)


def test_stretch_row_never_spoils_a_case(config, out):
    result = crossings.collect(config, "osc", "slow_hot", out)
    result["runs"] = []
    for item in result["rows"]:
        item["status"] = "printed" if item["row"].get("stretch") else "met on the schematic"
    assert crossings.clean(result)


def test_case_without_results_fails(config, out):
    result = crossings.collect(config, "osc", "fast_cold", out)
    assert any("no readable results" in problem for problem in result["problems"])
    assert any("exited with 1" in problem for problem in result["problems"])
    assert all(item["status"] == "not measured" for item in result["rows"])
    assert not crossings.clean(result)


def test_truncated_values_fail_the_case(config, out):
    values = out / "osc.slow_hot/spec/values.csv"
    values.write_text(values.read_text()[:60])
    result = crossings.collect(config, "osc", "slow_hot", out)
    assert any("no readable results" in problem for problem in result["problems"])
    assert not crossings.clean(result)


def test_case_not_run_is_none(config, out):
    assert crossings.collect(config, "function", "fast_cold", out) is None


def test_record_lists_misses_stops_and_cases_not_run(config, out, tmp_path):
    record = tmp_path / "crossings.md"
    record.write_text("# Crossings\n\nold table\n\n## Notes\n\nkept by hand\n")
    crossings.write_record(config, out, record)
    text = record.read_text()
    assert "| osc.slow_hot | osc_start | missed on the schematic | 1.1 ms (tramp=10u), 4.2 ms (tramp=1m) |" in text
    assert "| osc.slow_hot | slow_hot_tramp_1m | 6.277 ms | xosc.x |" in text
    assert "| osc.fast_cold | fast_cold_tramp_10u | 0.484 ms |" in text
    assert "- function.fast_cold" in text
    assert "| slow_hot | ss | 1.08 V | 70 C | wcs, wcs, wcs | 1 |" in text
    assert "| fast_cold | ff | 1.32 V | 0 C | typ, typ, typ | 2 |" in text
    assert text.count("## Notes") == 1 and "kept by hand" in text
    assert "old table" not in text



def test_record_keeps_cases_whose_folders_are_gone(config, out, tmp_path):
    record = tmp_path / "crossings.md"
    crossings.write_record(config, out, record)
    first = record.read_text()

    shutil.rmtree(out / "osc.slow_hot")
    (out / "osc.slow_hot.json").unlink()
    results, carried = crossings.write_record(config, out, record)
    second = record.read_text()
    assert ("osc", "slow_hot") not in results and "osc.slow_hot" in carried
    for line in first.split("\n"):
        if line.startswith("| slow_hot | osc_") or line.startswith("| osc.slow_hot |"):
            assert line in second
    assert "- osc.slow_hot" not in second

    # a case whose folder is back replaces its carried rows
    shutil.copytree(CASES / "out" / "osc.slow_hot", out / "osc.slow_hot")
    shutil.copy(CASES / "out" / "osc.slow_hot.json", out / "osc.slow_hot.json")
    crossings.write_record(config, out, record)
    assert record.read_text().count("| osc.slow_hot | slow_hot_tramp_1m | 6.277 ms | xosc.x |") == 1


def test_record_without_earlier_rows_lists_the_case_not_run(config, out, tmp_path):
    record = tmp_path / "crossings.md"
    record.write_text("# Crossings\n\n## osc deck\n\n| corner | row |\n|---|---|\n"
                      "| slow_hot | every row | | | not run | |\n")
    shutil.rmtree(out / "osc.slow_hot")
    (out / "osc.slow_hot.json").unlink()
    results, carried = crossings.write_record(config, out, record)
    assert "osc.slow_hot" not in carried
    assert "- osc.slow_hot" in record.read_text()



@pytest.mark.parametrize("line", ["| slow_hot | osc_start | at most 3.5 |", "| slow_hot | osc_start | a | b | c | d | e |"])
def test_garbled_earlier_record_fails(config, out, tmp_path, line):
    record = tmp_path / "crossings.md"
    record.write_text(f"# Crossings\n\n## osc deck\n\n{line}\n")
    with pytest.raises(crossings.RecordError):
        crossings.write_record(config, out, record)


# limits against the sign-off's rows

def test_limit_drift_found(config):
    rows = {row["name"]: copy.deepcopy(row) for row in config["spec"]}
    assert crossings.limit_drift(config, rows) == []
    rows["osc_freq"]["max"] = 64
    assert crossings.limit_drift(config, rows) == ["row osc_freq has max 32, the sign-off 64"]
    rows["osc_freq"]["max"] = 32
    rows["osc_start"]["unit"] = "us"
    assert crossings.limit_drift(config, rows) == ["row osc_start has unit ms, the sign-off us"]
    del rows["function"]
    assert "row function is not in the sign-off" in crossings.limit_drift(config, rows)


# the project's own configuration

def test_project_configuration_in_step_with_the_sign_off():
    config = crossings.load(crossings.CONFIG)
    reference = crossings.load(crossings.REFERENCE)
    assert crossings.drift(config, reference) == []
    assert crossings.limit_drift(config, crossings.reference_rows(reference)) == []


def test_project_cases():
    config = crossings.load(crossings.CONFIG)
    found = crossings.cases(config)
    benches = {}
    for bench, corner in found:
        benches.setdefault(bench, []).append(corner)
    assert sorted(benches) == ["function", "offset", "osc", "por"]
    assert len(benches["function"]) == 8
    for bench in ("osc", "offset"):
        assert benches[bench] == ["ss_cold_1v32", "ff_hot_1v08", "ff_wcs", "ss_bcs", "tt_wcs", "tt_bcs"]
    # the power-on reset also runs at ff, 0 C and 1.32 V, where its monitor trips highest
    assert benches["por"] == ["ss_cold_1v32", "ff_cold_1v32", "ff_hot_1v08", "ff_wcs", "ss_bcs", "tt_wcs", "tt_bcs"]


def test_unknown_case_fails(capsys):
    assert crossings.main(["list", "--only", "nokase"]) == 2
    assert crossings.main(["record", "--only", "nokase"]) == 2


def test_case_names_its_netlist(config, out):
    runs = out / "osc.slow_hot/spec/osc"
    for run in ("slow_hot_tramp_10u", "slow_hot_tramp_1m"):
        (runs / run / "cells.spice").write_text(".subckt osc a b\n.ends\n")
    result = crossings.collect(config, "osc", "slow_hot", out)
    assert len(result["netlist"]) == 8 and "," not in result["netlist"]
    (runs / "slow_hot_tramp_1m" / "cells.spice").write_text(".subckt osc a b c\n.ends\n")
    result = crossings.collect(config, "osc", "slow_hot", out)
    assert "different netlists" in " ".join(result["problems"])


@pytest.mark.parametrize("code, words", [(1, "exited with 1"), (143, "signal 15"), (-9, "signal 9")])
def test_exit_in_words(code, words):
    assert words in crossings.exit_text(code)
    assert (code == 1) == ("outside" not in crossings.exit_text(code))


def test_case_names_its_extracted_cells(config, out):
    assert crossings.collect(config, "osc", "slow_hot", out)["extracted"] == ["osc"]
    assert crossings.collect(config, "osc", "fast_cold", out)["extracted"] == []
