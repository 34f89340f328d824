"""Figures of the controller's OpenROAD flow: violations left, worst slack at each corner."""
import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .figures import report
from .wave import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("ihp-sg13g2") / "medsup_ctrl" / "base"
CORNERS = ("slow", "fast")

# Density and fill-coverage rules of the kit's minimal deck. They are met over the
# chip by its own fill, and fill on this block would only add wire capacitance.
DENSITY_RULES = {
    "AFil.g/g1", "AFil.g2/g3", "GFil.g",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d",
}

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def last_count(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        raise MeasureError(f"no {what} in the log")
    return int(found[-1])


def route_violations(log):
    """Violations left by the detailed router, from its last count."""
    return last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                      "detailed-route violation count")


def route_report_violations(report):
    """Entries of the detailed router's DRC report (empty when clean)."""
    entries = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if report.strip() and not entries:
        raise MeasureError("detailed-route DRC report has text but no violation entries")
    return entries


def antenna_violations(log):
    """Nets over the antenna rule after routing."""
    return last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations", "antenna check")


def drc_violations(lyrdb):
    """KLayout DRC items, the density rules apart: (counted, density)."""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise MeasureError(f"DRC database does not parse: {error}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise MeasureError("DRC database has no items section")
    counted = density = 0
    for item in root.find("items").iter("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise MeasureError("DRC item without a rule")
        if rule in DENSITY_RULES:
            density += 1
        else:
            counted += 1
    return counted, density


def worst_slacks(report):
    """Worst setup and hold slack of one corner's timing report, in ns."""
    if "timing report complete" not in report:
        raise MeasureError("timing report is incomplete")
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", report, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"timing report has {len(found)} worst {kind} slack lines")
        if not re.fullmatch(NUMBER, found[0]):
            raise MeasureError(f"worst {kind} slack {found[0]} is not a number")
        slacks[kind] = float(found[0])
    return slacks["max"], slacks["min"]


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def measure(folder):
    folder = Path(folder)
    logs = folder / "logs" / DESIGN
    reports = folder / "reports" / DESIGN

    route_log = read(logs / "5_2_route.log")
    route = max(route_violations(route_log),
                route_report_violations(read(reports / "5_route_drc.rpt")))
    antenna = antenna_violations(route_log)
    drc, density = drc_violations(read(reports / "6_drc.lyrdb"))

    figures = {"violations": route + antenna + drc}
    notes = [f"route {route}, antenna {antenna}, DRC {drc}; "
             f"{density} density items left to the chip's fill"]
    for corner in CORNERS:
        setup, hold = worst_slacks(read(folder / f"timing_{corner}.rpt"))
        figures[f"slack_{corner}_ns"] = min(setup, hold)
        notes.append(f"{corner}: setup {setup:.4f} ns, hold {hold:.4f} ns")
    cpu = folder / "cpu_seconds.txt"
    if cpu.exists():
        notes.append(f"flow CPU time {cpu.read_text().strip()} s")
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="flow output (default: $SIGNOFF_DIR/flow)")
    parser.add_argument("--run", action="store_true", help="run flow/run.sh into the folder first")
    args = parser.parse_args(argv)

    folder = args.folder
    if folder is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("flow: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        folder = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    if args.run and subprocess.run([str(ROOT / "flow" / "run.sh"), str(folder)]).returncode:
        print("flow: the flow script failed", file=sys.stderr)
        return 1
    return report("flow", lambda: measure(folder))


if __name__ == "__main__":
    sys.exit(main())
