import math
import os
import re
import sys

BLOCKS = {"xpix": "pixel", "xamp": "colamp", "xload": "load", "xbias": "bias"}
OTHER = "bench"
LINE = re.compile(r"^onoise_total[._](?P<device>\S+?)\s*=\s*(?P<value>\S+)\s*$")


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


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log")) as log:
        parts = block_noise(log.read())
    for name, value in parts.items():
        print(f"vn_{name}_uv = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"noise_parts: {error}", file=sys.stderr)
        sys.exit(1)
