"""Wake read timing tests."""

import numpy as np
import pytest

from measure.edges import EdgeError, crossings, main, wake_reads, worst_wake_read

VDD = 1.8
STEP = 10e-12
PERIOD = 10e-9


def ramp(time, start, rising, edge=100e-12):
    """A bit that moves across the supply at start with a linear edge."""
    share = np.clip((time - start) / edge, 0.0, 1.0)
    return VDD * (share if rising else 1.0 - share)


def clock(time):
    """100 MHz clock, high for the first half of each period, 100 ps edges."""
    phase = np.mod(time, PERIOD)
    rise = np.clip(phase / 100e-12, 0.0, 1.0)
    fall = np.clip((phase - PERIOD / 2) / 100e-12, 0.0, 1.0)
    return VDD * (rise - fall)


def trace(stop=60e-9):
    time = np.arange(0.0, stop, STEP)
    return time, clock(time)


def test_clock_edge_at_half_supply():
    print("CLK crossings at VDD/2")
    time, clk = trace()
    assert crossings(time, clk, VDD / 2, +1)[:2] == pytest.approx([50e-12, PERIOD + 50e-12], abs=1e-13)


def test_known_wake_time_rising_and_falling():
    # Request at 10 ns: CLK is at VDD/2 at 10.05 ns, the last bit (DOUT5) starts
    # at 23.00 ns and is at VDD/2 50 ps later, so the wake read is 13.00 ns.
    print("one wake read, bits rising and falling")
    time, clk = trace()
    starts = [22.1e-9, 22.4e-9, 21.9e-9, 22.8e-9, 22.0e-9, 23.0e-9, 22.2e-9, 22.5e-9]
    dout = [ramp(time, start, rising=bit % 2 == 0) for bit, start in enumerate(starts)]
    reads = wake_reads(time, clk, dout, [10e-9], VDD)
    assert len(reads) == 1
    assert reads[0].slowest_bit == 5
    assert reads[0].time == pytest.approx(13.0e-9, abs=1e-12)


@pytest.mark.parametrize("rising", [True, False])
def test_both_read_orders(rising):
    # Serpentine order reads 0x00 then 0xff in one direction and 0xff then 0x00
    # in the other, so every bit rises in one and falls in the other.
    print(f"every bit {'rising' if rising else 'falling'}")
    time, clk = trace()
    dout = [ramp(time, 24e-9 + bit * 0.1e-9, rising) for bit in range(8)]
    worst = worst_wake_read(wake_reads(time, clk, dout, [10e-9], VDD))
    assert worst.slowest_bit == 7
    assert worst.time == pytest.approx(24.7e-9 + 50e-12 - 10.05e-9, abs=1e-12)


@pytest.mark.parametrize("order", [[10e-9, 40e-9], [40e-9, 10e-9]])
def test_unequal_wake_times_worst_wins(order):
    # The read requested at 10 ns takes 12 ns, the one at 40 ns takes 14 ns.
    print(f"two wake reads, requests in order {order}")
    time, clk = trace(80e-9)
    dout = []
    for bit in range(8):
        first = ramp(time, 22e-9, rising=True)
        second = ramp(time, 54e-9, rising=False)
        dout.append(np.where(time < 35e-9, first, second))
    reads = wake_reads(time, clk, dout, order, VDD)
    by_request = {round(read.request * 1e9): read.time for read in reads}
    assert by_request[10] == pytest.approx(12.0e-9, abs=1e-12)
    assert by_request[40] == pytest.approx(14.0e-9, abs=1e-12)
    assert worst_wake_read(reads).time == pytest.approx(14.0e-9, abs=1e-12)


@pytest.mark.parametrize("slow", [0, 1])
def test_unequal_wake_times_from_the_data(slow):
    # Same request order, with the slow read (14 ns) first in one case and
    # second in the other; the fast one takes 12 ns.
    print(f"slow read {'first' if slow == 0 else 'second'}")
    time, clk = trace(80e-9)
    starts = [24e-9, 52e-9] if slow == 0 else [22e-9, 54e-9]
    dout = [np.where(time < 35e-9, ramp(time, starts[0], True), ramp(time, starts[1], False))
            for _ in range(8)]
    worst = worst_wake_read(wake_reads(time, clk, dout, [10e-9, 40e-9], VDD))
    assert worst.request == pytest.approx([10e-9, 40e-9][slow])
    assert worst.time == pytest.approx(14.0e-9, abs=1e-12)


