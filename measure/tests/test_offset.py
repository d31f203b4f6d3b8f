# Offset bisection tests

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "measure"))

from offset import OffsetError, Unresolved, bisect_offset, check_log, logic_level, read_figure, read_printed  # noqa: E402

TOLERANCE_MV = 0.05


def comparator(offset_mv):
    return lambda input_mv: input_mv > offset_mv


@pytest.mark.parametrize("offset_mv", [3.7, -12.5, 0.4])
def test_known_offset_found(offset_mv):
    print(f"bisecting a comparator with {offset_mv} mV offset")
    found = bisect_offset(comparator(offset_mv), -120.0, 120.0, TOLERANCE_MV)
    assert abs(found - offset_mv) <= TOLERANCE_MV


def test_factor_and_sign_are_resolved():
    found = bisect_offset(comparator(2.0), -120.0, 120.0, TOLERANCE_MV)
    assert abs(found - 4.0) > 1.0
    assert abs(found + 2.0) > 1.0


@pytest.mark.parametrize("level", [True, False])
def test_decision_that_never_flips_fails(level):
    with pytest.raises(OffsetError, match="never flips"):
        bisect_offset(lambda input_mv: level, -120.0, 120.0, TOLERANCE_MV)


def test_offset_outside_range_fails():
    with pytest.raises(OffsetError, match="never flips"):
        bisect_offset(comparator(150.0), -120.0, 120.0, TOLERANCE_MV)


def test_inverted_decision_fails():
    with pytest.raises(OffsetError, match="inverted"):
        bisect_offset(lambda input_mv: input_mv < 5.0, -120.0, 120.0, TOLERANCE_MV)


def metastable_comparator(offset_mv, window_mv):
    def decide(input_mv):
        if abs(input_mv - offset_mv) < window_mv:
            raise Unresolved("output between the rails")
        return input_mv > offset_mv

    return decide


def test_unresolved_decision_near_offset_is_taken():
    found = bisect_offset(metastable_comparator(-7.3, 0.01), -120.0, 120.0, 0.001, unresolved_span=0.25)
    assert abs(found + 7.3) <= 0.01


def test_unresolved_decision_in_wide_bracket_fails():
    with pytest.raises(Unresolved):
        bisect_offset(metastable_comparator(-7.3, 20.0), -120.0, 120.0, TOLERANCE_MV, unresolved_span=0.25)


def test_unresolved_end_point_fails():
    with pytest.raises(Unresolved):
        bisect_offset(metastable_comparator(110.0, 15.0), -120.0, 120.0, TOLERANCE_MV, unresolved_span=0.25)


def test_figure_is_read():
    log = "dout_v                =  1.2e+00\nsome line\ndout_v = 1.79\n"
    assert read_figure(log, "dout_v") == pytest.approx(1.79)


@pytest.mark.parametrize("log", ["", "dout_v = 1.2.3\n", "dout_v = nan\n", "dout = 1.8\n", "dout_v =\n"])
def test_garbled_figure_fails(log):
    with pytest.raises(OffsetError):
        read_figure(log, "dout_v")


def test_printed_figures_leave_out_missing_and_garbled():
    log = "bit_errors = 16\nread_access_ns = 0\nsplit_at_sae_mv = 179.786\nbit_errors = 0\nvret_mv = nan\n"
    assert read_printed(log, ("read_access_ns", "bit_errors", "split_at_sae_mv", "vret_mv", "absent")) == {
        "read_access_ns": "0", "bit_errors": "0", "split_at_sae_mv": "179.786"}


def test_unresolved_output_fails():
    assert logic_level(1.75, 1.8) is True
    assert logic_level(0.02, 1.8) is False
    with pytest.raises(OffsetError, match="neither"):
        logic_level(0.9, 1.8)


def test_simulator_error_fails():
    with pytest.raises(OffsetError):
        check_log("doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(OffsetError):
        check_log("Error: no such vector dout_end\n")


FAKE_SIMULATOR = """\
#!{python}
import re, sys
print("ngspice fake", flush=True)
for line in sys.stdin:
    if line.startswith("quit"):
        break
    if line.startswith("echo "):
        text = line[5:].strip().strip('"')
        print(re.sub(r"\\$&[a-z_]+", {answer!r}, text), flush=True)
"""


def run_bench(tmp_path, answer):
    return run_with_simulator(tmp_path, FAKE_SIMULATOR.format(python=sys.executable, answer=answer))


def run_with_simulator(tmp_path, script):
    simulator = tmp_path / "fake_ngspice"
    simulator.write_text(script)
    simulator.chmod(0o755)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    environment = dict(
        os.environ,
        NGSPICE=str(simulator),
        SIGNOFF_HEADER=str(tmp_path / "header.spice"),
        SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
        SIGNOFF_DIR=str(tmp_path),
        SIGNOFF_VDD="1.8",
    )
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "sa_offset.py")],
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


@pytest.mark.parametrize("answer", ["1.8.0", "garbled", "0.9"])
def test_bench_fails_on_garbled_output(tmp_path, answer):
    print(f"running the bench on a simulator that answers {answer}")
    result = run_bench(tmp_path, answer)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_bench_fails_when_decision_never_flips(tmp_path):
    result = run_bench(tmp_path, "1.8")
    assert result.returncode != 0
    assert "never flips" in result.stderr
    assert "offset_mv" not in result.stdout


# a simulator whose comparator decides on BL - BLB as set by the bench's bitline drivers
OFFSET_SIMULATOR = """\
#!{python}
import re, sys
print("ngspice fake", flush=True)
level = {{}}
for line in sys.stdin:
    if line.startswith("quit"):
        break
    drive = re.match(r"alter @(vblb?)\\[pwl\\] = \\[(.*)\\]", line)
    if drive:
        level[drive.group(1)] = float(drive.group(2).split()[-1])
        continue
    if line.startswith("echo "):
        text = line[5:].strip().strip('"')
        if "vbl" in level and "vblb" in level:
            split_mv = 1000 * (level["vbl"] - level["vblb"])
            dout = 1.8 if split_mv > {offset_mv!r} else 0.0
            text = text.replace("$&dout_end", repr(dout)).replace("$&split", repr(split_mv))
        print(text, flush=True)
"""


@pytest.mark.parametrize("offset_mv", [3.7, -12.5])
def test_bench_reports_the_simulated_offset(tmp_path, offset_mv):
    print(f"running the bench on a comparator with {offset_mv} mV offset on BL - BLB")
    result = run_with_simulator(tmp_path, OFFSET_SIMULATOR.format(python=sys.executable, offset_mv=offset_mv))
    assert result.returncode == 0, result.stderr
    found = read_figure(result.stdout, "offset_mv")
    assert abs(found - offset_mv) <= 0.1
    assert read_figure(result.stdout, "abs_offset_mv") == pytest.approx(abs(found), abs=1e-3)
