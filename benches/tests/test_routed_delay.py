"""Tests of the routed delay record reader"""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "scripts"))
import routed_delay  # noqa: E402

RECORD = """# test record
output          slow max     slow min      fast max     fast min   typical max  typical min
awake[0]           1.226        1.054         0.432        0.383         0.639        0.577
d[5]               1.200        1.087         0.449        0.395         0.660        0.595

worst slack (ns)               slow              fast           typical
setup, all                    0.052             0.371             0.370
"""


def test_largest_delay_of_each_corner(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(RECORD)
    assert routed_delay.routed_delays(path) == {"slow": 1.226, "fast": 0.449, "typical": 0.660}


def test_rows_in_either_order(tmp_path):
    lines = RECORD.splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    path = tmp_path / "record.txt"
    path.write_text("\n".join(lines) + "\n")
    assert routed_delay.routed_delays(path)["slow"] == 1.226


@pytest.mark.parametrize("text", ["", RECORD.replace("slow max", "worst max"), RECORD.replace("0.432", "x"),
                                  RECORD.replace(" 0.577", ""), RECORD.split("awake")[0]])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        routed_delay.routed_delays(path)
