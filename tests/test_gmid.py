import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import gmid  # noqa: E402
import mrst_sweep  # noqa: E402

THERMAL = gmid.BOLTZMANN_OVER_Q * 300.15  # kT/q at 27 C


# SYNTHETIC DEVICES
def ekv_current(vgs, vt=0.5, slope_factor=1.4, beta=1e-4):
    # Drain current of the EKV interpolation, exp in weak and square law in strong inversion
    x = (vgs - vt) / (2 * slope_factor * THERMAL)
    return 2 * slope_factor * beta * THERMAL**2 * np.log1p(np.exp(x)) ** 2


def ekv_gm_id(vgs, vt=0.5, slope_factor=1.4):
    x = (vgs - vt) / (2 * slope_factor * THERMAL)
    sigmoid = 1 / (1 + np.exp(-x))
    return sigmoid / (slope_factor * THERMAL * np.log1p(np.exp(x)))


# GM/ID DERIVATIVE
def test_numeric_gm_id_of_exponential_is_inverse_slope():
    vgs = np.arange(0.0, 0.6, 0.005)
    current = 1e-12 * np.exp(vgs / (1.3 * THERMAL))
    assert np.allclose(gmid.numeric_gm_id(vgs, current), 1 / (1.3 * THERMAL), rtol=1e-9)


def test_numeric_gm_id_of_square_law_is_two_over_overdrive():
    vgs = np.arange(0.7, 1.8, 0.005)
    current = 1e-4 * (vgs - 0.5) ** 2
    expected = 2 / (vgs - 0.5)
    assert np.allclose(gmid.numeric_gm_id(vgs, current)[1:-1], expected[1:-1], rtol=1e-3)


def test_numeric_gm_id_keeps_the_sign_of_a_falling_current():
    vgs = np.arange(0.0, 0.3, 0.005)
    current = -1e-9 * np.exp(-vgs / 0.05)
    assert np.allclose(gmid.numeric_gm_id(vgs, current), -20.0, rtol=1e-9)


def test_numeric_gm_id_of_ekv_curve():
    vgs = np.arange(0.0, 1.8, 0.005)
    result = gmid.numeric_gm_id(vgs, ekv_current(vgs))
    assert np.allclose(result[1:-1], ekv_gm_id(vgs)[1:-1], rtol=2e-3)


@pytest.mark.parametrize("current", [np.zeros(10), np.r_[np.ones(5), 0.0, np.ones(4)]])
def test_numeric_gm_id_rejects_zero_current(current):
    with pytest.raises(ValueError):
        gmid.numeric_gm_id(np.linspace(0, 1, 10), current)


def test_numeric_gm_id_rejects_unsorted_sweep():
    with pytest.raises(ValueError):
        gmid.numeric_gm_id(np.array([0.0, 0.2, 0.1, 0.3]), np.ones(4))


# CROSSINGS
def test_first_crossing_falling_and_rising():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    assert gmid.first_crossing(x, np.array([10.0, 8.0, 4.0, 2.0]), 6.0) == pytest.approx(1.5)
    assert gmid.first_crossing(x, np.array([2.0, 4.0, 8.0, 10.0]), 6.0) == pytest.approx(1.5)


def test_first_crossing_takes_the_earlier_of_two():
    x = np.arange(5.0)
    assert gmid.first_crossing(x, np.array([0.0, 2.0, 0.0, 2.0, 0.0]), 1.0) == pytest.approx(0.5)
    assert gmid.first_crossing(x, np.array([2.0, 0.0, 2.0, 0.0, 2.0]), 1.0) == pytest.approx(0.5)


def test_first_crossing_logarithmic():
    x = np.linspace(0, 0.5, 501)
    y = 1e-6 * 10 ** (-x / 0.1)
    assert gmid.first_crossing(x, y, 1e-7, logarithmic=True) == pytest.approx(0.1, abs=1e-9)
    assert gmid.first_crossing(x, y, 1e-8, logarithmic=True) == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("y", [np.array([5.0, 4.0, 3.0]), np.array([1.0, np.nan, 0.5])])
def test_first_crossing_raises_without_a_clean_crossing(y):
    with pytest.raises(ValueError):
        gmid.first_crossing(np.arange(3.0), y, 0.5)


