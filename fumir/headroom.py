"""Headroom bench: the least Vds - Vdsat of every tail of the ring, the copy path and the limiter and of the
replica bias devices, from one transient of the core after the trim, at the trimmed code with injection on and
at codes 0 and 31.

A tail and a replica device must stay saturated at every instant, so each is judged at the least Vds - Vdsat
over the window. The loads of the delay-cell pattern (the diode and the vbp-gated device on each output) are
printed at the bottom of their node's swing, where they carry the full current as the replica sets it: the
samples within BOTTOM of the largest |Vds| in the window, the least |Vds| - |Vdsat| among them. The vbp-gated
device works in triode there by design, so the loads are not part of the headroom figure.

The extraction renumbers the devices and may draw one as several units, so each device is found in the core
by the nets on its schematic drain, gate and source, every unit is probed and the worst unit is judged.

Run by signoff as a command bench.
"""

import dataclasses

import numpy as np

from . import bench, inner, netlist, timing
from .bench import SOLVER, BenchError, Environment, PinDriver, pin, report, search_trim, trim_pins
from .spice import Session

TONE = 50e6
TONE_PEAK = 0.1
SETTLE = 0.8e-6
WINDOW = 0.3e-6
BOTTOM = 5e-3
CODES = (0, 31)

# device roles: a tail, and a replica device held at constant bias, is judged at every instant; a diode load
# and a vbp-gated load are printed at the bottom of their swing and not judged. The dummies' devices gated
# at vdd are switches over their own half tails and are not listed
DELAY_CELL = {"xm1": "tail", "xm4": "diode", "xm5": "vbp_load", "xm6": "diode", "xm7": "vbp_load"}
INJECTION = {"xm1": "tail"}
DUMMY_INJECTION = {"xm1": "tail", "xm2": "tail"}
COPY_CELL = {"xm1": "diode", "xm2": "vbp_load", "xm3": "diode", "xm4": "vbp_load",
             "xm5": "tail", "xm8": "tail", "xm11": "tail"}
LIMITER = {"xm1": "tail", "xm4": "diode", "xm5": "vbp_load", "xm6": "diode", "xm7": "vbp_load",
           "xm8": "tail", "xm23": "tail",
           "xm11": "tail", "xm14": "diode", "xm15": "vbp_load", "xm16": "diode", "xm17": "vbp_load",
           "xm18": "tail", "xm24": "tail"}
REPLICA = {"xm1": "tail", "xm2": "tail", "xm3": "device", "xm4": "diode", "xm5": "vbp_load",
           "xm6": "tail", "xm7": "device", "xm8": "device", "xm9": "device", "xm10": "device", "xm11": "tail"}
JUDGED = ("tail", "device")
LOADS = ("diode", "vbp_load")

INSTANCES = (
    [(f"xring.xstage{n}", DELAY_CELL) for n in range(1, 5)]
    + [(f"xring.xbuffer{n}", DELAY_CELL) for n in (1, 2)]
    + [("xring.xinj1", INJECTION)]
    + [(f"xring.xinj{n}", DUMMY_INJECTION) for n in range(2, 5)]
    + [(f"xring.xinjb{n}", DUMMY_INJECTION) for n in (1, 2)]
    + [("xcopy.xcopy", COPY_CELL), ("xcopy.xdummy", DELAY_CELL), ("xcopy.xinjd", DUMMY_INJECTION)]
    + [(f"xcopy.xbuffer{n}", DELAY_CELL) for n in (1, 2)]
    + [(f"xcopy.xinjb{n}", DUMMY_INJECTION) for n in (1, 2)]
    + [("xlimiter", LIMITER), ("xreplica", REPLICA)]
)

