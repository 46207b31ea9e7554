"""Trim search bench: the SystemVerilog search in Icarus, through d_cosim, around the ring model."""

import os
import pathlib
import resource
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from . import timing
from .icarus import BENCHES, ROOT, RTL, IcarusError, compile_sources, figures, simulate as simulate_icarus
from .spice import FAULTS

MODEL = ROOT / "build" / "model"
OSDI = ("ring.osdi", "injector.osdi")

VDD = 1.8
TARGET = 50e6
RESIDUAL = 0.7e6
TONE = 60e6
TONE_PEAK = 0.09
# one-sided lock range inside the 13 to 20 MHz budget, from the injector's 10 uA limited square
LOCK_RANGE = 15e6
INJECTION = 10e-6
CODES = 32
RELEASE = 2e-6
SEARCH = 50e-6
LOCK_SETTLE = 1e-6
LOCK_MEASURE = 3e-6
STOP = RELEASE + SEARCH + LOCK_SETTLE + LOCK_MEASURE
STEP = 0.5e-9
CODE_SETTLE = 1e-6
FREE_RUN_TOLERANCE = 0.2e6
LOCK_TOLERANCE = 0.05e6
COLUMNS = ("time", "t4", "t3", "t2", "t1", "t0", "inj_en", "done", "pinned", "ring")


class BenchError(RuntimeError):
    pass


def linear(start_mhz, step_mhz):
    return tuple((start_mhz + step_mhz * code) * 1e6 for code in range(CODES))


CASES = {
    "nominal": linear(30.2, 1.25),
    "steep": linear(21.3, 1.9),
    "shallow": linear(38.5, 0.6),
    "curved": tuple((30 + 1.6 * code - 0.012 * code * code) * 1e6 for code in range(CODES)),
    "slow_offset": linear(22.35, 1.25),
    "fast_offset": linear(41.3, 1.25),
    "zero_within_residual": linear(50.3, 1.0),
    "top_within_residual": linear(18.6, 1.0),
    "all_above": linear(55.0, 1.0),
    "all_below": linear(10.0, 1.0),
    # not monotonic: bit 4 1.55 MHz weak, so code 16 runs 0.55 MHz slower than code 15, which is nearest
    "msb_dip": tuple((35.1 + code - (1.55 if code >= 16 else 0)) * 1e6 for code in range(CODES)),
}

# cases that the search may end on another code than the nearest, within the residual; every other check counts
LISTED_MISSES = {
    "msb_dip": "code 16 reads below the target, so the search keeps bit 4 and never times code 15",
}


def nearest_code(table, target=TARGET):
    errors = [abs(frequency - target) for frequency in table]
    return errors.index(min(errors))


def expected_pinned(table, target=TARGET, limit=RESIDUAL):
    code = nearest_code(table, target)
    return (code == 0 and table[0] - target > limit) or (code == len(table) - 1 and target - table[-1] > limit)


def first_harmonic_sensitivity(lock_range=LOCK_RANGE, current=INJECTION):
    """isf1 of the ring model in rad/C: Adler's wL is isf1 times half the square wave's fundamental, 4/pi I."""
    return 2 * 2 * np.pi * lock_range / (4 / np.pi * current)


def deck(table, vvp, record):
    points = ", ".join(f"{code}, {frequency / 1e6:.4f}" for code, frequency in enumerate(table))
    osdi = " ".join(str(MODEL / name) for name in OSDI)
    return f"""* trim search around the ring model
.model ring ring_model
.model injector injector_model

vclk clk_drive 0 pulse(0 {VDD} 100n 0.5n 0.5n 99.5n 200n)
rclk clk_drive clk 50
vreset reset_drive 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 0.5e-9:.6e} {VDD})
rreset reset_drive reset_n 1k

vtonep tonep 0 sin(0.9 {TONE_PEAK / 2:g} {TONE:g})
vtonen tonen 0 sin(0.9 {-TONE_PEAK / 2:g} {TONE:g})
ninjector tonep tonen inj_en injp injn injector current={INJECTION:g} vdd={VDD:g}
nring injp injn tune outp outn ring isf1={first_harmonic_sensitivity():.6e}

* code to free-running frequency in MHz
btune tune 0 v = pwl((v(t4) * 16 + v(t3) * 8 + v(t2) * 4 + v(t1) * 2 + v(t0)) / {VDD}, {points})

aclock [clk reset_n] [dclk dreset] pin_bridge
aring [%vd(outp outn)] [dring] ring_bridge
asearch [dclk dreset dring] [d4 d3 d2 d1 d0 dinj ddone dpinned] search
adac [d4 d3 d2 d1 d0 dinj ddone dpinned] [t4 t3 t2 t1 t0 inj_en done pinned] pin_driver
.model pin_bridge adc_bridge in_low={VDD / 2} in_high={VDD / 2}
.model ring_bridge adc_bridge in_low=0 in_high=0
.model search d_cosim simulation="ivlng" sim_args=["{vvp}"]
.model pin_driver dac_bridge out_low=0 out_high={VDD} t_rise=0.5n t_fall=0.5n

.control
set num_threads=1
pre_osdi {osdi}
tran {STEP:g} {STOP:.6e} 0 {STEP:g}
let ring = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata {record} v(t4) v(t3) v(t2) v(t1) v(t0) v(inj_en) v(done) v(pinned) ring
.endc
.end
"""


