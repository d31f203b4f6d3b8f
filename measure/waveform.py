"""ngspice wrdata reader."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A wrdata file that is missing, empty, garbled or short of a column."""


@dataclass
class Wrdata:
    """Scale and signal columns of one wrdata file."""

    path: str
    scale: np.ndarray
    signals: list
    names: list

    def signal(self, key):
        """Return a signal column by index or by its vector name."""
        if isinstance(key, str):
            if key not in self.names:
                raise WaveformError(
                    f"{self.path}: no column named {key!r} (has {', '.join(self.names) or 'no names'})"
                )
            return self.signals[self.names.index(key)]
        if not 0 <= key < len(self.signals):
            raise WaveformError(
                f"{self.path}: no signal column {key} (has {len(self.signals)})"
            )
        return self.signals[key]


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_table(path):
    """Read a wrdata file into a 2-D array and the header names, if any."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such wrdata file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [tokens for tokens in lines if tokens]
    if not lines:
        raise WaveformError(f"{path}: file is empty")

    # Take a leading line of vector names as the header
    names = []
    if not all(_is_number(token) for token in lines[0]):
        names = lines[0]
        lines = lines[1:]
        if not lines:
            raise WaveformError(f"{path}: header but no data")

    width = len(lines[0])
    rows = []
    for number, tokens in enumerate(lines, start=2 if names else 1):
        if len(tokens) != width:
            raise WaveformError(
                f"{path}: line {number} has {len(tokens)} columns, expected {width}"
            )
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise WaveformError(f"{path}: line {number} is not numeric") from None
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: holds a value that is not finite")
    if names and len(names) != width:
        raise WaveformError(
            f"{path}: header names {len(names)} columns, data has {width}"
        )
    return table, names


def read_wrdata(path, signals=None):
    """Read a wrdata file written with or without wr_singlescale and wr_vecnames.

    signals, when given, is the number of signal columns the caller needs;
    it also settles the layout of a file without a header.
    """
    table, names = read_table(path)
    width = table.shape[1]
    if width < 2:
        raise WaveformError(f"{path}: needs a scale and at least one signal column")

    # Tell (scale, value) pairs from one shared scale
    if names:
        paired = width % 2 == 0 and all(names[i] == names[0] for i in range(0, width, 2))
    elif signals is not None and width == 2 * signals and width != signals + 1:
        paired = True
    elif signals is not None and width == signals + 1:
        paired = False
    else:
        paired = width % 2 == 0 and all(
            np.array_equal(table[:, i], table[:, 0]) for i in range(0, width, 2)
        )

    if paired:
        columns = [table[:, i] for i in range(1, width, 2)]
        column_names = [names[i] for i in range(1, width, 2)] if names else []
    else:
        columns = [table[:, i] for i in range(1, width)]
        column_names = names[1:] if names else []

    if signals is not None and len(columns) < signals:
        raise WaveformError(
            f"{path}: has {len(columns)} signal columns, {signals} needed"
        )
    return Wrdata(str(path), table[:, 0], columns, column_names)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Summarise an ngspice wrdata file")
    parser.add_argument("file")
    arguments = parser.parse_args(argv)
    try:
        data = read_wrdata(arguments.file)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"points = {len(data.scale)}")
    print(f"signals = {len(data.signals)}")
    print(f"scale_start = {data.scale[0]:.6g}")
    print(f"scale_stop = {data.scale[-1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
