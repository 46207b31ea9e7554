import math
import time as clock

import numpy as np

from . import bench, inner, model
from .bench import (SOLVER, TRIM_END, BenchError, Environment, calibrate, core_variant, electrode, injection_on,
                    report, search_trim)
from .locking import HORIZON, Tone
from .spice import Session

LEVEL = 1e-3
TONES = (40e6, 60e6)
SETTLE = 0.15e-6
WINDOW = 0.2e-6
WIRED_NETS = ("pre_p", "pre_n", "ref", "fb", "copy_aux")
# the copy cell's injection pair as (gate, drain, held drain)
COPY_PAIR_DRAINS = (("inj_n", "xcopy_cp", "pair_p"), ("inj_p", "xcopy_cn", "pair_n"))


def injection_deck(env):
    moves = [inner.Move({"g": gate, "d": drain}, "d", held) for gate, drain, held in COPY_PAIR_DRAINS]
    return f"""* fumir injection bench
{env.includes(())}

vdd vdd 0 dc {env.vdd}
{bench.bias_pins(env.vdd)}

vphase phase 0 pwl(0 0)
vamplitude amplitude 0 pwl(0 0)
{electrode()}

xpreamp inp inn pre_p pre_n nb_preamp vdd 0 preamp

* core with the copy cell's injection pair on held drains
* that pair is the ring's twin on the same limiter output and tail bias; its drains are held at stage 1's
* common mode, as the model's block run holds the ring's pair at the copy node's, so the sensing sources
* carry the injected current without a swing on the drains
{core_variant(env, "core_held", ("inj_p", "inj_n") + model.RING_NETS, moves)}
bhold hold 0 v = (v(xring_s1p) + v(xring_s1n)) / 2
vsense_p hold pair_p dc 0
vsense_n hold pair_n dc 0

* receiver loads and estimated wire load, as in fumir_rx
{bench.core_loads(WIRED_NETS)}

.save v(ring_clk) v(pre_p) v(pre_n) v(inj_p) v(inj_n) v(phase) i(vsense_p) i(vsense_n)
{SOLVER}
.tran 0.1n {HORIZON:g} 0 0.25n
.end
"""


def least_peak(time, value, frequency, start, stop):
    """Least peak of either sign over each whole period from start to stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    periods = int(math.floor((stop - start) * frequency + 1e-6))
    if periods < 1 or not time[0] <= start or stop > time[-1] * (1 + 1e-12):
        raise BenchError(f"window {start:.4g} to {stop:.4g} s holds no whole period inside the record")
    peaks = []
    for index in range(periods):
        inside = (time >= start + index / frequency) & (time < start + (index + 1) / frequency)
        if np.count_nonzero(inside) < 8:
            raise BenchError(f"{np.count_nonzero(inside)} samples in a period at {frequency / 1e6:g} MHz")
        peaks += [value[inside].max(), -value[inside].min()]
    return float(min(peaks))


def adler_half_range(isf1, current):
    """One-sided lock range in Hz of a ring with first-harmonic sensitivity isf1 (rad/C) under a current
    fundamental (A)."""
    # -isf1 sin(w t + psi) times current cos(w t) averages over a period to -(isf1 current / 2) sin(psi),
    # a half range of isf1 current / 2 in rad/s
    return isf1 * current / (4 * math.pi)


def injected_current(parameters, frequency, level):
    """Fundamental of the fitted injector's current for a tone of `level` peak at the pins."""
    injector = parameters.injector
    drive = model.limiter_drive(parameters.preamp, frequency, level)
    current = model.injector_fundamental(frequency, drive, injector["current"], injector["transconductance"],
                                         injector["bandwidth"])
    return float(drive), float(np.squeeze(current))


def measure_tone(session, tone, frequency, begin):
    """Run one tone from begin; peak and fundamental at the pair's gates and the pair's current fundamental."""
    tone.set(begin, frequency, LEVEL)
    window = math.ceil(WINDOW * frequency) / frequency
    stop = begin + SETTLE + window
    session.stop_at(stop)
    session.command("resume")
    stop = session.now()
    start = stop - window

    time = session.vector("time")
    cycles = session.vector("v(phase)")
    gates = session.vector("v(inj_p)") - session.vector("v(inj_n)")
    limiter_input = session.vector("v(pre_p)") - session.vector("v(pre_n)")
    current = (session.vector("i(vsense_n)") - session.vector("i(vsense_p)")) / 2
    return {
        "peak": least_peak(time, gates, frequency, start, stop),
        "signal": abs(model.fundamental(time, gates, frequency, start, stop, phase=cycles)),
        "limiter_input": abs(model.fundamental(time, limiter_input, frequency, start, stop, phase=cycles)),
        "current": abs(model.fundamental(time, current, frequency, start, stop, phase=cycles)),
    }


def run():
    started = clock.time()
    env = Environment()
    session = Session(env.folder / "ngspice.log")
    gain = calibrate(session, env)
    path = env.folder / "injection.sp"
    path.write_text(injection_deck(env))
    session.source(path)
    # the tone is on through the trim, so the couplings have settled when inj_en lets it through
    tone = Tone(session, gain)
    tone.set(0.0, TONES[0], LEVEL)

    result, windows = search_trim(session, env.vdd, "v(ring_clk)")
    injection_on(session, env.vdd)
    f0 = result.frequency
    figures = {}
    for frequency in TONES:
        figures[frequency] = measure_tone(session, tone, frequency, max(session.now(), TRIM_END))
    transistor_seconds = clock.time() - started

    report("injection_signal_mv", min(figure["peak"] for figure in figures.values()) * 1e3)
    report("injection_current_ua", min(figure["current"] for figure in figures.values()) * 1e6)
    for frequency, figure in figures.items():
        name = f"{frequency / 1e6:g}mhz"
        report(f"peak_{name}_mv", figure["peak"] * 1e3)
        report(f"signal_{name}_mv", figure["signal"] * 1e3)
        report(f"current_{name}_ua", figure["current"] * 1e6)
        report(f"limiter_input_{name}_mv", figure["limiter_input"] * 1e3)
    report("trim_code", result.code)
    report("f0_mhz", f0 / 1e6)
    report("trim_residual_mhz", result.residual / 1e6)
    report("trim_windows", windows)
    report("transistor_seconds", transistor_seconds)

    # the model's injection strength, from its own block runs at the trimmed code
    # the paths' delays are left out, because the injection strength does not use them
    parameters, model_figures = model.extract(session, env, result.code, f0, paths=False)
    for name, value in model_figures.items():
        report(name, value)
    drive, current = injected_current(parameters, f0, model.LEVEL)
    report("model_drive_mv", drive * 1e3)
    report("model_injected_ua", current * 1e6)
    report("injection_strength_mhz", adler_half_range(parameters.ring["isf1"], current) / 1e6)
    report("bench_seconds", clock.time() - started)
    session.close()


def main():
    bench.main(run)


if __name__ == "__main__":
    main()