def test_glitch_counts_last_crossing():
    print("glitching bit")
    time, clk = trace()
    dout = [ramp(time, 22e-9, True) for _ in range(8)]
    glitch = ramp(time, 21e-9, True) - ramp(time, 21.5e-9, True) + ramp(time, 23e-9, True)
    dout[3] = glitch
    worst = worst_wake_read(wake_reads(time, clk, dout, [10e-9], VDD))
    assert worst.slowest_bit == 3
    assert worst.time == pytest.approx(23.05e-9 - 10.05e-9, abs=1e-12)


def test_bit_without_edge_fails():
    # A flat bit must never read as a zero wake time
    print("bit with no edge")
    time, clk = trace()
    dout = [ramp(time, 22e-9, True) for _ in range(8)]
    dout[6] = np.full_like(time, VDD)
    with pytest.raises(EdgeError, match="DOUT6 has no edge"):
        wake_reads(time, clk, dout, [10e-9], VDD)


def test_late_edge_prints_its_time():
    # A bit 25 ns after its clock edge is past the 20 ns window, and the
    # figure shows it rather than an error
    print("edge past the window")
    time, clk = trace(80e-9)
    dout = [ramp(time, 22e-9, True) for _ in range(8)]
    dout[2] = ramp(time, 35e-9, True) - ramp(time, 50e-9, True)
    worst = worst_wake_read(wake_reads(time, clk, dout, [10e-9], VDD))
    assert worst.slowest_bit == 2
    assert worst.time == pytest.approx(35.05e-9 - 10.05e-9, abs=1e-12)


def test_edge_past_late_limit_fails():
    print("edge past the late limit")
    time, clk = trace(80e-9)
    dout = [ramp(time, 55e-9, True) for _ in range(8)]
    with pytest.raises(EdgeError, match="no edge within"):
        wake_reads(time, clk, dout, [10e-9], VDD)


def test_edge_before_clock_does_not_count():
    print("edge before the clock")
    time, clk = trace()
    dout = [ramp(time, 5e-9, True) for _ in range(8)]
    with pytest.raises(EdgeError, match="DOUT0 has no edge"):
        wake_reads(time, clk, dout, [10e-9], VDD)


def test_bad_inputs_fail():
    print("bad inputs")
    time, clk = trace()
    dout = [ramp(time, 22e-9, True) for _ in range(8)]
    with pytest.raises(EdgeError, match="8 needed"):
        wake_reads(time, clk, dout[:7], [10e-9], VDD)
    with pytest.raises(EdgeError, match="no request"):
        wake_reads(time, clk, dout, [], VDD)
    with pytest.raises(EdgeError, match="no CLK rising edge within"):
        wake_reads(time, clk, dout, [15e-9], VDD)
    with pytest.raises(EdgeError, match="never rises"):
        wake_reads(time, np.zeros_like(time), dout, [10e-9], VDD)
    with pytest.raises(EdgeError, match="no wake read"):
        worst_wake_read([])


def write_trace(path, time, clk, dout):
    columns = [time, clk] + list(dout)
    rows = np.column_stack(columns)
    path.write_text("\n".join(" " + "  ".join(f"{value: .8e}" for value in row) for row in rows) + "\n")
    return str(path)


def test_command_line(tmp_path, capsys):
    print("command line on a wrdata file")
    time, clk = trace()
    dout = [ramp(time, 22e-9 + bit * 0.05e-9, True) for bit in range(8)]
    file = write_trace(tmp_path / "wake.txt", time, clk, dout)
    assert main([file, "--requests", "10e-9", "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    line = [item for item in out.splitlines() if item.startswith("wake_read_ns = ")][0]
    assert float(line.split("=")[1]) == pytest.approx(22.35 + 0.05 - 10.05, abs=1e-3)

    # A file short of a DOUT column fails
    short = write_trace(tmp_path / "short.txt", time, clk, dout[:7])
    assert main([short, "--requests", "10e-9", "--vdd", "1.8"]) == 1
    assert "9 needed" in capsys.readouterr().err
    assert main([str(tmp_path / "absent.txt"), "--requests", "10e-9", "--vdd", "1.8"]) == 1
    assert main([file, "--requests", "ten", "--vdd", "1.8"]) == 1
