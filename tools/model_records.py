import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench as bench  # noqa: E402


# ROW CYCLE
# phase lengths of the sequencer at the 10 MHz bench clock
CYCLE = 100e-9
SIGNAL_CYCLES = 4
PRECHARGE_CYCLES = 5
SETTLE_CYCLES = 150
RAMP_CYCLES = 56
CLAMP_LEAD_CYCLES = 10
RESET_CYCLES = 2
INTEGRATE_CYCLES = 100
FULL_SCALE = 0.25

# NOISE
NOISE_START = 10.0
NOISE_STOP = 100e6


def load_params(path):
    """Read the parameters that the model bench wrote, and check that every one is there."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise bench.ModelBenchError(f"cannot read {path}: {error}") from None
    params = data.get("params", {})
    missing = [name for name in bench.MODEL_PARAMS if not isinstance(params.get(name), (int, float))]
    derived = data.get("derived", {})
    if missing or any(key not in data for key in ("rg", "vdd", "temp_c", "derived")) \
            or not all(isinstance(derived.get(name), (int, float)) for name in ("rg_bias_v", "fb_pixel_load_ff")):
        raise bench.ModelBenchError(f"{path} lacks " + ", ".join(
            missing or ["rg, vdd, temp_c, rg_bias_v or fb_pixel_load_ff"]))
    return data


def line_with_pixels(data, wire):
    """The model's cline for an fb line of wire farads beside the other rows' pixels."""
    if wire < 0:
        raise bench.ModelBenchError(f"the fb line of {wire:g} F is negative")
    return wire + bench.LINE_PIXELS * data["derived"]["fb_pixel_load_ff"] * 1e-15


def noise_deck(data, line):
    """.noise of the model at the transistors' g0/10 bias point, with line farads of wire on fb."""
    params = dict(data["params"])
    vdd, temp_c = data["vdd"], data["temp_c"]
    params["cline"] = line_with_pixels(data, line)
    # the bias point of the transistors' loop at this corner, from the model bench
    level, rg_bias = params["vpd0"], data["derived"]["rg_bias_v"]
    return f"""kavel-reset photodiode reset noise at g0/10, Verilog-A model
.option sparse reltol=1e-6
.temp {temp_c}
Vdd vdd 0 {vdd}
Vref vref 0 {bench.VREF}
Vwake wake 0 {vdd}
Vsel sel 0 {vdd}
Vpre pre 0 0
Vloop loop 0 {vdd}
Vclamp clamp 0 0
Vrg rg 0 dc {rg_bias:.9g} ac 0
Ncol vref col fb rg pd wake sel pre loop clamp vdd 0 kr_column_model
{bench.model_card(params)}
Ccol col 0 {bench.C_COL}
Cpd pd 0 {bench.C_PD}
.nodeset v(pd)={level:.9g} v(fb)={level:.9g}
""" + bench.control(f"""
pre_osdi {bench.OSDI}
op
echo "pd_bias = $&v(pd)"
noise v(pd) Vrg dec 20 {NOISE_START} {NOISE_STOP} 1
let vn_uv = onoise_total*1e6
echo "vn_pd_uv = $&vn_uv"
""")


def noise_sweep(data, lines, folder):
    """Reset noise against the fb line's wire; Cbl is the wire, the other rows' pixels and the
    amplifier's own capacitance."""
    rows = []
    for line in lines:
        name = f"noise_{line * 1e15:.0f}f"
        found = bench.run_deck(folder, name, noise_deck(data, line), ("vn_pd_uv", "pd_bias"))
        cbl = line_with_pixels(data, line) + data["params"]["cbl"]
        rows.append({"line_pf": line * 1e12, "cbl_pf": cbl * 1e12,
                     "vn_pd_uv": found["vn_pd_uv"]})
    return rows


# LAG RECORD
def row_phases(settle_cycles=SETTLE_CYCLES):
    """Start and end of each phase of one row cycle, in seconds from the signal sample."""
    lengths = [("signal", SIGNAL_CYCLES), ("precharge", PRECHARGE_CYCLES), ("settle", settle_cycles),
               ("ramp", RAMP_CYCLES), ("reset", RESET_CYCLES), ("integrate", INTEGRATE_CYCLES)]
    phases, start = {}, 0.0
    for name, cycles in lengths:
        phases[name] = (start, start + cycles * CYCLE)
        start += cycles * CYCLE
    return phases


