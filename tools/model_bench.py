import json
import math
import os
import re
import subprocess
import sys
import warnings
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "kr_column.osdi"
FIGURE = re.compile(r"^(?P<name>\w+)\s*=\s*(?P<value>\S+)\s*$")

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
VREF = 0.45
PROBE_STEP = 1e-3           # drain to photodiode in the conductance probe
G_RANGE = 1e-3              # the conductance fit spans g0 down to g0 times this, well above gmin
NOISE_START = 10.0          # noise spectra are fitted over the .noise bench's band up to the poles
NOISE_STOP = 3e6
COUPLING_FLOOR = 1e-18      # fb to pd, below any drawn capacitance

# ARRAY LOADS
# lines of the undrawn array, as in the benches, with the fb line's wire beside its other pixels
C_COL = 1e-12
C_WIRE = 0.5e-12
LINE_PIXELS = 499
C_RG = 50e-15
C_PD = 20e-15
FB_LINE = ROOT / "benches" / "fb_line.inc"

# ONE RESET
# the phase times of the sigma bench: wake, then precharge, settle, ramp and the reset strobe.
# loop falls and clamp rises 1 us before the sample.
T_WAKE = 0.1e-6
T_PRECHARGE = 3.1e-6
T_SETTLE = 3.6e-6
T_RAMP = 18.6e-6
T_SAMPLE = 24.2e-6
T_LEAD = T_SAMPLE - 1e-6
T_STROBE = T_SAMPLE + 0.1e-6
T_END = 24.35e-6
T_EDGE = 1e-9
PD_START = 1.0

MODEL_PARAMS = ["ispec", "vto", "nslope", "cov", "qspec", "vtoc", "nslopec", "mside", "qpart", "gnoise",
                "cpix", "cn", "vpd0", "vcol0", "asf", "gsf", "isink", "gma", "roa", "cbl", "vos", "itail", "gpre",
                "finner", "vclamp", "arep", "cline", "enoise", "eflicker", "eslow", "ecorner"]


class ModelBenchError(RuntimeError):
    pass


# NGSPICE
def figures_from(text, names):
    """Return the named figures that a run printed as 'name = number', the last of each."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match["name"] in names:
            found[match["name"]] = match["value"]
    values = {}
    for name in names:
        if name not in found:
            raise ModelBenchError(f"the run printed no {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise ModelBenchError(f"bad value of {name}: {found[name]!r}") from None
        if not math.isfinite(value):
            raise ModelBenchError(f"bad value of {name}: {found[name]!r}")
        values[name] = value
    return values


def read_table(path, columns):
    """Return the columns of an ngspice wrdata file, which holds x and y pairs, as arrays."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise ModelBenchError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise ModelBenchError(f"{path} holds {data.shape}, not {columns} x-y pairs")
    if not np.all(np.isfinite(data)):
        raise ModelBenchError(f"{path} holds a value that is not finite")
    return [data[:, 0]] + [data[:, 2 * index + 1] for index in range(columns)]


def run_deck(folder, name, text, figures=()):
    """Run one deck in folder and return its figures; any failure of ngspice is an error."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        raise ModelBenchError(f"{name}: ngspice ran out of time") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error|failed!|simulation\(s\) aborted", log, re.M):
        raise ModelBenchError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return figures_from(log, figures)


# MEASUREMENT
def crossing(x, y, level):
    """Return the first x at which y passes level, by linear interpolation."""
    x = np.asarray(x, float)
    y = np.asarray(y, float) - level
    signs = np.sign(y)
    for index in range(len(y) - 1):
        if signs[index] == 0:
            return float(x[index])
        if signs[index] * signs[index + 1] < 0:
            share = y[index] / (y[index] - y[index + 1])
            return float(x[index] + share * (x[index + 1] - x[index]))
    if signs[-1] == 0:
        return float(x[-1])
    raise ModelBenchError(f"the curve never reaches {level:g}")


def slope_at(x, y, at, span):
    """Return the slope of a straight line fitted to y over at - span to at + span."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    near = np.abs(x - at) <= span
    if np.count_nonzero(near) < 3:
        raise ModelBenchError(f"fewer than three points within {span:g} of {at:g}")
    return float(np.polyfit(x[near], y[near], 1)[0])


def ekv_charge(u):
    """Normalised inversion charge, the slope of ln^2(1 + e^(u/2)), as in the Verilog-A."""
    u = np.asarray(u, float)
    half = np.exp(np.minimum(0.5 * u, 30.0))
    small = np.log1p(half) * half / (1 + half)
    return np.where(u > 60, 0.5 * u, small)


def ekv_conductance(rg, vdd, level, temp_c, ispec, vto, nslope):
    """Reset conductance at zero drain voltage with both ends at level."""
    ut = thermal_voltage(temp_c)
    u = ((vdd - np.asarray(rg, float) - vto) / nslope - (vdd - level)) / ut
    return ispec / ut * ekv_charge(u)


def thermal_voltage(temp_c):
    if not math.isfinite(temp_c) or temp_c <= -273.15:
        raise ModelBenchError(f"bad temperature: {temp_c!r}")
    return BOLTZMANN * (temp_c + 273.15) / ELECTRON


def least_squares(residual, start, lowest=None):
    """Levenberg-Marquardt with a numerical Jacobian; lowest bounds each parameter from below."""
    params = np.asarray(start, float).copy()
    error = residual(params)
    damping = 1e-3
    for _ in range(300):
        jacobian = np.empty((len(error), len(params)))
        for column in range(len(params)):
            moved = params.copy()
            moved[column] += 1e-6
            jacobian[:, column] = (residual(moved) - error) / 1e-6
        normal = jacobian.T @ jacobian
        change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -jacobian.T @ error)
        trial = params + change
        if lowest is not None:
            trial = np.maximum(trial, lowest)
        trial_error = residual(trial)
        if trial_error @ trial_error < error @ error:
            params, error = trial, trial_error
            damping = max(damping / 3, 1e-12)
            if np.max(np.abs(change)) < 1e-10:
                break
        else:
            damping *= 10
            if damping > 1e12:
                break
    return params, float(np.sqrt(np.mean(error ** 2)))


