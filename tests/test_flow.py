import shutil
from pathlib import Path

import pytest

from meas import flow
from meas.wave import MeasureError
from scripts.routed_spice import routed_netlist, spef_net_caps, verilog_names
from scripts.ctrl_spice import PORTS

CASES = Path(__file__).resolve().parent / "cases" / "flow"

# a hand-written parasitics file in the flow's format: four nets, one coupling cap
ROUTED_SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "medsup_ctrl"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 _000_
*2 clock_buffer\\.clock
*3 count[1]

*PORTS
clk I

*D_NET *1 0.0015
*CONN
*I *5:Y O *D sg13g2_inv_1
*CAP
1 *1:1 0.0015
*END

*D_NET *2 0.00625
*CONN
*I *6:X O *D sg13g2_buf_1
*CAP
1 *2:1 0.005
2 *2:1 *3:1 0.00125
*END

*D_NET *3 0.002
*CONN
*I *7:Q O *D sg13g2_dfrbpq_1
*CAP
1 *3:1 0.00075
2 *3:1 *2:1 0.00125
*END

*D_NET clk 0.0004
*CONN
*P clk I
*CAP
1 clk 0.0004
*END
"""


def flow_folder(tmp_path, slow="timing_slow.rpt", fast="timing_fast.rpt"):
    logs = tmp_path / "logs" / flow.DESIGN
    reports = tmp_path / "reports" / flow.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "drc.lyrdb", reports / "6_drc.lyrdb")
    shutil.copy(CASES / slow, tmp_path / "timing_slow.rpt")
    shutil.copy(CASES / fast, tmp_path / "timing_fast.rpt")
    return tmp_path


# known answers

def test_figures_of_a_known_run(tmp_path):
    figures, _ = flow.measure(flow_folder(tmp_path))
    # 3 report entries over the log's last count of 2, 1 antenna net, 1 DRC item
    assert figures["violations"] == 5
    assert figures["slack_slow_ns"] == pytest.approx(0.35)
    assert figures["slack_fast_ns"] == pytest.approx(-0.07)


def test_worst_is_setup_or_hold_whichever_is_less():
    text = "worst slack max {}\nworst slack min {}\ntiming report complete\n"
    assert flow.worst_slacks(text.format("0.35", "0.41")) == (0.35, 0.41)
    assert flow.worst_slacks(text.format("2.5", "-0.125")) == (2.5, -0.125)


def test_corners_are_not_swapped(tmp_path):
    figures, _ = flow.measure(flow_folder(tmp_path, slow="timing_fast.rpt", fast="timing_slow.rpt"))
    assert figures["slack_slow_ns"] == pytest.approx(-0.07)
    assert figures["slack_fast_ns"] == pytest.approx(0.35)


def test_last_router_count_is_read():
    assert flow.route_violations((CASES / "route.log").read_text()) == 2
    assert flow.antenna_violations((CASES / "route.log").read_text()) == 1


def test_density_rules_are_counted_apart():
    assert flow.drc_violations((CASES / "drc.lyrdb").read_text()) == (1, 2)


def test_clean_router_report_is_empty():
    assert flow.route_report_violations("") == 0


# broken inputs

@pytest.mark.parametrize("name", ["timing_fast.rpt", "5_2_route.log", "6_drc.lyrdb"])
def test_missing_report_fails(tmp_path, name):
    folder = flow_folder(tmp_path)
    next(folder.rglob(name)).unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        flow.measure(folder)


def test_truncated_timing_report_fails():
    text = (CASES / "timing_slow.rpt").read_text()
    with pytest.raises(MeasureError, match="incomplete"):
        flow.worst_slacks(text[: text.index("worst slack min")])


@pytest.mark.parametrize("value", ["INF", "nan", "0.3x"])
def test_garbled_slack_fails(value):
    text = f"worst slack max {value}\nworst slack min 0.2\ntiming report complete\n"
    with pytest.raises(MeasureError):
        flow.worst_slacks(text)


def test_repeated_slack_line_fails():
    text = "worst slack max 1\nworst slack max 2\nworst slack min 0.2\ntiming report complete\n"
    with pytest.raises(MeasureError, match="2 worst max"):
        flow.worst_slacks(text)


def test_router_log_without_count_fails():
    with pytest.raises(MeasureError, match="detailed-route"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_garbled_router_report_fails():
    with pytest.raises(MeasureError):
        flow.route_report_violations("bbox = ( 1, 2 ) - ( 3, 4 )\n")


@pytest.mark.parametrize("cut", [0.5, 0.9])
def test_truncated_drc_database_fails(cut):
    text = (CASES / "drc.lyrdb").read_text()
    with pytest.raises(MeasureError):
        flow.drc_violations(text[: int(len(text) * cut)])


def test_drc_database_without_items_fails():
    with pytest.raises(MeasureError, match="items"):
        flow.drc_violations("<report-database><categories/></report-database>")


# routed netlist

def test_spef_caps_known_answer():
    caps = spef_net_caps(ROUTED_SPEF)
    assert caps == pytest.approx({"_000_": 1.5e-15, "clock_buffer.clock": 6.25e-15,
                                  "count[1]": 2e-15, "clk": 0.4e-15})


def test_truncated_spef_fails():
    text = ROUTED_SPEF
    with pytest.raises(ValueError, match="truncated"):
        spef_net_caps(text[: text.rindex("*END")])


def test_spef_without_unit_fails():
    text = ROUTED_SPEF.replace("*C_UNIT 1 PF\n", "")
    with pytest.raises(ValueError, match="C_UNIT"):
        spef_net_caps(text)


def small_module():
    """Every controller port as one bit, and one inverter from clk to cmp_clk."""
    ports, bit = {}, 2
    for port in PORTS[2:]:
        if port.startswith("trim"):
            continue
        ports[port] = {"direction": "input", "bits": [bit]}
        bit += 1
    ports["trim"] = {"direction": "output", "bits": list(range(bit, bit + 5))}
    netnames = {name: {"bits": info["bits"], "hide_name": 0} for name, info in ports.items()}
    cells = {"inverter": {"type": "sg13g2_inv_1",
                          "connections": {"A": ports["clk"]["bits"], "Y": ports["cmp_clk"]["bits"]}}}
    return {"ports": ports, "netnames": netnames, "cells": cells}


def small_spef(caps_ff):
    lines = ["*C_UNIT 1 FF", ""]
    for name, value in caps_ff.items():
        lines += [f"*D_NET {name} {value}", "*CAP", f"1 {name} {value}", "*END", ""]
    return "\n".join(lines)


def test_routed_netlist_known_answer():
    module = small_module()
    names = [name for name in verilog_names(module)]
    caps = {name: 1.0 for name in names}
    caps["clk"] = 2.5
    caps["trim[4]"] = 0.25
    text, counts, total = routed_netlist(module, small_spef(caps), {"sg13g2_inv_1": ["A", "Y", "VDD", "VSS"]},
                                         "medsup_ctrl", "test")
    assert counts == {"sg13g2_inv_1": 1}
    assert total == pytest.approx((len(names) - 2 + 2.75) * 1e-15)
    assert "Xinv_1_1 clk cmp_clk vdd vss sg13g2_inv_1" in text
    assert "Cw_clk clk vss 2.5000f" in text
    assert "Cw_trim4 trim4 vss 0.2500f" in text


def test_net_without_capacitance_fails():
    module = small_module()
    caps = {name: 1.0 for name in verilog_names(module) if name != "above"}
    with pytest.raises(ValueError, match="above"):
        routed_netlist(module, small_spef(caps), {"sg13g2_inv_1": ["A", "Y", "VDD", "VSS"]},
                       "medsup_ctrl", "test")


def test_unknown_spef_net_fails():
    module = small_module()
    caps = {name: 1.0 for name in verilog_names(module)}
    caps["stray"] = 1.0
    with pytest.raises(ValueError, match="stray"):
        routed_netlist(module, small_spef(caps), {"sg13g2_inv_1": ["A", "Y", "VDD", "VSS"]},
                       "medsup_ctrl", "test")
