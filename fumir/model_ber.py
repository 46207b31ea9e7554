"""Error-rate record on the model: 10,000 bits of PRBS9 at 0.7 mV peak with the preamplifier's noise from .noise."""

import argparse
import os
import time as clock

import numpy as np

from . import decide, lock, model, noise, source
from .bench import BenchError, Environment, fail, report, search_trim
from .spice import Session, SpiceError
from .timing import TimingError

LEVEL = 0.7e-3
BITS = 10_000
PREAMBLE = (1, 0, 1, 0)
LEAD_IN = 1e-6
MAX_STEP = 0.5e-9
NOISE_SEED = 1
NOISE_POINTS = (10e6, 40e6, 60e6, 100e6, 200e6)
FILTER_STOP = 1e-6
FILTER_STEP = 10e-9


def prbs9(count, seed=0b111111111):
    """Bits of x^9 + x^5 + 1, a[n+9] = a[n+5] xor a[n], first nine bits from the seed (MSB first)."""
    if not 0 < seed < 512:
        raise ValueError("a PRBS9 seed is nine bits and not all zero")
    bits = [(seed >> (8 - i)) & 1 for i in range(9)]
    while len(bits) < count:
        n = len(bits) - 9
        bits.append(bits[n + 5] ^ bits[n])
    return bits[:count]


def filter_deck(env):
    """det_filter driven on both UP inputs by a vdd step, the DN side held low."""
    return f"""* fumir detector filter step response
{env.includes(())}

vdd vdd 0 dc {env.vdd}
vstep drive 0 pwl(0 0 {FILTER_STEP:g} 0 {FILTER_STEP + 1e-12:g} {env.vdd})
xfilter drive drive 0 0 fp fn vdd 0 det_filter

.save v(fp)
.tran 0.01n {FILTER_STEP + FILTER_STOP:g} 0 0.05n
.end
"""


def step_response(session, env):
    """Unit step response of the filter from its UP inputs to fp, from the instant of the step."""
    path = env.folder / "filter.sp"
    path.write_text(filter_deck(env))
    session.source(path)
    session.command("run")
    time = session.vector("time")
    fp = session.vector("v(fp)") / env.vdd
    after = time > FILTER_STEP
    if abs(fp[-1] - 1) > decide.SETTLED or abs(fp[time < FILTER_STEP]).max() > decide.SETTLED:
        raise BenchError(f"det_filter step response goes from {fp[0]:.4g} to {fp[-1]:.4g} of the step, not 0 to 1")
    step_time = np.concatenate(([0.0], time[after] - FILTER_STEP))
    return step_time, np.concatenate(([0.0], fp[after]))


def trim(session, env):
    """The transistor ring's trim search, as in the lock bench, with injection off."""
    path = env.folder / "trim.sp"
    path.write_text(lock.lock_deck(env))
    session.source(path)
    result, _ = search_trim(session, env.vdd, "v(ring_clk)")
    return result


def record_deck(env, parameters, phase, noise_file, stop, level=LEVEL, max_step=MAX_STEP):
    preamp = {key: parameters.preamp[key] for key in ("gain", "highpass", "pole1", "pole2", "supply_gain",
                                                      "input_resistance", "input_capacitance", "input_bias",
                                                      "common")}
    return f"""* fumir model error-rate record
vdd vdd 0 dc {env.vdd}
vinj_en inj_en 0 dc {env.vdd}
vtune tune 0 dc {parameters.tune / 1e6:.9g}

* pins
vphase phase 0 {source.pwl(phase)}
* ngspice's pwl looks up its points from the first on every step, so the noise record of two million
* points is read by the xspice filesource, which steps through the same piecewise-linear data in order
anoise %vd([noise 0]) noise_record
.model noise_record filesource (file="{noise_file}" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)
bsp inp 0 v = 0.5 * ({level:.9g} * sin(2 * pi * v(phase)) + v(noise))
bsn inn 0 v = -0.5 * ({level:.9g} * sin(2 * pi * v(phase)) + v(noise))

{model.instance("preamp", "inp inn pre_p pre_n vdd", "preamp", preamp)}
{model.instance("injector", "pre_p pre_n inj_en injp injn", "injector", parameters.injector)}
{model.instance("ring", "injp injn tune ringp ringn", "ring", parameters.ring)}
{model.instance("copy", "injp injn copyp copyn", "copy", parameters.copy)}
.model preamp preamp_model
.model injector injector_model
.model ring ring_model
.model copy copy_model

.save v(ringp) v(ringn) v(copyp) v(copyn)
.tran 0.1n {stop:.9e} 0 {max_step:g}
.end
"""


