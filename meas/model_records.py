"""Figures of the model records: the trim's linearity, the trip's drift and the temperature terms."""
import re
import sys
from pathlib import Path

from meas.model_fit import FitError, svh

CODES = 32


def linearity(text):
    """Steps of the falling trip over the 32 forced codes, with DNL and end-point INL in steps."""
    rows = re.findall(r"^forced_code = (\d+) fall_v = (\S+)\s*$", text, re.MULTILINE)
    if len(text.strip().splitlines()) != CODES or len(rows) != CODES:
        raise FitError(f"linearity log holds {len(rows)} readable codes, expected {CODES}")
    codes = [int(code) for code, _ in rows]
    if codes != list(range(CODES)):
        raise FitError("linearity log does not hold codes 0 to 31 in order")
    try:
        trips = [float(value) for _, value in rows]
    except ValueError:
        raise FitError("garbled trip in the linearity log") from None

    steps = [high - low for low, high in zip(trips, trips[1:])]
    mean = (trips[-1] - trips[0]) / (CODES - 1)
    if mean <= 0:
        raise FitError("the trip does not rise with the code")
    dnl = [step / mean - 1 for step in steps]
    inl = [(trip - trips[0]) / mean - code for code, trip in enumerate(trips)]
    return {
        "step_mv": mean * 1e3,
        "step_min_mv": min(steps) * 1e3,
        "step_max_mv": max(steps) * 1e3,
        "dnl_worst": max(dnl, key=abs),
        "dnl_worst_code": max(range(len(dnl)), key=lambda k: abs(dnl[k])) + 1,
        "inl_worst": max(inl, key=abs),
        "inl_worst_code": max(range(CODES), key=lambda k: abs(inl[k])),
        "monotonic": min(steps) > 0,
        "span_mv": (trips[-1] - trips[0]) * 1e3,
    }


def drift(text):
    """Falling trip over the trip temperatures, for a trim found at each trim temperature."""
    trips = {}
    for line in text.strip().splitlines():
        found = re.fullmatch(r"(\S+) (\S+) code = (\d+) fall_v = (\S+)", line.strip())
        if not found:
            raise FitError(f"unread drift line: {line}")
        try:
            trim, trip, code, fall = float(found[1]), float(found[2]), int(found[3]), float(found[4])
        except ValueError:
            raise FitError(f"garbled drift line: {line}") from None
        trips.setdefault(trim, {})[trip] = (code, fall)
    if not trips:
        raise FitError("empty drift log")

    result = {}
    for trim, row in sorted(trips.items()):
        if len(row) < 2:
            raise FitError(f"trim at {trim:g} C has fewer than two trip temperatures")
        low, high = min(row), max(row)
        falls = [fall for _, fall in row.values()]
        result[trim] = {
            "code": row[low][0],
            "drift_mv": (row[high][1] - row[low][1]) * 1e3,
            "spread_mv": (max(falls) - min(falls)) * 1e3,
            "at_trim_v": row.get(trim, (None, None))[1],
        }
    return result


def temperature_terms(cold, typical, hot):
    """Comparator and oscillator temperature terms from three fits, each (temp, parameters)."""
    (cold_c, cold_fit), (typical_c, typical_fit), (hot_c, hot_fit) = cold, typical, hot
    if not cold_c < typical_c < hot_c:
        raise FitError("fits must be given cold, typical, hot")
    span = hot_c - cold_c
    step = typical_fit["COMPARATOR_STEP_V"]
    frequency = typical_fit["OSC_FREQUENCY_HZ"]
    if step <= 0 or frequency <= 0:
        raise FitError("typical step or frequency not positive")
    return {
        "COMPARATOR_OFFSET_PER_C": (hot_fit["COMPARATOR_OFFSET_V"] - cold_fit["COMPARATOR_OFFSET_V"]) / span,
        "COMPARATOR_STEP_PER_C": (hot_fit["COMPARATOR_STEP_V"] - cold_fit["COMPARATOR_STEP_V"]) / span / step,
        "OSC_PER_C": (hot_fit["OSC_FREQUENCY_HZ"] - cold_fit["OSC_FREQUENCY_HZ"]) / span / frequency,
    }


def svh_parameters(text):
    """The parameter overrides of a model parameter file, in their order."""
    parameters = {}
    for name, value in re.findall(r"^\s*\.(\w+)\(([^()]*)\)", text, re.MULTILINE):
        try:
            parameters[name] = float(value)
        except ValueError:
            raise FitError(f"garbled parameter {name}({value})") from None
    needed = ("COMPARATOR_OFFSET_V", "COMPARATOR_STEP_V", "OSC_FREQUENCY_HZ", "FIT_TEMP_C")
    missing = [name for name in needed if name not in parameters]
    if missing:
        raise FitError("parameter file lacks " + ", ".join(missing))
    return parameters


def temperature_svh(folders):
    """The typical corner's parameters with temperature terms, from the bench's runs at three temperatures."""
    fits = []
    for folder in folders:
        path = Path(folder) / "model_params.svh"
        if not path.is_file():
            raise FitError(f"no model_params.svh in {folder}")
        parameters = svh_parameters(path.read_text())
        fits.append((parameters["FIT_TEMP_C"], parameters))
    if len(fits) != 3:
        raise FitError(f"{len(fits)} runs given, three temperatures needed")
    fits.sort(key=lambda fit: fit[0])
    parameters = {**fits[1][1], **temperature_terms(*fits)}
    source = (f"generated by meas/model_records.py (make model-temperature) from the model bench's "
              f"fits at {fits[1][0]:g} C, with temperature terms from its fits at {fits[0][0]:g} and {fits[2][0]:g} C")
    return svh(parameters, source)


def main(argv):
    if len(argv) < 3 or argv[1] not in ("linearity", "drift", "temperature"):
        print("usage: python3 -m meas.model_records linearity|drift LOG, or temperature RUN RUN RUN", file=sys.stderr)
        return 2
    try:
        if argv[1] == "temperature":
            print(temperature_svh(argv[2:]), end="")
            return 0
        text = Path(argv[2]).read_text()
        if argv[1] == "linearity":
            for name, value in linearity(text).items():
                print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
        else:
            for trim, row in drift(text).items():
                print(f"trim_{trim:g}c_code = {row['code']}")
                print(f"trim_{trim:g}c_drift_mv = {row['drift_mv']:.4g}")
                print(f"trim_{trim:g}c_spread_mv = {row['spread_mv']:.4g}")
    except (FitError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
