"""Controller Liberty leakage tests"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import ctrl_leakage  # noqa: E402

LIBERTY = ROOT / "tests" / "cases" / "ctrl_leakage_tiny.lib"

NETLIST = """// tiny routed netlist
module drowsy_ctrl (clk, q);
 input clk;
 output q;
 wire _1_;

 sky130_fd_sc_hd__inv_1 _2_ (.A(clk), .Y(_1_));
 sky130_fd_sc_hd__inv_1 \\awake[0]$_DFF_ (.A(_1_),
    .Y(q));
 sky130_fd_sc_hd__inv_1 _3_ (.A(q), .Y());
 sky130_fd_sc_hd__dfrtp_1 _4_ (.CLK(clk), .D(_1_), .RESET_B(q), .Q());
 sky130_fd_sc_hd__dfrtp_1 _5_ (.CLK(clk), .D(_1_), .RESET_B(q), .Q());
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_1 FILLER_1 ();
 sky130_fd_sc_hd__fill_1 FILLER_2 ();
 assign q = _1_;
endmodule
"""


def write_netlist(tmp_path, text=NETLIST):
    path = tmp_path / "6_final.v"
    path.write_text(text)
    return path


def test_liberty_cells_in_watts():
    print("cell_leakage_power at the cell's own level, scaled from pW")
    name, voltage, cells = ctrl_leakage.read_liberty(LIBERTY)
    assert name == "tiny_tt_025C_1v50"
    assert voltage == pytest.approx(1.5)
    assert cells["sky130_fd_sc_hd__inv_1"] == pytest.approx(300e-12)
    assert cells["sky130_fd_sc_hd__dfrtp_1"] == pytest.approx(1.5e-9)
    assert cells["sky130_fd_sc_hd__conb_1"] is None


def test_netlist_counts_instances(tmp_path):
    print("instances counted by cell, escaped names and fill and tap cells included")
    module, counts = ctrl_leakage.read_netlist(write_netlist(tmp_path))
    assert module == "drowsy_ctrl"
    assert counts == {"sky130_fd_sc_hd__inv_1": 3, "sky130_fd_sc_hd__dfrtp_1": 2,
                      "sky130_fd_sc_hd__tapvpwrvgnd_1": 1, "sky130_fd_sc_hd__fill_1": 2}


def test_total_in_nanoamps(tmp_path, capsys):
    print("3 x 300 pW + 2 x 1.5 nW at 1.5 V is 2.6 nA")
    status = ctrl_leakage.main(["--netlist", str(write_netlist(tmp_path)), "--liberty", str(LIBERTY)])
    output = capsys.readouterr().out
    assert status == 0
    assert "ctrl_leakage_tiny_tt_025C_1v50_na = 2.600" in output
    assert "(3 fill and tap instances have no Liberty view and are left out)" in output


def test_cell_missing_from_liberty_fails(tmp_path, capsys):
    print("a cell with no Liberty view stops the script")
    text = NETLIST.replace("sky130_fd_sc_hd__inv_1 _3_", "sky130_fd_sc_hd__nand2_1 _3_")
    status = ctrl_leakage.main(["--netlist", str(write_netlist(tmp_path, text)), "--liberty", str(LIBERTY)])
    assert status == 1
    assert "no such cell for sky130_fd_sc_hd__nand2_1" in capsys.readouterr().err


def test_cell_without_leakage_fails(tmp_path, capsys):
    print("a cell whose Liberty gives no cell_leakage_power stops the script")
    text = NETLIST.replace("sky130_fd_sc_hd__inv_1 _3_", "sky130_fd_sc_hd__conb_1 _3_")
    status = ctrl_leakage.main(["--netlist", str(write_netlist(tmp_path, text)), "--liberty", str(LIBERTY)])
    assert status == 1
    assert "no cell_leakage_power for sky130_fd_sc_hd__conb_1" in capsys.readouterr().err


def test_missing_files_fail(tmp_path, capsys):
    print("a missing netlist or Liberty file stops the script")
    netlist = write_netlist(tmp_path)
    assert ctrl_leakage.main(["--netlist", str(netlist), "--liberty", str(tmp_path / "none.lib")]) == 1
    assert "none.lib is missing" in capsys.readouterr().err
    assert ctrl_leakage.main(["--netlist", str(tmp_path / "none.v"), "--liberty", str(LIBERTY)]) == 1
    assert "none.v is missing" in capsys.readouterr().err


def test_liberty_without_unit_fails(tmp_path):
    print("a Liberty file with no leakage_power_unit is refused")
    path = tmp_path / "no_unit.lib"
    path.write_text(LIBERTY.read_text().replace('leakage_power_unit : "1pW";', ""))
    with pytest.raises(ctrl_leakage.LeakageError, match="no leakage_power_unit"):
        ctrl_leakage.read_liberty(path)
