"""Controller bench around the real-number model, under Icarus."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic_tb.sv"
MODEL = [ROOT / "model" / f"{name}.sv"
         for name in ("divider_model", "comparator_model", "por_model", "osc_model", "medsup_model")]
RTL = [ROOT / "rtl" / "medsup_ctrl.sv"]

# comparator offsets: in range (code 21), above and below the trim range
OFFSETS_V = {"in_range": -5.5e-3, "above_range": 16.5e-3, "below_range": -20.0e-3}

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed, (\d+) unknown$", re.MULTILINE)


class LogicError(RuntimeError):
    pass


def summary(text):
    """Passed, failed and unknown counts from the last summary line of a run."""
    found = SUMMARY.findall(text)
    if not found:
        raise LogicError("no summary line in the bench output")
    passed, failed, unknown = map(int, found[-1])
    if passed == 0:
        raise LogicError("the bench checked nothing")
    return passed, failed, unknown


def run(workdir, name, offset):
    image = workdir / f"logic_{name}.vvp"
    sources = [BENCH, *MODEL, *RTL]
    compiled = subprocess.run(
        ["iverilog", "-g2012", f"-Plogic_tb.OFFSET_V={offset!r}", "-o", str(image), *map(str, sources)],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed for {name}:\n{compiled.stderr}")
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (workdir / f"logic_{name}.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise LogicError(f"vvp exited with {simulated.returncode} for {name}")
    return summary(simulated.stdout)


def main():
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            print(f"error: {tool} is not installed", file=sys.stderr)
            return 1
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    failures = unknowns = 0
    try:
        for name, offset in OFFSETS_V.items():
            passed, failed, unknown = run(workdir, name, offset)
            print(f"{name}: {passed} checks passed, {failed} failed, {unknown} unknown outputs")
            failures += failed
            unknowns += unknown
    except (LogicError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
