#!/usr/bin/env python3
"""Controller leakage asleep on transistors"""

import argparse
import concurrent.futures
import dataclasses
import hashlib
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

import ctrl_leakage
from ctrl_leakage import LeakageError

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ctrl_leakage.NETLIST
LIMITS = ROOT / "signoff" / "islandretentionram.limits.toml"
RTL = ROOT / "rtl" / "drowsy_ctrl.sv"
OUT = ROOT / "build" / "ctrl_leakage_spice"
RECORD = ROOT / "doc" / "runs" / "ctrl_leakage_spice.txt"

CELL_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELL_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
MODELS = "sky130A/libs.tech/combined"

RAILS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
RESERVED = {"vdd", "0", "gnd", "high"}

# Slave latch of each flop: the node that follows Q, then the one that follows Q's inverse.
# With CLK low the slave is closed and holds, and the master follows D.
STORAGE_NODES = {
    "sky130_fd_sc_hd__dfrtp_1": ("a_1108_47#", "a_1283_21#"),
    "sky130_fd_sc_hd__dfrtp_2": ("a_1108_47#", "a_1283_21#"),
    "sky130_fd_sc_hd__dfrtp_4": ("a_1108_47#", "a_1283_21#"),
}
SEQUENTIAL = re.compile(r"^sky130_fd_sc_hd__(df|dl|sdf|sdl|edf|sedf)\w*$")

# Pins held asleep, the clock stopped low
PINS_ASLEEP = {"clk": 0, "rst_n": 1, "ce": 0, "we": 0, "addr": 0, "din": 0,
               "sleep": 1, "drowsy_en": 1}

LIBERTY_CHECKS = [
    ("ff_100C_1v95", "ff", 1.95, 100.0),
    ("tt_025C_1v80", "tt", 1.80, 25.0),
]

RUN_TIME = 2e-6
SETTLE_TOLERANCE = 0.01


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


@dataclasses.dataclass
class Instance:
    cell: str
    name: str
    pins: dict


def sleep_state(ret_en, count_done):
    """Each register's value with the clock stopped asleep, the sixteen AWAKE held inverted"""
    state = {"reset_sync": 0b11, "stall": 0, "held": 0, "held_we": 0, "held_addr": 0,
             "held_din": 0, "last_row": 0, "vddp_en": 0, "iso_n": 0, "rowsel": 0, "rden": 0,
             "wren": 0, "colsel": 0, "d": 0}
    if ret_en:
        state.update(asleep=0xFFFF, gen_on=1, start_count=count_done)
    else:
        state.update(asleep=0, gen_on=0, start_count=0)
    return state


def expected_outputs(ret_en):
    return {"awake": 0 if ret_en else 0xFFFF, "iso": 1, "vddp_en": 0, "gen_on": 1 if ret_en else 0,
            "stall": 0}


def read_start_edges(path=RTL):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LeakageError(f"RTL {path} is missing")
    match = re.search(r"parameter\s+int\s+START_EDGES\s*=\s*(\d+)", path.read_text())
    if not match:
        raise LeakageError(f"{path.name}: no START_EDGES parameter")
    return int(match.group(1))


def read_corners(path=LIMITS):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LeakageError(f"corner file {path} is missing")
    with path.open("rb") as handle:
        entries = tomllib.load(handle).get("corner", [])
    if not entries:
        raise LeakageError(f"{path.name}: no [[corner]] entries")
    corners = []
    for entry in entries:
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                  float(entry["temp"]), entry.get("res", "nom"),
                                  entry.get("cap", "nom")))
        except KeyError as missing:
            raise LeakageError(f"{path.name}: corner {entry.get('name', '?')} has no {missing}") from None
    return corners


