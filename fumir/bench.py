"""Shared parts of the command benches: the signoff environment, the electrode source, pins and the trim."""

import os
import pathlib
import sys
import time as wallclock

import numpy as np

from . import inner, netlist, source, timing, trim
from .spice import SpiceError

ROOT = pathlib.Path(__file__).resolve().parent.parent
# preamp and core are leaf cells: signoff puts their extracted layouts in SIGNOFF_NETLIST, and an include of
# a schematic here would silently replace them
PARENTS = ("edge_pair", "fumir_rx")
RECEIVER = ROOT / "ip" / "fumir_rx.spice"
PIN_EDGE = 0.5e-9
PIN_RESISTANCE = 1e3
ELECTRODE_RESISTANCE = "100"
ELECTRODE_CAPACITANCE = "10p"
PAD_CAPACITANCE = "1p"
# the ring oscillates at full swing within 0.3 us of the operating point at every corner
START_UP = 0.4e-6
# the window holds the settling time and the seven periods that are timed, down to 40 MHz; the replica
# loop settles a code step in a few tens of ns
TRIM_WINDOW = 0.3e-6
TRIM_SETTLE = 0.1e-6
TRIM_PERIODS = 7
# the search measures five codes, and code 0 as a sixth when it refuses every trial; the benches are
# scheduled for five, and a sixth runs into the unscored preamble or the first step
TRIM_WINDOWS = 6
TRIM_END = START_UP + 5 * TRIM_WINDOW
# KLU for the transient and AC decks; .noise needs the default solver
SOLVER = ".options klu"
FIRST_CODE = 16


class BenchError(RuntimeError):
    pass


class Environment:
    """What signoff hands a command bench."""

    def __init__(self, environ=os.environ, cells=netlist.CELLS):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not environ.get(key)]
        if missing:
            raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = pathlib.Path(environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        # the ripple phase sweep sets this through `signoff sim --at ripple_lead_ns=...`
        self.ripple_lead = float(environ.get("SIGNOFF_RIPPLE_LEAD_NS") or source.RIPPLE_LEAD * 1e9) * 1e-9
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        try:
            netlist.announce(self.netlist, cells)
        except netlist.NetlistError as error:
            raise BenchError(str(error)) from None

    def includes(self, parents=PARENTS):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / 'ip' / (name + '.spice')}" for name in parents]
        return "\n".join(lines)


def circuit_deck(env, circuit, core):
    """Write into the run folder the bench's copy of the core, `core` of the netlist's text, and the deck of a
    circuit file of benches/ around it; returns the deck's path."""
    try:
        copy = core(env.netlist.read_text())
    except netlist.NetlistError as error:
        raise BenchError(f"{env.netlist}: {error}") from error
    core_path = env.folder / "core_copy.spice"
    core_path.write_text(copy)
    lines = circuit.read_text().replace("$ROOT", str(ROOT)).replace("{vdd}", f"{env.vdd:g}").splitlines()
    path = env.folder / circuit.name
    path.write_text("\n".join([lines[0], env.includes(()), f".include {core_path}"] + lines[1:]) + "\n")
    return path


