"""Draws the sampling core of spice/core.spice on IHP SG13G2.

Usage: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE scripts/layout_core.py OUT.gds
"""
import os
import re
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = Path(__file__).resolve().parent.parent
LAYERS = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "poly": (5, 0), "cont": (6, 0),
          "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
          "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "label": (30, 25)}
LANDING = {"m1": (0.31, 0.31), "m2": (0.2, 0.29), "m3": (0.29, 0.2), "m4": (0.2, 0.29)}
TRACK_PITCH = 0.45
COLUMN = 0.2


# netlist

def subcircuits():
    found, name = {}, None
    for path in ("spice/core.spice", "spice/divider.spice", "spice/comparator.spice"):
        for line in (ROOT / path).read_text().splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == "+":
                found[name]["lines"][-1] += words[1:]
            elif words[0].lower() == ".subckt":
                name = words[1]
                found[name] = {"ports": words[2:], "lines": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                found[name]["lines"].append(words)
    return found


def devices(circuits, name="core", nets=None, prefix=""):
    """Flat list of kit devices: name, model, terminal nets, w and l in um."""
    nets = nets or {port: port for port in circuits[name]["ports"]}
    flat = []
    for words in circuits[name]["lines"]:
        pins = [word for word in words[1:] if "=" not in word]
        values = dict(word.split("=") for word in words[1:] if "=" in word)
        model, pins = pins[-1], [nets.get(pin, prefix + pin) for pin in pins[:-1]]
        if model in circuits:
            flat += devices(circuits, model, dict(zip(circuits[model]["ports"], pins)), prefix + words[0] + ".")
        else:
            size = {key: float(values[key].rstrip("u")) for key in ("w", "l")}
            flat.append({"name": prefix + words[0], "model": model, "pins": pins, **size})
    return flat


# drawing helpers

class Sheet:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2, trans=db.DCplxTrans()):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(trans)
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def square(self, layer, x, y, size, trans=db.DCplxTrans()):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, trans)

    def via(self, lower, x, y):
        """A single cut between two routing metals. Landings run along the wire: Metal2 and
        Metal4 are vertical, Metal3 horizontal."""
        cut = {"m1": "v1", "m2": "v2", "m3": "v3"}[lower]
        upper = {"m1": "m2", "m2": "m3", "m3": "m4"}[lower]
        self.square(cut, x, y, 0.19)
        for layer in (lower, upper):
            dx, dy = LANDING[layer]
            self.box(layer, x - dx / 2, y - dy / 2, x + dx / 2, y + dy / 2)

    def pcell(self, name, x, y, trans=db.DTrans.R0, **params):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(trans, db.DVector(x, y))))


# transistors

def slot_width(device):
    return 1.485 + device["l"] + (2.0 if "hv" in device["model"] else 0.0)


def transistor(sheet, device, x0, row):
    """One transistor, its gate contact and its three vias. Returns (net, x, y) for each column.

    Local coordinates are the PCell's: the active area spans y = 0..w and the gate contact is
    below it, away from the channel. The pmos row is drawn mirrored.
    """
    w, l = device["w"], device["l"]
    hv = "hv" in device["model"]
    x0 += 1.0 if hv else 0.0
    kind = ("pmosHV" if hv else "pmos") if "pmos" in device["model"] else ("nmosHV" if hv else "nmos")
    mirror = row == "p"
    trans = db.DCplxTrans(1, 0, mirror, x0, w if mirror else -w)
    sheet.pcell(kind, x0, w if mirror else -w, db.DTrans.M0 if mirror else db.DTrans.R0, w=f"{w}u", l=f"{l}u", ng="1")
    gate, drain = 0.34 + l / 2, 0.53 + l
    column = drain + 0.45

    # gate contact below the active area
    pad = max(0.3, l)
    sheet.box("poly", gate - l / 2, -0.52, gate + l / 2, 0, trans)
    sheet.box("poly", gate - pad / 2, -0.52, gate + pad / 2, -0.22, trans)
    sheet.square("cont", gate, -0.37, 0.16, trans)
    sheet.box("m1", gate - max(0.155, l / 2), -0.525, column + 0.155, -0.215, trans)

    # vias on source, drain and gate
    drain_net, gate_net, source_net = device["pins"][:3]
    ends = []
    for net, x, y in ((source_net, 0.15, w - 0.155), (drain_net, drain, w - 0.155), (gate_net, column, -0.37)):
        point = trans * db.DPoint(x, y)
        sheet.via("m1", point.x, point.y)
        ends.append((net, point.x, point.y))
    return ends


