"""Model parameter fit tests."""

import math

import numpy as np
import pytest

from measure.model_fit import (
    LEAK_COLUMNS, FitError, error_pct, generator_capacitance, hold_knee, read_figures, read_params,
    recovery_table, write_params,
)


def shared_peak(rail, rows, row, vdd, before):
    return (rail * before + rows * row * vdd) / (rail + rows * row)


def test_generator_capacitance_known_answer():
    print("16 rows of 64 fF dropped from 1.8 V onto 10 pF at 0.5 V")
    peak = shared_peak(10e-12, 16, 64e-15, 1.8, 0.5)
    assert generator_capacitance(16, 64e-15, 1.8, 0.5, peak) == pytest.approx(10e-12, rel=1e-9)


def test_generator_capacitance_follows_row_capacitance():
    print("a row capacitance twice as large gives a rail twice as large")
    peak = shared_peak(10e-12, 16, 64e-15, 1.8, 0.5)
    assert generator_capacitance(16, 128e-15, 1.8, 0.5, peak) == pytest.approx(20e-12, rel=1e-9)


@pytest.mark.parametrize("before, peak", [(0.5, 0.5), (0.5, 0.45), (0.5, 1.9)])
def test_generator_capacitance_rejects_no_rise(before, peak):
    with pytest.raises(FitError):
        generator_capacitance(16, 64e-15, 1.8, before, peak)


def ramp(current, capacitance, start_excess=0.13, level=0.5, step=1e-9):
    """Rail that jumps and then falls at a constant current to its level."""
    times = np.arange(0, 2e-6, step)
    excess = np.maximum(start_excess - current / capacitance * times, 0.0)
    times = np.concatenate(([-10e-9], times))
    excess = np.concatenate(([0.0], excess))
    return times, level + excess


def test_recovery_table_constant_current():
    print("a rail falling at 2 uA on 10 pF gives 2 uA at every excess")
    times, volts = ramp(2e-6, 10e-12)
    table = recovery_table(times, volts, 0.5, 10e-12, (0.12, 0.08, 0.04, 0.02, 0.01))
    assert [round(excess, 4) for excess, _ in table] == [0.015, 0.03, 0.06, 0.1]
    for _, current in table:
        assert current == pytest.approx(2e-6, rel=1e-3)


def test_recovery_table_follows_capacitance():
    times, volts = ramp(2e-6, 10e-12)
    table = recovery_table(times, volts, 0.5, 20e-12, (0.12, 0.08, 0.04))
    for _, current in table:
        assert current == pytest.approx(4e-6, rel=1e-3)


def test_recovery_table_exponential_slope():
    print("an exponential recovery gives C * excess / tau, to within the chord's error")
    times = np.linspace(0, 5e-6, 50001)
    tau = 0.5e-6
    volts = 0.5 + 0.1 * np.exp(-times / tau)
    table = recovery_table(times, volts, 0.5, 10e-12, (0.08, 0.07, 0.06, 0.05))
    for excess, current in table:
        assert current == pytest.approx(10e-12 * excess / tau, rel=0.01)


def test_recovery_table_needs_the_rail_to_return():
    times, volts = ramp(2e-6, 10e-12)
    with pytest.raises(FitError):
        recovery_table(times[:30], volts[:30], 0.5, 10e-12, (0.12, 0.08, 0.04))


@pytest.mark.parametrize("damage", ["nan", "time", "short"])
def test_recovery_table_rejects_garbled_waveforms(damage):
    times, volts = ramp(2e-6, 10e-12)
    if damage == "nan":
        volts[100] = math.nan
    elif damage == "time":
        times[50], times[51] = times[51], times[50]
    else:
        times, volts = times[:2], volts[:2]
    with pytest.raises(FitError):
        recovery_table(times, volts, 0.5, 10e-12, (0.12, 0.08, 0.04))


def knee_curve(rails):
    return [70.0 if rail <= 0.25 else 70.0 + 500.0 * (rail - 0.25) for rail in rails]


def test_hold_knee_known_answer():
    print("SNM 70 mV held by leakage, rising 0.5 mV per mV above 0.25 V: knee at 0.25 V")
    rails = [0.0, 0.1, 0.2, 0.4, 0.5]
    assert hold_knee(rails, knee_curve(rails)) == pytest.approx(0.25, abs=1e-9)


def test_hold_knee_in_either_order():
    rails = [0.0, 0.1, 0.2, 0.4, 0.5]
    forward = hold_knee(rails, knee_curve(rails))
    backward = hold_knee(rails[::-1], knee_curve(rails)[::-1])
    assert forward == backward


def test_hold_knee_catches_a_steeper_curve():
    rails = [0.0, 0.4, 0.5]
    doubled = [70.0, 70.0 + 2 * 75.0, 70.0 + 2 * 125.0]
    assert hold_knee(rails, doubled) == pytest.approx(0.25, abs=1e-9)
    assert hold_knee(rails, [70.0, 145.0, 170.0]) == pytest.approx(0.5 - 100.0 / 250.0, abs=1e-9)


@pytest.mark.parametrize("rails, snm", [
    ([0.1, 0.4, 0.5], [70.0, 145.0, 195.0]),
    ([0.0, 0.4, 0.5], [70.0, 195.0, 145.0]),
    ([0.0, 0.5], [70.0, 195.0]),
    ([0.0, 0.4, 0.5], [70.0, math.nan, 195.0]),
])
def test_hold_knee_rejects_bad_sweeps(rails, snm):
    with pytest.raises(FitError):
        hold_knee(rails, snm)


def test_read_figures_takes_the_last_value():
    log = "a = 1\nnoise\nb = 2.5e-9\na = 3\n"
    assert read_figures(log, ("a", "b")) == {"a": 3.0, "b": 2.5e-9}


@pytest.mark.parametrize("log", ["a = 1\n", "a = 1\nb = abc\n", "a = 1\nb = nan\n"])
def test_read_figures_rejects_missing_or_garbled(log):
    with pytest.raises(FitError):
        read_figures(log, ("a", "b"))


def test_error_pct_sign_and_size():
    assert error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert error_pct(0.5, 1.0) == pytest.approx(-50.0)
    assert error_pct(-0.5, -1.0) == pytest.approx(50.0)
    with pytest.raises(FitError):
        error_pct(1.0, 0.0)


def test_params_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    leakage = {27.0: [1e-12 * (i + 1) for i in range(len(LEAK_COLUMNS))], 0.0: [-1e-13] * len(LEAK_COLUMNS)}
    write_params(path, {"wake_ns": 1.25, "v_min_v": 0.26}, leakage, [(0.01, 1e-7), (0.05, 4e-6)], notes=("test",))
    scalars, leak, recovery = read_params(path)
    assert scalars == pytest.approx({"wake_ns": 1.25, "v_min_v": 0.26})
    assert sorted(leak) == [0.0, 27.0]
    assert leak[27.0] == pytest.approx(leakage[27.0])
    assert recovery == [pytest.approx((0.01, 1e-7)), pytest.approx((0.05, 4e-6))]


@pytest.mark.parametrize("line", ["wake_ns 1.2x", "leak 27 1 2 3", "recovery 0.01", "wake_ns"])
def test_params_reject_garbled_lines(tmp_path, line):
    path = tmp_path / "params.txt"
    path.write_text("v_min_v 0.25\n" + line + "\n")
    with pytest.raises(FitError):
        read_params(path)
