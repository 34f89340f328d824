"""Plots of doc/datasheet.md from signoff sim output folders (needs matplotlib, see make plot-env).

Usage: python3 scripts/plot_datasheet.py --trip TT SLOW FAST --ramp DIR --dip DIR
       --function DIR --trim RUN --out doc/plots
"""
import argparse
import csv
import io
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.raw import RawError, read_raw, signal  # noqa: E402
from meas.vref import SOURCE_V  # noqa: E402

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
LIMITS = (ROOT / "signoff" / "medsup.limits.toml", ROOT / "signoff" / "medsup.toml")
TRIM_BITS = ("v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)")


class SheetError(RuntimeError):
    pass


# signoff's outputs

def read_values(folder):
    """Every value of a folder's spec/values.csv: (row, where, value)."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise SheetError(f"missing {path}")
    reader = csv.reader(io.StringIO(path.read_text()))
    header = next(reader, None)
    if header != VALUE_COLUMNS:
        raise SheetError(f"{path} has columns {header}")
    values = []
    for line in reader:
        if not line:
            continue
        if len(line) != len(VALUE_COLUMNS):
            raise SheetError(f"{path} has a broken line: {line}")
        try:
            values.append((line[0], line[1], float(line[2])))
        except ValueError:
            raise SheetError(f"{path} has no number in: {line}") from None
    if not values:
        raise SheetError(f"{path} holds no values")
    return values


def row_samples(folder, row):
    """The corner and the values of one row in one folder, which must hold one corner."""
    found = [(where, value) for name, where, value in read_values(folder) if name == row]
    if not found:
        raise SheetError(f"{folder} has no values for {row}")
    corners = {re.split(r"[\s/_,]", where)[0] for where, _ in found}
    if len(corners) != 1:
        raise SheetError(f"{folder} holds {row} at {sorted(corners)}, not one corner")
    return corners.pop(), [value for _, value in found]


def bench_raw(folder, bench, name):
    """The one raw file NAME.raw under a folder's spec/BENCH/."""
    found = sorted((Path(folder) / "spec" / bench).glob(f"*/{name}.raw"))
    if len(found) != 1:
        raise SheetError(f"{folder} holds {len(found)} {name}.raw files under spec/{bench}, not one")
    return read_raw(found[0])


def row_limits(row):
    """(min, max) of a row of the sign-off, None where it has none."""
    for path in LIMITS:
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            if spec.get("name") == row:
                return spec.get("min"), spec.get("max")
    raise SheetError(f"no sign-off file has a row {row}")


# trim search

def trim_codes(waves):
    """The controller's trim code at every time point, from its five trim lines."""
    lines = [signal(waves, bit) for bit in TRIM_BITS]
    high = max(float(line.max()) for line in lines)
    if high < 0.5:
        raise SheetError("no trim line ever goes high")
    code = np.zeros(lines[0].size, dtype=int)
    for weight, line in zip((16, 8, 4, 2, 1), lines):
        code += np.where(line > 0.5 * high, weight, 0)
    return code


def code_steps(time, code, hold_s=5e-6):
    """(time, code) where the code changes and then holds for hold_s.

    The five lines do not switch at exactly the same instant, so a change of
    several bits passes through codes that last a nanosecond, and those are left out.
    """
    changes = np.concatenate(([0], np.nonzero(np.diff(code))[0] + 1, [code.size]))
    ends = np.append(time[changes[1:-1]], np.inf)
    steps = [(time[start], code[start]) for start, end in zip(changes[:-1], ends)
             if end - time[start] >= hold_s]
    kept = [steps[0]] if steps else []
    for moment, value in steps[1:]:
        if value != kept[-1][1]:
            kept.append((moment, value))
    return np.array([moment for moment, _ in kept]), np.array([value for _, value in kept])


# plots

def plots_module():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Description": "made by scripts/plot_datasheet.py"})
    size = Path(path).stat().st_size
    if size > 100_000:
        raise SheetError(f"{path} is {size} bytes, over 100 kB")


def trip_corner(folder):
    """(corner, falling trips, rising trips) of one trip folder."""
    corner, falls = row_samples(folder, "trip_fall")
    rise_corner, rises = row_samples(folder, "trip_rise")
    if rise_corner != corner:
        raise SheetError(f"{folder} holds trip_fall at {corner} and trip_rise at {rise_corner}")
    return corner, falls, rises


def plot_trip(plt, corners, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.0))
    names = []
    for position, (corner, falls, rises) in enumerate(corners):
        spread = np.linspace(-0.15, 0.15, len(falls))
        axes.plot(position + spread, falls, "o", color="tab:blue", ms=4,
                  label="falling" if position == 0 else None)
        spread = np.linspace(-0.15, 0.15, len(rises))
        axes.plot(position + spread, rises, "^", color="tab:red", ms=4,
                  label="rising" if position == 0 else None)
        names.append(f"{corner}\n{len(falls)} samples")
    for row, color in (("trip_fall", "tab:blue"), ("trip_rise", "tab:red")):
        for limit in row_limits(row):
            if limit is not None:
                axes.axhline(limit, color=color, ls=":", lw=0.8)
    axes.set_xticks(range(len(corners)), names, fontsize=8)
    axes.set_xlim(-0.5, len(corners) - 0.5)
    axes.set_ylabel("VDD trip (V)")
    axes.set_title("trip after the controller's own trim, limits dotted", fontsize=9)
    axes.legend(fontsize=7, loc="upper center", ncol=2)
    axes.grid(alpha=0.3, axis="y")
    save(figure, path)


