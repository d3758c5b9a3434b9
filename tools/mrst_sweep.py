#!/usr/bin/env python3
import argparse
import csv
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

MODEL = "sky130_fd_pr__pfet_01v8"
WIDTH = 0.42
LENGTHS = (1.0, 2.0, 4.0)
SOURCES = (1.00, 1.06, 1.16)
SUPPLY = {"tt": 1.8, "ss": 1.7, "ff": 1.9}
DRAIN_OFFSET = 0.001  # drain 1 mV below the source
GATE_STOP = 1.0
GATE_STEP = 0.001
STEEPEST_DECADES = 4  # search for the steepest slope down to g0/1e4
OUTPUT = gmid.OUTPUT / "mrst"
COLUMNS = ("corner", "vdd", "temp", "L", "vs", "vsb", "vt", "g0_ns", "dv10_mv", "dv100_mv", "slope_mv_dec",
           "steepest_mv_dec", "chord_ns")


# SWEEP DECK
def mrst_deck(corner, temperature, lengths=LENGTHS, sources=SOURCES):
    supply = SUPPLY[corner]
    lines = [f"* Mrst conductance sweep {corner} {temperature:g} C",
             f".lib {gmid.MODEL_LIBRARY} {corner}",
             f".temp {temperature:g}",
             ".option abstol=1e-15 gmin=1e-15",
             f"vb body 0 {supply:g}",
             "vg gate 0 0", ""]
    instances = {}
    saves = []
    for group, source in enumerate(sources):
        lines += [f"vs{group} s{group} 0 {source:g}", f"vd{group} d{group} s{group} {-DRAIN_OFFSET:g}"]
        for length in lengths:
            instance = f"xm{len(instances) + 1}"
            instances[(length, source)] = instance
            lines.append(f"{instance} d{group} gate s{group} body {MODEL} w={WIDTH:g} l={length:g} "
                         f"{gmid.diffusion(WIDTH)}")
            saves.append(" ".join(gmid.inner_vector(instance, MODEL, field) for field in ("id", "gds", "vth")))
        lines.append("")
    lines += [".control", "set num_threads=1", "set filetype=ascii"]
    lines += [f"save {entry}" for entry in saves]
    lines += [f"dc vg 0 {GATE_STOP:g} {GATE_STEP:g}", "write sweep.raw", ".endc", ".end", ""]
    return "\n".join(lines), instances


# CONDUCTANCE FIGURES
def conductance_figures(gate, conductance):
    gate = np.asarray(gate, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    if gate.ndim != 1 or gate.shape != conductance.shape or len(gate) < 3:
        raise ValueError("gate and conductance must be 1-D arrays of equal length")
    if abs(gate[0]) > 1e-12:
        raise ValueError(f"the gate sweep must start at 0 V, not {gate[0]:g} V")
    if np.any(conductance <= 0) or not np.all(np.isfinite(conductance)):
        raise ValueError("conductance must be positive and finite")
    g0 = float(conductance[0])
    rise10 = gmid.first_crossing(gate, conductance, g0 / 10, logarithmic=True)
    rise100 = gmid.first_crossing(gate, conductance, g0 / 100, logarithmic=True)
    if not 0 < rise10 < rise100:
        raise ValueError("conductance does not fall with rising gate voltage")
    inside = conductance >= g0 * 10.0 ** -STEEPEST_DECADES
    if inside.all():
        raise ValueError(f"the sweep ends before g falls {STEEPEST_DECADES} decades")
    local = -np.gradient(gate, np.log10(conductance))
    local = local[: int(np.argmin(inside))]
    if np.any(local <= 0):
        raise ValueError("conductance rises with gate voltage inside the sweep")
    return {"g0": g0, "rise10": rise10, "rise100": rise100, "slope": rise100 - rise10,
            "steepest": float(local.min())}


def sweep(output=OUTPUT, corners=gmid.CORNERS, temperatures=gmid.TEMPERATURES, workers=2):
    output = Path(output)
    plan = []
    for corner in corners:
        for temperature in temperatures:
            deck, instances = mrst_deck(corner, temperature)
            plan.append((corner, temperature, instances, output / "runs" / f"{corner}_{temperature:g}C", deck))
    results = gmid.run_all([(deck, folder) for *_, folder, deck in plan], workers)

    rows = []
    for (corner, temperature, instances, folder, _), runs in zip(plan, results):
        data = runs["sweep.raw"]
        if "v-sweep" not in data:
            raise gmid.RawFormatError(f"{folder}: no sweep vector")
        gate = data["v-sweep"]
        for length in LENGTHS:
            for source in SOURCES:
                instance = instances[(length, source)]
                values = {}
                for field in ("id", "gds", "vth"):
                    key = gmid.inner_vector(instance, MODEL, field)
                    if key not in data:
                        raise gmid.RawFormatError(f"{folder}: vector {key} is missing")
                    if not np.any(data[key]):
                        raise gmid.RawFormatError(f"{folder}: vector {key} is zero at every point")
                    values[field] = np.abs(data[key])
                figures = conductance_figures(gate, values["gds"])
                rows.append({"corner": corner, "vdd": SUPPLY[corner], "temp": temperature, "L": length,
                             "vs": source, "vsb": round(SUPPLY[corner] - source, 3), "vt": float(values["vth"][0]),
                             "g0_ns": 1e9 * figures["g0"], "dv10_mv": 1e3 * figures["rise10"],
                             "dv100_mv": 1e3 * figures["rise100"], "slope_mv_dec": 1e3 * figures["slope"],
                             "steepest_mv_dec": 1e3 * figures["steepest"],
                             "chord_ns": 1e9 * values["id"][0] / DRAIN_OFFSET})
    return rows


# REPORT
def write_csv(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def rst(rows):
    header = ["corner", "vdd (V)", "T (C)", "L (um)", "vs (V)", "vsb (V)", "abs(Vt) (V)", "g0 (nS)",
              "to g0/10 (mV)", "to g0/100 (mV)", "slope (mV/dec)", "steepest (mV/dec)"]
    body = [[row["corner"], f"{row['vdd']:.1f}", f"{row['temp']:g}", f"{row['L']:g}", f"{row['vs']:.2f}",
             f"{row['vsb']:.2f}", f"{row['vt']:.3f}", f"{row['g0_ns']:.0f}", f"{row['dv10_mv']:.0f}",
             f"{row['dv100_mv']:.0f}", f"{row['slope_mv_dec']:.0f}", f"{row['steepest_mv_dec']:.0f}"] for row in rows]
    return gmid.rst_table(header, body, "Mrst, pfet_01v8 W 0.42 um, gate 0 V, drain 1 mV below source, "
                                        "body at vdd (generated by python3 tools/mrst_sweep.py)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the channel conductance of the pixel reset device.")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)

    arguments.output.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    rows = sweep(arguments.output, workers=arguments.jobs)
    write_csv(rows, arguments.output / "mrst.csv")
    table = rst(rows)
    (arguments.output / "mrst.rst").write_text(table)
    print(table)
    for length in LENGTHS:
        values = [row["g0_ns"] for row in rows if row["L"] == length]
        print(f"L {length:g} um: g0 from {min(values):.0f} to {max(values):.0f} nS over every corner and source")
    print(f"written to {arguments.output} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
