#!/usr/bin/env python3
"""Drowsy controller through the stock ORFS flow"""

import argparse
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW_SOURCE = ROOT / "flow"
LIMITS = ROOT / "signoff" / "islandretentionram.limits.toml"
LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# Liberty of each timed corner; typical is timed for the record only
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}

# Locked corners and the Liberty corner that stands for each
CORNER_LIBERTY = {"ss_cold": "slow", "sf_hot": "slow", "fs_hot": "slow",
                  "ff_hot": "fast", "tt": "typical"}

# Steps that must have applied the derate
TIMED_LOGS = ["2_1_floorplan.log", "3_4_place_resized.log", "4_1_cts.log", "5_1_grt.log",
              "5_2_route.log", "6_report.log"]
DERATE_LINE = re.compile(r"^drowsy_ctrl derate: early ([0-9.]+) late ([0-9.]+)$", re.M)

NUMBER = r"(-?[0-9]+(?:\.[0-9]+)?)"
STA_PATTERNS = {
    "corner": re.compile(r"^corner (\w+)$"),
    "setup": re.compile(rf"^setup_slack_ns {NUMBER}$"),
    "hold": re.compile(rf"^hold_slack_ns {NUMBER}$"),
    "output": re.compile(rf"^output (\S+) max {NUMBER} min {NUMBER}$"),
    "group": re.compile(rf"^group (inputs|outputs) setup {NUMBER} hold {NUMBER}$"),
    "derate": re.compile(rf"^derate late {NUMBER} early {NUMBER}$"),
    "clock_load": re.compile(rf"^clock_load_ff {NUMBER}$"),
    "done": re.compile(r"^sta done$"),
}
STA_KEYWORDS = ("corner", "setup_slack_ns", "hold_slack_ns", "group", "output", "derate", "clock_load_ff",
                "sta done")


class ReportError(Exception):
    pass


def parse_sta(text):
    """Figures of one corner's timing log written by flow/sta.tcl"""
    result = {"outputs": {}, "groups": {}}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(STA_KEYWORDS):
            continue
        for key, pattern in STA_PATTERNS.items():
            match = pattern.match(line)
            if match:
                break
        else:
            raise ReportError(f"unparsed timing line: {line!r}")

        if key == "output":
            name, latest, earliest = match.groups()
            if name in result["outputs"]:
                raise ReportError(f"output {name} reported twice")
            result["outputs"][name] = (float(latest), float(earliest))
        elif key == "group":
            name, setup, hold = match.groups()
            if name in result["groups"]:
                raise ReportError(f"group {name} reported twice")
            result["groups"][name] = (float(setup), float(hold))
        elif key in result:
            raise ReportError(f"{key} reported twice")
        elif key == "corner":
            result[key] = match.group(1)
        elif key == "derate":
            result[key] = (float(match.group(1)), float(match.group(2)))
        elif key == "done":
            result[key] = True
        else:
            result[key] = float(match.group(1))

    for key in ("corner", "setup", "hold", "derate", "clock_load", "done"):
        if key not in result:
            raise ReportError(f"timing log has no {key} line")
    if not result["outputs"]:
        raise ReportError("timing log has no output lines")
    if sorted(result["groups"]) != ["inputs", "outputs"]:
        raise ReportError("timing log lacks the inputs or outputs group")
    return result


def parse_route_drc(report, log):
    """Detailed-route DRC count, from the report and the router's own total"""
    in_report = len(re.findall(r"^\s*violation type:", report, re.M))
    totals = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.?\s*$", log, re.M)
    if not totals:
        raise ReportError("route log has no violation total")
    if int(totals[-1]) != in_report:
        raise ReportError(f"route report lists {in_report} violations, the router counted {totals[-1]}")
    return in_report


def parse_antenna(report, log):
    """Antenna violations of the last check after detailed route"""
    nets = re.findall(r"\[INFO ANT-0002\] Found ([0-9]+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found ([0-9]+) pin violations\.", log)
    if not nets or not pins:
        raise ReportError("route log has no antenna check")
    count = int(nets[-1])
    if count == 0 and report.strip():
        raise ReportError("antenna report is not empty but the check counted 0")
    return count


def derate_pct(late, early):
    """Smaller of the late and early derates, in percent"""
    return 100.0 * min(late - 1.0, 1.0 - early)


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def run_flow(work, cores):
    # Start from an empty folder so no stale result is read
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(cores))
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW_SOURCE / 'config.mk'}",
               f"WORK_HOME={work}"]
    print(f"flow: ORFS into {work} on {cores} cores", flush=True)
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, env=env, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise ReportError(f"ORFS failed with status {status}, see {work / 'flow.log'}")


def run_sta(work, corner):
    results = work / "results" / "sky130hd" / "drowsy_ctrl" / "base"
    reports = work / "reports" / "sky130hd" / "drowsy_ctrl" / "base"
    env = dict(os.environ, CTRL_RESULTS=str(results), CTRL_CORNER=corner,
               CTRL_LIB=os.path.join(os.environ["PDK_ROOT"], LIB_DIR, LIBERTY[corner]),
               CTRL_SDC_FILE=str(FLOW_SOURCE / "drowsy_ctrl.sdc"),
               CTRL_DERATE_TCL=str(FLOW_SOURCE / "derate.tcl"))
    print(f"flow: final timing at the {corner} corner", flush=True)
    log = reports / f"sta_{corner}.log"
    with open(log, "w") as out:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit",
                                 str(FLOW_SOURCE / "sta.tcl")],
                                env=env, stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise ReportError(f"timing at {corner} failed with status {status}, see {log}")
    timing = parse_sta(read(log))
    if timing["corner"] != corner:
        raise ReportError(f"{log} is for corner {timing['corner']}")
    return timing


