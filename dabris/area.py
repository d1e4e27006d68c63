"""Area: the drawn core from its GDS, and an estimate for the cells that are not drawn.

Each device's footprint is summed from the cells' netlists and scaled by the ratio that the drawn
core shows between its own device sum and its drawn area. It runs as a script under the kit's
python, which has the klayout module: $PYTHON_EXE dabris/area.py NETLIST_DIR GDS.
"""

import re
import sys
from pathlib import Path


class MeasureError(ValueError):
    """A netlist or layout from which no area can be read."""

CELLS = ["bias", "lnta", "preselect", "mixer", "ota", "cmfb", "tia_fb", "lo_div", "lo_drv", "atest_mux", "mode_buf"]
# cells placed more than once in the receiver
COUNT = {"ota": 2, "cmfb": 2, "tia_fb": 2, "tia_core": 2}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MeasureError(f"'{text}' is not a number")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def footprint_um2(model, params):
    """A device's drawn area with its spacing, in um2."""
    w = number(params.get("w", "0")) * 1e6
    l = number(params.get("l", "0")) * 1e6
    m = number(params.get("m", "1"))
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        fingers = number(params.get("ng", "1"))
        return m * (w / fingers + 0.6) * (fingers * (l + 0.46) + 0.46)
    if model == "cap_cmim":
        return m * (w + 1.2) * (l + 1.2)
    if model == "rppd":
        return m * (w + 0.8) * (l + 1.0)
    if model == "cparasitic":
        return 0.0
    raise MeasureError(f"no footprint for device model {model}")


def subcircuits(path):
    text = Path(path).read_text()
    found = {}
    for match in re.finditer(r"(?ms)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text):
        found[match.group(1)] = match.group(2).splitlines()
    if not found:
        raise MeasureError(f"{path}: no subcircuit")
    return found


def device_um2(name, circuits):
    """Summed footprint of a subcircuit and the subcircuits it places."""
    total = 0.0
    for line in circuits[name]:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        params = dict(w.split("=", 1) for w in words if "=" in w)
        names = [w for w in words[1:] if "=" not in w]
        model = names[-1]
        if model in CELLS:
            continue
        if model in circuits:
            total += number(params.get("m", "1")) * device_um2(model, circuits)
        else:
            total += footprint_um2(model, params)
    return total


def drawn_um2(gds):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()
    return box.width() * box.height()


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m dabris.area NETLIST_DIR GDS", file=sys.stderr)
        return 2
    folder, gds = Path(argv[0]), Path(argv[1])
    try:
        sums = {cell: device_um2(cell, subcircuits(folder / f"{cell}.spice")) for cell in CELLS}
        # the tia's own devices (input sinks and bias diode) are written in SPICE
        sums["tia_core"] = device_um2("tia_core", subcircuits(Path(__file__).parents[1] / "spice" / "tia.spice"))
        drawn = drawn_um2(gds)
    except (MeasureError, OSError, KeyError) as error:
        print(f"error: area: {error}", file=sys.stderr)
        return 1
    ratio = drawn / sums["preselect"]
    others = [cell for cell in sums if cell != "preselect"]
    rest = sum(COUNT.get(cell, 1) * sums[cell] * ratio for cell in others)
    print(f"core_drawn_um2 = {drawn:.0f}")
    print(f"core_device_sum_um2 = {sums['preselect']:.0f}")
    print(f"layout_ratio = {ratio:.3f}")
    for cell in others:
        print(f"{cell}_estimate_um2 = {COUNT.get(cell, 1) * sums[cell] * ratio:.0f}")
    print(f"rest_estimate_um2 = {rest:.0f}")
    print(f"total_estimate_um2 = {drawn + rest:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
