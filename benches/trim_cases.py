"""Trim cases: the controller's own search and release on chosen dies.

Each die is a seed of the kit's mismatch models, drawn in the order of the trim case
deck, whose core follows the controller's buffers as in the offset and trip decks. The
cases are the dies in tests/cases/trim_cases.toml, run at the corner of the call.
With TRIM_SCAN=FIRST-LAST (or a list of seeds with commas) the bench runs the search
alone on those seeds, TRIM_JOBS at a time, and writes scan.csv, which is how the cases
were found.
"""
import csv
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from trim_drift import STDCELLS, DriftError, expand, pair_devices, simulate

CASES = Path("tests/cases/trim_cases.toml")
PAIR_PROBE = "pair_delvto"
RANGE = (1, 30)


class CaseError(RuntimeError):
    pass


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and the given seed."""
    text, libraries = re.subn(r"^(\.lib \S+ (?:mos|res|cap|hbt)_[a-z]+)$", r"\1_mismatch", text,
                              flags=re.MULTILINE | re.IGNORECASE)
    if libraries == 0 and "_mismatch" not in text:
        raise CaseError("the header names no MOS, resistor, capacitor or HBT section")
    text, seeds = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if seeds != 1:
        raise CaseError(f"the header has {seeds} seed options, not one")
    return text


def deck(root, header, netlist, search_only):
    title, body = (root / "benches" / "trim_case.sp").read_text().split("\n", 1)
    cells = netlist.read_text().lower()
    lines = expand(root, body, cells)
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    head = [title, f".include {header}", f".include {netlist}"]
    if ".subckt sg13g2_inv_1 " not in cells:
        head.append(f".include {STDCELLS.format(pdk=os.environ['PDK_ROOT'])}")
    probe = [f".param search_only={int(search_only)}", ".control",
             f"let {PAIR_PROBE} = " + " + ".join(pair_devices(cells)),
             f'echo "{PAIR_PROBE} = $&{PAIR_PROBE}"', ".endc", ".end"]
    return "\n".join(head + lines + probe)


def run(root, folder, header, netlist, seed, search_only=False):
    """One die: its code, its release time in ms (None if it stayed in reset) and its probe."""
    folder = folder / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    own_header = folder / "header.spice"
    own_header.write_text(mismatch_header(header.read_text(), seed))
    try:
        found = simulate(folder, "run", deck(root, own_header, netlist, search_only), ("code", PAIR_PROBE))
    except DriftError as error:
        raise CaseError(f"seed {seed}: {error}") from None
    if not search_only and ("release_ms" in found) == ("released" in found):
        raise CaseError(f"seed {seed}: the run says neither that it released nor that it did not")
    return {"code": int(found["code"]), "release_ms": found.get("release_ms"), PAIR_PROBE: found[PAIR_PROBE]}


def read_cases(path, corner):
    """The seeds of the cases and the probe each drew at this corner when it was found."""
    cases = tomllib.loads(path.read_text()).get("case", [])
    if not cases:
        raise CaseError(f"{path} lists no case")
    chosen = []
    for case in cases:
        probes = case.get("pair_delvto", {})
        if "seed" not in case or corner not in probes:
            raise CaseError(f"{path}: a case lacks its seed or its probe at {corner}")
        chosen.append((int(case["seed"]), float(probes[corner])))
    return chosen


def measure(cases, run_one):
    """Figures over the cases: lowest and highest code, dies left in reset, latest release."""
    results = []
    for seed, probe in cases:
        result = run_one(seed)
        if abs(result[PAIR_PROBE] - probe) > 1e-9 + 1e-5 * abs(probe):
            raise CaseError(f"seed {seed} drew {result[PAIR_PROBE]:.6g} on the input pair, not the "
                            f"{probe:.6g} of its case, so the deck no longer draws that die")
        results.append(result)
    codes = [result["code"] for result in results]
    releases = [result["release_ms"] for result in results if result["release_ms"] is not None]
    found = {
        "cases": len(results),
        "code_low": min(codes),
        "code_high": max(codes),
        "out_of_range": sum(not RANGE[0] <= code <= RANGE[1] for code in codes),
        "unreleased": len(results) - len(releases),
    }
    if releases:
        found["release_ms"] = max(releases)
    return found, results


def seeds_of(text):
    """Seeds from FIRST-LAST or from a list with commas."""
    bounds = re.fullmatch(r"(\d+)-(\d+)", text)
    if bounds and int(bounds[1]) <= int(bounds[2]):
        return list(range(int(bounds[1]), int(bounds[2]) + 1))
    if re.fullmatch(r"\d+(,\d+)*", text):
        return [int(seed) for seed in text.split(",")]
    raise CaseError(f"TRIM_SCAN reads FIRST-LAST or seeds with commas, not {text!r}")


def scan(root, folder, header, netlist, seeds, jobs):
    """The search alone on every seed; rows of seed, code and probe."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda seed: run(root, folder, header, netlist, seed, True), seeds))
    with open(folder / "scan.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["seed", "code", PAIR_PROBE])
        for seed, result in zip(seeds, results):
            writer.writerow([seed, result["code"], f"{result[PAIR_PROBE]:.9g}"])
    codes = [result["code"] for result in results]
    return {
        "scanned": len(codes),
        "code_low": min(codes),
        "code_high": max(codes),
        "out_of_range": sum(not RANGE[0] <= code <= RANGE[1] for code in codes),
    }


def main():
    try:
        root = Path.cwd()
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"trim_cases: {missing} is not set", file=sys.stderr)
        return 2
    try:
        if os.environ.get("TRIM_SCAN"):
            found = scan(root, folder, header, netlist, seeds_of(os.environ["TRIM_SCAN"]),
                         int(os.environ.get("TRIM_JOBS", "1")))
        else:
            cases = read_cases(root / CASES, corner)
            found, results = measure(cases, lambda seed: run(root, folder, header, netlist, seed))
            for (seed, _), result in zip(cases, results):
                release = "none" if result["release_ms"] is None else f"{result['release_ms']:.3f} ms"
                print(f"# seed {seed}: code {result['code']}, release {release}")
    except CaseError as error:
        print(f"trim_cases: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
