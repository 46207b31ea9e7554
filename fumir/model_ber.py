"""Error-rate record on the model: 10,000 bits of PRBS9 at 0.7 mV peak with the preamplifier's noise from .noise.

Run by signoff as a command bench. The model's parameters, the input noise and the detector filter all come
from block runs at the bench's corner inside this command.
"""

import argparse
import time as clock

import numpy as np

from . import decide, model, noise, source
from .bench import ROOT, BenchError, Environment, fail, report
from .spice import Session, SpiceError

LEVEL = 0.7e-3
BITS = 10_000
PREAMBLE = (1, 0, 1, 0)
LEAD_IN = 1e-6
MAX_STEP = 0.5e-9
NOISE_SEED = 1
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


def record_deck(env, instances, phase, noise_file, stop):
    return f"""* fumir model error-rate record
{instances}

vdd vdd 0 dc {env.vdd}
vinj_en inj_en 0 dc {env.vdd}

* pins
vphase phase 0 {source.pwl(phase)}
* ngspice's pwl looks up its points from the first on every step, so the noise record of two million
* points is read by the xspice filesource, which steps through the same piecewise-linear data in order
anoise %vd([noise 0]) noise_record
.model noise_record filesource (file="{noise_file}" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)
bsp inp 0 v = 0.5 * ({LEVEL:g} * sin(2 * pi * v(phase)) + v(noise))
bsn inn 0 v = -0.5 * ({LEVEL:g} * sin(2 * pi * v(phase)) + v(noise))

.save v(ring_p) v(ring_n) v(copy_p) v(copy_n)
.tran 0.1n {stop:.9e} 0 {MAX_STEP:g}
.end
"""


def run(bit_count=BITS):
    env = Environment()
    session = Session(env.folder / "ngspice.log")
    started = clock.process_time()

    # input noise of the preamplifier
    frequency, density, resistor_share, resistors = noise.measure(session, env)
    in_band = noise.band_density(frequency, density)
    print(f"note: the noise is an estimate from .noise on the preamplifier at {env.vdd:g} V, "
          f"{in_band * 1e9:.3f} nV/sqrt(Hz) at the pins from {noise.DENSITY_BAND[0] / 1e6:g} to "
          f"{noise.DENSITY_BAND[1] / 1e6:g} MHz", flush=True)

    step_time, step = step_response(session, env)
    parameters = model.extract(session, env)

    bits = prbs9(bit_count)
    first_bit_start = LEAD_IN + len(PREAMBLE) * source.BIT_TIME
    stop = first_bit_start + bit_count * source.BIT_TIME + 2e-9
    phase = source.phase_points(list(PREAMBLE) + bits, LEAD_IN, lead_in=source.TONES[1])
    noise_time, noise_values = noise.record((frequency, density), stop, NOISE_SEED)
    noise_file = env.folder / "noise_record.txt"
    noise.write_source(noise_file, noise_time, noise_values)

    path = env.folder / "record.sp"
    path.write_text(record_deck(env, model.instances(parameters, env.vdd), phase, noise_file, stop))
    model.load(session)
    session.source(path)
    record_started = clock.process_time()
    session.command("run")
    record_cpu = clock.process_time() - record_started

    time = session.vector("time")
    if time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"transient ended at {time[-1]:.4g} s, before {stop:.4g} s")
    steps = np.diff(time)
    ring = session.vector("v(ring_p)") - session.vector("v(ring_n)")
    copy = session.vector("v(copy_p)") - session.vector("v(copy_n)")
    decided, difference = decide.decide(time, ring, copy, first_bit_start, bit_count, step_time, step, env.vdd)
    errors, margin = decide.errors_and_margin(decided, difference, bits)

    report("ber", errors / bit_count)
    report("bit_errors", errors)
    report("bits", bit_count)
    report("decision_margin_mv", margin * 1e3)
    report("level_mv", LEVEL * 1e3)
    report("noise_density_nv", in_band * 1e9)
    report("noise_record_nv", noise.band_density(*noise.one_sided_density(noise_values, noise_time[1])) * 1e9)
    report("noise_band_low_mhz", noise.SOURCE_BAND[0] / 1e6)
    report("noise_band_high_mhz", noise.SOURCE_BAND[1] / 1e6)
    report("noise_seed", NOISE_SEED)
    report("poly_resistor_noise_pct", resistor_share * 100)
    report("poly_resistors", resistors)
    for name, value in model.figures(parameters).items():
        report(name, value)
    report("largest_step_ns", float(steps.max()) * 1e9)
    report("time_points", time.size)
    report("record_cpu_seconds", record_cpu)
    report("cpu_seconds", clock.process_time() - started)
    session.close()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bits", type=int, default=BITS, help="bits in the record")
    args = parser.parse_args(argv)
    try:
        run(args.bits)
    except (BenchError, SpiceError, noise.NoiseError, decide.DecideError, model.ModelError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