def read_subcircuits(path):
    """Pin order and the device lines of every .subckt"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LeakageError(f"cell SPICE {path} is missing")
    cells = {}
    name = None
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"pins": words[2:], "devices": []}
        elif keyword == ".ends":
            name = None
        elif name and not keyword.startswith("*"):
            cells[name]["devices"].append(line)
    if not cells:
        raise LeakageError(f"{path.name}: no .subckt")
    return cells


def read_lef_directions(path):
    """Each macro's pin directions from the kit's LEF"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LeakageError(f"cell LEF {path} is missing")
    text = path.read_text(errors="replace")
    macros = {}
    for macro in re.finditer(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, flags=re.M | re.S):
        pins = {}
        for pin in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", macro.group(2),
                               flags=re.M | re.S):
            direction = re.search(r"DIRECTION\s+(\w+)\s*;", pin.group(2))
            pins[pin.group(1)] = direction.group(1).upper() if direction else "INOUT"
        macros[macro.group(1)] = pins
    if not macros:
        raise LeakageError(f"{path.name}: no MACRO")
    return macros


def net_key(expression):
    """A connection's net as a name that keeps escaped and bit-selected nets apart"""
    expression = expression.strip()
    if expression.startswith("\\"):
        return expression.rstrip()
    match = re.fullmatch(r"([A-Za-z_]\w*)\s*(?:\[\s*(\d+)\s*\])?", expression)
    if not match:
        raise LeakageError(f"connection {expression!r} is not a net or a bit of a bus")
    return match.group(1) if match.group(2) is None else f"{match.group(1)}[{match.group(2)}]"


def read_verilog(path):
    """Module name, ports as (direction, name, width) and the cell instances with their connections"""
    path = pathlib.Path(path)
    module, text = ctrl_leakage.read_module(path)

    ports = []
    instances = []
    header = True
    for statement in text.split(";"):
        if header:
            header = False
            continue
        statement = statement.strip()
        if not statement or statement == "endmodule":
            continue
        word = statement.split()[0]

        # Read declarations
        if word in ("input", "output", "inout"):
            match = re.fullmatch(r"(input|output|inout)\s+(?:wire\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?"
                                 r"([\w\s,]+)", statement)
            if not match:
                raise LeakageError(f"{path.name}: cannot read the port declaration {statement!r}")
            if match.group(2) is not None and int(match.group(3)) != 0:
                raise LeakageError(f"{path.name}: bus {statement!r} does not end at bit 0")
            width = None if match.group(2) is None else int(match.group(2)) + 1
            for name in match.group(4).replace(",", " ").split():
                ports.append((match.group(1), name, width))
            continue
        if word in ("wire", "endmodule"):
            continue
        if word in ctrl_leakage.VERILOG_KEYWORDS:
            raise LeakageError(f"{path.name}: cannot convert the statement {statement[:60]!r}")

        # Read a cell instance
        match = re.fullmatch(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)", statement, flags=re.S)
        if not match:
            raise LeakageError(f"{path.name}: cannot read the statement {statement[:60]!r}")
        body = match.group(3)
        pins = {}
        for pin in re.finditer(r"\.(\w+)\s*\(\s*((?:\\\S+\s*)|[^()]*?)\s*\)", body):
            if pin.group(1) in pins:
                raise LeakageError(f"{path.name}: pin {pin.group(1)} of {match.group(2)} connected twice")
            pins[pin.group(1)] = net_key(pin.group(2)) if pin.group(2).strip() else None
        leftover = re.sub(r"\.(\w+)\s*\(\s*((?:\\\S+\s*)|[^()]*?)\s*\)", "", body)
        if leftover.replace(",", "").strip():
            raise LeakageError(f"{path.name}: cannot read the connections of {match.group(2)}")
        instances.append(Instance(match.group(1), match.group(2).strip(), pins))

    if not instances:
        raise LeakageError(f"{path.name}: no cell instances")
    return module, ports, instances


