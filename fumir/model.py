"""Verilog-A model of the receiver's front end: block runs that set its parameters, its deck and its lock search."""

import json
import math
import time as clock

import numpy as np

from . import inner, locking, timing
from .bench import (ELECTRODE_RESISTANCE, ROOT, SOLVER, BenchError, PinDriver, ac_electrode, bias_pins, core, core_loads,
                    core_variant, electrode, pin)

MODELS = ("preamp", "injector", "ring", "copy")
MODEL_FOLDER = ROOT / "build" / "model"

# preamplifier fit
FIT_BAND = (2e6, 400e6)
ADMITTANCE_BAND = (20e6, 100e6)
SUPPLY_FREQUENCY = 50e6

# ring kicks
RING_START = 0.2e-6
START_CHARGE = 20e-15
KICK_CHARGE = 2e-15
KICK_PHASES = 8
KICK_RAMP = 0.1e-9
KICK_FLAT = 0.3e-9
SETTLE_PERIODS = 3
FIT_PERIODS = 3

# limiter drive, as multiples of the 2 mV tone at the limiter input; the copy run's kicked ring swings fully
# within 25 ns, and the drives start after COPY_START
COPY_START = 0.05e-6
DRIVE_LEVELS = (0.25, 0.5, 1.0, 2.0, 4.0)
DRIVE_OFFSETS = (-15e6, 20e6)
DRIVE_SETTLE = 50e-9
DRIVE_WINDOW = 60e-9
LEVEL = 2e-3

# tap buffer chains and d2s, whose coupling capacitors settle the copy path's crossings
PATH_SETTLE = 0.15e-6
PATH_WINDOW = 0.15e-6

# inner nets of the core: stage 1, the copy node, and the ring's injection pair as (gate, drain, held drain)
RING_NETS = ("xring_s1p", "xring_s1n")
COPY_NETS = ("xcopy_cp", "xcopy_cn")
INJECTION_DRAINS = (("inj_n", "xring_s1p", "pair_p"), ("inj_p", "xring_s1n", "pair_n"))

# ring stages, each lagging pi / stages at the free-running frequency
RING_STAGES = 4

# model run
MODEL_STEP = 0.1e-9
MODEL_ENABLE = 0.1e-6
MODEL_START = 0.3e-6


class Parameters:
    """Instance parameters of the four modules, the free-running frequency that the ring is tuned to, and the
    delay by which the ring's tap buffers and d2s lead the copy path's (path, in seconds)."""

    def __init__(self, preamp, injector, ring, copy, tune, path=0.0):
        self.preamp = preamp
        self.injector = injector
        self.ring = ring
        self.copy = copy
        self.tune = tune
        self.path = path

    def save(self, path):
        path.write_text(json.dumps({"preamp": self.preamp, "injector": self.injector, "ring": self.ring,
                                    "copy": self.copy, "tune": self.tune, "path": self.path}, indent=1))

    @classmethod
    def load(cls, path):
        return cls(**json.loads(path.read_text()))

    def figures(self):
        preamp, injector, ring, copy = self.preamp, self.injector, self.ring, self.copy
        return {
            "model_tune_mhz": self.tune / 1e6,
            "model_preamp_gain_db": 20 * math.log10(abs(preamp["gain"])),
            "model_preamp_highpass_mhz": preamp["highpass"] / 1e6,
            "model_preamp_pole1_mhz": preamp["pole1"] / 1e6,
            "model_preamp_pole2_mhz": preamp["pole2"] / 1e6,
            "model_supply_gain": preamp["supply_gain"],
            "model_input_resistance_kohm": preamp["input_resistance"] / 1e3,
            "model_input_capacitance_pf": preamp["input_capacitance"] * 1e12,
            "model_input_bias_v": preamp["input_bias"],
            "model_output_common_v": preamp["common"],
            "model_injection_current_ua": injector["current"] * 1e6,
            "model_injection_transconductance_ms": injector["transconductance"] * 1e3,
            "model_injection_bandwidth_mhz": injector["bandwidth"] / 1e6,
            "model_isf1_rad_per_fc": ring["isf1"] * 1e-15,
            "model_isf1_phase_deg": ring["isf1_phase"],
            "model_isf3_rad_per_fc": ring["isf3"] * 1e-15,
            "model_isf3_phase_deg": ring["isf3_phase"],
            "model_ring_amplitude_mv": ring["amplitude"] * 1e3,
            "model_copy_resistance_kohm": copy["resistance"] / 1e3,
            "model_copy_capacitance_ff": copy["capacitance"] * 1e15,
            "model_ring_average_mhz": ring["average"],
            "model_path_delay_ns": self.path * 1e9,
            "model_path_offset_deg": 360 * self.tune * self.path,
        }


