"""Generates the datasheet's curves (doc/curve_*.png) from the run folders of one sign-off run.

    python3 -m fumir.curves RUN_FOLDER BER_FOLDER

RUN_FOLDER is the spec folder that `signoff run signoff/fumir.toml` leaves (build/signoff/fumir/spec), and
BER_FOLDER the --out folder of `make ber-curve` (build/ber_curve). A missing run file stops the script.
"""

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import record  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
STYLE = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
OUT = pathlib.Path(__file__).resolve().parent.parent / "doc"


class CurveError(RuntimeError):
    pass


def need(path):
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    return path


def table(path):
    with open(need(path), newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise CurveError(f"{path} holds no rows")
    # an empty cell is a figure that the run did not measure
    return {key: np.array([float(row[key]) if row[key] != "" else np.nan for row in rows]) for key in rows[0]}


def figure():
    fig, axes = plt.subplots(figsize=(5.0, 3.2), dpi=110)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, name):
    fig.tight_layout()
    fig.savefig(OUT / name)
    plt.close(fig)
    print(f"wrote doc/{name}")


def preamp_gain(run):
    fig, axes = figure()
    for corner in CORNERS:
        data = np.loadtxt(need(run / "preamp_ac" / corner / "preamp_gain.txt"))
        axes.semilogx(data[:, 0], data[:, 1], STYLE[corner], label=corner)
    axes.axvspan(40e6, 60e6, color="0.9")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain, pins to output (dB)")
    axes.set_title("Preamplifier gain, extracted")
    axes.legend()
    save(fig, "curve_preamp_gain.png")


def frame(run):
    data = table(run / "rx_2mv_ripple" / "tt" / "frame.csv")
    time = (data["time_s"] - data["time_s"][0]) * 1e6
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 3.6), dpi=110)
    top.plot(time, 1e3 * (data["fp_v"] - data["fn_v"]), lw=0.8)
    top.axhline(0, color="0.5", lw=0.5)
    top.set_ylabel("fp - fn (mV)")
    top.set_title("Decision signal and data at 2 mV with ripple, tt")
    bottom.plot(time, data["data_v"], lw=0.8)
    bottom.set_ylabel("data (V)")
    bottom.set_xlabel("time from the frame's start (us)")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    save(fig, "curve_frame.png")


def lock_range(run):
    fig, axes = figure()
    for corner in CORNERS:
        data = table(run / "lock" / corner / "lock_curves.csv")
        axes.plot(data["level_mv"], data["model_range_mhz"], STYLE[corner], label=f"model, {corner}")
        measured = np.isfinite(data["transistor_range_mhz"])
        axes.plot(data["level_mv"][measured], data["transistor_range_mhz"][measured], "o",
                  fillstyle="none", color=axes.lines[-1].get_color(), label=f"transistors, {corner}")
    axes.axhline(10, color="0.5", lw=0.8)
    axes.set_xlabel("tone at the pins (mV peak)")
    axes.set_ylabel("one-sided lock range (MHz)")
    axes.set_title("Lock range, smaller side")
    axes.legend(fontsize=7, ncol=2)
    save(fig, "curve_lock_range.png")


def adler(run):
    fig, axes = figure()
    with open(need(run / "lock" / "tt" / "adler.csv"), newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row["locked"] == "1"]
    for circuit, marker in (("model", "-"), ("transistors", "o")):
        chosen = sorted((float(row["tone_mhz"]), float(row["lag_deg"])) for row in rows if row["circuit"] == circuit)
        if not chosen:
            raise CurveError(f"adler.csv holds no locked {circuit} rows")
        tone, lag = np.array(chosen).T
        axes.plot(tone, lag, marker, fillstyle="none", label=circuit)
    axes.axhline(0, color="0.5", lw=0.5)
    axes.axvline(40, color="0.7", lw=0.8)
    axes.axvline(60, color="0.7", lw=0.8)
    axes.set_xlabel("tone (MHz)")
    axes.set_ylabel("ring behind copy (deg)")
    axes.set_title("Phase against tone at 2 mV, tt")
    axes.legend()
    save(fig, "curve_adler.png")


def error_rate(folder):
    results, stopped = record.runs(folder, {"model_ber": ["ber", "bits", "level_mv"]})
    if stopped:
        raise CurveError("runs without the error-rate figures: " + ", ".join(run for _, run, _ in stopped))
    points = sorted((figures["level_mv"], figures["ber"], figures["bits"]) for figures in results.values())
    if len(points) < 2:
        raise CurveError(f"{folder} holds fewer than two levels")
    level, ber, bits = np.array(points).T
    fig, axes = figure()
    measured = ber > 0
    axes.semilogy(level[measured], ber[measured], "o-", label="model, tt")
    # a record without errors is drawn at one error in its bits, as a bound
    axes.semilogy(level[~measured], 1 / bits[~measured], "v", fillstyle="none", color=axes.lines[-1].get_color(),
                  label="no error (below 1 / bits)")
    axes.axhline(1e-3, color="0.5", lw=0.8)
    axes.set_xlabel("tone at the pins (mV peak)")
    axes.set_ylabel("bit error rate")
    axes.set_title("Error rate on the model, noise from .noise")
    axes.legend(fontsize=8)
    save(fig, "curve_error_rate.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves")
    parser.add_argument("run", type=pathlib.Path)
    parser.add_argument("ber", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        preamp_gain(args.run)
        frame(args.run)
        lock_range(args.run)
        adler(args.run)
        error_rate(args.ber)
    except (CurveError, record.RecordError, OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
