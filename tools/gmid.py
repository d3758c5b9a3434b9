#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODEL_LIBRARY = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
OUTPUT = ROOT / "build" / "gmid"

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K


@dataclass(frozen=True)
class Device:
    model: str
    polarity: int  # +1 nmos, -1 pmos
    lengths: tuple


DEVICES = {
    "nfet_01v8": Device("sky130_fd_pr__nfet_01v8", 1, (0.15, 0.35, 0.5, 1.0, 2.0, 4.0, 8.0)),
    "nfet_01v8_lvt": Device("sky130_fd_pr__nfet_01v8_lvt", 1, (0.35, 0.5, 1.0, 2.0, 4.0, 8.0)),
    "pfet_01v8": Device("sky130_fd_pr__pfet_01v8", -1, (0.15, 0.35, 0.5, 1.0, 2.0, 4.0, 8.0)),
}
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-20.0, 27.0, 85.0)
SOURCE_BODY = (0.0, 0.2, 0.4, 0.6, 0.8)
VDS = 0.9  # VDD/2 at nominal supply, used at every corner
VGS_STOP = 1.8
VGS_STEP = 0.005
WIDTH = 2.0  # um, middle of the 1-3 um bin of all three devices
FIELDS = ("id", "gm", "gds", "vth", "cgg")
SAVED = ("id", "gm", "gds", "vth", "cgg", "cgso", "cgdo", "cgbo")
VDS_STEP = 0.01  # +-10 mV about VDS for the terminal gds
WANTS = ("vgs", "gm_id", "id_w", "gm_w", "gds_w", "gds_id", "gm_gds", "vth", "cgg_w", "ft")


class SimulationError(RuntimeError):
    pass


class RawFormatError(ValueError):
    pass


class OutOfTable(ValueError):
    pass


# DEVICE GEOMETRY
def diffusion(width):
    area = round(0.29 * width, 4)
    perimeter = round(2 * (width + 0.29), 4)
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"


def inner_vector(instance, model, field):
    return f"@m.{instance.lower()}.m{model}[{field}]"


# NGSPICE RUNS
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:|\bsimulation\(s\) aborted|\bno such vector", re.I | re.M)


def run_ngspice(deck, folder, raws=("sweep.raw",), timeout=300):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    for raw in raws:
        (folder / raw).unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice timed out after {timeout} s in {folder}") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    found = ERROR_LINE.search(log)
    if result.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed in {folder} ({reason}), see run.log")
    missing = [raw for raw in raws if not (folder / raw).is_file()]
    if missing:
        raise SimulationError(f"ngspice wrote no {', '.join(missing)} in {folder}")
    return {raw: read_raw(folder / raw) for raw in raws}


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawFormatError(f"{path}: header lacks variable or point count") from error
    if "complex" in header.get("Flags", ""):
        raise RawFormatError(f"{path}: complex data is not expected")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise RawFormatError(f"{path}: bad variable line {line!r}")
        # ngspice writes a misspelt @-vector as zeros and flags it only with dims=0.
        if "dims=0" in fields[3:]:
            raise RawFormatError(f"{path}: vector {fields[1]} does not exist in the circuit")
        names.append(unwrap(fields[1]))
    index += 1 + count
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise RawFormatError(f"{path}: no Values section")
    numbers = []
    for line in lines[index + 1:]:
        fields = line.split()
        if not fields:
            continue
        if len(numbers) % count == 0:
            if len(fields) != 2 or fields[0] != str(len(numbers) // count):
                raise RawFormatError(f"{path}: bad point line {line!r}")
            fields = fields[1:]
        if len(fields) != 1:
            raise RawFormatError(f"{path}: bad value line {line!r}")
        try:
            numbers.append(float(fields[0]))
        except ValueError as error:
            raise RawFormatError(f"{path}: bad number {fields[0]!r}") from error
    if len(numbers) != count * points:
        raise RawFormatError(f"{path}: {len(numbers)} values, expected {count * points}")
    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise RawFormatError(f"{path}: values are not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def unwrap(name):
    match = re.fullmatch(r"[iv]\((.*)\)", name)
    return (match.group(1) if match else name).lower()


def run_all(jobs, workers=2):
    workers = max(1, min(workers, 2))  # two ngspice jobs at most on the shared machine
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_ngspice, *job) for job in jobs]
        return [future.result() for future in futures]


