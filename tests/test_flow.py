import re
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STA = (CASES / "flow_sta.log").read_text()


def test_figures_of_the_timing_log():
    assert flow.figure(STA, "setup_slack_ns_slow") == pytest.approx(0.812)
    assert flow.figure(STA, "electrical_violations_slow") == 2
    assert flow.worst_slack(STA, "setup") == pytest.approx(0.812)
    assert flow.worst_slack(STA, "hold") == pytest.approx(0.129)


def test_worst_slack_in_both_orders():
    swapped = STA.replace("_slow =", "_tmp =").replace("_fast =", "_slow =").replace("_tmp =", "_fast =")
    for text in (STA, swapped):
        assert flow.worst_slack(text, "setup") == pytest.approx(0.812)
        assert flow.worst_slack(text, "hold") == pytest.approx(0.129)


def test_negative_slack_is_kept():
    text = STA.replace("setup_slack_ns_fast = 1.9450", "setup_slack_ns_fast = -0.0420")
    assert flow.worst_slack(text, "setup") == pytest.approx(-0.042)


def test_missing_garbled_or_repeated_figure_fails():
    with pytest.raises(FlowError):
        flow.figure(STA, "antenna_violations")
    with pytest.raises(FlowError):
        flow.worst_slack(STA.replace("hold_slack_ns_fast = 0.1290", "hold_slack_ns_fast = nan?"), "hold")
    with pytest.raises(FlowError):
        flow.worst_slack(STA.replace("setup_slack_ns_fast = 1.9450\n", ""), "setup")
    with pytest.raises(FlowError):
        flow.figure(STA + "setup_slack_ns_slow = 0.9\n", "setup_slack_ns_slow")
    with pytest.raises(FlowError):
        flow.figure(STA.replace("= 0.3310", "= nan"), "hold_slack_ns_slow")


def test_unconstrained_corner_fails():
    with pytest.raises(FlowError):
        flow.worst_slack(STA.replace("hold_slack_ns_fast = 0.1290", "hold_slack_ns_fast = 1.0000e+30"), "hold")


def test_drc_markers_are_counted():
    assert flow.drc_count((CASES / "route_drc.rpt").read_text()) == 2
    assert flow.drc_count("") == 0                 # the router leaves its report empty when clean


def test_missing_drc_report_fails():
    with pytest.raises(FlowError):
        flow.drc_count(None)


def test_cal_output_delay_is_the_settling_row():
    root = Path(__file__).resolve().parent.parent
    sdc = (root / "flow" / "calsearch.sdc").read_text()
    delays = re.findall(r"(?m)^set_output_delay -clock clk -max (\S+) \[get_ports cal\]$", sdc)
    rows = [s for s in tomllib.loads((root / "signoff" / "humslice.toml").read_text())["spec"] if s["name"] == "cal_settle"]
    assert len(delays) == 1 and len(rows) == 1
    assert float(delays[0]) == rows[0]["max"]
    assert rows[0]["figure"] == "calibrate.cal_settle_ns"


def test_pin_loads_follow_the_trim_bits():
    sdc = (Path(__file__).resolve().parent.parent / "flow" / "calsearch.sdc").read_text()
    loads = re.search(r"foreach bit \{0 1 2 3 4\} load \{([^}]*)\}", sdc)
    assert loads, "the SDC sets no load a trim bit"
    values = [float(v) for v in loads[1].split()]
    assert values == sorted(values) and len(values) == 5      # the larger bit, the larger load
    assert 0.031 < values[0] < values[-1] < 0.06
