"""Comparator noise: the .noise spectrum weighted by one decision's integration window."""
import re
import sys
from pathlib import Path

import numpy as np

from .figures import report
from .raw import read_raw, signal
from .wave import MeasureError

LOG_FIGURES = ("integration_s", "swing_v", "drain_v", "drain_a")


def log_figures(path):
    """The figures that the noise deck echoes, as floats; every one must be there."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing log {path}")
    text = path.read_text(errors="replace")
    figures = {}
    for name in LOG_FIGURES:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{path.name} holds {len(found)} lines for {name}, not one")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise MeasureError(f"garbled value for {name}: {found[0]!r}") from None
    return figures


def window_weight(frequency, integration_s):
    """Power response of a decision that integrates its input for integration_s.

    np.sinc is sin(pi x) / (pi x).
    """
    return np.sinc(frequency * integration_s) ** 2


def decision_sigma(frequency, density, integration_s):
    """RMS input noise that one decision sees, from a one-sided density in V/sqrt(Hz).

    White noise S gives S**2 / (2 T) when the sweep reaches far past 1 / T.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise sweep needs rising frequencies")
    if integration_s <= 0:
        raise MeasureError(f"integration time must be positive, not {integration_s}")
    if frequency[-1] * integration_s < 20:
        raise MeasureError("the noise sweep stops before 20 / T, where the window still passes noise")
    power = density ** 2 * window_weight(frequency, integration_s)
    return float(np.sqrt(np.trapezoid(power, frequency)))


def measure(log_path, raw_path):
    figures = log_figures(log_path)
    waves = read_raw(raw_path)
    frequency = signal(waves, "frequency")
    density = signal(waves, "inoise_spectrum")
    integration_s = figures["integration_s"]
    sigma = decision_sigma(frequency, density, integration_s)
    white = float(np.interp(1 / (2 * integration_s), frequency, density))
    return {
        "integration_ns": integration_s * 1e9,
        "noise_band_mhz": 1e-6 / (2 * integration_s),
        "density_nv": white * 1e9,
        "noise_uv": sigma * 1e6,
        "drain_ua": figures["drain_a"] * 1e6,
    }


def main():
    if len(sys.argv) != 3:
        print("usage: python3 -m meas.noise LOG RAW", file=sys.stderr)
        return 2
    return report("noise", lambda: (measure(sys.argv[1], sys.argv[2]), []))


if __name__ == "__main__":
    sys.exit(main())
