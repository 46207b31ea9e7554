"""Bench core_phase: the drawn core alone, biased from the bias block, trimmed with injection off, then injected
at its trimmed free-running frequency with a tone at the limiter's input; prints the phase between the ring's
tap and the copy path's output, where the bit is read.

Run by signoff as a command bench, in signoff/core.toml.
"""

import time as clock

from . import timing
from .bench import (SOLVER, TRIM_END, BenchError, Environment, PinDriver, bias_pins, core, core_loads, injection_on,
                    main, pin, report, search_trim)
from .locking import HORIZON, phase_lag
from .spice import Session

# a tone at the limiter's input of about what the preamplifier gives for 2 mV at the pins
LIMITER_LEVEL = 0.1
SETTLE = 0.4e-6
MEASURE = 0.4e-6
SAVES = ("v(ring_clk)", "v(xcore.tapp)", "v(xcore.tapn)", "v(xcore.copyp)", "v(xcore.copyn)", "v(fb)", "v(ref)")


def core_deck(env):
    return f"""* fumir core alone, tone at the limiter's input
.include {env.header}
.include {env.netlist}
{SOLVER}
vdd vdd 0 {env.vdd}
{bias_pins(env.vdd)}

* tone, its phase and level set through alter
vphase phase 0 pwl(0 0 1 0)
{pin("amplitude", 0.0)}
bsp tone_p 0 v = 0.9 + 0.5 * v(amplitude) * sin(2 * pi * v(phase))
bsn tone_n 0 v = 0.9 - 0.5 * v(amplitude) * sin(2 * pi * v(phase))
rtp tone_p pre_p 100
rtn tone_n pre_n 100

{core()}

* the receiver's loads on the core's outputs, without the top level's wire estimates
{core_loads(wired=())}
.tran 0.1n {HORIZON:g} 0 0.25n
.end
"""


def run():
    env = Environment(cells=("core",))
    session = Session(env.folder / "ngspice.log")
    path = env.folder / "core_phase.sp"
    path.write_text(core_deck(env))
    session.source(path)
    started = clock.time()

    result, windows = search_trim(session, env.vdd, "v(ring_clk)", saves=SAVES)
    f0 = result.frequency
    begin = max(session.now(), TRIM_END)
    session.command(f"alter @vphase[pwl] = [ {begin:.9e} 0 {begin + 1e-3:.9e} {f0 * 1e-3:.9e} ]")
    PinDriver(session, "amplitude", 0.0).set(begin, LIMITER_LEVEL)
    injection_on(session, env.vdd)
    session.stop_at(begin + SETTLE + MEASURE)
    session.command("resume")
    elapsed = clock.time() - started

    time = session.vector("time")
    ring_clk = session.vector("v(ring_clk)")
    tap = session.vector("v(xcore.tapp)") - session.vector("v(xcore.tapn)")
    copy = session.vector("v(xcore.copyp)") - session.vector("v(xcore.copyn)")
    start = begin + SETTLE
    edges = timing.crossings(time, ring_clk, env.vdd / 2)
    edges = edges[edges > start]
    if edges.size < 6:
        raise BenchError("ring stopped with injection on")
    ring_frequency = (edges.size - 1) / (edges[-1] - edges[0])
    if abs(ring_frequency - f0) > 0.1e6:
        raise BenchError(f"ring at {ring_frequency / 1e6:.3f} MHz did not lock to {f0 / 1e6:.3f} MHz")

    report("trim_code", result.code)
    report("f0_mhz", f0 / 1e6)
    report("trim_windows", windows)
    report("phase_f0_deg", phase_lag(time, tap, copy, 0.0, f0, start))
    report("output_phase_f0_deg", phase_lag(time, session.vector("v(fb)"), session.vector("v(ref)"), env.vdd / 2, f0,
                                            start))
    report("transient_seconds", elapsed)


if __name__ == "__main__":
    main(run)