def check_derate_applied(logs):
    """Every timed step printed the derate it sourced"""
    applied = set()
    for name in TIMED_LOGS:
        found = DERATE_LINE.findall(read(logs / name))
        if not found:
            raise ReportError(f"{name}: the step ran without the derate")
        applied.update(found)
    if len(applied) != 1:
        raise ReportError(f"steps applied differing derates: {sorted(applied)}")
    early, late = applied.pop()
    return float(late), float(early)


def locked_delays():
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    return {corner["name"]: corner["params"]["ctrl_delay"] for corner in corners}


def write_record(path, timing, cpu_minutes, wall_minutes, cores):
    lines = [
        "# generated by make flow: python3 flow/flow.py --record " + str(path.relative_to(ROOT)),
        "# routed drowsy_ctrl (ORFS, sky130hd, extracted 6_final.spef), final timing one Liberty",
        "# corner at a time with the 5 % derate; clock-to-output in ns from CLK at the pin",
        f"# flow: {cpu_minutes:.1f} CPU minutes, {wall_minutes:.1f} minutes wall on {cores} cores",
        "",
        "output      " + "  ".join(f"{corner + ' max':>12} {corner + ' min':>12}" for corner in timing),
    ]
    names = sorted(timing["slow"]["outputs"],
                   key=lambda name: [int(part) if part.isdigit() else part
                                     for part in re.split(r"(\d+)", name)])
    for name in names:
        cells = "  ".join(f"{timing[corner]['outputs'][name][0]:12.3f} "
                          f"{timing[corner]['outputs'][name][1]:12.3f}" for corner in timing)
        lines.append(f"{name:<11} {cells}")

    lines += ["", "worst slack (ns)   " + "  ".join(f"{corner:>16}" for corner in timing)]
    for label, pick in (("setup, all", lambda result: result["setup"]),
                        ("setup, from inputs", lambda result: result["groups"]["inputs"][0]),
                        ("setup, to outputs", lambda result: result["groups"]["outputs"][0]),
                        ("hold, all", lambda result: result["hold"]),
                        ("hold, from inputs", lambda result: result["groups"]["inputs"][1]),
                        ("hold, to outputs", lambda result: result["groups"]["outputs"][1])):
        lines.append(f"{label:<18} " + "  ".join(f"{pick(timing[corner]):16.3f}" for corner in timing))
    lines += ["", f"{'CLK pin load (fF)':<18} " + "  ".join(f"{timing[corner]['clock_load']:16.1f}"
                                                               for corner in timing)]

    lines += ["", "corner    Liberty   routed max   routed min   locked ctrl_delay   routed - locked"]
    for corner, delay in locked_delays().items():
        liberty = CORNER_LIBERTY[corner]
        outputs = timing[liberty]["outputs"].values()
        latest = max(pair[0] for pair in outputs)
        earliest = min(pair[1] for pair in outputs)
        lines.append(f"{corner:<9} {liberty:<9} {latest:10.3f}   {earliest:10.3f}   "
                     f"{delay:17.3f}   {latest - delay:+15.3f}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"flow: record written to {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=pathlib.Path, help="run folder (default: $SIGNOFF_DIR/flow or build/flow)")
    parser.add_argument("--record", type=pathlib.Path, help="write the clock-to-output record here")
    args = parser.parse_args()

    if args.work:
        work = args.work.resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"
    cores = int(os.environ.get("NUM_CORES", "2"))

    # Run the flow and time it
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_flow(work, cores)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    wall_minutes = (time.monotonic() - start) / 60
    print(f"flow: {cpu_minutes:.1f} CPU minutes, {wall_minutes:.1f} minutes wall", flush=True)

    # Read the routed layout's checks
    reports = work / "reports" / "sky130hd" / "drowsy_ctrl" / "base"
    logs = work / "logs" / "sky130hd" / "drowsy_ctrl" / "base"
    route_log = read(logs / "5_2_route.log")
    drc = parse_route_drc(read(reports / "5_route_drc.rpt"), route_log)
    antenna = parse_antenna(read(reports / "drt_antennas.log"), route_log)
    flow_derate = check_derate_applied(logs)

    # Time each corner alone on the extracted layout
    timing = {corner: run_sta(work, corner) for corner in LIBERTY}
    for corner, result in timing.items():
        if abs(result["derate"][0] - flow_derate[0]) > 1e-3 or abs(result["derate"][1] - flow_derate[1]) > 1e-3:
            raise ReportError(f"derate timed at {corner} {result['derate']} differs from the flow's {flow_derate}")

    for corner in ("slow", "fast"):
        outputs = timing[corner]["outputs"].values()
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold']:.4f}")
        print(f"clock_to_output_max_{corner}_ns = {max(pair[0] for pair in outputs):.4f}")
        print(f"clock_to_output_min_{corner}_ns = {min(pair[1] for pair in outputs):.4f}")
    print(f"route_drc = {drc}")
    print(f"route_antenna = {antenna}")
    print(f"route_violations = {drc + antenna}")
    print(f"derate_pct = {min(derate_pct(*result['derate']) for result in timing.values()):.2f}")

    if args.record:
        write_record(args.record.resolve(), timing, cpu_minutes, wall_minutes, cores)


if __name__ == "__main__":
    try:
        main()
    except (ReportError, KeyError, OSError) as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
