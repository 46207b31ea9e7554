"""Power bench: supply current of each block of the receiver, after trim, over bits at 2 mV.

Run by signoff as a command bench. The top level of fumir_rx is repeated with one supply branch a block, each
through a 0 V source, so that every block's current is read on its own. The core's blocks are reached in a copy
of the core whose devices take their supply from their own block's port.
"""


import numpy as np

from . import bench, inner, source
from .bench import (SOLVER, TRIM_END, BenchError, Environment, calibrate, clock as clock_source, electrode, pin, report,
                    trim_pins, trim_then_run, wire_estimates)
from .netlist import NetlistError
from .spice import Session

LEVEL = 2e-3
PATTERN = (1, 0, 1, 1, 0, 0, 1, 0, 1, 0)
WINDOW_START = TRIM_END + 0.2e-6
MAX_STEP = 0.15e-9
REFERENCE = 10e-6
CORE_BLOCKS = ("limiter", "trim_dac", "replica", "ring", "copy_path", "d2s")
BLOCKS = ("bias", "preamp") + CORE_BLOCKS + ("detector", "comparator")
# instance prefixes of the core's nets, the longer first
PREFIXES = (("xd2s_ring_", "d2s"), ("xd2s_copy_", "d2s"), ("xlimiter_", "limiter"), ("xtrim_", "trim_dac"),
            ("xreplica_", "replica"), ("xring_", "ring"), ("xcopy_", "copy_path"))
WIRES = ("pre_p", "pre_n", "ref", "fb", "up_rise", "dn_rise", "up_fall", "dn_fall", "copy_aux")


def owner(model, nets):
    """The core's block that a device with a terminal on vdd belongs to, from the instance prefix of its other
    nets; None keeps it on the main vdd."""
    if "cap" in model:
        return None
    found = {block for net in nets for prefix, block in PREFIXES if net.startswith(prefix)}
    if len(found) > 1:
        raise BenchError(f"a device on {' '.join(nets)} joins " + " and ".join(sorted(found)))
    if found:
        return found.pop()
    # shorted dummies pass no current
    if set(nets) <= {"vdd", "vss"}:
        return None
    # the limiter's second cell drives inj_p and inj_n, and its loads and enable switch have no inner net
    if {"inj_p", "inj_n"} & set(nets):
        return "limiter"
    raise BenchError(f"no block for a device on {' '.join(nets)}")


def core_variant(env):
    try:
        return inner.supplies(inner.read(env.netlist), "core_power", owner, CORE_BLOCKS)
    except NetlistError as error:
        raise BenchError(str(error)) from None


def power_deck(env, phase, amplitude, stop):
    return f"""* fumir power bench
{env.includes(("edge_pair",))}
.include {env.folder / "core_power.spice"}

vsupply vdd 0 dc {env.vdd}
vref vdd vref_drive dc 0
iref vref_drive ibias {REFERENCE:g}
{trim_pins(env.vdd)}
{pin("inj_en", 0)}
{clock_source(env.vdd, WINDOW_START)}
vphase phase 0 {source.pwl(phase)}
vamplitude amplitude 0 {source.pwl(amplitude)}
{electrode()}

* one supply branch a block
{chr(10).join(f"v{block} vdd vdd_{block} dc 0" for block in BLOCKS)}

xbias ibias nb_preamp nb_trim nb_d2s_ring nb_d2s_copy vdd_bias 0 bias
xpreamp inp inn pre_p pre_n nb_preamp vdd_preamp 0 preamp
* the core's capacitors to vdd, its parasitics and its shorted dummies stay on the main vdd
xcore pre_p pre_n inj_en nb_trim trim4 trim3 trim2 trim1 trim0 nb_d2s_ring nb_d2s_copy fb ring_clk ref copy_aux
+ vdd 0 {" ".join(f"vdd_{block}" for block in CORE_BLOCKS)} core_power
xedges ref fb up_rise dn_rise up_fall dn_fall vdd_detector 0 edge_pair
xfilter up_rise up_fall dn_rise dn_fall fp fn vdd_detector 0 det_filter
xcomparator fp fn clk data vdd_comparator 0 comparator
xload_data data 0 0 vdd vdd data_load sky130_fd_sc_hd__inv_1
xload_ring ring_clk 0 0 vdd vdd ring_load sky130_fd_sc_hd__inv_1

* estimated wire load, as in fumir_rx
{wire_estimates(WIRES)}

.save v(ring_clk) v(data) {" ".join(f"i(v{block})" for block in BLOCKS)} i(vref) i(vsupply)
{SOLVER}
.tran 0.1n {stop:.6e} 0 {MAX_STEP:g}
.end
"""


def average(time, value, start, stop):
    """Mean of value from start to stop, trapezoidal."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise BenchError(f"fewer than two points from {start:.4g} to {stop:.4g} s")
    return float(np.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0]))


def run():
    env = Environment()
    session = Session(env.folder / "ngspice.log")
    gain = calibrate(session, env)
    amplitudes = {bit: LEVEL / gain(tone) for bit, tone in source.TONES.items()}
    stop = WINDOW_START + len(PATTERN) * source.BIT_TIME
    phase = source.phase_points(PATTERN, WINDOW_START, lead_in=source.TONES[1])
    amplitude = source.amplitude_points(PATTERN, WINDOW_START, amplitudes, amplitudes[1])

    (env.folder / "core_power.spice").write_text(core_variant(env))
    path = env.folder / "power.sp"
    path.write_text(power_deck(env, phase, amplitude, stop))
    result, _, elapsed = trim_then_run(session, path, env.vdd, stop)

    time = session.vector("time")
    # each 0 V source has its positive node on vdd, so the current that it passes to its block is positive
    currents = {block: average(time, session.vector(f"i(v{block})"), WINDOW_START, stop) for block in BLOCKS}
    currents["reference"] = average(time, session.vector("i(vref)"), WINDOW_START, stop)
    for block, current in currents.items():
        if not current > 0:
            raise BenchError(f"{block} draws {current * 1e6:.3g} uA from vdd")
        report(f"{block}_ua", current * 1e6)
    # as in the receiver bench, the total is all that the supply gives, the two load inverters included
    total = -average(time, session.vector("i(vsupply)"), WINDOW_START, stop)
    report("other_ua", (total - sum(currents.values())) * 1e6)
    report("total_ua", total * 1e6)
    report("power_mw", total * env.vdd * 1e3)
    report("trim_code", result.code)
    report("transient_seconds", elapsed)
    session.close()


def main():
    bench.main(run)


if __name__ == "__main__":
    main()