def sorted_sweep(x, y, least):
    x = np.asarray(x, float)
    y = np.asarray(y)
    if len(x) != len(y) or len(x) < least:
        raise ModelBenchError(f"a sweep needs {least} points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelBenchError("a sweep holds a value that is not finite")
    order = np.argsort(x)
    return x[order], y[order]


def fit_conductance(rg, g, vdd, level, temp_c):
    """Fit the EKV conductance to g(rg) in log from g0 at the lowest rg down to g0 * G_RANGE."""
    rg, g = sorted_sweep(rg, g, 10)
    g0 = g[0]
    if g0 <= 0:
        raise ModelBenchError("the conductance sweep starts at zero")
    used = (g >= g0 * G_RANGE) & (g > 0)
    if np.count_nonzero(used) < 10 or np.any(np.diff(g[used]) > 0.01 * g0):
        raise ModelBenchError("the conductance does not fall steadily with rg")
    rg, logg = rg[used], np.log(g[used])
    ut = thermal_voltage(temp_c)

    # start from the weak-inversion tail, whose slope gives the slope factor
    tail = logg < math.log(g0) - 4
    if np.count_nonzero(tail) < 3:
        raise ModelBenchError("the conductance sweep does not reach weak inversion")
    slope = np.polyfit(rg[tail], logg[tail], 1)[0]
    nslope = min(max(-1 / (slope * ut), 1.0), 3.0)
    vto = vdd - rg[0] - nslope * (vdd - level)
    ispec = g0 * ut / float(ekv_charge(0.0))

    def residual(p):
        return np.log(ekv_conductance(rg, vdd, level, temp_c, math.exp(p[0]), p[1], p[2])) - logg

    params, rms = least_squares(residual, [math.log(ispec), vto, nslope], [-np.inf, -np.inf, 1.0])
    return {"ispec": math.exp(params[0]), "vto": float(params[1]), "nslope": float(params[2]), "fit_rms": rms}


def gate_charge(rg, vdd, level, temp_c, qspec, vtoc, nslopec):
    """Charge that one side of the reset device holds against rg beyond the overlap."""
    ut = thermal_voltage(temp_c)
    u = ((vdd - np.asarray(rg, float) - vtoc) / nslopec - (vdd - level)) / ut
    return 0.5 * qspec * ekv_charge(u)


def fit_gate_charge(rg, charge, vdd, level, temp_c):
    """Fit overlap and gate charge to the charge that flows into one side as rg rises.

    charge is counted from the start of the sweep, with both sides held at level. The overlap
    is the slope over the last 0.4 V, where the channel has gone. The rest is fitted in a
    relative error floored at 2 % of its largest value, so the tail where the loop lets go
    counts as much as the strong end."""
    rg, charge = sorted_sweep(rg, charge, 20)
    top = rg > rg[-1] - 0.4
    if np.count_nonzero(top) < 5:
        raise ModelBenchError("the charge sweep does not reach 0.4 V past the channel")
    cov = -np.polyfit(rg[top], charge[top], 1)[0]
    if cov <= 0:
        raise ModelBenchError(f"the overlap came out at {cov:g}, not positive")
    side = charge - charge[-1] + cov * (rg - rg[-1])
    if side[0] <= 0:
        raise ModelBenchError("no gate charge is released by the ramp")
    weight = 1 / (np.abs(side) + 0.02 * np.max(np.abs(side)))
    nslopec = 2.0
    vtoc = vdd - rg[0] - nslopec * (vdd - level)
    qspec = 2 * side[0] / float(ekv_charge(0.0))

    def residual(p):
        return (gate_charge(rg, vdd, level, temp_c, math.exp(p[0]), p[1], p[2]) - side) * weight

    params, rms = least_squares(residual, [math.log(qspec), vtoc, nslopec], [-np.inf, -np.inf, 1.0])
    return {"qspec": math.exp(params[0]), "vtoc": float(params[1]), "nslopec": float(params[2]),
            "cov": float(cov), "released": float(side[0]), "fit_rms": rms}


def charge_levels(own, trans, rg, vdd, level, temp_c, qspec, vtoc, nslopec):
    """mside and qpart that give one side's gate charge the capacitance own to its own level
    and trans to the other side's, at rg with both sides at level."""
    step = 1e-4
    slope = (gate_charge(rg, vdd, level + step, temp_c, qspec, vtoc, nslopec)
             - gate_charge(rg, vdd, level - step, temp_c, qspec, vtoc, nslopec)) / (2 * step)
    if not slope > 0:
        raise ModelBenchError("the gate charge does not rise with the level")
    if own < 0 or trans < 0 or own + trans <= 0:
        raise ModelBenchError(f"bad gate capacitances: own {own:g}, across {trans:g}")
    return (own + trans) / float(slope), trans / (own + trans)


def fit_transcapacitance(frequency, path):
    """Fit gain (1 - s taut) / (1 + s tau) to the photodiode's response to fb at g0/10.

    The kit's devices add a doublet near 10 MHz, so the fit stops at 30 times the pole. taut
    keeps its sign, because the neutralising capacitance can move the zero into the left half
    plane."""
    frequency, path = sorted_sweep(frequency, path, 10)
    s = 2j * math.pi * frequency
    pole = math.exp(crossing(np.log(frequency), np.abs(path / path[0]), 1 / math.sqrt(2)))
    used = frequency <= 30 * pole
    # path (1 + s tau) = gain - s gain taut, linear in tau, gain and gain taut
    rows = np.column_stack([s[used] * path[used], -np.ones(np.count_nonzero(used)), s[used]])
    matrix = np.vstack([rows.real, rows.imag])
    target = -path[used]
    (tau, gain, product), *_ = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)
    if tau <= 0 or gain <= 0:
        raise ModelBenchError(f"the photodiode path came out at tau {tau:g}, gain {gain:g}")
    return {"taut": float(product / gain), "tau": float(tau), "pole": 1 / (2 * math.pi * tau),
            "gain": float(gain)}


