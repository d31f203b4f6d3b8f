"""Hold SNM from a butterfly."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError, read_wrdata


class SnmError(ValueError):
    """Transfer curves that cannot form a butterfly."""


@dataclass
class SnmResult:
    """Largest square in each lobe and the SNM, in volts."""

    snm_v: float
    lobe_q_low_v: float
    lobe_q_high_v: float

    @property
    def snm_mv(self):
        return self.snm_v * 1e3


def _rotated(x, y, what):
    """Return a curve in 45-degree axes, ordered along u."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise SnmError(f"{what}: sweep and response must be 1-D and of one length")
    if len(x) < 3:
        raise SnmError(f"{what}: needs at least 3 points, has {len(x)}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise SnmError(f"{what}: holds a value that is not finite")

    u = (x - y) / np.sqrt(2.0)
    v = (x + y) / np.sqrt(2.0)
    order = np.argsort(u, kind="stable")
    u = u[order]
    v = v[order]

    # An inverter's slope is never above +1, so u must rise along the sweep
    if not np.all(np.diff(u) > 0):
        raise SnmError(f"{what}: not a falling transfer curve (u repeats)")
    return u, v


def _lobes(gap, touch, share=0.05):
    """Largest gap of each sign over the runs that the curves close at both ends."""
    sign = np.where(gap > touch, 1, np.where(gap < -touch, -1, 0))
    largest = {1: 0.0, -1: 0.0}
    start = 0
    while start < len(gap):
        if sign[start] == 0:
            start += 1
            continue
        stop = start
        while stop + 1 < len(gap) and sign[stop + 1] == sign[start]:
            stop += 1

        # A run that reaches the end of the range with the curves apart is no lobe
        run = float(np.max(np.abs(gap[start:stop + 1])))
        limit = max(touch, share * run)
        closed_start = start > 0 or abs(gap[0]) <= limit
        closed_stop = stop < len(gap) - 1 or abs(gap[-1]) <= limit
        if closed_start and closed_stop:
            largest[sign[start]] = max(largest[sign[start]], run)
        start = stop + 1
    return largest[1], largest[-1]


def hold_snm(q_sweep, qb_of_q, qb_sweep, q_of_qb, touch=1e-4):
    """Seevinck SNM of a butterfly, in volts.

    q_sweep and qb_of_q come from the sweep that forces Q (QB = f2(Q)),
    qb_sweep and q_of_qb from the sweep that forces QB (Q = f1(QB)).
    Both are drawn in the (Q, QB) plane, and the side of the largest square
    in each lobe is the widest gap between the curves along 45 degrees,
    divided by the square root of 2. A lobe must be closed by the curves,
    so a cell that has lost a state gets zero, never the width of an open
    region. The curves close a lobe where they cross, or at the end of the
    range where they come within touch volts or 5 % of the lobe's widest gap
    (a stable point just past the sweep, as bitline leakage lifts QB above
    VDDR). Sweep past VDDR to keep the stable points inside.
    """
    u_first, v_first = _rotated(q_sweep, qb_of_q, "QB = f2(Q)")
    u_second, v_second = _rotated(q_of_qb, qb_sweep, "Q = f1(QB)")

    # Compare both curves on every breakpoint of the common range
    low = max(u_first[0], u_second[0])
    high = min(u_first[-1], u_second[-1])
    if not low < high:
        raise SnmError("the two transfer curves share no range")
    u = np.union1d(u_first, u_second)
    u = u[(u >= low) & (u <= high)]
    gap = np.interp(u, u_first, v_first) - np.interp(u, u_second, v_second)

    # f2 lies above f1 along the diagonal in the lobe holding Q low
    lobe_q_low, lobe_q_high = _lobes(gap, touch)
    lobe_q_low /= np.sqrt(2.0)
    lobe_q_high /= np.sqrt(2.0)
    return SnmResult(min(lobe_q_low, lobe_q_high), lobe_q_low, lobe_q_high)


def hold_snm_files(q_sweep_file, qb_sweep_file):
    """Hold SNM from the wrdata files of the Q sweep and of the QB sweep."""
    first = read_wrdata(q_sweep_file, signals=1)
    second = read_wrdata(qb_sweep_file, signals=1)
    return hold_snm(first.scale, first.signal(0), second.scale, second.signal(0))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold SNM from two DC sweeps of one cell")
    parser.add_argument("q_sweep", help="wrdata of QB while Q is swept")
    parser.add_argument("qb_sweep", help="wrdata of Q while QB is swept")
    parser.add_argument("--name", default="hold_snm_mv", help="figure name to print")
    arguments = parser.parse_args(argv)
    try:
        result = hold_snm_files(arguments.q_sweep, arguments.qb_sweep)
    except (WaveformError, SnmError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.name} = {result.snm_mv:.3f}")
    print(f"snm_lobe_q_low_mv = {result.lobe_q_low_v * 1e3:.3f}")
    print(f"snm_lobe_q_high_mv = {result.lobe_q_high_v * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