def tap_strip(sheet, x1, x2, y, well):
    """A row of substrate or well contacts on Metal1, 0.3 um tall."""
    sheet.box("activ", x1, y - 0.15, x2, y + 0.15)
    sheet.box("m1", x1, y - 0.15, x2, y + 0.15)
    if not well:
        sheet.box("psd", x1 - 0.1, y - 0.25, x2 + 0.1, y + 0.25)
    x = x1 + 0.2
    while x < x2 - 0.2:
        sheet.square("cont", x, y, 0.16)
        x += 0.5


# capacitors

def cap(sheet, x, y, size):
    """A cap_cmim whose MIM has its lower left corner at (x, y)."""
    sheet.pcell("cmim", x, y, w=f"{size}u", l=f"{size}u")


def top_drop(sheet, x, y, net, stubs):
    """Top plate down to Metal4: a TopVia1 on a Metal5 island and a Via4 beside it."""
    sheet.square("tv1", x, y, 0.42)
    sheet.square("tm1", x, y, 1.64)
    sheet.box("m5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    sheet.square("v4", x, y - 0.2, 0.19)
    sheet.square("m4", x, y - 0.2, 0.29)
    stubs.append((net, x, y - 0.2))


def divider_pattern():
    """Units of the 9 x 9 divider array by (column, row); None is a dummy shorted to node m.

    The outer ring and six inner places are dummies, ph sits at the centre, and pa, pb and pc
    fill point-symmetric pairs, interleaved in turn, so all four share one centroid.
    """
    pattern = {(i, j): None for i in range(9) for j in range(9)}
    pattern[4, 4] = "ph"
    inner_dummies = {(1, 1), (7, 7), (1, 7), (7, 1), (4, 1), (4, 7)}
    half = [(i, j) for j in range(4, 8) for i in range(1, 8)
            if (j > 4 or i > 4) and (i, j) not in inner_dummies]
    left, total = {"pc": 9, "pa": 6, "pb": 6}, {"pc": 9, "pa": 6, "pb": 6}
    for i, j in half:
        net = max(left, key=lambda name: left[name] / total[name])
        left[net] -= 1
        pattern[i, j] = pattern[8 - i, 8 - j] = net
    return pattern


def divider_array(sheet, units, x0, stubs):
    pitch, offsets = 5.4, {"pa": -1.8, "pb": -1.35, "pc": -0.9, "ph": -0.45, None: 1.35}
    pattern = divider_pattern()
    plates = {net: [unit["pins"][1] for unit in units if unit["pins"][1].endswith("." + net)]
              for net in ("pa", "pb", "pc", "ph")}
    assert all(len(plates[net]) == count for net, count in (("pa", 12), ("pb", 12), ("pc", 18), ("ph", 1))), \
        "the divider is no longer 12 + 12 + 18 + 1 units"
    node = units[0]["pins"][0]
    columns = {}
    for (i, j), net in pattern.items():
        cx, cy = x0 + 2.4 + i * pitch, 3.8 + j * pitch
        cap(sheet, cx - 1.8, cy - 1.8, 3.6)
        ring = i in (0, 8) or j in (0, 8)
        if ring:
            # a ring dummy shorts its plates through a TopVia1 on an outward Metal5 tab
            angle = 270 if i == 0 else 90 if i == 8 else 0 if j == 0 else 180
            outward = db.DCplxTrans(1, angle, False, cx, cy)
            sheet.box("m5", -2.4, -3.8, 2.4, -2.4, outward)
            sheet.square("tv1", 0, -3.1, 0.42, outward)
            sheet.box("tm1", -0.82, -3.73, 0.82, -1.26, outward)
        elif not net:
            # an inner dummy does the same through a TopVia1 beside its MIM, under the row strap
            sheet.square("tv1", cx - 2.09, cy, 0.42)
        if net or (i, j) == (4, 0):
            x = cx + offsets[net]
            sheet.square("v4", x, cy, 0.19)
            columns.setdefault((plates[net].pop() if net else node, x), []).append(cy)
    for (plate, x), rows in columns.items():
        sheet.box("m4", x - COLUMN / 2, -0.7, x + COLUMN / 2, max(rows) + 0.145)
        stubs.append((plate, x, -0.7))

    # top plates: a TopMetal1 strap on every row, joined by the outer columns
    left, right = x0 + 2.4 - 1.26, x0 + 2.4 + 8 * pitch + 1.26
    for j in range(9):
        sheet.box("tm1", left, 3.8 + j * pitch - 1.26, right, 3.8 + j * pitch + 1.26)
    for i in (0, 8):
        sheet.box("tm1", x0 + 2.4 + i * pitch - 1.26, 3.8 - 1.26, x0 + 2.4 + i * pitch + 1.26, 3.8 + 8 * pitch + 1.26)
    return x0 + 9 * pitch


def trim_bits(row, column):
    """Trim bit of a unit in the 8 x 8 array, None for a dummy.

    Columns 0 to 3 are dip's and 4 to 7 din's, so the bottom plate nets of the two sides never
    run side by side. In each half, bits 4, 3 and 2 are point-symmetric about the half's centre,
    bit 1 too, and bit 0 faces a dummy.
    """
    if column > 3:
        return trim_bits(row, 7 - column)
    if column in (0, 3):
        return 4
    if (row < 4) == (column == 1):
        return 3
    return {4: 2, 5: 2, 3: 2, 2: 2, 6: 1, 1: 1, 7: 0, 0: None}[row]


def trim_array(sheet, units, x0, stubs):
    """Both trim arrays in one 8 x 8 grid, with a dummy in each side's empty place."""
    pitch_x, pitch_y, base = 4.0, 3.4, 5.0
    by_bit = {}
    for unit in units:
        side, bit = re.match(r".*XCT([pn])(\d)_", unit["name"]).groups()
        by_bit.setdefault((side, int(bit)), []).append(unit)
    tops = {"p": by_bit["p", 4][0]["pins"][0], "n": by_bit["n", 4][0]["pins"][0]}

    # capacitors beside the grid: CFP on the left joins dip's spine, CFN on the right din's
    spine_left = x0 + 8.7 + 1.0
    start = spine_left + 4.2
    columns = {}
    for column in range(8):
        for row in range(8):
            bit = trim_bits(row, column)
            cx, cy = start + column * pitch_x, base + row * pitch_y
            cap(sheet, cx - 0.6, cy - 0.6, 1.2)
            if bit is None:
                # a dummy shorts its plates through a TopVia1 beside its MIM, under the strap
                sheet.square("tv1", cx - 0.89 if column < 4 else cx + 0.89, cy, 0.42)
                continue
            unit = by_bit["p" if column < 4 else "n", bit].pop()
            columns.setdefault(column, {}).setdefault(unit["pins"][1], []).append(cy)
    assert not any(by_bit.values()), "trim units left over"

    # bottom plates: one Metal4 column for each net in a grid column, spread across the plate
    for column, nets in columns.items():
        for k, (net, rows) in enumerate(sorted(nets.items())):
            x = start + column * pitch_x + (k * 2.1 / (len(nets) - 1) - 1.05 if len(nets) > 1 else 0.0)
            for cy in rows:
                sheet.square("v4", x, cy, 0.19)
            sheet.box("m4", x - COLUMN / 2, base - 3.0, x + COLUMN / 2, max(rows) + 0.145)
            stubs.append((net, x, base - 3.0))

    # top plates: a strap on each row of each half, dip joined on the left, din on the right
    first, last = start, start + 7 * pitch_x
    for row in range(8):
        y = base + row * pitch_y
        sheet.box("tm1", spine_left, y - 0.82, start + 3 * pitch_x + 0.82, y + 0.82)
        sheet.box("tm1", start + 4 * pitch_x - 0.82, y - 0.82, last + 4.1, y + 0.82)
    spine_right = last + 2.46
    for x, side in ((spine_left, "p"), (spine_right, "n")):
        sheet.box("tm1", x, base - 3.0, x + 1.64, base + 7 * pitch_y + 0.82)
        top_drop(sheet, x + 0.82, base - 2.2, tops[side], stubs)
    return spine_left, spine_right + 1.64, base + 3.5 * pitch_y


def single(sheet, device, x, y, stubs, drop=True):
    """A lone capacitor: bottom plate to Metal4 in its right half, top plate dropped below it."""
    size = device["w"]
    cap(sheet, x, y, size)
    bottom_x = x + size * 0.75
    sheet.square("v4", bottom_x, y + size / 2, 0.19)
    sheet.box("m4", bottom_x - COLUMN / 2, y - 3.5, bottom_x + COLUMN / 2, y + size / 2 + 0.145)
    stubs.append((device["pins"][1], bottom_x, y - 3.5))
    if drop:
        sheet.box("tm1", x + size / 2 - 0.82, y - 2.2, x + size / 2 + 0.82, y + size / 2)
        top_drop(sheet, x + size / 2, y - 2.2, device["pins"][0], stubs)


# the core

def order(mos):
    """Slots from left to right: the divider, the always-on devices, the comparator, and apart
    from them the trim switches, which get a band of their own under the trim array."""
    divider = [d for d in mos if d["name"].startswith("xdiv.")]
    always_on = [d for d in mos if re.search(r"\.XM(I\dP|I\dN|H)$", d["name"])]
    always_on.sort(key=lambda d: "hv" in d["model"])
    switches = [d for d in mos if re.search(r"\.XM[TS][pn]\d$", d["name"])]
    # dip's switches under dip's half of the trim array, bits 0 and 1 nearest their units
    rank = {"p": (4, 0, 1, 2, 3), "n": (3, 2, 1, 0, 4)}
    switches.sort(key=lambda d: (d["name"][-2] == "n", rank[d["name"][-2]].index(int(d["name"][-1])), d["name"][-3]))
    comparator = [d for d in mos if d["name"].startswith("xcmp.") and d not in always_on + switches]
    pair = {d["name"].rsplit(".", 1)[1]: d for d in comparator if re.search(r"\.XM[12]$", d["name"])}
    # input pair split into two fingers each, ABBA, with a dummy at each end
    finger = [{**pair[key], "w": pair[key]["w"] / 2, "name": pair[key]["name"] + f"_{n}"} for n, key in
              enumerate(("XM1", "XM2", "XM2", "XM1"))]
    dummy = {**pair["XM1"], "name": "dummy", "pins": ["vss"] * 4, "w": pair["XM1"]["w"] / 2}
    comparator = [d for d in comparator if d not in pair.values()]
    at = next(k for k, d in enumerate(comparator) if d["name"].endswith(".XMT")) + 1
    comparator[at:at] = [dummy, *finger, dummy]
    return [(divider, "vdd"), (always_on, "vdd"), (comparator, "xcmp.vsw")], [(switches, "xcmp.vsw")]


def pack(spans):
    """Track index of each net, packed from the left; neighbours on a track keep 0.3 um apart."""
    tracks, reach = {}, []
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        k = next((k for k, last in enumerate(reach) if last + 0.6 < low), len(reach))
        reach[k:k + 1] = [high]
        tracks[net] = k
    return tracks


def band(layout, name, sections, stubs, exits=()):
    """Transistors in two rows around one channel, in a cell of their own.

    Every transistor has an x slot of its own, nmos below the channel and pmos mirrored above
    it, so each terminal reaches its net's Metal3 track on a Metal2 column that crosses no
    other. Capacitors above the band come down to the same tracks on Metal4. stubs are Metal4 columns from above, given as (net, x, height over the band's top edge).
    The nets in exits leave on Metal4 downwards, beyond the band's right end.
    Returns the cell, its top edge, each net's track as (y, lowest x, highest x), and the exits.
    """
    cell, prow = layout.create_cell(name), layout.create_cell(name + "_prow")
    lower, upper = Sheet(layout, cell), Sheet(layout, prow)
    mos = [device for section, _ in sections for device in section]

    # transistor rows
    ends, wells = [], []
    x = 0.0
    for section, bulk in sections:
        if wells and wells[-1][0] != bulk:
            x += 2.4
        if not wells or wells[-1][0] != bulk:
            wells.append([bulk, x, x])
            ends += [("vss", x + 0.3, "ptap"), (bulk, x + 0.9, "ntap")]
            x += 1.4
        for device in section:
            row = "p" if "pmos" in device["model"] else "n"
            for net, cx, cy in transistor(upper if row == "p" else lower, device, x, row):
                ends.append((net, cx, cy, row))
            x += slot_width(device)
        wells[-1][2] = x
    width = x
    outside = max([width] + [x for _, x, _ in stubs]) + 1.0
    ends += [(net, outside + k * 0.6, "exit") for k, net in enumerate(sorted(exits))]
    nmos_depth = max(d["w"] for d in mos if "nmos" in d["model"])
    pmos_height = max(d["w"] for d in mos if "pmos" in d["model"])

    # Node m and the trim plates' bottom nets get quiet tracks at twice the pitch, nearest the
    # capacitors: any wire capacitance of a bottom plate net to ground takes from its trim step.
    spans = {}
    for net, cx, *_ in ends + stubs:
        low, high = spans.get(net, (cx, cx))
        spans[net] = (min(low, cx), max(high, cx, low + 0.5))
    quiet = {net for net in spans if net == "m" or re.search(r"\.tb[pn]\d$", net)}
    normal = pack({net: span for net, span in spans.items() if net not in quiet})
    calm = pack({net: span for net, span in spans.items() if net in quiet})
    channel = 0.8
    track_y = {net: channel + k * TRACK_PITCH for net, k in normal.items()}
    calm_y = channel + (max(normal.values(), default=-1) + 2) * TRACK_PITCH
    track_y |= {net: calm_y + k * 2 * TRACK_PITCH for net, k in calm.items()}
    prow_y = max(track_y.values()) + 0.8
    ntap_y = pmos_height + 1.45
    top_edge = prow_y + ntap_y + 0.6
    cell.insert(db.DCellInstArray(prow.cell_index(), db.DTrans(0, prow_y)))
    for net, (low, high) in spans.items():
        lower.box("m3", low - 0.15, track_y[net] - 0.1, high + 0.15, track_y[net] + 0.1)

    # taps and wells
    ptap_y = -nmos_depth - 1.3
    tap_strip(lower, 0.0, width, ptap_y, well=False)
    for bulk, x1, x2 in wells:
        tap_strip(upper, x1 + 0.6, x2 - 0.2, ntap_y, well=True)
        upper.box("nwell", x1 + 0.3, -0.62, x2 + 0.1, ntap_y + 0.5)

    # columns
    left = []
    for net, x, *rest in ends:
        kind = rest[-1]
        if kind == "exit":
            lower.via("m3", x, track_y[net])
            left.append((net, x, track_y[net]))
            continue
        if kind == "ptap":
            y = ptap_y
            lower.via("m1", x, y)
        elif kind == "ntap":
            y = prow_y + ntap_y
            lower.via("m1", x, y)
        else:
            y = rest[0] + (prow_y if kind == "p" else 0.0)
        lower.box("m2", x - COLUMN / 2, min(y, track_y[net]) - 0.145, x + COLUMN / 2, max(y, track_y[net]) + 0.145)
        lower.via("m2", x, track_y[net])
    for net, x, y in stubs:
        lower.box("m4", x - COLUMN / 2, track_y[net] - 0.145, x + COLUMN / 2, top_edge + y + 0.145)
        lower.via("m3", x, track_y[net])
    return cell, top_edge, {net: (track_y[net], *spans[net]) for net in spans}, left


def main(out):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("core")
    caps, trim_caps = layout.create_cell("core_caps"), layout.create_cell("core_trim_caps")
    above, beside = Sheet(layout, caps), Sheet(layout, trim_caps)

    circuits = subcircuits()
    flat = devices(circuits)
    mos = [d for d in flat if d["model"].startswith("sg13_")]
    cmim = [d for d in flat if d["model"] == "cap_cmim"]
    find = {d["name"].rsplit(".", 1)[-1]: d for d in cmim}
    main_sections, trim_sections = order(mos)

    # trim array with CFP and CFN, over a band of its own switches
    trim_stubs = []
    spine_left, spine_right, middle = trim_array(beside, [d for d in cmim if ".XCT" in d["name"]], 0.0, trim_stubs)
    size = find["XCFP"]["w"]
    single(beside, find["XCFP"], spine_left + 1.0 - size - 0.03, middle - size / 2, trim_stubs, drop=False)
    single(beside, find["XCFN"], spine_right - 1.0 + 0.03, middle - size / 2, trim_stubs, drop=False)
    shift, lift = spine_left + 3.0, 1.0
    others = {d["pins"][k] for section, _ in trim_sections for d in section for k in (1, 2, 3)}
    switches, switches_top, _, drops = band(layout, "core_trim", trim_sections,
                                            [(net, x - shift, lift + y) for net, x, y in trim_stubs],
                                            others | {"xcmp.dip", "xcmp.din", "vss"})

    # capacitors in a row: divider array, vref capacitor, trim group, switched rail capacitor
    stubs = []
    x = divider_array(above, [d for d in cmim if d["name"].startswith("xdiv.")], 0.0, stubs) + 3.0
    single(above, find["XCREF"], x, 6.0, stubs)
    x += find["XCREF"]["w"] + 2.6
    bottom = -switches.dbbox().bottom
    caps.insert(db.DCellInstArray(switches.cell_index(), db.DTrans(x + shift, bottom)))
    caps.insert(db.DCellInstArray(trim_caps.cell_index(), db.DTrans(x, bottom + switches_top + lift)))
    stubs += [(net, x + shift + dx, bottom + y) for net, dx, y in drops]
    x = max(sx for _, sx, _ in stubs) + 3.0
    single(above, find["XCSW"], x, 6.0, stubs)

    # main band, capacitors above it
    gap = 2.0
    core, core_top, tracks, _ = band(layout, "core_band", main_sections, [(net, x, gap + y) for net, x, y in stubs])
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(caps.cell_index(), db.DTrans(0, core_top + gap)))

    # ports, labelled on their tracks
    for port in circuits["core"]["ports"]:
        y, low, _ = tracks[port]
        top.shapes(layout.layer(*LAYERS["label"])).insert(db.DText(port, low, y))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(out)
    print(f"core: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds")