def channel_capacitances(path, conductance, node, cn):
    """The channel's capacitance at pd to pd's own level and to fb's, from a fitted pixel path.

    node is pd's capacitance with the device off, less cn. cn adds to the pole and cancels
    part of the zero, so it is taken off both. A share below zero is taken as none, because
    the model's gate charge holds none (qpart from 0 to 1)."""
    own = path["tau"] * conductance / path["gain"] - node - cn
    across = path["taut"] * conductance + cn
    return max(own, 0.0), max(across, 0.0)


def fit_coupling(frequency, current):
    """Capacitance behind the current into a held node for 1 V AC on the other node.

    The current is fitted as G + j 2 pi f C over the sweep, and it must read as a capacitance
    to within 5 % of its own reactive part. The schematic draws no cn, and there the device's
    own coupling of a few zF can come out either side of zero, so anything within 1 aF of zero
    is taken as none."""
    frequency, current = sorted_sweep(frequency, current, 3)
    omega = 2 * math.pi * frequency
    terms = np.column_stack([np.ones_like(omega), 1j * omega])
    matrix = np.vstack([terms.real, terms.imag])
    (conductance, capacitance), *_ = np.linalg.lstsq(
        matrix, np.concatenate([current.real, current.imag]), rcond=None)
    if not capacitance > -COUPLING_FLOOR:
        raise ModelBenchError(f"the coupling came out at {capacitance:g} F, not positive")
    error = current - terms @ np.array([conductance, capacitance])
    if np.max(np.abs(error)) > 0.05 * np.min(omega) * max(capacitance, COUPLING_FLOOR):
        raise ModelBenchError("the coupling current does not read as a capacitance")
    return max(float(capacitance), 0.0)


def clamp_point(vfb, current):
    """Level at which the clamped amplifier's output current into a held fb is zero, and the
    conductance that pulls fb back to it."""
    vfb, current = sorted_sweep(vfb, current, 10)
    level = crossing(vfb, current, 0.0)
    conductance = -slope_at(vfb, current, level, 0.005)
    if not conductance > 0:
        raise ModelBenchError(f"the clamp conductance came out at {conductance:g} S, not positive")
    return level, conductance


def replica_gain(conductance, gma, roa):
    """Replica follower gain that gives the model's clamp the measured conductance, gma arep + 1/roa."""
    gain = (conductance - 1 / roa) / gma
    if not 0.2 < gain < 1.5:
        raise ModelBenchError(f"the replica gain came out at {gain:g}")
    return gain


def line_capacitance(pixel_load):
    """The fb line from one other row's pixel as fb sees it, with the wire."""
    if not 0 < pixel_load < 100e-15:
        raise ModelBenchError(f"a pixel on the fb line came out at {pixel_load:g} F")
    return C_WIRE + LINE_PIXELS * pixel_load


def fit_spectrum(frequency, density):
    """Fit white + flicker/f + slow/(1 + (f/corner)^2) to a noise density, in relative error.

    The corner is searched on a grid, and each term is kept non-negative."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if len(frequency) < 8 or np.any(frequency <= 0) or np.any(density <= 0):
        raise ModelBenchError("a noise spectrum needs eight points or more, all positive")
    best = None
    for corner in np.logspace(2, 8, 121):
        terms = np.column_stack([np.ones_like(frequency), 1 / frequency,
                                 1 / (1 + (frequency / corner) ** 2)])
        weighted = terms / density[:, None]
        for keep in range(1, 8):
            used = [index for index in range(3) if keep >> index & 1]
            coefficients, *_ = np.linalg.lstsq(weighted[:, used], np.ones_like(density), rcond=None)
            if np.any(coefficients < 0):
                continue
            full = np.zeros(3)
            full[used] = coefficients
            error = float(np.sum((terms @ full / density - 1) ** 2))
            if best is None or error < best[0]:
                best = (error, full, corner)
    error, (white, flicker, slow), corner = best
    return {"white": float(white), "flicker": float(flicker), "slow": float(slow),
            "corner": float(corner), "fit_rms": math.sqrt(error / len(density))}


def cumulative(t, y):
    """Running trapezoidal integral of y over t, from zero."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    steps = 0.5 * (y[1:] + y[:-1]) * np.diff(t)
    return np.concatenate([[0.0], np.cumsum(steps)])


def pwl(times, values):
    """An ngspice pwl() argument list of time and value pairs, times strictly rising."""
    times = np.asarray(times, float)
    values = np.asarray(values, float)
    if len(times) != len(values) or len(times) < 2 or np.any(np.diff(times) <= 0):
        raise ModelBenchError("a pwl needs rising times with one value each")
    return " ".join(f"{time:.12g} {value:.9g}" for time, value in zip(times, values))


def decimate(times, values, tolerance):
    """Keep the samples that a piecewise-linear curve needs to stay within tolerance."""
    times = np.asarray(times, float)
    values = np.asarray(values, float)
    kept = [0]
    start = 0
    for end in range(2, len(times)):
        line = np.interp(times[start:end + 1], [times[start], times[end]], [values[start], values[end]])
        if np.max(np.abs(line - values[start:end + 1])) > tolerance:
            kept.append(end - 1)
            start = end - 1
    kept.append(len(times) - 1)
    return times[kept], values[kept]


# DECKS
def deck_head(title, header, netlist):
    return f"""{title}
.include {header}
.include {netlist}
.option sparse reltol=1e-4
"""


def control(lines):
    return ".control\nset num_threads=1\n" + lines.strip() + "\n.endc\n.end\n"


def capacitance(source, name):
    """Lines that print the capacitance into a source at 100 kHz as name, in fF."""
    return f"""
alter @{source}[acmag] = 1
ac lin 1 100k 100k
let {name} = real(imag(-i({source}))/(2*pi*frequency))*1e15
echo "{name} = $&{name}"
alter @{source}[acmag] = 0
"""


def follower_deck(header, netlist, vdd):
    return deck_head("kavel-reset model parameters: follower and column sink", header, netlist) + f"""
Vdd vdd 0 {vdd}
Vwake wake 0 {vdd}
Vsel sel 0 {vdd}
Xbias wake vbp vbn vdd 0 kr_bias
Vdpix vddp 0 {vdd}
Xpix pfb ppd prg sel col vddp 0 kr_pixel
Vpfb pfb 0 1
Vppd ppd 0 1
Vprg prg 0 {vdd}
Xload col vbn 0 kr_load
Ccol col 0 {C_COL}
""" + control("""
dc Vppd 0.5 1.4 1m
wrdata follower.txt v(col) i(Vdpix)
""")