def report(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def fail(message):
    print(f"error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def main(run):
    """A transistor bench's entry: run it, and end on the message of any bench, simulator or timing error."""
    try:
        run()
    except (BenchError, SpiceError, timing.TimingError) as error:
        fail(str(error))


def electrode(amplitude_node="amplitude", phase_node="phase"):
    """Differential source behind 100 ohm and 10 pF of electrode on each side, 1 pF of pad at each pin."""
    return f"""bsp sp 0 v = 0.5 * v({amplitude_node}) * sin(2 * pi * v({phase_node}))
bsn sn 0 v = -0.5 * v({amplitude_node}) * sin(2 * pi * v({phase_node}))
rsp sp ep {ELECTRODE_RESISTANCE}
cep ep inp {ELECTRODE_CAPACITANCE}
cpp inp 0 {PAD_CAPACITANCE}
rsn sn en {ELECTRODE_RESISTANCE}
cen en inn {ELECTRODE_CAPACITANCE}
cpn inn 0 {PAD_CAPACITANCE}"""


def pin(name, level):
    """A static pin driven through 1 kohm; PinDriver moves it."""
    return f"v{name} {name}_drive 0 pwl(0 {level})\nr{name} {name}_drive {name} {PIN_RESISTANCE:g}"


def trim_pins(vdd, code=FIRST_CODE):
    return "\n".join(pin(f"trim{bit}", vdd * ((code >> bit) & 1)) for bit in range(5))


def bias_pins(vdd, code=FIRST_CODE, inj_en=0.0):
    """The bias block from its 10 uA reference, and the core's trim and inj_en pins."""
    return f"""vref vref 0 dc {vdd}
iref vref ibias 10u
{trim_pins(vdd, code)}
{pin("inj_en", inj_en)}
xbias ibias nb_preamp nb_trim nb_d2s_ring nb_d2s_copy vdd 0 bias"""


class PinDriver:
    """A pin whose level the bench changes mid-run through alter, with a 0.5 ns edge."""

    def __init__(self, session, name, level):
        self.session = session
        self.name = name
        self.points = [(0.0, level)]

    def set(self, when, level):
        if level == self.points[-1][1]:
            return
        # only the new edge is kept, because alter silently stops taking a pwl of more than about 50 points
        self.points = [(when, self.points[-1][1]), (when + PIN_EDGE, level)]
        values = " ".join(f"{t:.9e} {v:g}" for t, v in self.points)
        self.session.command(f"alter @v{self.name}[pwl] = [ {values} ]")


def injection_on(session, vdd):
    """Raise inj_en at TRIM_END, or at once where the trim took a sixth window."""
    PinDriver(session, "inj_en", 0.0).set(max(session.now(), TRIM_END), vdd)


def ac_electrode():
    """The electrode network of electrode() driven by a 1 V differential AC source, for AC and .noise runs."""
    return f"""vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp ep {ELECTRODE_RESISTANCE}
cep ep inp {ELECTRODE_CAPACITANCE}
cpp inp 0 {PAD_CAPACITANCE}
rsn sn en {ELECTRODE_RESISTANCE}
cen en inn {ELECTRODE_CAPACITANCE}
cpn inn 0 {PAD_CAPACITANCE}"""


def calibration_deck(env, frequencies):
    """The loaded input network in AC: electrode model, pads and the preamplifier."""
    start, stop, count = frequencies
    return f"""* fumir input network calibration
{env.includes(())}
vdd vdd 0 {env.vdd}
iref vdd nb 10u
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
{ac_electrode()}
xpre inp inn outp outn nb vdd 0 preamp
cop outp 0 100f
con outn 0 100f
.ac lin {count} {start:g} {stop:g}
.end
"""


def calibrate(session, env, frequencies=(20e6, 80e6, 61)):
    """Gain from a 1 V differential source to the pins, against frequency."""
    path = env.folder / "calibration.sp"
    path.write_text(calibration_deck(env, frequencies))
    session.source(path)
    session.command("run")
    frequency = np.real(session.vector("frequency"))
    gain = np.abs(session.vector("v(inp)") - session.vector("v(inn)"))
    if frequency.size != frequencies[2] or not np.all((gain > 0.01) & (gain <= 1.0)):
        raise BenchError("input network gain is not plausible: " + " ".join(f"{g:.3g}" for g in gain[:5]))
    return lambda f: float(np.interp(f, frequency, gain, left=np.nan, right=np.nan))


def search_trim(session, vdd, clock_node, log=print, saves=()):
    """Run from START_UP, one window a code, the ring free-running; returns the trim result after five windows, or
    six where the search refuses every trial.

    saves are issued as save commands just before the run, after the stop list is cleared, because delete all
    also drops every save.
    """
    trims = [PinDriver(session, f"trim{bit}", vdd * ((FIRST_CODE >> bit) & 1)) for bit in range(5)]
    windows = []

    def measure(code):
        if len(windows) == TRIM_WINDOWS:
            raise BenchError(f"trim needs more than {TRIM_WINDOWS} windows")
        begin = session.now()
        for bit, driver in enumerate(trims):
            driver.set(begin, vdd * ((code >> bit) & 1))
        session.stop_at(begin + TRIM_WINDOW)
        session.command("resume")
        frequency = timing.frequency(session.vector("time"), session.vector(clock_node), vdd / 2,
                                     periods=TRIM_PERIODS, start=begin + TRIM_SETTLE)
        windows.append((code, frequency))
        log(f"trim window: code {code} {frequency / 1e6:.3f} MHz")
        return frequency

    session.stop_at(START_UP)
    # one a line, since ngspice cuts a long command line
    for name in saves:
        session.command("save " + name)
    session.command("run")
    try:
        result = trim.search(measure)
    except trim.TrimError as error:
        raise BenchError(f"trim failed: {error}") from None
    now = session.now()
    for bit, driver in enumerate(trims):
        driver.set(now, vdd * ((result.code >> bit) & 1))
    return result, len(windows)


def trim_then_run(session, path, vdd, stop):
    """Source the deck at path, trim with injection off, then raise inj_en and run to stop.

    Returns the trim result, its window count and the transient's wall seconds.
    """
    session.source(path)
    started = wallclock.time()
    result, windows = search_trim(session, vdd, "v(ring_clk)")
    injection_on(session, vdd)
    session.command("delete all")
    session.command("resume")
    elapsed = wallclock.time() - started
    end = session.vector("time")[-1]
    if end < stop * (1 - 1e-9):
        raise BenchError(f"transient ended at {end:.4g} s, before {stop:.4g} s")
    return result, windows, elapsed

def supply(vdd, ripple, first_bit_start, amplitude=50e-3, lead=source.RIPPLE_LEAD):
    """vdd source: dc, or a square ripple whose edges lead every clk edge by `lead`."""
    if not ripple:
        return f"dc {vdd}"
    delay = source.ripple_delay(first_bit_start, lead=lead)
    half = source.RIPPLE_PERIOD / 2
    edge = source.RIPPLE_EDGE
    return (f"pulse({vdd - amplitude / 2} {vdd + amplitude / 2} {delay:.6e} {edge:g} {edge:g} "
            f"{half - edge:.6e} {source.RIPPLE_PERIOD:.6e})")


def clock(vdd, first_bit_start):
    delay = source.clock_delay(first_bit_start)
    edge = source.CLOCK_EDGE
    period = source.CLOCK_PERIOD
    return (f"vclk clk_drive 0 pulse(0 {vdd} {delay:.6e} {edge:g} {edge:g} {period / 2 - edge:.6e} {period:.6e})\n"
            "rclk clk_drive clk 50")


CORE_PORTS = ("pre_p", "pre_n", "inj_en", "nb_trim", "trim4", "trim3", "trim2", "trim1", "trim0", "nb_d2s_ring",
              "nb_d2s_copy", "fb", "ring_clk", "ref", "copy_aux", "vdd", "vss")
OUTPUT_WIRES = ("ref", "fb", "copy_aux")


def core(cell=inner.CELL, label="xcore", extra=(), nets=None):
    """An instance of the core, or of a variant whose added ports are extra, on bench nets named as its ports and
    vss on 0; nets maps a port onto another net."""
    nets = {"vss": "0"} | (nets or {})
    return " ".join([label] + [nets.get(port, port) for port in CORE_PORTS] + list(extra) + [cell])


def core_variant(env, name, expose=(), moves=(), nets=None):
    """The run's core copied as `name` with inner nets brought out (fumir.inner) and written to the run folder:
    its include line and an instance of it, the added ports on bench nets of their own names."""
    try:
        text = inner.variant(inner.read(env.netlist), name, expose, moves)
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None
    path = env.folder / f"{name}.spice"
    path.write_text(text)
    added = text.split("\n", 1)[0].split()[2 + len(CORE_PORTS):]
    return f".include {path}\n" + core(name, extra=added, nets=nets)


def core_loads(wired=OUTPUT_WIRES):
    """The receiver's loads on the core's outputs and fumir_rx's wire estimates on the nets wired."""
    return f"""xload_ring ring_clk 0 0 vdd vdd ring_load sky130_fd_sc_hd__inv_1
xload_fb fb 0 0 vdd vdd fb_load sky130_fd_sc_hd__inv_1
xload_ref ref 0 0 vdd vdd ref_load sky130_fd_sc_hd__inv_1
xload_aux copy_aux 0 0 vdd vdd aux_load sky130_fd_sc_hd__inv_1
{wire_estimates(wired)}"""


def wire_estimates(nets, path=RECEIVER):
    """fumir_rx's estimated wire capacitors on the given nets, each to ground."""
    found = {}
    for words in netlist.subcircuits(path.read_text()).get("fumir_rx", []):
        if words[0].startswith("c") and words[2] == "vss" and words[1] in nets:
            found[words[1]] = f"{words[0]} {words[1]} 0 {words[3]}"
    missing = [net for net in nets if net not in found]
    if missing:
        raise BenchError(f"no wire estimate in {path} for " + ", ".join(missing))
    return "\n".join(found[net] for net in nets)
