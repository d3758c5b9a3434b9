import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from noise_parts import block_noise  # noqa: E402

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
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0


def test_script_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "noise_parts.py")],
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert math.isclose(float(figures["vn_pixel_uv"]), 5.0, rel_tol=1e-3)
