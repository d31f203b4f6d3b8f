#!/usr/bin/env python3
"""Controller cell leakage from Liberty"""

import argparse
import collections
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "flow" / "results" / "sky130hd" / "drowsy_ctrl" / "base" / "6_final.v"
LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
LIB_PREFIX = "sky130_fd_sc_hd__"
CORNERS = ["ff_100C_1v95", "tt_025C_1v80"]

# Fill and tap cells have no Liberty view and no device that leaks between the rails
PHYSICAL_ONLY = re.compile(r"^sky130_fd_sc_hd__(fill|tapvpwrvgnd)_\d+$")

POWER_UNITS = {"W": 1.0, "mW": 1e-3, "uW": 1e-6, "nW": 1e-9, "pW": 1e-12, "fW": 1e-15}
VERILOG_KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign",
                    "supply0", "supply1", "tri", "parameter", "localparam"}


class LeakageError(Exception):
    pass


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def read_liberty(path):
    """The library's name, its supply in volts and each cell's cell_leakage_power in watts"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LeakageError(f"Liberty file {path} is missing")
    text = strip_comments(path.read_text(errors="replace"))

    name = re.match(r"\s*library\s*\(\s*\"?([\w.]+)\"?\s*\)", text)
    if not name:
        raise LeakageError(f"{path.name}: no library group")

    unit = re.search(r"leakage_power_unit\s*:\s*\"?\s*([0-9.]+)\s*([a-zA-Z]+)\s*\"?\s*;", text)
    if not unit:
        raise LeakageError(f"{path.name}: no leakage_power_unit")
    if unit.group(2) not in POWER_UNITS:
        raise LeakageError(f"{path.name}: unknown leakage_power_unit {unit.group(0)!r}")
    scale = float(unit.group(1)) * POWER_UNITS[unit.group(2)]

    voltage = re.search(r"nom_voltage\s*:\s*([-+0-9.eE]+)\s*;", text)
    if not voltage:
        voltage = re.search(r"operating_conditions\s*\([^)]*\)\s*\{[^}]*?\bvoltage\s*:\s*([-+0-9.eE]+)",
                            text)
    if not voltage or float(voltage.group(1)) <= 0.0:
        raise LeakageError(f"{path.name}: no nom_voltage or operating_conditions voltage")

    # Walk the groups, taking the attribute only at the cell's own level
    cells = {}
    depth = 0
    cell = None
    cell_depth = None
    token = re.compile(r"\bcell\s*\(\s*\"?([\w$]+)\"?\s*\)\s*\{|\{|\}|"
                       r"\bcell_leakage_power\s*:\s*([-+0-9.eE]+)\s*;")
    for match in token.finditer(text):
        if match.group(1):
            depth += 1
            cell, cell_depth = match.group(1), depth
            if cell in cells:
                raise LeakageError(f"{path.name}: cell {cell} defined twice")
            cells[cell] = None
        elif match.group(0) == "{":
            depth += 1
        elif match.group(0) == "}":
            if cell is not None and depth == cell_depth:
                cell = None
            depth -= 1
            if depth < 0:
                raise LeakageError(f"{path.name}: unbalanced braces")
        elif cell is not None and depth == cell_depth:
            cells[cell] = float(match.group(2)) * scale
    if depth != 0:
        raise LeakageError(f"{path.name}: unbalanced braces")
    if not cells:
        raise LeakageError(f"{path.name}: no cells")
    return name.group(1).removeprefix(LIB_PREFIX), float(voltage.group(1)), cells


def read_module(path):
    """Name and comment-free text of the one module in a flat structural Verilog netlist"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LeakageError(f"netlist {path} is missing (run make flow first)")
    text = strip_comments(path.read_text(errors="replace"))

    modules = re.findall(r"\bmodule\s+(\w+)", text)
    if len(modules) != 1:
        raise LeakageError(f"{path.name}: expected one flat module, found {modules or 'none'}")
    return modules[0], text


def read_netlist(path):
    """Instances of each cell in a flat structural Verilog netlist"""
    module, text = read_module(path)

    counts = collections.Counter()
    for statement in text.split(";"):
        match = re.match(r"\s*(\w+)\s+(\\\S+|\w+)\s*\(", statement)
        if match and match.group(1) not in VERILOG_KEYWORDS:
            counts[match.group(1)] += 1
    if not counts:
        raise LeakageError(f"{pathlib.Path(path).name}: no cell instances")
    return module, counts


def total_leakage(counts, cells, liberty_name):
    """Summed leakage in watts and the number of physical-only instances left out"""
    missing = sorted(name for name in counts
                     if name not in cells and not PHYSICAL_ONLY.match(name))
    if missing:
        raise LeakageError(f"{liberty_name}: no such cell for {', '.join(missing)}")
    no_figure = sorted(name for name in counts if name in cells and cells[name] is None)
    if no_figure:
        raise LeakageError(f"{liberty_name}: no cell_leakage_power for {', '.join(no_figure)}")
    total = sum(count * cells[name] for name, count in counts.items() if name in cells)
    physical = sum(count for name, count in counts.items() if name not in cells)
    return total, physical


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=pathlib.Path, default=NETLIST,
                        help="routed or synthesised controller netlist (default: make flow's 6_final.v)")
    parser.add_argument("--liberty", type=pathlib.Path, action="append",
                        help="Liberty file, repeatable (default: the kit's hd files of --corner)")
    parser.add_argument("--corner", action="append",
                        help=f"Liberty corner of the hd library, repeatable (default: {' '.join(CORNERS)})")
    args = parser.parse_args(argv)

    try:
        # Pick the Liberty files
        libraries = list(args.liberty or [])
        if not libraries or args.corner:
            pdk = os.environ.get("PDK_ROOT")
            if not pdk:
                raise LeakageError("PDK_ROOT is not set")
            libraries += [pathlib.Path(pdk) / LIB_DIR / f"{LIB_PREFIX}{corner}.lib"
                          for corner in (args.corner or CORNERS)]

        # Count the instances
        module, counts = read_netlist(args.netlist)
        print(f"ctrl_leakage: {args.netlist}: module {module}, {sum(counts.values())} instances "
              f"of {len(counts)} cells", flush=True)

        # Sum each Liberty corner
        results = []
        for library in libraries:
            print(f"ctrl_leakage: reading {library}", flush=True)
            corner, voltage, cells = read_liberty(library)
            power, physical = total_leakage(counts, cells, library.name)
            results.append((corner, power, voltage, physical))
    except (LeakageError, OSError) as error:
        print(f"ctrl_leakage: FAILED: {error}", file=sys.stderr)
        return 1

    print(f"{'Liberty corner':<16} {'supply V':>8} {'leakage nW':>11} {'leakage nA':>11}")
    for corner, power, voltage, physical in results:
        print(f"{corner:<16} {voltage:8.2f} {power * 1e9:11.2f} {power / voltage * 1e9:11.2f}")
    physical = results[0][3]
    if physical:
        print(f"({physical} fill and tap instances have no Liberty view and are left out)")
    for corner, power, voltage, _ in results:
        print(f"ctrl_leakage_{corner}_na = {power / voltage * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
