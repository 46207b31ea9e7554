"""Start-up bench: the whole receiver from all nodes at zero, supply ramped, trim code 0.

Run by signoff as a command bench.
"""

import numpy as np

from . import bench, settle
from .bench import SOLVER, BenchError, Environment, electrode, pin, report, trim_pins
from .spice import Session

RAMP = 100e-9
STOP = 3e-6
TOLERANCE = 20e-3
AVERAGE = 20e-9
LOOP_NODES = ("v(xrx.xcore.vbp)", "v(xrx.xpreamp.vcmfb1)", "v(xrx.xpreamp.vcmfb2)")
CM_NODES = ("v(xrx.xpreamp.cm1)", "v(xrx.xpreamp.cm2)")
VCM_NODE = "v(xrx.xpreamp.vcm)"


def startup_deck(env, operating_point=False):
    if operating_point:
        sources = f"vsupply vsupply 0 dc {env.vdd}\nrsupply vsupply vdd 0.2\niref vsupply ibias dc 10u"
        analysis = ".op"
    else:
        sources = (f"vsupply vsupply 0 pwl(0 0 {RAMP:g} {env.vdd})\nrsupply vsupply vdd 0.2\n"
                   f"iref vsupply ibias pwl(0 0 {RAMP:g} 10u)")
        analysis = f".tran 0.1n {STOP:g} 0 0.25n uic"
    return f"""* fumir start-up bench
{env.includes()}

{sources}
{trim_pins(env.vdd, code=0)}
{pin("inj_en", 0)}
{pin("clk", 0)}
vphase phase 0 dc 0
vamplitude amplitude 0 dc 0
{electrode()}

xrx vdd 0 inp inn ibias trim4 trim3 trim2 trim1 trim0 inj_en clk data ring_clk fumir_rx
xload_data data 0 0 vdd vdd data_load sky130_fd_sc_hd__inv_1
xload_ring ring_clk 0 0 vdd vdd ring_load sky130_fd_sc_hd__inv_1

.save v(ring_clk) {" ".join(LOOP_NODES + CM_NODES + (VCM_NODE,))}
{SOLVER}
{analysis}
.end
"""


def smoothed(time, value, width=AVERAGE, step=0.1e-9):
    """Moving average over one ring period, so the ring's own ripple on a bias line is not read as unsettled."""
    grid = np.arange(time[0], time[-1], step)
    resampled = np.interp(grid, time, value)
    count = int(round(width / step))
    kernel = np.ones(count) / count
    return grid[count - 1:], np.convolve(resampled, kernel, mode="valid")


def run():
    env = Environment()
    session = Session(env.folder / "ngspice.log")
    path = env.folder / "operating_point.sp"
    path.write_text(startup_deck(env, operating_point=True))
    session.source(path)
    session.command("run")
    reference = {node: float(np.real(session.vector(node))[-1]) for node in LOOP_NODES + CM_NODES + (VCM_NODE,)}

    path = env.folder / "startup.sp"
    path.write_text(startup_deck(env))
    session.source(path)
    session.command("run")
    time = session.vector("time")
    if time[-1] < STOP * (1 - 1e-9):
        raise BenchError(f"transient ended at {time[-1]:.4g} s")
    vcm = session.vector(VCM_NODE)[-1]
    for node in LOOP_NODES + CM_NODES + (VCM_NODE,):
        end = smoothed(time, session.vector(node))[1][-1]
        error = end - reference[node]
        print(f"end: {node} {end:.4f} V, {error * 1e3:+.1f} mV from the operating point", flush=True)
        if abs(error) > TOLERANCE:
            raise BenchError(f"{node} ends {error * 1e3:+.0f} mV from the operating point, so a loop settled "
                             "to another state")
    settles = {}
    for node in LOOP_NODES:
        grid, value = smoothed(time, session.vector(node))
        settles[node] = settle.settle_time(grid, value, TOLERANCE)
    worst, latest = settle.latest(settles)
    start = settle.oscillation_start(time, session.vector("v(ring_clk)"), env.vdd / 2)
    for node, when in settles.items():
        print(f"settled: {node} at {when * 1e9:.1f} ns", flush=True)
    report("bias_settle_ns", latest * 1e9)
    print(f"last to settle: {worst}", flush=True)
    report("ring_start_ns", start * 1e9)
    report("vbp_v", float(session.vector("v(xrx.xcore.vbp)")[-1]))
    report("vcm_v", float(vcm))
    session.close()


def main():
    bench.main(run)


if __name__ == "__main__":
    main()
