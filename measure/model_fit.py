"""Model parameters from block runs."""

import math

import numpy as np

from measure.offset import OffsetError, read_figure

# column order of a leakage row in the parameter file: rail header, VRET switch and bitline
# current of one row, awake, then drowsy at the low and at the high level
LEAK_COLUMNS = (
    "awake_header", "awake_ret", "awake_bitline",
    "low_header", "low_ret", "low_bitline",
    "high_header", "high_ret", "high_bitline",
)


class FitError(ValueError):
    """A figure that is missing, garbled or cannot be fitted."""


def read_figures(text, names):
    """Last 'name = number' of each name in a simulator log, as floats."""
    try:
        return {name: read_figure(text, name) for name in names}
    except OffsetError as error:
        raise FitError(str(error)) from None


def generator_capacitance(rows, row_capacitance, vdd, before, peak):
    """Capacitance of VRET itself, from the rise when rows drop from VDD at once.

    Charge is shared between the rows, which start at VDD, and the rail, which starts at
    before; both end at peak. The rail's own recovery is far slower than the drop.
    """
    if not rows > 0 or not row_capacitance > 0:
        raise FitError("rows and row capacitance must be positive")
    rise = peak - before
    if not rise > 0:
        raise FitError(f"the rail did not rise on the drop ({before:.4f} V to {peak:.4f} V)")
    if not peak < vdd:
        raise FitError(f"the rail peak {peak:.4f} V is not below VDD {vdd:.4f} V")
    return rows * row_capacitance * (vdd - peak) / rise


def recovery_table(times, volts, level, capacitance, excess_points):
    """Pull-down current of the generator against the rail's excess over its level.

    The rail must fall through each excess in excess_points (volts, falling) after its
    peak. Between two neighbouring points the current is the capacitance times the mean
    slope, and it is given at the middle excess. Points above the peak are left out.
    """
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if times.ndim != 1 or times.shape != volts.shape or len(times) < 3:
        raise FitError("the rail waveform needs matching time and voltage columns of 3 points or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(volts))):
        raise FitError("the rail waveform holds a value that is not finite")
    if not np.all(np.diff(times) > 0):
        raise FitError("the rail waveform's time does not rise")
    if not capacitance > 0:
        raise FitError("the rail capacitance must be positive")

    excess = volts - level
    start = int(np.argmax(excess))
    peak = excess[start]
    points = [point for point in excess_points if point < 0.95 * peak]
    if len(points) < 2:
        raise FitError(f"the rail rose {peak * 1e3:.1f} mV, too little to fit a recovery")
    if any(a <= b for a, b in zip(points, points[1:])):
        raise FitError("excess points must fall")

    # Time of the first fall through each point after the peak
    crossings = []
    for point in points:
        below = np.nonzero(excess[start:] <= point)[0]
        if len(below) == 0:
            raise FitError(f"the rail never fell back to {point * 1e3:.1f} mV above its level")
        index = start + below[0]
        t0, t1 = times[index - 1], times[index]
        e0, e1 = excess[index - 1], excess[index]
        crossings.append(t0 + (point - e0) * (t1 - t0) / (e1 - e0))

    table = []
    for (high, t_high), (low, t_low) in zip(zip(points, crossings), zip(points[1:], crossings[1:])):
        if not t_low > t_high:
            raise FitError("the rail crossed two excess points at one time")
        table.append(((high + low) / 2, capacitance * (high - low) / (t_low - t_high)))
    table.reverse()
    return table


def hold_knee(rails, snm_mv):
    """Rail below which the cell no longer holds on the rail, in volts.

    With the n-well at VDD a nominal cell keeps a butterfly down to a 0 V rail, held by
    junction and bitline leakage alone. The part of the SNM that the rail provides is
    SNM(V) - SNM(0). It is extrapolated linearly from the two highest rails to zero.
    """
    rails = np.asarray(rails, dtype=float)
    snm = np.asarray(snm_mv, dtype=float)
    if rails.ndim != 1 or rails.shape != snm.shape or len(rails) < 3:
        raise FitError("needs the SNM at 0 V and at two rails or more")
    if not (np.all(np.isfinite(rails)) and np.all(np.isfinite(snm))):
        raise FitError("a rail or an SNM is not finite")
    order = np.argsort(rails)
    rails, snm = rails[order], snm[order]
    if rails[0] != 0.0:
        raise FitError("the lowest rail must be 0 V")
    floor = snm[0]
    slope = (snm[-1] - snm[-2]) / (rails[-1] - rails[-2])
    if not slope > 0:
        raise FitError("the hold SNM does not rise with the rail")
    knee = rails[-1] - (snm[-1] - floor) / slope
    return max(knee, 0.0)


def error_pct(model, reference):
    """Signed error of the model against the reference, in percent."""
    if reference == 0 or not math.isfinite(reference) or not math.isfinite(model):
        raise FitError(f"cannot compare {model} with {reference}")
    return 100.0 * (model - reference) / abs(reference)


def write_params(path, scalars, leakage, recovery, notes=()):
    """Write the model's parameter file: name value lines, leak rows and recovery rows."""
    lines = [f"# {note}" for note in notes]
    for name, value in scalars.items():
        if not math.isfinite(value):
            raise FitError(f"parameter {name} is {value}")
        lines.append(f"{name} {value:.6e}")
    lines.append("# leak temperature " + " ".join(LEAK_COLUMNS) + " (A, one row)")
    for temperature, currents in sorted(leakage.items()):
        if len(currents) != len(LEAK_COLUMNS):
            raise FitError(f"leak row at {temperature} C has {len(currents)} currents")
        lines.append("leak " + " ".join(f"{value:.6e}" for value in (temperature, *currents)))
    lines.append("# recovery excess_v current_a")
    for excess, current in recovery:
        lines.append(f"recovery {excess:.6e} {current:.6e}")
    text = "\n".join(lines) + "\n"
    with open(path, "w") as handle:
        handle.write(text)
    return text


def read_params(path):
    """Read a parameter file back; every line must parse."""
    scalars, leakage, recovery = {}, {}, []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise FitError(f"{path}:{number}: not a number in '{line.strip()}'") from None
            key = fields[0]
            if key == "leak" and len(values) == 1 + len(LEAK_COLUMNS):
                leakage[values[0]] = values[1:]
            elif key == "recovery" and len(values) == 2:
                recovery.append(tuple(values))
            elif key not in ("leak", "recovery") and len(values) == 1:
                scalars[key] = values[0]
            else:
                raise FitError(f"{path}:{number}: cannot read '{line.strip()}'")
    return scalars, leakage, recovery
