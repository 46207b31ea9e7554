"""Loops bench: phase margin of both preamplifier common-mode loops and of the replica-bias loop, each broken by a
Tian probe, in AC at the operating point.

The preamplifier is rebuilt in benches/loops.sp from its leaf cells. The replica loop is broken inside the
netlist's core, extracted or schematic: the bench's copy of the core has the replica load's gate on a port of
its own and vbp brought out, and the probe sits between the two.

Run by signoff as a command bench.
"""

import numpy as np

from . import bench, inner
from .bench import ROOT, BenchError, Environment, circuit_deck, report
from .spice import Session

DECK = ROOT / "benches" / "loops.sp"
VARIANT = "core_loops"
GATE = "replica_gate"
# the replica load: the lvt pfet from vdd onto the replica node with its gate on vbp
REPLICA_LOAD = inner.Move(where={"d": "xreplica_replica", "g": "vbp", "s": "vdd"}, terminal="g", net=GATE,
                          kind="pfet_01v8_lvt")
SWEEP = "ac dec 40 1e4 1e10"
# Tian probes: the series source, the shunt source, and the nodes on either side of the break
LOOPS = {
    "cmfb1": ("vprobe1", "iprobe1", "amp1", "load1"),
    "cmfb2": ("vprobe2", "iprobe2", "amp2", "load2"),
    "replica": ("vprobe3", "iprobe3", "vbp", GATE),
}
CODES = (0, 31)


def core_variant(text):
    return inner.variant(text, VARIANT, expose=["vbp"], moves=[REPLICA_LOAD])


def loop_gain(session, loop):
    """Frequency and Tian's loop gain of one probe, from its voltage run and its current run."""
    voltage, current, after, before = LOOPS[loop]
    session.command(f"alter {voltage} acmag=1")
    session.command(SWEEP)
    frequency = np.real(session.vector("frequency"))
    forward = -session.vector(f"v({after})") / session.vector(f"v({before})")
    session.command(f"alter {voltage} acmag=0")
    session.command(f"alter {current} acmag=1")
    session.command(SWEEP)
    branch = session.vector(f"{voltage}#branch")
    reverse = (1 + branch) / -branch
    session.command(f"alter {current} acmag=0")
    return frequency, (forward * reverse - 1) / (forward + reverse + 2)


def margin(frequency, gain):
    """Unity-gain frequency in Hz (the first fall through 0 dB, linear between points), phase margin in deg
    (180 plus the continuous phase there) and gain at the first point in dB."""
    frequency = np.asarray(frequency, dtype=float)
    decibels = 20 * np.log10(np.abs(gain))
    if frequency.size < 2 or not np.all(np.isfinite(decibels)) or np.any(np.diff(frequency) <= 0):
        raise BenchError("loop gain must be finite on a rising frequency sweep")
    falls = np.nonzero((decibels[:-1] >= 0) & (decibels[1:] < 0))[0]
    if falls.size == 0:
        raise BenchError(f"the loop gain never falls through 0 dB ({decibels[0]:.1f} dB at "
                         f"{frequency[0]:.3g} Hz, {decibels[-1]:.1f} dB at {frequency[-1]:.3g} Hz)")
    index = falls[0]
    share = decibels[index] / (decibels[index] - decibels[index + 1])
    crossing = frequency[index] + share * (frequency[index + 1] - frequency[index])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return float(crossing), float(180 + np.interp(crossing, frequency, phase)), float(decibels[0])


def report_loop(name, frequency, gain):
    crossing, phase_margin, start = margin(frequency, gain)
    report(f"pm_{name}_deg", phase_margin)
    report(f"ugf_{name}_mhz", crossing / 1e6)
    report(f"loop_dc_{name}_db", start)
    return phase_margin


def run():
    env = Environment()
    path = circuit_deck(env, DECK, core_variant)
    session = Session(env.folder / "ngspice.log")
    session.source(path)
    for loop in LOOPS.values():
        for name in (f"v({loop[2]})", f"v({loop[3]})", f"{loop[0]}#branch"):
            session.command(f"save {name}")

    for loop in ("cmfb1", "cmfb2"):
        report_loop(loop, *loop_gain(session, loop))

    # replica loop at codes 0 and 31, the smaller margin printed
    margins = []
    for code in CODES:
        for bit in range(5):
            session.command(f"alter @etrim{bit}[gain] = {(code >> bit) & 1}")
        session.command("op")
        report(f"vbp_code_{code}_v", float(np.real(session.vector("v(vbp)"))[0]))
        margins.append(report_loop(f"replica_code_{code}", *loop_gain(session, "replica")))
    report("pm_replica_deg", min(margins))
    session.close()


def main():
    bench.main(run)


if __name__ == "__main__":
    main()