def test_last_crossing_takes_the_later_of_two():
    x = np.arange(6.0)
    hump = np.array([30.0, 20.0, 16.0, 18.0, 10.0, 5.0])
    assert gmid.last_crossing(x, hump, 17.0) == pytest.approx(3.125)
    assert gmid.last_crossing(x, hump, 25.0) == pytest.approx(0.5)
    rising = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    with pytest.raises(ValueError):
        gmid.last_crossing(x, rising, 3.5)


@pytest.mark.parametrize("level", [31.0, 4.0])
def test_last_crossing_raises_outside_range(level):
    with pytest.raises(ValueError):
        gmid.last_crossing(np.arange(4.0), np.array([30.0, 20.0, 10.0, 5.0]), level)


# RESET DEVICE FIGURES
def test_conductance_figures_of_exponential():
    gate = np.arange(0.0, 0.8, 0.001)
    figures = mrst_sweep.conductance_figures(gate, 5e-7 * 10 ** (-gate / 0.08))
    assert figures["g0"] == pytest.approx(5e-7)
    assert figures["rise10"] == pytest.approx(0.08, abs=1e-6)
    assert figures["rise100"] == pytest.approx(0.16, abs=1e-6)
    assert figures["slope"] == pytest.approx(0.08, abs=1e-6)
    assert figures["steepest"] == pytest.approx(0.08, abs=1e-6)


def test_conductance_figures_of_two_slopes():
    gate = np.arange(0.0, 0.8, 0.001)
    decades = np.where(gate < 0.15, gate / 0.15, 1 + (gate - 0.15) / 0.07)
    figures = mrst_sweep.conductance_figures(gate, 1e-6 * 10 ** -decades)
    assert figures["rise10"] == pytest.approx(0.15, abs=1e-6)
    assert figures["rise100"] == pytest.approx(0.22, abs=1e-6)
    assert figures["slope"] == pytest.approx(0.07, abs=1e-6)
    assert figures["steepest"] == pytest.approx(0.07, abs=1e-6)


@pytest.mark.parametrize("case", ["rising", "offset", "zero", "short"])
def test_conductance_figures_reject_bad_sweeps(case):
    gate = np.arange(0.0, 0.8, 0.001)
    conductance = 1e-6 * 10 ** (-gate / 0.08)
    if case == "rising":
        conductance = conductance[::-1].copy()
    elif case == "offset":
        gate = gate + 0.1
    elif case == "zero":
        conductance[10] = 0.0
    elif case == "short":
        gate, conductance = gate[:200], conductance[:200]
    with pytest.raises(ValueError):
        mrst_sweep.conductance_figures(gate, conductance)


# RAW FILES
RAW = """Title: * probe
Date: today
Plotname: DC transfer characteristic
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\ti(@m.xm1.msky130_fd_pr__nfet_01v8[id])\tcurrent
\t2\t@m.xm1.msky130_fd_pr__nfet_01v8[gm]\tadmittance
Values:
 0\t0.000000e+00
\t1.5e-12
\t4.0e-11

 1\t1.000000e-01
\t2.5e-11
\t6.0e-10
"""


def test_read_raw_parses_ascii(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_text(RAW)
    data = gmid.read_raw(path)
    assert list(data["v-sweep"]) == [0.0, 0.1]
    assert list(data["@m.xm1.msky130_fd_pr__nfet_01v8[id]"]) == [1.5e-12, 2.5e-11]
    assert list(data["@m.xm1.msky130_fd_pr__nfet_01v8[gm]"]) == [4.0e-11, 6.0e-10]


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("No. Points: 2", "No. Points: 3"),
    lambda text: text.replace("\t6.0e-10\n", ""),
    lambda text: text.replace("2.5e-11", "2.5e-1l"),
    lambda text: text.replace("No. Variables: 3\n", ""),
    lambda text: text.replace("Values:", "Valeurs:"),
    lambda text: text.replace("4.0e-11", "nan"),
    lambda text: text.replace("\tadmittance\n", "\tadmittance dims=0\n"),
    lambda text: text[:len(text) // 2],
    lambda text: "",
])
def test_read_raw_rejects_garbled_files(tmp_path, garble):
    path = tmp_path / "sweep.raw"
    path.write_text(garble(RAW))
    with pytest.raises(gmid.RawFormatError):
        gmid.read_raw(path)


