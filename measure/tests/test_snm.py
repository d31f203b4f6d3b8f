"""Butterfly SNM tests."""

import numpy as np
import pytest

from measure.snm import SnmError, hold_snm, hold_snm_files, main


def step_inverter(threshold):
    """Ideal inverter on a 1 V supply, as exact piecewise-linear points."""
    return np.array([0.0, threshold, threshold, 1.0]), np.array([1.0, 1.0, 0.0, 0.0])


def ramp_inverter(x, threshold, half_width):
    """Inverter on a 1 V supply falling linearly across threshold +- half_width."""
    return np.clip(0.5 - (x - threshold) / (2 * half_width), 0.0, 1.0)


def test_step_inverters_known_lobes():
    # The lobes are the rectangles [0, 0.5] x [0.4, 1] and [0.5, 1] x [0, 0.4], so
    # their largest squares are 0.5 V (Q low) and 0.4 V (Q high).
    print("step inverters, thresholds 0.5 V and 0.4 V")
    q, qb_of_q = step_inverter(0.5)
    qb, q_of_qb = step_inverter(0.4)
    result = hold_snm(q, qb_of_q, qb, q_of_qb)
    assert result.lobe_q_low_v == pytest.approx(0.5, abs=1e-9)
    assert result.lobe_q_high_v == pytest.approx(0.4, abs=1e-9)
    assert result.snm_v == pytest.approx(0.4, abs=1e-9)
    assert result.snm_mv == pytest.approx(400.0, abs=1e-6)


def test_unequal_lobes_in_both_orders():
    # Swapping the two inverters mirrors the butterfly about Q = QB, so the lobes
    # trade places and the smaller one still sets the SNM.
    print("unequal lobes, both inverter orders")
    sweep_a, first = step_inverter(0.5)
    sweep_b, second = step_inverter(0.4)
    forward = hold_snm(sweep_a, first, sweep_b, second)
    backward = hold_snm(sweep_b, second, sweep_a, first)
    assert (forward.lobe_q_low_v, forward.lobe_q_high_v) == pytest.approx((0.5, 0.4))
    assert (backward.lobe_q_low_v, backward.lobe_q_high_v) == pytest.approx((0.4, 0.5))
    assert forward.snm_v == pytest.approx(0.4)
    assert backward.snm_v == pytest.approx(0.4)


def test_smaller_lobe_on_the_other_side():
    print("smaller lobe holding Q low")
    sweep_a, first = step_inverter(0.3)
    sweep_b, second = step_inverter(0.5)
    result = hold_snm(sweep_a, first, sweep_b, second)
    assert result.lobe_q_low_v == pytest.approx(0.3)
    assert result.lobe_q_high_v == pytest.approx(0.5)
    assert result.snm_v == pytest.approx(0.3)


def test_ramp_inverters_known_answer():
    # Two equal inverters falling from 0.4 V to 0.6 V: the square runs from
    # (0, 0.6) to (0.4, 1), so each lobe is 0.4 V.
    print("symmetric ramp inverters")
    x = np.linspace(0.0, 1.0, 1001)
    curve = ramp_inverter(x, 0.5, 0.1)
    result = hold_snm(x, curve, x, curve)
    assert result.lobe_q_low_v == pytest.approx(0.4, abs=1e-9)
    assert result.lobe_q_high_v == pytest.approx(0.4, abs=1e-9)


def test_ramp_inverters_sloped_corner():
    # f2 falls across 0.4..0.6 V and f1 across 0.3..0.5 V. The Q-high square has
    # its lower corner at f2's foot (0.6, 0) and its upper corner on f1's slope,
    # where x = 2.5 - 5 y, so 0.6 + s = 2.5 - 5 s and s = 19/60 V.
    print("asymmetric ramp inverters")
    x = np.linspace(0.0, 1.0, 1201)
    result = hold_snm(x, ramp_inverter(x, 0.5, 0.1), x, ramp_inverter(x, 0.4, 0.1))
    assert result.lobe_q_high_v == pytest.approx(19 / 60, abs=1e-9)
    assert result.snm_v == pytest.approx(19 / 60, abs=1e-9)


def test_one_curve_untransposed_is_wrong():
    # Passing f1 as if it were QB = f1(Q) lays both curves the same way round,
    # which leaves no lobe: the reader must transpose the second sweep itself.
    print("second sweep fed without its transpose")
    x = np.linspace(0.0, 1.0, 1001)
    curve = ramp_inverter(x, 0.5, 0.1)
    right = hold_snm(x, curve, x, curve).snm_v
    wrong = hold_snm(x, curve, curve[::-1], x[::-1]).snm_v
    assert right == pytest.approx(0.4, abs=1e-9)
    assert wrong == pytest.approx(0.0, abs=1e-9)


