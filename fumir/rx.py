"""Receiver bench: trim with injection off, then a PRBS5 frame scored at the data pin.

Run by signoff as a command bench. One ngspice transient holds start-up, the trim search and the frame.
"""

import argparse

import numpy as np

from . import prbs, scoring, source, timing
from .bench import (SOLVER, TRIM_END, BenchError, Environment, calibrate, clock as clock_source, electrode, fail,
                    pin, report, supply, trim_pins, trim_then_run)
from .spice import Session, SpiceError

# the lead-in tone locks the ring in about 1 / (2 pi fL), some 10 ns, after inj_en rises; the preamble is not scored
FRAME_START = TRIM_END + 0.1e-6
SUPPLY_RESISTANCE = 0.2
# largest time step. The detector's reset loop lasts about 0.3 ns at ff, and at 0.25 ns ngspice stepped
# across it: at ff, 1.98 V, 0 C the same run folder read one bit wrong (decision margin -146 mV) at
# 0.25 ns and gave 0 errors with 160.6, 164.2 and 163.7 mV at 0.15, 0.1 and 0.05 ns (Design failures,
# Detector race made by the time step). 0.15 ns costs about 1.6 times the CPU of 0.25 ns.
MAX_STEP = 0.15e-9


def duty_cycle(time, value, level, start, stop):
    """Percentage of start to stop that value spends above level, with the waveform linear between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise timing.TimingError("time and value must be equal vectors of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise timing.TimingError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise timing.TimingError("time must increase")
    if not time[0] <= start < stop <= time[-1]:
        raise timing.TimingError(f"window {start:.4g} to {stop:.4g} s is not inside the record")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, value) - level
    t0, t1 = points[:-1], points[1:]
    v0, v1 = levels[:-1], levels[1:]
    high = np.where((v0 >= 0) & (v1 >= 0), t1 - t0, 0.0)

    # segments that cross the level count only their part above it
    crossing = (v0 >= 0) != (v1 >= 0)
    at = t0[crossing] + v0[crossing] * (t1[crossing] - t0[crossing]) / (v0[crossing] - v1[crossing])
    high[crossing] = np.where(v1[crossing] >= 0, t1[crossing] - at, at - t0[crossing])
    return 100.0 * float(np.sum(high)) / (stop - start)


def receiver_deck(env, phase, amplitude, stop, ripple):
    return f"""* fumir receiver bench
{env.includes()}

* supply, reference and pins
vsupply vsupply 0 {supply(env.vdd, ripple, FRAME_START, lead=env.ripple_lead)}
rsupply vsupply vdd {SUPPLY_RESISTANCE}
vref vref 0 dc {env.vdd}
iref vref ibias 10u
{trim_pins(env.vdd)}
{pin("inj_en", 0)}
{clock_source(env.vdd, FRAME_START)}

* electrode source
vphase phase 0 {source.pwl(phase)}
vamplitude amplitude 0 {source.pwl(amplitude)}
{electrode()}

xrx vdd 0 inp inn ibias trim4 trim3 trim2 trim1 trim0 inj_en clk data ring_clk fumir_rx
xload_data data 0 0 vdd vdd data_load sky130_fd_sc_hd__inv_1
xload_ring ring_clk 0 0 vdd vdd ring_load sky130_fd_sc_hd__inv_1

