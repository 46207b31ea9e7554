"""Trim DAC bench: the ring's tail current iss over the 32 codes, read as the current of the vbn diode in the
core, and its differential nonlinearity against the end-point step.

Run by signoff as a command bench.
"""

import numpy as np

from . import bench, inner
from .bench import ROOT, BenchError, Environment, circuit_deck, report
from .spice import Session

DECK = ROOT / "benches" / "trim_dac.sp"
VARIANT = "core_trim"
DRAIN = "diode_drain"
# the nfet diode of the trim dac that sets vbn
DIODE = inner.Move(where={"d": "vbn", "g": "vbn", "s": "vss"}, terminal="d", net=DRAIN, kind="nfet")
CODES = 32


def core_variant(text):
    return inner.variant(text, VARIANT, expose=["vbn"], moves=[DIODE])


def figures(iss):
    """Currents at codes 0, 16 and 31 in uA, worst DNL in LSB of the end-point step, and the largest and
    smallest step in percent of iss at code 16."""
    iss = np.asarray(iss, dtype=float)
    if iss.shape != (CODES,) or not np.all(np.isfinite(iss)):
        raise BenchError(f"{CODES} finite currents needed, got {iss.size}")
    lsb = (iss[-1] - iss[0]) / (CODES - 1)
    if not lsb > 0:
        raise BenchError(f"iss does not rise from code 0 to code {CODES - 1}")
    steps = np.diff(iss)
    return {
        "iss_code_0_ua": 1e6 * iss[0],
        "iss_code_16_ua": 1e6 * iss[16],
        "iss_code_31_ua": 1e6 * iss[31],
        "dnl_worst_lsb": float(np.max(np.abs(steps / lsb - 1))),
        "step_max_pct": 100 * float(steps.max()) / iss[16],
        "step_min_pct": 100 * float(steps.min()) / iss[16],
    }


def run():
    env = Environment()
    path = circuit_deck(env, DECK, core_variant)
    session = Session(env.folder / "ngspice.log")
    session.source(path)
    session.command("save vsense#branch")
    iss = []
    for code in range(CODES):
        for bit in range(5):
            session.command(f"alter @etrim{bit}[gain] = {(code >> bit) & 1}")
        session.command("op")
        iss.append(float(np.real(session.vector("vsense#branch"))[0]))
    session.close()
    # currents by code for the record
    (env.folder / "trim_dac_codes.txt").write_text("".join(f"{code} {value:.6e}\n" for code, value in enumerate(iss)))
    for name, value in figures(iss).items():
        report(name, value)


def main():
    bench.main(run)


if __name__ == "__main__":
    main()
