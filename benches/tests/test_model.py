"""Model parameter file tests in Icarus."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
SOURCES = ["model/islandretentionram.sv", "rtl/drowsy_ctrl.sv", "model/tb_model.sv"]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "tb_model.vvp"
    print("compiling the model and its short stimulus")
    subprocess.run(["iverilog", "-g2012", "-o", str(path)] + [str(ROOT / s) for s in SOURCES],
                   check=True, cwd=ROOT)
    return path


def run(image, *arguments):
    result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout + result.stderr


def test_built_in_figures_run(image):
    print("no parameter file: the built-in typical figures")
    code, log = run(image)
    assert code == 0, log
    assert "model_read_errors = 0" in log
    assert "FATAL" not in log


def test_missing_file_is_fatal(image, tmp_path):
    code, log = run(image, f"+params={tmp_path / 'none.txt'}")
    assert code != 0
    assert "cannot open parameter file" in log


@pytest.mark.parametrize("line", ["wake_ns 1.2x", "wake_ns", "leak 27 1e-12 2e-12", "recovery 0.01",
                                  "no_such_figure 1.0"])
def test_garbled_line_is_fatal(image, tmp_path, line):
    path = tmp_path / "params.txt"
    path.write_text("# parameters\nv_min_v 0.25\n" + line + "\n")
    code, log = run(image, f"+params={path}")
    assert code != 0
    assert "FATAL" in log


def test_rail_below_v_min_loses_its_bits(image, tmp_path):
    print("V_min above the retention level: every drowsy word reads X")
    path = tmp_path / "params.txt"
    lines = ["v_min_v 0.9", "leak 27 " + " ".join(["1e-12"] * 9), "recovery 0.01 1e-7", "recovery 0.1 2e-6"]
    path.write_text("\n".join(lines) + "\n")
    code, log = run(image, f"+params={path}")
    assert code == 0, log
    errors = [line for line in log.splitlines() if line.startswith("model_read_errors = ")]
    assert errors and int(errors[0].split("=")[1]) > 0


@pytest.fixture(scope="module")
def energy_image(tmp_path_factory):
    path = tmp_path_factory.mktemp("energy") / "tb_energy.vvp"
    print("compiling the model and the energy testbench")
    sources = ["model/islandretentionram.sv", "rtl/drowsy_ctrl.sv", "model/tb_energy.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(path)] + [str(ROOT / s) for s in sources], check=True, cwd=ROOT)
    return path


@pytest.mark.parametrize("drowsy, retention, generator, vddp", [(1, 1, 500e-9, False), (0, 1, 500e-9, True),
                                                                (1, 0, 1e-9, False)])
def test_rest_power_follows_gen_on_and_vddp_en(energy_image, tmp_path, drowsy, retention, generator, vddp):
    print(f"DROWSY_EN {drowsy}, RET_EN {retention}: generator {generator * 1e9:g} nW, VDDP on {vddp}")
    awake = [1e-10, 0.0, 0.0]
    drowsy_row = [0.0, 0.0, 0.0]
    row = awake + drowsy_row + drowsy_row
    lines = ["supply_v 1.8", "generator_low_w 5e-7", "generator_high_w 8e-7", "generator_off_w 1e-9",
             "periphery_asleep_w 2e-9", "vddp_on_w 3e-8", "leak 27 " + " ".join(f"{value:g}" for value in row),
             "recovery 0.01 1e-7", "recovery 0.1 2e-6"]
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    code, log = run(energy_image, f"+params={path}", "+ratio=0.5", "+cycles=200", f"+drowsy={drowsy}",
                    f"+retention={retention}")
    assert code == 0, log
    figures = dict(line.split(" = ") for line in log.splitlines() if " = " in line)
    rows_on_vdd = 16 if drowsy == 0 or retention == 0 else 0
    expected = generator + 2e-9 + (3e-8 if vddp else 0.0) + rows_on_vdd * 1e-10 * 1.8
    assert float(figures["rest_power_nw"]) == pytest.approx(expected * 1e9, rel=1e-6)
    assert int(figures["rest_generator_on"]) == retention
