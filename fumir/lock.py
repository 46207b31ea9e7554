"""Lock bench: trim, then the edges of the lock range by bisection, on the path from the pins to both d2s,
then the same search on the model, whose parameters come from block runs of the same netlist.

Run by signoff as a command bench. Each search is one transient whose source frequency and level move at each
step while the carrier phase stays continuous.
"""

import time as clock

from . import bench, model
from .bench import (SOLVER, TRIM_END, BenchError, Environment, calibrate, electrode, injection_on, report,
                    search_trim)
from .locking import HORIZON, Steps, Tone, smaller_side
from .spice import Session

LEVELS = (2e-3, 1e-3)
WIRED_NETS = ("pre_p", "pre_n", "ref", "fb", "copy_aux")
# datasheet curves: extra transistor tones at 2 mV, model levels and the model's phase sweep
ANGLE_OFFSETS = (4e6, -4e6, 8e6, -8e6)
CURVE_LEVELS = (0.5e-3, 0.7e-3, 1.5e-3, 3e-3, 4e-3)
SWEEP_OFFSETS = tuple(offset * 1e6 for offset in range(-15, 16))


def lock_deck(env):
    return f"""* fumir lock bench
{env.includes(())}

vdd vdd 0 dc {env.vdd}
{bench.bias_pins(env.vdd)}

vphase phase 0 pwl(0 0 {HORIZON:g} {60e6 * HORIZON:.9e})
vamplitude amplitude 0 pwl(0 0)
{electrode()}

xpreamp inp inn pre_p pre_n nb_preamp vdd 0 preamp
{bench.core()}

* receiver loads and estimated wire load, as in fumir_rx
{bench.core_loads(WIRED_NETS)}

.save v(ring_clk) v(fb) v(ref)
{SOLVER}
.tran 0.1n {HORIZON:g} 0 0.25n
.end
"""


def transistor_signals(session):
    return session.vector("time"), session.vector("v(ring_clk)"), session.vector("v(fb)"), session.vector("v(ref)")


def offset_name(offset):
    return f"{'above' if offset > 0 else 'below'}_{abs(offset) / 1e6:g}mhz"


def curve_rows(f0, transistor_ranges, model_ranges):
    """Rows of lock_curves.csv: each level's sides and smaller side, model and transistors, in MHz."""
    rows = [("level_mv", "model_lower_mhz", "model_upper_mhz", "model_range_mhz", "transistor_lower_mhz",
             "transistor_upper_mhz", "transistor_range_mhz")]
    for level in sorted(set(model_ranges) | set(transistor_ranges)):
        row = [f"{level * 1e3:g}"]
        for ranges in (model_ranges, transistor_ranges):
            if level in ranges:
                lower, upper = ranges[level]
                row += [f"{(f0 - lower) / 1e6:.4f}", f"{(upper - f0) / 1e6:.4f}",
                        f"{smaller_side(f0, lower, upper) / 1e6:.4f}"]
            else:
                row += ["", "", ""]
        rows.append(tuple(row))
    return rows


def angle_rows(f0, circuit, steps):
    """Rows of adler.csv for one circuit; steps are (tone, locked, lag)."""
    return [(circuit, f"{tone / 1e6:.4f}", f"{(tone - f0) / 1e6:.4f}", str(int(locked)),
             "" if lag is None else f"{lag:.3f}") for tone, locked, lag in steps]


def write_csv(path, rows):
    path.write_text("".join(",".join(row) + "\n" for row in rows))


def lock_range_errors(model_range, transistor_range):
    """Absolute and signed error of the model's one-sided lock range, or of one of its sides, against the
    transistors', in percent."""
    if not transistor_range > 0:
        raise BenchError(f"transistor lock range {transistor_range / 1e6:.3f} MHz leaves no error to judge")
    signed = 100 * (model_range - transistor_range) / transistor_range
    return abs(signed), signed