def read_def_components(path):
    """Instance name and cell of every DEF component"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LeakageError(f"DEF {path} is missing (run make flow first)")
    text = path.read_text(errors="replace")
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, flags=re.M | re.S)
    if not section:
        raise LeakageError(f"{path.name}: no COMPONENTS section")
    components = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(2), flags=re.M)
    if len(components) != int(section.group(1)):
        raise LeakageError(f"{path.name}: COMPONENTS says {section.group(1)}, read {len(components)}")
    return [(name.replace("\\", ""), cell) for name, cell in components]


class Names:
    """SPICE names for Verilog names, unique without regard to case"""

    def __init__(self, prefix=""):
        self.prefix = prefix
        self.names = {}
        self.taken = set(RESERVED)

    def __call__(self, key):
        if key not in self.names:
            base = re.sub(r"\W", "_", key.lstrip("\\").strip()).strip("_") or "n"
            base = self.prefix + ("n" + base if base[0].isdigit() and not self.prefix else base)
            name = base
            count = 1
            while name.lower() in self.taken:
                name = f"{base}_{count}"
                count += 1
            self.taken.add(name.lower())
            self.names[key] = name
        return self.names[key]


def is_physical(cell, subcircuits):
    return all(pin in RAILS for pin in subcircuits[cell]["pins"])


def register_bit(instance_name):
    """Register and bit of a flop named by synthesis, as in \\start_count[5]$_DFFE_PN0P_"""
    match = re.fullmatch(r"\\?(\w+?)(?:\[(\d+)\])?\$_\w+", instance_name.strip())
    if not match:
        raise LeakageError(f"flop {instance_name} does not name its register")
    return match.group(1), int(match.group(2) or 0)


def convert(netlist, def_path, subcircuits, directions):
    """The routed netlist as X lines, its pins and flops, and what was left out"""
    module, ports, instances = read_verilog(netlist)
    nets = Names()
    names = Names("x")
    lines = []
    flops = []
    summary = {"module": module, "cells": 0, "devices": 0, "physical": {}, "physical_devices": 0}

    # Name the ports' nets first so that they keep their own names
    port_bits = []
    for direction, name, width in ports:
        bits = [name] if width is None else [f"{name}[{bit}]" for bit in range(width)]
        for bit, key in enumerate(bits):
            port_bits.append((direction, name, None if width is None else bit, nets(key)))

    # Write the logic cells
    physical_names = set()
    floating = 0
    for instance in instances:
        if instance.cell not in subcircuits:
            raise LeakageError(f"{instance.cell} ({instance.name}) has no subcircuit in the kit's SPICE")
        subcircuit = subcircuits[instance.cell]
        if is_physical(instance.cell, subcircuits):
            physical_names.add(instance.name.lstrip("\\").strip())
            summary["physical"][instance.cell] = summary["physical"].get(instance.cell, 0) + 1
            summary["physical_devices"] += len(subcircuit["devices"])
            lines.append(f"{names(instance.name)} {' '.join(RAILS[p] for p in subcircuit['pins'])} "
                         f"{instance.cell}")
            continue
        if instance.cell not in directions:
            raise LeakageError(f"{instance.cell} has no macro in the kit's LEF")
        unknown = sorted(set(instance.pins) - set(subcircuit["pins"]))
        if unknown:
            raise LeakageError(f"{instance.name}: {instance.cell} has no pin {', '.join(unknown)}")
        nodes = []
        for pin in subcircuit["pins"]:
            net = instance.pins.get(pin)
            if net is not None and pin in RAILS:
                raise LeakageError(f"{instance.name}: supply pin {pin} is connected in the netlist "
                                   "(pass a netlist written without power pins)")
            if net is not None:
                nodes.append(nets(net))
            elif pin in RAILS:
                nodes.append(RAILS[pin])
            elif directions[instance.cell].get(pin) == "OUTPUT":
                floating += 1
                nodes.append(nets(f"{instance.name} open {pin}"))
            else:
                raise LeakageError(f"{instance.name}: input {pin} of {instance.cell} is not connected")
        spice_name = names(instance.name)
        lines.append(f"{spice_name} {' '.join(nodes)} {instance.cell}")
        summary["cells"] += 1
        summary["devices"] += len(subcircuit["devices"])

        # Note each flop's storage nodes and nets
        if SEQUENTIAL.match(instance.cell):
            if instance.cell not in STORAGE_NODES:
                raise LeakageError(f"no storage nodes known for {instance.cell} ({instance.name})")
            device_text = " ".join(subcircuit["devices"])
            for node in STORAGE_NODES[instance.cell]:
                if node not in device_text.split():
                    raise LeakageError(f"{instance.cell} has no node {node} in the kit's SPICE")
            if instance.pins.get("Q") is None or instance.pins.get("D") is None:
                raise LeakageError(f"flop {instance.name} has no D or Q net")
            register, bit = register_bit(instance.name)
            flops.append({"name": instance.name, "spice": spice_name, "cell": instance.cell,
                          "register": register, "bit": bit, "d": nets(instance.pins["D"]),
                          "q": nets(instance.pins["Q"])})

    # Add the physical-only cells that the Verilog leaves out
    if def_path is not None:
        for name, cell in read_def_components(def_path):
            if name in physical_names:
                continue
            if cell not in subcircuits:
                raise LeakageError(f"DEF cell {cell} ({name}) has no subcircuit in the kit's SPICE")
            if not is_physical(cell, subcircuits):
                continue
            summary["physical"][cell] = summary["physical"].get(cell, 0) + 1
            summary["physical_devices"] += len(subcircuits[cell]["devices"])
            lines.append(f"{names(name)} {' '.join(RAILS[p] for p in subcircuits[cell]['pins'])} {cell}")

    summary["floating"] = floating
    return lines, port_bits, flops, summary


def input_sources(port_bits, ret_en):
    """A source line for each input bit, from the level it holds asleep"""
    levels = dict(PINS_ASLEEP, ret_en=ret_en)
    lines = []
    for direction, name, bit, node in port_bits:
        if direction == "output":
            continue
        if direction != "input" or name not in levels:
            raise LeakageError(f"no sleep level for {direction} {name}")
        high = (levels[name] >> (bit or 0)) & 1
        lines.append(f"v_{node} {node} {'high' if high else '0'} 0")
    return lines


def flop_levels(flops, ret_en, count_done):
    """Each flop's Q asleep, from the register table"""
    state = sleep_state(ret_en, count_done)
    unknown = sorted({flop["register"] for flop in flops} - set(state))
    if unknown:
        raise LeakageError(f"no sleep state for the register {', '.join(unknown)}")
    return [(state[flop["register"]] >> flop["bit"]) & 1 for flop in flops]


