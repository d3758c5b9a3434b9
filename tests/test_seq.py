import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "seq"
COSIM_DECK = "tests/cases/seq_cosim.sp"
DEFAULT_LIBRARY = "build/seq/kr_seq_cosim.so"
SHORT_LIBRARY = "build/seq/kr_seq_cosim_i20.so"

POWER_UP_SEEDS = list(range(1, 17))
LOCK_BOUND = 3 + 25 + 317  # synchroniser, wake and one row cycle

# In long_ramp the clamp starts at ramp count 128, which needs the counter's top bit.
ALTERNATE_LENGTHS = {
    "shortest": dict(WAKE_CYCLES=2, SIGNAL_CYCLES=2, PRECHARGE_CYCLES=1, SETTLE_CYCLES=1,
                     RAMP_CYCLES=2, CLAMP_LEAD_CYCLES=1, RESET_CYCLES=3, INTEGRATE_CYCLES=1,
                     ROWS=3),
    "long_ramp": dict(WAKE_CYCLES=7, SIGNAL_CYCLES=5, PRECHARGE_CYCLES=3, SETTLE_CYCLES=9,
                      RAMP_CYCLES=130, CLAMP_LEAD_CYCLES=2, RESET_CYCLES=4,
                      INTEGRATE_CYCLES=20),
}

COSIM_FIGURES = ["measures_failed", "ready_us", "sel_width_us", "clear_width_us", "pre_width_ns",
                 "shs_to_clear_ns", "shr_to_sel_ns", "integrate_us", "sleep_sel_ns",
                 "sleep_pre_v", "loop_width_us", "clear_to_loop_ns", "loop_to_shr_ns",
                 "sleep_loop_ns", "pre_low_us", "wake_to_clamp_ns",
                 "clamp_to_pre_ns", "clamp_to_loop_ns", "loop_to_clamp_ns", "clamp_to_shr_ns",
                 "clamp_width_us"]

# Edges are found at analog time steps, so a digital edge may land a few
# tenths of a nanosecond late. loop is closed from the precharge to 10 cycles
# before the end of the ramp, 5 + 150 + 46 cycles, and clamp is its complement
# while awake. pre is low asleep and stays low through the wake and signal
# sample, 25 + 4 cycles.
COSIM_EXPECTED = {
    "sel_width_us": (21.7, 0.002),
    "clear_width_us": (15.5, 0.002),
    "pre_width_ns": (500.0, 1.0),
    "shs_to_clear_ns": (100.0, 1.0),
    "shr_to_sel_ns": (100.0, 1.0),
    "loop_width_us": (20.1, 0.002),
    "clear_to_loop_ns": (0.0, 1.0),
    "loop_to_shr_ns": (1000.0, 1.0),
    "pre_low_us": (2.9, 0.002),
    "wake_to_clamp_ns": (0.0, 1.0),
    "clamp_to_pre_ns": (0.0, 1.0),
    "clamp_to_loop_ns": (0.0, 1.0),
    "loop_to_clamp_ns": (0.0, 1.0),
    "clamp_to_shr_ns": (1000.0, 1.0),
}


# FIGURE PARSER
class FigureError(ValueError):
    pass


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")


def parse_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise FigureError(f"{name}: cannot read {raw!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"{name}: value {raw!r} is not finite")
        if name in found and found[name] != value:
            raise FigureError(f"{name}: printed twice, {found[name]} and {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"missing figures: {', '.join(missing)}")
    return found


def parse_count(text, name):
    value = parse_figures(text, [name])[name]
    if value != int(value) or value < 0:
        raise FigureError(f"{name}: {value} is not a count")
    return int(value)


def run(command, timeout, cwd=ROOT):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    return result.returncode, result.stdout + result.stderr


# BUILD
@pytest.fixture(scope="session")
def built():
    status, log = run(["make", "seq", "seq-power-up", "build/seq/kr_seq_tb.vvp"], timeout=900)
    assert status == 0, log
    for path in (DEFAULT_LIBRARY, SHORT_LIBRARY, "build/seq/power_up/kr_seq_power_up"):
        assert (ROOT / path).is_file(), f"{path} was not built"


# PARSER
@pytest.mark.parametrize("text", [
    "",
    "failures 0",
    "failures =",
    "failures = two",
    "failures = 0.0.1",
    "failures = nan",
    "failures = 1e400",
    "failures = 0\nfailures = 3",
    "fail ures = 0",
])
def test_parser_rejects_garbled_text(text):
    with pytest.raises(FigureError):
        parse_count(text, "failures")


def test_parser_rejects_fraction_as_count():
    with pytest.raises(FigureError):
        parse_count("failures = 0.5", "failures")


def test_parser_reads_spice_figures():
    text = "t_en                =  1.050500e-06\nready_us = 2.76274\nmeasures_failed = 0\n"
    figures = parse_figures(text, ["ready_us", "measures_failed"])
    assert figures == {"ready_us": 2.76274, "measures_failed": 0.0}


def test_parser_reports_missing_figure():
    with pytest.raises(FigureError, match="sel_width_us"):
        parse_figures("ready_us = 2.76\n", ["ready_us", "sel_width_us"])


# ICARUS BENCH
def test_icarus_bench(built):
    status, log = run(["make", "--no-print-directory", "seq-test"], timeout=300)
    assert parse_count(log, "failures") == 0, log
    assert status == 0, log
    bench_log = (BUILD / "kr_seq_tb.log").read_text()
    assert parse_count(bench_log, "checks") >= 1000, bench_log


def compile_bench(lengths, program):
    overrides = [f"-Pkr_seq_tb.{key}={value}" for key, value in lengths.items()]
    return run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "kr_seq_tb", *overrides,
                "-o", str(program), "rtl/kr_seq_tb.sv", "rtl/kr_seq.sv"], timeout=120)


