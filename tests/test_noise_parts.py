import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from noise_parts import CHARGE_MARK, FREEZE_MARK, bench_figure, block_noise, charge_figures, split_runs  # noqa: E402

LOG = """\
onoise_total = 9.0e-06
onoise_total.m.xpix.xmrst.msky130_fd_pr__pfet_01v8 = 3.0e-06
onoise_total.m.xpix.xmrst.msky130_fd_pr__pfet_01v8.id = 2.9e-06
onoise_total.m.xpix.xmrst.msky130_fd_pr__pfet_01v8.1overf = 1.0e-06
onoise_total.m.xpix.xmsf.msky130_fd_pr__nfet_01v8_lvt = 4.0e-06
onoise_total.m.xbias.xmnc.msky130_fd_pr__nfet_01v8 = 2.0e-06
onoise_total_r.xamp.xrgain.rbody = 1.0e-06
onoise_total_r.xamp.xrgain.rbody_thermal = 1.0e-06
onoise_total_rref = 0.5e-06
"""

FIGURES = """\
pd_cap_ff = 40.0
col_gain = 0.85
vn_pd_uv = 200.0
vn_charge_uv = 400.0
vn_charge_freeze_uv = 600.0
"""

# the charge run's parts: the pixel doubled, the colamp absent
CHARGE_LOG = """\
onoise_total.m.xpix.xmrst.msky130_fd_pr__pfet_01v8 = 6.0e-06
onoise_total.m.xpix.xmsf.msky130_fd_pr__nfet_01v8_lvt = 8.0e-06
onoise_total.m.xbias.xmnc.msky130_fd_pr__nfet_01v8 = 2.0e-06
"""

# the freeze run's parts: the pixel tripled
FREEZE_LOG = """\
onoise_total.m.xpix.xmrst.msky130_fd_pr__pfet_01v8 = 9.0e-06
onoise_total.m.xpix.xmsf.msky130_fd_pr__nfet_01v8_lvt = 12.0e-06
"""

RUN_LOG = LOG + FIGURES + CHARGE_MARK + "\n" + CHARGE_LOG + FREEZE_MARK + "\n" + FREEZE_LOG


def test_blocks_add_in_power():
    parts = block_noise(LOG)
    assert parts["pixel"] == pytest.approx(5.0)
    assert parts["bias"] == pytest.approx(2.0)
    assert parts["colamp"] == pytest.approx(1.0)
    assert parts["load"] == 0.0
    assert parts["bench"] == pytest.approx(0.5)


def test_generators_are_not_counted_twice():
    doubled = LOG + "onoise_total.m.xpix.xmsf.msky130_fd_pr__nfet_01v8_lvt.id = 4.0e-06\n"
    assert block_noise(doubled)["pixel"] == pytest.approx(5.0)


def test_order_does_not_matter():
    reversed_log = "\n".join(reversed(LOG.splitlines()))
    assert block_noise(reversed_log) == pytest.approx(block_noise(LOG))


@pytest.mark.parametrize("text", [
    "",
    "vn_pd_uv = 190\n",
    "onoise_total.m.xpix.xmrst.msky130_fd_pr__pfet_01v8 = abc\n",
    "onoise_total.m.xpix.xmrst.msky130_fd_pr__pfet_01v8 = -1e-6\n",
    "onoise_total.m.xpix.xmrst.msky130_fd_pr__pfet_01v8 = nan\n",
])
def test_missing_or_garbled_input_fails(text):
    with pytest.raises(ValueError):
        block_noise(text)


def test_script_fails_without_log(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "noise_parts.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27"},
                            capture_output=True, text=True)
    assert result.returncode != 0


def run_script(folder, **env):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "noise_parts.py")],
                          env={"SIGNOFF_DIR": str(folder), **env}, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(RUN_LOG)
    result = run_script(tmp_path, SIGNOFF_TEMP="27.0")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert math.isclose(float(figures["vn_pixel_uv"]), 5.0, rel_tol=1e-3)
    assert math.isclose(float(figures["vn_pd_e"]), 49.93, rel_tol=1e-3)
    assert math.isclose(float(figures["vq_pixel_uv"]), 10.0, rel_tol=1e-3)
    assert float(figures["vq_colamp_uv"]) == 0.0
    assert math.isclose(float(figures["vn_charge_e"]), 2 * 49.93, rel_tol=1e-3)
    assert math.isclose(float(figures["vf_pixel_uv"]), 15.0, rel_tol=1e-3)
    assert float(figures["vf_bias_uv"]) == 0.0
    assert math.isclose(float(figures["vn_freeze_e"]), 3 * 49.93, rel_tol=1e-3)
    assert all("." not in name for name in figures)


