#!/usr/bin/env python3
# Sleep figures for the model's parameters

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.model_fit import LEAK_COLUMNS, FitError, read_params  # noqa: E402

ROWS = 16
SECTION = "current by block, nA"
BLOCK_LINE = re.compile(r"^retention (on|off) +(\w+) (-?[\d.]+) C: (.+)$")
FIGURE = re.compile(r"^(\w+) (-?[\d.]+(?:[eE][-+]?\d+)?)$")
# blocks on VDD that stay powered in sleep, and the VDDP header that feeds the gated rail
PERIPHERY = ("controller", "timing_vdd", "slices_vdd", "header")


def report(message):
    print(message, file=sys.stderr, flush=True)


def read_record(text):
    """Block currents of every run in the record, in nA, keyed by (mode, corner, temperature)."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(SECTION)]
    if len(starts) != 1:
        raise FitError(f"the record needs one '{SECTION}' section, found {len(starts)}")
    runs = {}
    for number, line in enumerate(lines[starts[0] + 1:], starts[0] + 2):
        if not line.strip() or line.startswith("#"):
            break
        match = BLOCK_LINE.match(line.strip())
        if not match:
            raise FitError(f"record line {number}: cannot read '{line.strip()}'")
        mode, corner, temperature, rest = match.groups()
        figures = {}
        for item in rest.split(", "):
            figure = FIGURE.match(item.strip())
            if not figure:
                raise FitError(f"record line {number}: cannot read '{item.strip()}'")
            figures[figure.group(1)] = float(figure.group(2))
        key = (mode, corner, float(temperature))
        if key in runs:
            raise FitError(f"record line {number}: retention {mode} at {corner} {temperature} C twice")
        runs[key] = figures
    if not runs:
        raise FitError(f"the record's '{SECTION}' section is empty")
    return runs


def run_figures(runs, mode, corner, temperature, names):
    key = (mode, corner, temperature)
    if key not in runs:
        raise FitError(f"the record has no run with retention {mode} at {corner} and {temperature:g} C")
    missing = [name for name in names if name not in runs[key]]
    if missing:
        raise FitError(f"retention {mode} at {corner} {temperature:g} C lacks {', '.join(missing)}")
    return runs[key]


def sleep_params(runs, corner, scalars, leakage):
    """generator_off_w and periphery_asleep_w at the corner and the parameter file's temperature."""
    for name in ("temperature", "supply_v", "vref_v"):
        if name not in scalars:
            raise FitError(f"the parameter file has no {name}")
    for name in ("generator_off_w", "periphery_asleep_w"):
        if name in scalars:
            raise FitError(f"the parameter file already holds {name}")
    temperature = scalars["temperature"]
    if temperature not in leakage:
        raise FitError(f"the parameter file has no leak row at {temperature:g} C")
    supply, vref = scalars["supply_v"], scalars["vref_v"]

    off = run_figures(runs, "off", corner, temperature, ("generator", "reference"))
    on = run_figures(runs, "on", corner, temperature, PERIPHERY)

    # The slices' VDD current holds the precharge's share, which the model's rows count already
    bitline_a = ROWS * leakage[temperature][LEAK_COLUMNS.index("low_bitline")]
    periphery_a = sum(on[name] for name in PERIPHERY) * 1e-9 - bitline_a
    return {
        "generator_off_w": (supply * off["generator"] + vref * off["reference"]) * 1e-9,
        "periphery_asleep_w": supply * periphery_a,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sleep figures for the model's parameters")
    parser.add_argument("record", type=Path, help="the sleep power record (make sleep-power)")
    parser.add_argument("params", type=Path, help="the model bench's model_params.txt")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)

    if not arguments.record.is_file():
        raise FitError(f"the sleep power record {arguments.record} is missing (make sleep-power)")
    report(f"sleep_params: reading {arguments.record} for {arguments.corner}")
    runs = read_record(arguments.record.read_text())
    scalars, leakage, _ = read_params(arguments.params)
    figures = sleep_params(runs, arguments.corner, scalars, leakage)

    lines = [f"# from {arguments.record.name} at {arguments.corner}, {scalars['temperature']:g} C "
             "(make sleep-power, extracted slices)"]
    lines += [f"{name} {value:.6e}" for name, value in figures.items()]
    text = arguments.params.read_text().rstrip("\n") + "\n" + "\n".join(lines) + "\n"
    arguments.out.write_text(text)
    for name, value in figures.items():
        report(f"sleep_params: {name} = {value * 1e9:.4f} nW")
    report(f"sleep_params: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, OSError) as failure:
        print(f"sleep_params: {failure}", file=sys.stderr)
        sys.exit(1)
