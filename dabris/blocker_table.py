"""Swing and wanted-tone level at each stage of the blocker path, from the blocker_nodes bench.

Run as `python3 -m dabris.blocker_table OUT.rst TITLE CORNER=FOLDER ...`, where each folder holds
the nodes.txt that the deck wrote at that corner, and TITLE names the run.
"""

import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError
from .post import BLOCKER_ON, BLOCKER_SETTLE, SETTLE, TONE_DBM, WINDOW
from .waveform import read_wrdata

F_LO = 1.0e9
F_WANTED = 10e6
F_BLOCKER = 80e6
# below a nanovolt the tone is numerical noise, not a signal
FLOOR = 1e-9

# name, plus node, minus node (differential) or None, band
STAGES = [
    ("rfin", "v(rfin)", None, "rf"),
    ("preselect output op", "v(xdut.xpre.op)", None, "rf"),
    ("LNTA output rfx", "v(xdut.rfx)", None, "rf"),
    ("baseband node bb_ip", "v(xdut.bb_ip)", None, "bb"),
    ("baseband node bb_in", "v(xdut.bb_in)", None, "bb"),
    ("baseband node bb_qp", "v(xdut.bb_qp)", None, "bb"),
    ("baseband node bb_qn", "v(xdut.bb_qn)", None, "bb"),
    ("TIA output out_ip", "v(out_ip)", None, "bb"),
    ("TIA output out_in", "v(out_in)", None, "bb"),
    ("TIA output out_qp", "v(out_qp)", None, "bb"),
    ("TIA output out_qn", "v(out_qn)", None, "bb"),
    ("I output, differential", "v(out_ip)", "v(out_in)", "bb"),
]


def stage_rows(waves):
    """Blocker amplitude and wanted-tone levels at every stage, in volts and dB."""
    emf_half = measure.source_emf_peak(TONE_DBM) / 2
    blocked = BLOCKER_ON + BLOCKER_SETTLE
    rows = []
    for name, plus, minus, band in STAGES:
        signal = waves[plus] - (waves[minus] if minus else 0.0)
        wanted_f = F_LO + F_WANTED if band == "rf" else F_WANTED
        blocker_f = F_LO + F_BLOCKER if band == "rf" else F_BLOCKER
        blocker = abs(measure.tone(waves.time, signal, blocker_f, blocked, blocked + WINDOW))
        alone = abs(measure.tone(waves.time, signal, wanted_f, SETTLE, SETTLE + WINDOW))
        with_blocker = abs(measure.tone(waves.time, signal, wanted_f, blocked, blocked + WINDOW))
        if alone < FLOOR or with_blocker < FLOOR:
            raise MeasureError(f"{name}: no wanted tone")
        rows.append({
            "stage": name,
            "blocker_v": blocker,
            "wanted_v": alone,
            "gain_db": 20 * np.log10(alone / emf_half),
            "change_db": 20 * np.log10(with_blocker / alone),
        })
    return rows


def table(rows):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Stage",
        "     - Blocker, peak (mV)",
        "     - Wanted tone alone (mV)",
        "     - Wanted tone from half the EMF (dB)",
        "     - Wanted tone with the blocker on (dB change)",
    ]
    for row in rows:
        lines += [
            f"   * - {row['stage']}",
            f"     - {1e3 * row['blocker_v']:.1f}",
            f"     - {1e3 * row['wanted_v']:.3f}",
            f"     - {row['gain_db']:.2f}",
            f"     - {row['change_db']:+.2f}",
        ]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 3 or any("=" not in entry for entry in argv[2:]):
        print("usage: python3 -m dabris.blocker_table OUT.rst TITLE CORNER=FOLDER ...", file=sys.stderr)
        return 2
    out, title, entries = Path(argv[0]), argv[1], [entry.split("=", 1) for entry in argv[2:]]
    names = [plus for _, plus, _, _ in STAGES]
    text = [title, "=" * len(title), "",
            "Written by `python3 -m dabris.blocker_table` from the `blocker_nodes` bench. The wanted tone is -40 dBm at LO+10 MHz and the blocker -8 dBm at LO+80 MHz, "
            f"switched on at {BLOCKER_ON * 1e9:.0f} ns. Levels are peak amplitudes at the tone's own frequency, "
            "at RF for rfin, op and rfx and at baseband for the rest.", ""]
    try:
        for corner, folder in entries:
            waves = read_wrdata(Path(folder) / "nodes.txt", sorted(set(names)))
            text += [corner, "-" * len(corner), "", table(stage_rows(waves))]
    except (MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out.write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