def pixel_deck(header, netlist, vdd, level, rg_bias):
    return deck_head("kavel-reset model parameters: reset device and photodiode node", header, netlist) + f"""
Vdd vdd 0 {vdd}
Vwake wake 0 {vdd}
Vsel sel 0 {vdd}
Xbias wake vbp vbn vdd 0 kr_bias

* NODE CAPACITANCE AND FOLLOWER OUTPUT
Xpix pfb ppd prg sel col vdd 0 kr_pixel
Vpfb pfb 0 {level}
Vppd ppd 0 dc {level} ac 0
Vprg prg 0 {vdd}
Xload col vbn 0 kr_load
Ccol col 0 {C_COL}
Icol 0 col dc 0 ac 0

* CONDUCTANCE PROBE
* two pixels with the photodiode a step below and above the drain, so the photodiode's own
* leakage drops out of the difference; their columns are held, so vbn sees no other load
Xg gfb gpd grg sel gcol vdd 0 kr_pixel
Vgpd gpd 0 {level - PROBE_STEP}
Xh gfb hpd grg sel hcol vdd 0 kr_pixel
Vhpd hpd 0 {level + PROBE_STEP}
Vgfb gfb 0 {level}
Vgrg grg 0 0
Vgcol gcol 0 {VREF}
Vhcol hcol 0 {VREF}

* NOISE PROBE
* drain held and the photodiode on its bench capacitor, at the loop's bias point
Xn nfb npd nrg sel ncol vdd 0 kr_pixel
Vnfb nfb 0 dc {level} ac 0
Vnrg nrg 0 {rg_bias}
Cnpd npd 0 {C_PD}
Vncol ncol 0 {VREF}
.nodeset v(npd)={level}

* CHARGE PROBE
* both ends held while rg rises, so only the gate's charge moves
Xq qfb qpd qrg sel qcol vdd 0 kr_pixel
Vqfb qfb 0 {level}
Vqpd qpd 0 {level}
Vqrg qrg 0 pwl(0 0 0.2u 0 4.2u {vdd})
Vqcol qcol 0 {VREF}

* COUPLING PROBE
* reset device off, fb driven and pd held, so the current into pd is the fixed capacitance
Xc cfb cpd crg sel ccol vdd 0 kr_pixel
Vcfb cfb 0 dc {level} ac 0
Vcpd cpd 0 {level}
Vcrg crg 0 {vdd}
Vccol ccol 0 {VREF}
""" + control(capacitance("Vppd", "cnode_ff") + f"""
alter @Icol[acmag] = 1
ac lin 1 100k 100k
let zcol = real(v(col))
echo "zcol = $&zcol"
alter @Icol[acmag] = 0
noise v(npd) Vnfb lin 1 100 100
let density = onoise_spectrum^2
echo "reset_noise = $&density"
dc Vgrg 0 {vdd - 0.3} 2m
let gprobe = (i(Vgpd) - i(Vhpd))/{2 * PROBE_STEP}
wrdata conductance.txt gprobe
tran 5n 4.4u 0 5n
wrdata charge.txt -i(Vqpd) v(qrg)
alter @Vcfb[acmag] = 1
ac dec 5 10k 1meg
let coupling_re = real(i(Vcpd))
let coupling_im = imag(i(Vcpd))
wrdata coupling.txt coupling_re coupling_im
""")


def amplifier_head(title, header, netlist, vdd, level, vin, clamp=False):
    """The amplifier awake on its bias, with its output held at level and its input either col
    at vin or, with clamp, the replica follower."""
    return deck_head(title, header, netlist) + f"""
Vdd vdd 0 {vdd}
Vwake wake 0 {vdd}
Vpre pre 0 0
Vloop loop 0 {0 if clamp else vdd}
Vclamp clamp 0 {vdd if clamp else 0}
Vref vref 0 {VREF}
Xbias wake vbp vbn vdd 0 kr_bias
Xamp vref col fb wake pre loop clamp vbp vdd 0 kr_colamp
Vcol col 0 {vin}
Vfb fb 0 dc {level} ac 0
"""


def amplifier_deck(header, netlist, vdd, level):
    return amplifier_head("kavel-reset model parameters: column amplifier", header, netlist, vdd, level,
                          VREF) + f"""
* PRECHARGE SWITCH, AMPLIFIER ASLEEP
* the tail is off, so fb sees the precharge switch alone
Vsleep sleep 0 0
Vhigh high 0 {vdd}
Xpre vref pcol pfb sleep high sleep sleep vbp vdd 0 kr_colamp
Vpcol pcol 0 {VREF}
Vpfb pfb 0 0.1
""" + control("""
dc Vcol 0.35 0.55 0.1m
wrdata amplifier.txt i(Vfb)
op
let ipre = -i(Vpfb)
echo "ipre = $&ipre"
""")


def amplifier_balance_deck(header, netlist, vdd, level, vin):
    return amplifier_head("kavel-reset model parameters: column amplifier at balance", header, netlist, vdd,
                          level, vin) + control(f"""
dc Vfb {level - 0.02} {level + 0.02} 1m
wrdata output.txt i(Vfb)
alter Vfb dc = {level}
""" + capacitance("Vfb", "cout_ff") + f"""
alter Vcol dc = {VREF - 0.3}
op
let itail = i(Vfb)
echo "itail = $&itail"
""")


def clamp_deck(header, netlist, vdd, level):
    return amplifier_head("kavel-reset model parameters: column amplifier clamping fb", header, netlist, vdd,
                          level, VREF, clamp=True) + control(f"""
dc Vfb {level - 0.2} {level + 0.2} 0.5m
wrdata clamp.txt i(Vfb)
""")


