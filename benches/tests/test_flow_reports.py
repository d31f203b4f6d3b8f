"""Flow report parser tests"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "flow"))
import flow  # noqa: E402

STA_LOG = """\
OpenROAD 26Q2
[INFO ODB-0227] LEF file: sky130_fd_sc_hd_merged.lef
drowsy_ctrl derate: early 0.95 late 1.05
corner slow
setup_slack_ns 0.1234
hold_slack_ns 0.0567
group inputs setup 0.1234 hold 0.3000
group outputs setup 0.4000 hold 0.0567
output awake[0] max 1.2500 min 1.1000
output rowsel[3] max 1.2900 min 1.1200
output stall max 1.0100 min 0.9300
clock_load_ff 64.9
derate late 1.0500 early 0.9500
sta done
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 2 pin violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

DRC_REPORT = """\
violation type: Short
    srcs: net12 net40
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: EOL
    srcs: net7
    bbox = ( 30.1, 20.2 ) - ( 30.3, 20.4 ) on Layer met2
"""


def test_sta_log_reads():
    timing = flow.parse_sta(STA_LOG)
    assert timing["corner"] == "slow"
    assert timing["setup"] == pytest.approx(0.1234)
    assert timing["hold"] == pytest.approx(0.0567)
    assert timing["outputs"]["rowsel[3]"] == (1.29, 1.12)
    assert len(timing["outputs"]) == 3
    assert timing["groups"]["outputs"] == (0.4, 0.0567)
    assert flow.derate_pct(*timing["derate"]) == pytest.approx(5.0)
    assert timing["clock_load"] == pytest.approx(64.9)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("setup_slack_ns 0.1234", "setup_slack_ns INF"),
    lambda text: text.replace("hold_slack_ns 0.0567\n", ""),
    lambda text: text.replace("sta done\n", ""),
    lambda text: text.replace("max 1.2900", "max"),
    lambda text: text.replace("derate late 1.0500 early 0.9500\n", ""),
    lambda text: text.replace("clock_load_ff 64.9\n", ""),
    lambda text: text.replace("clock_load_ff 64.9", "clock_load_ff 64.9 pF"),
    lambda text: text + "corner fast\n",
    lambda text: text.replace("group outputs", "group clocks"),
    lambda text: text.replace("group inputs setup 0.1234 hold 0.3000\n", ""),
    lambda text: "",
])
def test_sta_log_garbled_fails(garble):
    with pytest.raises(flow.ReportError):
        flow.parse_sta(garble(STA_LOG))


def test_route_drc_counts():
    log = ROUTE_LOG.replace("violations = 0.", "violations = 2.")
    assert flow.parse_route_drc(DRC_REPORT, log) == 2
    assert flow.parse_route_drc("", ROUTE_LOG) == 0


def test_route_drc_disagreeing_or_missing_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_route_drc(DRC_REPORT, ROUTE_LOG)
    with pytest.raises(flow.ReportError):
        flow.parse_route_drc("", "[INFO DRT-0199] Number of violations = zero")


def test_antenna_takes_last_check():
    assert flow.parse_antenna("", ROUTE_LOG) == 0
    assert flow.parse_antenna("net12 violated", ROUTE_LOG.rsplit("[INFO ANT-0002] Found 0", 1)[0]
                              + "[INFO ANT-0002] Found 1 net violations.\n") == 1


def test_antenna_garbled_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_antenna("", "[INFO ANT-0002] Found some net violations.")
    with pytest.raises(flow.ReportError):
        flow.parse_antenna("net12 violated", ROUTE_LOG)
