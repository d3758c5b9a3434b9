import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from array_noise import array_figures, column_parts, group, mark  # noqa: E402

CAP_FF = 40.0
ELECTRONS_PER_UV = 40e-15 * 1e-6 / 1.602176634e-19  # 0.2497 e- for each uV at 40 fF


def device(name, volts):
    """A device line and two of its generator lines, which must not count again."""
    return (f"onoise_total{name} = {volts:.10e}\n"
            f"onoise_total{name}.id = {volts:.10e}\n"
            f"onoise_total{name}_thermal = {volts:.10e}\n")


def column_run(column, shared, own, other, total=None):
    """One column's print-all block, each part split over several devices with renumbered names.
    The weights within each part add in power to one."""
    other_column = 1 if column != 1 else 2
    lines = [
        device("_rref", shared * 0.6),
        device(".m.xarr.xbias0.xm7.msky130_fd_pr__nfet_01v8", shared * 0.48),
        device(".m.xarr.xbias3.x12.msky130_fd_pr__pfet_01v8", shared * 0.64),
        device(f".m.xarr.xpix{column}.x0.msky130_fd_pr__pfet_01v8", own * 0.8),
        device(f".r.xarr.xload{column}.x3.rbody", own * 0.36),
        device(f".m.xarr.xamp{column}.xmin2.msky130_fd_pr__pfet_01v8", own * 0.48),
        device(f".m.xloads.xline{column}.xrow.xmsf.msky130_fd_pr__nfet_01v8_lvt", 0.0),
        device(f".m.xarr.xpix{other_column}.xmrst.msky130_fd_pr__pfet_01v8", other * 0.6),
        device(f".m.xloads.xline{other_column}.xrow.xmrst.msky130_fd_pr__pfet_01v8", other * 0.8),
        device(".m.xreppix.xmrst.msky130_fd_pr__pfet_01v8", 0.0),
        device("_rrepclr", 0.0),
    ]
    if total is None:
        total = math.sqrt(shared ** 2 + own ** 2 + other ** 2)
    return (f"vn_charge{column}_uv = {total * 1e6:.6g}\n{mark(column)}\n"
            f"inoise_total = 1.0e-03\nonoise_total = {total:.10e}\n" + "".join(lines))


def run_log(first, last, figures=f"pd_cap_ff = {CAP_FF}\nrg_freeze_v = 0.085\n"):
    return figures + column_run(0, *first) + column_run(15, *last)


