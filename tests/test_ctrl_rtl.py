"""Runs the medsup_ctrl testbench under Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests" / "ctrl_tb.sv", ROOT / "rtl" / "medsup_ctrl.sv"]


def test_ctrl_testbench(tmp_path):
    # a missing simulator is a failure, never a skip
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    image = tmp_path / "ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)

    summary = re.findall(r"^(\d+) passed, (\d+) failed$", run.stdout, re.MULTILINE)
    assert summary, f"no summary line in the testbench output:\n{run.stdout[-2000:]}"
    passed, failed = map(int, summary[-1])
    assert failed == 0, run.stdout[-4000:]
    assert passed > 1000
    assert run.returncode == 0