# GM/ID SWEEP DECK
def gmid_deck(corner, temperature, devices=DEVICES, source_body=SOURCE_BODY, width=WIDTH,
              vgs_step=VGS_STEP):
    lines = [f"* gm/ID sweep {corner} {temperature:g} C",
             f".lib {MODEL_LIBRARY} {corner}",
             f".temp {temperature:g}",
             ".option abstol=1e-15 gmin=1e-15",
             "vgs sweep 0 0", ""]
    saves = []
    drains = []
    instances = {}
    for polarity, tag in ((1, "n"), (-1, "p")):
        names = [name for name, device in devices.items() if device.polarity == polarity]
        if not names:
            continue
        for group, vsb in enumerate(source_body):
            source, drain, gate = f"s{tag}{group}", f"d{tag}{group}", f"g{tag}{group}"
            lines += [f"* {tag}mos, vsb {vsb:g} V",
                      f"vs{tag}{group} {source} 0 {polarity * vsb:g}",
                      f"vd{tag}{group} {drain} {source} {polarity * VDS:g}",
                      f"eg{tag}{group} {gate} {source} sweep 0 {polarity}"]
            drains.append((f"vd{tag}{group}", polarity))
            for name in names:
                device = devices[name]
                for length in device.lengths:
                    instance = f"xm{len(instances) + 1}"
                    instances[(name, length, vsb)] = instance
                    lines.append(f"{instance} {drain} {gate} {source} 0 {device.model} "
                                 f"w={width:g} l={length:g} {diffusion(width)}")
                    saves.append(" ".join(inner_vector(instance, device.model, field) for field in SAVED))
            lines.append("")
    lines += [".control", "set num_threads=1", "set filetype=ascii"]
    lines += [f"save {entry}" for entry in saves]
    for raw, vds in (("sweep.raw", VDS), ("low.raw", VDS - VDS_STEP), ("high.raw", VDS + VDS_STEP)):
        lines += [f"alter {source} dc = {polarity * vds:g}" for source, polarity in drains]
        lines += [f"dc vgs 0 {VGS_STOP:g} {vgs_step:g}", f"write {raw}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), instances


# DERIVED QUANTITIES
def numeric_gm_id(vgs, current):
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if vgs.ndim != 1 or vgs.shape != current.shape or len(vgs) < 3:
        raise ValueError("vgs and current must be 1-D arrays of equal length, at least 3 points")
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("vgs must rise strictly")
    if np.any(current <= 0):
        raise ValueError("current must be non-zero at every point")
    return np.gradient(np.log(current), vgs)


def check_terminal(vgs, current, terminal, model, temperature, width, where):
    limit = 1.0 / (BOLTZMANN_OVER_Q * (temperature + 273.15))
    usable = current / width > 1e-10
    usable[:2] = usable[-2:] = False
    if usable.sum() < 10:
        raise SimulationError(f"{where}: too few points above 0.1 nA/um to check gm")
    peak = (terminal["gm"] / current)[usable].max()
    if peak > 1.02 * limit:
        raise SimulationError(f"{where}: gm/ID peaks at {peak:.1f} /V, above q/kT = {limit:.1f} /V")
    # Series resistance makes terminal gm and gds lower than the model's intrinsic values, never higher.
    for field in ("gm", "gds"):
        ratio = terminal[field][usable] / model[field][usable]
        if ratio.max() > 1.01 or ratio.min() < 0.8:
            raise SimulationError(f"{where}: terminal {field} is {ratio.min():.3f} to {ratio.max():.3f} "
                                  f"times the model {field}")


def _curve(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise ValueError("x and y must be 1-D arrays of equal length")
    if not np.all(np.isfinite(y)):
        raise ValueError("y is not finite")
    return x, y


def first_crossing(x, y, level, logarithmic=False):
    x, y = _curve(x, y)
    if logarithmic:
        if level <= 0 or np.any(y <= 0):
            raise ValueError("logarithmic crossing needs positive values")
        y, level = np.log(y), math.log(level)
    above = y >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) == 0:
        raise ValueError(f"no crossing of {level:g}")
    k = changes[0]
    return float(x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def last_crossing(x, y, level):
    x, y = _curve(x, y)
    reached = np.nonzero(y >= level)[0]
    if len(reached) == 0:
        raise OutOfTable(f"{level:g} lies above every value ({y.max():.4g})")
    k = reached[-1]
    if k == len(y) - 1:
        if y[k] == level:
            return float(x[k])
        raise OutOfTable(f"{level:g} lies below the value at the end of the sweep ({y[-1]:.4g})")
    return float(x[k] + (y[k] - level) / (y[k] - y[k + 1]) * (x[k + 1] - x[k]))


# TABLE BUILD
GMID_RAWS = ("sweep.raw", "low.raw", "high.raw")


def instance_values(runs, instance, model, folder):
    values = {}
    for raw in GMID_RAWS:
        data = runs[raw]
        for field in SAVED if raw == "sweep.raw" else ("id",):
            key = inner_vector(instance, model, field)
            if key not in data:
                raise RawFormatError(f"{folder}/{raw}: vector {key} is missing")
            if field != "cgbo" and not np.any(data[key]):
                raise RawFormatError(f"{folder}/{raw}: vector {key} is zero at every point")
            values[field if raw == "sweep.raw" else f"id_{raw[:-4]}"] = np.abs(data[key])
    return values


def terminal_quantities(vgs, values):
    current = values["id"]
    gm = numeric_gm_id(vgs, current) * current
    gds = (values["id_high"] - values["id_low"]) / (2 * VDS_STEP)
    cgg = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
    return {"id": current, "gm": gm, "gds": gds, "vth": values["vth"], "cgg": cgg}


def build_tables(output=OUTPUT, corners=CORNERS, temperatures=TEMPERATURES, workers=2):
    output = Path(output)
    plan = []
    for corner in corners:
        for temperature in temperatures:
            deck, instances = gmid_deck(corner, temperature)
            folder = output / "runs" / f"{corner}_{temperature:g}C"
            plan.append((corner, temperature, deck, instances, folder))
    results = run_all([(deck, folder, GMID_RAWS) for _, _, deck, _, folder in plan], workers)

    vgs = None
    for (_, _, _, _, folder), runs in zip(plan, results):
        for raw in GMID_RAWS:
            sweep = runs[raw].get("v-sweep")
            if sweep is None:
                raise RawFormatError(f"{folder}/{raw}: no sweep vector")
            vgs = sweep if vgs is None else vgs
            if sweep.shape != vgs.shape or not np.allclose(sweep, vgs):
                raise RawFormatError(f"{folder}/{raw}: sweep points differ from the first run")

    for name, device in DEVICES.items():
        shape = (len(corners), len(temperatures), len(device.lengths), len(SOURCE_BODY), len(vgs))
        arrays = {field: np.zeros(shape) for field in FIELDS}
        for (corner, temperature, _, instances, folder), runs in zip(plan, results):
            position = (corners.index(corner), temperatures.index(temperature))
            for li, length in enumerate(device.lengths):
                for bi, vsb in enumerate(SOURCE_BODY):
                    values = instance_values(runs, instances[(name, length, vsb)], device.model, folder)
                    table = terminal_quantities(vgs, values)
                    where = f"{name} {corner} {temperature:g} C L {length:g} vsb {vsb:g}"
                    check_terminal(vgs, table["id"], table, values, temperature, WIDTH, where)
                    if np.any(table["gds"] <= 0):
                        raise SimulationError(f"{where}: terminal gds is not positive")
                    for field in FIELDS:
                        arrays[field][position + (li, bi)] = table[field]
        np.savez(output / f"{name}.npz", vgs=vgs, corners=np.array(corners),
                 temperatures=np.array(temperatures), lengths=np.array(device.lengths),
                 source_body=np.array(SOURCE_BODY), width=WIDTH, vds=VDS, model=device.model, **arrays)


# LOOK-UP
_CACHE = {}


def load_table(device, folder=OUTPUT):
    path = Path(folder) / f"{device}.npz"
    if device not in DEVICES:
        raise KeyError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
    if not path.is_file():
        raise FileNotFoundError(f"no table {path}, build it with python3 tools/gmid.py")
    stamp = path.stat().st_mtime_ns
    cached = _CACHE.get(path)
    if cached and cached[0] == stamp:
        return cached[1]
    try:
        with np.load(path, allow_pickle=False) as archive:
            table = {key: archive[key] for key in archive.files}
    except Exception as error:
        raise RawFormatError(f"{path}: unreadable table ({error})") from error
    needed = ("vgs", "corners", "temperatures", "lengths", "source_body", "width") + FIELDS
    missing = [key for key in needed if key not in table]
    if missing:
        raise RawFormatError(f"{path}: table lacks {', '.join(missing)}")
    shape = (len(table["corners"]), len(table["temperatures"]), len(table["lengths"]),
             len(table["source_body"]), len(table["vgs"]))
    for field in FIELDS:
        if table[field].shape != shape:
            raise RawFormatError(f"{path}: {field} has shape {table[field].shape}, expected {shape}")
        if not np.all(np.isfinite(table[field])):
            raise RawFormatError(f"{path}: {field} is not finite")
    _CACHE[path] = (stamp, table)
    return table


def curves(table, corner, temperature, length_index, body_index):
    position = (list(table["corners"]).index(corner),
                list(table["temperatures"]).index(temperature), length_index, body_index)
    width = float(table["width"])
    current = table["id"][position]
    gm, gds = table["gm"][position], table["gds"][position]
    if np.any(current <= 0) or np.any(gds <= 0):
        raise RawFormatError("table holds a zero or negative current or gds")
    return {"vgs": table["vgs"], "gm_id": gm / current, "id_w": current / width, "gm_w": gm / width,
            "gds_w": gds / width, "gds_id": gds / current, "gm_gds": gm / gds, "vth": table["vth"][position],
            "cgg_w": table["cgg"][position] / width, "ft": gm / (2 * math.pi * table["cgg"][position])}


POSITIVE = ("id_w", "gm_w", "gds_w", "cgg_w", "ft")


def value_at(curve, gm_id, vgs, want):
    grid = curve["vgs"]
    if vgs is None:
        # Take the highest VGS that reaches this gm/ID, because the pfet curve has a hump in
        # moderate inversion where the same gm/ID occurs at more than one VGS.
        vgs = last_crossing(grid, curve["gm_id"], gm_id)
    if not grid[0] <= vgs <= grid[-1]:
        raise OutOfTable(f"vgs {vgs:g} V lies outside the table ({grid[0]:g} to {grid[-1]:g} V)")
    if want in POSITIVE:
        return float(np.exp(np.interp(vgs, grid, np.log(curve[want]))))
    return float(np.interp(vgs, grid, curve[want]))


def bracket(grid, value, label, logarithmic=False):
    grid = np.asarray(grid, dtype=float)
    if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
        raise OutOfTable(f"{label} {value:g} lies outside the table ({grid[0]:g} to {grid[-1]:g})")
    hit = np.nonzero(np.isclose(grid, value, rtol=0, atol=1e-9))[0]
    if len(hit):
        return [(int(hit[0]), 1.0)]
    upper = int(np.searchsorted(grid, value))
    low, high = grid[upper - 1], grid[upper]
    if logarithmic:
        fraction = math.log(value / low) / math.log(high / low)
    else:
        fraction = (value - low) / (high - low)
    return [(upper - 1, 1 - fraction), (upper, fraction)]


def lookup(device, corner, temp, L, vsb=0.0, gm_id=None, vgs=None, want="id_w", folder=OUTPUT):
    if (gm_id is None) == (vgs is None):
        raise ValueError("give exactly one of gm_id and vgs")
    if want not in WANTS:
        raise ValueError(f"unknown quantity {want!r}, expected one of {', '.join(WANTS)}")
    table = load_table(device, folder)
    if corner not in list(table["corners"]):
        raise ValueError(f"corner {corner!r} is not in the table")
    temperatures = [float(t) for t in table["temperatures"]]
    if float(temp) not in temperatures:
        raise ValueError(f"temperature {temp:g} C is not in the table {temperatures}")
    total = 0.0
    # Interpolate linearly in log(L) and in vsb between table points. Length bins of the model
    # are not continuous, so values between table lengths are approximate.
    for li, length_weight in bracket(table["lengths"], L, "L", logarithmic=True):
        for bi, body_weight in bracket(table["source_body"], vsb, "vsb"):
            curve = curves(table, corner, float(temp), li, bi)
            total += length_weight * body_weight * value_at(curve, gm_id, vgs, want)
    return total


# REPORT
def rst_table(header, rows, title=None):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)).rstrip() for row in cells]
    body = [rule, lines[0], rule] + lines[1:] + [rule]
    if title is None:
        return "\n".join(body) + "\n"
    return "\n".join([f".. table:: {title}", ""] + ["   " + line for line in body]) + "\n"


