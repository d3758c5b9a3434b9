"""Charge budget of the reset device against .noise, from a run's noise and loop folders.

The reset device's part of the charge noise, referred to the photodiode's node, is budgeted as

    q^2 = kT (C + L Cn)/(1 + L)                        flat loop gain
    q^2 = kT (C + L Cn)/(1 + L) (1 + (1 + L) x)/(1 + x)  with the amplifier's pole p2

where x = g/(C p2) is the photodiode's own pole over p2. The second form is the charge variance
of a node with conductance g, in a loop of gain L whose amplifier rolls off at p2; it falls back
to the first as p2 grows. Both are compared with the reset device's own line of the noise
bench's charge runs, at the bias point (g0/10) and where the charge freezes.

Usage: python3 tools/charge_budget.py RUN_SPEC_FOLDER (or make charge-budget)
where RUN_SPEC_FOLDER holds noise/<point>/run.log and loop/<point>/run.log, as `signoff run`
or `signoff sim ... noise loop` write them. Only points that ran both benches are printed.
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from noise_parts import bench_figure as figure, split_runs  # noqa: E402

BOLTZMANN = 1.380649e-23
# the reset device is the pixel's only pfet_01v8 between fb and pd; the extraction names it
# x10 in the pixel, and the script fails if that line is missing
RESET_LINE = re.compile(r"^onoise_total\.m\.xpix\.x10\.msky130_fd_pr__pfet_01v8\s*=\s*(\S+)\s*$", re.M)


def reset_part_uv(segment):
    """Return the reset device's rms part in uV from one charge run's per-device lines."""
    found = RESET_LINE.findall(segment)
    if len(found) != 1:
        raise ValueError(f"expected one reset device line, found {len(found)}")
    return float(found[0]) * 1e6


def budget_uv(temp_k, cap_f, cn_f, loop_gain, g_s, p2_rad):
    """Return the flat and the band-limited budgets of the reset device's part in uV at pd."""
    if min(temp_k, cap_f, g_s, p2_rad) <= 0 or cn_f < 0 or loop_gain < 0:
        raise ValueError("temperature, capacitance, conductance and pole must be positive")
    flat = BOLTZMANN * temp_k * (cap_f + loop_gain * cn_f) / (1 + loop_gain)
    x = g_s / (cap_f * p2_rad)
    band = flat * (1 + (1 + loop_gain) * x) / (1 + x)
    return math.sqrt(flat) / cap_f * 1e6, math.sqrt(band) / cap_f * 1e6


def point(noise_log, loop_log, temp_c):
    """Return rows (where, g, x, flat, band, .noise) for one corner and temperature."""
    cap = figure(noise_log, "pd_cap_ff") * 1e-15
    k = figure(noise_log, "k_fb_pd")
    loop_gain = figure(noise_log, "loop_gain")
    p2 = 2 * math.pi * figure(loop_log, "f_p2")
    _, charge, freeze = split_runs(noise_log)
    rows = []
    for where, g_name, segment in (("bias", "g_bias_ns", charge), ("freeze", "g_freeze_ns", freeze)):
        g = figure(noise_log, g_name) * 1e-9
        flat, band = budget_uv(temp_c + 273.15, cap, k * cap, loop_gain, g, p2)
        rows.append((where, g, g / (cap * p2), flat, band, reset_part_uv(segment)))
    return rows


def main(folder):
    points = sorted(os.listdir(os.path.join(folder, "noise")))
    printed = 0
    for name in points:
        noise_path = os.path.join(folder, "noise", name, "run.log")
        loop_path = os.path.join(folder, "loop", name, "run.log")
        if not os.path.exists(loop_path):
            continue
        match = re.search(r"temp_(-?[\d.]+)", name)
        if not match:
            raise ValueError(f"no temperature in the folder name {name!r}")
        with open(noise_path) as noise, open(loop_path) as loop:
            rows = point(noise.read(), loop.read(), float(match.group(1)))
        for where, g, x, flat, band, noise_uv in rows:
            print(f"{name} {where}: g {g * 1e9:.3g} nS, x {x:.3f}, flat {flat:.1f} uV "
                  f"({(noise_uv / flat - 1) * 100:+.1f} %), with p2 {band:.1f} uV "
                  f"({(noise_uv / band - 1) * 100:+.1f} %), .noise {noise_uv:.1f} uV")
        printed += 1
    if printed == 0:
        raise ValueError("no point ran both the noise and the loop bench")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1])
    except (OSError, ValueError) as error:
        print(f"charge_budget: {error}", file=sys.stderr)
        sys.exit(1)