def open_loop_deck(header, netlist, vdd, level, vin, col_level):
    return deck_head("kavel-reset model parameters: noise at the amplifier input", header, netlist) + f"""
Vdd vdd 0 {vdd}
Vwake wake 0 {vdd}
Vpre pre 0 0
Vloop loop 0 {vdd}
Vclamp clamp 0 0
Vsel sel 0 {vdd}
Vref vref 0 {VREF}
Xbias wake vbp vbn vdd 0 kr_bias

* LOOP OPEN AT THE AMPLIFIER INPUT
* reset device off and photodiode held, so the follower, the sink and both bias lines
* give their noise as in the closed loop, and the reset device none
Xpix pfb ppd prg sel col vdd 0 kr_pixel
Vpfb pfb 0 {level}
Vppd ppd 0 {level}
Vprg prg 0 {vdd}
Xload col vbn 0 kr_load
Ccol col 0 {C_COL}
Vinj amp_in col dc {vin - col_level} ac 0
Xamp vref amp_in fb wake pre loop clamp vbp vdd 0 kr_colamp
Cfb fb 0 {C_WIRE}
""" + control(f"""
noise v(fb) Vinj dec 10 {NOISE_START} {NOISE_STOP}
setplot previous
let density = inoise_spectrum^2
wrdata loop_noise.txt density
alter Cfb = 1e-15
alter @Vinj[acmag] = 1
ac dec 20 100k 300meg
let gain_re = real(v(fb)/v(amp_in, col))
let gain_im = imag(v(fb)/v(amp_in, col))
wrdata amplifier_ac.txt gain_re gain_im
""")


def loop_deck(header, netlist, vdd):
    return deck_head("kavel-reset model parameters: loop gain at g0/10", header, netlist) + f"""
Vdd vdd 0 {vdd}
Vref vrefs 0 {VREF}
Rref vrefs vref 1k
Vwake wake 0 {vdd}
Vpre pre 0 0
Vloop loop 0 {vdd}
Vclamp clamp 0 0
Vsel sel 0 {vdd}
Vrg rg 0 0
Xbias wake vbp vbn vdd 0 kr_bias
Xpix fb pd rg sel colp vdd 0 kr_pixel
Xload colp vbn 0 kr_load
Vinj colo colp dc 0 ac 1
Xamp vref colo fb wake pre loop clamp vbp vdd 0 kr_colamp
.include {FB_LINE}
Xline fb vdd 0 kr_fb_line wire={C_WIRE}
Cpd pd 0 {C_PD}
Ccol colp 0 {C_COL}
Crg rg 0 {C_RG}

* CONDUCTANCE PROBE
Xprobe pfb ppd prg sel pcol vdd 0 kr_pixel
Vpfb pfb 0 1
Vppd ppd 0 1
Vprg prg 0 0
Vpcol pcol 0 {VREF}

* PIXEL PATH
* a third pixel driven at its drain, with rg at the same bias point
Xpath tfb tpd rg sel tcol vdd 0 kr_pixel
Vtfb tfb 0 dc 1 ac 0
Ctpd tpd 0 {C_PD}
Xtload tcol vbn 0 kr_load
Ctcol tcol 0 {C_COL}
""" + control(f"""
op
echo "pd_g0 = $&v(pd)"
let vpdm = v(pd) - {PROBE_STEP}
set vpd_s = "$&v(pd)"
set vpdm_s = "$&vpdm"
ac dec 20 1k 100meg
let loop = -v(colp)/v(colo)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_g0.txt loop_re loop_im
let yrow_im = imag(i(v.xline.vsense)/v(fb))
meas ac yrow find yrow_im at=100k
let pixel_load = yrow/(2*pi*100k)
echo "pixel_load = $&pixel_load"
alter Vpfb dc = $vpd_s
alter Vppd dc = $vpdm_s
dc Vprg 0 0.8 1m
let g = i(Vppd)/{PROBE_STEP}
let gt = g[0]/10
meas dc rg10 when g=gt
echo "rg_loop = $&rg10"
echo "g_loop = $&gt"
set rg_s = "$&rg10"
alter Vrg dc = $rg_s
alter Vtfb dc = $vpd_s
op
echo "pd_loop = $&v(pd)"
ac dec 20 1k 100meg
let loop = -v(colp)/v(colo)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop.txt loop_re loop_im
alter @Vinj[acmag] = 0
alter @Vtfb[acmag] = 1
ac dec 20 1k 100meg
let path_re = real(v(tpd))
let path_im = imag(v(tpd))
wrdata path_transistors.txt path_re path_im
""")


def pixel_path_deck(vdd, temp_c, params, level, rg, name):
    """The model asleep with fb driven: the path to col, and the admittance that fb sees."""
    return f"""kavel-reset model parameters: the model's pixel path
.option sparse reltol=1e-6
.temp {temp_c}
Vdd vdd 0 {vdd}
Vref vref 0 {VREF}
Vwake wake 0 0
Vsel sel 0 {vdd}
Vpre pre 0 0
Vloop loop 0 0
Vclamp clamp 0 0
Vrg rg 0 {rg:.9g}
Vfb fb 0 dc {level:.9g} ac 1
Ncol vref col fb rg pd wake sel pre loop clamp vdd 0 kr_column_model
{model_card(params)}
Ccol col 0 {C_COL}
Cpd pd 0 {C_PD}
.nodeset v(pd)={level:.9g}
""" + control(f"""
pre_osdi {OSDI}
ac dec 20 1k 100meg
let path_re = real(v(col))
let path_im = imag(v(col))
let load_re = real(-i(Vfb))
let load_im = imag(-i(Vfb))
wrdata {name}.txt path_re path_im load_re load_im
""")


def model_amplifier_deck(vdd, temp_c, params):
    """The model's amplifier with col held at balance and the reset device off: its gain in .ac
    with loop high, then the level that it holds fb to with clamp high."""
    return f"""kavel-reset model parameters: the model's amplifier
.option sparse reltol=1e-6
.temp {temp_c}
Vdd vdd 0 {vdd}
Vref vref 0 {VREF}
Vwake wake 0 {vdd}
Vsel sel 0 0
Vpre pre 0 0
Vloop loop 0 {vdd}
Vclamp clamp 0 0
Vrg rg 0 {vdd}
Vcol col 0 dc {VREF + params["vos"]:.9g} ac 1
Ncol vref col fb rg pd wake sel pre loop clamp vdd 0 kr_column_model
{model_card(params)}
Cpd pd 0 {C_PD}
.nodeset v(fb)={params["vpd0"]:.9g} v(pd)={params["vpd0"]:.9g}
""" + control(f"""
pre_osdi {OSDI}
ac lin 1 10 10
let gain = mag(v(fb))
echo "model_gain = $&gain"
alter Vloop dc = 0
alter Vclamp dc = {vdd}
op
echo "model_clamp = $&v(fb)"
""")


