#!/usr/bin/env python3
# Logic bench around the macro model

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES_DIR = ROOT / "tests" / "cases"
CASES = [
    "logic_r3_active_reset",
    "logic_r5_sleep",
    "logic_r18_rows",
    "logic_modes",
    "logic_random_drowsy",
    "logic_random_active",
    "logic_random_resets",
    "logic_random_sleep",
    "logic_ret_sleep",
    "logic_ret_held",
    "logic_ret_reset",
    "logic_random_ret",
]
BENCH_SOURCES = ["benches/logic/tb_logic.sv", "benches/logic/reference.sv",
                 "model/islandretentionram.sv"]
CONTROLLER = "rtl/drowsy_ctrl.sv"

RANDOM_KEYS = ["seed", "edges", "request", "write", "reset", "sleep", "stop", "drowsy", "level"]
# RET_EN toggles are optional in a random line, so the older cases stay as they are
OPTIONAL_KEYS = {"ret": "0"}
SUMMARY = ["edges", "checks", "data_checks", "reads", "writes", "stall_edges", "dropped_in_sleep",
           "resets", "near_edge_resets", "sleeps", "sleeps_on_held", "single_edge_sleeps",
           "clock_stops", "drowsy_toggles", "level_toggles", "ret_toggles", "gen_starts",
           "vddp_stalls", "protocol_errors", "reset_unknowns", "failures"]
SUMMARY_LINE = re.compile(r"^(\w+) = (-?\d+)$")
FIELDS = 10


class CaseError(Exception):
    pass


def number(text, low, high, where):
    try:
        value = int(text, 0)
    except ValueError:
        raise CaseError(f"{where}: {text!r} is not a number")
    if not low <= value <= high:
        raise CaseError(f"{where}: {value} outside {low}..{high}")
    return value


def command(name, *values):
    padded = list(values) + [0] * (FIELDS - len(values))
    return " ".join([name] + [str(value) for value in padded])


def translate(path):
    """Turn a case file into the bench's command lines; any unread line is an error."""
    lines = []
    for number_in_file, raw in enumerate(path.read_text().splitlines(), 1):
        where = f"{path.name}:{number_in_file}"
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        op, args = words[0], words[1:]

        if op == "random":
            settings = {}
            for arg in args:
                key, _, value = arg.partition("=")
                if (key not in RANDOM_KEYS and key not in OPTIONAL_KEYS) or not value:
                    raise CaseError(f"{where}: unknown setting {arg!r}")
                settings[key] = value
            missing = [key for key in RANDOM_KEYS if key not in settings]
            if missing:
                raise CaseError(f"{where}: random needs {', '.join(missing)}")
            values = [number(settings["seed"], 1, 2**31 - 1, where),
                      number(settings["edges"], 1, 100000, where)]
            values += [number(settings[key], 0, 1000, where) for key in RANDOM_KEYS[2:]]
            values += [number(settings.get(key, default), 0, 1000, where)
                       for key, default in OPTIONAL_KEYS.items()]
            lines.append(command("random", *values))
        elif op in ("reset", "repeat") and not args:
            lines.append(command(op))
        elif op == "idle" and len(args) <= 1:
            lines.append(command(op, number(args[0], 1, 100000, where) if args else 1))
        elif op == "read" and len(args) == 1:
            lines.append(command(op, number(args[0], 0, 31, where)))
        elif op == "write" and len(args) == 2:
            lines.append(command(op, number(args[0], 0, 31, where), number(args[1], 0, 255, where)))
        elif op in ("sleep", "drowsy", "level", "ret") and len(args) == 1:
            lines.append(command(op, number(args[0], 0, 1, where)))
        elif op == "stop" and len(args) == 1:
            lines.append(command(op, number(args[0], 1, 10000000, where)))
        else:
            raise CaseError(f"{where}: cannot read {raw.strip()!r}")
    if not lines:
        raise CaseError(f"{path.name}: no commands")
    lines.append(command("end"))
    return "\n".join(lines) + "\n"


def compile_bench(out_dir, controller):
    image = out_dir / "tb_logic.vvp"
    sources = [str(ROOT / source) for source in BENCH_SOURCES] + [str(controller)]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources,
                            capture_output=True, text=True)
    (out_dir / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        print(result.stdout + result.stderr, end="")
        raise CaseError("iverilog failed")
    return image


def run_case(image, out_dir, name):
    path = CASES_DIR / f"{name}.txt"
    if not path.exists():
        raise CaseError(f"case file {path.relative_to(ROOT)} is missing")
    commands = out_dir / f"{name}.commands"
    commands.write_text(translate(path))

    result = subprocess.run(["vvp", "-n", str(image), f"+commands={commands}"],
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (out_dir / f"{name}.log").write_text(log)
    if result.returncode != 0 or "$finish called" not in log:
        print(log[-3000:], end="")
        raise CaseError(f"{name}: the simulation did not finish (exit {result.returncode})")

    figures = {}
    for line in log.splitlines():
        match = SUMMARY_LINE.match(line.strip())
        if match and match.group(1) in SUMMARY:
            figures[match.group(1)] = int(match.group(2))
    missing = [key for key in SUMMARY if key not in figures]
    if missing:
        raise CaseError(f"{name}: no summary line for {', '.join(missing)}")
    if figures["edges"] <= 0 or figures["checks"] <= 0:
        raise CaseError(f"{name}: ran no edges or checks")

    for line in log.splitlines():
        if " FAIL " in line or "protocol error" in line or "unknown in reset" in line:
            print(f"  {name}: {line.strip()}")
    return figures


def main():
    parser = argparse.ArgumentParser(description="logic bench around the macro model")
    parser.add_argument("--controller", default=str(ROOT / CONTROLLER),
                        help="controller source (a mutant, for make logic-mutants)")
    parser.add_argument("--out", help="work folder (default $SIGNOFF_DIR or build/logic)")
    parser.add_argument("--stop-on-failure", action="store_true",
                        help="stop after the first case that fails")
    parser.add_argument("cases", nargs="*", help="case names (default: every case)")
    args = parser.parse_args()

    out_dir = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    out_dir.mkdir(parents=True, exist_ok=True)
    names = args.cases or CASES

    try:
        print(f"compiling the bench with {Path(args.controller).name}", flush=True)
        image = compile_bench(out_dir, Path(args.controller))
        totals = dict.fromkeys(SUMMARY, 0)
        for name in names:
            figures = run_case(image, out_dir, name)
            print(f"case {name}: {figures['edges']} edges, {figures['checks']} checks, "
                  f"{figures['data_checks']} data checks, {figures['failures']} failures, "
                  f"{figures['reset_unknowns']} unknown after reset", flush=True)
            for key in SUMMARY:
                totals[key] += figures[key]
            if args.stop_on_failure and (figures["failures"] or figures["reset_unknowns"]):
                print("stopped at the first failing case")
                break
    except (CaseError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    for key in ["edges", "checks", "data_checks", "reads", "writes", "stall_edges", "resets",
                "near_edge_resets", "sleeps_on_held", "single_edge_sleeps", "clock_stops",
                "ret_toggles", "gen_starts", "vddp_stalls", "protocol_errors"]:
        print(f"{key} = {totals[key]}")
    print(f"reset_unknowns = {totals['reset_unknowns']}")
    print(f"failures = {totals['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
