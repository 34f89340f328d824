"""Solver convergence of the decisions: the trip, offset and model fitting decks at their own tolerance and tighter.

These decks rest on comparator decisions close to the trip, and a decision that the
StrongARM resolves slowly can follow the solver's error instead of the circuit. Each
deck runs once at the corner as it stands (nominal devices, the sign-off's options and
the deck's own) and once more with `.option reltol=1e-6` after every other option line,
since ngspice keeps the last value it reads. Decks with the bench controller run at the
trtol of 1 that ngspice sets for XSPICE devices, so reltol is the tolerance left to
tighten. The bench prints both runs' figures and how far the tighter run moved them.

One call takes the deck that SIGNOFF_DECK names, so the sign-off spreads the three decks
over its cores. The corner's header then carries that name as `.param deck=NAME`, which
ngspice cannot evaluate, so the decks include a copy of the header without that line.
"""
import os
import re
import sys
from pathlib import Path

from trim_drift import STDCELLS, DriftError, expand, simulate

TIGHT = ".option reltol=1e-6"
# each deck and the figures it prints: a trim code (None where the code is set by the deck),
# then trips, offsets and thresholds with the factor that takes each to mV
DECKS = {
    "trip": ("code", {"fall_v": 1e3, "rise_v": 1e3}),
    "offset": ("code", {"raw_mv": 1.0, "cal_mv": 1.0}),
    "model_core": (None, {"threshold_code16_mv": 1.0, "threshold_code8_mv": 1.0, "threshold_code24_mv": 1.0,
                          "threshold_trip16_mv": 1.0, "divider_fall_1v00_mv": 1.0,
                          "divider_fall_1v10_mv": 1.0, "divider_hys_1v10_mv": 1.0}),
}


class ConvergeError(RuntimeError):
    pass


def deck(root, name, header, netlist, tight):
    """The deck benches/NAME.sp on the corner's header and netlist, with the tight option last if asked."""
    title, body = (root / "benches" / f"{name}.sp").read_text().split("\n", 1)
    cells = netlist.read_text().lower()
    lines = expand(root, body, cells)
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    head = [title, f".include {header}", f".include {netlist}"]
    if ".subckt sg13g2_buf_1 " not in cells:
        head.append(f".include {STDCELLS.format(pdk=os.environ['PDK_ROOT'])}")
    tail = [TIGHT] if tight else []
    return "\n".join(head + lines + tail + [".end"])


def numeric_header(text):
    """The corner's header without the line that names the deck, which is no number."""
    kept = [line for line in text.splitlines() if not re.match(r"\.param\s+deck\s*=", line, re.IGNORECASE)]
    return "\n".join(kept) + "\n"


def shifts(name, own, tight):
    """Figures of one deck at both tolerances: each value, its move in mV and the code's move."""
    code, levels = DECKS[name]
    needed = (code, *levels) if code else tuple(levels)
    found = {}
    for run, figures in (("own", own), ("tight", tight)):
        for figure in needed:
            if figure not in figures:
                raise ConvergeError(f"{name} at the {run} tolerance printed no {figure}")
    if code:
        found[f"{name}_code"] = own[code]
        found[f"{name}_code_tight"] = tight[code]
        found[f"{name}_code_moved"] = abs(tight[code] - own[code])
    for figure, to_mv in levels.items():
        stem = figure.rsplit("_", 1)[0] if figure.endswith(("_v", "_mv")) else figure
        found[f"{name}_{figure}"] = own[figure]
        found[f"{name}_{figure}_tight"] = tight[figure]
        found[f"{name}_{stem}_moved_mv"] = abs(tight[figure] - own[figure]) * to_mv
    return found


def worst(found):
    """The largest move of a level in mV and of a code, over every deck."""
    moved_mv = [value for name, value in found.items() if name.endswith("_moved_mv")]
    codes = [value for name, value in found.items() if name.endswith("_code_moved")]
    if not moved_mv:
        raise ConvergeError("no deck's moves to judge")
    worst_found = {"moved_mv": max(moved_mv)}
    if codes:
        worst_found["code_moved"] = max(codes)
    return worst_found


def measure(root, folder, header, netlist, names):
    """Each deck of names at both tolerances, its figures and moves, and the worst move."""
    found = {}
    for name in names:
        if name not in DECKS:
            raise ConvergeError(f"no deck {name!r}; the decks are {', '.join(DECKS)}")
        code, levels = DECKS[name]
        needed = (code, *levels) if code else tuple(levels)
        try:
            own = simulate(folder, name, deck(root, name, header, netlist, False), needed)
            tight = simulate(folder, f"{name}_tight", deck(root, name, header, netlist, True), needed)
        except DriftError as error:
            raise ConvergeError(str(error)) from None
        found.update(shifts(name, own, tight))
    found.update(worst(found))
    return found


def main():
    try:
        root = Path.cwd()
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        name = os.environ["SIGNOFF_DECK"]
    except KeyError as missing:
        print(f"converge: {missing} is not set (run with --at deck={','.join(DECKS)})", file=sys.stderr)
        return 2
    try:
        own_header = folder / "header_numeric.spice"
        own_header.write_text(numeric_header(header.read_text()))
        found = measure(root, folder, own_header, netlist, [name])
    except (ConvergeError, OSError) as error:
        print(f"converge: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
