"""Sleep power record tests"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent.parent / "scripts"))
import sleep_power  # noqa: E402

BLOCKS = {name: 1.0 for name in sleep_power.BLOCKS}


def write_run(out, bench, corner, temperature, power, total=100.0):
    run_dir = out / "spec" / bench / f"{corner}_temp_{temperature:.1f}"
    run_dir.mkdir(parents=True)
    figures = dict(BLOCKS, total_na=total, power_nw=power)
    text = "\n".join(f"{name} = {value:g}" for name, value in figures.items())
    (run_dir / "run.log").write_text(f"Circuit: * standby\n{text}\n")


def runs_dir(out, on, off, corner="tt"):
    for temperature, power in on:
        write_run(out, "standby", corner, temperature, power)
    for temperature, power in off:
        write_run(out, "standby_off", corner, temperature, power)
    return out


def test_crossing_is_interpolated(tmp_path):
    print("retention on costs 100 nW flat, off grows from 20 to 220 nW: cross at 40 C")
    out = runs_dir(tmp_path, [(0, 100), (27, 100), (70, 100)], [(0, 20), (27, 74), (70, 160)])
    record = sleep_power.record(sleep_power.read_runs(out))
    assert "the modes cross near 40 C; retention off costs less below it, retention on above it" in record
    assert "tt            0            100.0              20.0  off" in record


def test_crossing_in_the_other_direction(tmp_path):
    print("retention on cheaper when cold, off when hot")
    out = runs_dir(tmp_path, [(0, 10), (27, 60), (70, 200)], [(0, 50), (27, 50), (70, 50)])
    record = sleep_power.record(sleep_power.read_runs(out))
    assert "the modes cross near 22 C; retention on costs less below it, retention off above it" in record


@pytest.mark.parametrize("order", [(300, 20), (20, 300)])
def test_no_crossing(tmp_path, order):
    print(f"one mode cheaper everywhere, on={order[0]} off={order[1]}")
    on = [(t, order[0]) for t in (0, 27, 70)]
    off = [(t, order[1]) for t in (0, 27, 70)]
    record = sleep_power.record(sleep_power.read_runs(runs_dir(tmp_path, on, off)))
    mode = "off" if order[0] > order[1] else "on"
    assert f"tt: retention {mode} costs less at every temperature run" in record


def test_missing_mode_fails(tmp_path):
    print("a corner run in one mode only")
    out = runs_dir(tmp_path, [(0, 100), (27, 100)], [(0, 20)])
    with pytest.raises(sleep_power.RecordError):
        sleep_power.record(sleep_power.read_runs(out))


def test_garbled_figure_fails(tmp_path):
    print("a figure that is not a number")
    out = runs_dir(tmp_path, [(0, 100)], [(0, 20)])
    log = out / "spec" / "standby" / "tt_temp_0.0" / "run.log"
    log.write_text(log.read_text().replace("power_nw = 100", "power_nw = abc"))
    with pytest.raises(sleep_power.RecordError):
        sleep_power.read_runs(out)


def test_missing_block_fails(tmp_path):
    print("a run without the header's current")
    out = runs_dir(tmp_path, [(0, 100)], [(0, 20)])
    log = out / "spec" / "standby_off" / "tt_temp_0.0" / "run.log"
    log.write_text(log.read_text().replace("header_na = 1\n", ""))
    with pytest.raises(sleep_power.RecordError):
        sleep_power.record(sleep_power.read_runs(out))


def test_empty_input_fails(tmp_path):
    print("no run at all")
    assert sleep_power.main([str(tmp_path)]) == 1


def test_crashed_run_fails(tmp_path):
    print("a run folder whose deck printed nothing")
    out = runs_dir(tmp_path, [(0, 100)], [(0, 20)])
    (out / "spec" / "standby" / "tt_temp_0.0" / "run.log").write_text("Error: no convergence\n")
    with pytest.raises(sleep_power.RecordError):
        sleep_power.read_runs(out)


def test_split_of_each_run(tmp_path):
    print("standby runs at two crossings, split printed a line each")
    for corner in ("ss_cold_hivdd", "ff_hot_lovdd"):
        run_dir = tmp_path / "spec" / "standby" / corner
        run_dir.mkdir(parents=True)
        figures = dict(BLOCKS, total_na=12.5, power_nw=20.0)
        (run_dir / "run.log").write_text("\n".join(f"{name} = {value:g}" for name, value in figures.items()))
    text = sleep_power.block_split(tmp_path)
    assert text.count("\n") == 2
    assert text.startswith("standby ff_hot_lovdd nA: total 12.500, generator 1.000")


def test_split_without_runs_fails(tmp_path):
    print("no standby folder at all")
    assert sleep_power.main([str(tmp_path), "--split"]) == 1
