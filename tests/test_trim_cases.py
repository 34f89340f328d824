"""The trim case bench: its deck on stand-ins with a known release, and its bookkeeping."""
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import trim_cases  # noqa: E402

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 reltol=1e-4 method=gear
.temp 27
"""


# the deck on a stand-in controller and core

def run_stub(tmp_path, code, release, stop=None):
    """The trim case deck with a fixed found code and rst_n rising at release (None: never)."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    text = (ROOT / "benches" / "trim_case.sp").read_text()
    controller = (CASES / "bench_controller.spice").read_text()
    for bit in range(5):
        controller = controller.replace("{bit%d}" % bit, "1.2" if code >> bit & 1 else "0")
    rise = "0" if release is None else f"pwl(0 0 {release} 0 {release + 2e-6} 1.2)"
    controller = controller.replace(".ends", f"Vrst rst_n vss {rise}\n.ends")
    core = (CASES / "trip_core.spice").read_text()
    core = core.replace("{fall}", "1.05").replace("{rise}", "1.075").replace("{slope}", "1e-3")

    text, found = re.subn(r"^\.include \$ROOT/benches/trim_bench\.spice\n", controller, text, flags=re.MULTILINE)
    assert found == 1, "the deck no longer includes the bench controller"
    text, found = re.subn(r"^\.include \$ROOT/spice/core\.spice\n", core, text, flags=re.MULTILINE)
    assert found == 1, "the deck no longer includes the core"
    text, found = re.subn(r"^xload\d .*\n", "", text, flags=re.MULTILINE)
    assert found == 4, "the deck no longer loads rst_n with four inverters"
    text = text.replace("\n", "\n.param vdd=1.2\n", 1)
    if stop is not None:
        text, found = re.subn(r"^\.tran (\S+) (\S+)", r".tran \1 " + stop, text, flags=re.MULTILINE)
        assert found == 1, "the deck has no .tran line"

    deck = tmp_path / "stub_trim_case.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE))
    return figures, run.returncode, run.stdout + run.stderr


def test_known_release(tmp_path):
    figures, status, log = run_stub(tmp_path, 13, 4.2e-3)
    assert status == 0, log[-2000:]
    assert figures.get("code") == 13, log[-2000:]
    # the rising edge, 2 us long, crosses half the supply 1 us after it starts
    assert figures.get("release_ms") == pytest.approx(4.201, abs=2e-3), log[-2000:]
    assert "released" not in figures


def test_other_release(tmp_path):
    figures, status, log = run_stub(tmp_path, 22, 2.9e-3)
    assert status == 0, log[-2000:]
    assert figures.get("code") == 22, log[-2000:]
    assert figures.get("release_ms") == pytest.approx(2.901, abs=2e-3), log[-2000:]


def test_no_release(tmp_path):
    figures, status, log = run_stub(tmp_path, 0, None)
    assert status == 0, log[-2000:]
    assert figures.get("code") == 0 and figures.get("released") == 0, log[-2000:]
    assert "release_ms" not in figures


def test_transient_shorter_than_search_fails(tmp_path):
    figures, status, log = run_stub(tmp_path, 13, 4.2e-3, stop="2m")
    assert status != 0, log[-2000:]
    assert not figures, log[-2000:]


# header

def test_mismatch_header():
    text = trim_cases.mismatch_header(HEADER, 44)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "cap_typ_mismatch" in text
    assert "hbt_typ_mismatch" in text and "dio_tt\n" in text and "dio_tt_mismatch" not in text
    assert ".option seed=44 reltol=1e-4" in text and "seed=1 " not in text


def test_header_without_seed_fails():
    with pytest.raises(trim_cases.CaseError, match="seed"):
        trim_cases.mismatch_header(HEADER.replace("seed=1 ", ""), 44)


def test_header_without_sections_fails():
    garbled = "\n".join(line for line in HEADER.splitlines() if not line.startswith(".lib"))
    with pytest.raises(trim_cases.CaseError, match="section"):
        trim_cases.mismatch_header(garbled, 44)


# bookkeeping over the cases

def stand_in(table):
    return lambda seed: dict(table[seed])


def result(code, release, probe):
    return {"code": code, "release_ms": release, "pair_delvto": probe}


