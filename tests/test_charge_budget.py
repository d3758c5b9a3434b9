import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from charge_budget import budget_uv, reset_part_uv  # noqa: E402
from noise_parts import CHARGE_MARK, FREEZE_MARK  # noqa: E402

K = 1.380649e-23


def test_no_loop_and_no_cn_gives_ktc():
    flat, band = budget_uv(300.0, 40e-15, 0.0, 0.0, 1e-9, 1e12)
    assert flat == pytest.approx(math.sqrt(K * 300.0 / 40e-15) * 1e6)
    assert band == pytest.approx(flat, rel=1e-6)


def test_loop_divides_the_node_and_cn_sets_a_floor():
    flat, _ = budget_uv(300.0, 40e-15, 0.0, 7.0, 1e-9, 1e12)
    assert flat == pytest.approx(math.sqrt(K * 300.0 / 40e-15 / 8) * 1e6)
    # with a very large gain the variance tends to kT Cn on the node
    floor, _ = budget_uv(300.0, 40e-15, 4e-15, 1e6, 1e-9, 1e12)
    assert floor == pytest.approx(math.sqrt(K * 300.0 * 4e-15) / 40e-15 * 1e6, rel=1e-3)


def test_a_slow_amplifier_takes_the_suppression_away():
    # with p2 far under the photodiode's pole the loop no longer acts: kT/C again
    flat, band = budget_uv(300.0, 40e-15, 0.0, 7.0, 1e-6, 1.0)
    assert band == pytest.approx(math.sqrt(K * 300.0 / 40e-15) * 1e6, rel=1e-3)
    assert band > flat


@pytest.mark.parametrize("args", [(0.0, 40e-15, 0.0, 7.0, 1e-9, 1e7), (300.0, 40e-15, -1e-15, 7.0, 1e-9, 1e7),
                                  (300.0, 40e-15, 0.0, 7.0, 1e-9, 0.0)])
def test_bad_inputs_fail(args):
    with pytest.raises(ValueError):
        budget_uv(*args)


def test_reset_line_is_found_once():
    line = "onoise_total.m.xpix.x10.msky130_fd_pr__pfet_01v8 = 1.5e-04\n"
    assert reset_part_uv(line) == pytest.approx(150.0)
    with pytest.raises(ValueError):
        reset_part_uv("onoise_total.m.xpix.x3.msky130_fd_pr__nfet_01v8_lvt = 1e-05\n")
    with pytest.raises(ValueError):
        reset_part_uv(line + line)


def test_script_prints_both_points(tmp_path):
    reset = "onoise_total.m.xpix.x10.msky130_fd_pr__pfet_01v8 = {}\n"
    noise_log = ("pd_cap_ff = 40\nk_fb_pd = 0.1\nloop_gain = 6\ng_bias_ns = 2\ng_freeze_ns = 20\n"
                 + CHARGE_MARK + "\n" + reset.format("1.5e-04") + FREEZE_MARK + "\n" + reset.format("1.8e-04"))
    for bench, text in (("noise", noise_log), ("loop", "f_p2 = 5e6\n")):
        folder = tmp_path / bench / "tt_temp_27.0"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "charge_budget.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2 and "bias" in lines[0] and "freeze" in lines[1]
    assert ".noise 180.0 uV" in lines[1]


def test_script_fails_with_no_loop_run(tmp_path):
    (tmp_path / "noise" / "tt_temp_27.0").mkdir(parents=True)
    (tmp_path / "noise" / "tt_temp_27.0" / "run.log").write_text("pd_cap_ff = 40\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "charge_budget.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