# the load devices of each delay-cell pattern, whose sum is iss + iinj
LOAD_GROUPS = (
    [(f"xring.xstage{n}", ("xm4", "xm5", "xm6", "xm7")) for n in range(1, 5)]
    + [(f"xring.xbuffer{n}", ("xm4", "xm5", "xm6", "xm7")) for n in (1, 2)]
    + [("xcopy.xcopy", ("xm1", "xm2", "xm3", "xm4")), ("xcopy.xdummy", ("xm4", "xm5", "xm6", "xm7"))]
    + [(f"xcopy.xbuffer{n}", ("xm4", "xm5", "xm6", "xm7")) for n in (1, 2)]
    + [("xlimiter.first", ("xm4", "xm5", "xm6", "xm7")), ("xlimiter.second", ("xm14", "xm15", "xm16", "xm17"))]
)
REPLICA_LOADS = ("xm4", "xm5")

# core nets that the bench reads, by their flat names, brought out as ports of the bench's copy of the core
WATCHED = ("vbp", "xring_s1p", "xring_s1n", "xcopy_cp", "xcopy_cn")
VARIANT = "headroom_core"
# summed width of a device's units against the schematic's: lvs allows 1%
WIDTH_TOLERANCE = 0.02


@dataclasses.dataclass(frozen=True)
class Judged:
    label: str
    role: str
    units: tuple


def probe(device, instance="xcore"):
    return f"@m.{instance}.{device.label.lower()}.m{device.model}"


def flat_name(label):
    """The flat core's name of a schematic device: xring.xstage1.xm1 is xm1_xring_xstage1."""
    path, _, device = label.rpartition(".")
    return f"{device}_{path.replace('.', '_')}"


def resolve(schematic, drawn):
    """Each device of INSTANCES with the ngspice names of its units in `drawn`, the core of the netlist
    (inner.devices), found by the nets on its schematic drain, gate and source; `schematic` is the schematic
    core's inner.devices. The units must add up to the width of the schematic devices on those nets."""
    by_label = {device.label.lower(): device for device in schematic}
    found = []
    for path, roles in INSTANCES:
        for instance, role in roles.items():
            label = f"{path}.{instance}"
            device = by_label.get(flat_name(label))
            if device is None or inner.kind_of(device.model) != "mos":
                raise BenchError(f"{label} is not a MOS of the core's schematic")
            where = {terminal: device.terminals[terminal] for terminal in ("d", "g", "s")}
            units = inner.find(drawn, where, device.model)
            if not units:
                raise BenchError(f"{label}: no {device.model} in the core netlist on {where}")
            width = sum(unit.width() for unit in units)
            expected = sum(twin.width() for twin in inner.find(schematic, where, device.model))
            if abs(width / expected - 1) > WIDTH_TOLERANCE:
                raise BenchError(f"{label}: {len(units)} units of {width:g} um in all on {where}, "
                                 f"against {expected:g} um in the schematic")
            found.append(Judged(label, role, tuple(probe(unit) for unit in units)))
    return found


def margin(role, vds, vdsat, bottom=BOTTOM):
    """Least |Vds| - |Vdsat| in V over a window; a load only at the bottom of its swing."""
    vds = np.abs(np.asarray(vds, dtype=float))
    vdsat = np.abs(np.asarray(vdsat, dtype=float))
    if vds.shape != vdsat.shape or vds.size < 2 or not (np.all(np.isfinite(vds)) and np.all(np.isfinite(vdsat))):
        raise BenchError("vds and vdsat must be equal, finite vectors of two samples or more")
    excess = vds - vdsat
    if role in LOADS:
        return float(np.min(excess[vds >= vds.max() - bottom]))
    if role in JUDGED:
        return float(np.min(excess))
    raise ValueError(f"unknown role {role!r}")


def worst(margins, roles=None, kinds=JUDGED):
    """Name and value of the least margin in a dict, among the labels whose role is one of kinds when roles is
    given; nothing to judge is an error."""
    if roles is not None:
        margins = {label: value for label, value in margins.items() if roles[label] in kinds}
    if not margins:
        raise BenchError("no margins to judge")
    name = min(margins, key=margins.get)
    return name, margins[name]