def exposures(frames, seed):
    """Random exposure of each frame, uniform from dark to twice full scale."""
    if frames < 2:
        raise bench.ModelBenchError("a lag record needs at least two frames")
    return np.random.default_rng(seed).uniform(0.0, 2.0, frames)


def pulses(starts, width, high, edge, low=0.0):
    """pwl points of one pulse at each start time."""
    points = [(0.0, low)]
    for start in starts:
        points += [(start, low), (start + edge, high), (start + width, high), (start + width + edge, low)]
    return points


def ramp_shape(data):
    """The ramp block's rg from the falling edge of clear, as a curve to repeat every frame."""
    times, values = (np.asarray(column, float) for column in data["rg"])
    start = bench.T_RAMP
    after = times >= start
    shape_t = times[after] - start
    shape_v = values[after]
    if len(shape_t) < 2:
        raise bench.ModelBenchError("the ramp waveform ends before its ramp")
    return shape_t, shape_v


def lag_deck(data, light, state, settle_cycles=SETTLE_CYCLES):
    """One stretch of the lag record: a row cycle for each exposure in light, from the start
    of a signal sample, with pd, fb and col starting from state. The deck prints the state
    that it ends in, at the start of the next row."""
    params = data["params"]
    vdd, temp_c = data["vdd"], data["temp_c"]
    phases = row_phases(settle_cycles)
    row = phases["integrate"][1]
    starts = np.arange(len(light)) * row
    end = len(light) * row
    edge = bench.T_EDGE
    node = bench.C_PD + params["cpix"] + params["cov"]
    full_current = FULL_SCALE * node / (INTEGRATE_CYCLES * CYCLE)

    sel = pulses(starts, phases["reset"][1], vdd, edge)
    pre = pulses(starts + phases["precharge"][0], PRECHARGE_CYCLES * CYCLE, vdd, edge)
    clear = pulses(starts + phases["precharge"][0], phases["settle"][1] - phases["precharge"][0], vdd, edge)
    # the sequencer holds wake throughout, so clamp is the complement of loop
    loop_end = phases["ramp"][1] - CLAMP_LEAD_CYCLES * CYCLE
    loop = pulses(starts + phases["precharge"][0], loop_end - phases["precharge"][0], vdd, edge)
    clamp = pulses(starts + phases["precharge"][0], loop_end - phases["precharge"][0], 0.0, edge, low=vdd)
    shr = pulses(starts + phases["reset"][0], (RESET_CYCLES - 1) * CYCLE, vdd, edge)
    photo = [(0.0, 0.0)]
    for start, share in zip(starts, light):
        begin, stop = start + phases["integrate"][0], start + phases["integrate"][1]
        photo += [(begin, 0.0), (begin + edge, share * full_current), (stop - edge, share * full_current),
                  (stop, 0.0)]

    # rg follows the ramp block's curve from each ramp start, stays up through integration
    # and is cleared in about 15 ns by each precharge
    shape_t, shape_v = ramp_shape(data)
    rg = [(0.0, shape_v[-1])]
    for start in starts:
        clear_at = start + phases["precharge"][0]
        rg += [(clear_at, shape_v[-1]), (clear_at + 15e-9, 0.0)]
        ramp = start + phases["ramp"][0]
        rg.append((ramp, 0.0))
        rg += [(ramp + time, value) for time, value in zip(shape_t[1:], shape_v[1:])]

    def source(points):
        points = sorted(dict(points).items())
        return bench.pwl([p[0] for p in points], [p[1] for p in points])

    return f"""kavel-reset lag record, Verilog-A model
.option sparse reltol=1e-5 vntol=1e-8
.temp {temp_c}
Vdd vdd 0 {vdd}
Vref vref 0 {bench.VREF}
Vwake wake 0 {vdd}
Vsel sel 0 pwl({source(sel)})
Vpre pre 0 pwl({source(pre)})
Vclear clear 0 pwl({source(clear)})
Vloop loop 0 pwl({source(loop)})
Vclamp clamp 0 pwl({source(clamp)})
Vshr shr 0 pwl({source(shr)})
Vrg rg 0 pwl({source(rg)})
Iph pd 0 pwl({source(photo)})
Ncol vref col fb rg pd wake sel pre loop clamp vdd 0 kr_column_model
{bench.model_card(params)}
Ccol col 0 {bench.C_COL}
Cpd pd 0 {bench.C_PD}
.ic v(pd)={state['pd']:.12g} v(fb)={state['fb']:.12g} v(col)={state['col']:.12g}
""" + bench.control(f"""
pre_osdi {bench.OSDI}
save v(col) v(shr) v(pd) v(fb)
tran 10n {end:.9g} 0 20n uic
wrdata lag.txt v(col) v(shr)
let last = length(v(pd)) - 1
let end_pd = v(pd)[last]
let end_fb = v(fb)[last]
let end_col = v(col)[last]
echo "end_pd = $&end_pd"
echo "end_fb = $&end_fb"
echo "end_col = $&end_col"
""")