def test_read_raw_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.read_raw(tmp_path / "absent.raw")


# NGSPICE WRAPPER
def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("script", [
    "echo 'Error: unknown subckt: nokit_nfet'\n: > sweep.raw\nexit 0\n",
    "echo 'doAnalyses: DC: Timestep too small'\necho 'dc simulation(s) aborted'\nexit 0\n",
    "echo fine\nexit 1\n",
    "echo fine\nexit 0\n",
])
def test_run_ngspice_reports_failures(tmp_path, monkeypatch, script):
    fake_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(gmid.SimulationError):
        gmid.run_ngspice("* deck\n.end\n", tmp_path / "run")


def test_run_ngspice_rejects_garbled_output(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "printf 'No. Variables: 1\\nNo. Points: 1\\nVariables:\\n' > sweep.raw\n")
    with pytest.raises(gmid.RawFormatError):
        gmid.run_ngspice("* deck\n.end\n", tmp_path / "run")


def test_run_ngspice_missing_program(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(gmid.SimulationError):
        gmid.run_ngspice("* deck\n.end\n", tmp_path / "run")


# DECKS
def test_gmid_deck_biases_each_polarity():
    deck, instances = gmid.gmid_deck("ss", 85.0)
    assert f".lib {gmid.MODEL_LIBRARY} ss" in deck
    assert ".temp 85" in deck
    assert "vsp4 sp4 0 -0.8" in deck and "vdp4 dp4 sp4 -0.9" in deck and "egp4 gp4 sp4 sweep 0 -1" in deck
    assert "vsn2 sn2 0 0.4" in deck and "vdn2 dn2 sn2 0.9" in deck and "egn2 gn2 sn2 sweep 0 1" in deck
    assert "alter vdp0 dc = -0.89" in deck and "alter vdn0 dc = 0.91" in deck
    expected = sum(len(device.lengths) for device in gmid.DEVICES.values()) * len(gmid.SOURCE_BODY)
    assert len(instances) == expected
    mos = [line for line in deck.splitlines() if line.startswith("xm")]
    assert len(mos) == expected
    assert all(all(f" {key}=" in line for key in ("ad", "as", "pd", "ps")) for line in mos)
    assert not any("lvt" in line and "l=0.15" in line for line in mos)


def test_mrst_deck_biases():
    deck, instances = mrst_sweep.mrst_deck("ff", -20.0)
    assert "vb body 0 1.9" in deck and ".temp -20" in deck
    assert "vs1 s1 0 1.06" in deck and "vd1 d1 s1 -0.001" in deck
    assert f"{instances[(4.0, 1.16)]} d2 gate s2 body sky130_fd_pr__pfet_01v8 w=0.42 l=4 " in deck


# TABLE BUILD
def synthetic_runs(instances, slope=0.05):
    vgs = np.round(np.arange(0.0, gmid.VGS_STOP + 1e-9, gmid.VGS_STEP), 6)
    runs = {raw: {"v-sweep": vgs} for raw in gmid.GMID_RAWS}
    for (name, length, vsb), instance in instances.items():
        model = gmid.DEVICES[name].model
        vt = 0.4 + 0.1 * vsb
        current = ekv_current(vgs, vt=vt, beta=1e-4 / length)
        sign = gmid.DEVICES[name].polarity
        fields = {"id": sign * current, "gm": ekv_gm_id(vgs, vt=vt) * current, "gds": slope * current,
                  "vth": np.full_like(vgs, sign * vt), "cgg": np.full_like(vgs, 1e-15),
                  "cgso": np.full_like(vgs, 2e-16), "cgdo": np.full_like(vgs, 2e-16), "cgbo": np.zeros_like(vgs)}
        for field, values in fields.items():
            runs["sweep.raw"][gmid.inner_vector(instance, model, field)] = values
        key = gmid.inner_vector(instance, model, "id")
        runs["low.raw"][key] = sign * current * (1 - slope * gmid.VDS_STEP)
        runs["high.raw"][key] = sign * current * (1 + slope * gmid.VDS_STEP)
    return runs


@pytest.fixture
def synthetic_tables(tmp_path, monkeypatch):
    def fake_run_all(jobs, workers=2):
        results = []
        for deck, folder, raws in jobs:
            corner, temperature = deck.splitlines()[0].split()[-3:-1]
            _, instances = gmid.gmid_deck(corner, float(temperature))
            results.append(synthetic_runs(instances))
        return results

    monkeypatch.setattr(gmid, "run_all", fake_run_all)
    gmid.build_tables(tmp_path)
    return tmp_path


def test_build_tables_from_synthetic_runs(synthetic_tables):
    table = gmid.load_table("pfet_01v8", synthetic_tables)
    vgs = table["vgs"]
    position = (gmid.CORNERS.index("ss"), gmid.TEMPERATURES.index(85.0), 3, 2)
    vt = 0.4 + 0.1 * gmid.SOURCE_BODY[2]
    current = ekv_current(vgs, vt=vt, beta=1e-4 / table["lengths"][3])
    assert np.allclose(table["id"][position], current, rtol=1e-12)
    assert np.allclose(table["gm"][position][1:-1] / current[1:-1], ekv_gm_id(vgs, vt=vt)[1:-1], rtol=2e-3)
    assert np.allclose(table["gds"][position], 0.05 * current, rtol=1e-9)
    assert np.allclose(table["vth"][position], vt)
    assert np.allclose(table["cgg"][position], 1.4e-15)


def test_lookup_returns_the_known_current_density(synthetic_tables):
    vgs = 0.75
    vt = 0.4 + 0.1 * 0.4
    target = float(ekv_gm_id(vgs, vt=vt))
    expected = ekv_current(vgs, vt=vt, beta=1e-4 / 2.0) / gmid.WIDTH
    found = gmid.lookup("nfet_01v8", "tt", 27, 2.0, 0.4, gm_id=target, folder=synthetic_tables)
    assert found == pytest.approx(expected, rel=5e-3)
    assert gmid.lookup("nfet_01v8", "tt", 27, 2.0, 0.4, gm_id=target, want="vgs",
                       folder=synthetic_tables) == pytest.approx(vgs, abs=1e-3)
    assert gmid.lookup("nfet_01v8", "tt", 27, 2.0, 0.4, vgs=vgs, want="gds_id",
                       folder=synthetic_tables) == pytest.approx(0.05, rel=1e-6)


def test_lookup_interpolates_between_table_points(synthetic_tables):
    low = gmid.lookup("nfet_01v8", "tt", 27, 1.0, 0.2, vgs=1.2, want="vth", folder=synthetic_tables)
    high = gmid.lookup("nfet_01v8", "tt", 27, 1.0, 0.4, vgs=1.2, want="vth", folder=synthetic_tables)
    middle = gmid.lookup("nfet_01v8", "tt", 27, 1.0, 0.3, vgs=1.2, want="vth", folder=synthetic_tables)
    assert (low, middle, high) == pytest.approx((0.42, 0.43, 0.44))
    short = gmid.lookup("nfet_01v8", "tt", 27, 1.0, 0.0, vgs=1.2, folder=synthetic_tables)
    long = gmid.lookup("nfet_01v8", "tt", 27, 2.0, 0.0, vgs=1.2, folder=synthetic_tables)
    between = gmid.lookup("nfet_01v8", "tt", 27, math.sqrt(2.0), 0.0, vgs=1.2, folder=synthetic_tables)
    assert short == pytest.approx(2 * long, rel=1e-9)
    assert between == pytest.approx((short + long) / 2, rel=1e-9)


@pytest.mark.parametrize("arguments", [
    dict(corner="fs"), dict(temp=40), dict(L=0.1), dict(L=9.0), dict(vsb=-0.1), dict(vsb=0.9),
    dict(gm_id=60.0), dict(gm_id=0.01), dict(gm_id=None), dict(vgs=1.0), dict(want="gain"),
])
def test_lookup_rejects_requests_outside_the_table(synthetic_tables, arguments):
    request = dict(device="nfet_01v8", corner="tt", temp=27, L=1.0, vsb=0.0, gm_id=15.0)
    request.update(arguments)
    with pytest.raises(ValueError):
        gmid.lookup(**request, folder=synthetic_tables)


def test_lookup_missing_table(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.lookup("nfet_01v8", "tt", 27, 1.0, 0.0, gm_id=15.0, folder=tmp_path)


def test_lookup_unknown_device(synthetic_tables):
    with pytest.raises(KeyError):
        gmid.lookup("nokit_nfet", "tt", 27, 1.0, 0.0, gm_id=15.0, folder=synthetic_tables)


@pytest.mark.parametrize("damage", ["drop", "shape", "nan", "zero", "garble"])
def test_load_table_rejects_damaged_files(synthetic_tables, damage):
    path = synthetic_tables / "nfet_01v8.npz"
    if damage == "garble":
        path.write_bytes(b"not a table")
    else:
        with np.load(path) as archive:
            table = {key: archive[key] for key in archive.files}
        if damage == "drop":
            del table["gds"]
        elif damage == "shape":
            table["gm"] = table["gm"][..., :-1]
        elif damage == "nan":
            table["cgg"][0, 0, 0, 0, 5] = np.nan
        elif damage == "zero":
            table["id"][0, 0, 0, 0, :] = 0.0
        np.savez(path, **table)
    with pytest.raises(gmid.RawFormatError):
        gmid.lookup("nfet_01v8", "tt", -20, 0.15, 0.0, vgs=1.0, folder=synthetic_tables)


def test_report_tables(synthetic_tables):
    text = gmid.report(synthetic_tables)
    assert text.count(".. table::") == 2 * len(gmid.DEVICES)
    assert not any(cell == "n/a" for line in text.splitlines() for cell in line.split())
    assert text.count(" 0.400") == len(gmid.CORNERS) * len(gmid.TEMPERATURES) * sum(
        len(device.lengths) for device in gmid.DEVICES.values())


def test_report_does_not_hide_a_damaged_table(synthetic_tables):
    (synthetic_tables / "pfet_01v8.npz").write_bytes(b"not a table")
    with pytest.raises(gmid.RawFormatError):
        gmid.report(synthetic_tables)


def test_report_marks_unreachable_gm_id(synthetic_tables):
    text = gmid.report(synthetic_tables, targets=(30.0, 10.0))
    rows = [line.split() for line in text.splitlines() if line.strip().startswith(("30 ", "10 "))]
    assert [row[0] for row in rows] == ["30", "10"] * len(gmid.DEVICES)
    assert all(row[1:] == ["n/a"] * 3 for row in rows if row[0] == "30")
    assert all("n/a" not in row for row in rows if row[0] == "10")


# SIMULATION CHECKS
def test_check_terminal_accepts_degenerated_gm():
    vgs = np.arange(0.0, 1.8, 0.005)
    current = ekv_current(vgs)
    gm = gmid.numeric_gm_id(vgs, current) * current
    terminal = {"gm": gm, "gds": 0.05 * current}
    model = {"gm": gm / 0.95, "gds": 0.05 * current / 0.95}
    gmid.check_terminal(vgs, current, terminal, model, 27.0, 2.0, "synthetic")


@pytest.mark.parametrize("fault", ["steep", "terminal_high", "gds_low", "no_current"])
def test_check_terminal_rejects_faults(fault):
    vgs = np.arange(0.0, 1.8, 0.005)
    current = ekv_current(vgs)
    gm = gmid.numeric_gm_id(vgs, current) * current
    terminal = {"gm": gm, "gds": 0.05 * current}
    model = {"gm": gm.copy(), "gds": 0.05 * current}
    if fault == "steep":
        terminal["gm"] = 2 * gm
        model["gm"] = 2 * gm
    elif fault == "terminal_high":
        model["gm"] = gm / 1.05
    elif fault == "gds_low":
        model["gds"] = 2 * terminal["gds"]
    elif fault == "no_current":
        current = np.full_like(vgs, 1e-12)
    with pytest.raises(gmid.SimulationError):
        gmid.check_terminal(vgs, current, terminal, model, 27.0, 2.0, "synthetic")


# RESET DEVICE SWEEP
def fake_mrst_runs(threshold=-1.05):
    def fake_run_all(jobs, workers=2):
        results = []
        for deck, folder in jobs:
            corner, temperature = deck.splitlines()[0].split()[-3:-1]
            _, instances = mrst_sweep.mrst_deck(corner, float(temperature))
            gate = np.round(np.arange(0.0, mrst_sweep.GATE_STOP + 1e-9, mrst_sweep.GATE_STEP), 6)
            data = {"v-sweep": gate}
            for (length, source), instance in instances.items():
                conductance = 1e-6 / length * 10 ** (-gate / 0.09)
                prefix = f"@m.{instance}.m{mrst_sweep.MODEL}"
                data[f"{prefix}[gds]"] = conductance
                data[f"{prefix}[id]"] = -conductance * mrst_sweep.DRAIN_OFFSET
                data[f"{prefix}[vth]"] = np.full_like(gate, threshold)
            results.append({"sweep.raw": data})
        return results
    return fake_run_all


def test_mrst_rows_from_synthetic_runs(monkeypatch):
    monkeypatch.setattr(gmid, "run_all", fake_mrst_runs())
    rows = mrst_sweep.sweep(corners=("ss",), temperatures=(85.0,))
    row = next(row for row in rows if row["L"] == 4.0 and row["vs"] == 1.06)
    assert row["vdd"] == 1.7 and row["vsb"] == pytest.approx(0.64)
    assert row["vt"] == pytest.approx(1.05)
    assert row["g0_ns"] == pytest.approx(250.0)
    assert row["chord_ns"] == pytest.approx(250.0)
    assert row["dv10_mv"] == pytest.approx(90.0, abs=1e-3)
    assert row["dv100_mv"] == pytest.approx(180.0, abs=1e-3)
    assert row["slope_mv_dec"] == pytest.approx(90.0, abs=1e-3)
    assert "to g0/100" in mrst_sweep.rst(rows)


def test_mrst_rejects_an_empty_vector(monkeypatch):
    monkeypatch.setattr(gmid, "run_all", fake_mrst_runs(threshold=0.0))
    with pytest.raises(gmid.RawFormatError):
        mrst_sweep.sweep(corners=("tt",), temperatures=(27.0,))


def test_build_rejects_an_empty_vector(tmp_path, monkeypatch):
    def fake_run_all(jobs, workers=2):
        results = []
        for deck, folder, raws in jobs:
            corner, temperature = deck.splitlines()[0].split()[-3:-1]
            _, instances = gmid.gmid_deck(corner, float(temperature))
            runs = synthetic_runs(instances)
            key = gmid.inner_vector(instances[("pfet_01v8", 1.0, 0.4)], gmid.DEVICES["pfet_01v8"].model, "cgg")
            runs["sweep.raw"][key] = np.zeros_like(runs["sweep.raw"][key])
            results.append(runs)
        return results

    monkeypatch.setattr(gmid, "run_all", fake_run_all)
    with pytest.raises(gmid.RawFormatError):
        gmid.build_tables(tmp_path, corners=("tt",), temperatures=(27.0,))


# NGSPICE
def test_ngspice_nfet_gm_id_against_derivative(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert gmid.MODEL_LIBRARY.is_file(), f"no model library {gmid.MODEL_LIBRARY}"
    model = gmid.DEVICES["nfet_01v8"].model
    deck = "\n".join([
        "* gm/ID probe",
        f".lib {gmid.MODEL_LIBRARY} tt",
        "vd d 0 0.9", "vg g 0 0",
        f"xm1 d g 0 0 {model} w=2 l=1 {gmid.diffusion(2.0)}",
        ".control", "set num_threads=1", "set filetype=ascii",
        "save " + " ".join(gmid.inner_vector("xm1", model, field) for field in ("id", "gm")),
        "dc vg 0.2 1.2 0.005", "write sweep.raw", ".endc", ".end", ""])
    data = gmid.run_ngspice(deck, tmp_path)["sweep.raw"]
    vgs = data["v-sweep"]
    current = np.abs(data[gmid.inner_vector("xm1", model, "id")])
    gm = data[gmid.inner_vector("xm1", model, "gm")]
    assert len(vgs) == 201
    assert np.all(np.diff(current) > 0)
    ratio = gmid.numeric_gm_id(vgs, current)[1:-1] / (gm / current)[1:-1]
    assert np.all(np.abs(ratio - 1) < 0.02)
    assert 20 < (gm / current)[0] < 1 / THERMAL
