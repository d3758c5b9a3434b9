import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from plot_frame import load_wrdata  # noqa: E402


def write(path, rows):
    np.savetxt(path, np.array(rows))


def test_columns_are_assigned_in_order(tmp_path):
    path = tmp_path / "frame.txt"
    write(path, [[0, 1.0, 0, 0.45, 0, 0.0, 0, 1.8], [1e-9, 0.9, 1e-9, 0.40, 1e-9, 0.1, 1e-9, 1.8]])
    time, signals = load_wrdata(path, ["pd", "col", "rg", "sel"])
    assert time[1] == pytest.approx(1e-9)
    assert signals["pd"][1] == pytest.approx(0.9)
    assert signals["col"][0] == pytest.approx(0.45)
    assert signals["rg"][1] == pytest.approx(0.1)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "frame.txt"
    write(path, [[0, 1.0, 0, 0.45], [1e-9, 0.9, 1e-9, 0.40]])
    with pytest.raises(ValueError):
        load_wrdata(path, ["pd", "col", "rg", "sel"])


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "frame.txt"
    write(path, [[1e-9, 1.0, 1e-9, 0.45], [0, 0.9, 0, 0.40]])
    with pytest.raises(ValueError):
        load_wrdata(path, ["pd", "col"])


def test_garbled_or_missing_file_fails(tmp_path):
    path = tmp_path / "frame.txt"
    path.write_text("0 1.0 x 0.45\n")
    with pytest.raises(ValueError):
        load_wrdata(path, ["pd", "col"])
    with pytest.raises(OSError):
        load_wrdata(tmp_path / "none.txt", ["pd", "col"])
