"""The datasheet's results tables, written from a finished signoff run of signoff/dabris.toml."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

from .measure import MeasureError
from .post import echoed
from .records import table as rst_table

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
LIMIT_FILES = ["signoff/dabris.limits.toml", "signoff/dabris.toml"]
MODEL_FIGURES = [("model_gain_db", "rx_gain_db", "Gain at LO+10 MHz (dB)"),
                 ("model_flat_db", "rx_flat_db", "Gain at LO+10 MHz less gain at LO+30 MHz (dB)"),
                 ("model_rfin_droop_db", "rx_rfin_droop_db", "Droop at rfin from LO+10 to LO+30 MHz (dB)")]


def rows_in_order():
    """Every [[spec]] row as (name, limit text, about, min, max), the locked rows first."""
    rows = []
    for path in LIMIT_FILES:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            unit = f" {spec['unit']}" if spec.get("unit") else ""
            if "min" in spec and "max" in spec:
                limit = f"{spec['min']:g} to {spec['max']:g}{unit}"
            elif "min" in spec:
                limit = f"{spec['min']:g}{unit} min"
            else:
                limit = f"{spec['max']:g}{unit} max"
            if spec.get("stretch"):
                limit += ", stretch"
            rows.append((spec["name"], limit, spec.get("about", ""), spec.get("min"), spec.get("max")))
    return rows


def run_values(run):
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {}
    with open(path) as handle:
        for line in csv.DictReader(handle):
            try:
                found.setdefault(line["row"], []).append((line["where"], float(line["value"])))
            except (KeyError, ValueError):
                raise MeasureError(f"{path}: unreadable line {line}") from None
    return found


def status(run):
    """Each row's status as the run's own table writes it, keyed by the row's description."""
    path = Path(run) / "spec" / "table.md"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")][2:]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    return {row[0]: row[-1] for row in cells}


def worst(found, low, high):
    """The (where, value) farthest toward its limit: the lowest against a min, the highest against a max."""
    if low is not None and high is not None:
        return min(found, key=lambda item: min(item[1] - low, high - item[1]))
    if low is not None:
        return min(found, key=lambda item: item[1])
    return max(found, key=lambda item: item[1])


def results_table(run):
    values = run_values(run)
    verdicts = status(run)
    out = []
    for name, limit, about, low, high in rows_in_order():
        if about not in verdicts:
            raise MeasureError(f"the run's table has no row '{about}' ({name})")
        # every cell but the drawn core is simulated from its schematic, which signoff's words note
        verdict = verdicts[about].replace(" on the schematic", "")
        found = values.get(name, [])
        samples = [v for where, v in found if "sample" in where]
        corners = [(where.split()[0], v) for where, v in found if "sample" not in where and where.split()[0] in CORNERS]
        typical = next((f"{v:.4g}" for where, v in corners if where == "tt"), "")
        corner_text = ""
        if len(corners) > 1 or (corners and corners[0][0] != "tt"):
            where, value = worst(corners, low, high)
            corner_text = f"{value:.4g} ({where})"
        mismatch = f"{min(samples):.4g} to {max(samples):.4g} ({len(samples)} samples)" if samples else ""
        out.append([name, limit, typical, corner_text, mismatch, verdict])
    return out


def model_table(run):
    out = []
    for corner in CORNERS:
        path = Path(run) / "spec" / "model" / corner / "command.log"
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        text = path.read_text(errors="replace")
        cells = [corner]
        for model, transistor, _ in MODEL_FIGURES:
            cells.append(f"{echoed(text, model, str(path)):.2f} / {echoed(text, transistor, str(path)):.2f}")
        out.append(cells)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dabris.datasheet")
    parser.add_argument("--run", required=True, help="signoff output folder of signoff/dabris.toml")
    parser.add_argument("--name", required=True, help="the run's name for the datasheet")
    parser.add_argument("--out", default="doc/datasheet_results.rst")
    args = parser.parse_args(argv)
    try:
        results = results_table(args.run)
        model = model_table(args.run)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"error: datasheet: {error}", file=sys.stderr)
        return 1
    text = (f".. generated by make datasheet-tables (dabris/datasheet.py) from {args.name}\n\n"
            f"Every row of the specification and the project's own rows, from {args.name}. The worst corner "
            "is the one farthest toward the limit, and mismatch runs over the fixed-seed samples at tt.\n\n"
            + rst_table(["Row", "Limit", "tt", "Worst corner", "Mismatch", "Status"], results)
            + f"\nThe model against the transistors at each corner, model / transistors, from the model bench "
            f"of the same run.\n\n"
            + rst_table(["Corner"] + [label for _, _, label in MODEL_FIGURES], model))
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