def instance(name, nodes, model, values):
    settings = " ".join(f"{key}={value:.9g}" for key, value in values.items())
    return f"n{name} {nodes} {model} {settings}"


def load_models(session, folder=MODEL_FOLDER):
    """Load the compiled modules into the session; a missing one fails the bench."""
    paths = [folder / f"{name}.osdi" for name in MODELS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise BenchError("compiled model missing (make model builds it): " + ", ".join(missing))
    for path in paths:
        session.command(f"osdi {path}")


# fits

def least_squares(residual, start, iterations=200):
    """Levenberg-Marquardt on a real residual vector, with a forward-difference Jacobian."""
    parameters = np.array(start, dtype=float)
    error = residual(parameters)
    cost = error @ error
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((error.size, parameters.size))
        for column in range(parameters.size):
            delta = 1e-7 * (1 + abs(parameters[column]))
            shifted = parameters.copy()
            shifted[column] += delta
            jacobian[:, column] = (residual(shifted) - error) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = False
        while damping < 1e12:
            step = -np.linalg.solve(normal + damping * (np.diag(np.diag(normal)) + 1e-12 * np.eye(parameters.size)),
                                    gradient)
            trial = parameters + step
            trial_error = residual(trial)
            trial_cost = trial_error @ trial_error
            if np.isfinite(trial_cost) and trial_cost < cost:
                parameters, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 3, 1e-9)
                improved = True
                break
            damping *= 4
        if not improved or np.max(np.abs(step)) < 1e-10:
            break
    return parameters


def preamp_response(frequency, gain, highpass, pole1, pole2):
    s = 1j * np.asarray(frequency, dtype=float)
    return gain * (s / highpass) / (1 + s / highpass) / ((1 + s / pole1) * (1 + s / pole2))


def fit_preamp(frequency, response, band=FIT_BAND):
    """Gain, coupling corner and two poles of a band-pass response, fitted on log magnitude and phase."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 8 or not np.all(np.isfinite(response[inside])) or np.any(response[inside] == 0):
        raise BenchError("preamplifier response is missing or not finite in the fit band")
    frequency, response = frequency[inside], response[inside]
    peak = np.argmax(np.abs(response))
    sign = 1.0 if response[peak].real >= 0 else -1.0
    half = np.abs(response) < abs(response[peak]) / math.sqrt(2)
    below = frequency[:peak][half[:peak]]
    above = frequency[peak:][half[peak:]]
    highpass = below[-1] if below.size else frequency[0]
    pole = above[0] if above.size else frequency[-1]

    def residual(values):
        model = preamp_response(frequency, sign * math.exp(values[0]), *np.exp(values[1:]))
        difference = np.log(model / response)
        return np.concatenate((difference.real, np.angle(np.exp(1j * difference.imag))))

    values = least_squares(residual, [math.log(abs(response[peak])), math.log(highpass), math.log(pole),
                                      math.log(3 * pole)])
    gain = sign * math.exp(values[0])
    highpass, pole1, pole2 = np.exp(values[1:])
    pole1, pole2 = sorted((float(pole1), float(pole2)))
    return {"gain": gain, "highpass": float(highpass), "pole1": pole1, "pole2": pole2}


def fit_admittance(frequency, admittance, band):
    """Shunt resistance and capacitance of an admittance over a band."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 3 or not np.all(np.isfinite(admittance[inside])):
        raise BenchError("admittance is missing or not finite in its band")
    conductance = float(np.mean(admittance[inside].real))
    capacitance = float(np.mean(admittance[inside].imag / (2 * np.pi * frequency[inside])))
    if conductance <= 0 or capacitance < 0:
        raise BenchError(f"admittance is not a resistor and a capacitor: {conductance:.3g} S, {capacitance:.3g} F")
    return 1 / conductance, capacitance