def test_runs_split_at_the_marks():
    voltage, charge, freeze = split_runs(RUN_LOG)
    assert block_noise(voltage)["colamp"] == pytest.approx(1.0)
    assert block_noise(charge)["pixel"] == pytest.approx(10.0)
    assert block_noise(charge)["bias"] == pytest.approx(2.0)
    assert block_noise(freeze)["pixel"] == pytest.approx(15.0)


@pytest.mark.parametrize("text", [
    LOG + FIGURES,
    LOG + FIGURES + CHARGE_MARK + "\n" + CHARGE_LOG,
    RUN_LOG + CHARGE_MARK + "\n" + CHARGE_LOG,
    RUN_LOG + FREEZE_MARK + "\n" + FREEZE_LOG,
    LOG + FIGURES + FREEZE_MARK + "\n" + FREEZE_LOG + CHARGE_MARK + "\n" + CHARGE_LOG,
])
def test_script_fails_without_each_mark_once_in_order(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    result = run_script(tmp_path, SIGNOFF_TEMP="27")
    assert result.returncode != 0
    assert result.stdout == ""


# CHARGE FIGURES
def test_charge_figures_by_hand():
    # 40 fF at 300 K: kT/C is 321.7 uV, and 1 e- is 4.005 uV at the photodiode
    charge = charge_figures(200.0, 40.0, 0.85, 26.85)
    assert charge["ktc_pd_uv"] == pytest.approx(321.7, rel=1e-3)
    assert charge["cg_col_uv_per_e"] == pytest.approx(4.005 * 0.85, rel=1e-3)
    assert charge["vn_pd_e"] == pytest.approx(49.93, rel=1e-3)
    assert charge["vn_over_ktc"] == pytest.approx(200.0 / 321.7, rel=1e-3)


def test_smaller_node_gives_more_gain_and_fewer_electrons():
    small = charge_figures(200.0, 10.0, 0.85, 85.0)
    large = charge_figures(200.0, 40.0, 0.85, 85.0)
    assert small["cg_col_uv_per_e"] == pytest.approx(4 * large["cg_col_uv_per_e"])
    assert small["vn_pd_e"] == pytest.approx(large["vn_pd_e"] / 4)
    assert small["vn_over_ktc"] == pytest.approx(large["vn_over_ktc"] / 2)


@pytest.mark.parametrize("temp_c", [-273.15, -300.0, math.nan])
def test_impossible_temperature_fails(temp_c):
    with pytest.raises(ValueError):
        charge_figures(200.0, 40.0, 0.85, temp_c)


def test_last_printed_figure_counts():
    assert bench_figure("pd_cap_ff = 30\npd_cap_ff = 37.5\n", "pd_cap_ff") == 37.5


@pytest.mark.parametrize("text", [
    "",
    "pd_cap_ff_extra = 37\n",
    "pd_cap_ff = abc\n",
    "pd_cap_ff = 0\n",
    "pd_cap_ff = -37\n",
    "pd_cap_ff = inf\n",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(ValueError):
        bench_figure(text, "pd_cap_ff")


@pytest.mark.parametrize("drop", ["pd_cap_ff", "col_gain", "vn_pd_uv", "vn_charge_uv", "vn_charge_freeze_uv"])
def test_script_fails_without_a_bench_figure(tmp_path, drop):
    kept = "".join(line + "\n" for line in FIGURES.splitlines() if not line.startswith(drop))
    (tmp_path / "run.log").write_text(LOG + kept + CHARGE_MARK + "\n" + CHARGE_LOG)
    result = run_script(tmp_path, SIGNOFF_TEMP="85")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("env", [{}, {"SIGNOFF_TEMP": "hot"}])
def test_script_fails_without_temperature(tmp_path, env):
    (tmp_path / "run.log").write_text(RUN_LOG)
    result = run_script(tmp_path, **env)
    assert result.returncode != 0
    assert result.stdout == ""
