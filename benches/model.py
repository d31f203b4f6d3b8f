#!/usr/bin/env python3
# Real-number model bench

import math
import os
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.model_fit import (  # noqa: E402
    FitError, error_pct, generator_capacitance, hold_knee, read_figures, recovery_table, write_params,
)
from measure.offset import OffsetError, check_log  # noqa: E402
from measure.snm import SnmError, hold_snm_files  # noqa: E402
from measure.waveform import WaveformError, read_wrdata  # noqa: E402

COLUMNS = 16
LEAK_TEMPERATURES = (0.0, 10.0, 20.0, 27.0, 35.0, 45.0, 55.0, 70.0)
# excess of VRET over its level at which the recovery current is taken, in volts
RECOVERY_POINTS = (0.12, 0.1, 0.08, 0.06, 0.045, 0.035, 0.025, 0.018, 0.012, 0.008, 0.005)
# the read access row's figure at ss_cold, the slowest corner; this bench does not simulate a read path
ACCESS_NS = 4.7
MODEL_SOURCES = ("model/islandretentionram.sv", "rtl/drowsy_ctrl.sv", "model/tb_model.sv")


class BenchError(RuntimeError):
    pass


def report(message):
    print(message, file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def checkerboard(instance, row):
    """Initial conditions of one row holding a checkerboard."""
    nodes = []
    for column in range(COLUMNS):
        node = "q" if (row + column) % 2 == 0 else "qb"
        nodes.append(f"v({instance}.xc{column}.{node})=0")
    return ".ic " + " ".join(nodes)


def bitline_nodes(prefix):
    names = []
    for column in range(COLUMNS):
        names += [f"{prefix}bl{column}", f"{prefix}blb{column}"]
    return names


def precharged_bitlines(prefix):
    """Precharge on every column, with an ammeter between it and the array.

    An idle column slice holds its bitlines through the precharge devices alone, so the
    schematic precharge cell stands in for the slice here and its netlist is included directly.
    """
    lines = []
    for column in range(COLUMNS):
        lines.append(f"X{prefix}P{column} 0 {prefix}pbl{column} {prefix}pblb{column} vdd 0 precharge")
        lines.append(f"v{prefix}bl{column} {prefix}pbl{column} {prefix}bl{column} 0")
        lines.append(f"v{prefix}blb{column} {prefix}pblb{column} {prefix}blb{column} 0")
    return lines


def bitline_current(prefix):
    terms = [f"i(v{prefix}bl{column}) + i(v{prefix}blb{column})" for column in range(COLUMNS)]
    return " + ".join(terms)


def header_id(path):
    return f"@m.{path}.xsw.xhdr.msky130_fd_pr__pfet_01v8[id]"


def preamble(title, header, netlist, extra=()):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT}/netlist/{name}.spice" for name in extra]
    return lines