def model_includes(corner, pdk):
    """The kit's models for a corner, included as signoff writes its decks"""
    models = pathlib.Path(pdk) / MODELS
    rescap = {"nom": "typical", "low": "low", "high": "high"}
    if corner.res not in rescap or corner.cap not in rescap:
        raise LeakageError(f"corner {corner.name}: res {corner.res!r} or cap {corner.cap!r} is unknown")
    files = [models / "continuous" / f"parameters_fet_{corner.process}.spice",
             models / "continuous" / f"parameters_res_{corner.res}.spice",
             models / "continuous" / f"parameters_cap_{corner.cap}.spice"]
    files += [models / "continuous" / f"models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [models / "corners" / f"{corner.process}.spice",
              models / "corners" / corner.process / "specialized_cells.spice",
              models / "rescap" / f"res_{rescap[corner.res]}__cap_{rescap[corner.cap]}.spice",
              models / "rescap" / f"res_{rescap[corner.res]}__cap_{rescap[corner.cap]}__lin.spice"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise LeakageError(f"model file {', '.join(missing)} is missing")
    params = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1",
              "mismatch_factor=1"]
    return [f".param {param}" for param in params] + [f".include {path}" for path in files]


def write_deck(path, corner, ret_en, cells_path, cell_spice, conversion, count_done, pdk):
    lines, port_bits, flops, summary = conversion
    vdd = corner.vdd
    deck = [f"* Controller leakage asleep at {corner.name}, {corner.process}, {vdd:g} V, "
            f"{corner.temp:g} C, RET_EN {ret_en}"]
    deck += model_includes(corner, pdk)
    deck += [f".temp {corner.temp:g}", f".include {cell_spice}", f".include {cells_path}", ""]

    # Keep gmin's shunts below the leakage being measured
    deck += ["* gmin's default 1e-12 S across each junction would add picoamperes a device",
             ".option gmin=1e-15 abstol=1e-15", ""]

    deck += ["* supply, and the input pins on a source of their own",
             f"vvdd vdd 0 {vdd:g}", f"vhigh high 0 {vdd:g}"]
    deck += input_sources(port_bits, ret_en)
    deck.append("")

    # Set the slave latches to the state held asleep
    deck.append("* flops in the state held asleep")
    levels = flop_levels(flops, ret_en, count_done)
    for flop, level in zip(flops, levels):
        follow, inverse = STORAGE_NODES[flop["cell"]]
        deck.append(f".ic v({flop['spice']}.{follow})={vdd * level:g} "
                    f"v({flop['spice']}.{inverse})={vdd * (1 - level):g}")
    deck.append("")

    # Measure the supply, every flop and the sleep outputs at the end
    outputs = output_nodes(port_bits, ret_en)
    deck.append(f".meas tran i_mid avg i(vvdd) from={RUN_TIME * 0.4:g} to={RUN_TIME * 0.5:g}")
    deck.append(f".meas tran i_end avg i(vvdd) from={RUN_TIME * 0.9:g} to={RUN_TIME:g}")
    for index, flop in enumerate(flops):
        deck.append(f".meas tran q{index} find v({flop['q']}) at={RUN_TIME:g}")
        deck.append(f".meas tran d{index} find v({flop['d']}) at={RUN_TIME:g}")
    for index, (node, _, _) in enumerate(outputs):
        deck.append(f".meas tran out{index} find v({node}) at={RUN_TIME:g}")
    deck.append("")

    saved = ["i(vvdd)"] + [f"v({flop[pin]})" for flop in flops for pin in ("q", "d")]
    saved += [f"v({node})" for node, _, _ in outputs]
    deck += [".control", "set num_threads=1", "save " + " ".join(dict.fromkeys(saved)),
             f"tran {RUN_TIME / 200:g} {RUN_TIME:g}", "quit", ".endc", ".end"]
    path.write_text("\n".join(deck) + "\n")
    return levels, outputs


