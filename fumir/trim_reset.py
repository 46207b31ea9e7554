"""Reset test of the trim search in Icarus: every output known on every clk edge after reset."""

import os
import pathlib
import sys

from .icarus import BENCHES, RTL, IcarusError, compile_sources, figures, simulate


def run():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or "")
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise IcarusError("not run by signoff: SIGNOFF_DIR unset or missing")
    vvp = compile_sources([RTL, BENCHES / "trim_reset_tb.sv"], folder / "trim_reset.vvp", top="trim_reset_tb",
                          log=folder / "iverilog.log")
    text = simulate(vvp, log=folder / "vvp.log")
    found = figures(text, ("checks", "unknown_outputs"))
    if found["checks"] < 100:
        raise IcarusError(f"only {found['checks']} checks made")
    for line in text.splitlines():
        if line.startswith(("unknown output", "ring ", "reset ")):
            print(line)
    print(f"checks = {found['checks']}")
    print(f"unknown_outputs = {found['unknown_outputs']}", flush=True)


def main():
    try:
        run()
    except IcarusError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
