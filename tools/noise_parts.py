import math
import os
import re
import sys

BLOCKS = {"xpix": "pixel", "xamp": "colamp", "xload": "load", "xbias": "bias", "xline": "line"}
CHARGE_MARK = "charge parts follow"
FREEZE_MARK = "freeze parts follow"
OTHER = "bench"
LINE = re.compile(r"^onoise_total[._](?P<device>\S+?)\s*=\s*(?P<value>\S+)\s*$")
FIGURE = re.compile(r"^(?P<name>\w+)\s*=\s*(?P<value>\S+)\s*$")
ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23


def block_noise(text):
    """Return rms noise in uV for each block, from ngspice's integrated noise lines."""
    squares = {name: 0.0 for name in [*BLOCKS.values(), OTHER]}
    found = 0
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        device = match["device"]
        # only whole-device totals; ngspice also lists each generator (.id, .1overf, _thermal)
        if re.search(r"\.(id|rd|rs|rg|1overf|igs|igd|igb)$|_thermal$|_1overf$", device):
            continue
        value = float(match["value"])
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"bad noise value in line: {line!r}")
        parts = device.split(".")
        block = BLOCKS.get(parts[1], OTHER) if len(parts) > 1 else OTHER
        squares[block] += value * value
        found += 1
    if found == 0:
        raise ValueError("no per-device noise lines found")
    return {name: math.sqrt(total) * 1e6 for name, total in squares.items()}


def bench_figure(text, name):
    """Return the last value that the deck printed under name, which must be finite and positive."""
    values = [match["value"] for match in map(FIGURE.match, map(str.strip, text.splitlines()))
              if match and match["name"] == name]
    if not values:
        raise ValueError(f"the bench printed no {name}")
    try:
        value = float(values[-1])
    except ValueError:
        raise ValueError(f"bad value of {name}: {values[-1]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"bad value of {name}: {values[-1]!r}")
    return value


def charge_figures(noise_uv, cap_ff, col_gain, temp_c):
    """Return conversion gain at the column, reset noise in electrons and its ratio to kT/C."""
    if not math.isfinite(temp_c) or temp_c <= -273.15:
        raise ValueError(f"bad temperature: {temp_c!r}")
    cap = cap_ff * 1e-15
    ktc_uv = math.sqrt(BOLTZMANN * (temp_c + 273.15) / cap) * 1e6
    return {
        "cg_col_uv_per_e": ELECTRON / cap * col_gain * 1e6,
        "vn_pd_e": noise_uv * 1e-6 * cap / ELECTRON,
        "ktc_pd_uv": ktc_uv,
        "vn_over_ktc": noise_uv / ktc_uv,
    }


def split_runs(text):
    """Return the voltage run's log, the charge run's parts at the bias point and the charge
    run's parts where the charge freezes, split at the deck's two marks, which come in order."""
    lines = text.splitlines()
    found = []
    for mark in (CHARGE_MARK, FREEZE_MARK):
        marks = [index for index, line in enumerate(lines) if line.strip() == mark]
        if len(marks) != 1:
            raise ValueError(f"expected one line {mark!r}, found {len(marks)}")
        found.append(marks[0])
    charge, freeze = found
    if freeze < charge:
        raise ValueError(f"{FREEZE_MARK!r} comes before {CHARGE_MARK!r}")
    return ("\n".join(lines[:charge]), "\n".join(lines[charge + 1:freeze]),
            "\n".join(lines[freeze + 1:]))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    voltage_log, charge_log, freeze_log = split_runs(text)
    parts = block_noise(voltage_log)
    charge_parts = block_noise(charge_log)
    freeze_parts = block_noise(freeze_log)

    # TEMPERATURE
    # kT/C needs the run's temperature, which the deck cannot print.
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise ValueError("SIGNOFF_TEMP is not set")
    try:
        temp_c = float(temp)
    except ValueError:
        raise ValueError(f"bad SIGNOFF_TEMP: {temp!r}") from None

    cap_ff = bench_figure(text, "pd_cap_ff")
    col_gain = bench_figure(text, "col_gain")
    voltage = charge_figures(bench_figure(text, "vn_pd_uv"), cap_ff, col_gain, temp_c)
    charge = charge_figures(bench_figure(text, "vn_charge_uv"), cap_ff, col_gain, temp_c)
    freeze = charge_figures(bench_figure(text, "vn_charge_freeze_uv"), cap_ff, col_gain, temp_c)
    for name, value in parts.items():
        print(f"vn_{name}_uv = {value:.4g}")
    for name, value in charge_parts.items():
        print(f"vq_{name}_uv = {value:.4g}")
    for name, value in freeze_parts.items():
        print(f"vf_{name}_uv = {value:.4g}")
    for name, value in voltage.items():
        print(f"{name} = {value:.4g}")
    print(f"vn_charge_e = {charge['vn_pd_e']:.4g}")
    print(f"charge_over_ktc = {charge['vn_over_ktc']:.4g}")
    print(f"vn_freeze_e = {freeze['vn_pd_e']:.4g}")
    print(f"freeze_over_ktc = {freeze['vn_over_ktc']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"noise_parts: {error}", file=sys.stderr)
        sys.exit(1)
