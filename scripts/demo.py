#!/usr/bin/env python3
"""Whole-macro demonstration at typical"""
import argparse
import pathlib
import subprocess
import sys
import time

import numpy as np

root = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root))
sys.path.insert(0, str(root / "benches"))
import stimulus  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.offset import OffsetError, read_figure  # noqa: E402
from measure.waveform import WaveformError, read_wrdata  # noqa: E402

NEEDED = ("bit_errors", "stall_errors", "awake_in_sleep", "unsettled", "vret_min_mv", "vret_max_mv")
BITS = 8
WINDOW_S = 20e-9
PROGRESS_S = 30


class DemoError(Exception):
    pass


def run_bench(config, corner, out):
    """Run the function bench through signoff and return its printed figures."""
    command = ["signoff", "sim", config, "function", "--corner", corner, "--out", str(out)]
    print("running: " + " ".join(command), flush=True)
    log_path = out.parent / f"{out.name}.log"
    start = time.monotonic()
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(command, cwd=root, stdout=log_file, stderr=subprocess.STDOUT, text=True)

        # report progress while the bench runs, about six minutes at tt
        while True:
            try:
                returncode = process.wait(timeout=PROGRESS_S)
                break
            except subprocess.TimeoutExpired:
                print(f"  still simulating, {time.monotonic() - start:.0f} s so far", flush=True)
    print(f"  bench finished in {time.monotonic() - start:.0f} s", flush=True)
    if returncode != 0:
        raise DemoError(f"signoff sim exited {returncode}; see {log_path.name}")

    # signoff sim shortens its summary, so read the run's own log
    log = out / "spec" / "function" / corner / "run.log"
    return parse_figures(log.read_text())


def parse_figures(text):
    try:
        return {name: read_figure(text, name) for name in NEEDED}
    except OffsetError as error:
        raise DemoError(str(error)) from None


def wake_times(data, schedule, vdd):
    """Request edge to the last toggling DOUT bit at VDD/2, for each woken read."""
    time = data.scale
    dout = [data.signal(3 + bit) for bit in range(BITS)]
    times = []
    previous = None
    for read in schedule.reads:
        expected = read["expected"]
        if read["woken"] and previous is not None and expected != previous:
            request = read["request"] * 1e-9
            last = None
            for bit in range(BITS):
                if not (expected ^ previous) >> bit & 1:
                    continue
                edges = crossings(time, dout[bit], vdd / 2)
                edges = edges[(edges > request) & (edges < request + WINDOW_S)]
                if len(edges) == 0:
                    raise DemoError(f"DOUT{bit} has no edge within 20 ns of the request at "
                                    f"{read['request']:.1f} ns")
                last = edges[-1] if last is None else max(last, edges[-1])
            times.append((last - request) * 1e9)
        previous = expected
    return times


def plot(data, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_us = data.scale * 1e6
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(time_us, data.signal(2), label=f"row {stimulus.DEMO_ROW} rail", linewidth=0.8)
    axis.plot(time_us, data.signal(1), label="VRET", linewidth=1.0)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("make demo at tt: VRET and one row rail (schematic array)")
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/islandretentionram.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", default="build/demo")
    parser.add_argument("--png", default="doc/demo.png")
    parser.add_argument("--reuse", action="store_true", help="summarise the last run again")
    arguments = parser.parse_args(argv)

    out = root / arguments.out
    out.parent.mkdir(parents=True, exist_ok=True)
    schedule = stimulus.function_sequence()
    try:
        if arguments.reuse:
            figures = parse_figures((out / "spec" / "function" / arguments.corner / "run.log").read_text())
        else:
            figures = run_bench(arguments.config, arguments.corner, out)
        wave = out / "spec" / "function" / arguments.corner / "function_demo.txt"
        data = read_wrdata(wave, signals=3 + BITS)
        wakes = wake_times(data, schedule, arguments.vdd)
    except (DemoError, WaveformError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # summarise the run
    writes = len(schedule.writes)
    reads = len(schedule.reads)
    stalls = sum(stall for _, stall in schedule.stalls)
    vref = 1.2
    print()
    print(f"make demo: whole macro at {arguments.corner}, {arguments.vdd:g} V "
          "(extracted column slice, schematic array and generator)")
    print(f"  words written          {writes}")
    print(f"  words read             {reads} ({sum(r['woken'] for r in schedule.reads)} from woken rows)")
    print(f"  stall cycles expected  {stalls}")
    for number, pause in enumerate(schedule.pauses, 1):
        level = "low" if pause["share"] == stimulus.LOW_SHARE else "high"
        length = (pause["end"] - pause["start"]) / 1000.0
        print(f"  sleep {number}                {length:.1f} us at the {level} level "
              f"({vref * pause['share'] * 1000:.0f} mV designed)")
    print(f"  bit errors             {figures['bit_errors'] - figures['stall_errors'] - figures['awake_in_sleep'] - figures['unsettled']:.0f}")
    print(f"  STALL errors           {figures['stall_errors']:.0f}")
    print(f"  rows awake in a sleep  {figures['awake_in_sleep']:.0f}")
    print(f"  VRET range             {figures['vret_min_mv']:.1f} to {figures['vret_max_mv']:.1f} mV")
    if wakes:
        print(f"  wake read              {min(wakes):.2f} to {max(wakes):.2f} ns, request to DOUT "
              f"({len(wakes)} woken reads that change DOUT)")
    else:
        print("  wake read              not timed: no woken read changes DOUT")
    status = "PASS" if figures["bit_errors"] == 0 else "FAIL"
    print(f"  result                 {status} (bit_errors = {figures['bit_errors']:.0f}, "
          "STALL and sleep errors included)")

    png = root / arguments.png
    plot(data, png)
    print(f"  plot                   {arguments.png}")
    return 0 if status == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
