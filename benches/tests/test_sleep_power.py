"""Sleep power record tests"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent.parent / "scripts"))
import sleep_power  # noqa: E402

BLOCKS = {name: 1.0 for name in sleep_power.BLOCKS}


def line(bench, corner, temperature, power, total=100.0):
    figures = dict(BLOCKS, total_na=total, power_nw=power)
    text = ", ".join(f"{name}={value:g}" for name, value in figures.items())
    return f"{bench} {corner} temp={temperature:.1f}: {text}"


def runs_text(on, off, corner="tt"):
    lines = [line("standby", corner, t, p) for t, p in on]
    lines += [line("standby_off", corner, t, p) for t, p in off]
    return "\n".join(["== some progress line"] + lines) + "\n"


def test_crossing_is_interpolated():
    print("retention on costs 100 nW flat, off grows from 20 to 220 nW: cross at 40 C")
    text = runs_text([(0, 100), (27, 100), (70, 100)], [(0, 20), (27, 74), (70, 160)])
    record = sleep_power.record(sleep_power.read_runs(text))
    assert "the modes cross near 40 C; retention off costs less below it, retention on above it" in record
    assert "tt            0            100.0              20.0  off" in record


def test_crossing_in_the_other_direction():
    print("retention on cheaper when cold, off when hot")
    text = runs_text([(0, 10), (27, 60), (70, 200)], [(0, 50), (27, 50), (70, 50)])
    record = sleep_power.record(sleep_power.read_runs(text))
    assert "the modes cross near 22 C; retention on costs less below it, retention off above it" in record


@pytest.mark.parametrize("order", [(300, 20), (20, 300)])
def test_no_crossing(order):
    print(f"one mode cheaper everywhere, on={order[0]} off={order[1]}")
    on = [(t, order[0]) for t in (0, 27, 70)]
    off = [(t, order[1]) for t in (0, 27, 70)]
    record = sleep_power.record(sleep_power.read_runs(runs_text(on, off)))
    mode = "off" if order[0] > order[1] else "on"
    assert f"tt: retention {mode} costs less at every temperature run" in record


def test_missing_mode_fails():
    print("a corner run in one mode only")
    text = runs_text([(0, 100), (27, 100)], [(0, 20)])
    with pytest.raises(sleep_power.RecordError):
        sleep_power.record(sleep_power.read_runs(text))


def test_garbled_figure_fails():
    print("a figure that is not a number")
    text = runs_text([(0, 100)], [(0, 20)]).replace("power_nw=100", "power_nw=abc")
    with pytest.raises(sleep_power.RecordError):
        sleep_power.read_runs(text)


def test_missing_block_fails():
    print("a run without the header's current")
    text = runs_text([(0, 100)], [(0, 20)]).replace("header_na=1, ", "")
    with pytest.raises(sleep_power.RecordError):
        sleep_power.record(sleep_power.read_runs(text))


def test_empty_input_fails(tmp_path):
    print("no run at all")
    path = tmp_path / "runs.txt"
    path.write_text("signoff sim: nothing ran\n")
    assert sleep_power.main([str(path)]) == 1
