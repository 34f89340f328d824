from collections import Counter

import pytest

from scripts import layout_core


def centroid(places):
    return (sum(i for i, _ in places) / len(places), sum(j for _, j in places) / len(places))


def test_divider_groups_share_the_centre():
    pattern = layout_core.divider_pattern()
    counts = Counter(pattern.values())
    assert counts == {"pa": 12, "pb": 12, "pc": 18, "ph": 1, None: 38}
    assert pattern[4, 4] == "ph"
    assert all(pattern[i, j] is None for i, j in pattern if 0 in (i, j) or 8 in (i, j))
    for net in ("pa", "pb", "pc"):
        assert centroid([place for place, name in pattern.items() if name == net]) == (4.0, 4.0)


@pytest.mark.parametrize("columns, middle", [(range(4), 1.5), (range(4, 8), 5.5)])
def test_trim_bits_are_binary_and_centred(columns, middle):
    bits = {(column, row): layout_core.trim_bits(row, column) for column in columns for row in range(8)}
    assert Counter(bits.values()) == {4: 16, 3: 8, 2: 4, 1: 2, 0: 1, None: 1}
    for bit in (4, 3, 2, 1):
        assert centroid([place for place, value in bits.items() if value == bit]) == (middle, 3.5)


def test_flattening_keeps_sizes_and_nets():
    circuits = {"core": {"ports": ["a", "b"], "lines": [["x1", "a", "n", "half"]]},
                "half": {"ports": ["p", "q"], "lines": [["XC", "p", "q", "cap_cmim", "w=3.6u", "l=1.2u"]]}}
    (device,) = layout_core.devices(circuits)
    assert device == {"name": "x1.XC", "model": "cap_cmim", "pins": ["a", "n"], "w": 3.6, "l": 1.2}


def test_garbled_size_fails():
    circuits = {"core": {"ports": ["a"], "lines": [["XC", "a", "b", "cap_cmim", "w=3.6x", "l=1.2u"]]}}
    with pytest.raises(ValueError):
        layout_core.devices(circuits)


def test_drawn_netlist_has_every_unit():
    flat = layout_core.devices(layout_core.subcircuits())
    names = Counter(device["name"].split(".")[-1].rstrip("0123456789_") for device in flat)
    assert names["XCA"] + names["XCB"] + names["XCC"] + names["XCH"] == 43
    assert sum(count for name, count in names.items() if name.startswith("XCT")) == 62