def output_nodes(port_bits, ret_en):
    expected = expected_outputs(ret_en)
    return [(node, f"{name}" if bit is None else f"{name}[{bit}]", (expected[name] >> (bit or 0)) & 1)
            for direction, name, bit, node in port_bits
            if direction == "output" and name in expected]


def run_ngspice(deck, log):
    """Run one deck; its figures and its CPU time in seconds"""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with log.open("w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                   stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise LeakageError(f"ngspice failed (exit {process.returncode}), see {log}")
    for marker in ("Error", "error:", "singular matrix", "Timestep too small", "simulation(s) aborted"):
        if marker in text:
            raise LeakageError(f"ngspice reported {marker!r}, see {log}")
    figures = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)", text, flags=re.M):
        try:
            figures[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return figures, usage.ru_utime + usage.ru_stime


def check_run(figures, vdd, flops, levels, outputs, log):
    """The supply current in amperes, after checking that the state held and the run settled"""
    def figure(name):
        if name not in figures:
            raise LeakageError(f"no figure {name} in {log}")
        return figures[name]

    def logic(value, name):
        if value > 0.9 * vdd:
            return 1
        if value < 0.1 * vdd:
            return 0
        raise LeakageError(f"{name} sits at {value:.3f} V, between the rails, in {log}")

    for index, (flop, level) in enumerate(zip(flops, levels)):
        q = logic(figure(f"q{index}"), f"Q of {flop['name']}")
        d = logic(figure(f"d{index}"), f"D of {flop['name']}")
        if q != level:
            raise LeakageError(f"flop {flop['name']} lost its state (Q {q}, set {level}) in {log}")
        if d != q:
            raise LeakageError(f"flop {flop['name']} would change at a clock edge (D {d}, Q {q}) in {log}")
    for index, (_, name, level) in enumerate(outputs):
        if logic(figure(f"out{index}"), name) != level:
            raise LeakageError(f"output {name} is not {level} asleep in {log}")

    middle, end = -figure("i_mid"), -figure("i_end")
    if end <= 0.0:
        raise LeakageError(f"VDD current {end:g} A is not drawn from the supply in {log}")
    if abs(middle - end) > SETTLE_TOLERANCE * end:
        raise LeakageError(f"VDD current moved from {middle:g} to {end:g} A, not settled, in {log}")
    return end


def liberty_figures(netlist, pdk):
    """make ctrl-leakage's figure at each Liberty check corner, in amperes"""
    _, counts = ctrl_leakage.read_netlist(netlist)
    figures = {}
    for name, _, _, _ in LIBERTY_CHECKS:
        library = pathlib.Path(pdk) / ctrl_leakage.LIB_DIR / f"{ctrl_leakage.LIB_PREFIX}{name}.lib"
        _, voltage, cells = ctrl_leakage.read_liberty(library)
        power, _ = ctrl_leakage.total_leakage(counts, cells, library.name)
        figures[name] = power / voltage
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=pathlib.Path, default=NETLIST,
                        help="routed controller netlist (default: make flow's 6_final.v)")
    parser.add_argument("--def", dest="def_path", type=pathlib.Path,
                        help="its DEF, for the fill, tap and decap cells (default: beside the netlist)")
    parser.add_argument("--out", type=pathlib.Path, default=OUT, help="run folder")
    parser.add_argument("--record", type=pathlib.Path, default=RECORD, help="record to write")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2], help="ngspice runs at once")
    parser.add_argument("--corner", action="append",
                        help="sleep corner, repeatable (default: every corner of the limits file)")
    parser.add_argument("--no-liberty-check", action="store_true",
                        help="skip the runs at the Liberty corners")
    args = parser.parse_args(argv)
    def_path = args.def_path or args.netlist.with_suffix(".def")

    try:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise LeakageError("PDK_ROOT is not set")
        cell_spice = pathlib.Path(pdk) / CELL_SPICE

        # Convert the netlist
        subcircuits = read_subcircuits(cell_spice)
        directions = read_lef_directions(pathlib.Path(pdk) / CELL_LEF)
        count_done = read_start_edges()
        conversion = convert(args.netlist, def_path, subcircuits, directions)
        lines, port_bits, flops, summary = conversion
        print(f"ctrl_leakage_spice: {args.netlist}: module {summary['module']}, {summary['cells']} cells "
              f"with {summary['devices']} devices, {len(flops)} flops, "
              f"{sum(summary['physical'].values())} fill and tap cells", flush=True)
        args.out.mkdir(parents=True, exist_ok=True)
        cells_path = args.out / "drowsy_ctrl.spice"
        cells_path.write_text(f"* {summary['module']} from {args.netlist.name}, kit cells\n"
                              + "\n".join(lines) + "\n")

        # List the runs
        corners = read_corners()
        if args.corner:
            unknown = sorted(set(args.corner) - {corner.name for corner in corners})
            if unknown:
                raise LeakageError(f"no corner {', '.join(unknown)} in {LIMITS.name}")
            corners = [corner for corner in corners if corner.name in args.corner]
        runs = [(corner, ret_en, "sleep") for corner in corners for ret_en in (1, 0)]
        if not args.no_liberty_check:
            runs = [(Corner(name, process, vdd, temp), 1, "liberty")
                    for name, process, vdd, temp in LIBERTY_CHECKS] + runs

        # Run the decks, two at most at once
        def run(case):
            corner, ret_en, kind = case
            folder = args.out / f"{corner.name}_ret{ret_en}"
            folder.mkdir(parents=True, exist_ok=True)
            deck = folder / "run.sp"
            levels, outputs = write_deck(deck, corner, ret_en, cells_path.resolve(), cell_spice,
                                         conversion, count_done, pdk)
            print(f"ctrl_leakage_spice: running {corner.name} RET_EN {ret_en}", flush=True)
            started = time.monotonic()
            figures, cpu = run_ngspice(deck, folder / "run.log")
            current = check_run(figures, corner.vdd, flops, levels, outputs, folder / "run.log")
            print(f"ctrl_leakage_spice: {corner.name} RET_EN {ret_en}: {current * 1e9:.3f} nA, "
                  f"CPU {cpu:.1f} s, wall {time.monotonic() - started:.1f} s", flush=True)
            return case, current, cpu

        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(run, case) for case in runs]
            try:
                results = [future.result() for future in futures]
            except BaseException:
                pool.shutdown(cancel_futures=True)
                raise
        liberty = {} if args.no_liberty_check else liberty_figures(args.netlist, pdk)
    except (LeakageError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"ctrl_leakage_spice: FAILED: {error}", file=sys.stderr)
        return 1

    record = write_record(args, def_path, summary, flops, results, liberty)
    args.record.parent.mkdir(parents=True, exist_ok=True)
    args.record.write_text(record)
    print(record, end="")
    return 0