def test_figures_over_cases():
    table = {44: result(3, 4.61, -1e-3), 88: result(19, 3.92, 2e-3)}
    found, _ = trim_cases.measure([(44, -1e-3), (88, 2e-3)], stand_in(table))
    assert found == {"cases": 2, "code_low": 3, "code_high": 19, "out_of_range": 0, "unreleased": 0,
                     "release_ms": 4.61}


def test_figures_in_the_other_order():
    table = {44: result(19, 3.92, -1e-3), 88: result(3, 4.61, 2e-3)}
    found, _ = trim_cases.measure([(44, -1e-3), (88, 2e-3)], stand_in(table))
    assert (found["code_low"], found["code_high"], found["release_ms"]) == (3, 19, 4.61)


def test_a_die_left_in_reset():
    table = {44: result(0, None, -1e-3), 88: result(31, None, 2e-3), 100: result(9, 4.0, 3e-3)}
    found, _ = trim_cases.measure([(44, -1e-3), (88, 2e-3), (100, 3e-3)], stand_in(table))
    assert (found["code_low"], found["code_high"]) == (0, 31)
    assert found["out_of_range"] == 2 and found["unreleased"] == 2 and found["release_ms"] == 4.0


def test_another_die_fails():
    table = {44: result(5, 4.0, -1.2e-3)}
    with pytest.raises(trim_cases.CaseError, match="no longer draws"):
        trim_cases.measure([(44, -1e-3)], stand_in(table))


def test_cases_file(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text("[[case]]\nseed = 44\npair_delvto = {tt = -1e-3, fast = -1.1e-3}\n")
    assert trim_cases.read_cases(path, "fast") == [(44, -1.1e-3)]
    with pytest.raises(trim_cases.CaseError, match="probe at slow"):
        trim_cases.read_cases(path, "slow")
    path.write_text("# no case yet\n")
    with pytest.raises(trim_cases.CaseError, match="lists no case"):
        trim_cases.read_cases(path, "tt")


def test_committed_cases_have_every_corner():
    for corner in ("tt", "slow", "fast"):
        assert trim_cases.read_cases(ROOT / trim_cases.CASES, corner)


# a run's output

def fake_ngspice(monkeypatch, stdout, returncode=0):
    monkeypatch.setattr(trim_cases, "deck", lambda *args: "* stand-in deck\n.end\n")
    monkeypatch.setattr(subprocess, "run",
                        lambda *args, **kwargs: SimpleNamespace(stdout=stdout, stderr="", returncode=returncode))


def test_run_reads_its_figures(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    fake_ngspice(monkeypatch, "code = 12\nrelease_ms = 4.5\npair_delvto = -0.002\n")
    found = trim_cases.run(ROOT, tmp_path, tmp_path / "header.spice", tmp_path / "n", 7)
    assert found == {"code": 12, "release_ms": 4.5, "pair_delvto": -0.002}
    assert "seed=7 " in (tmp_path / "seed_7" / "header.spice").read_text()


def test_truncated_run_fails(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    fake_ngspice(monkeypatch, "code = 12\n")
    with pytest.raises(trim_cases.CaseError, match="no pair_delvto"):
        trim_cases.run(ROOT, tmp_path, tmp_path / "header.spice", tmp_path / "n", 7)


def test_run_without_release_line_fails(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    fake_ngspice(monkeypatch, "code = 12\npair_delvto = -0.002\n")
    with pytest.raises(trim_cases.CaseError, match="neither"):
        trim_cases.run(ROOT, tmp_path, tmp_path / "header.spice", tmp_path / "n", 7)


def test_garbled_run_fails(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    fake_ngspice(monkeypatch, "code = twelve\npair_delvto = -0.002\nrelease_ms = 4.5\n")
    with pytest.raises(trim_cases.CaseError, match="garbled"):
        trim_cases.run(ROOT, tmp_path, tmp_path / "header.spice", tmp_path / "n", 7)


def test_failed_ngspice_fails(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    fake_ngspice(monkeypatch, "code = 12\nError: timestep too small\n", returncode=1)
    with pytest.raises(trim_cases.CaseError, match="ngspice failed"):
        trim_cases.run(ROOT, tmp_path, tmp_path / "header.spice", tmp_path / "n", 7)
