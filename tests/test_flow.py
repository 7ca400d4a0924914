from pathlib import Path

import pytest

from flow import run as flow

CASES = Path(__file__).parent / "cases"
SLOW = CASES / "flow_sta_slow.rpt"


def _corner(setup, hold):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "output_delay_ns": 1.0, "output_skew_ns": 0.2}


def _edited(tmp_path, old, new):
    path = tmp_path / "sta.rpt"
    text = SLOW.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


# TIMING REPORT
def test_timing_known_answer():
    found = flow.read_timing(SLOW)
    assert found["setup_slack_ns"] == pytest.approx(8.4719)
    assert found["hold_slack_ns"] == pytest.approx(0.1234)
    assert found["output_delay_ns"] == pytest.approx(1.5)
    assert found["output_skew_ns"] == pytest.approx(0.9)


def test_timing_reads_negative_slack(tmp_path):
    found = flow.read_timing(_edited(tmp_path, "hold_slack 0.1234", "hold_slack -0.0420"))
    assert found["hold_slack_ns"] == pytest.approx(-0.042)


def test_timing_garbled_report_fails():
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_timing(CASES / "flow_sta_garbled.rpt")


def test_timing_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_timing(tmp_path / "sta.rpt")


@pytest.mark.parametrize("old, new", [
    ("end\n", ""),
    ("setup_slack 8.4719 dac_bit[2]\n", ""),
    ("hold_slack 0.1234", "hold_slack INF"),
    ("hold_slack 0.1234", "hold_slack 1e30"),
    ("arrival sel1 rise min 0.6000\n", ""),
    ("arrival sel1", "arrival sel2"),
    ("switch_line dac_trk\n", ""),
    ("end\n", "check_setup Warning: There is 1 output port missing set_output_delay.\nend\n"),
    ("end\n", "setup_slack 1.0000 dac_bit[3]\nend\n"),
    ("end\n", "\nend\n"),
    ("end\n", "unannotated _504_/Y\nend\n"),
])
def test_timing_incomplete_report_fails(tmp_path, old, new):
    with pytest.raises(flow.FlowError):
        flow.read_timing(_edited(tmp_path, old, new))


def test_timing_report_without_switch_lines_fails(tmp_path):
    path = tmp_path / "sta.rpt"
    path.write_text("setup_slack 8.4719 dac_bit[2]\nhold_slack 0.1234 dac_bit[2]\nend\n")
    with pytest.raises(flow.FlowError, match="no switch line"):
        flow.read_timing(path)


# WORST CORNER
@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((1.5, 0.30), (4.0, 0.12), 1.5, 0.12),
    ((4.0, 0.12), (1.5, 0.30), 1.5, 0.12),
    ((-0.2, 0.30), (3.0, -0.05), -0.2, -0.05),
])
def test_figures_take_the_worse_corner(slow, fast, setup, hold):
    found = flow.figures(0, _corner(*slow), _corner(*fast), 6.4)
    assert found["setup_slack_ns"] == setup
    assert found["hold_slack_ns"] == hold


def test_figures_take_arrivals_from_the_slow_corner():
    slow = dict(_corner(1, 1), output_skew_ns=0.4, output_delay_ns=2.5)
    found = flow.figures(0, slow, _corner(1, 1), 6.4)
    assert found["output_skew_ns"] == 0.4
    assert found["output_delay_ns"] == 2.5


# ROUTE
def test_route_known_answer():
    assert flow.read_route(CASES / "flow_route.json") == 3


def test_route_missing_metrics_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_route(tmp_path / "5_2_route.json")


# POWER
def test_power_known_answer():
    assert flow.read_power(CASES / "flow_power.rpt") == pytest.approx(6.4281)


def test_power_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_power(tmp_path / "power.rpt")


# GARBLED METRICS AND POWER
GARBLED_ROUTE = ['{"detailedroute__route__wirelength": 10512}', '{"detailedroute__route__drc_errors": "0"}',
                 '{"detailedroute__route__drc_errors": -1}', '{"detailedroute__route__drc_errors": 0.5}',
                 '{"detailedroute__route__drc_errors": 0', '[0]']
GARBLED_POWER = ["power_w 6.4281e-06\n", "power_w nan\nend\n", "power_w -6.4281e-06\nend\n", "power_w 0\nend\n",
                 "power_w 6.4281e-06\npower_w 6.4281e-06\nend\n", "end\n"]


@pytest.mark.parametrize("read, text", [(flow.read_route, text) for text in GARBLED_ROUTE]
                         + [(flow.read_power, text) for text in GARBLED_POWER])
def test_garbled_report_fails(tmp_path, read, text):
    path = tmp_path / "report"
    path.write_text(text)
    with pytest.raises(flow.FlowError):
        read(path)