def supply_gain(frequency, supply_response, preamp, at=SUPPLY_FREQUENCY):
    """Real coupling from vdd that gives, through the fitted shape, the differential output measured at `at`."""
    measured = np.interp(at, frequency, supply_response.real) + 1j * np.interp(at, frequency, supply_response.imag)
    shape = preamp_response(at, 1.0, preamp["highpass"], preamp["pole1"], preamp["pole2"])
    ratio = measured / shape
    return float(abs(ratio) * np.sign(ratio.real))


def fundamental(time, value, frequency, start, stop, phase=None):
    """Complex amplitude a with value close to Re(a exp(j 2 pi f t)) over start to stop (whole periods).

    With phase, a vector in cycles, the carrier is exp(j 2 pi phase) instead.
    """
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"window {start:.4g} to {stop:.4g} s is not inside the record")
    grid = np.linspace(start, stop, 4001)
    sample = np.interp(grid, time, value)
    cycles = frequency * grid if phase is None else np.interp(grid, time, phase)
    return complex(2 * np.trapezoid(sample * np.exp(-2j * np.pi * cycles), grid) / (stop - start))


def tanh_fundamental(drive):
    """Fundamental amplitude of tanh(drive sin x), for each drive."""
    angle = (np.arange(512) + 0.5) * 2 * np.pi / 512
    drive = np.atleast_1d(np.asarray(drive, dtype=float))
    return np.mean(np.tanh(np.outer(drive, np.sin(angle))) * np.sin(angle), axis=1) * 2


def injector_fundamental(frequency, amplitude, current, transconductance, bandwidth):
    limited = current * tanh_fundamental(transconductance * np.asarray(amplitude) / current)
    return limited / np.sqrt(1 + (np.asarray(frequency) / bandwidth) ** 2)


def limiter_drive(preamp, frequency, level=LEVEL):
    """Differential amplitude at the limiter's input that the fitted preamplifier gives for a tone of level at the pins."""
    return level * abs(preamp_response(frequency, preamp["gain"], preamp["highpass"], preamp["pole1"], preamp["pole2"]))


def fit_injector(frequency, amplitude, current_amplitude):
    """Limiting level, small-signal transconductance and edge bandwidth from fundamentals at several drives."""
    frequency = np.asarray(frequency, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    measured = np.abs(np.asarray(current_amplitude, dtype=complex))
    if measured.size < 4 or not np.all(np.isfinite(measured)) or np.any(measured <= 0):
        raise BenchError("injection pair current is missing, not finite or zero")
    strongest = np.argmax(amplitude)
    weakest = np.argmin(amplitude)
    start = [math.log(measured[strongest] * math.pi / 4), math.log(measured[weakest] / amplitude[weakest]),
             math.log(10 * frequency.max())]

    def residual(values):
        model = injector_fundamental(frequency, amplitude, *np.exp(values))
        return np.log(model / measured)

    current, transconductance, bandwidth = np.exp(least_squares(residual, start))
    return {"current": float(current), "transconductance": float(transconductance), "bandwidth": float(bandwidth)}


def fit_isf(angle, sensitivity):
    """First and third harmonics of the impulse sensitivity, as h = -a1 sin(x - p1) - a3 sin(3x - p3)."""
    angle = np.asarray(angle, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if angle.size < 6 or not np.all(np.isfinite(sensitivity)):
        raise BenchError("too few kicks, or a kick without a finite phase shift")
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.cos(3 * angle), np.sin(3 * angle)])
    coefficients, *_ = np.linalg.lstsq(basis, sensitivity, rcond=None)
    fitted = basis @ coefficients
    result = {}
    for harmonic, (cosine, sine) in zip((1, 3), coefficients.reshape(2, 2)):
        result[f"isf{harmonic}"] = float(math.hypot(cosine, sine))
        result[f"isf{harmonic}_phase"] = float(math.degrees(math.atan2(cosine, -sine)))
    spread = np.sqrt(np.mean((sensitivity - fitted) ** 2)) / np.sqrt(np.mean(sensitivity ** 2))
    return result, float(spread)