def rows_deck(header, netlist, low, high):
    """One row awake, one drowsy at the low level and one at the high level, at every temperature."""
    lines = preamble("Row leakage in each mode", header, netlist, ("row", "precharge"))
    lines += ["vvdd vdd 0 {vdd}"]
    modes = (("a", "vdd", low), ("l", "0", low), ("h", "0", high))
    for prefix, awake, level in modes:
        lines.append(f"vret_{prefix} vret_{prefix} 0 {level:.6f}")
        lines.append(f"rawake_{prefix} awake_{prefix} {awake} 200")
        lines.append(f"XR{prefix.upper()} 0 0 awake_{prefix} 0 vret_{prefix} " + " ".join(bitline_nodes(prefix))
                     + " vdd vdd 0 row")
        lines += precharged_bitlines(prefix)
        lines.append(checkerboard(f"xr{prefix}", 0))
    lines += [".option klu", ".control", "set num_threads=1"]
    saved = []
    for prefix, _, _ in modes:
        saved += [header_id(f"xr{prefix}"), f"i(vret_{prefix})"]
        saved += [f"i(v{prefix}bl{c}) i(v{prefix}blb{c})" for c in range(COLUMNS)]
    lines.append("save " + " ".join(saved))
    for index, temperature in enumerate(LEAK_TEMPERATURES):
        lines += [f"option temp={temperature:g}", "tran 1n 3u 0 20n"]
        for prefix, _, _ in modes:
            name = f"t{index}_{prefix}"
            lines += [
                f"meas tran {name}_hdr avg {header_id(f'xr{prefix}')} from=1.5u to=3u",
                f"meas tran {name}_src avg i(vret_{prefix}) from=1.5u to=3u",
                f"let {name}_blsum = {bitline_current(prefix)}",
                f"meas tran {name}_bl avg {name}_blsum from=1.5u to=3u",
                f"let {name}_ret = -{name}_src",
                f'echo "{name}_hdr = $&{name}_hdr"',
                f'echo "{name}_ret = $&{name}_ret"',
                f'echo "{name}_bl = $&{name}_bl"',
            ]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dynamics_deck(header, netlist, supply, low):
    """A row on VRET wakes, is read, is written and drops."""
    lines = preamble("Row wake, access and drop", header, netlist, ("row", "precharge"))
    nodes = " ".join(f"bl{c} blb{c}" for c in range(COLUMNS))
    lines += [
        "vvdd vdd 0 {vdd}",
        f"vret vret 0 {low:.6f}",
        f"XD rowsel wlen awake 0 vret {nodes} vdd vdd 0 row",
        "vawake awake_src 0 pwl(0 0 500n 0 500.1n {vdd} 1200n {vdd} 1200.1n 0)",
        "rawake awake_src awake 200",
        "vpre pre_src 0 pwl(0 0 800n 0 800.1n {vdd} 803.5n {vdd} 803.6n 0"
        " 1000n 0 1000.1n {vdd} 1003.5n {vdd} 1003.6n 0)",
        "rpre pre_src pre_n 200",
        "vrowsel rowsel_src 0 pwl(0 0 800.2n 0 800.3n {vdd} 803.2n {vdd} 803.3n 0"
        " 1000.2n 0 1000.3n {vdd} 1003.2n {vdd} 1003.3n 0)",
        "rrowsel rowsel_src rowsel 200",
        "vwlen wlen_src 0 pwl(0 0 800.5n 0 800.6n {vdd} 802.5n {vdd} 802.6n 0"
        " 1000.5n 0 1000.6n {vdd} 1002.5n {vdd} 1002.6n 0)",
        "rwlen wlen_src wlen 200",
        "vwrite write_src 0 pwl(0 0 1000.5n 0 1000.6n {vdd} 1002.5n {vdd} 1002.6n 0)",
        "rwrite write_src write 200",
    ]
    for column in range(COLUMNS):
        lines.append(f"XP{column} pre_n bl{column} blb{column} vdd 0 precharge")
        lines.append(f"cbl{column} bl{column} 0 7f")
        lines.append(f"cblb{column} blb{column} 0 7f")
    # the write drivers' pull-downs: one column of each slice, writing 1 into the cells that hold 0
    for column in range(0, COLUMNS, 2):
        lines.append(
            f"XW{column} blb{column} write 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58")
    lines.append(checkerboard("xd", 0))
    mid = supply / 2
    drop_target = low + (supply - low) / math.e
    lines += [
        ".option klu", ".control", "set num_threads=1",
        "save v(awake) v(xd.vddr) i(vvdd) i(vret) " + header_id("xd"),
        "tran 0.05n 1500n 0 0.5n",
        "let isupply = -i(vvdd)",
        f"let iheader = {header_id('xd')}",
        "meas tran hbase_awake avg iheader from=700n to=800n",
        "meas tran h_wake integ iheader from=500n to=700n",
        "meas tran h_read integ iheader from=800n to=1000n",
        "meas tran h_write integ iheader from=1000n to=1200n",
        "meas tran base_awake avg isupply from=700n to=800n",
        "meas tran base_drowsy avg isupply from=1400n to=1500n",
        "meas tran base_ret avg i(vret) from=1400n to=1500n",
        "meas tran q_wake integ isupply from=500n to=700n",
        "meas tran q_read integ isupply from=800n to=1000n",
        "meas tran q_write integ isupply from=1000n to=1200n",
        "meas tran q_drop integ isupply from=1200n to=1400n",
        "meas tran q_dump integ i(vret) from=1200n to=1400n",
        f"meas tran wake_s trig v(awake) val={mid:.4f} rise=1 targ v(xd.vddr) val={supply - 0.05:.4f} rise=1",
        f"meas tran drop_s trig v(awake) val={mid:.4f} fall=1 targ v(xd.vddr) val={drop_target:.4f} fall=1",
        "let e_wake = {vdd}*(q_wake - base_awake*200n)".replace("{vdd}", f"{supply:.6f}"),
        "let e_read = {vdd}*(q_read - base_awake*200n)".replace("{vdd}", f"{supply:.6f}"),
        "let e_write = {vdd}*(q_write - base_awake*200n)".replace("{vdd}", f"{supply:.6f}"),
        "let e_drop = {vdd}*(q_drop - base_drowsy*200n)".replace("{vdd}", f"{supply:.6f}"),
        "let q_row = q_dump - base_ret*200n",
        "let eh_wake = {vdd}*(h_wake - hbase_awake*200n)".replace("{vdd}", f"{supply:.6f}"),
        "let eh_read = {vdd}*(h_read - hbase_awake*200n)".replace("{vdd}", f"{supply:.6f}"),
        "let eh_write = {vdd}*(h_write - hbase_awake*200n)".replace("{vdd}", f"{supply:.6f}"),
        'echo "eh_wake = $&eh_wake"',
        'echo "eh_read = $&eh_read"',
        'echo "eh_write = $&eh_write"',
        "let wake_ns = wake_s*1e9",
        "let drop_ns = drop_s*1e9",
        'echo "e_wake = $&e_wake"',
        'echo "e_read = $&e_read"',
        'echo "e_write = $&e_write"',
        'echo "e_drop = $&e_drop"',
        'echo "q_row = $&q_row"',
        'echo "wake_ns = $&wake_ns"',
        'echo "drop_ns = $&drop_ns"',
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def generator_deck(header, netlist, supply, vref):
    """The generator alone at each level, reference behind 10 kohm."""
    lines = preamble("Generator at rest", header, netlist, ("ret_gen",))
    for level, pin in ((0, "0"), (1, f"vdd1")):
        lines += [
            f"vvdd{level} vdd{level} 0 {{vdd}}",
            f"vvref{level} vref_src{level} 0 {{vref}}",
            f"rvref{level} vref_src{level} vref{level} 10k",
            f"rlevel{level} level{level} {pin} 200",
            f"XG{level} vref{level} level{level} vdd{level} vret{level} vdd{level} 0 ret_gen",
        ]
    lines += [".option klu", ".control", "set num_threads=1",
              "save v(vret0) v(vret1) i(vvdd0) i(vvdd1) i(vvref0) i(vvref1)",
              "tran 10n 10u 0 50n"]
    for level in (0, 1):
        lines += [
            f"meas tran vret{level}_v avg v(vret{level}) from=5u to=10u",
            f"meas tran idd{level} avg i(vvdd{level}) from=5u to=10u",
            f"meas tran iref{level} avg i(vvref{level}) from=5u to=10u",
            f"let power{level}_w = -idd{level}*{supply:.6f} - iref{level}*{vref:.6f}",
            f'echo "vret{level}_v = $&vret{level}_v"',
            f'echo "power{level}_w = $&power{level}_w"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def array_deck(header, netlist, mode):
    """The array on the generator, awake and dropped at 3 us (dump) or drowsy from the start.

    After a drop the array's VRET current carries a residue that decays over tens of
    microseconds, so the drowsy leakage is taken from an array that starts drowsy.
    """
    dump = mode == "dump"
    title = "Array on the generator, dropped" if dump else "Array on the generator, drowsy"
    lines = preamble(title, header, netlist, ("row", "array", "precharge", "ret_gen"))
    awake = " ".join(["awake"] * COLUMNS)
    lines += [
        f"XA {' '.join(['0'] * COLUMNS)} 0 {awake} 0 vret " + " ".join(bitline_nodes("a")) + " vdd vdd 0 array",
        "XGEN vref_pin 0 vdd vret_gen vdd 0 ret_gen",
        "vmeter vret_gen vret 0",
        "vvdd vdd 0 {vdd}",
        "vvref vref_src 0 {vref}",
        "rvref vref_src vref_pin 10k",
        "vawake awake_src 0 " + ("0" if mode == "drowsy" else "pwl(0 {vdd} 3u {vdd} 3.0001u 0)"),
        "rawake awake_src awake 200",
    ]
    lines += precharged_bitlines("a")
    lines += [checkerboard(f"xa.xr{row}", row) for row in range(COLUMNS)]
    headers = " + ".join(header_id(f"xa.xr{row}") for row in range(COLUMNS))
    lines += [
        ".option klu", ".control", "set num_threads=1", "set wr_singlescale",
        "save v(vret) v(vdd) i(vmeter) " + " ".join(header_id(f"xa.xr{row}") for row in range(COLUMNS))
        + " " + " ".join(f"i(vabl{c}) i(vablb{c})" for c in range(COLUMNS)),
        "tran 1n 9u 0 10n" if dump else "tran 10n 16u 0 100n",
        f"let iheaders = {headers}",
        "let parray = iheaders*v(vdd) + i(vmeter)*v(vret)",
        f"let pbitline = ({bitline_current('a')})*v(vdd)",
    ]
    if dump:
        lines += [
            "meas tran p_active avg parray from=1.5u to=3u",
            "meas tran b_active avg pbitline from=1.5u to=3u",
            "meas tran vret_before avg v(vret) from=2u to=3u",
            "meas tran vret_peak max v(vret) from=3u to=4u",
            "let active_rails_array_nw = p_active*1e9",
            "let active_bitline_array_nw = b_active*1e9",
            'echo "active_rails_array_nw = $&active_rails_array_nw"',
            'echo "active_bitline_array_nw = $&active_bitline_array_nw"',
            'echo "vret_before = $&vret_before"',
            'echo "vret_peak = $&vret_peak"',
            "wrdata vret_dump.txt v(vret)",
        ]
    else:
        lines += [
            "meas tran p_drowsy avg parray from=8u to=16u",
            "meas tran b_drowsy avg pbitline from=8u to=16u",
            "meas tran vret_drowsy avg v(vret) from=8u to=16u",
            "let rails_array_nw = p_drowsy*1e9",
            "let bitline_array_nw = b_drowsy*1e9",
            'echo "rails_array_nw = $&rails_array_nw"',
            'echo "bitline_array_nw = $&bitline_array_nw"',
            'echo "vret_drowsy = $&vret_drowsy"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def periphery_deck(header, netlist):
    """The periphery asleep with its header off, then awake with VDDP on and CLK stopped.

    Bitlines are capacitors here, since the rows already count the bitline current into the array.
    """
    lines = preamble("Periphery asleep and idle", header, netlist,
                     ("vddp_switch", "timing", "column_slice", "precharge", "colmux", "sense_amp", "write_driver"))
    lines += [
        "vvdd vdd 0 {vdd}",
        "vsw vdd_switch 0 {vdd}",
        "ven en_src 0 pwl(0 0 3u 0 3.0001u {vdd})",
        "ren en_src en 200",
        "viso iso_src 0 pwl(0 {vdd} 3.01u {vdd} 3.0101u 0)",
        "riso iso_src iso 200",
        "rclk clk 0 1k",
        "rrden rden 0 1k",
        "rwren wren 0 1k",
        "rcolsel colsel 0 1k",
        "XPSW en iso vddp vdd_switch 0 vddp_switch",
        "XTIM clk rden wren colsel iso pre_n wlen sae wen rsel_n0 rsel_n1 wsel0 wsel1 vddp vdd 0 timing",
    ]
    for slice_index in range(COLUMNS // 2):
        bitlines = " ".join(f"bl{c} blb{c}" for c in (2 * slice_index, 2 * slice_index + 1))
        lines += [
            f"XCOL{slice_index} pre_n rsel_n0 rsel_n1 wsel0 wsel1 sae wen iso d{slice_index} do{slice_index} "
            f"{bitlines} vddp vdd 0 column_slice",
            f"rd{slice_index} d{slice_index} 0 1k",
            f"cdo{slice_index} do{slice_index} 0 20f",
        ]
    for row in range(COLUMNS):
        lines += [f"XWL{row} rowsel{row} wlen iso wl{row} vddp 0 wl_driver", f"rrowsel{row} rowsel{row} 0 1k",
                  f"cwl{row} wl{row} 0 35f"]
    for column in range(COLUMNS):
        lines += [f"cbl{column} bl{column} 0 15f", f"cblb{column} blb{column} 0 15f"]

    # each output latch starts set, since both its inputs sit at 0 while ISO is high
    lines.append(".ic " + " ".join(f"v(xcol{s}.xsa.hold)=0" for s in range(COLUMNS // 2)))
    lines += [
        ".option klu", ".control", "set num_threads=1",
        "save v(vddp) i(vvdd) i(vsw)",
        "tran 10n 8u 0 10n",
        "meas tran vdd_asleep avg i(vvdd) from=1.5u to=3u",
        "meas tran switch_asleep avg i(vsw) from=1.5u to=3u",
        "meas tran vdd_idle avg i(vvdd) from=6u to=8u",
        "meas tran switch_idle avg i(vsw) from=6u to=8u",
        "meas tran vddp_idle_v avg v(vddp) from=6u to=8u",
        "let vdd_asleep_na = -vdd_asleep*1e9",
        "let switch_asleep_na = -switch_asleep*1e9",
        "let vdd_idle_na = -vdd_idle*1e9",
        "let switch_idle_na = -switch_idle*1e9",
        'echo "vdd_asleep_na = $&vdd_asleep_na"',
        'echo "switch_asleep_na = $&switch_asleep_na"',
        'echo "vdd_idle_na = $&vdd_idle_na"',
        'echo "switch_idle_na = $&switch_idle_na"',
        'echo "vddp_idle_v = $&vddp_idle_v"',
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def cell_deck(header, netlist, rails):
    """Hold butterflies of one cell on a forced rail, n-well and bitlines at VDD."""
    lines = preamble("Hold SNM against the rail", header, netlist)
    lines += [
        "vvdd vdd 0 {vdd}",
        "vrail rail 0 0",
        "XC vdd vdd 0 rail vdd 0 bitcell",
        "vq q_force 0 0",
        "rq q_force xc.q 1e12",
        "vqb qb_force 0 0",
        "rqb qb_force xc.qb 1e12",
        ".control", "set num_threads=1", "set wr_singlescale",
    ]
    for index, rail in enumerate(rails):
        lines += [
            f"alter vrail dc = {rail:.6f}",
            "alter rq = 1e-3", "dc vq 0 0.8 0.002", f"wrdata snm_q{index}.txt v(xc.qb)", "alter rq = 1e12",
            "alter rqb = 1e-3", "dc vqb 0 0.8 0.002", f"wrdata snm_qb{index}.txt v(xc.q)", "alter rqb = 1e12",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(workdir, name, deck):
    """Run one deck in batch mode and return its checked log."""
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    simulator = os.environ.get("NGSPICE", "ngspice")
    report(f"model: running {name}")
    result = subprocess.run([simulator, "-b", path.name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode} (see {name}.log)")
    try:
        check_log(log)
    except OffsetError as failure:
        raise BenchError(f"{name}: {failure}") from None
    report(f"model: {name} done")
    return log


class Background:
    """A function run in a thread beside the main one; result() waits and raises its failure."""

    def __init__(self, function):
        self.outcome = {}
        self.thread = threading.Thread(target=self.run, args=(function,))
        self.thread.start()

    def run(self, function):
        try:
            self.outcome["value"] = function()
        except Exception as failure:  # handed to result()
            self.outcome["error"] = failure

    def result(self):
        self.thread.join()
        if "error" in self.outcome:
            raise self.outcome["error"]
        return self.outcome["value"]


def leakage_table(log):
    names = []
    for index in range(len(LEAK_TEMPERATURES)):
        for prefix in ("a", "l", "h"):
            names += [f"t{index}_{prefix}_{part}" for part in ("hdr", "ret", "bl")]
    figures = read_figures(log, names)
    table = {}
    for index, temperature in enumerate(LEAK_TEMPERATURES):
        table[temperature] = [figures[f"t{index}_{prefix}_{part}"]
                              for prefix in ("a", "l", "h") for part in ("hdr", "ret", "bl")]
    return table


def run_model(workdir, params):
    """Compile and run the model on its short stimulus; return its figures."""
    image = workdir / "tb_model.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    report("model: compiling the model")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    report("model: running the model")
    result = subprocess.run(["vvp", "-n", str(image), f"+params={params}"], capture_output=True, text=True, cwd=workdir)
    log = result.stdout + result.stderr
    (workdir / "tb_model.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log or "fatal" in log.lower():
        raise BenchError(f"the model run failed (see tb_model.log): {log.strip()[-300:]}")
    return read_figures(log, ("leak_model_nw", "rails_model_nw", "bitline_model_nw", "active_rails_model_nw",
                              "active_bitline_model_nw", "low_model_vret_v", "standby_model_nw", "wake_model_ns",
                              "model_read_errors"))


def block_runs(workdir, header, netlist, supply, vref):
    """Generator, rows and cell, one after another."""
    generator = read_figures(simulate(workdir, "generator", generator_deck(header, netlist, supply, vref)),
                             ("vret0_v", "vret1_v", "power0_w", "power1_w"))
    low, high = generator["vret0_v"], generator["vret1_v"]
    if not (0.2 < low < high < 0.9):
        raise BenchError(f"the generator sits at {low:.4f} V and {high:.4f} V, not at its levels")
    report(f"model: generator levels {low:.4f} V and {high:.4f} V")

    leakage = leakage_table(simulate(workdir, "rows", rows_deck(header, netlist, low, high)))
    dynamics = read_figures(simulate(workdir, "dynamics", dynamics_deck(header, netlist, supply, low)),
                            ("e_wake", "e_read", "e_write", "e_drop", "q_row", "wake_ns", "drop_ns",
                             "eh_wake", "eh_read", "eh_write"))
    row_capacitance = dynamics["q_row"] / (supply - low)

    # cell hold SNM at 0 V, a few rails and the two levels
    rails = [0.0, 0.1, 0.2, 0.3, round(low - 0.1, 4), round(low, 4)]
    simulate(workdir, "cell", cell_deck(header, netlist, rails))
    snm = [hold_snm_files(workdir / f"snm_q{i}.txt", workdir / f"snm_qb{i}.txt").snm_mv for i in range(len(rails))]
    for rail, value in zip(rails, snm):
        report(f"model: hold SNM {value:7.2f} mV at a {rail:.3f} V rail")
    v_min = hold_knee(rails, snm)

    periphery = read_figures(simulate(workdir, "periphery", periphery_deck(header, netlist)),
                             ("vdd_asleep_na", "switch_asleep_na", "vdd_idle_na", "switch_idle_na", "vddp_idle_v"))
    if periphery["vddp_idle_v"] < 0.95 * supply:
        raise BenchError(f"VDDP sits at {periphery['vddp_idle_v']:.3f} V with its header on")
    return generator, low, high, leakage, dynamics, row_capacitance, v_min, periphery


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    workdir = Path(environment("SIGNOFF_DIR"))
    supply = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP"))
    vref = float(environment("SIGNOFF_VREF"))
    ctrl_delay = float(environment("SIGNOFF_CTRL_DELAY"))

    # The array runs are the longest, so they run beside the block runs
    def array_runs():
        dump_log = simulate(workdir, "array_dump", array_deck(header, netlist, "dump"))
        return dump_log, simulate(workdir, "array_drowsy", array_deck(header, netlist, "drowsy"))

    array_thread = Background(array_runs)
    try:
        blocks = block_runs(workdir, header, netlist, supply, vref)
    finally:
        dump_log, drowsy_log = array_thread.result()
    generator, low, high, leakage, dynamics, row_capacitance, v_min, periphery = blocks
    periphery_asleep_na = periphery["vdd_asleep_na"] + periphery["switch_asleep_na"]
    periphery_idle_na = periphery["vdd_idle_na"] + periphery["switch_idle_na"]

    array = read_figures(dump_log, ("active_rails_array_nw", "active_bitline_array_nw", "vret_before", "vret_peak"))
    array.update(read_figures(drowsy_log, ("rails_array_nw", "bitline_array_nw", "vret_drowsy")))
    c_vret = generator_capacitance(COLUMNS, row_capacitance, supply, array["vret_before"], array["vret_peak"])
    dump = read_wrdata(workdir / "vret_dump.txt", signals=1)
    after = dump.scale >= 3.0e-6
    recovery = recovery_table(dump.scale[after], dump.signal(0)[after], array["vret_drowsy"],
                              c_vret + COLUMNS * row_capacitance, RECOVERY_POINTS)

    scalars = {
        "temperature": temperature,
        "supply_v": supply,
        "vref_v": vref,
        "vret_low_v": low,
        "vret_high_v": high,
        "generator_low_w": generator["power0_w"],
        "generator_high_w": generator["power1_w"],
        "c_row_f": row_capacitance,
        "c_vret_f": c_vret,
        "wake_ns": dynamics["wake_ns"],
        "drop_tau_ns": dynamics["drop_ns"],
        "v_min_v": v_min,
        "e_read_j": dynamics["e_read"],
        "e_write_j": dynamics["e_write"],
        "e_wake_j": dynamics["e_wake"],
        "e_drop_j": dynamics["e_drop"],
        "e_wake_header_j": dynamics["eh_wake"],
        "e_read_header_j": dynamics["eh_read"],
        "e_write_header_j": dynamics["eh_write"],
        "access_ns": ACCESS_NS,
        "ctrl_delay_ns": ctrl_delay,
        "vddp_on_w": supply * (periphery_idle_na - periphery_asleep_na) * 1e-9,
    }
    params = workdir / "model_params.txt"
    write_params(params, scalars, leakage, recovery,
                 notes=(f"islandretentionram model parameters at {environment('SIGNOFF_CORNER')}, "
                        f"{supply:g} V, {temperature:g} C, from the model bench's block runs (schematic)",))
    report(f"model: parameters in {params}")

    model = run_model(workdir, params)
    if model["model_read_errors"] != 0:
        raise BenchError(f"the model read {model['model_read_errors']:g} words wrong")

    # judged: the drowsy array's whole leakage, rails and bitlines
    leak_array = array["rails_array_nw"] + array["bitline_array_nw"]
    leak_model = model["leak_model_nw"]
    signed = error_pct(leak_model, leak_array)
    active_array = array["active_rails_array_nw"] + array["active_bitline_array_nw"]
    active_model = model["active_rails_model_nw"] + model["active_bitline_model_nw"]

    print(f"leak_error_pct = {abs(signed):.3f}")
    print(f"leak_error_signed_pct = {signed:.3f}")
    print(f"leak_model_nw = {leak_model:.4f}")
    print(f"leak_array_nw = {leak_array:.4f}")
    print(f"rails_model_nw = {model['rails_model_nw']:.4f}")
    print(f"rails_array_nw = {array['rails_array_nw']:.4f}")
    print(f"rails_error_nw = {model['rails_model_nw'] - array['rails_array_nw']:.4f}")
    print(f"bitline_model_nw = {model['bitline_model_nw']:.4f}")
    print(f"bitline_array_nw = {array['bitline_array_nw']:.4f}")
    print(f"active_error_pct = {error_pct(active_model, active_array):.3f}")
    print(f"active_model_nw = {active_model:.4f}")
    print(f"active_array_nw = {active_array:.4f}")
    print(f"standby_model_nw = {model['standby_model_nw']:.4f}")
    print(f"vret_v = {low:.5f}")
    print(f"vret_high_v = {high:.5f}")
    print(f"vret_array_v = {array['vret_drowsy']:.5f}")
    print(f"vret_model_v = {model['low_model_vret_v']:.5f}")
    print(f"dump16_peak_mv = {1000 * (array['vret_peak'] - array['vret_before']):.2f}")
    print(f"wake_ns = {dynamics['wake_ns']:.4f}")
    print(f"wake_model_ns = {model['wake_model_ns']:.4f}")
    print(f"drop_tau_ns = {dynamics['drop_ns']:.4f}")
    print(f"v_min_v = {v_min:.4f}")
    print(f"c_row_ff = {row_capacitance * 1e15:.3f}")
    print(f"c_vret_pf = {c_vret * 1e12:.4f}")
    print(f"e_read_pj = {dynamics['e_read'] * 1e12:.4f}")
    print(f"e_write_pj = {dynamics['e_write'] * 1e12:.4f}")
    print(f"e_wake_pj = {dynamics['e_wake'] * 1e12:.4f}")
    print(f"periphery_asleep_na = {periphery_asleep_na:.4f}")
    print(f"periphery_idle_na = {periphery_idle_na:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitError, SnmError, WaveformError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
