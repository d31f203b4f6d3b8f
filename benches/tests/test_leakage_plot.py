"""Tests of the leakage plot's readers"""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "scripts"))
import leakage_plot  # noqa: E402

PARAMS = """# test parameters
supply_v 1.8
vret_low_v 0.5
vret_high_v 0.6
# leak temperature ...
leak 27 1e-10 0 5e-11 0 -4e-11 5e-11 0 -3e-11 5e-11
recovery 0.01 1e-7
"""

RECORD = """# test record
low  leakage tt temp=27.0 vdd=1.8: rails_active_nw=3.2, rails_drowsy_nw=-0.32, bitline_leak_nw=1.6
high leakage_high tt temp=27.0: rails_active_nw=3.2, rails_drowsy_nw=-0.3, bitline_leak_nw=1.6
"""


def test_model_curves_scale_one_row_to_the_array(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(PARAMS)
    curves = leakage_plot.model_curves(*leakage_plot.read_params(path))
    assert curves["awake"][0] == pytest.approx(16 * 1e-10 * 1.8 * 1e9)
    assert curves["low"][0] == pytest.approx(16 * -4e-11 * 0.5 * 1e9)
    assert curves["high"][0] == pytest.approx(16 * -3e-11 * 0.6 * 1e9)
    assert curves["bitline"][0] == pytest.approx(16 * 5e-11 * 1.8 * 1e9)


def test_record_points_by_level(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(RECORD)
    points = leakage_plot.read_record(path)
    assert points["low"][27.0]["rails_drowsy_nw"] == -0.32
    assert points["high"][27.0]["rails_drowsy_nw"] == -0.3


@pytest.mark.parametrize("text", ["", "supply_v 1.8\nleak 27 1 2\n", PARAMS.replace("vret_high_v 0.6\n", ""),
                                  PARAMS.replace("leak 27 1e-10", "leak 27 x")])
def test_garbled_params_fail(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        leakage_plot.read_params(path)


@pytest.mark.parametrize("text", ["", RECORD.splitlines()[1] + "\n", RECORD.replace("rails_drowsy_nw=-0.32, ", ""),
                                  RECORD + "middle leakage tt temp=0: rails_active_nw=1\n"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        leakage_plot.read_record(path)