# block runs

def preamp_deck(env, code):
    return f"""* fumir preamplifier for the model
{env.includes(())}

vdd vdd 0 dc {env.vdd} ac 0
{bias_pins(env.vdd, code, env.vdd)}

{ac_electrode()}

xpreamp inp inn pre_p pre_n nb_preamp vdd 0 preamp
{core()}
.end
"""


def measure_preamp(session, env, code):
    path = env.folder / "model_preamp.sp"
    path.write_text(preamp_deck(env, code))
    session.source(path)
    session.command("op")
    input_bias = float(session.vector("v(inp)")[0])
    common = float((session.vector("v(pre_p)")[0] + session.vector("v(pre_n)")[0]) / 2)

    session.command("ac dec 40 1e6 1e9")
    frequency = np.real(session.vector("frequency"))
    pins = session.vector("v(inp)") - session.vector("v(inn)")
    output = session.vector("v(pre_p)") - session.vector("v(pre_n)")
    pin_current = (session.vector("v(sp)") - session.vector("v(ep)")) / float(ELECTRODE_RESISTANCE)
    preamp = fit_preamp(frequency, output / pins)
    resistance, capacitance = fit_admittance(frequency, pin_current / session.vector("v(inp)"), ADMITTANCE_BAND)

    for line in ("alter @vsp[acmag] = 0", "alter @vsn[acmag] = 0", "alter @vdd[acmag] = 1", "ac dec 40 1e6 1e9"):
        session.command(line)
    supply = (session.vector("v(pre_p)") - session.vector("v(pre_n)")) / session.vector("v(vdd)")
    preamp["supply_gain"] = supply_gain(np.real(session.vector("frequency")), supply, preamp)
    preamp.update(input_resistance=resistance, input_capacitance=capacitance, input_bias=input_bias, common=common)
    return preamp


def ring_deck(env, code):
    return f"""* fumir ring for the model
{env.includes(())}

vdd vdd 0 dc {env.vdd}
{bias_pins(env.vdd, code, env.vdd)}
vquiet quiet 0 dc {env.vdd / 2}

* ring behind a quiet limiter, kicked on stage 1
{core_variant(env, "core_ring", RING_NETS, nets={"pre_p": "quiet", "pre_n": "quiet"})}
{start_kick()}

* receiver loads and estimated wire load, as in fumir_rx
{core_loads()}

.save v(xring_s1p) v(xring_s1n) v(fb)
{SOLVER}
.tran 0.05n 1m 0 0.1n
.end
"""


def copy_deck(env, code):
    middle = env.vdd / 2
    moves = [inner.Move({"g": gate, "d": drain}, "d", held) for gate, drain, held in INJECTION_DRAINS]
    return f"""* fumir copy node and injection pair for the model
{env.includes(())}

vdd vdd 0 dc {env.vdd}
{bias_pins(env.vdd, code, env.vdd)}
vphase phase 0 pwl(0 0)
vamplitude amplitude 0 pwl(0 0)

* limiter driven into the copy path and into the ring's injection pair, whose drains are held at the copy
* node's level; the ring is kicked, so that it runs beside the copy path as in the receiver
bdrivep drive_p 0 v = {middle} + 0.5 * v(amplitude) * sin(2 * pi * v(phase))
bdriven drive_n 0 v = {middle} - 0.5 * v(amplitude) * sin(2 * pi * v(phase))
{core_variant(env, "core_copy", COPY_NETS + RING_NETS, moves, {"pre_p": "drive_p", "pre_n": "drive_n"})}
icopy xcopy_cn xcopy_cp dc 0 ac 1
{start_kick()}
bhold hold 0 v = (v(xcopy_cp) + v(xcopy_cn)) / 2
vsense_p hold pair_p dc 0
vsense_n hold pair_n dc 0

* receiver loads and estimated wire load, as in fumir_rx
{core_loads()}

.save v(xcopy_cp) v(xcopy_cn) v(phase) i(vsense_p) i(vsense_n) v(ref)
{SOLVER}
.tran 0.05n 1m 0 0.1n
.end
"""


