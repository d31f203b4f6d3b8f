# Input offset by bisection

import math
import os
import re
import select
import shutil
import subprocess
import sys
import time
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# ngspice reports these and may still exit 0
SIMULATOR_FAILURES = (
    "error",
    "timestep too small",
    "simulation(s) aborted",
    "singular matrix",
    "could not find a valid modelname",
    "no such vector",
    "failed",
)


class OffsetError(RuntimeError):
    pass


class Unresolved(OffsetError):
    pass


def bisect_offset(decide, low, high, tolerance, unresolved_span=0.0):
    """Input at which decide() turns from False to True, within tolerance.

    decide(x) returns True when the comparator sees its positive input ahead by x, and raises
    Unresolved when its output has not settled. An input that close to the decision point is
    taken as the offset once the bracket is within unresolved_span; before that it is an error.
    """
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise OffsetError(f"search range {low}..{high} is empty")
    if not tolerance > 0:
        raise OffsetError(f"tolerance {tolerance} must be positive")

    # check the end points before narrowing
    at_low = decide(low)
    at_high = decide(high)
    if at_low == at_high:
        raise OffsetError(
            f"decision is {int(at_high)} at both ends of {low:g}..{high:g}, so it never flips in the range"
        )
    if at_low and not at_high:
        raise OffsetError(
            f"decision is 1 at {low:g} and 0 at {high:g}: the output is inverted against the input"
        )

    # halve the bracket until it is inside the tolerance
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        try:
            decision = decide(middle)
        except Unresolved:
            if high - low > unresolved_span:
                raise
            return middle
        if decision:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def read_figure(text, name):
    """Last value printed as 'name = number' in a simulator log."""
    value = None
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == name:
            value = match.group(2)
    if value is None:
        raise OffsetError(f"'{name}' is missing from the simulator output")
    try:
        number = float(value)
    except ValueError:
        raise OffsetError(f"'{name}' reads '{value}', which is not a number") from None
    if not math.isfinite(number):
        raise OffsetError(f"'{name}' is {value}")
    return number


def read_printed(text, names):
    """The named figures a log printed, as text; a missing or garbled one is left out."""
    figures = {}
    for name in names:
        try:
            figures[name] = f"{read_figure(text, name):g}"
        except OffsetError:
            pass
    return figures


def logic_level(voltage, supply):
    """True or False for a settled output, an error for anything between the rails."""
    if not supply > 0:
        raise OffsetError(f"supply {supply} must be positive")
    if voltage > 0.8 * supply:
        return True
    if voltage < 0.2 * supply:
        return False
    raise Unresolved(
        f"output sits at {voltage:.3f} V on a {supply:.2f} V supply, neither 0 nor 1 (unresolved or not driven)"
    )


def check_log(text):
    """Raise on a simulator log that reports a failure."""
    for line in text.splitlines():
        lowered = line.lower()
        for failure in SIMULATOR_FAILURES:
            if failure in lowered:
                raise OffsetError(f"simulator reports a failure: {line.strip()}")


class Session:
    """One ngspice process in pipe mode, so the netlist is expanded once for every decision."""

    def __init__(self, deck, simulator="ngspice", timeout=120.0):
        deck = Path(deck)
        self.log = open(deck.with_suffix(".log"), "w")
        self.timeout = timeout
        self.count = 0
        self.pending = ""
        command = [simulator, "-p", deck.name]
        if shutil.which("stdbuf"):
            command = ["stdbuf", "-oL"] + command
        try:
            self.process = subprocess.Popen(
                command,
                cwd=deck.parent,
                stdin=subprocess.PIPE,
                stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT,
            )
        except OSError as failure:
            raise OffsetError(f"cannot start {simulator}: {failure}") from None
        self.send([])

    def send(self, lines):
        """Run control lines and return their checked output."""
        self.count += 1
        marker = f"@@end of block {self.count}@@"
        try:
            self.process.stdin.write(("\n".join(lines + [f"echo {marker}"]) + "\n").encode())
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise OffsetError(f"simulator stopped before block {self.count}") from None

        # read up to the marker, within the time-out
        # Read the raw descriptor: a buffered reader would hide lines from select.
        deadline = time.monotonic() + self.timeout
        descriptor = self.process.stdout.fileno()
        while f"\n{marker}\n" not in "\n" + self.pending:
            remaining = deadline - time.monotonic()
            ready, _, _ = select.select([descriptor], [], [], max(remaining, 0))
            if not ready:
                raise OffsetError(f"simulator gave no answer to block {self.count} in {self.timeout:g} s")
            chunk = os.read(descriptor, 65536)
            if not chunk:
                self.log.write(self.pending)
                self.log.flush()
                raise OffsetError(f"simulator ended during block {self.count} (see {self.log.name})")
            self.pending += chunk.decode(errors="replace")
        end = ("\n" + self.pending).index(f"\n{marker}\n") + len(marker) + 1
        text, self.pending = self.pending[:end], self.pending[end:]
        self.log.write(text)
        self.log.flush()
        check_log(text)
        return text

    def close(self):
        try:
            self.process.stdin.write(b"quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        try:
            self.process.wait(timeout=self.timeout)
        except subprocess.TimeoutExpired:
            self.process.kill()
            self.process.wait()
        self.log.close()


def report(message):
    print(message, file=sys.stderr, flush=True)