def run_script(folder):
    return subprocess.run([sys.executable, "-B", str(ROOT / "tools" / "array_noise.py")],
                          env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


# KNOWN ANSWERS
def test_parts_and_ratio_are_exact():
    # 30 uV shared over 40 uV own and 30 uV from the other columns: 30/50
    figures = array_figures(run_log((30e-6, 40e-6, 30e-6), (30e-6, 40e-6, 30e-6)))
    assert figures["col0_shared_uv"] == pytest.approx(30.0)
    assert figures["col0_own_uv"] == pytest.approx(40.0)
    assert figures["col15_other_uv"] == pytest.approx(30.0)
    assert figures["col0_own_e"] == pytest.approx(40.0 * ELECTRONS_PER_UV)
    assert figures["common_over_column_0"] == pytest.approx(0.6)
    assert figures["array_common_over_column"] == pytest.approx(0.6)
    assert figures["array_common_e"] == pytest.approx(30.0 * ELECTRONS_PER_UV)
    assert figures["array_column_e"] == pytest.approx(50.0 * ELECTRONS_PER_UV)


@pytest.mark.parametrize("first, last, worse", [
    ((12e-6, 50e-6, 0.0), (20e-6, 40e-6, 0.0), 15),
    ((20e-6, 40e-6, 0.0), (12e-6, 50e-6, 0.0), 0),
])
def test_worse_column_is_picked(first, last, worse):
    figures = array_figures(run_log(first, last))
    assert figures["common_over_column_0"] == pytest.approx(first[0] / first[1])
    assert figures["common_over_column_15"] == pytest.approx(last[0] / last[1])
    assert figures["array_common_over_column"] == pytest.approx(0.5)
    assert figures["array_common_e"] == pytest.approx(20.0 * ELECTRONS_PER_UV)
    assert figures["array_column_e"] == pytest.approx(40.0 * ELECTRONS_PER_UV)
    assert figures[f"common_over_column_{worse}"] == figures["array_common_over_column"]


def test_groups_follow_the_instance_path():
    assert group("rref", 0) == "shared"
    assert group("m.xarr.xramp.x4.msky130_fd_pr__pfet_01v8", 0) == "shared"
    assert group("m.xarr.xrowdrv.x1.msky130_fd_pr__nfet_01v8", 15) == "shared"
    assert group("m.xarr.xamp15.x31.msky130_fd_pr__pfet_01v8", 15) == "own"
    assert group("m.xarr.xamp15.x31.msky130_fd_pr__pfet_01v8", 1) == "other"
    assert group("m.xarr.xpix1.x0.msky130_fd_pr__pfet_01v8", 15) == "other"
    assert group("m.xloads.xline15.xrow.x2.msky130_fd_pr__nfet_01v8_lvt", 15) == "own"
    assert group("r.xrepbias.xrs.rbody", 0) == "replica"


def test_script_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(run_log((30e-6, 40e-6, 30e-6), (15e-6, 40e-6, 30e-6)))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert math.isclose(float(figures["array_common_over_column"]), 0.6, rel_tol=1e-3)
    assert math.isclose(float(figures["common_over_column_15"]), 0.3, rel_tol=1e-3)
    assert all("." not in name for name in figures)


# FAILURES
def test_total_off_by_two_fails():
    lines = column_run(0, 30e-6, 40e-6, 30e-6, total=100e-6).splitlines()
    with pytest.raises(ValueError, match="add up"):
        column_parts(lines[2:], 0)


def test_total_within_one_percent_passes():
    lines = column_run(0, 30e-6, 40e-6, 0.0, total=50.4e-6).splitlines()
    assert column_parts(lines[2:], 0)["own"] == pytest.approx(40e-6)


GOOD = run_log((30e-6, 40e-6, 30e-6), (30e-6, 40e-6, 30e-6))
BROKEN = {
    "device in no group": GOOD.replace(
        "xarr.xbias3", "xarr.xspare"),
    "top-level device in no group": GOOD.replace(
        "onoise_total_rref", "onoise_total_rload"),
    "replica reaches the array": GOOD.replace(
        "onoise_total_rrepclr = 0.0000000000e+00", "onoise_total_rrepclr = 2.0e-05"),
    "factor of two in a part": run_log((30e-6, 40e-6, 30e-6), (30e-6, 80e-6, 30e-6)).replace(
        f"onoise_total = {math.sqrt(30e-6 ** 2 + 80e-6 ** 2 + 30e-6 ** 2):.10e}",
        f"onoise_total = {math.sqrt(30e-6 ** 2 + 40e-6 ** 2 + 30e-6 ** 2):.10e}"),
    "missing mark": GOOD.replace(mark(15), ""),
    "marks out of order": column_run(15, 30e-6, 40e-6, 30e-6) + column_run(0, 30e-6, 40e-6, 30e-6)
        + f"pd_cap_ff = {CAP_FF}\n",
    "mark twice": GOOD + mark(0) + "\n",
    "missing total": "\n".join(line for line in GOOD.splitlines() if not line.startswith("onoise_total =")),
    "garbled value": re.sub(r"onoise_total_rref = \S+", "onoise_total_rref = 1.8e-0x", GOOD, count=1),
    "nan value": re.sub(r"onoise_total_rref = \S+", "onoise_total_rref = nan", GOOD, count=1),
    "negative value": re.sub(r"onoise_total_rref = \S+", "onoise_total_rref = -1.8e-05", GOOD, count=1),
    "garbled line": re.sub(r"onoise_total_rref = (\S+)", r"onoise_total_rref = \1 V", GOOD, count=1),
    "no capacitance": run_log((30e-6, 40e-6, 30e-6), (30e-6, 40e-6, 30e-6), figures=""),
    "no device lines": f"pd_cap_ff = {CAP_FF}\n{mark(0)}\nonoise_total = 1e-5\n{mark(15)}\nonoise_total = 1e-5\n",
    "freeze search failed": "array_noise: the charge's freeze point was not found, no figure\n",
    "empty": "",
}


@pytest.mark.parametrize("case", BROKEN)
def test_missing_or_garbled_input_fails(tmp_path, case):
    (tmp_path / "run.log").write_text(BROKEN[case])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "array_noise:" in result.stderr


def test_script_fails_without_log(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