def check_model_amplifier(found, params):
    """The compiled model's gain and clamp level must be those that its parameters give."""
    gain = params["gma"] * params["roa"]
    if abs(found["model_gain"] / gain - 1) > 0.02:
        raise ModelBenchError(f"the model's amplifier gain reads {found['model_gain']:g} in .ac, not {gain:g}")
    if abs(found["model_clamp"] - params["vclamp"]) > 1e-4:
        raise ModelBenchError(f"the model clamps fb at {found['model_clamp']:g} V, not {params['vclamp']:g} V")


def model_loop(params, frequency, path, load):
    """The model's loop gain, broken at the amplifier's input, from its pixel path.

    load is the admittance of the asleep model at fb, cbl, the fb line and the pixel's own
    included."""
    s = 2j * math.pi * np.asarray(frequency, float)
    admittance = 1 / params["roa"] + load
    return params["gma"] * path / (admittance * (1 + s / (2 * math.pi * params["finner"])))


def inner_pole(frequency, gain, outer):
    """The amplifier's second pole, from the phase that its gain lags beyond the output pole.

    gain is the inverting gain from input to output with no line on the output. Only the
    points lagging 5 to 45 degrees more are used, where the excess phase reads clearly."""
    frequency, gain = sorted_sweep(frequency, gain, 10)
    excess = -(np.unwrap(np.angle(-gain)) + np.arctan(frequency / outer))
    used = (excess > math.radians(5)) & (excess < math.radians(45))
    if np.count_nonzero(used) < 3:
        raise ModelBenchError("the amplifier's gain shows no second pole inside the sweep")
    return float(np.median(frequency[used] / np.tan(excess[used])))


def loop_margin(frequency, loop):
    """Crossover frequency and phase margin of a loop gain."""
    frequency = np.asarray(frequency, float)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1 or magnitude[-1] >= 1:
        raise ModelBenchError("the loop gain does not cross unity inside the sweep")
    crossover = math.exp(crossing(np.log(frequency), np.log(magnitude), 0.0))
    phase = np.unwrap(np.angle(loop))
    return crossover, 180 + math.degrees(float(np.interp(math.log(crossover), np.log(frequency), phase)))


def controls(vdd):
    return f"""Vwake wake_drive 0 pwl(0 0 {T_WAKE} 0 {T_WAKE + T_EDGE} {vdd})
Vsel sel_drive 0 pwl(0 0 {T_PRECHARGE} 0 {T_PRECHARGE + T_EDGE} {vdd})
Vpre pre_drive 0 pwl(0 {vdd} {T_WAKE} {vdd} {T_WAKE + T_EDGE} 0 {T_PRECHARGE} 0 {T_PRECHARGE + T_EDGE} {vdd}
+ {T_SETTLE} {vdd} {T_SETTLE + T_EDGE} 0)
Vclear clear_drive 0 pwl(0 0 {T_PRECHARGE} 0 {T_PRECHARGE + T_EDGE} {vdd} {T_RAMP} {vdd} {T_RAMP + T_EDGE} 0)
Vloop loop_drive 0 pwl(0 0 {T_PRECHARGE} 0 {T_PRECHARGE + T_EDGE} {vdd} {T_LEAD} {vdd} {T_LEAD + T_EDGE} 0)
Vclamp clamp_drive 0 pwl(0 0 {T_WAKE} 0 {T_WAKE + T_EDGE} {vdd} {T_PRECHARGE} {vdd} {T_PRECHARGE + T_EDGE} 0
+ {T_LEAD} 0 {T_LEAD + T_EDGE} {vdd})
Vshr shr 0 pwl(0 0 {T_SAMPLE} 0 {T_SAMPLE + T_EDGE} {vdd} {T_STROBE} {vdd} {T_STROBE + T_EDGE} 0)
Rwake wake_drive wake 2k
Rsel sel_drive sel 2k
Rpre pre_drive pre 2k
Rclear clear_drive clear 2k
Rloop loop_drive loop 2k
Rclamp clamp_drive clamp 2k
"""


def ramp_deck(header, netlist, vdd):
    return deck_head("kavel-reset model parameters: ramp into its row line", header, netlist) + f"""
Vdd vdd 0 {vdd}
{controls(vdd)}
Xbias wake vbp vbn vdd 0 kr_bias
Xramp rg clear wake vbp vdd 0 kr_ramp
Xpix pfb ppd rg sel pcol vdd 0 kr_pixel
Vpfb pfb 0 1
Vppd ppd 0 1
Xload pcol vbn 0 kr_load
Cpcol pcol 0 {C_COL}
Crg rg 0 {C_RG}
""" + control(f"""
tran 5n {T_END} 0 5n
wrdata ramp.txt v(rg)
""")


SAMPLES = """
meas tran col_settle find v(col) when v(clear)=0.9 fall=1
meas tran col_reset find v(col) when v(shr)=0.9 fall=1
meas tran pd_reset find v(pd) when v(shr)=0.9 fall=1
meas tran fb_open find v(fb) when v(loop)=0.9 fall=1
meas tran fb_reset find v(fb) when v(shr)=0.9 fall=1
if length(col_settle) & length(col_reset) & length(pd_reset) & length(fb_open) & length(fb_reset)
  echo "col_settle = $&col_settle"
  echo "col_reset = $&col_reset"
  echo "pd_reset = $&pd_reset"
  echo "fb_open = $&fb_open"
  echo "fb_reset = $&fb_reset"
end
"""