def plot_supply(plt, waves, names, levels, path, title):
    """One panel for each signal, with VDD's reference levels dotted on the first."""
    time = signal(waves, "time") * 1e3
    figure, panels = plt.subplots(len(names), 1, figsize=(6.4, 1.1 + 0.9 * len(names)), sharex=True)
    for axes, name in zip(panels, names):
        axes.plot(time, signal(waves, name), lw=0.9)
        axes.set_ylabel(name[2:-1], fontsize=8)
        axes.set_ylim(-0.1, 1.4)
        axes.grid(alpha=0.3)
    for level in levels:
        panels[0].axhline(level, color="gray", ls=":", lw=0.8)
        panels[0].annotate(f"{level:g} V", (time[0], level), fontsize=7, va="bottom")
    panels[0].set_title(title, fontsize=9)
    panels[-1].set_xlabel("time (ms)")
    save(figure, path)


def plot_trim(plt, waves, path):
    time = signal(waves, "time")
    code = trim_codes(waves)
    above = signal(waves, "v(above)")
    steps_time, steps_code = code_steps(time, code)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 3.4), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.step(np.append(steps_time, time[-1]) * 1e3, np.append(steps_code, code[-1]), where="post")
    top.set_ylabel("trim code")
    top.set_ylim(-1, 32)
    top.set_yticks([0, 8, 16, 24, 31])
    top.grid(alpha=0.3)
    top.set_title(f"trim search, final code {code[-1]}", fontsize=9)
    bottom.plot(time * 1e3, above, lw=0.8)
    bottom.set_ylabel("above (V)")
    bottom.set_xlabel("time (ms)")
    bottom.grid(alpha=0.3)
    save(figure, path)


def plot_vref(plt, waves, path):
    time = signal(waves, "time")
    vref = signal(waves, "v(vref)")
    rst_n = signal(waves, "v(rst_n)")
    vdd = signal(waves, "v(vdd)")
    running = np.nonzero((rst_n > 0.5 * vdd) & (vdd > 1.1))[0]
    if running.size == 0:
        raise SheetError("the function record never runs released")
    peak = running[np.argmax(vref[running])]
    figure, (frame, zoom) = plt.subplots(1, 2, figsize=(7.2, 2.8), gridspec_kw={"width_ratios": [3, 2]})
    for axes, before, after, scale, unit in ((frame, 0.45e-3, 0.2e-3, 1e3, "ms"),
                                             (zoom, 1e-6, 4e-6, 1e6, "us")):
        window = (time > time[peak] - before) & (time < time[peak] + after)
        axes.plot((time[window] - time[peak]) * scale, (vref[window] - SOURCE_V) * 1e3, lw=0.9)
        axes.set_xlabel(f"time from {time[peak] * 1e3:.3f} ms ({unit})")
        axes.grid(alpha=0.3)
    frame.set_ylabel("vref - 0.6 V (mV)")
    frame.set_title("one frame while released, tt", fontsize=9)
    zoom.set_title("node m reset after the decision", fontsize=9)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--trip", nargs="+", required=True)
    parser.add_argument("--ramp", required=True)
    parser.add_argument("--dip", required=True)
    parser.add_argument("--function", required=True)
    parser.add_argument("--trim", required=True, help="a trip run folder holding trim.raw")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    out = Path(options.out)
    if not out.is_dir():
        print(f"plot_datasheet: no folder {out}", file=sys.stderr)
        return 1
    # every input is read before matplotlib is needed, so a bad one fails first
    try:
        corners = [trip_corner(folder) for folder in options.trip]
        ramp = bench_raw(options.ramp, "ramp", "ramp")
        dip = bench_raw(options.dip, "dip", "dip")
        trim = read_raw(Path(options.trim) / "trim.raw")
        function = bench_raw(options.function, "function", "function")

        plt = plots_module()
        plot_trip(plt, corners, out / "trip_corners.png")
        plot_supply(plt, ramp, ("v(vdd)", "v(rst_n)"), (1.12,),
                    out / "power_up.png", "power-up from 0 V in 1 ms at tt, stopped at the release")
        plot_supply(plt, dip, ("v(vdd)", "v(rst_n)", "v(bod)"), (1.075,),
                    out / "brown_out.png", "dip to 0.95 V and fast drop to 0.88 V at tt")
        plot_trim(plt, trim, out / "trim_search.png")
        plot_vref(plt, function, out / "vref_sample.png")
    except (RawError, SheetError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