def write_record(args, def_path, summary, flops, results, liberty):
    digest = hashlib.sha256(args.netlist.read_bytes()).hexdigest()[:16]
    physical = ", ".join(f"{count} {cell.removeprefix(ctrl_leakage.LIB_PREFIX)}"
                         for cell, count in sorted(summary["physical"].items()))
    try:
        netlist = args.netlist.resolve().relative_to(ROOT)
    except ValueError:
        netlist = args.netlist
    lines = [
        "# generated by make ctrl-leakage-spice (scripts/ctrl_leakage_spice.py), do not edit",
        f"# netlist {netlist} (sha256 {digest}), module {summary['module']}: {summary['cells']} cells "
        f"on {summary['devices']} kit devices, each an X line of its sky130_fd_sc_hd subcircuit",
        f"# physical-only cells from {def_path.name}: {physical or 'none'}, with "
        f"{summary['physical_devices']} devices in their SPICE views",
        "# models as signoff's decks include them (libs.tech/combined, continuous and corners)",
        "# pins asleep: CLK 0, RST_N 1, CE 0, WE 0, ADDR 0, DIN 0, SLEEP 1, DROWSY_EN 1, RET_EN as listed,",
        "# outputs open. Every flop's slave latch is set by .ic to the state held asleep (RET_EN 1: AWAKE 0,",
        "# ISO 1, VDDP_EN 0, GEN_ON 1, STALL 0, start count done. RET_EN 0: AWAKE 1, GEN_ON 0, count 0),",
        f"# then {RUN_TIME * 1e6:g} us of transient with CLK stopped. Each run checks that every flop",
        "# kept its state with D equal to Q and that the current settled. Current is VDD's (every VPWR",
        "# and VPB), averaged over the last 10 % of the run; input pins are on a source of their own.",
        "",
        f"{'run':<8} {'corner':<14} {'process':<7} {'VDD V':>6} {'temp C':>7} {'RET_EN':>6} "
        f"{'I_VDD nA':>10} {'CPU s':>7}",
    ]
    for (corner, ret_en, kind), current, cpu in results:
        lines.append(f"{kind:<8} {corner.name:<14} {corner.process:<7} {corner.vdd:6.2f} "
                     f"{corner.temp:7.0f} {ret_en:>6} {current * 1e9:10.3f} {cpu:7.1f}")
    if liberty:
        lines += ["", "# Liberty check: make ctrl-leakage's state-averaged sum at the same corner",
                  f"{'Liberty corner':<14} {'Liberty nA':>11} {'ngspice nA':>11} {'ratio':>6}"]
        for (corner, _, kind), current, _ in results:
            if kind == "liberty":
                lines.append(f"{corner.name:<14} {liberty[corner.name] * 1e9:11.2f} "
                             f"{current * 1e9:11.2f} {current / liberty[corner.name]:6.2f}")
    lines.append("")
    for (corner, ret_en, kind), current, _ in results:
        if kind == "sleep":
            lines.append(f"ctrl_leakage_spice_{corner.name}_ret{ret_en}_na = {current * 1e9:.3f}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
