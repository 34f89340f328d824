"""The controller bench around the model, and the reading of its output."""
import os
import shutil
import subprocess
import sys

import pytest

from benches import logic

BUG = logic.ROOT / "tests" / "faults" / "ctrl_brownout_trim.patch"


def test_summary_known_answer():
    text = "FAIL at 5 ns: x\n12 passed, 3 failed, 2 unknown\n"
    assert logic.summary(text) == (12, 3, 2)


def test_summary_takes_the_last_line():
    text = "1 passed, 0 failed, 0 unknown\n40 passed, 7 failed, 0 unknown\n"
    assert logic.summary(text) == (40, 7, 0)


@pytest.mark.parametrize("text", [
    "",
    "FAIL at 5 ns: x\n",
    "12 passed, 3 failed\n",
    "12 passed, x failed, 0 unknown\n",
    "0 passed, 0 failed, 0 unknown\n",
])
def test_summary_missing_or_garbled(text):
    with pytest.raises(logic.LogicError):
        logic.summary(text)


def run_bench(root, tmp_path):
    return subprocess.run([sys.executable, str(root / "benches" / "logic.py")], cwd=root,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": os.environ["PATH"]},
                          capture_output=True, text=True, timeout=600)


def figures(text):
    return {name: int(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_bench_passes_on_the_product(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    run = run_bench(logic.ROOT, tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout) == {"failures": 0, "unknowns": 0}


def test_bench_catches_the_planted_bug(tmp_path):
    copy = tmp_path / "copy"
    for part in ("benches", "model", "rtl", "tests"):
        shutil.copytree(logic.ROOT / part, copy / part)
    subprocess.run(["git", "apply", str(BUG)], cwd=copy, check=True)
    run = run_bench(copy, tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["failures"] > 0


def test_bench_fails_without_its_model(tmp_path):
    copy = tmp_path / "copy"
    for part in ("benches", "rtl"):
        shutil.copytree(logic.ROOT / part, copy / part)
    run = run_bench(copy, tmp_path)
    assert run.returncode != 0