def start_kick():
    """A charge on stage 1 at 1 ns, which starts the ring; the kick run moves this source's pulse later on."""
    return f"ikick xring_s1n xring_s1p pwl({kick_points(1e-9, START_CHARGE / (KICK_FLAT + KICK_RAMP))})"


def kick_points(center, current):
    """A trapezoidal current pulse centred on `center`, KICK_FLAT wide at the top."""
    edges = (-KICK_FLAT / 2 - KICK_RAMP, -KICK_FLAT / 2, KICK_FLAT / 2, KICK_FLAT / 2 + KICK_RAMP)
    levels = (0.0, current, current, 0.0)
    return " ".join(f"{center + edge:.12e} {level:g}" for edge, level in zip(edges, levels))


def kick_time(earliest, omega, phase, target):
    """First instant from earliest at which the carrier omega t + phase reaches target, modulo 2 pi."""
    return earliest + ((target - omega * earliest - phase) % (2 * np.pi)) / omega


def crossing_delay(edges, reference, period, least=FIT_PERIODS):
    """Mean delay of crossings against the grid reference + n period."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < least or not np.all(np.isfinite(edges)):
        raise BenchError(f"{edges.size} ring crossings after a kick, {least} needed")
    counts = np.round((edges - reference) / period)
    return float(np.mean(edges - reference - counts * period))


def ring_edges(session, start):
    time = session.vector("time")
    value = session.vector("v(xring_s1p)") - session.vector("v(xring_s1n)")
    edges = timing.crossings(time, value, 0.0)
    return time, value, edges[edges > start]


def measure_copy_node(session):
    session.command("ac dec 40 1e6 1e9")
    frequency = np.real(session.vector("frequency"))
    impedance = session.vector("v(xcopy_cp)") - session.vector("v(xcopy_cn)")
    resistance, capacitance = fit_admittance(frequency, 1 / impedance, ADMITTANCE_BAND)
    return {"resistance": resistance, "capacitance": capacitance}


def measure_isf(session, log=print):
    """Phase left by small charge kicks into stage 1 at KICK_PHASES phases of the free-running ring, both signs."""
    kick_current = KICK_CHARGE / (KICK_FLAT + KICK_RAMP)
    session.stop_at(RING_START)
    session.command("run")
    time, value, edges = ring_edges(session, RING_START / 2)
    if edges.size < 5:
        raise BenchError("ring did not start in the kick run")
    period = float(np.polyfit(np.arange(edges.size), edges, 1)[0])
    omega = 2 * np.pi / period
    carrier = fundamental(time, value, 1 / period, edges[-5], edges[-1])
    amplitude = abs(carrier)
    # theta(t) = omega t + phase, zero at the first stage's positive peak; crossings at reference + n period
    phase = math.atan2(carrier.imag, carrier.real)
    reference = float(edges[-1])

    angles, shifts, charges = [], [], []
    for index in range(2 * KICK_PHASES):
        target = 2 * np.pi * (index // 2) / KICK_PHASES
        sign = 1 if index % 2 == 0 else -1
        center = kick_time(session.now() + period, omega, phase, target)
        session.command(f"alter @ikick[pwl] = [ 0 0 {kick_points(center, sign * kick_current)} ]")
        session.stop_at(center + (SETTLE_PERIODS + FIT_PERIODS + 0.5) * period)
        session.command("resume")
        _, _, after = ring_edges(session, center + SETTLE_PERIODS * period)
        delay = crossing_delay(after, reference, period)
        shift = -omega * delay
        angles.append(target)
        shifts.append(shift)
        charges.append(sign * KICK_CHARGE)
        reference += delay
        phase += shift
        log(f"kick: {math.degrees(target):5.1f} deg, {sign * KICK_CHARGE * 1e15:+.1f} fC, "
            f"shift {math.degrees(shift):+.4f} deg")

    angles, shifts, charges = np.array(angles), np.array(shifts), np.array(charges)
    positive, negative = slice(0, None, 2), slice(1, None, 2)
    sensitivity = (shifts[positive] - shifts[negative]) / (charges[positive] - charges[negative])
    ring, spread = fit_isf(angles[positive], sensitivity)
    ring["amplitude"] = amplitude
    return ring, spread, 1 / period


def tap_delay(time, node, output, level, start, stop):
    """Mean delay from each rising zero crossing of node between start and stop to the next rising crossing
    of the d2s output at level."""
    inputs = timing.crossings(time, node, 0.0)
    outputs = timing.crossings(time, output, level)
    inputs = inputs[(inputs > start) & (inputs < stop)]
    delays = [outputs[outputs > edge][0] - edge for edge in inputs if np.any(outputs > edge)]
    if len(delays) < 3:
        raise BenchError(f"{len(delays)} edges through a tap buffer chain and d2s, 3 needed")
    return float(np.mean(delays))


def ring_path_delay(session, vdd):
    """Delay from stage 1 to the ring's d2s output in the free-running ring, before the first kick."""
    time = session.vector("time")
    node = session.vector("v(xring_s1p)") - session.vector("v(xring_s1n)")
    return tap_delay(time, node, session.vector("v(fb)"), vdd / 2, RING_START / 2, RING_START)


