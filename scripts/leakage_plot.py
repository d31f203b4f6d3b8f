#!/usr/bin/env python3
"""Array leakage against temperature: the model's tables beside the transistor runs"""
import argparse
import math
import pathlib
import re
import sys

ROWS = 16
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")


def read_params(path):
    """Scalars and the leakage table of a model parameter file."""
    scalars, table = {}, []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "leak":
                table.append([float(word) for word in words[1:]])
            elif words[0] != "recovery":
                scalars[words[0]] = float(words[1])
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: cannot read {line!r}")
    if not table or any(len(row) != 10 for row in table):
        raise ValueError(f"{path}: no leakage table of ten columns")
    for name in ("supply_v", "vret_low_v", "vret_high_v"):
        if name not in scalars:
            raise ValueError(f"{path}: no {name}")
    return scalars, table


def model_curves(scalars, table):
    """Array power in nW at each table temperature: awake, low and high rails, bitlines."""
    vdd, low, high = scalars["supply_v"], scalars["vret_low_v"], scalars["vret_high_v"]
    curves = {"temperature": [], "awake": [], "low": [], "high": [], "bitline": []}
    for temperature, ah, ar, ab, lh, lr, lb, hh, hr, hb in table:
        curves["temperature"].append(temperature)
        curves["awake"].append(ROWS * (ah * vdd + ar * low) * 1e9)
        curves["low"].append(ROWS * (lh * vdd + lr * low) * 1e9)
        curves["high"].append(ROWS * (hh * vdd + hr * high) * 1e9)
        curves["bitline"].append(ROWS * lb * vdd * 1e9)
    return curves


def read_record(path):
    """Transistor points of make leakage-temp, by level and temperature."""
    points = {"low": {}, "high": {}}
    for line in pathlib.Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        level = line.split()[0]
        temperature = re.search(r"temp=([-0-9.]+)", line)
        figures = dict(FIGURE.findall(line))
        if level not in points or temperature is None:
            raise ValueError(f"{path}: cannot read {line!r}")
        try:
            points[level][float(temperature.group(1))] = {
                name: float(figures[name])
                for name in ("rails_active_nw", "rails_drowsy_nw", "bitline_leak_nw")}
        except KeyError as missing:
            raise ValueError(f"{path}: no {missing} in {line!r}")
    if not points["low"] or not points["high"]:
        raise ValueError(f"{path}: needs runs at both levels")
    return points


def plot(curves, points, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), dpi=100, sharex=True)
    temperatures = curves["temperature"]
    low_t = sorted(points["low"])
    high_t = sorted(points["high"])

    # awake array and bitlines on a log scale
    top.semilogy(temperatures, curves["awake"], "-", color="C3", label="all rows on VDD, model")
    top.semilogy(low_t, [points["low"][t]["rails_active_nw"] for t in low_t], "o", color="C3",
                 label="all rows on VDD, transistors")
    top.semilogy(temperatures, curves["bitline"], "-", color="C0", label="bitlines, model")
    top.semilogy(low_t, [points["low"][t]["bitline_leak_nw"] for t in low_t], "s", color="C0",
                 label="bitlines, transistors")
    top.set_ylabel("power (nW)")
    top.grid(alpha=0.3, which="both")
    top.legend(fontsize=7)
    top.set_title("array leakage at tt, 1.8 V (model tables and transistor runs)", fontsize=10)

    # drowsy rails, which the bitline current makes negative
    bottom.plot(temperatures, curves["low"], "-", color="C2", label="rows on V_L, model")
    bottom.plot(low_t, [points["low"][t]["rails_drowsy_nw"] for t in low_t], "o", color="C2",
                label="rows on V_L, transistors")
    bottom.plot(temperatures, curves["high"], "-", color="C1", label="rows on V_H, model")
    bottom.plot(high_t, [points["high"][t]["rails_drowsy_nw"] for t in high_t], "^", color="C1",
                label="rows on V_H, transistors")
    bottom.axhline(0.0, color="k", linewidth=0.5)
    bottom.set_xlabel("temperature (C)")
    bottom.set_ylabel("rails (nW)")
    bottom.grid(alpha=0.3)
    bottom.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="model parameter file of the model bench at tt")
    parser.add_argument("record", help="doc/runs/leakage_temp.txt")
    parser.add_argument("--png", default="doc/leakage_temp.png")
    arguments = parser.parse_args(argv)
    try:
        scalars, table = read_params(arguments.params)
        curves = model_curves(scalars, table)
        points = read_record(arguments.record)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # print the model beside each transistor point
    print(f"{'level':6} {'temp':>5} {'model_nw':>10} {'transistors_nw':>15}")
    for level, key, curve in (("awake", "rails_active_nw", "awake"), ("low", "rails_drowsy_nw", "low"),
                              ("high", "rails_drowsy_nw", "high"), ("bitline", "bitline_leak_nw", "bitline")):
        source = points["high" if level == "high" else "low"]
        for temperature in sorted(source):
            if temperature in curves["temperature"]:
                model = curves[curve][curves["temperature"].index(temperature)]
                print(f"{level:6} {temperature:5.0f} {model:10.4f} {source[temperature][key]:15.4f}")
            else:
                print(f"{level:6} {temperature:5.0f} {'-':>10} {source[temperature][key]:15.4f}")
    plot(curves, points, arguments.png)
    print(f"wrote {arguments.png}")
    return 0 if all(not math.isnan(value) for value in curves["awake"]) else 1


if __name__ == "__main__":
    sys.exit(main())
