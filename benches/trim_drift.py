"""Trim drift over temperature: the trim found at one end of the range, the falling trip at the other.

One mismatch sample per call. The trip deck runs four times on the same netlist and
header, so on the same seed: trim at 0 C and trip at 70 C, then trim at 70 C and trip
at 0 C. Each run prints the input pair's threshold shifts, and the runs must agree on
them, or the two temperatures did not see the same part.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

COLD_C = 0
HOT_C = 70
PAIR_PROBE = "pair_delvto"
FAILED = r"^\s*error|timestep too small|simulation\(s\) aborted|failed to load|cannot open"
STDCELLS = "{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class DriftError(RuntimeError):
    pass


def figures(text):
    """The 'name = number' lines of a run, the last of each name."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE):
        try:
            found[name] = float(value)
        except ValueError:
            raise DriftError(f"garbled figure {name} = {value}") from None
    return found


def pair_devices(cells):
    """Probe paths of the input device on node m, in the extracted core or in the schematic."""
    paths = []
    for cell, owner, gate in (("core", "xcore", "m"), ("comparator", "xcore.xcmp", "inp")):
        block = re.search(rf"^\.subckt {cell} .*?^\.ends", cells, re.MULTILINE | re.DOTALL)
        if not block:
            continue
        for name, nodes in re.findall(r"^(x\S+) ((?:\S+ ){4})sg13_lv_nmos", block[0], re.MULTILINE):
            if nodes.split()[1] == gate:
                paths.append(f"@n.{owner}.{name}.nsg13_lv_nmos[delvto]")
    if not paths:
        raise DriftError("no input device on node m in the netlist")
    return paths


def expand(root, text, cells):
    """Deck lines with the project's own includes read in, and cells the netlist has left out."""
    lines = []
    for line in text.split("\n"):
        included = re.match(r"\.include \$ROOT/(\S+)", line, re.IGNORECASE)
        if not included:
            lines.append(line.replace("$ROOT", str(root)))
            continue
        path = root / included[1]
        subckts = re.findall(r"^\.subckt (\S+)", path.read_text(), re.MULTILINE | re.IGNORECASE)
        if subckts and all(f".subckt {name.lower()} " in cells for name in subckts):
            continue
        lines += expand(root, path.read_text(), cells)
    return lines


def deck(root, header, netlist, temp, code):
    """The trip deck at one temperature, its trim forced to code when code is not None."""
    title, body = (root / "benches" / "trip.sp").read_text().split("\n", 1)
    cells = netlist.read_text().lower()
    lines = expand(root, body, cells)
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    head = [title, f".include {header}", f".temp {temp}", f".include {netlist}"]
    if ".subckt sg13g2_buf_1 " not in cells:
        head.append(f".include {STDCELLS.format(pdk=os.environ['PDK_ROOT'])}")
    forced = -1 if code is None else int(code)
    probe = [f".param forced_code={forced}", ".param rise_pass=0", ".control", f"let {PAIR_PROBE} = " + " + ".join(pair_devices(cells)),
             f'echo "{PAIR_PROBE} = $&{PAIR_PROBE}"', ".endc", ".end"]
    return "\n".join(head + lines + probe)


def simulate(folder, name, text, needed):
    """Runs one deck in folder and returns its figures, each name in needed among them."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(FAILED, log, re.IGNORECASE | re.MULTILINE):
        raise DriftError(f"{name}: ngspice failed, see {folder / name}.log")
    found = figures(log)
    for figure in needed:
        if figure not in found:
            raise DriftError(f"{name}: no {figure} in its output")
    return found


def run(root, folder, header, netlist, name, temp, code=None):
    return simulate(folder, name, deck(root, header, netlist, temp, code), ("code", "fall_v", PAIR_PROBE))


def measure(root, folder, header, netlist):
    cold = run(root, folder, header, netlist, "trim_cold", COLD_C)
    hot_from_cold = run(root, folder, header, netlist, "trip_hot", HOT_C, cold["code"])
    hot = run(root, folder, header, netlist, "trim_hot", HOT_C)
    cold_from_hot = run(root, folder, header, netlist, "trip_cold", COLD_C, hot["code"])

    probes = {run_[PAIR_PROBE] for run_ in (cold, hot_from_cold, hot, cold_from_hot)}
    if len(probes) != 1:
        raise DriftError(f"the four runs drew different mismatch: {sorted(probes)}")
    if hot_from_cold["code"] != cold["code"] or cold_from_hot["code"] != hot["code"]:
        raise DriftError("a forced trim code was not applied")

    return {
        "code_cold": cold["code"],
        "code_hot": hot["code"],
        "fall_trim0_at70_v": hot_from_cold["fall_v"],
        "fall_trim70_at0_v": cold_from_hot["fall_v"],
        "shift_trim0_at70_mv": 1e3 * (hot_from_cold["fall_v"] - hot["fall_v"]),
        "shift_trim70_at0_mv": 1e3 * (cold_from_hot["fall_v"] - cold["fall_v"]),
    }


def main():
    try:
        root = Path.cwd()
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"trim_drift: {missing} is not set", file=sys.stderr)
        return 2
    try:
        results = measure(root, folder, header, netlist)
    except DriftError as error:
        print(f"trim_drift: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