def copy_path_delay(session, frequency, amplitude, vdd):
    """Delay from the copy node to its d2s output with the limiter driven at frequency."""
    tone = locking.Tone(session, lambda frequency: 1.0)
    begin = session.now()
    tone.set(begin, frequency, amplitude)
    session.stop_at(begin + PATH_SETTLE + PATH_WINDOW)
    session.command("resume")
    time = session.vector("time")
    node = session.vector("v(xcopy_cp)") - session.vector("v(xcopy_cn)")
    return tap_delay(time, node, session.vector("v(ref)"), vdd / 2, begin + PATH_SETTLE, session.now())


def shifted_copy(time, copy, path):
    """The copy waveform moved earlier by path, so that its crossings carry the two paths' delay difference."""
    return np.interp(np.asarray(time) + path, time, copy)


def measure_injector(session, drives, log=print):
    """Fundamental of the pair's differential current, (sink at outn - sink at outp) / 2, at each drive."""
    tone = locking.Tone(session, lambda frequency: 1.0)
    fundamentals = []
    for frequency, amplitude in drives:
        begin = session.now()
        tone.set(begin, frequency, amplitude)
        window = math.ceil(DRIVE_WINDOW * frequency) / frequency
        session.stop_at(begin + DRIVE_SETTLE + window)
        session.command("resume")
        time = session.vector("time")
        current = (session.vector("i(vsense_n)") - session.vector("i(vsense_p)")) / 2
        cycles = session.vector("v(phase)")
        stop = session.now()
        value = fundamental(time, current, frequency, stop - window, stop, phase=cycles)
        fundamentals.append(value)
        # the drive is amplitude sin(2 pi phase), so j value is the current's phase against the drive
        log(f"drive: {frequency / 1e6:.3f} MHz at {amplitude * 1e3:.2f} mV, current {abs(value) * 1e6:.3f} uA, "
            f"{math.degrees(np.angle(1j * value)):.1f} deg")
    frequency, amplitude = np.array(drives).T
    return fit_injector(frequency, amplitude, fundamentals)


def extract(session, env, code, tune, log=print, paths=True):
    """Every model parameter from block runs of this corner's netlist at trim code `code`.

    The kicks need the ring behind a quiet limiter and the drives a driven one, and the core has one limiter
    for both, so the ring and the copy path run in two decks. Without paths the paths' delay difference is
    neither measured nor set.
    """
    started = clock.time()
    preamp = measure_preamp(session, env, code)

    path = env.folder / "model_ring.sp"
    path.write_text(ring_deck(env, code))
    session.source(path)
    ring, spread, ring_frequency = measure_isf(session, log)
    ring_delay = ring_path_delay(session, env.vdd) if paths else 0.0

    path = env.folder / "model_copy.sp"
    path.write_text(copy_deck(env, code))
    session.source(path)
    copy = measure_copy_node(session)
    session.stop_at(COPY_START)
    session.command("run")

    def at_limiter(frequency):
        return limiter_drive(preamp, frequency)

    drives = [(tune, scale * at_limiter(tune)) for scale in DRIVE_LEVELS]
    drives += [(tune + offset, at_limiter(tune + offset)) for offset in DRIVE_OFFSETS]
    injector = measure_injector(session, drives, log)
    injector["vdd"] = env.vdd
    copy_delay = copy_path_delay(session, tune, at_limiter(tune), env.vdd) if paths else 0.0

    ring["reference"] = tune / 1e6
    ring["stages"] = RING_STAGES
    # the injected current reaches the phase through stage 1's own pole, which lies at the free-running
    # frequency where each stage lags pi / 4
    ring["average"] = tune / 1e6 / math.tan(math.pi / RING_STAGES)
    parameters = Parameters(preamp, injector, ring, copy, tune, ring_delay - copy_delay)
    parameters.save(env.folder / "model_parameters.json")
    figures = parameters.figures()
    if not paths:
        for name in ("model_path_delay_ns", "model_path_offset_deg"):
            del figures[name]
    figures["model_isf_spread_pct"] = 100 * spread
    figures["model_ring_kick_mhz"] = ring_frequency / 1e6
    figures["model_block_seconds"] = clock.time() - started
    return parameters, figures


