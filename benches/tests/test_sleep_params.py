"""Sleep figures for the model's parameters"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
import sleep_params  # noqa: E402
from measure.model_fit import FitError, read_params  # noqa: E402

RECORD = ROOT / "tests" / "cases" / "sleep_record_small.txt"
BITLINE = 5e-11


def params_text(temperature=27.0, supply=1.8):
    row = ["1e-10", "5e-13", f"{BITLINE:g}", "2e-15", "-4e-11", f"{BITLINE:g}", "2e-15", "-3e-11", f"{BITLINE:g}"]
    lines = [f"temperature {temperature:g}", f"supply_v {supply:g}", "vref_v 1.2",
             f"leak {temperature:g} " + " ".join(row), "recovery 0.01 1e-7", "recovery 0.1 2e-6"]
    return "\n".join(lines) + "\n"


def test_record_reads_every_run():
    print("the small record: two corners in both modes")
    runs = sleep_params.read_record(RECORD.read_text())
    assert set(runs) == {("on", "tt", 27.0), ("off", "tt", 27.0), ("on", "ff_hot", 70.0), ("off", "ff_hot", 70.0)}
    assert runs[("on", "tt", 27.0)]["slices_vdd"] == 1.5
    assert runs[("off", "ff_hot", 70.0)]["slices_vddp"] == -1.0


def test_figures_at_tt():
    print("generator off from the retention off run, periphery less the rows' bitlines from the on run")
    runs = sleep_params.read_record(RECORD.read_text())
    figures = sleep_params.sleep_params(runs, "tt", {"temperature": 27.0, "supply_v": 1.8, "vref_v": 1.2},
                                        {27.0: [0, 0, BITLINE, 0, 0, BITLINE, 0, 0, BITLINE]})
    assert figures["generator_off_w"] == pytest.approx((1.8 * 0.2 + 1.2 * 0.1) * 1e-9)
    periphery_a = (0.4 + 0.01 + 1.5 + 0.03) * 1e-9 - 16 * BITLINE
    assert figures["periphery_asleep_w"] == pytest.approx(1.8 * periphery_a)


def test_appended_file_reads_back(tmp_path):
    print("the bench's file with the two figures appended")
    bench = tmp_path / "bench_params.txt"
    bench.write_text(params_text(70.0, 1.98))
    out = tmp_path / "model_params.txt"
    assert sleep_params.main([str(RECORD), str(bench), "--corner", "ff_hot", "--out", str(out)]) == 0
    scalars, _, _ = read_params(out)
    assert scalars["generator_off_w"] == pytest.approx((1.98 * 2.0 + 1.2 * 0.5) * 1e-9)
    assert out.read_text().startswith(bench.read_text())


def test_missing_corner_fails(tmp_path):
    print("a corner that the record does not hold")
    bench = tmp_path / "bench_params.txt"
    bench.write_text(params_text())
    with pytest.raises(FitError, match="no run with retention"):
        sleep_params.main([str(RECORD), str(bench), "--corner", "ss_cold", "--out", str(tmp_path / "out.txt")])


def test_missing_temperature_fails():
    print("the parameter file at a temperature that the record does not hold")
    runs = sleep_params.read_record(RECORD.read_text())
    with pytest.raises(FitError, match="35 C"):
        sleep_params.sleep_params(runs, "tt", {"temperature": 35.0, "supply_v": 1.8, "vref_v": 1.2},
                                  {35.0: [0.0] * 9})


def test_missing_record_fails(tmp_path):
    print("no record at all")
    bench = tmp_path / "bench_params.txt"
    bench.write_text(params_text())
    with pytest.raises(FitError, match="missing"):
        sleep_params.main([str(tmp_path / "none.txt"), str(bench), "--corner", "tt", "--out", str(tmp_path / "o")])


@pytest.mark.parametrize("damage", [("slices_vdd 1.500", "slices_vdd 1.5x"), ("header 0.030, ", "header, "),
                                    ("retention on  tt 27 C", "retention on tt 27C")])
def test_garbled_block_line_fails(damage):
    print(f"a block line with {damage[1]!r}")
    text = RECORD.read_text().replace(*damage)
    with pytest.raises(FitError, match="cannot read"):
        sleep_params.read_record(text)


def test_missing_block_fails():
    print("a run without the header's current")
    runs = sleep_params.read_record(RECORD.read_text().replace("header 0.030, ", ""))
    with pytest.raises(FitError, match="lacks header"):
        sleep_params.sleep_params(runs, "tt", {"temperature": 27.0, "supply_v": 1.8, "vref_v": 1.2},
                                  {27.0: [0.0] * 9})


def test_no_block_section_fails():
    print("a record without its block section")
    text = RECORD.read_text().replace("current by block", "currents")
    with pytest.raises(FitError, match="section"):
        sleep_params.read_record(text)


def test_figures_already_present_fail():
    print("a parameter file that already holds the sleep figures")
    runs = sleep_params.read_record(RECORD.read_text())
    with pytest.raises(FitError, match="already"):
        sleep_params.sleep_params(runs, "tt", {"temperature": 27.0, "supply_v": 1.8, "vref_v": 1.2,
                                               "generator_off_w": 1e-9}, {27.0: [0.0] * 9})
