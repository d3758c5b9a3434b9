import math
import os
import re
import sys

from noise_parts import ELECTRON, LINE, bench_figure

COLUMNS = (0, 15)
TOTAL = re.compile(r"^onoise_total\s*=\s*(?P<value>\S+)\s*$")
COLUMN_BLOCK = re.compile(r"^x(?:pix|load|amp)(?P<column>\d+)$")
LINE_BLOCK = re.compile(r"^xline(?P<column>\d+)$")
SHARED_BLOCK = re.compile(r"^(?:xbias\d+|xramp|xrowdrv)$")
SHARED_DEVICES = {"rref"}
PARTS = ("shared", "own", "other")

# The replica's devices make no noise at the array's photodiodes. Anything above this share of
# the total means that the replica reaches the array through a net that is not an ideal source.
REPLICA_SHARE = 0.01
SUM_TOLERANCE = 0.01


def mark(column):
    return f"column {column} parts follow"


def split_columns(text, columns=COLUMNS):
    """Return each column's run, the lines after its mark up to the next mark, in order."""
    lines = [line.strip() for line in text.splitlines()]
    starts = []
    for column in columns:
        found = [index for index, line in enumerate(lines) if line == mark(column)]
        if len(found) != 1:
            raise ValueError(f"expected one line {mark(column)!r}, found {len(found)}")
        starts.append(found[0])
    if starts != sorted(starts):
        raise ValueError("the columns' marks are out of order")
    ends = starts[1:] + [len(lines)]
    return {column: lines[start + 1:end] for column, start, end in zip(columns, starts, ends)}


def device_lines(lines):
    """Return the run's total and each device's integrated noise in V rms. ngspice also lists
    every noise generator of a device, under the device's name with a suffix, and those are
    left out, because the device's line already holds their sum."""
    totals = []
    values = {}
    for line in lines:
        total = TOTAL.match(line)
        if total:
            totals.append(total["value"])
            continue
        match = LINE.match(line)
        if match:
            if match["device"] in values:
                raise ValueError(f"device listed twice: {match['device']}")
            values[match["device"]] = match["value"]
        elif line.startswith("onoise_total"):
            raise ValueError(f"unreadable noise line: {line!r}")
    if len(totals) != 1:
        raise ValueError(f"expected one onoise_total line, found {len(totals)}")
    total = number(totals[0], "onoise_total")
    values = {name: number(value, name) for name, value in values.items()}
    generators = {name for name in values if generator_of(name, values)}
    devices = {name: value for name, value in values.items() if name not in generators}
    if not devices:
        raise ValueError("no per-device noise lines found")
    return total, devices


def generator_of(name, values):
    for cut in range(len(name) - 1, 0, -1):
        if name[cut] in "._" and "." not in name[cut + 1:] and name[:cut] in values:
            return True
    return False


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"bad noise value of {name}: {text!r}") from None
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"bad noise value of {name}: {text!r}")
    return value


def group(device, column):
    """Return the part that a device of the flattened deck belongs to, seen from column."""
    parts = device.split(".")
    if len(parts) == 1:
        if device in SHARED_DEVICES:
            return "shared"
        if device.startswith("rrep"):
            return "replica"
        raise ValueError(f"device in no group: {device}")

    # INSTANCE PATH
    # ngspice names a device type.instance.instance...name; only the first two instances are
    # read, so devices renumbered inside a block keep their group
    path = parts[1:-1]
    if path and path[0].startswith("xrep"):
        return "replica"
    if len(path) >= 2 and path[0] == "xarr":
        if SHARED_BLOCK.match(path[1]):
            return "shared"
        block = COLUMN_BLOCK.match(path[1])
    elif len(path) >= 2 and path[0] == "xloads":
        block = LINE_BLOCK.match(path[1])
    else:
        block = None
    if not block:
        raise ValueError(f"device in no group: {device}")
    return "own" if int(block["column"]) == column else "other"


def column_parts(lines, column):
    """Return the shared, own and other columns' parts in V rms, checked against the total."""
    total, devices = device_lines(lines)
    squares = {name: 0.0 for name in (*PARTS, "replica")}
    for device, value in devices.items():
        squares[group(device, column)] += value * value
    if squares["replica"] > (REPLICA_SHARE * total) ** 2:
        raise ValueError(f"column {column}: the replica gives {math.sqrt(squares['replica']):.3g} V "
                         f"of {total:.3g} V")
    added = math.sqrt(sum(squares[name] for name in PARTS))
    if total <= 0 or abs(added - total) > SUM_TOLERANCE * total:
        raise ValueError(f"column {column}: the parts add up to {added:.4g} V, the total is {total:.4g} V")
    return {name: math.sqrt(squares[name]) for name in PARTS}


def electrons(volts, cap_ff):
    return volts * cap_ff * 1e-15 / ELECTRON


def array_figures(text, columns=COLUMNS):
    """Return the figures in print order. Every check runs before the first figure is printed."""
    cap_ff = bench_figure(text, "pd_cap_ff")
    runs = split_columns(text, columns)
    figures = {}
    ratios = {}
    for column in columns:
        parts = column_parts(runs[column], column)
        for name in PARTS:
            figures[f"col{column}_{name}_uv"] = parts[name] * 1e6
        for name in PARTS:
            figures[f"col{column}_{name}_e"] = electrons(parts[name], cap_ff)
        alone = math.hypot(parts["own"], parts["other"])
        if alone <= 0:
            raise ValueError(f"column {column}: no noise of the column's own")
        ratios[column] = (parts["shared"] / alone, parts["shared"], alone)
        figures[f"common_over_column_{column}"] = ratios[column][0]
    worst = max(columns, key=lambda column: ratios[column][0])
    ratio, shared, alone = ratios[worst]
    figures["array_common_over_column"] = ratio
    figures["array_common_e"] = electrons(shared, cap_ff)
    figures["array_column_e"] = electrons(alone, cap_ff)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log")) as log:
        figures = array_figures(log.read())
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"array_noise: {error}", file=sys.stderr)
        sys.exit(1)
