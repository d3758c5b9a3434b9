import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import plot_datasheet as plots  # noqa: E402

VALUES = """row,where,value,unit,netlist
noise,ss cfb_line=2p temp=85.0,200.5,uV rms,configured
noise_stretch,ss cfb_line=2p temp=85.0,200.5,uV rms,configured
noise,ss cfb_line=0.1p temp=85.0,188.2,uV rms,configured
"""


def test_noise_checks_in_order_of_line(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert plots.noise_checks(path) == [(0.1, 188.2), (2.0, 200.5)]


@pytest.mark.parametrize("text", [
    "row,where,value\n",
    "row,where,value\nnoise,ss temp=85.0,190\n",
    "row,where,value\nnoise,ss cfb_line=1p temp=85.0,abc\n",
])
def test_bad_noise_checks_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises((plots.PlotError, ValueError)):
        plots.noise_checks(path)


def test_missing_noise_checks_fail(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.noise_checks(tmp_path / "none.csv")


def test_seed_levels_from_each_run(tmp_path):
    for index, level in enumerate([451.5, 449.0, 453.25]):
        folder = tmp_path / f"tt_sample_{index}"
        folder.mkdir()
        (folder / "run.log").write_text(f"note\nreset_mv = {level}\n")
    assert sorted(plots.seed_levels(tmp_path)) == pytest.approx([449.0, 451.5, 453.25])
    (tmp_path / "tt_sample_0" / "run.log").write_text("reset_mv = \n")
    with pytest.raises(plots.ModelBenchError):
        plots.seed_levels(tmp_path)


def test_csv_lacking_a_column_fails(tmp_path):
    path = tmp_path / "lag.csv"
    path.write_text("frame,reset_v\n1,0.45\n")
    with pytest.raises(plots.PlotError):
        plots.read_csv(path, ["frame", "exposure_before", "reset_v"])
    path.write_text("frame,exposure_before,reset_v\n1,0.5,0.45\n2,1.5,0.4501\n")
    assert np.allclose(plots.read_csv(path, ["reset_v"])["reset_v"], [0.45, 0.4501])
