"""The datasheet's plots: the model's records with the transistor points of a signoff run."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .measure import MeasureError  # noqa: E402
from .post import MULTITONE_MHZ, echoed  # noqa: E402
from .records import transistor_rows as values  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}


def read_record(path):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise MeasureError(f"{path} holds no row")
    return rows


def figure_of(run, bench, corner, name):
    path = Path(run) / "spec" / bench / corner / "post.log"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return echoed(path.read_text(errors="replace"), name, str(path))


def finish(figure, axes, path, note, **legend):
    axes.grid(True, alpha=0.3)
    axes.legend(**{"fontsize": 7, **legend})
    figure.text(0.01, 0.01, note, fontsize=6, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)


def gain_plot(run, offset, path, note):
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    table = values(run)
    for corner in CORNERS:
        rows = [r for r in offset if r["corner"] == corner and float(r["offset_mhz"]) > 0]
        axes.plot([float(r["offset_mhz"]) for r in rows], [float(r["gain_db"]) for r in rows],
                  color=COLOURS[corner], label=f"{corner} model")
        gain = table[("gain", corner)]
        flat = table[("flatness", corner)]
        axes.plot([10, 30], [gain, gain - flat], "o", color=COLOURS[corner], label=f"{corner} transistors")
    axes.axhline(26, color="gray", linestyle=":", linewidth=1)
    axes.set_xlabel("offset from the LO (MHz)")
    axes.set_ylabel("conversion gain (dB)")
    finish(figure, axes, path, note)


def s11_plot(run, offset, path, note):
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        rows = [r for r in offset if r["corner"] == corner]
        axes.plot([float(r["offset_mhz"]) for r in rows], [float(r["s11_db"]) for r in rows],
                  color=COLOURS[corner], label=f"{corner} model")
        points = []
        for mhz in MULTITONE_MHZ:
            name = f"s11_{'p' if mhz > 0 else 'm'}{abs(mhz):g}_db".replace(".", "p")
            points.append(figure_of(run, "rx_multitone", corner, name))
        axes.plot(MULTITONE_MHZ, points, "o", color=COLOURS[corner], label=f"{corner} transistors")
    axes.axhline(-10, color="gray", linestyle=":", linewidth=1)
    axes.set_xlabel("offset from the LO (MHz)")
    axes.set_ylabel("S11 (dB)")
    finish(figure, axes, path, note)


def compression_plot(run, blocker, path, note):
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    table = values(run)
    for corner in CORNERS:
        for power, style in ((-8.0, "-"), (-5.0, "--")):
            rows = [r for r in blocker if r["corner"] == corner and float(r["blocker_dbm"]) == power]
            axes.plot([float(r["blocker_offset_mhz"]) for r in rows], [float(r["comp_db"]) for r in rows],
                      style, color=COLOURS[corner], label=f"{corner} model, {power:g} dBm")
        axes.plot([80], [table[("compression", corner)]], "o", color=COLOURS[corner],
                  label=f"{corner} transistors, -8 dBm")
    axes.plot([80], [table[("compression_stretch", "tt pblk_dbm=-5")]], "s", color=COLOURS["tt"], fillstyle="none",
              label="tt transistors, -5 dBm")
    axes.axhline(1, color="gray", linestyle=":", linewidth=1)
    axes.set_xlabel("blocker offset from the LO (MHz)")
    axes.set_ylabel("compression of LO+10 MHz (dB)")
    axes.set_yscale("log")
    finish(figure, axes, path, note, fontsize=6, ncol=2, loc="lower left")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dabris.plots")
    parser.add_argument("--run", required=True, help="signoff output folder of the receiver's run")
    parser.add_argument("--name", required=True, help="the run's name, printed on each plot")
    args = parser.parse_args(argv)
    try:
        offset = read_record("records/model_offset.csv")
        blocker = read_record("records/model_blocker.csv")
        note = f"model: records/ from {args.name}; transistors (points): {args.name}"
        gain_plot(args.run, offset, "doc/plot_gain.png", note)
        s11_plot(args.run, offset, "doc/plot_s11.png", note)
        compression_plot(args.run, blocker, "doc/plot_compression.png", note)
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"error: plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
