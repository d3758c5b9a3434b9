import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_bench as bench  # noqa: E402
import model_records as records  # noqa: E402

VDD = 1.7
LEVEL = 0.96
TEMP = 85.0


# FIGURES AND TABLES
def test_figures_take_the_last_value():
    text = "note: start\nreset = 1.0\nrg_loop = 0.17\nreset = 2.5\n"
    assert bench.figures_from(text, ("reset", "rg_loop")) == {"reset": 2.5, "rg_loop": 0.17}


@pytest.mark.parametrize("text", ["", "reset = \n", "reset = abc\n", "reset = nan\n", "resets = 1\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(bench.ModelBenchError):
        bench.figures_from(text, ("reset",))


def test_table_reads_pairs(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" 0 1 0 10\n 1 2 1 20\n 2 3 2 30\n")
    x, a, b = bench.read_table(path, 2)
    assert list(x) == [0, 1, 2] and list(a) == [1, 2, 3] and list(b) == [10, 20, 30]


@pytest.mark.parametrize("text", ["", "0 1\n", "0 1 0\n1 2 1\n", "0 1\n1 nan\n", "0 x\n1 2\n"])
def test_bad_table_fails(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(bench.ModelBenchError):
        bench.read_table(path, 1)


def test_missing_table_fails(tmp_path):
    with pytest.raises(bench.ModelBenchError):
        bench.read_table(tmp_path / "none.txt", 1)


# MEASUREMENT
def test_crossing_known_answer_both_ways():
    x = np.linspace(0, 1, 11)
    assert bench.crossing(x, 2 * x, 0.5) == pytest.approx(0.25)
    assert bench.crossing(x, 1 - 2 * x, 0.5) == pytest.approx(0.25)


def test_crossing_that_never_happens_fails():
    with pytest.raises(bench.ModelBenchError):
        bench.crossing([0, 1, 2], [0, 1, 2], 5)


def test_slope_keeps_its_sign():
    x = np.linspace(0, 1, 101)
    assert bench.slope_at(x, -3 * x + 1, 0.5, 0.1) == pytest.approx(-3)


def test_conductance_fit_recovers_its_parameters():
    rg = np.arange(0, 1.2, 0.002)
    truth = {"ispec": 4e-9, "vto": 0.55, "nslope": 1.45}
    g = bench.ekv_conductance(rg, VDD, LEVEL, TEMP, **truth)
    fit = bench.fit_conductance(rg, g, VDD, LEVEL, TEMP)
    assert fit["ispec"] == pytest.approx(truth["ispec"], rel=0.02)
    assert fit["vto"] == pytest.approx(truth["vto"], abs=0.005)
    assert fit["nslope"] == pytest.approx(truth["nslope"], rel=0.01)


def test_conductance_that_rises_fails():
    rg = np.arange(0, 1.2, 0.002)
    g = bench.ekv_conductance(rg, VDD, LEVEL, TEMP, 4e-9, 0.55, 1.45)
    with pytest.raises(bench.ModelBenchError):
        bench.fit_conductance(rg, g[::-1], VDD, LEVEL, TEMP)


def test_gate_charge_fit_splits_overlap_and_channel():
    rg = np.linspace(0, VDD, 400)
    cov, qspec, vtoc, nslopec = 0.15e-15, 2e-15, 0.3, 3.0
    side = bench.gate_charge(rg, VDD, LEVEL, TEMP, qspec, vtoc, nslopec)
    # charge into the device at one side: its gate charge falls and the overlap pulls it down
    charge = side - side[0] - cov * rg
    fit = bench.fit_gate_charge(rg, charge, VDD, LEVEL, TEMP)
    assert fit["cov"] == pytest.approx(cov, rel=0.05)
    assert fit["released"] == pytest.approx(side[0] - side[-1], rel=0.02)
    half = bench.gate_charge(0.3, VDD, LEVEL, TEMP, fit["qspec"], fit["vtoc"], fit["nslopec"])
    assert half == pytest.approx(bench.gate_charge(0.3, VDD, LEVEL, TEMP, qspec, vtoc, nslopec), rel=0.05)


def test_gate_charge_of_the_wrong_sign_fails():
    rg = np.linspace(0, VDD, 400)
    side = bench.gate_charge(rg, VDD, LEVEL, TEMP, 2e-15, 0.3, 3.0)
    with pytest.raises(bench.ModelBenchError):
        bench.fit_gate_charge(rg, -(side - side[0]) + 0.15e-15 * rg, VDD, LEVEL, TEMP)


def test_transcapacitance_known_answer():
    frequency = np.logspace(3, 8, 101)
    s = 2j * math.pi * frequency
    tau, taut = 2e-6, 1e-7
    path = 0.98 * (1 - s * taut) / (1 + s * tau)
    fit = bench.fit_transcapacitance(frequency, path)
    assert fit["tau"] == pytest.approx(tau, rel=1e-3)
    assert fit["taut"] == pytest.approx(taut, rel=1e-3)
    assert fit["gain"] == pytest.approx(0.98, rel=1e-6)


def test_transcapacitance_of_a_left_half_plane_zero_is_negative():
    frequency = np.logspace(3, 8, 101)
    s = 2j * math.pi * frequency
    fit = bench.fit_transcapacitance(frequency, (1 + s * 1e-7) / (1 + s * 2e-6))
    assert fit["taut"] == pytest.approx(-1e-7, rel=1e-3)


def test_coupling_known_answer():
    frequency = np.logspace(4, 6, 11)
    current = 2e-12 + 2j * math.pi * frequency * 5.3e-15
    assert bench.fit_coupling(frequency, current) == pytest.approx(5.3e-15, rel=1e-3)


def test_coupling_of_a_bare_device_is_none():
    frequency = np.logspace(4, 6, 11)
    assert bench.fit_coupling(frequency, -2j * math.pi * frequency * 7e-21) == 0.0


@pytest.mark.parametrize("current", [
    lambda f: -2j * math.pi * f * 5.3e-15,
    lambda f: 2j * math.pi * f * 5.3e-15 + 1j * 1e-9,
])
def test_coupling_of_the_wrong_sign_or_form_fails(current):
    frequency = np.logspace(4, 6, 11)
    with pytest.raises(bench.ModelBenchError):
        bench.fit_coupling(frequency, current(frequency))


def test_channel_capacitances_take_cn_off_the_pole_and_the_zero():
    frequency = np.logspace(3, 8, 101)
    s = 2j * math.pi * frequency
    g, leak, node, cn, own, across = 5e-9, 0.02e-9, 37e-15, 5e-15, 0.8e-15, 1.5e-15
    path = (g + s * (cn - across)) / (g + leak + s * (node + cn + own))
    fit = bench.fit_transcapacitance(frequency, path)
    assert fit["taut"] < 0
    found = bench.channel_capacitances(fit, g, node, cn)
    assert found == pytest.approx((own, across), rel=1e-3)


def test_charge_levels_known_answer():
    rg, qspec, vtoc, nslopec = 0.17, 2e-15, 0.3, 3.0
    step = 1e-4
    slope = (bench.gate_charge(rg, VDD, LEVEL + step, TEMP, qspec, vtoc, nslopec)
             - bench.gate_charge(rg, VDD, LEVEL - step, TEMP, qspec, vtoc, nslopec)) / (2 * step)
    mside, qpart = bench.charge_levels(0.3 * slope, 0.1 * slope, rg, VDD, LEVEL, TEMP, qspec, vtoc, nslopec)
    assert mside == pytest.approx(0.4, rel=1e-3)
    assert qpart == pytest.approx(0.25, rel=1e-6)
    with pytest.raises(bench.ModelBenchError):
        bench.charge_levels(-1e-15, 0.0, rg, VDD, LEVEL, TEMP, qspec, vtoc, nslopec)


def test_spectrum_fit_known_answer():
    frequency = np.logspace(1, 6.5, 56)
    white, flicker, slow, corner = 4e-16, 5e-11, 3e-15, 3e5
    density = white + flicker / frequency + slow / (1 + (frequency / corner) ** 2)
    fit = bench.fit_spectrum(frequency, density)
    assert fit["white"] == pytest.approx(white, rel=0.1)
    assert fit["flicker"] == pytest.approx(flicker, rel=0.05)
    assert fit["slow"] == pytest.approx(slow, rel=0.1)


def test_spectrum_with_a_zero_fails():
    with pytest.raises(bench.ModelBenchError):
        bench.fit_spectrum(np.logspace(1, 6, 20), np.zeros(20))


def test_loop_margin_known_answer():
    frequency = np.logspace(3, 9, 601)
    s = 2j * math.pi * frequency
    loop = 10 / ((1 + s / (2 * math.pi * 1e5)) * (1 + s / (2 * math.pi * 1e6)))
    crossover, margin = bench.loop_margin(frequency, loop)
    # |T| = 1 where (1 + x^2)(1 + x^2/100) = 100, x = f / 100 kHz
    x = math.sqrt((-101 + math.sqrt(101 ** 2 + 4 * 99 * 100)) / 2 * 100) / 10
    assert crossover == pytest.approx(x * 1e5, rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(x) + math.atan(x / 10)), abs=0.05)


def test_model_loop_with_a_bare_line_is_a_two_pole_amplifier():
    frequency = np.logspace(3, 8, 51)
    s = 2j * math.pi * frequency
    params = {"gma": 120e-6, "roa": 70e3, "finner": 35e6}
    load, path = 4.9e-12, 0.86 / (1 + s * 1e-6)
    loop = bench.model_loop(params, frequency, path, s * load)
    expected = 120e-6 * 70e3 * path / ((1 + s * 70e3 * load) * (1 + s / (2 * math.pi * 35e6)))
    assert np.allclose(loop, expected, rtol=1e-9)


# CLAMP AND FB LINE
def test_clamp_point_known_answer():
    vfb = np.arange(0.72, 1.12, 0.5e-3)
    current = 20e-6 * np.tanh(-(100e-6 + 14e-6) * (vfb - 0.9217) / 20e-6)
    level, conductance = bench.clamp_point(vfb, current)
    assert level == pytest.approx(0.9217, abs=1e-5)
    assert conductance == pytest.approx(114e-6, rel=1e-3)
    assert bench.replica_gain(conductance, 100e-6, 1 / 14e-6) == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("current", [
    lambda vfb: 1e-6 * (vfb - 0.9),     # pushes fb away from the level
    lambda vfb: 1e-6 + 0 * vfb,         # never balances
])
def test_clamp_that_does_not_hold_fails(current):
    vfb = np.arange(0.7, 1.1, 0.5e-3)
    with pytest.raises(bench.ModelBenchError):
        bench.clamp_point(vfb, current(vfb))


def test_replica_gain_out_of_range_fails():
    with pytest.raises(bench.ModelBenchError):
        bench.replica_gain(10e-6, 100e-6, 1 / 14e-6)
    with pytest.raises(bench.ModelBenchError):
        bench.replica_gain(300e-6, 100e-6, 1 / 14e-6)


def test_model_amplifier_check():
    params = {"gma": 100e-6, "roa": 70e3, "vclamp": 0.92}
    bench.check_model_amplifier({"model_gain": 7.03, "model_clamp": 0.92003}, params)
    for found in ({"model_gain": 0.001, "model_clamp": 0.92}, {"model_gain": 14, "model_clamp": 0.92},
                  {"model_gain": 7, "model_clamp": 0.96}):
        with pytest.raises(bench.ModelBenchError):
            bench.check_model_amplifier(found, params)


def test_line_capacitance_known_answer():
    assert bench.line_capacitance(8.8e-15) == pytest.approx(0.5e-12 + 499 * 8.8e-15, rel=1e-9)
    for bad in (0.0, -8.8e-15, 8.8e-12, float("nan")):
        with pytest.raises(bench.ModelBenchError):
            bench.line_capacitance(bad)


def pwl_level(text, name, time):
    """Level of a named pwl source of a deck at time."""
    match = re.search(rf"^{name} \S+ 0 pwl\(([^)]*)\)", text.replace("\n+", ""), re.M)
    numbers = [float(value) for value in match[1].split()]
    return float(np.interp(time, numbers[0::2], numbers[1::2]))


def test_clamp_is_the_complement_of_loop_while_awake():
    text = bench.controls(1.8)
    for time in np.arange(0.2e-6, bench.T_END, 0.1e-6):
        loop = pwl_level(text, "Vloop", time)
        clamp = pwl_level(text, "Vclamp", time)
        assert loop + clamp == pytest.approx(1.8), time
    assert pwl_level(text, "Vloop", bench.T_LEAD - 10e-9) == pytest.approx(1.8)
    assert pwl_level(text, "Vclamp", bench.T_LEAD + 10e-9) == pytest.approx(1.8)
    assert pwl_level(text, "Vpre", 1e-6) == 0 and pwl_level(text, "Vpre", 3.3e-6) == pytest.approx(1.8)


def test_integral_and_decimation():
    t = np.linspace(0, 1, 1001)
    assert bench.cumulative(t, 2 * t)[-1] == pytest.approx(1.0, rel=1e-6)
    kept_t, kept_v = bench.decimate(t, np.minimum(t, 0.5), 1e-9)
    assert len(kept_t) <= 4 and np.interp(0.75, kept_t, kept_v) == pytest.approx(0.5)


def test_pwl_needs_rising_times():
    with pytest.raises(bench.ModelBenchError):
        bench.pwl([0, 1, 1], [0, 1, 2])


# COMMAND
def test_command_without_its_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-B", str(ROOT / "tools" / "model_bench.py")],
                            cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not set" in result.stderr
    assert "reset_err_mv" not in result.stdout


# RECORDS
def test_reset_levels_on_falling_strobe_edges():
    t = np.arange(0, 10, 0.5)
    strobe = np.where((t % 4 >= 1) & (t % 4 < 2), 1.8, 0.0)
    col = t * 0.1
    levels = records.reset_levels(t, col, strobe, 1.8)
    # falls between 1.5 and 2.0 and between 5.5 and 6.0, halfway in level
    assert levels == pytest.approx([0.175, 0.575])


def test_lag_figures_pick_the_worst_step_in_either_order():
    light = np.array([0.0, 2.0, 0.0, 1.0])
    worst_first = records.lag_figures(light, np.array([0.45, 0.4500, 0.4503, 0.4501]))
    worst_last = records.lag_figures(light, np.array([0.45, 0.4500, 0.4502, 0.4507]))
    assert worst_first["worst_step_mv"] == pytest.approx(0.3)
    assert worst_last["worst_step_mv"] == pytest.approx(0.5)
    with pytest.raises(bench.ModelBenchError):
        records.lag_figures(light, np.array([0.45, 0.45]))


def test_exposures_are_fixed_by_the_seed():
    first = records.exposures(1000, 7)
    assert np.array_equal(first, records.exposures(1000, 7))
    assert 0 <= first.min() and first.max() <= 2 and first.mean() == pytest.approx(1, abs=0.05)


def test_noise_line_adds_the_other_rows():
    data = {"derived": {"fb_pixel_load_ff": 8.8}}
    assert records.line_with_pixels(data, 0.1e-12) == pytest.approx(0.1e-12 + 499 * 8.8e-15, rel=1e-9)
    with pytest.raises(bench.ModelBenchError):
        records.line_with_pixels(data, -1e-12)


def test_lag_controls_follow_the_sequencer():
    phases = records.row_phases()
    assert phases["settle"][1] - phases["settle"][0] == pytest.approx(150 * records.CYCLE)
    params = {name: 1.0 for name in bench.MODEL_PARAMS}
    data = {"vdd": 1.8, "temp_c": 27, "params": params, "rg": [[0, 20e-6, 30e-6], [0, 0, 1.8]]}
    text = records.lag_deck(data, [0.5, 1.0], {"pd": 1.0, "fb": 0.92, "col": 0.45})
    row = phases["integrate"][1]
    loop_end = phases["ramp"][1] - 10 * records.CYCLE
    for start in (0.0, row):
        for time in (phases["precharge"][0] + 50e-9, loop_end - 50e-9):
            assert pwl_level(text, "Vloop", start + time) == pytest.approx(1.8)
            assert pwl_level(text, "Vclamp", start + time) == 0
        for time in (loop_end + 50e-9, phases["integrate"][0] + 1e-6):
            assert pwl_level(text, "Vloop", start + time) == 0
            assert pwl_level(text, "Vclamp", start + time) == pytest.approx(1.8)


def test_params_without_a_value_fail(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps({"vdd": 1.8, "temp_c": 27, "rg": [[0, 1], [0, 1]],
                                "derived": {"rg_bias_v": 0.2}, "params": {"ispec": 1e-9}}))
    with pytest.raises(bench.ModelBenchError):
        records.load_params(path)
    params = {name: 1.0 for name in bench.MODEL_PARAMS}
    path.write_text(json.dumps({"vdd": 1.8, "temp_c": 27, "rg": [[0, 1], [0, 1]],
                                "derived": {"rg_bias_v": 0.2}, "params": params}))
    with pytest.raises(bench.ModelBenchError):
        records.load_params(path)
    path.write_text("{")
    with pytest.raises(bench.ModelBenchError):
        records.load_params(path)
