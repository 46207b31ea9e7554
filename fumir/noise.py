"""Input noise of the preamplifier from .noise, and a seeded band-limited noise record of that density."""

import re

import numpy as np
from scipy import signal

from .bench import ac_electrode, core

# the band in which the density is averaged, around both tones and their lock ranges
DENSITY_BAND = (30e6, 70e6)
# the band of the noise record
SOURCE_BAND = (5e6, 250e6)
# the .noise sweep covers the record's band
SWEEP = (1e6, 251e6, 251)
POLY_RESISTOR = re.compile(r"\.(rbody|rhead)$")


class NoiseError(RuntimeError):
    pass


def noise_deck(env):
    """The preamplifier behind the electrode network, loaded by the core, as in the receiver."""
    return f"""* fumir preamplifier input noise
{env.includes(())}

vdd vdd 0 dc {env.vdd}
vref vref 0 dc {env.vdd}
iref vref ibias 10u
rtrim4 vref trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
rinj_en vref inj_en 1k
xbias ibias nb_preamp nb_trim nb_d2s_ring nb_d2s_copy vdd 0 bias

{ac_electrode()}

xpreamp inp inn outp outn nb_preamp vdd 0 preamp
{core(nets={"pre_p": "outp", "pre_n": "outn"})}

* klu breaks .noise
.options sparse
.end
"""


def contributions(lines):
    """Integrated output noise by generator, in V rms, from `print all` in the noise totals plot.

    The key "" holds the total. ngspice names a resistor's parts with "_" (r.x1.rbody_thermal) and a
    transistor's with "." (m.x1.mnfet.id).
    """
    totals = {}
    for line in lines:
        match = re.match(r"^\s*onoise_total(?:[._](\S+))?\s*=\s*(\S+)\s*$", line.replace("stdout ", ""))
        if match:
            totals[match.group(1) or ""] = float(match.group(2))
    if "" not in totals:
        raise NoiseError("no onoise_total in the noise totals")
    return totals


def devices(totals):
    """The generators that are whole devices, not a part of one."""
    names = {name for name in totals if name}
    return [name for name in names
            if not any(name[:i] in names for i, letter in enumerate(name) if letter in "._")]


def resistor_share(totals):
    """Share of the output noise power that the kit's poly resistors make.

    Fails unless the devices add up to the total, so that no generator went unread.
    """
    total = totals[""] ** 2
    if not total > 0:
        raise NoiseError("the output noise is zero")
    whole = devices(totals)
    summed = sum(totals[name] ** 2 for name in whole)
    if abs(summed / total - 1) > 0.02:
        raise NoiseError(f"the generators add up to {100 * summed / total:.1f}% of the output noise power")
    resistors = [name for name in whole if POLY_RESISTOR.search(name)]
    if not resistors:
        raise NoiseError("no poly resistor among the noise generators")
    share = sum(totals[name] ** 2 for name in resistors) / total
    if not share > 0:
        raise NoiseError(f"the {len(resistors)} poly resistors make no noise")
    return share, len(resistors)


def spectrum_plot(session, command):
    """Run a noise analysis; ngspice leaves the totals plot current and the spectra in the plot before it."""
    session.command(command)
    current = " ".join(session.command("echo $curplot")).replace("stdout", "").strip()
    match = re.fullmatch(r"noise(\d+)", current)
    if not match:
        raise NoiseError(f"noise analysis left plot {current!r} current")
    return f"noise{int(match.group(1)) - 1}"


def measure(session, env, sweep=SWEEP):
    """Pin-referred density against frequency, and the poly resistors' share of the output noise in DENSITY_BAND."""
    path = env.folder / "noise.sp"
    path.write_text(noise_deck(env))
    session.source(path)
    start, stop, count = sweep
    session.command(f"ac lin {count} {start:g} {stop:g}")
    frequency = np.real(session.vector("frequency"))
    pin_gain = np.abs((session.vector("v(outp)") - session.vector("v(outn)"))
                      / (session.vector("v(inp)") - session.vector("v(inn)")))
    output = np.real(session.vector(spectrum_plot(session, f"noise v(outp,outn) vsp lin {count} {start:g} {stop:g}")
                                    + ".onoise_spectrum"))
    if output.size != frequency.size or not np.all(np.isfinite(output)) or not np.all(output > 0):
        raise NoiseError("the .noise output spectrum is missing or not finite")
    density = output / pin_gain

    # a second run over the band alone gives each generator's share there
    low, high = DENSITY_BAND
    session.command(f"noise v(outp,outn) vsp lin 41 {low:g} {high:g} 1")
    share, resistors = resistor_share(contributions(session.command("print all")))
    return frequency, density, share, resistors


def band_density(frequency, density, band=DENSITY_BAND):
    """Root mean square of a density over a band, from a uniform grid."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3:
        raise NoiseError(f"fewer than three points of the density in {band[0] / 1e6:g} to {band[1] / 1e6:g} MHz")
    return float(np.sqrt(np.mean(density[inside] ** 2)))


def record(density, duration, seed, step=1e-9, band=SOURCE_BAND):
    """Gaussian noise of a one-sided density (V/sqrt(Hz)) within band, zero outside, on a grid of `step`.

    density is a number, or a pair of arrays (frequency, density) that is interpolated. The source
    interpolates linearly between points, which weights the amplitude spectrum by sinc^2(f step), so the
    record is made with that weight divided out.
    """
    if not duration > 0 or not step > 0:
        raise NoiseError("duration and step must be positive")
    if not 0 <= band[0] < band[1] < 0.5 / step:
        raise NoiseError(f"band {band[0]:g} to {band[1]:g} Hz does not fit below {0.5 / step:g} Hz")
    count = int(np.ceil(duration / step)) + 1
    frequency = np.fft.rfftfreq(count, step)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.ndim(density) == 0:
        shape = np.full(inside.sum(), float(density))
    else:
        known, values = (np.asarray(part, dtype=float) for part in density)
        if known.size < 2 or known.shape != values.shape or known[0] > band[0] or known[-1] < band[1]:
            raise NoiseError("the density does not cover the band")
        shape = np.interp(frequency[inside], known, values)
    if not np.all(np.isfinite(shape)) or not np.all(shape > 0):
        raise NoiseError("the density must be positive and finite")

    generator = np.random.default_rng(seed)
    spectrum = np.zeros(frequency.size, dtype=complex)
    spectrum[inside] = generator.normal(size=inside.sum()) + 1j * generator.normal(size=inside.sum())
    # a bin of unit complex normal gives irfft a variance of 4 / count^2, and holds 1 / (count step) Hz
    spectrum[inside] *= shape * np.sqrt(count / (4 * step)) / np.sinc(frequency[inside] * step) ** 2
    return np.arange(count) * step, np.fft.irfft(spectrum, count)


def write_source(path, time, values):
    """Time and value columns for the XSPICE filesource."""
    np.savetxt(path, np.column_stack([time, values]), fmt="%.12e %.9e")


def one_sided_density(values, step, segment=4096):
    """Welch estimate of the one-sided density in V/sqrt(Hz) of the waveform that a linear interpolation of
    the samples makes, below half the sample rate."""
    frequency, power = signal.welch(values, fs=1 / step, nperseg=segment, window="hann", detrend=False)
    return frequency, np.sqrt(power) * np.sinc(frequency * step) ** 2
