"""Wake read time from DOUT edges."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError, read_wrdata

BITS = 8


class EdgeError(ValueError):
    """A clock or data edge that is not where a wake read needs it."""


@dataclass
class WakeRead:
    """Times of one woken-row read, in seconds."""

    request: float
    clock_edge: float
    data_valid: float
    slowest_bit: int

    @property
    def time(self):
        return self.data_valid - self.clock_edge


def crossings(time, signal, level, direction=0):
    """Times where signal crosses level, interpolated; direction +1 rising, -1 falling, 0 both."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(signal, dtype=float) - level
    before = above[:-1]
    after = above[1:]
    if direction > 0:
        hits = (before < 0) & (after >= 0)
    elif direction < 0:
        hits = (before > 0) & (after <= 0)
    else:
        hits = ((before < 0) & (after >= 0)) | ((before > 0) & (after <= 0))
    index = np.nonzero(hits)[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def wake_reads(time, clock, dout, requests, vdd, window=20e-9, late=40e-9, clock_tolerance=2e-9):
    """Time each woken-row read from its CLK rising edge to the last DOUT bit at VDD/2.

    requests holds the nominal CLK rising times of the reads' requests. A bit's
    last crossing within window of its clock edge counts, so a glitch does not
    shorten the figure. A bit with no crossing there but one before late is a
    late read, and its first crossing after the window counts, so the figure
    shows how late it was.
    """
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.diff(time) > 0):
        raise EdgeError("time must be a rising 1-D array of at least 2 points")
    if clock.shape != time.shape:
        raise EdgeError("clock and time differ in length")
    if len(dout) != BITS:
        raise EdgeError(f"{len(dout)} DOUT waveforms given, {BITS} needed")
    dout = [np.asarray(bit, dtype=float) for bit in dout]
    for number, bit in enumerate(dout):
        if bit.shape != time.shape:
            raise EdgeError(f"DOUT{number} and time differ in length")
    if len(requests) == 0:
        raise EdgeError("no request edge given")
    if not late >= window:
        raise EdgeError(f"late limit {late:.3g} s is shorter than the window {window:.3g} s")
    if not vdd > 0:
        raise EdgeError(f"VDD must be positive, got {vdd}")

    half = vdd / 2
    clock_edges = crossings(time, clock, half, direction=+1)
    reads = []
    for request in requests:

        # Find the clock edge of the request
        if len(clock_edges) == 0:
            raise EdgeError("CLK never rises through VDD/2")
        nearest = clock_edges[np.argmin(np.abs(clock_edges - request))]
        if abs(nearest - request) > clock_tolerance:
            raise EdgeError(f"no CLK rising edge within {clock_tolerance:.3g} s of request {request:.6g} s")

        # Take each bit's last crossing in the window, or its first late one
        valid = None
        slowest = None
        for number, bit in enumerate(dout):
            edges = crossings(time, bit, half)
            inside = edges[(edges > nearest) & (edges <= nearest + window)]
            after = edges[(edges > nearest + window) & (edges <= nearest + late)]
            if len(inside) > 0:
                edge = float(inside[-1])
            elif len(after) > 0:
                edge = float(after[0])
            else:
                raise EdgeError(
                    f"DOUT{number} has no edge within {late:.3g} s of the CLK edge at {nearest:.6g} s"
                )
            if valid is None or edge > valid:
                valid = edge
                slowest = number
        reads.append(WakeRead(float(request), float(nearest), valid, slowest))
    return reads


def worst_wake_read(reads):
    """Return the slowest of the wake reads."""
    if not reads:
        raise EdgeError("no wake read to judge")
    return max(reads, key=lambda read: read.time)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wake read time from a wrdata file of CLK and DOUT0-7")
    parser.add_argument("file", help="wrdata of the CLK pin then DOUT0 to DOUT7")
    parser.add_argument("--requests", required=True,
                        help="comma-separated CLK rising times of the woken-row reads, in seconds")
    parser.add_argument("--vdd", type=float, required=True, help="supply, in volts")
    parser.add_argument("--window", type=float, default=20e-9, help="search window after the edge, in seconds")
    parser.add_argument("--late", type=float, default=40e-9,
                        help="limit of a late bit's first edge after the clock edge, in seconds")
    parser.add_argument("--name", default="wake_read_ns", help="figure name to print")
    arguments = parser.parse_args(argv)
    try:
        requests = [float(item) for item in arguments.requests.split(",") if item.strip()]
    except ValueError:
        print(f"error: request times are not numbers: {arguments.requests}", file=sys.stderr)
        return 1
    try:
        data = read_wrdata(arguments.file, signals=1 + BITS)
        reads = wake_reads(data.scale, data.signal(0), [data.signal(1 + bit) for bit in range(BITS)],
                           requests, arguments.vdd, window=arguments.window, late=arguments.late)
        worst = worst_wake_read(reads)
    except (WaveformError, EdgeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wake_reads = {len(reads)}")
    print(f"{arguments.name} = {worst.time * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
