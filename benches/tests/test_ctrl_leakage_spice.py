"""Controller netlist to SPICE tests"""

import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import ctrl_leakage_spice as spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "ctrl_leakage_spice_tiny.v"
DEF = CASES / "ctrl_leakage_spice_tiny.def"


@pytest.fixture(scope="module")
def kit():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    subcircuits = spice.read_subcircuits(pathlib.Path(pdk) / spice.CELL_SPICE)
    directions = spice.read_lef_directions(pathlib.Path(pdk) / spice.CELL_LEF)
    return pdk, subcircuits, directions


def convert(kit, netlist=NETLIST, def_path=DEF):
    _, subcircuits, directions = kit
    return spice.convert(netlist, def_path, subcircuits, directions)


def test_cells_follow_the_kit_pin_order(kit):
    print("each cell is an X line in its subcircuit's pin order, rails on vdd and 0")
    lines, _, _, summary = convert(kit)
    assert "x02 asleep_1 0 0 vdd vdd awake_1 sky130_fd_sc_hd__inv_1" in lines
    assert "x03 sleep addr_1 0 0 vdd vdd n01 sky130_fd_sc_hd__nand2_1" in lines
    assert "xasleep_1___DFF_PN0 clk n01 rst_n 0 0 vdd vdd asleep_1 sky130_fd_sc_hd__dfrtp_1" in lines
    assert summary["cells"] == 6
    assert summary["module"] == "drowsy_ctrl"


def test_open_output_gets_its_own_node(kit):
    print("the tie cell's unused LO output floats on a node of its own")
    lines, _, _, summary = convert(kit)
    tie = [line for line in lines if line.endswith("sky130_fd_sc_hd__conb_1")]
    assert tie == ["xreset_sync_0___DFF_PN0__1 0 0 vdd vdd net1 reset_sync_0___DFF_PN0__1_open_LO "
                   "sky130_fd_sc_hd__conb_1"]
    assert summary["floating"] == 1


def test_physical_cells_from_verilog_and_def(kit):
    print("fill, tap and decap cells are on the rails once each, from the Verilog or the DEF")
    lines, _, _, summary = convert(kit)
    assert summary["physical"] == {"sky130_fd_sc_hd__tapvpwrvgnd_1": 1, "sky130_fd_sc_hd__fill_1": 1,
                                   "sky130_fd_sc_hd__fill_8": 1, "sky130_fd_sc_hd__decap_3": 1}
    assert summary["physical_devices"] == 2
    assert "xTAP_1 0 vdd sky130_fd_sc_hd__tapvpwrvgnd_1" in lines
    assert "xDECAP_1 0 0 vdd vdd sky130_fd_sc_hd__decap_3" in lines
    assert sum("tapvpwrvgnd" in line for line in lines) == 1


def test_inputs_and_flops_held_asleep(kit, tmp_path):
    print("input pins on their sleep levels and the flop's latch set by .ic")
    pdk, _, _ = kit
    conversion = convert(kit)
    corner = spice.Corner("tt", "tt", 1.8, 27.0)
    deck = tmp_path / "run.sp"
    levels, outputs = spice.write_deck(deck, corner, 1, tmp_path / "cells.spice",
                                       pathlib.Path(pdk) / spice.CELL_SPICE, conversion, 3, pdk)
    text = deck.read_text()
    assert "v_clk clk 0 0" in text
    assert "v_rst_n rst_n high 0" in text
    assert "v_ret_en ret_en high 0" in text
    assert "v_addr_1 addr_1 0 0" in text
    assert levels == [1]
    assert ".ic v(xasleep_1___DFF_PN0.a_1108_47#)=1.8 v(xasleep_1___DFF_PN0.a_1283_21#)=0" in text
    assert outputs == [("iso", "iso", 1), ("awake_0", "awake[0]", 0), ("awake_1", "awake[1]", 0)]
    assert "set num_threads=1" in text
    assert "corners/tt.spice" in text
    _, outputs = spice.write_deck(deck, corner, 0, tmp_path / "cells.spice",
                                  pathlib.Path(pdk) / spice.CELL_SPICE, conversion, 3, pdk)
    assert "v_ret_en ret_en 0 0" in deck.read_text()
    assert outputs[1:] == [("awake_0", "awake[0]", 1), ("awake_1", "awake[1]", 1)]


def test_unconnected_input_fails(kit, tmp_path):
    print("an input pin left open stops the conversion")
    netlist = tmp_path / "open.v"
    netlist.write_text(NETLIST.read_text().replace(".B(addr[1]),", ""))
    with pytest.raises(spice.LeakageError, match="input B of sky130_fd_sc_hd__nand2_1 is not connected"):
        convert(kit, netlist)


def test_connected_supply_pin_fails(kit, tmp_path):
    print("a netlist written with power pins is refused")
    netlist = tmp_path / "power.v"
    netlist.write_text(NETLIST.read_text().replace(".Y(awake[0]));", ".Y(awake[0]), .VPWR(vdd));"))
    with pytest.raises(spice.LeakageError, match="supply pin VPWR is connected"):
        convert(kit, netlist)


def test_pin_without_sleep_level_fails(kit, tmp_path):
    print("an input port with no sleep level stops the deck")
    pdk, _, _ = kit
    netlist = tmp_path / "extra.v"
    netlist.write_text(NETLIST.read_text().replace(" input clk;", " input clk;\n input test_mode;"))
    conversion = convert(kit, netlist)
    with pytest.raises(spice.LeakageError, match="no sleep level for input test_mode"):
        spice.write_deck(tmp_path / "run.sp", spice.Corner("tt", "tt", 1.8, 27.0), 1,
                         tmp_path / "cells.spice", pathlib.Path(pdk) / spice.CELL_SPICE, conversion, 3, pdk)


def test_missing_files_fail(kit, tmp_path):
    print("a missing netlist or DEF stops the conversion")
    with pytest.raises(spice.LeakageError, match="none.v is missing"):
        convert(kit, tmp_path / "none.v")
    with pytest.raises(spice.LeakageError, match="none.def is missing"):
        convert(kit, NETLIST, tmp_path / "none.def")


def test_unparsed_log_fails(tmp_path):
    print("a run whose log lacks a figure stops the record")
    log = tmp_path / "run.log"
    with pytest.raises(spice.LeakageError, match="no figure i_mid"):
        spice.check_run({"i_end": -1e-9}, 1.8, [], [], [], log)
    with pytest.raises(spice.LeakageError, match="not settled"):
        spice.check_run({"i_mid": -2e-9, "i_end": -1e-9}, 1.8, [], [], [], log)