def lag_record(data, light, folder, stretch=40, settle_cycles=SETTLE_CYCLES):
    """Reset level after each exposure, run in stretches because a long pwl slows ngspice.
    Each stretch starts from the state that the one before ended in."""
    params = data["params"]
    state = {"pd": params["vpd0"], "fb": params["vclamp"], "col": params["vcol0"]}
    levels = []
    for first in range(0, len(light), stretch):
        part = light[first:first + stretch]
        name = f"lag_{first // stretch:03d}"
        found = bench.run_deck(folder, name, lag_deck(data, part, state, settle_cycles),
                               ("end_pd", "end_fb", "end_col"))
        (folder / "lag.txt").rename(folder / f"{name}.txt")
        t, col, shr = bench.read_table(folder / f"{name}.txt", 2)
        found_levels = reset_levels(t, col, shr, data["vdd"])
        if len(found_levels) != len(part):
            raise bench.ModelBenchError(f"{name}: {len(found_levels)} reset samples for {len(part)} rows")
        levels.extend(found_levels)
        state = {"pd": found["end_pd"], "fb": found["end_fb"], "col": found["end_col"]}
    return np.array(levels)


def reset_levels(t, col, shr, high):
    """Column level on each falling edge of shr."""
    t, col, shr = (np.asarray(x, float) for x in (t, col, shr))
    above = shr > 0.5 * high
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    levels = []
    for index in falls:
        share = (shr[index] - 0.5 * high) / (shr[index] - shr[index + 1])
        levels.append(col[index] + share * (col[index + 1] - col[index]))
    return np.array(levels)


def lag_figures(light, levels):
    """Lag figures of a record: levels[k] is the reset after the exposure light[k-1].

    The first reset follows no exposure of the record and is dropped."""
    light = np.asarray(light, float)
    levels = np.asarray(levels, float)
    if len(levels) != len(light) or len(levels) < 3:
        raise bench.ModelBenchError(f"{len(levels)} reset samples for {len(light)} frames")
    before = light[:-1]
    after = levels[1:]
    step = np.abs(np.diff(after))
    slope = np.polyfit(before, after, 1)[0]
    return {
        "frames": len(after),
        "worst_step_mv": float(np.max(step)) * 1e3,
        "slope_mv_per_full_scale": float(slope) * 1e3,
        "spread_mv": float(np.max(after) - np.min(after)) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="long records of the column through its Verilog-A model")
    parser.add_argument("record", choices=["lag", "noise"])
    parser.add_argument("params", help="params.json written by the model bench")
    parser.add_argument("out", help="folder for the decks, logs and the record's CSV")
    parser.add_argument("--frames", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--settle-cycles", type=int, default=SETTLE_CYCLES,
                        help="a shorter settle phase shows what the record finds when the loop is cut short")
    parser.add_argument("--line-pf", default="0.1,0.25,0.5,1,2,4,8",
                        help="wire of the fb line beside the other rows' pixels; the bench's wire is 0.5 pF")
    args = parser.parse_args(argv)

    data = load_params(args.params)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    if not bench.OSDI.is_file():
        raise bench.ModelBenchError(f"{bench.OSDI} is missing, run make model")

    if args.record == "noise":
        lines = [float(value) * 1e-12 for value in args.line_pf.split(",")]
        rows = noise_sweep(data, lines, folder)
        with open(folder / "noise_cbl.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=["line_pf", "cbl_pf", "vn_pd_uv"])
            writer.writeheader()
            writer.writerows(rows)
        for row in rows:
            print(f"line {row['line_pf']:.3g} pF, Cbl {row['cbl_pf']:.4g} pF: {row['vn_pd_uv']:.4g} uV rms")
        return

    light = exposures(args.frames, args.seed)
    levels = lag_record(data, light, folder, settle_cycles=args.settle_cycles)
    figures = lag_figures(light, levels)
    with open(folder / "lag.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frame", "exposure_before", "reset_v"])
        for index in range(1, len(light)):
            writer.writerow([index, f"{light[index - 1]:.6f}", f"{levels[index]:.9f}"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except bench.ModelBenchError as error:
        print(f"model records: {error}", file=sys.stderr)
        sys.exit(1)
