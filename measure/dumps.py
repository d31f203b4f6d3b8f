# Rail dump figures against the plan's budgets
#
# Reads the lines that `signoff sim` prints for the dump benches ("BENCH CORNER: name=value, ...")
# and judges each dump NAME from its figures NAME_vret_min, NAME_vret_max and NAME_back_us against
# the level the rail must return to (l_end):
#   VRET never falls below the level - 20 mV,
#   VRET is back within 20 mV of the level within 5 us,
#   in a burst (a dump whose name holds "burst" or "traffic") VRET stays within the level + 60 mV.

import re
import sys

UNDERSHOOT_V = 0.020
BACK_US = 5.0
BURST_OVERSHOOT_V = 0.060
# the divider tap moves a fraction of a mV while rows drop, so the level printed at the end of
# each dump may differ by that much
LEVEL_SPREAD_V = 0.002

LINE = re.compile(r"^(\w+) (\w+): (.*)$")
NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
PAIR = re.compile(rf"^(\w+)=({NUMBER})(?:\.\.({NUMBER}))?$")


class DumpError(ValueError):
    pass


def parse(text):
    """List of (bench, corner, {figure: value}) from the printed lines.

    A figure printed more than once (v_end=a..b) keeps its range; the level l_end may spread
    by LEVEL_SPREAD_V at most. A bench line that is not all name=value pairs is an error."""
    runs = []
    for raw in text.splitlines():
        line = raw.strip()
        m = LINE.match(line)
        if not m or not m.group(1).startswith("dumps_"):
            continue
        figures = {}
        for item in m.group(3).split(", "):
            p = PAIR.match(item.strip())
            if not p:
                raise DumpError(f"{m.group(1)} {m.group(2)}: cannot read {item!r}")
            low = float(p.group(2))
            high = float(p.group(3)) if p.group(3) else low
            figures[p.group(1)] = (low, high)
        runs.append((m.group(1), m.group(2), figures))
    if not runs:
        raise DumpError("no dump bench line found")
    return runs


def judge(runs):
    """One verdict line per dump, and whether all were met."""
    lines = []
    all_met = True
    for bench, corner, figures in runs:
        if "l_end" not in figures:
            raise DumpError(f"{bench} {corner}: no l_end (the level) printed")
        lo, hi = figures["l_end"]
        if hi - lo > LEVEL_SPREAD_V:
            raise DumpError(f"{bench} {corner}: the level l_end moved between dumps ({lo}..{hi})")
        level = (lo + hi) / 2
        names = sorted({k[: -len("_vret_min")] for k in figures if k.endswith("_vret_min")})
        if not names:
            raise DumpError(f"{bench} {corner}: no NAME_vret_min figure")
        for name in names:
            try:
                vmin = figures[f"{name}_vret_min"][0]
                vmax = figures[f"{name}_vret_max"][0]
                back = figures[f"{name}_back_us"][0]
            except KeyError as missing:
                raise DumpError(f"{bench} {corner}: {name} lacks {missing}") from None
            misses = []
            if vmin < level - UNDERSHOOT_V:
                misses.append(f"falls {1e3 * (level - vmin):.1f} mV below the level")
            if back > BACK_US:
                misses.append(f"back within 20 mV after {back:.2f} us")
            if ("burst" in name or "traffic" in name) and vmax > level + BURST_OVERSHOOT_V:
                misses.append(f"rises {1e3 * (vmax - level):.1f} mV above the level in the burst")
            verdict = "met" if not misses else "MISSED: " + "; ".join(misses)
            all_met = all_met and not misses
            lines.append(
                f"{corner} {name}: level {1e3 * level:.1f} mV, least {1e3 * (vmin - level):+.1f} mV,"
                f" greatest {1e3 * (vmax - level):+.1f} mV, back in {back:.2f} us: {verdict}")
    return lines, all_met


def main(argv):
    text = "".join(open(path).read() for path in argv[1:]) if len(argv) > 1 else sys.stdin.read()
    try:
        lines, all_met = judge(parse(text))
    except DumpError as err:
        print(f"dumps: {err}")
        return 2
    print("\n".join(lines))
    print("dumps: every dump within the plan's budgets" if all_met
          else "dumps: some dumps miss the plan's budgets")
    return 0 if all_met else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
