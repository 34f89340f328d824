#!/usr/bin/env python3
"""Runs the crossing cases of crossings/crossings.toml through signoff and writes their record."""
import argparse
import csv
import datetime
import hashlib
import io
import json
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/crossings.toml"
REFERENCE = "signoff/medsup.toml"
OUT = "build/crossings"
RECORD = "doc/crossings.md"
NOTES = "## Notes"

TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]

STOP = re.compile(r"Timestep too small; time = (?P<time>\S+?), timestep = (?P<step>\S+?): "
                  r"(?:trouble with node \"(?P<node>[^\"]+)\"|trouble with (?P<instance>\S+-instance \S+)"
                  r"|(?P<cause>cause unrecorded))")
OP_FAILED = re.compile(r"Transient op failed|doAnalyses: .*(?:iteration limit|singular matrix)", re.IGNORECASE)


class RecordError(Exception):
    pass


# configuration

def load(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def bench_of(figure):
    return figure.split(".", 1)[0]


def cases(config):
    """(bench, corner) pairs, benches in the configuration's order, corners in theirs."""
    corners = [corner["name"] for corner in config.get("corner", [])]
    found = []
    for bench in config.get("bench", []):
        wanted = set()
        for row in config.get("spec", []):
            if bench_of(row["figure"]) == bench["name"]:
                wanted.update(row.get("corners", corners))
        found += [(bench["name"], name) for name in corners if name in wanted]
    return found


def _cells(config):
    library = config.get("library", {})
    cells = {name: {"schematic": library.get("schematic", "").replace("{cell}", name)}
             for name in library.get("cells", [])}
    for cell in config.get("cell", []):
        entry = cells.setdefault(cell["name"], {})
        for key in ("layout", "schematic", "parasitics", "netlist"):
            if key in cell:
                entry[key] = cell[key]
    return cells


def _without(table, key):
    return {name: value for name, value in table.items() if name != key}


def drift(config, reference):
    """Where the crossings configuration has left the sign-off's cells, benches or simulator settings."""
    differences = []
    if config.get("spice") != reference.get("spice"):
        differences.append(f"[spice] is {config.get('spice')}, the sign-off has {reference.get('spice')}")
    ours, theirs = _cells(config), _cells(reference)
    for name in sorted(set(ours) | set(theirs)):
        if ours.get(name) != theirs.get(name):
            differences.append(f"cell {name} is {ours.get(name)}, the sign-off has {theirs.get(name)}")
    # as_printed only tells signoff how to read a figure, so it may differ
    benches = {bench["name"]: _without(bench, "as_printed") for bench in reference.get("bench", [])}
    for bench in map(_without, config.get("bench", []), ["as_printed"] * len(config.get("bench", []))):
        other = benches.get(bench["name"])
        if other is None:
            differences.append(f"bench {bench['name']} is not in the sign-off")
        elif bench != other:
            differences.append(f"bench {bench['name']} is {bench}, the sign-off has {other}")
    return differences


def reference_rows(reference):
    """The sign-off's rows by name, its included limits files too."""
    rows = {}
    for path in [reference.get("include")] if isinstance(reference.get("include"), str) else reference.get("include", []):
        rows.update(reference_rows(load(path)))
    rows.update({row["name"]: row for row in reference.get("spec", [])})
    return rows


def limit_drift(config, rows):
    """Rows whose limit, unit or figure differ from the sign-off's row of that name."""
    differences = []
    for row in config.get("spec", []):
        other = rows.get(row["name"])
        if other is None:
            differences.append(f"row {row['name']} is not in the sign-off")
            continue
        for key in ("figure", "min", "max", "unit", "stretch"):
            if row.get(key) != other.get(key):
                differences.append(f"row {row['name']} has {key} {row.get(key)}, the sign-off {other.get(key)}")
    return differences


# signoff's outputs

def read_table(text):
    """Rows of signoff's spec/table.md, as dictionaries keyed by its column names."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise RecordError("table.md has no header")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_COLUMNS:
        raise RecordError(f"table.md has columns {header}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(TABLE_COLUMNS) or not line.startswith("|") or not line.endswith("|"):
            raise RecordError(f"table.md has a broken line: {line}")
        rows.append(dict(zip(TABLE_COLUMNS, cells)))
    return rows


def read_values(text):
    """Every value of signoff's spec/values.csv: (row, where, value, unit, netlist)."""
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != VALUE_COLUMNS:
        raise RecordError(f"values.csv has columns {header}")
    values = []
    for line in reader:
        if not line:
            continue
        if len(line) != len(VALUE_COLUMNS):
            raise RecordError(f"values.csv has a broken line: {line}")
        try:
            number = float(line[2])
        except ValueError:
            raise RecordError(f"values.csv has no number in: {line}") from None
        values.append((line[0], line[1], number, line[3], line[4]))
    return values


def stops(log):
    """Where a run's transient stopped: time in seconds and the node or instance that ngspice named."""
    found = []
    for match in STOP.finditer(log):
        culprit = match["node"] or match["instance"] or "none named (cause unrecorded)"
        found.append({"time": float(match["time"]), "at": culprit})
    if not found and OP_FAILED.search(log):
        found.append({"time": 0.0, "at": OP_FAILED.search(log).group(0)})
    return found


# running

def case_name(bench, corner):
    return f"{bench}.{corner}"


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def tree():
    """The commit and the circuit, bench and measurement files changed in the working tree."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    status = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches", "meas", "rtl",
                             "crossings", "signoff"], cwd=ROOT, capture_output=True, text=True).stdout
    return {"commit": commit, "changed": sorted(line[3:] for line in status.splitlines() if line.strip())}


def run_case(bench, corner, out):
    folder = out / case_name(bench, corner)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(folder.relative_to(ROOT))]
    start = now()
    state = tree()
    print(f"{start} start {case_name(bench, corner)}", flush=True)
    with open(out / f"{case_name(bench, corner)}.log", "w") as log:
        finished = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    entry = {"bench": bench, "corner": corner, "command": " ".join(command), "start": start,
             "end": now(), "exit": finished.returncode, **state}
    (out / f"{case_name(bench, corner)}.json").write_text(json.dumps(entry, indent=1) + "\n")
    print(f"{entry['end']} done {case_name(bench, corner)} exit {finished.returncode}", flush=True)
    return entry


# record

def collect(config, bench, corner, out):
    """A case's rows and runs, or None when it has not run."""
    folder = out / case_name(bench, corner)
    entry_path = out / f"{case_name(bench, corner)}.json"
    if not entry_path.exists():
        return None
    entry = json.loads(entry_path.read_text())
    result = {"entry": entry, "rows": [], "runs": [], "problems": []}
    rows = [row for row in config["spec"] if bench_of(row["figure"]) == bench
            and corner in row.get("corners", [c["name"] for c in config["corner"]])]
    by_about = {row["about"]: row for row in rows}

    spec = folder / "spec"
    table, values = [], []
    try:
        table = read_table((spec / "table.md").read_text())
        values = read_values((spec / "values.csv").read_text())
    except FileNotFoundError as error:
        result["problems"].append(f"no readable results: signoff wrote no spec/{Path(error.filename).name}")
    except (OSError, RecordError) as error:
        result["problems"].append(f"no readable results: {error}")
    judged = {}
    for line in table:
        row = by_about.get(line["Row"])
        if row is None:
            result["problems"].append(f"table.md has a row that the configuration lacks: {line['Row']}")
        else:
            judged[row["name"]] = line

    for row in rows:
        line = judged.get(row["name"], {})
        figures = [(where, value, unit) for name, where, value, unit, _ in values if name == row["name"]]
        result["rows"].append({"row": row, "status": line.get("Status", "not measured"),
                               "limit": line.get("Limit", limit_text(row)), "figures": figures,
                               "netlist": sorted({n for name, _, _, _, n in values if name == row["name"]})})

    for log_path in sorted((spec / bench).glob("*/run.log")) if (spec / bench).exists() else []:
        log = log_path.read_text(errors="replace")
        result["runs"].append({"run": log_path.parent.name, "stops": stops(log)})

    # The circuit can change in the tree between cases, so each case names the netlist it ran.
    digests = {hashlib.sha1(path.read_bytes()).hexdigest()[:8]
               for path in (spec / bench).glob("*/cells.spice")} if (spec / bench).exists() else set()
    result["netlist"] = ", ".join(sorted(digests)) or "none"
    result["extracted"] = sorted(path.stem for path in (folder / "netlists").glob("*.spice")
                                 if "extracted" in path.read_text(errors="replace")[:200])
    if len(digests) > 1:
        result["problems"].append("its runs simulated different netlists")
    if entry["exit"] != 0:
        result["problems"].append(exit_text(entry["exit"]))
    return result


def exit_text(code):
    """signoff's exit status in words; 128 + N and -N are signal N from outside the run."""
    signal = -code if code < 0 else code - 128 if code > 128 else 0
    if signal:
        return f"signoff sim exited with {code}, stopped from outside by signal {signal}"
    return f"signoff sim exited with {code}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "reported"


def clean(result):
    """A case with every row met and no stop, error or missing figure."""
    if result["problems"] or any(run["stops"] for run in result["runs"]):
        return False
    return all(r["row"].get("stretch") or r["status"].startswith("met") for r in result["rows"])


def _figures(item, corner):
    if not item["figures"]:
        return "none"
    shown = []
    for where, value, unit in item["figures"]:
        setting = where[len(corner):].strip() if where.startswith(corner) else where
        shown.append(" ".join(part for part in (f"{value:.4g}", unit, f"({setting})" if setting else "") if part))
    return ", ".join(shown)


def earlier_cases(text):
    """Table lines of an earlier record, by case, for cases that have no run folder now."""
    earlier = {}
    section = None
    for line in text.split("\n"):
        if line.startswith("## "):
            section = line[3:].strip()
            continue
        if line.startswith("Files changed from the commit when "):
            names = line[len("Files changed from the commit when "):].split(" ran: ")[0].split(", ")
            for case in names:
                earlier.setdefault(case, {}).setdefault("changed", []).append(line)
            continue
        if not line.startswith("| ") or line.startswith("|---"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        widths = {"Missed rows and failed cases": 4, "Runs that stopped": 4, "Runs": 8}
        wanted = 6 if section and section.endswith(" deck") else widths.get(section, 0)
        if len(cells) != wanted and wanted and cells[0] not in ("corner", "case"):
            raise RecordError(f"earlier record has a garbled line under {section}: {line}")
        if section and section.endswith(" deck"):
            if cells[0] == "corner" or cells[1:2] == ["every row"]:
                continue
            case = case_name(section[:-len(" deck")], cells[0])
            kind = "rows"
        elif section in ("Missed rows and failed cases", "Runs that stopped", "Runs"):
            if cells[0] == "case":
                continue
            case = cells[0]
            kind = {"Missed rows and failed cases": "missed", "Runs that stopped": "stopped",
                    "Runs": "runs"}[section]
        else:
            continue
        earlier.setdefault(case, {}).setdefault(kind, []).append(line)
    return earlier


def render(config, results, keep="", earlier=None):
    corners = {corner["name"]: corner for corner in config["corner"]}
    lines = ["# Crossings", "",
             "The sign-off holds medsup at three locked corners, where process, supply, temperature and "
             "passives move together. The specification's ranges allow more combinations than those, so "
             "each block's shortest bench runs once at the crossings below, and the whole circuit "
             "(function deck) at all eight combinations of slow or fast process, 0 or 70 C and 1.08 or "
             "1.32 V. These runs are too long for CI. They run with `make crossings`, through "
             f"`signoff sim {CONFIG}` at one corner each, with nominal devices, and "
             f"`scripts/crossings.py` writes this record from signoff's own tables. The cells and "
             f"benches are those of the sign-off, so the offset and function decks simulate the "
             f"drawn core from its extraction.",
             "",
             "Every limit is the one that the sign-off applies to the same row. A stopped run "
             "(timestep too small) is recorded with the time and the node that ngspice named. "
             "A case with no run folder in build/crossings keeps its rows from the previous "
             "record, with the start time and netlist of the run that made them.",
             "", "## Corners", "",
             "| corner | process | supply | temperature | resistors, capacitors, bipolars | oscillator trim |",
             "|---|---|---|---|---|---|"]
    for name, corner in corners.items():
        passives = ", ".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
                     f"{passives} | {corner.get('params', {}).get('corner_index', '')} |")

    earlier = earlier or {}
    missed, stopped, not_run, carried = [], [], [], []
    for bench in [b["name"] for b in config["bench"]]:
        bench_cases = [(b, c) for b, c in cases(config) if b == bench]
        if not bench_cases:
            continue
        lines += ["", f"## {bench} deck", "",
                  "| corner | row | limit | figures (setting) | status | started |", "|---|---|---|---|---|---|"]
        for _, corner in bench_cases:
            result = results.get((bench, corner))
            kept = earlier.get(case_name(bench, corner), {})
            if result is None and kept.get("rows"):
                lines += kept["rows"]
                carried.append(case_name(bench, corner))
                continue
            if result is None:
                not_run.append(case_name(bench, corner))
                lines.append(f"| {corner} | every row | | | not run | |")
                continue
            stamp = result["entry"]["start"]
            for item in result["rows"]:
                row = item["row"]
                status = item["status"]
                if row.get("stretch") and "stretch" not in status:
                    status += " (stretch)"
                unit = f" {row['unit']}" if "unit" in row and any(c.isdigit() for c in item["limit"]) else ""
                lines.append(f"| {corner} | {row['name']} | {item['limit']}{unit} | "
                             f"{_figures(item, corner)} | {status} | {stamp} |")
                if not row.get("stretch") and not item["status"].startswith("met"):
                    missed.append((case_name(bench, corner), row["name"], item["status"], _figures(item, corner)))
            for run in result["runs"]:
                for stop in run["stops"]:
                    stopped.append((case_name(bench, corner), run["run"], stop))
            for problem in result["problems"]:
                missed.append((case_name(bench, corner), "", problem, ""))

    def kept(kind):
        return [line for case in carried for line in earlier[case].get(kind, [])]

    lines += ["", "## Missed rows and failed cases", ""]
    if missed or kept("missed"):
        lines += ["| case | row | status | figures |", "|---|---|---|---|"]
        lines += [f"| {case} | {row} | {status} | {figures} |" for case, row, status, figures in missed]
        lines += kept("missed")
    else:
        lines.append("Every row of every case that ran is met.")

    lines += ["", "## Runs that stopped", ""]
    if stopped or kept("stopped"):
        lines += ["| case | run | stopped at | node that ngspice named |", "|---|---|---|---|"]
        lines += [f"| {case} | {run} | {stop['time'] * 1e3:.4g} ms | {stop['at']} |"
                  for case, run, stop in stopped]
        lines += kept("stopped")
    else:
        lines.append("No run stopped.")

    lines += ["", "## Not run", ""]
    lines += [f"- {case}" for case in not_run] or ["Every case has run."]

    lines += ["", "## Runs", "",
              "Each case is one command, run from the project's root. Times are UTC. The netlist "
              "column holds the first 8 hex digits of the SHA-1 of the cells that the case simulated "
              "(cells.spice of its runs), so cases that ran different circuits can be told apart. "
              "signoff labels a figure schematic while any cell of its bench has no layout (the kit's "
              "stdcells have none); the extracted column names the cells that ran from their layout.", "",
              "| case | started | finished | exit | commit | netlist | extracted | command |",
              "|---|---|---|---|---|---|---|---|"]
    lines += kept("runs")
    changed = {}
    for (bench, corner), result in results.items():
        entry = result["entry"]
        commit = entry.get("commit", "unknown")
        if entry.get("changed"):
            changed.setdefault(", ".join(entry["changed"]), []).append(case_name(bench, corner))
            commit += " and changes"
        lines.append(f"| {case_name(bench, corner)} | {entry['start']} | {entry['end']} | "
                     f"{entry['exit']} | {commit} | {result['netlist']} | {', '.join(result['extracted'])} | "
                     f"`{entry['command']}` |")
    for files, names in changed.items():
        lines += ["", f"Files changed from the commit when {', '.join(names)} ran: {files}."]
    for line in dict.fromkeys(kept("changed")):
        names = line[len("Files changed from the commit when "):].split(" ran: ")[0].split(", ")
        if set(names) <= set(carried):
            lines += ["", line]
    lines.append("")
    if keep:
        lines += [keep.rstrip(), ""]
    return "\n".join(lines)


def write_record(config, out, record):
    results = {}
    for bench, corner in cases(config):
        result = collect(config, bench, corner, out)
        if result is not None:
            results[(bench, corner)] = result
    keep, earlier = "", {}
    if record.exists():
        text = record.read_text()
        if NOTES in text:
            keep = text[text.index(NOTES):]
            text = text[:text.index(NOTES)]
        earlier = earlier_cases(text)
    record.write_text(render(config, results, keep, earlier))
    return results, {case for case, kinds in earlier.items() if kinds.get("rows")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["run", "record", "list"])
    parser.add_argument("--jobs", type=int, default=2, help="cases at once, one core each")
    parser.add_argument("--only", nargs="*", default=[], help="benches or BENCH.CORNER cases")
    parser.add_argument("--allow-drift", action="store_true",
                        help="run although the cells, benches or settings differ from the sign-off's")
    args = parser.parse_args(argv)

    config = load(CONFIG)
    out = ROOT / OUT
    chosen = [case for case in cases(config)
              if not args.only or case[0] in args.only or case_name(*case) in args.only]
    if args.only and not chosen:
        print(f"no case matches {args.only}", file=sys.stderr)
        return 2
    if args.action == "list":
        print("\n".join(case_name(*case) for case in chosen))
        return 0

    if args.action == "run":
        reference = load(REFERENCE)
        differences = drift(config, reference) + limit_drift(config, reference_rows(reference))
        for difference in differences:
            print(f"drift: {difference}", file=sys.stderr)
        if differences and not args.allow_drift:
            print(f"{CONFIG} no longer matches {REFERENCE}; bring it into step first", file=sys.stderr)
            return 2
        out.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            list(pool.map(lambda case: run_case(*case, out), chosen))

    results, carried = write_record(config, out, ROOT / RECORD)
    missing = [case_name(*case) for case in chosen
               if case not in results and case_name(*case) not in carried]
    failed = [case_name(*case) for case in chosen if case in results and not clean(results[case])]
    kept = [case_name(*case) for case in chosen if case not in results and case_name(*case) in carried]
    print(f"record written to {RECORD}: {len(chosen) - len(missing) - len(failed) - len(kept)} cases clean, "
          f"{len(failed)} failed, {len(kept)} kept from the previous record, {len(missing)} not run")
    for name in failed:
        print(f"failed: {name}")
    return 1 if failed or missing else 0


if __name__ == "__main__":
    sys.exit(main())
