"""Power bench: supply current of each block of the receiver, after trim, over bits at 2 mV.

Run by signoff as a command bench. The top level of fumir_rx is repeated with one supply branch a block, each
through a 0 V source, so that every block's current is read on its own.
"""


import numpy as np

from . import bench, source
from .bench import (SOLVER, TRIM_END, BenchError, Environment, calibrate, clock as clock_source, electrode, pin, report,
                    trim_pins, trim_then_run)
from .spice import Session

LEVEL = 2e-3
PATTERN = (1, 0, 1, 1, 0, 0, 1, 0, 1, 0)
WINDOW_START = TRIM_END + 0.2e-6
MAX_STEP = 0.15e-9
REFERENCE = 10e-6
BLOCKS = ("bias", "preamp", "limiter", "trim_dac", "replica", "ring", "copy_path", "d2s", "detector", "comparator")


def power_deck(env, phase, amplitude, stop):
    return f"""* fumir power bench
{env.includes()}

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
xlimiter pre_p pre_n inj_p inj_n vbp vbn inj_en vdd_limiter 0 limiter
xtrim nb_trim trim4 trim3 trim2 trim1 trim0 vbn vbi vdd_trim_dac 0 trim_dac
xreplica vbn vbi vbp vdd_replica 0 replica_bias
xring inj_p inj_n tapp tapn vbp vbn vbi vdd_ring 0 ring
xcopy inj_p inj_n copyp copyn vbp vbn vbi vdd_copy_path 0 copy_path
xd2s_ring tapp tapn fb ring_clk nb_d2s_ring vdd_d2s 0 d2s
xd2s_copy copyp copyn ref copy_aux nb_d2s_copy vdd_d2s 0 d2s
xedges ref fb up_rise dn_rise up_fall dn_fall vdd_detector 0 edge_pair
xfilter up_rise up_fall dn_rise dn_fall fp fn vdd_detector 0 det_filter
xcomparator fp fn clk data vdd_comparator 0 comparator
xload_data data 0 0 vdd vdd data_load sky130_fd_sc_hd__inv_1
xload_ring ring_clk 0 0 vdd vdd ring_load sky130_fd_sc_hd__inv_1

* estimated wire load, as in fumir_rx
cw1 pre_p 0 10f
cw2 pre_n 0 10f
cw3 inj_p 0 20f
cw4 inj_n 0 20f
cw5 tapp 0 10f
cw6 tapn 0 10f
cw7 copyp 0 10f
cw8 copyn 0 10f
cw9 ref 0 10f
cw10 fb 0 10f
cw11 up_rise 0 5f
cw12 dn_rise 0 5f
cw14 up_fall 0 5f
cw15 dn_fall 0 5f
cw13 copy_aux 0 5f

.save v(ring_clk) v(data) {" ".join(f"i(v{block})" for block in BLOCKS)} i(vref)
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
    total = sum(currents.values())
    report("total_ua", total * 1e6)
    report("power_mw", total * env.vdd * 1e3)
    report("trim_code", result.code)
    report("transient_seconds", elapsed)
    session.close()


def main():
    bench.main(run)


if __name__ == "__main__":
    main()