def current_error(groups, replica):
    """Largest deviation of a load group's mean current from the replica's, in percent, and its name."""
    if not groups or not replica > 0:
        raise BenchError("no load currents to compare")
    errors = {name: 100 * (value / replica - 1) for name, value in groups.items()}
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


def headroom_deck(env, core):
    """The deck around `core`, the bench's copy of the core with WATCHED as its last ports."""
    return f"""* fumir headroom bench
{env.includes(())}
.include {core}

vdd vdd 0 dc {env.vdd}
vref vref 0 dc {env.vdd}
iref vref ibias 10u
{trim_pins(env.vdd)}
{pin("inj_en", 0)}

* limiter driven as by the preamplifier at a few mV
vtonep tonep 0 sin(0 {TONE_PEAK / 2:g} {TONE:g})
vtonen tonen 0 sin(0 {-TONE_PEAK / 2:g} {TONE:g})
rtonep tonep pre_p 1k
rtonen tonen pre_n 1k

xbias ibias nb_preamp nb_trim nb_d2s_ring nb_d2s_copy vdd 0 bias
xcore pre_p pre_n inj_en nb_trim trim4 trim3 trim2 trim1 trim0 nb_d2s_ring nb_d2s_copy fb ring_clk ref copy_aux
+ vdd 0 {" ".join(WATCHED)} {VARIANT}
xload_ring ring_clk 0 0 vdd vdd ring_load sky130_fd_sc_hd__inv_1
xload_fb fb 0 0 vdd vdd fb_load sky130_fd_sc_hd__inv_1
xload_ref ref 0 0 vdd vdd ref_load sky130_fd_sc_hd__inv_1

{SOLVER}
.tran 0.1n 20u 0 0.25n
.end
"""


def saves(found):
    names = ["v(ring_clk)"] + [f"v({net})" for net in WATCHED]
    for device in found:
        for unit in device.units:
            names += [f"{unit}[vds]", f"{unit}[vdsat]"]
            if device.role in LOADS:
                names.append(f"{unit}[id]")
    return list(dict.fromkeys(names))


class Window:
    def __init__(self, session, begin):
        time = session.vector("time")
        self.keep = time >= begin
        if np.count_nonzero(self.keep) < 100:
            raise BenchError(f"{np.count_nonzero(self.keep)} samples in the window from {begin * 1e6:.2f} us")
        self.session = session

    def __call__(self, name):
        # the library reads an @ name as the device's present value, so the saved vector is copied first
        if name.startswith("@"):
            self.session.command(f"let headroom_copy = {name}")
            name = "headroom_copy"
        values = np.real(self.session.vector(name))
        if values.shape != self.keep.shape:
            raise BenchError(f"{name} holds {values.size} samples against {self.keep.size} of time")
        return values[self.keep]


def unit_margin(device, window):
    """Least margin over a device's units."""
    return min(margin(device.role, window(f"{unit}[vds]"), window(f"{unit}[vdsat]")) for unit in device.units)


def load_current(found, labels, window):
    """Mean current of the devices of `labels`, each unit counted once where two share their nets."""
    units = dict.fromkeys(unit for device in found if device.label in labels for unit in device.units)
    return sum(float(np.mean(np.abs(window(f"{unit}[id]")))) for unit in units)


def judge(window, found):
    margins = {device.label: unit_margin(device, window) for device in found}
    replica = load_current(found, [f"xreplica.{name}" for name in REPLICA_LOADS], window)
    groups = {}
    for path, loads in LOAD_GROUPS:
        prefix = path.replace(".first", "").replace(".second", "")
        groups[path] = load_current(found, [f"{prefix}.{name}" for name in loads], window)
    ring_cm = np.mean((window("v(xring_s1p)") + window("v(xring_s1n)")) / 2)
    copy_cm = np.mean((window("v(xcopy_cp)") + window("v(xcopy_cn)")) / 2)
    return margins, groups, replica, float(copy_cm - ring_cm)


