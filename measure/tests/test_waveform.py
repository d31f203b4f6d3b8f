"""wrdata reader tests."""

import numpy as np
import pytest

from measure.waveform import WaveformError, main, read_wrdata


def write(path, rows, header=None):
    lines = []
    if header:
        lines.append(" " + " ".join(f"{name:<15}" for name in header))
    for row in rows:
        lines.append(" " + " ".join(f"{value: .8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_paired_columns(tmp_path):
    print("reading (scale, value) pairs")
    file = write(tmp_path / "pairs.txt", [[0, 0, 0, 1], [1e-9, 0.5, 1e-9, 0.8], [2e-9, 1.8, 2e-9, 0.2]])
    data = read_wrdata(file)
    assert np.allclose(data.scale, [0, 1e-9, 2e-9])
    assert len(data.signals) == 2
    assert np.allclose(data.signal(1), [1, 0.8, 0.2])


def test_single_scale_with_names(tmp_path):
    print("reading wr_singlescale with wr_vecnames")
    file = write(tmp_path / "named.txt", [[0, 0, 1], [0.5, 0.4, 0.6], [1, 1, 0]],
                 header=["v-sweep", "v(q)", "v(qb)"])
    data = read_wrdata(file)
    assert data.names == ["v(q)", "v(qb)"]
    assert np.allclose(data.signal("v(qb)"), [1, 0.6, 0])


def test_paired_columns_with_names(tmp_path):
    print("reading named (scale, value) pairs")
    file = write(tmp_path / "named.txt", [[0, 1, 0, 2], [1, 3, 1, 4]],
                 header=["time", "v(a)", "time", "v(b)"])
    data = read_wrdata(file)
    assert data.names == ["v(a)", "v(b)"]
    assert np.allclose(data.signal("v(b)"), [2, 4])


def test_signal_count_settles_layout(tmp_path):
    print("telling 3 signals on one scale from 2 pairs")
    rows = [[0, 0, 5, 0], [1, 1, 6, 1], [2, 2, 7, 2]]
    file = write(tmp_path / "ambiguous.txt", rows)
    assert len(read_wrdata(file, signals=3).signals) == 3
    assert len(read_wrdata(file, signals=2).signals) == 2


def test_missing_file(tmp_path):
    print("missing file")
    with pytest.raises(WaveformError, match="no such wrdata file"):
        read_wrdata(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    print("empty file")
    (tmp_path / "empty.txt").write_text("\n\n")
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(tmp_path / "empty.txt")


def test_garbled_file(tmp_path):
    print("garbled files")
    (tmp_path / "ragged.txt").write_text(" 0 1\n 1 2 3\n")
    with pytest.raises(WaveformError, match="line 2 has 3 columns"):
        read_wrdata(tmp_path / "ragged.txt")
    (tmp_path / "text.txt").write_text(" 0 1\n 1 oops\n")
    with pytest.raises(WaveformError, match="not numeric"):
        read_wrdata(tmp_path / "text.txt")
    (tmp_path / "nan.txt").write_text(" 0 1\n 1 nan\n")
    with pytest.raises(WaveformError, match="not finite"):
        read_wrdata(tmp_path / "nan.txt")
    (tmp_path / "header.txt").write_text(" time v(a)\n")
    with pytest.raises(WaveformError, match="header but no data"):
        read_wrdata(tmp_path / "header.txt")


def test_missing_column(tmp_path):
    print("missing columns")
    file = write(tmp_path / "one.txt", [[0, 1], [1, 2]], header=["time", "v(a)"])
    with pytest.raises(WaveformError, match="2 needed"):
        read_wrdata(file, signals=2)
    data = read_wrdata(file)
    with pytest.raises(WaveformError, match="no column named 'v\\(b\\)'"):
        data.signal("v(b)")
    with pytest.raises(WaveformError, match="no signal column 3"):
        data.signal(3)
    (tmp_path / "scale.txt").write_text(" 0\n 1\n")
    with pytest.raises(WaveformError, match="at least one signal"):
        read_wrdata(tmp_path / "scale.txt")


def test_command_line(tmp_path, capsys):
    print("command line")
    file = write(tmp_path / "pairs.txt", [[0, 0], [1e-9, 1], [2e-9, 0]])
    assert main([str(file)]) == 0
    assert "points = 3" in capsys.readouterr().out
    assert main([str(tmp_path / "absent.txt")]) == 1