def column_deck(header, netlist, vdd):
    return deck_head("kavel-reset column reset level, transistors", header, netlist) + f"""
Vdd vdd 0 {vdd}
Vref vrefs 0 {VREF}
Rref vrefs vref 1k
{controls(vdd)}
.include {ROOT / 'cells' / 'kr_column.spice'}
Xcol vref col fb rg pd wake sel pre clear loop clamp vdd 0 kr_column
.include {FB_LINE}
Xline fb vdd 0 kr_fb_line wire={C_WIRE}
Ccol col 0 {C_COL}
Crg rg 0 {C_RG}
Cpd pd 0 {C_PD}
.ic v(pd)={PD_START}
""" + control(f"""
save v(col) v(pd) v(fb) v(clear) v(shr) v(loop)
tran 5n {T_END} 0 5n
{SAMPLES}
""")


def model_card(params):
    return ".model kr_column_model kr_column_va\n+ " + "\n+ ".join(
        f"{name}={params[name]:.9g}" for name in MODEL_PARAMS) + "\n"


def model_deck(vdd, temp_c, params, rg_times, rg_values):
    return f"""kavel-reset column reset level, Verilog-A model
.option sparse reltol=1e-4
.temp {temp_c}
Vdd vdd 0 {vdd}
Vref vrefs 0 {VREF}
Rref vrefs vref 1k
{controls(vdd)}
* rg from the ramp block's run
Vrg rg 0 pwl({pwl(rg_times, rg_values)})
* the fb line is the model's own cline
Ncol vref col fb rg pd wake sel pre loop clamp vdd 0 kr_column_model
{model_card(params)}
Ccol col 0 {C_COL}
Cpd pd 0 {C_PD}
.ic v(pd)={PD_START}
""" + control(f"""
pre_osdi {OSDI}
save v(col) v(pd) v(fb) v(clear) v(shr) v(loop)
tran 5n {T_END} 0 5n
{SAMPLES}
""")


# PARAMETERS
def extract(folder, header, netlist, vdd, temp_c):
    """Run the block decks and return the model's parameters with the figures behind them.

    Every block is linearised at the photodiode's reset level, which the transistors' own
    closed loop sets."""
    params = {}

    found = run_deck(folder, "loop", loop_deck(header, netlist, vdd),
                     ("rg_loop", "pd_loop", "g_loop", "pd_g0", "pixel_load"))
    level, rg_loop, g_loop, level_g0 = found["pd_loop"], found["rg_loop"], found["g_loop"], found["pd_g0"]
    params["vpd0"] = level
    pixel_load = found["pixel_load"]
    params["cline"] = line_capacitance(pixel_load)

    run_deck(folder, "follower", follower_deck(header, netlist, vdd))
    pd_in, col, pix = read_table(folder / "follower.txt", 2)
    params["vcol0"] = float(np.interp(level, pd_in, col))
    params["asf"] = slope_at(pd_in, col, level, 0.02)
    params["isink"] = float(np.interp(level, pd_in, -pix))

    found = run_deck(folder, "pixel", pixel_deck(header, netlist, vdd, level, rg_loop),
                     ("cnode_ff", "zcol", "reset_noise"))
    rg, g = read_table(folder / "conductance.txt", 1)
    fit = fit_conductance(rg, g, vdd, level, temp_c)
    params.update(ispec=fit["ispec"], vto=fit["vto"], nslope=fit["nslope"])

    # the kit's channel noise at zero drain voltage against 4kTg, well below the photodiode pole
    g_probe = float(np.interp(rg_loop, rg, g))
    params["gnoise"] = found["reset_noise"] * g_probe / (4 * BOLTZMANN * (temp_c + 273.15))
    if not 0.2 < params["gnoise"] < 5:
        raise ModelBenchError(f"the reset device's noise came out at {params['gnoise']:g} of 4kTg")
    t, current, rg_ramp = read_table(folder / "charge.txt", 2)
    charge = fit_gate_charge(rg_ramp, cumulative(t, current), vdd, level, temp_c)
    params.update(cov=charge["cov"], qspec=charge["qspec"], vtoc=charge["vtoc"], nslopec=charge["nslopec"])
    # the node capacitance holds fb at AC ground, so it counts cn too
    frequency, coupling_re, coupling_im = read_table(folder / "coupling.txt", 2)
    params["cn"] = fit_coupling(frequency, coupling_re + 1j * coupling_im)
    params["cpix"] = found["cnode_ff"] * 1e-15 - charge["cov"] - params["cn"]
    if found["zcol"] <= 0:
        raise ModelBenchError("bad column output impedance")
    params["gsf"] = 1 / found["zcol"]

    # The photodiode pole and the zero give the gate charge's capacitance to pd and to fb.
    # The differential probe's conductance is used, because the single-ended one of the loop's
    # bias point carries the photodiode's leakage, which the path's gain below 1 shows.
    frequency, path_re, path_im = read_table(folder / "path_transistors.txt", 2)
    path = fit_transcapacitance(frequency, path_re + 1j * path_im)
    own, across = channel_capacitances(path, g_probe, C_PD + params["cpix"] + params["cov"], params["cn"])
    params["mside"], params["qpart"] = charge_levels(
        own, across, rg_loop, vdd, level, temp_c, params["qspec"], params["vtoc"], params["nslopec"])

    found = run_deck(folder, "amplifier", amplifier_deck(header, netlist, vdd, level), ("ipre",))
    vin, iout = read_table(folder / "amplifier.txt", 1)
    balance = crossing(vin, iout, 0.0)
    params["vos"] = balance - VREF
    params["gma"] = abs(slope_at(vin, iout, balance, 0.002))
    params["gpre"] = found["ipre"] / 0.1

    found = run_deck(folder, "balance", amplifier_balance_deck(header, netlist, vdd, level, balance),
                     ("cout_ff", "itail"))
    vfb, iout = read_table(folder / "output.txt", 1)
    params["roa"] = -1 / slope_at(vfb, iout, level, 0.005)
    params["cbl"] = found["cout_ff"] * 1e-15
    params["itail"] = found["itail"]
    run_deck(folder, "clamp", clamp_deck(header, netlist, vdd, level))
    params["vclamp"], clamp_conductance = clamp_point(*read_table(folder / "clamp.txt", 1))
    params["arep"] = replica_gain(clamp_conductance, params["gma"], params["roa"])
    run_deck(folder, "open_loop", open_loop_deck(header, netlist, vdd, level, balance, params["vcol0"]))
    spectrum = fit_spectrum(*read_table(folder / "loop_noise.txt", 1))
    frequency, gain_re, gain_im = read_table(folder / "amplifier_ac.txt", 2)
    outer = 1 / (2 * math.pi * params["roa"] * (params["cbl"] + 1e-15))
    params["finner"] = inner_pole(frequency, gain_re + 1j * gain_im, outer)
    params.update(enoise=spectrum["white"], eflicker=spectrum["flicker"], eslow=spectrum["slow"],
                  ecorner=spectrum["corner"])

    for name in ("gma", "roa", "cbl", "itail", "gpre", "gsf", "isink", "cpix", "asf"):
        if not params[name] > 0:
            raise ModelBenchError(f"{name} came out at {params[name]:g}, not positive")

    found = run_deck(folder, "model_amplifier", model_amplifier_deck(vdd, temp_c, params),
                     ("model_gain", "model_clamp"))
    check_model_amplifier(found, params)

    # LOOP GAIN
    # the transistors', and the model's through its own pixel path, at g0/10 and at g0
    margins = []
    for loop_name, path_name, at_level, at_rg in (("loop", "path", level, rg_loop),
                                                  ("loop_g0", "path_g0", level_g0, 0.0)):
        frequency, loop_re, loop_im = read_table(folder / f"{loop_name}.txt", 2)
        transistors = loop_margin(frequency, loop_re + 1j * loop_im)
        run_deck(folder, path_name, pixel_path_deck(vdd, temp_c, params, at_level, at_rg, path_name))
        frequency, path_re, path_im, load_re, load_im = read_table(folder / f"{path_name}.txt", 4)
        model = loop_margin(frequency, model_loop(params, frequency, path_re + 1j * path_im,
                                                  load_re + 1j * load_im))
        margins.append((transistors, model))
    ((crossover, margin), (model_crossover, model_margin)), \
        ((crossover_g0, margin_g0), (model_crossover_g0, model_margin_g0)) = margins

    g_model = float(ekv_conductance(rg_loop, vdd, level, temp_c, params["ispec"], params["vto"], params["nslope"]))
    derived = {
        "g0_ns": g_loop * 10e9,
        "rg_bias_v": rg_loop,
        "g_bias_ns": g_loop * 1e9,
        "g_bias_probe_ns": g_probe * 1e9,
        "g_bias_model_ns": g_model * 1e9,
        "g_fit_rms": fit["fit_rms"],
        "gnoise": params["gnoise"],
        "charge_fit_rms": charge["fit_rms"],
        "released_fc": charge["released"] * 1e15,
        "cov_ff": params["cov"] * 1e15,
        "cpix_ff": params["cpix"] * 1e15,
        "cn_ff": params["cn"] * 1e15,
        "channel_share_ff": across * 1e15,
        "vos_mv": params["vos"] * 1e3,
        "a0": params["gma"] * params["roa"],
        "amp_bw_mhz": 1 / (2 * math.pi * params["roa"] * (params["cbl"] + params["cline"])) / 1e6,
        "fb_pixel_load_ff": pixel_load * 1e15,
        "cline_pf": params["cline"] * 1e12,
        "vclamp_v": params["vclamp"],
        "clamp_gain": params["gma"] * params["arep"] * params["roa"],
        "arep": params["arep"],
        "inner_pole_mhz": params["finner"] / 1e6,
        "isink_ua": params["isink"] * 1e6,
        "l0": params["gma"] * params["roa"] * params["asf"],
        "f_cross_khz": model_crossover / 1e3,
        "f_cross_tr_khz": crossover / 1e3,
        "pm_deg": model_margin,
        "pm_tr_deg": margin,
        "f_cross_g0_khz": model_crossover_g0 / 1e3,
        "f_cross_g0_tr_khz": crossover_g0 / 1e3,
        "pm_g0_deg": model_margin_g0,
        "pm_g0_tr_deg": margin_g0,
    }
    return params, derived