def run():
    env = Environment()
    session = Session(env.folder / "ngspice.log")
    try:
        text = env.netlist.read_text()
        found = resolve(inner.devices(inner.schematic()), inner.devices(text))
        core = env.folder / f"{VARIANT}.spice"
        core.write_text(inner.variant(text, VARIANT, expose=WATCHED))
    except netlist.NetlistError as error:
        raise BenchError(f"{env.netlist}: {error}") from error
    roles = {device.label: device.role for device in found}
    print(f"{sum(len(device.units) for device in found)} units probed for {len(found)} devices", flush=True)
    path = env.folder / "headroom.sp"
    path.write_text(headroom_deck(env, core))
    session.source(path)
    # device parameters are saved for a transient by the save command only, not by .save
    result, windows = search_trim(session, env.vdd, "v(ring_clk)", saves=saves(found))
    # injection on at once, so the trimmed window is judged with it
    PinDriver(session, "inj_en", 0.0).set(session.now(), env.vdd)
    trims = [PinDriver(session, f"trim{bit}", env.vdd * ((result.code >> bit) & 1)) for bit in range(5)]
    report("trim_code", result.code)
    report("f0_mhz", result.frequency / 1e6)

    figures = {kind: {} for kind in ("headroom", "diode", "vbp_load")}
    least = {}
    for name, code in (("trimmed", result.code),) + tuple((f"code_{code}", code) for code in CODES):
        begin = session.now()
        for bit, driver in enumerate(trims):
            driver.set(begin, env.vdd * ((code >> bit) & 1))
        session.stop_at(begin + SETTLE + WINDOW)
        session.command("resume")
        window = Window(session, begin + SETTLE)
        margins, groups, replica, cm_error = judge(window, found)
        device, value = worst(margins, roles)
        figures["headroom"][name] = (device, value)
        for kind in ("diode", "vbp_load"):
            figures[kind][name] = worst(margins, roles, (kind,))
        group, error = current_error(groups, replica)
        ring = timing.frequency(window("time"), window("v(ring_clk)"), env.vdd / 2, periods=5)
        print(f"{name}: code {code}, ring {ring / 1e6:.3f} MHz, vbp {np.mean(window('v(vbp)')):.3f} V, "
              f"least headroom {value * 1e3:.1f} mV at {device}, replica load {replica * 1e6:.2f} uA, "
              f"worst load group {group} {error:+.2f}%, copy node cm {cm_error * 1e3:+.1f} mV from s1", flush=True)
        with open(env.folder / f"margins_{name}.txt", "w") as dump:
            for label in sorted(margins, key=margins.get):
                dump.write(f"{label} {roles[label]} {margins[label] * 1e3:.1f}\n")
        for label in sorted((label for label in margins if roles[label] in JUDGED), key=margins.get)[:5]:
            print(f"  {label} ({roles[label]}): {margins[label] * 1e3:.1f} mV", flush=True)
        for kind in ("diode", "vbp_load"):
            label, margin_v = figures[kind][name]
            print(f"  least {kind} at the bottom of its swing: {margin_v * 1e3:.1f} mV at {label}", flush=True)
        for label, value_ua in groups.items():
            print(f"  load current {label}: {value_ua * 1e6:.2f} uA", flush=True)
        least[name] = (group, error, cm_error)

    for kind, table in figures.items():
        device, value = worst({f"{name} {label}": margin_v for name, (label, margin_v) in table.items()})
        report(f"{kind}_mv", value * 1e3)
        print(f"least {kind}: {device}", flush=True)
    for name, (_, margin_v) in figures["headroom"].items():
        report(f"headroom_{name}_mv", margin_v * 1e3)
    report("load_current_error_pct", max(abs(error) for _, error, _ in least.values()))
    report("copy_cm_error_mv", max(abs(cm) for _, _, cm in least.values()) * 1e3)
    session.close()


def main():
    bench.main(run)


if __name__ == "__main__":
    main()