def read_record(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is garbled: {error}") from None
    if data.shape[1] != len(COLUMNS) or data.shape[0] < 1000:
        raise BenchError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    # event-driven steps repeat a time point; the last value at each time is kept
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    if np.any(np.diff(data[:, 0]) < 0):
        raise BenchError(f"{path} goes back in time")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def mean_frequency(time, value, start, stop):
    """Rising zero crossings from start to stop, over the whole periods between the first and the last."""
    edges = timing.crossings(time, value, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise BenchError(f"{edges.size} ring edges from {start * 1e6:.2f} to {stop * 1e6:.2f} us")
    return (edges.size - 1) / (edges[-1] - edges[0])


def codes(record):
    high = [record[f"t{bit}"] > VDD / 2 for bit in range(5)]
    return sum(level.astype(int) << bit for bit, level in enumerate(high))


@dataclass
class Outcome:
    code: int
    pinned: bool
    done_at: float
    early_injection: bool
    injection_at_end: bool
    free_run_error: float
    final_frequency: float


def analyse(record, table):
    time = record["time"]
    done = record["done"] > VDD / 2
    if not done.any():
        raise BenchError("done never rose")
    first = int(np.argmax(done))
    if not done[first:].all():
        raise BenchError("done fell after it rose")
    done_at = float(time[first])
    code = codes(record)
    if np.any(code[first:] != code[-1]):
        raise BenchError("the code moved after done")

    # free-running frequency at each code held long enough, before done
    changes = np.nonzero(np.diff(code[:first]))[0] + 1
    starts = np.concatenate(([np.searchsorted(time, RELEASE)], changes))
    ends = np.concatenate((changes, [first]))
    worst = 0.0
    for start, end in zip(starts, ends):
        begin, finish = time[start] + CODE_SETTLE, time[end - 1]
        if finish - begin < 1e-6:
            continue
        measured = mean_frequency(time, record["ring"], begin, finish)
        worst = max(worst, abs(measured - table[code[start]]))

    final_frequency = mean_frequency(time, record["ring"], time[-1] - LOCK_MEASURE, time[-1])
    return Outcome(
        code=int(code[-1]),
        pinned=bool(record["pinned"][-1] > VDD / 2),
        done_at=done_at,
        early_injection=bool(np.any(record["inj_en"][:first] > VDD / 2)),
        injection_at_end=bool(record["inj_en"][-1] > VDD / 2),
        free_run_error=worst,
        final_frequency=final_frequency,
    )


def judge(name, table, outcome):
    """Failures of one case, as short phrases."""
    failures = []
    nearest = nearest_code(table)
    pinned = expected_pinned(table)
    if outcome.code != nearest:
        failures.append(f"code {outcome.code}, nearest {nearest}")
    if outcome.pinned != pinned:
        failures.append(f"pinned {int(outcome.pinned)}, expected {int(pinned)}")
    if outcome.done_at - RELEASE > SEARCH:
        failures.append(f"done {(outcome.done_at - RELEASE) * 1e6:.1f} us after reset")
    if outcome.early_injection:
        failures.append("inj_en high before done")
    if not outcome.injection_at_end:
        failures.append("inj_en low after done")
    if outcome.free_run_error > FREE_RUN_TOLERANCE:
        failures.append(f"free-running frequency off its table by {outcome.free_run_error / 1e6:.3f} MHz")
    if not pinned and abs(outcome.final_frequency - TONE) > LOCK_TOLERANCE:
        failures.append(f"ring at {outcome.final_frequency / 1e6:.3f} MHz after done, not locked")
    return failures


def listed_miss(name, table, outcome, problems):
    """The problems that count, once a listed case's miss of the nearest code within the residual is set aside."""
    if name not in LISTED_MISSES or outcome.code == nearest_code(table):
        return problems, False
    if abs(table[outcome.code] - TARGET) > RESIDUAL:
        return problems, False
    counted = [problem for problem in problems if not problem.startswith(f"code {outcome.code}, nearest ")]
    return counted, True


def behavioural(folder):
    """The Icarus testbench over synthetic tables; returns its count of failed cases."""
    vvp = compile_sources([RTL, BENCHES / "trim_search_tb.sv"], folder / "trim_search_tb.vvp", top="trim_search_tb",
                          log=folder / "iverilog_behavioural.log")
    text = simulate_icarus(vvp, log=folder / "vvp_behavioural.log")
    found = figures(text, ("behavioural_cases", "behavioural_listed_misses", "behavioural_failures"))
    for line in text.splitlines():
        if line.startswith("case ") and ("FAIL" in line or "listed miss" in line):
            print("behavioural " + line)
    print(f"behavioural_cases = {found['behavioural_cases']}")
    print(f"behavioural_listed_misses = {found['behavioural_listed_misses']}")
    print(f"behavioural_failures = {found['behavioural_failures']}", flush=True)
    return found["behavioural_failures"]


def simulate(folder, name, table, vvp):
    case = folder / name
    case.mkdir(exist_ok=True)
    record = case / "record.txt"
    record.unlink(missing_ok=True)
    path = case / "case.sp"
    # ngspice lowers the case of the model line, sim_args too, so the vvp file is named from the case folder
    relative = os.path.relpath(vvp, case)
    if relative != relative.lower():
        raise BenchError(f"{relative} holds capitals, which ngspice's d_cosim would not find")
    path.write_text(deck(table, relative, record))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=case, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (case / "ngspice.log").write_text(log)
    faults = [line for line in log.splitlines() if FAULTS.search(line)]
    if result.returncode != 0 or faults:
        raise BenchError(f"ngspice failed in case {name}: " + "; ".join(faults[:3] or [f"exit {result.returncode}"]))
    return read_record(record)


def run():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or "")
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise BenchError("not run by signoff: SIGNOFF_DIR unset or missing")
    missing = [str(MODEL / name) for name in OSDI if not (MODEL / name).is_file()]
    if missing:
        raise BenchError("ring model not compiled (make model): " + ", ".join(missing))

    failures = behavioural(folder)
    vvp = compile_sources([RTL, BENCHES / "trim_cosim.sv"], folder / "trim_cosim.vvp", top="trim_cosim",
                          log=folder / "iverilog.log")
    slowest = 0.0
    misses = 0
    for name, table in CASES.items():
        outcome = analyse(simulate(folder, name, table, vvp), table)
        problems, missed = listed_miss(name, table, outcome, judge(name, table, outcome))
        # a passing case keeps its deck, a failing one or a listed miss its waveforms too
        if not problems and not missed:
            (folder / name / "record.txt").unlink()
        failures += len(problems)
        misses += missed
        slowest = max(slowest, outcome.done_at - RELEASE)
        if problems:
            verdict = "FAIL: " + ", ".join(problems)
        elif missed:
            residual = abs(table[outcome.code] - TARGET)
            verdict = f"listed miss, {residual / 1e6:.2f} MHz from the target: {LISTED_MISSES[name]}"
        else:
            verdict = "pass"
        print(f"case {name}: code {outcome.code} (nearest {nearest_code(table)}), pinned {int(outcome.pinned)}, "
              f"done {(outcome.done_at - RELEASE) * 1e6:.2f} us after reset, free-running error "
              f"{outcome.free_run_error / 1e6:.3f} MHz, {outcome.final_frequency / 1e6:.3f} MHz after done, {verdict}",
              flush=True)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cases = {len(CASES)}")
    print(f"listed_misses = {misses}")
    print(f"search_us = {slowest * 1e6:.3f}")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"failures = {failures}", flush=True)


def main():
    try:
        run()
    except (BenchError, IcarusError, timing.TimingError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