def run():
    env = Environment()
    session = Session(env.folder / "ngspice.log")
    model.load_models(session)
    # the bisection reaches f0 minus FAR, and a weak ring can still be locked there
    gain = calibrate(session, env, frequencies=(10e6, 90e6, 81))
    path = env.folder / "lock.sp"
    path.write_text(lock_deck(env))
    session.source(path)
    tone = Tone(session, gain)
    tone.set(0.0, 60e6, LEVELS[0])
    started = clock.time()

    result, windows = search_trim(session, env.vdd, "v(ring_clk)")
    injection_on(session, env.vdd)
    session.stop_at(max(session.now(), TRIM_END) + 0.2e-6)
    session.command("resume")
    f0 = result.frequency
    bench = Steps(session, tone, transistor_signals, env.vdd / 2)

    locked, offset = bench.step(f0, LEVELS[0])
    if not locked:
        raise BenchError("no lock at the free-running frequency")
    adler_60 = bench.step(60e6, LEVELS[0])
    adler_40 = bench.step(40e6, LEVELS[0])
    ranges = {}
    brackets = []
    for level in LEVELS:
        upper = bench.edge(f0, +1, level)
        lower = bench.edge(f0, -1, level)
        ranges[level] = (f0 - lower[0], f0 + upper[0])
        brackets += [upper, lower]
    elapsed = clock.time() - started
    per_us = elapsed / (session.now() * 1e6)

    # after the search, so that its figures keep their history
    angles = [(f0, True, offset), (60e6, *adler_60), (40e6, *adler_40)]
    for offset_from_f0 in ANGLE_OFFSETS:
        angles.append((f0 + offset_from_f0, *bench.step(f0 + offset_from_f0, LEVELS[0])))

    lower, upper = ranges[LEVELS[0]]
    report("lock_range_mhz", smaller_side(f0, lower, upper) / 1e6)
    report("lock_upper_mhz", (upper - f0) / 1e6)
    report("lock_lower_mhz", (f0 - lower) / 1e6)
    lower, upper = ranges[LEVELS[1]]
    report("lock_range_1mv_mhz", smaller_side(f0, lower, upper) / 1e6)
    report("phase_offset_deg", offset)
    for name, (locked, lag) in (("60mhz", adler_60), ("40mhz", adler_40)):
        report(f"locked_{name}", int(locked))
        if locked:
            report(f"lag_{name}_deg", lag)
    for tone, locked, lag in angles[3:]:
        name = offset_name(tone - f0)
        report(f"locked_{name}", int(locked))
        if locked:
            report(f"lag_{name}_deg", lag)
    report("trim_code", result.code)
    report("f0_mhz", f0 / 1e6)
    report("trim_residual_mhz", result.residual / 1e6)
    report("trim_windows", windows)
    report("bisection_step_mhz", max(outside - inside for inside, outside in brackets) / 1e6)
    report("transient_seconds", elapsed)
    report("seconds_per_us", per_us)

    # the model, its parameters from block runs of this netlist at the trimmed code
    parameters, figures = model.extract(session, env, result.code, f0)
    for name, value in figures.items():
        report(name, value)
    model_ranges, steps = model.lock_search(session, env, gain, parameters, LEVELS + CURVE_LEVELS,
                                            [f0 + offset_from_f0 for offset_from_f0 in SWEEP_OFFSETS])
    transistor_range = smaller_side(f0, *ranges[LEVELS[0]])
    lower, upper = model_ranges[LEVELS[0]]
    model_range = smaller_side(f0, lower, upper)
    error, signed = lock_range_errors(model_range, transistor_range)
    report("lock_range_model_mhz", model_range / 1e6)
    report("lock_range_error_pct", error)
    report("lock_range_signed_error_pct", signed)
    report("model_upper_mhz", (upper - f0) / 1e6)
    report("model_lower_mhz", (f0 - lower) / 1e6)
    transistor_lower, transistor_upper = ranges[LEVELS[0]]
    report("model_upper_error_pct", lock_range_errors(upper - f0, transistor_upper - f0)[0])
    report("model_lower_error_pct", lock_range_errors(f0 - lower, f0 - transistor_lower)[0])
    lower, upper = model_ranges[LEVELS[1]]
    report("model_range_1mv_mhz", smaller_side(f0, lower, upper) / 1e6)
    report("model_phase_offset_deg", steps["offset"])
    for name, transistors in (("60mhz", adler_60), ("40mhz", adler_40)):
        locked, lag = steps[name]
        report(f"model_locked_{name}", int(locked))
        if locked:
            report(f"model_lag_{name}_deg", lag)
        # an angle that either circuit lacks leaves its row without a figure, which fails it
        if locked and transistors[0]:
            report(f"model_angle_{name}_error_deg", abs(lag - transistors[1]))
    report("model_seconds", steps["seconds"])
    write_csv(env.folder / "lock_curves.csv", curve_rows(f0, ranges, model_ranges))
    write_csv(env.folder / "adler.csv", [("circuit", "tone_mhz", "offset_mhz", "locked", "lag_deg")]
              + angle_rows(f0, "transistors", angles) + angle_rows(f0, "model", steps["sweep"]))
    session.close()


def main():
    bench.main(run)


if __name__ == "__main__":
    main()