def run(level=LEVEL, bit_count=BITS, max_step=MAX_STEP, noisy=True):
    env = Environment()
    session = Session(env.folder / "ngspice.log")
    model.load_models(session)
    started = clock.process_time()

    # input noise of the preamplifier
    frequency, density, resistor_share, resistors = noise.measure(session, env)
    in_band = noise.band_density(frequency, density)
    np.savetxt(env.folder / "noise_density.csv", np.column_stack([frequency / 1e6, density * 1e9]), fmt="%.6g",
               delimiter=",", header="frequency_mhz,density_nv", comments="")
    print(f"note: the input noise is an estimate from .noise on the preamplifier, {in_band * 1e9:.3f} nV/sqrt(Hz) "
          f"at the pins from {noise.DENSITY_BAND[0] / 1e6:g} to {noise.DENSITY_BAND[1] / 1e6:g} MHz", flush=True)

    # detector filter, trim and model parameters from block runs
    step_time, step = step_response(session, env)
    trimmed = trim(session, env)
    parameters, figures = model.extract(session, env, trimmed.code, trimmed.frequency)

    bits = prbs9(bit_count)
    first_bit_start = LEAD_IN + len(PREAMBLE) * source.BIT_TIME
    stop = first_bit_start + bit_count * source.BIT_TIME + 2e-9
    phase = source.phase_points(list(PREAMBLE) + bits, LEAD_IN, lead_in=source.TONES[1])
    noise_time, noise_values = noise.record((frequency, density), stop, NOISE_SEED)
    noise_file = env.folder / "noise_record.txt"
    if not noisy:
        noise_values = np.zeros_like(noise_values)
    noise.write_source(noise_file, noise_time, noise_values)

    # the block runs' vectors are dropped, because the record's take about 150 MB
    session.command("destroy all")
    path = env.folder / "record.sp"
    path.write_text(record_deck(env, parameters, phase, noise_file, stop, level, max_step))
    session.source(path)
    record_started = clock.process_time()
    session.command("run")
    record_cpu = clock.process_time() - record_started

    time = session.vector("time")
    if time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"transient ended at {time[-1]:.4g} s, before {stop:.4g} s")
    ring = session.vector("v(ringp)") - session.vector("v(ringn)")
    copy = model.shifted_copy(time, session.vector("v(copyp)") - session.vector("v(copyn)"), parameters.path)
    decided, difference = decide.decide(time, ring, copy, first_bit_start, bit_count, step_time, step, env.vdd)
    errors, margin = decide.errors_and_margin(decided, difference, bits)

    report("ber", errors / bit_count)
    report("bit_errors", errors)
    report("bits", bit_count)
    report("decision_margin_mv", margin * 1e3)
    signed = difference * (2 * np.asarray(bits) - 1)
    report("decision_mean_mv", float(np.mean(signed)) * 1e3)
    report("decision_sigma_mv", float(np.std(signed)) * 1e3)
    report("level_mv", level * 1e3)
    report("noise_density_nv", in_band * 1e9)
    for at in NOISE_POINTS:
        report(f"noise_density_{at / 1e6:g}mhz_nv", float(np.interp(at, frequency, density)) * 1e9)
    report("noise_record_nv", noise.band_density(*noise.one_sided_density(noise_values, noise_time[1])) * 1e9)
    report("noise_band_low_mhz", noise.SOURCE_BAND[0] / 1e6)
    report("noise_band_high_mhz", noise.SOURCE_BAND[1] / 1e6)
    report("noise_seed", NOISE_SEED)
    report("noise_on", int(noisy))
    report("poly_resistor_noise_pct", resistor_share * 100)
    report("poly_resistors", resistors)
    report("trim_code", trimmed.code)
    report("f0_mhz", trimmed.frequency / 1e6)
    for name, value in figures.items():
        report(name, value)
    report("largest_step_ns", float(np.diff(time).max()) * 1e9)
    report("time_points", time.size)
    report("record_cpu_seconds", record_cpu)
    report("cpu_seconds", clock.process_time() - started)
    session.close()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--level-mv", type=float, default=LEVEL * 1e3, help="peak differential amplitude at the pins")
    parser.add_argument("--bits", type=int, default=BITS, help="bits in the record")
    parser.add_argument("--max-step-ns", type=float, default=MAX_STEP * 1e9, help="largest time step of the record")
    parser.add_argument("--no-noise", action="store_true", help="the record without its noise source")
    args = parser.parse_args(argv)
    # the level curve sets this through `signoff sim --at level_mv=...`
    level_mv = float(os.environ.get("SIGNOFF_LEVEL_MV") or args.level_mv)
    if not level_mv > 0:
        parser.error("the level must be positive")
    if not 0 < args.max_step_ns <= MAX_STEP * 1e9:
        parser.error(f"the step is at most {MAX_STEP * 1e9:g} ns")
    try:
        run(level_mv * 1e-3, args.bits, args.max_step_ns * 1e-9, noisy=not args.no_noise)
    except (BenchError, SpiceError, TimingError, noise.NoiseError, decide.DecideError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