def ramp_waveform(folder, header, netlist, vdd):
    run_deck(folder, "ramp", ramp_deck(header, netlist, vdd))
    t, rg = read_table(folder / "ramp.txt", 1)
    keep = np.concatenate([[True], np.diff(t) > 0])
    return decimate(t[keep], rg[keep], 1e-4)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelBenchError("not set: " + ", ".join(missing))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise ModelBenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise ModelBenchError(f"{name} names no file: {os.environ[name]}")
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), \
        Path(os.environ["SIGNOFF_DIR"]), vdd, temp_c


def main():
    header, netlist, folder, vdd, temp_c = environment()
    if not OSDI.is_file():
        raise ModelBenchError(f"{OSDI} is missing, run make model")
    folder.mkdir(parents=True, exist_ok=True)

    params, derived = extract(folder, header, netlist, vdd, temp_c)
    rg_times, rg_values = ramp_waveform(folder, header, netlist, vdd)
    names = ("col_settle", "col_reset", "pd_reset", "fb_open", "fb_reset")
    transistors = run_deck(folder, "column", column_deck(header, netlist, vdd), names)
    model = run_deck(folder, "model", model_deck(vdd, temp_c, params, rg_times, rg_values), names)

    (folder / "params.json").write_text(json.dumps(
        {"vdd": vdd, "temp_c": temp_c, "params": params, "derived": derived,
         "rg": [list(rg_times), list(rg_values)]}, indent=1))
    figures = dict(derived)
    figures.update({f"{name}_mv": model[name] * 1e3 for name in names})
    figures.update({f"{name}_tr_mv": transistors[name] * 1e3 for name in names})
    figures["release_mv"] = (model["col_reset"] - model["col_settle"]) * 1e3
    figures["release_tr_mv"] = (transistors["col_reset"] - transistors["col_settle"]) * 1e3
    figures["clamp_step_mv"] = (model["fb_reset"] - model["fb_open"]) * 1e3
    figures["clamp_step_tr_mv"] = (transistors["fb_reset"] - transistors["fb_open"]) * 1e3
    figures["reset_err_mv"] = abs(model["col_reset"] - transistors["col_reset"]) * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ModelBenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
