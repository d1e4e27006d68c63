"""One bench at tt through `signoff sim`, judged as a first look rather than a sign-off.

Run as `python3 -m dabris.typical CONFIG BENCH` from the project's root. It exits 0 when every
row of the bench was measured, missed rows included, and 1 when the simulation or a figure
failed, so a broken install is told apart from a row that the design still misses.
"""

import subprocess
import sys
from pathlib import Path

STATUS_MET = "met"
STATUS_MISSED = "missed"


class TypicalError(Exception):
    pass


def read_table(path):
    """Rows of signoff's table.md as (row, worst, status, limit, unit), each status met or missed."""
    if not path.is_file():
        raise TypicalError(f"{path}: signoff wrote no table")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    header = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    if len(lines) < 2 or lines[0] != header or not set(lines[1]) <= set("|-"):
        raise TypicalError(f"{path}: not the table that signoff writes")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8 or not line.startswith("|") or not line.endswith("|"):
            raise TypicalError(f"{path}: unreadable row: {line}")
        row, limit, worst, unit, status = cells[0], cells[1], cells[2], cells[3], cells[7]
        if status.startswith(STATUS_MET):
            kind = STATUS_MET
        elif status.startswith(STATUS_MISSED):
            kind = STATUS_MISSED
        else:
            raise TypicalError(f"row {row}: {status}")
        if not worst:
            raise TypicalError(f"row {row} is {status} but has no figure")
        rows.append((row, worst, kind, limit, unit))
    if not rows:
        raise TypicalError(f"{path}: no row was judged")
    return rows


def run(config, bench, out):
    command = ["signoff", "sim", config, bench, "--corner", "tt", "--samples", "0", "--out", str(out)]
    code = subprocess.call(command)
    if code not in (0, 1):
        raise TypicalError(f"signoff sim exited with {code}")
    rows = read_table(out / "spec" / "table.md")
    if code == 1 and all(row[2] == STATUS_MET for row in rows):
        raise TypicalError("signoff sim exited with 1 although every row was met")
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m dabris.typical CONFIG BENCH", file=sys.stderr)
        return 2
    config, bench = argv
    if not Path(config).is_file():
        print(f"typical: no configuration {config}", file=sys.stderr)
        return 2
    try:
        rows = run(config, bench, Path("build") / "typical" / bench)
    except TypicalError as error:
        print(f"typical: FAILED, {error}", file=sys.stderr)
        return 1

    missed = [f"{row}: {worst} {unit} ({limit})" for row, worst, kind, limit, unit in rows
              if kind == STATUS_MISSED]
    print()
    if missed:
        print(f"typical: {bench} ran at tt, where it misses {len(missed)} of its {len(rows)} rows:")
        for line in missed:
            print(f"typical:   {' '.join(line.split())}")
    else:
        print(f"typical: {bench} ran at tt and met every one of its rows there.")
    print("typical: this is one bench at one corner; `make check` is the sign-off over every corner and sample.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