.save v(data) v(clk) v(ring_clk) v(inp) v(inn) v(xrx.fp) v(xrx.fn) v(xrx.ref) v(xrx.fb) i(vsupply)
{SOLVER}
.tran 0.1n {stop:.6e} 0 {MAX_STEP:g}
.end
"""


def run(level, ripple, lead_in=True):
    env = Environment()
    session = Session(env.folder / "ngspice.log")
    gain = calibrate(session, env)
    amplitudes = {bit: level / gain(tone) for bit, tone in source.TONES.items()}

    bits = prbs.frame()
    scored = bits[len(prbs.PREAMBLE):]
    first_scored = FRAME_START + len(prbs.PREAMBLE) * scoring.BIT_TIME
    instants = scoring.sample_instants(first_scored, len(scored))
    stop = instants[-1] + 2e-9
    phase = source.phase_points(bits, FRAME_START, lead_in=source.TONES[1] if lead_in else None)
    amplitude = source.amplitude_points(bits, FRAME_START, amplitudes, amplitudes[1] if lead_in else 0.0)

    path = env.folder / "receiver.sp"
    path.write_text(receiver_deck(env, phase, amplitude, stop, ripple))
    result, windows, elapsed = trim_then_run(session, path, env.vdd, stop)

    time = session.vector("time")
    decided = scoring.decide(scoring.sample(time, session.vector("v(data)"), instants), env.vdd)
    errors = scoring.bit_errors(decided, scored)
    middles = instants - scoring.BIT_TIME / 2
    fp = scoring.sample(time, session.vector("v(xrx.fp)"), middles)
    fn = scoring.sample(time, session.vector("v(xrx.fn)"), middles)

    window = (time >= FRAME_START) & (time <= stop)
    current = -session.vector("i(vsupply)")[window]
    average = np.trapezoid(current, time[window]) / (time[window][-1] - time[window][0])
    differential = session.vector("v(inp)") - session.vector("v(inn)")
    peaks = []
    for instant in instants:
        inside = (time > instant - 0.75 * scoring.BIT_TIME) & (time < instant - 0.25 * scoring.BIT_TIME)
        peaks.append(np.max(np.abs(differential[inside])))

    report("bit_errors", errors)
    report("bits", len(scored))
    report("decision_margin_mv", scoring.decision_margin(fp - fn, scored) * 1e3)
    report("filter_high_mv", float(np.mean(np.maximum(fp, fn))) * 1e3)
    report("filter_low_mv", float(np.mean(np.minimum(fp, fn))) * 1e3)
    report("kick_mv", timing.clock_kick(time, session.vector("v(clk)"), env.vdd / 2,
                                        [session.vector("v(xrx.fp)"), session.vector("v(xrx.fn)")],
                                        FRAME_START, stop) * 1e3)
    report("ref_duty_pct", duty_cycle(time, session.vector("v(xrx.ref)"), env.vdd / 2, FRAME_START, stop))
    report("fb_duty_pct", duty_cycle(time, session.vector("v(xrx.fb)"), env.vdd / 2, FRAME_START, stop))
    report("power_mw", (average + 10e-6) * env.vdd * 1e3)
    report("trim_code", result.code)
    report("f0_mhz", result.frequency / 1e6)
    report("trim_residual_mhz", result.residual / 1e6)
    report("trim_windows", windows)
    report("pin_mv", float(np.mean(peaks)) * 1e3)
    report("pin_spread_mv", float(np.max(peaks) - np.min(peaks)) * 1e3)
    if ripple:
        report("ripple_lead_ns", env.ripple_lead * 1e9)
    report("transient_seconds", elapsed)
    report("seconds_per_us", elapsed / (time[-1] * 1e6))
    write_frame(env.folder / "frame.csv", time, session, FRAME_START, stop)
    session.close()


def write_frame(path, time, session, start, stop, step=1e-9):
    """Filter outputs and data over the frame on a 1 ns grid, for the datasheet's curve."""
    grid = np.arange(start, stop, step)
    columns = [np.interp(grid, time, session.vector(name)) for name in ("v(xrx.fp)", "v(xrx.fn)", "v(data)", "v(clk)")]
    np.savetxt(path, np.column_stack([grid, *columns]), fmt="%.6e", delimiter=",",
               header="time_s,fp_v,fn_v,data_v,clk_v", comments="")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--level-mv", type=float, required=True, help="peak differential amplitude at the pins")
    parser.add_argument("--ripple", action="store_true", help="50 mV square ripple on vdd")
    parser.add_argument("--silent-lead-in", action="store_true", help="no tone before the frame")
    args = parser.parse_args(argv)
    try:
        run(args.level_mv * 1e-3, args.ripple, lead_in=not args.silent_lead_in)
    except (BenchError, SpiceError, scoring.ScoreError, timing.TimingError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