def test_monostable_cell_has_no_margin():
    # Inverters of gain 0.5 cross once, at (0.5, 0.5); the regions beside the
    # crossing are open to the box, so neither is a lobe.
    print("monostable butterflies")
    x = np.linspace(0.0, 1.0, 101)
    weak = 0.75 - 0.5 * x
    result = hold_snm(x, weak, x, weak)
    assert result.snm_v == 0.0
    assert result.lobe_q_low_v == 0.0
    assert result.lobe_q_high_v == 0.0

    # An inverter stuck low holds only Q low, so the SNM is zero
    sweep, curve = step_inverter(0.5)
    result = hold_snm(sweep, curve, x, np.zeros_like(x))
    assert result.snm_v == 0.0


def test_corner_runs_are_not_lobes():
    # Curves that cross just inside the corners leave small open runs at the
    # ends of the range; the lobes between the crossings still count. The
    # square runs from (0.01, 0.6) on f1 to (0.4, 0.99) on f2.
    print("stable points inside the range")
    x = np.linspace(0.0, 1.0, 1001)
    curve = 0.98 * ramp_inverter(x, 0.5, 0.1) + 0.01
    result = hold_snm(x, curve, x, curve)
    assert result.lobe_q_low_v == pytest.approx(result.lobe_q_high_v)
    assert result.snm_v == pytest.approx(0.39, abs=1e-9)


def test_stable_point_just_past_the_sweep():
    # Leakage can lift QB 0.5 mV above the rail, so the corner where the curves
    # meet lies just outside the swept range; the lobe still counts.
    print("stable point 0.5 mV past the sweep")
    x = np.linspace(0.0, 1.0, 1001)
    curve = ramp_inverter(x, 0.5, 0.1) + 0.0005
    result = hold_snm(x, curve, x, curve)
    assert result.snm_v == pytest.approx(0.4, abs=1e-3)


def test_bad_curves_fail():
    print("bad curves")
    with pytest.raises(SnmError, match="one length"):
        hold_snm([0, 1, 2], [1, 0], [0, 1, 2], [1, 0, 0])
    with pytest.raises(SnmError, match="at least 3"):
        hold_snm([0, 1], [1, 0], [0, 1], [1, 0])
    with pytest.raises(SnmError, match="not finite"):
        hold_snm([0, 0.5, 1], [1, np.nan, 0], [0, 0.5, 1], [1, 0.5, 0])
    with pytest.raises(SnmError, match="not a falling"):
        hold_snm([0, 0.5, 1], [0, 0.5, 1], [0, 0.5, 1], [1, 0.5, 0])


def write_sweep(path, sweep, response):
    lines = [f" {a: .8e}  {b: .8e} " for a, b in zip(sweep, response)]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_files_and_command_line(tmp_path, capsys):
    # 1 mV steps, as the snm bench sweeps
    print("wrdata files through the command line")
    x = np.round(np.arange(0.0, 1.0005, 0.001), 6)
    q_file = write_sweep(tmp_path / "q.txt", x, ramp_inverter(x, 0.5, 0.1))
    qb_file = write_sweep(tmp_path / "qb.txt", x, ramp_inverter(x, 0.4, 0.1))
    result = hold_snm_files(q_file, qb_file)
    assert result.snm_mv == pytest.approx(1000 * 19 / 60, abs=1.0)
    capsys.readouterr()
    assert main([q_file, qb_file]) == 0
    out = capsys.readouterr().out
    assert out.startswith("hold_snm_mv = ")
    value = float(out.splitlines()[0].split("=")[1])
    assert value == pytest.approx(1000 * 19 / 60, abs=1.0)

    # Giving the files in the other order mirrors the butterfly
    assert hold_snm_files(qb_file, q_file).snm_mv == pytest.approx(result.snm_mv)


def test_missing_or_garbled_files_fail(tmp_path, capsys):
    print("missing and garbled files")
    x = np.linspace(0.0, 1.0, 11)
    good = write_sweep(tmp_path / "good.txt", x, ramp_inverter(x, 0.5, 0.1))
    assert main([good, str(tmp_path / "absent.txt")]) == 1
    assert "no such wrdata file" in capsys.readouterr().err
    (tmp_path / "garbled.txt").write_text(" 0.0 1.0\n 0.1 \n")
    assert main([good, str(tmp_path / "garbled.txt")]) == 1
    assert "columns" in capsys.readouterr().err
    (tmp_path / "empty.txt").write_text("")
    assert main([str(tmp_path / "empty.txt"), good]) == 1
    assert "empty" in capsys.readouterr().err