@pytest.mark.parametrize("name", sorted(ALTERNATE_LENGTHS))
def test_icarus_bench_other_lengths(name, tmp_path):
    program = tmp_path / "kr_seq_tb.vvp"
    status, log = compile_bench(ALTERNATE_LENGTHS[name], program)
    assert status == 0, log
    status, log = run(["vvp", "-n", str(program)], timeout=300)
    assert status == 0, log
    assert parse_count(log, "failures") == 0, log
    assert parse_count(log, "checks") >= 100, log


@pytest.mark.parametrize("lead", [0, 56])
def test_clamp_lead_out_of_range_is_refused(lead, tmp_path):
    status, log = compile_bench({"CLAMP_LEAD_CYCLES": lead}, tmp_path / "kr_seq_tb.vvp")
    assert status != 0, log
    assert "CLAMP_LEAD_CYCLES must be at least 1 and below RAMP_CYCLES" in log, log


# RANDOM POWER-UP
def power_up(seed):
    status, log = run([str(BUILD / "power_up" / "kr_seq_power_up"), "+verilator+rand+reset+2",
                       f"+verilator+seed+{seed}"], timeout=120)
    assert status == 0, log
    states = re.findall(r"^power_up = (.+)$", log, re.MULTILINE)
    if len(states) != 1:
        raise FigureError(f"expected one power_up line, found {len(states)}")
    return log, states[0]


@pytest.mark.parametrize("seed", POWER_UP_SEEDS)
def test_power_up_reaches_row_sequence(built, seed):
    log, _ = power_up(seed)
    assert parse_count(log, "failures") == 0, log
    lock = parse_figures(log, ["lock_cycle"])["lock_cycle"]
    assert 0 < lock <= LOCK_BOUND, log


def test_power_up_states_differ(built):
    states = {power_up(seed)[1] for seed in POWER_UP_SEEDS}
    assert len(states) >= len(POWER_UP_SEEDS) // 2, states


# CO-SIMULATION
def run_deck(deck):
    status, log = run(["ngspice", "-b", str(deck)], timeout=300)
    assert status == 0, log
    assert "d_cosim failed" not in log and "Cannot open" not in log, log
    figures = parse_figures(log, COSIM_FIGURES)
    assert figures["measures_failed"] == 0, log
    return figures, log


def check_row(figures, log):
    for name, (wanted, tolerance) in COSIM_EXPECTED.items():
        assert abs(figures[name] - wanted) <= tolerance, f"{name} = {figures[name]}\n{log}"
    assert 0 < figures["sleep_sel_ns"] < 5, log
    assert figures["sleep_pre_v"] < 0.1, log
    assert 0 < figures["sleep_loop_ns"] < 5, log


def test_cosim_deck(built):
    figures, log = run_deck(COSIM_DECK)
    check_row(figures, log)
    assert abs(figures["integrate_us"] - 10.0) <= 0.002, log
    assert abs(figures["clamp_width_us"] - 11.6) <= 0.002, log

    # en crosses mid-supply at 1.0505 us and the clock rises at 10 ns past each
    # 100 ns, so the wake phase starts at 1.31 us and ready follows 2.5 us later,
    # plus at most a few nanoseconds of bridge and load delay.
    assert 2.7595 < figures["ready_us"] < 2.7645, log
    assert figures["ready_us"] <= 3.0, log


def test_cosim_short_integrate_library(built, tmp_path):
    text = (ROOT / COSIM_DECK).read_text()
    assert f'simulation="{DEFAULT_LIBRARY}"' in text
    deck = tmp_path / "seq_cosim_short.sp"
    deck.write_text(text.replace(DEFAULT_LIBRARY, SHORT_LIBRARY))
    figures, log = run_deck(deck)
    check_row(figures, log)
    assert abs(figures["integrate_us"] - 2.0) <= 0.002, log
    assert abs(figures["clamp_width_us"] - 3.6) <= 0.002, log
