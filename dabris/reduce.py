"""Merge the parallel fingers and units of an extracted netlist before it is simulated.

Run as `python3 -m dabris.reduce IN.spice OUT.spice`. Magic writes every finger of a PCell
transistor and every unit of a capacitor array as a device of its own, which makes each receiver
transient about 1.2 times as slow. Devices on the same nets with the same model and size are
written as one with m, which ngspice simulates exactly as that many copies. The fingers keep
their own w and ng, since the kit's model gives a multi-finger device (ng) less gate-drain
capacitance than the same fingers drawn apart, and their junction areas and perimeters are
averaged, orientation included. Capacitors with both plates on one net (the array's dummies)
are dropped, but a shorted resistor stays for its capacitance to the substrate. Every other
line, the wiring capacitors included, is kept as it is.
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAP_MODELS = ("cap_cmim",)
SHORTED_DROPPED = ("cap_cmim",)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
JUNCTIONS = ("ad", "as", "pd", "ps")


class ReduceError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ReduceError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def parse(line):
    """An X line as (name, nets, model, parameters)."""
    words = line.split()
    params = OrderedDict()
    plain = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        elif params:
            raise ReduceError(f"net after a parameter: {line}")
        else:
            plain.append(word)
    if len(plain) < 2:
        raise ReduceError(f"no model: {line}")
    return words[0], plain[:-1], plain[-1], params


def mos_key(nets, model, params):
    if len(nets) != 4:
        raise ReduceError(f"{model} with {len(nets)} nets")
    drain, gate, source, bulk = nets
    if "w" not in params or "l" not in params:
        raise ReduceError(f"{model} without w or l")
    if int(number(params.get("m", "1"))) != 1:
        raise ReduceError(f"{model} with m other than 1")
    sizes = tuple(f"{number(params[k]):.6e}" for k in ("w", "l"))
    return (model, gate, bulk, frozenset((drain, source)), sizes, int(number(params.get("ng", "1"))))


def reduce_lines(lines):
    out, merged, counts = [], OrderedDict(), {"kept": 0, "merged": 0, "dropped": 0}
    for line in lines:
        if not line.startswith(("X", "x")):
            out.append(line)
            continue
        name, nets, model, params = parse(line)
        if model in SHORTED_DROPPED and len(set(nets[:2])) == 1:
            counts["dropped"] += 1
            continue
        if model in MOS_MODELS:
            key = mos_key(nets, model, params)
        elif model in CAP_MODELS:
            if len(nets) != 2 or set(params) - {"w", "l", "m"}:
                raise ReduceError(f"unexpected capacitor: {line}")
            key = (model, tuple(nets), params["w"], params["l"])
        else:
            out.append(line)
            counts["kept"] += 1
            continue
        if key in merged:
            merged[key].append((nets, params))
            counts["merged"] += 1
        else:
            merged[key] = [(nets, params)]
            out.append(key)
    text = []
    for index, item in enumerate(out):
        if isinstance(item, tuple):
            text.append(write(f"XM{index}", item, merged[item]))
        else:
            text.append(item)
    return text, counts


def write(name, key, devices):
    model = key[0]
    nets, params = devices[0]
    if model in CAP_MODELS:
        count = sum(int(number(p.get("m", "1"))) for _, p in devices)
        return f"{name} {nets[0]} {nets[1]} {model} w={params['w']} l={params['l']} m={count}"
    drain, source = nets[0], nets[2]
    total = {k: 0.0 for k in JUNCTIONS}
    for device_nets, device_params in devices:
        flipped = device_nets[0] != drain
        for k in JUNCTIONS:
            source_key = SWAPPED[k] if flipped else k
            if source_key in device_params:
                total[k] += number(device_params[source_key])
    count = len(devices)
    rest = " ".join(f"{k}={v}" for k, v in params.items() if k not in JUNCTIONS + ("m",))
    junctions = " ".join(f"{k}={total[k] / count:.6g}" for k in JUNCTIONS if k in params)
    return f"{name} {drain} {nets[1]} {source} {nets[3]} {model} {rest} {junctions} m={count}".rstrip()


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m dabris.reduce IN.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    if not source.is_file():
        print(f"reduce: no netlist {source}", file=sys.stderr)
        return 1
    lines = source.read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        print(f"reduce: {source} has continuation lines, which this reader does not join", file=sys.stderr)
        return 1
    try:
        text, counts = reduce_lines(lines)
    except ReduceError as error:
        print(f"reduce: {source}: {error}", file=sys.stderr)
        return 1
    if not any(line.lower().startswith(".subckt") for line in text):
        print(f"reduce: {source} holds no subcircuit", file=sys.stderr)
        return 1
    header = f"* {source.name} with parallel devices merged by dabris/reduce.py"
    target.write_text("\n".join([header] + text) + "\n")
    print(f"reduce: {counts['merged']} devices merged into others, {counts['dropped']} shorted dropped, "
          f"{target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
