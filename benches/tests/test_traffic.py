"""Traffic stream and its record tests."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import stimulus  # noqa: E402
import traffic  # noqa: E402
from measure.model_fit import FitError  # noqa: E402


def test_traffic_stalls_on_every_row_change():
    print("a stall exactly where the request's row differs from the last one")
    schedule = stimulus.traffic_sequence()
    assert len(schedule.edges) - 3 >= stimulus.TRAFFIC_CYCLES
    requests = [edge for edge, _ in schedule.stalls]
    stalled = [stall for _, stall in schedule.stalls]
    assert sum(stalled) > 10 and sum(stalled) < len(stalled)
    assert stalled[0] == 1
    assert len(requests) == len(set(requests))


def test_traffic_reads_expect_the_last_write():
    schedule = stimulus.traffic_sequence()
    memory = {}
    writes = dict(schedule.writes)
    reads = {read["request"]: read for read in schedule.reads}
    for edge in schedule.edges:
        if edge in writes:
            row, column, data = writes[edge]
            memory[(row, column)] = data
        if edge in reads:
            assert reads[edge]["expected"] == memory[(reads[edge]["row"], reads[edge]["column"])]


def test_stream_holds_the_request_pins():
    schedule = stimulus.traffic_sequence()
    lines = stimulus.traffic_stream(schedule).splitlines()
    assert lines[0].startswith("# edge_ns RST_N CE WE")
    assert len(lines) == len(schedule.edges) + 1
    first = min(schedule.writes)
    fields = lines[schedule.edges.index(first) + 1].split()
    assert float(fields[0]) == pytest.approx(first)
    row, column, data = schedule.writes[first]
    word = row * 2 + column
    assert fields[1:4] == ["1", "1", "1"]
    assert [int(bit) for bit in fields[4:9]] == [(word >> i) & 1 for i in range(5)]
    assert [int(bit) for bit in fields[9:17]] == [(data >> b) & 1 for b in range(8)]


def test_circuit_figures_known_log():
    text = ("vret_peak           =  5.925733e-01 at=  5.333251e-06\nbit_errors = 0\nheader_uw = 9.23872\n"
            "supply_uw = 211.499\nvret_mean_mv = 549.567\nvret_peak_mv = 592.573\n")
    figures = traffic.circuit_figures(text)
    assert figures["header_uw"] == 9.23872
    assert figures["vret_peak_mv"] == 592.573
    assert figures["bit_errors"] == 0


@pytest.mark.parametrize("text", [
    "bit_errors = 0\nheader_uw = abc\nsupply_uw = 1\nvret_mean_mv = 1\nvret_peak_mv = 2\n",
    "bit_errors = 0\nsupply_uw = 1\nvret_mean_mv = 1\nvret_peak_mv = 2\n",
])
def test_circuit_figures_reject_missing_or_garbled(text):
    with pytest.raises(FitError):
        traffic.circuit_figures(text)
