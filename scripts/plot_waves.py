"""Plots a whole-circuit record for the README: supply, reference, reset and flag.

Usage: PYTHONPATH=. python3 scripts/plot_waves.py RAW PNG TITLE (needs matplotlib)
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from meas.raw import read_raw  # noqa: E402

OFFSETS = (("v(vdd)", 0.0, "vdd"), ("v(vref)", 0.0, "vref"),
           ("v(rst_n)", -1.5, "rst_n - 1.5 V"), ("v(bod)", -3.0, "bod - 3 V"))


def main(raw, png, title):
    waves = read_raw(raw)
    time = waves["time"] * 1e3
    figure, axes = plt.subplots(figsize=(8, 3.2))
    for name, offset, label in OFFSETS:
        if name in waves:
            axes.plot(time, waves[name] + offset, label=label, lw=0.8)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("V")
    axes.set_title(title, fontsize=9)
    axes.legend(loc="lower right", fontsize=7, ncol=4)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:4])
