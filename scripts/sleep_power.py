#!/usr/bin/env python3
"""Net sleep power in both modes

Reads the run folders of `signoff sim ... standby standby_off --corner ... --at temp=...
--out DIR` and writes the record of make sleep-power: the macro's net sleep power with retention on and
off at each corner and temperature, the temperature where the two cross, and the split by
block of every run.
"""
import argparse
import pathlib
import re
import sys

FOLDER = re.compile(r"^(\w+?)_temp_(-?[\d.]+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
BLOCKS = ["generator_na", "reference_na", "rail_switches_na", "header_na", "timing_vdd_na",
          "slices_vdd_na", "controller_na", "timing_na", "wordline_drivers_na", "slices_vddp_na",
          "load_na"]
MODES = {"standby": "on", "standby_off": "off"}


class RecordError(Exception):
    pass


def read_log(path):
    """Figures that a run's deck printed as 'name = value', the last of each."""
    figures = {}
    for line in path.read_text().splitlines():
        figure = FIGURE.match(line.strip())
        if not figure:
            continue
        try:
            figures[figure.group(1)] = float(figure.group(2))
        except ValueError:
            raise RecordError(f"{figure.group(1)} is not a number in {path}: {line.strip()}") from None
    if not figures:
        raise RecordError(f"{path} holds no figure")
    return figures


def read_runs(out_dir):
    """Figures of every run under OUT/spec, keyed by (mode, corner, temperature)."""
    runs = {}
    for bench, mode in MODES.items():
        bench_dir = pathlib.Path(out_dir) / "spec" / bench
        if not bench_dir.is_dir():
            raise RecordError(f"no {bench} runs in {bench_dir}")
        for run_dir in sorted(bench_dir.iterdir()):
            if not run_dir.is_dir():
                continue
            match = FOLDER.match(run_dir.name)
            if not match:
                raise RecordError(f"run folder {run_dir} is not CORNER_temp_T")
            log = run_dir / "run.log"
            if not log.is_file():
                raise RecordError(f"{log} is missing")
            runs[(mode, match.group(1), float(match.group(2)))] = read_log(log)
    return runs


def crossing(points):
    """Temperature where on minus off changes sign, interpolated; None if it never does."""
    for (t1, d1), (t2, d2) in zip(points, points[1:]):
        if d1 == 0:
            return t1
        if (d1 < 0) != (d2 < 0):
            return t1 + (t2 - t1) * d1 / (d1 - d2)
    return None


def record(runs):
    corners = sorted({corner for _, corner, _ in runs}, key=lambda c: (c != "tt", c))
    temperatures = sorted({t for _, _, t in runs})
    lines = ["corner   temp C  retention on nW  retention off nW  cheaper"]
    advice = []
    for corner in corners:
        points = []
        for temperature in temperatures:
            try:
                on = runs[("on", corner, temperature)]["power_nw"]
                off = runs[("off", corner, temperature)]["power_nw"]
            except KeyError as missing:
                raise RecordError(f"{corner} at {temperature:g} C lacks {missing}") from None
            points.append((temperature, on - off))
            cheaper = "on" if on < off else "off"
            lines.append(f"{corner:8s} {temperature:6.0f}  {on:15.1f}  {off:16.1f}  {cheaper}")
        cross = crossing(points)
        if cross is None:
            mode = "on" if points[0][1] < 0 else "off"
            advice.append(f"{corner}: retention {mode} costs less at every temperature run")
        else:
            colder = "off" if points[0][1] > 0 else "on"
            warmer = "on" if colder == "off" else "off"
            advice.append(f"{corner}: the modes cross near {cross:.0f} C; retention {colder} costs "
                          f"less below it, retention {warmer} above it")
    lines += [""] + advice + ["", "current by block, nA (run, then each block as printed)"]
    for (mode, corner, temperature), figures in sorted(runs.items()):
        missing = [name for name in ["total_na", *BLOCKS] if name not in figures]
        if missing:
            raise RecordError(f"retention {mode} at {corner} {temperature:g} C lacks {missing}")
        split = ", ".join(f"{name[:-3]} {figures[name]:.3f}" for name in BLOCKS)
        lines.append(f"retention {mode:3s} {corner} {temperature:g} C: total {figures['total_na']:.3f}, "
                     f"{split}")
    return "\n".join(lines) + "\n"


def block_split(out_dir, bench="standby"):
    """The current by block of every run of one bench under OUT/spec, a line each."""
    bench_dir = pathlib.Path(out_dir) / "spec" / bench
    if not bench_dir.is_dir():
        raise RecordError(f"no {bench} runs in {bench_dir}")
    lines = []
    for run_dir in sorted(path for path in bench_dir.iterdir() if path.is_dir()):
        log = run_dir / "run.log"
        if not log.is_file():
            raise RecordError(f"{log} is missing")
        figures = read_log(log)
        missing = [name for name in ["total_na", *BLOCKS] if name not in figures]
        if missing:
            raise RecordError(f"{log} lacks {missing}")
        split = ", ".join(f"{name[:-3]} {figures[name]:.3f}" for name in BLOCKS)
        lines.append(f"{bench} {run_dir.name} nA: total {figures['total_na']:.3f}, {split}")
    if not lines:
        raise RecordError(f"no run folder in {bench_dir}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", help="the --out folder of signoff sim")
    parser.add_argument("--split", action="store_true",
                        help="print only the standby bench's current by block, for each of its runs")
    arguments = parser.parse_args(argv)
    try:
        if arguments.split:
            print(block_split(arguments.out), end="")
        else:
            print(record(read_runs(arguments.out)), end="")
    except (OSError, RecordError) as error:
        print(f"sleep_power: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