# model deck and lock search

def model_deck(env, parameters):
    preamp = {key: parameters.preamp[key] for key in ("gain", "highpass", "pole1", "pole2", "supply_gain",
                                                      "input_resistance", "input_capacitance", "input_bias",
                                                      "common")}
    return f"""* fumir model lock bench
vdd vdd 0 dc {env.vdd}
vtune tune 0 dc {parameters.tune / 1e6:.9g}
{pin("inj_en", 0)}

vphase phase 0 pwl(0 0 {locking.HORIZON:g} {60e6 * locking.HORIZON:.9e})
vamplitude amplitude 0 pwl(0 0)
{electrode()}

{instance("preamp", "inp inn pre_p pre_n vdd", "preamp", preamp)}
{instance("injector", "pre_p pre_n inj_en injp injn", "injector", parameters.injector)}
{instance("ring", "injp injn tune ringp ringn", "ring", parameters.ring)}
{instance("copy", "injp injn copyp copyn", "copy", parameters.copy)}
.model preamp preamp_model
.model injector injector_model
.model ring ring_model
.model copy copy_model

.save v(ringp) v(ringn) v(copyp) v(copyn)
.tran {MODEL_STEP:g} {locking.HORIZON:g} 0 {MODEL_STEP:g}
.end
"""


def model_signals(path):
    """Signals for the lock steps, with the copy moved by the paths' delay difference."""
    def signals(session):
        time = session.vector("time")
        ring = session.vector("v(ringp)") - session.vector("v(ringn)")
        copy = session.vector("v(copyp)") - session.vector("v(copyn)")
        return time, ring, ring, shifted_copy(time, copy, path)
    return signals


def lock_search(session, env, gain, parameters, levels, sweep=()):
    """The transistors' search on the model: the step at f0, the two tones, both edges at each level in turn,
    then a step at each tone of sweep at the first level."""
    started = clock.time()
    path = env.folder / "model_lock.sp"
    path.write_text(model_deck(env, parameters))
    session.source(path)
    tone = locking.Tone(session, gain)
    tone.set(0.0, 60e6, levels[0])
    session.stop_at(MODEL_ENABLE)
    session.command("run")
    PinDriver(session, "inj_en", 0.0).set(MODEL_ENABLE, env.vdd)
    session.stop_at(MODEL_START)
    session.command("resume")

    f0 = parameters.tune
    bench = locking.Steps(session, tone, model_signals(parameters.path), 0.0, label="model step")
    locked, offset = bench.step(f0, levels[0])
    if not locked:
        raise BenchError("model does not lock at its free-running frequency")
    steps = {"offset": offset, "60mhz": bench.step(60e6, levels[0]), "40mhz": bench.step(40e6, levels[0])}
    ranges = {}
    for level in levels:
        upper = bench.edge(f0, +1, level)
        lower = bench.edge(f0, -1, level)
        ranges[level] = (f0 - lower[0], f0 + upper[0])
    steps["sweep"] = [(tone, *bench.step(tone, levels[0])) for tone in sweep]
    steps["seconds"] = clock.time() - started
    return ranges, steps
