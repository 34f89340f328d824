"""Block figures from the fitting decks into the real-number model's parameters."""
import math
import re

VREF = 0.6
TRIP_SUPPLY = 1.05
DIVIDER_LOW = 1.0
DIVIDER_HIGH = 1.1
LOW_SUPPLY_STEP = 0.1
PLATES = {"pa": "TOP_A", "pb": "TOP_B", "pc": "BOTTOM", "ph": "HYS"}
UNITS = {"pa": 12, "pb": 12, "pc": 18, "ph": 1}

CORE_FIGURES = ("unit_f", "threshold_code16_mv", "threshold_code8_mv", "threshold_code24_mv",
                "threshold_trip16_mv", "divider_fall_1v00_mv", "divider_fall_1v10_mv",
                "divider_hys_1v10_mv")
POR_FIGURES = ("por_release_v", "por_fall_v")
OSC_FIGURES = ("osc_frequency_hz", "osc_frequency_low_hz")


class FitError(RuntimeError):
    pass


def figures(text, needed=()):
    """The 'name = number' lines of a run, the last of each name; every needed name must be there."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE):
        try:
            found[name] = float(value)
        except ValueError:
            raise FitError(f"garbled figure {name} = {value}") from None
        if not math.isfinite(found[name]):
            raise FitError(f"figure {name} is not a number: {value}")
    missing = [name for name in needed if name not in found]
    if missing:
        raise FitError("missing figures: " + ", ".join(missing))
    return found


def spice_number(text, line):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    found = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text)
    try:
        return float(found[1]) * scale.get(found[2], 1.0)
    except (TypeError, ValueError):
        raise FitError(f"unread capacitor value: {line}") from None


def node_m_capacitors(netlist):
    """Capacitance on node m per plate, as units and wiring, from the core's netlist.

    The extracted core is flat, with plates named xdiv_pa and so on, and the schematic
    keeps them inside the divider. Shorted dummy units (m to m) carry no charge.
    """
    units = dict.fromkeys(PLATES, 0)
    wiring = dict.fromkeys(PLATES, 0.0)
    other = 0.0
    blocks = re.findall(r"^\.subckt (?:core|divider) .*?^\.ends", netlist.lower(), re.MULTILINE | re.DOTALL)
    if not blocks:
        raise FitError("no core or divider subcircuit in the netlist")
    for line in "\n".join(blocks).splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[0].startswith("*"):
            continue
        ends = [re.sub(r"^xdiv_", "", node) for node in fields[1:3]]
        if "m" not in ends:
            continue
        plate = ends[1] if ends[0] == "m" else ends[0]
        if fields[0].startswith("x") and fields[3] == "cap_cmim":
            if plate == "m":
                continue
            size = dict(re.findall(r"(\w)=(\S+)", " ".join(fields[4:])))
            if plate not in PLATES or size.get("w") != "3.6u" or size.get("l") != "3.6u":
                raise FitError(f"unexpected capacitor on node m: {line}")
            units[plate] += 1
        elif fields[0].startswith("c"):
            value = spice_number(fields[3], line)
            if plate in PLATES:
                wiring[plate] += value
            else:
                other += value
    if units != UNITS:
        raise FitError(f"node m holds {units} units, the divider has {UNITS}")
    return {"units": units, "wiring": wiring, "other_f": other}


def trim(core):
    """Offset at code 16, the step from the upper half, and bit 4's own weight from the lower half."""
    offset = core["threshold_code16_mv"] * 1e-3
    step = (core["threshold_code24_mv"] * 1e-3 - offset) / 8
    if step <= 0 or core["threshold_code8_mv"] * 1e-3 >= offset:
        raise FitError(f"trim step {step * 1e3:.3f} mV is not positive")
    return offset, step, offset - 8 * step - core["threshold_code8_mv"] * 1e-3


def fit(core, por, osc, capacitors, vtrim, vdd, temp):
    """Model parameters from the block figures at one corner."""
    offset, step, msb_error = trim(core)
    offset_per_v = (core["threshold_trip16_mv"] * 1e-3 - offset) / (TRIP_SUPPLY - vtrim)

    # divider: the slope over VDD gives the top plates' share of node m, and a frame
    # with the hysteresis unit gives its share
    low = core["divider_fall_1v00_mv"] * 1e-3
    high = core["divider_fall_1v10_mv"] * 1e-3
    top_share = (high - low) / (DIVIDER_HIGH - DIVIDER_LOW)
    if not 0.3 < top_share < 0.6:
        raise FitError(f"divider top share {top_share:.4f} is outside 0.3 to 0.6")
    plate = {name: capacitors["units"][name] * core["unit_f"] + capacitors["wiring"][name] for name in PLATES}
    total = (plate["pa"] + plate["pb"]) / top_share
    plate["ph"] = (high - core["divider_hys_1v10_mv"] * 1e-3) / VREF * total
    parasitic = total - sum(plate.values())
    if parasitic < 0:
        raise FitError(f"divider fit gives a negative parasitic capacitance, {parasitic * 1e15:.2f} fF")
    injection = high - top_share * (DIVIDER_HIGH - VREF) + plate["pc"] / total * VREF

    frequency = osc["osc_frequency_hz"]
    if frequency <= 0 or osc["osc_frequency_low_hz"] <= 0:
        raise FitError("oscillator frequency not positive")
    osc_per_v = (osc["osc_frequency_low_hz"] / frequency - 1) / -LOW_SUPPLY_STEP

    if not 0 < por["por_fall_v"] < por["por_release_v"]:
        raise FitError(f"power-on reset fall {por['por_fall_v']:.3f} V is not below its release {por['por_release_v']:.3f} V")

    return {
        "DIVIDER_TOP_A_F": plate["pa"],
        "DIVIDER_TOP_B_F": plate["pb"],
        "DIVIDER_BOTTOM_F": plate["pc"],
        "DIVIDER_HYS_F": plate["ph"],
        "DIVIDER_PARASITIC_F": parasitic,
        "DIVIDER_INJECTION_V": injection,
        "COMPARATOR_OFFSET_V": offset,
        "COMPARATOR_OFFSET_PER_V": offset_per_v,
        "COMPARATOR_STEP_V": step,
        "COMPARATOR_MSB_ERROR_V": msb_error,
        "COMPARATOR_FIT_VDD": vtrim,
        "POR_RELEASE_V": por["por_release_v"],
        "POR_FALL_V": por["por_fall_v"],
        "OSC_FREQUENCY_HZ": frequency,
        "OSC_PER_V": osc_per_v,
        "OSC_FIT_VDD": vdd,
        "FIT_TEMP_C": temp,
    }


def svh(parameters, source):
    """The parameter file of one corner, as one macro of overrides."""
    body = ",\n".join(f"  .{name}({value:.9g})" for name, value in parameters.items())
    return f"// {source}\n`define MEDSUP_MODEL_PARAMS #( \\\n" + body.replace("\n", " \\\n") + " \\\n)\n"


def trip_error_mv(model_fall_v, transistor_fall_v):
    return abs(model_fall_v - transistor_fall_v) * 1e3