REPORT_LENGTHS = {"nfet_01v8": (0.15, 0.5, 2.0), "nfet_01v8_lvt": (0.5, 1.0, 4.0), "pfet_01v8": (0.15, 0.5, 2.0)}
REPORT_TARGETS = (25.0, 20.0, 15.0, 10.0, 5.0)


def report(folder=OUTPUT, lengths=REPORT_LENGTHS, targets=REPORT_TARGETS):
    command = "python3 tools/gmid.py --report"
    parts = []
    for name in DEVICES:
        header = ["gm/ID (1/V)"] + [f"ID/W L={length:g} (uA/um)" for length in lengths[name]]
        rows = []
        for target in targets:
            row = [f"{target:g}"]
            for length in lengths[name]:
                try:
                    row.append(f"{1e6 * lookup(name, 'tt', 27, length, 0.0, gm_id=target, folder=folder):.4g}")
                except OutOfTable:
                    row.append("n/a")
            rows.append(row)
        parts.append(rst_table(header, rows, f"{name}, ID/W against gm/ID, VDS 0.9 V, VSB 0, tt 27 C "
                                             f"(generated by {command})"))
    for name in DEVICES:
        header = ["L (um)"] + [f"{corner} {temperature:g} C" for corner in CORNERS for temperature in TEMPERATURES]
        rows = []
        for length in DEVICES[name].lengths:
            row = [f"{length:g}"]
            for corner in CORNERS:
                for temperature in TEMPERATURES:
                    threshold = lookup(name, corner, temperature, length, 0.0, vgs=0.6, want="vth", folder=folder)
                    row.append(f"{threshold:.3f}")
            rows.append(row)
        parts.append(rst_table(header, rows, f"{name}, model abs(Vt) in V at VGS 0.6 V, VDS 0.9 V, VSB 0 "
                                             f"(generated by {command})"))
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build and query the gm/ID tables.")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report", action="store_true", help="print the sizing tables from built tables")
    parser.add_argument("--quick", action="store_true", help="tt 27 C only")
    arguments = parser.parse_args(argv)

    if arguments.report:
        print(report(arguments.output))
        return 0

    arguments.output.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    corners, temperatures = (("tt",), (27.0,)) if arguments.quick else (CORNERS, TEMPERATURES)
    build_tables(arguments.output, corners, temperatures, arguments.jobs)
    elapsed = time.monotonic() - start
    print(f"gm/ID tables written to {arguments.output} in {elapsed:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
