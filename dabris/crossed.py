"""Crossed corners: each block's shortest bench and the NF estimate at the crossings of records/crossed.toml, outside CI.

`python3 -m dabris.crossed --jobs` prints `BENCH CROSSING FOLDER` for each run that `make crossed` starts.
`python3 -m dabris.crossed` reads what those runs left and writes doc/crossed_corners.rst.
"""

import argparse
import csv
import dataclasses
import datetime
import itertools
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "records/crossed.toml"
RUNS = "build/signoff"
PAGE = "doc/crossed_corners.rst"
BLOCK_BENCHES = ("lnta_ac", "pre_test", "tia_loop", "tia_start", "bias_start", "lo_check", "atest_check")
BENCHES = (*BLOCK_BENCHES, "rx_noise")
# the block benches at the first four crossings, and the NF estimate, a receiver bench, at the 85 C ones
SCHEDULE = dict.fromkeys(BLOCK_BENCHES, ("x_ss_cold", "x_ff_hot_low", "x_ss_bcs", "x_ff_wcs")) | {
    "rx_noise": ("x_ff_hot_low", "x_ff_hot", "x_tt_hot_low")}
HEADER = ["row", "where", "value", "unit", "netlist"]
PRINTED = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)
MEASURE = re.compile(r"\s*(?:error: measure\s|\.?meas(?:ure)?\s.*failed!)", re.I)
BROKEN = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|^Traceback")
PARTS = ("res", "cap", "hbt")


class CrossedError(Exception):
    """An input that can't be read as signoff writes it."""


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    at: dict = dataclasses.field(default_factory=dict)
    corners: list = ()
    samples: int = 0
    origin: str = ""
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2].lower()

    @property
    def limit(self):
        unit = f" {self.unit}" * bool(self.unit)
        if None not in (self.minimum, self.maximum):
            return f"{self.minimum:g} to {self.maximum:g}{unit}"
        if self.minimum is not None:
            return f"min {self.minimum:g}{unit}"
        return f"max {self.maximum:g}{unit}"

    def margin(self, value):
        return min(sign * (value - bar) for sign, bar in ((1, self.minimum), (-1, self.maximum)) if bar is not None)

    def points(self, crossing):
        """The names signoff gives this row's runs at a crossing, one per combination of its conditions."""
        at = sorted((name.lower(), value if isinstance(value, list) else [value]) for name, value in self.at.items())
        names = [name for name, _ in at]
        return [" ".join([crossing, *(f"{name}={value}" for name, value in zip(names, values))])
                for values in itertools.product(*(values for _, values in at))]


@dataclasses.dataclass
class Cell:
    state: str
    value: float = None
    reason: str = ""

    @property
    def judged(self):
        return self.state in ("met", "missed")

    def text(self):
        if self.state == "not scheduled":
            return "not scheduled"
        if self.judged:
            return f"{number(self.value)} {self.state}"
        if self.state == "not taken":
            return f"not taken ({number(self.value)} printed)"
        return self.state


def number(value):
    return f"{value:g}" if value == int(value) and abs(value) < 1e6 else f"{value:#.4g}"


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CrossedError(f"{path}: {error}") from None


def load(path, root):
    """The [[corner]], [[spec]] and [[cell]] entries of a configuration and its includes, each tagged with its file."""
    data = read_toml(root / path)
    found = {"corner": [], "spec": [], "cell": []}
    includes = data.get("include", [])
    for inner in [includes] if isinstance(includes, str) else includes:
        for key, entries in load(inner, root).items():
            found[key] += entries
    for key in found:
        found[key] += [entry | {"origin": str(path)} for entry in data.get(key, [])]
    return found


def crossings(path, root):
    """The configuration's own corners, in order: its includes hold the locked ones."""
    return [corner["name"] for corner in read_toml(root / path).get("corner", [])]


def rows(entries, benches=BENCHES):
    """The rows that `signoff sim --samples 0` judges on these benches, bench by bench."""
    found = []
    for entry in entries:
        row = Row(entry["name"], entry.get("figure", ""), entry.get("min"), entry.get("max"), entry.get("unit", ""),
                  entry.get("about", ""), entry.get("at", {}), entry.get("corners", []), entry.get("samples", 0),
                  entry["origin"], entry.get("stretch", False))
        if row.bench in benches and (row.minimum, row.maximum) != (None, None):
            found.append(row)
    return sorted(found, key=lambda row: benches.index(row.bench))


def scheduled(bench, names, schedule):
    """The crossings, of those named, at which a bench runs; every one where the schedule is silent."""
    if schedule is None or bench not in schedule:
        return list(names)
    unknown = [name for name in schedule[bench] if name not in names]
    if unknown:
        raise CrossedError(f"{bench} is scheduled at {', '.join(unknown)}, which the configuration does not have")
    return [name for name in names if name in schedule[bench]]


def folder(runs, stem, bench, crossing):
    return Path(runs) / f"{stem}.sim.{bench}.{crossing}"


def read_values(path):
    """{row: [(value, where, netlist)]} from a values.csv."""
    found = {}
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise CrossedError(f"{path}: {error}") from None
    if not lines or lines[0] != HEADER:
        raise CrossedError(f"{path}: the first line is not {','.join(HEADER)}")
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(HEADER) or not line[0] or not line[1]:
            raise CrossedError(f"{path}: line {number} is not row,where,value,unit,netlist")
        try:
            value = float(line[2])
        except ValueError:
            raise CrossedError(f"{path}: line {number} has the value {line[2]!r}") from None
        if not math.isfinite(value):
            raise CrossedError(f"{path}: line {number} has the value {line[2]!r}")
        found.setdefault(line[0], []).append((value, line[1], line[4]))
    return found


def read_table(path):
    """{row's words: status} from a table.md."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CrossedError(f"{path}: {error}") from None
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit |") or not lines[0].rstrip().endswith("| Status |"):
        raise CrossedError(f"{path}: not a table of rows as signoff writes it")
    found = {}
    for line in lines[2:]:
        parts = [part.strip().replace(r"\|", "|") for part in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(parts) != 8:
            raise CrossedError(f"{path}: {line!r} does not have eight columns")
        found[parts[0]] = parts[7]
    return found


def printed(run):
    """{name: [numbers]} that a run printed into run.log and post.log, and whether it broke."""
    text = "\n".join(path.read_text(errors="replace") for path in (run / "run.log", run / "post.log") if path.is_file())
    found = {}
    for name, word in PRINTED.findall(text):
        try:
            found.setdefault(name.lower(), []).append(float(word))
        except ValueError:
            continue
    broken = any(BROKEN.search(line) and not MEASURE.match(line) for line in text.splitlines())
    return found, broken


def reason(log, row):
    """What signoff printed about a row that got no value, or its error, if its output was kept."""
    try:
        text = Path(log).read_text(errors="replace")
    except (OSError, TypeError):
        return ""
    match = re.search(rf"(?m)^row {re.escape(row.name)}, not measured: (.*)$|^(SIGNOFF ERROR: .*)$", text)
    return (match[1] or match[2]).strip() if match else ""


def cell(row, crossing, run, log=None):
    """The row's value at a crossing, from the folder of one `signoff sim` run."""
    spec, why = Path(run) / "spec", reason(log, row)
    if not (spec / "values.csv").is_file() or not (spec / "table.md").is_file():
        return Cell("not run", reason=why)
    values, status = read_values(spec / "values.csv"), read_table(spec / "table.md")
    words = row.about or row.name
    if words not in status:
        return Cell("not run", reason=why)
    taken = [value for value, where, _ in values.get(row.name, []) if where.split()[0] == crossing]
    if taken:
        worst = min(taken, key=row.margin)
        state = "met" if row.margin(worst) >= 0 else "missed"
        if not status[words].startswith(state):
            raise CrossedError(f"{spec / 'table.md'}: {row.name} is {status[words]!r}, but {worst:g} is {state} against {row.limit}")
        return Cell(state, worst)
    for point in row.points(crossing):
        where = spec / row.bench / re.sub(r"[^\w.+-]", "_", point)
        if not (where / "run.log").is_file():
            return Cell("not run", reason=why)
        numbers, broken = printed(where)
        good = [number for number in numbers.get(row.quantity, []) if math.isfinite(number)]
        if good and not broken:
            return Cell("not taken", min(good, key=row.margin), why)
        if broken:
            return Cell("run failed", reason=why)
    return Cell("no value", reason=why)


def netlists(runs):
    kinds = set()
    for run in runs:
        path = Path(run) / "spec" / "values.csv"
        if path.is_file():
            kinds |= {netlist for found in read_values(path).values() for _, _, netlist in found}
    return kinds


def describe(corner):
    parts = {corner.get(part, "typ") for part in PARTS}
    passives = f"{parts.pop()} passives" if len(parts) == 1 else ", ".join(f"{part} {corner.get(part, 'typ')}" for part in PARTS)
    return f"{corner['process']} devices, {corner['temp']:g} C, {corner['vdd']:g} V, {passives}"


def same(one, other):
    keys = ("process", "vdd", "temp", *PARTS, "params")
    return all(one.get(key, "typ") == other.get(key, "typ") for key in keys)


def listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def render(config, root, runs, benches, commit, date, schedule=None):
    """The page's text."""
    entries = load(config, root)
    names = crossings(config, root)
    corners = {corner["name"]: corner for corner in entries["corner"]}
    locked = [corner for corner in entries["corner"] if corner["origin"] != str(config)]
    stem = Path(config).stem
    judged = rows(entries["spec"], benches)
    left = [row for row in judged if row.samples]
    stretch = [row for row in judged if row.stretch and not row.samples]
    judged = [row for row in judged if not row.samples and not row.stretch]
    plan = {bench: scheduled(bench, names, schedule) for bench in benches}
    folders = {(bench, name): folder(runs, stem, bench, name) for bench in benches for name in plan[bench]}
    table = {(row.name, name): cell(row, name, folders[row.bench, name], f"{folders[row.bench, name]}.log")
             if name in plan[row.bench] else Cell("not scheduled") for row in judged for name in names}
    kinds = netlists(folders.values())
    drawn = [entry["name"] for entry in entries["cell"] if "layout" in entry]
    groups = {}
    for bench in benches:
        groups.setdefault(tuple(plan[bench]), []).append(f"`{bench}`")

    title = "Crossed corners"
    lines = [title, "=" * len(title), ""]
    runs_at = listing(f"{listing(which)} at {listing(where)}" for where, which in groups.items())
    if drawn:
        source = (f" Every run simulates the drawn {listing(drawn)} from its extracted layout and the other cells from "
                  f"their schematics (signoff's netlist column reads {listing(sorted(kinds))}).")
    else:
        source = f" Every value is from the {listing(sorted(kinds))} netlists." if kinds else ""
    lines += [f"Each bench was run once at each of its crossings, {runs_at}, with `signoff sim {config} BENCH --corner CROSSING --samples 0 -j 1 "
              f"--out {Path(runs) / f'{stem}.sim.BENCH.CROSSING'}`, on {date}, on commit {commit}." + source,
              "",
              f"This page is generated by `make crossed` from `dabris/crossed.py`. Nothing in it gates CI: "
              f"CI runs only the configurations in `signoff/`, and `{config}` is not among them.", ""]
    lines += ["Crossings", "---------", ""]
    for name in names:
        text = f"- {name}: {describe(corners[name])}"
        if twins := [corner["name"] for corner in locked if same(corner, corners[name])]:
            text += f". This equals the locked corner {listing(twins)}, and is listed because the review named it"
        lines.append(text + ".")
    lines.append("")
    notes = [f"`{row.name}` is held at {listing(row.corners)} alone in `{row.origin}`; here, as `signoff sim --corner` does, "
             f"it is judged at every crossing." for row in judged if row.corners]
    notes += [f"`{row.name}` is left out: it needs {row.samples} mismatch samples, which `--samples 0` does not run."
              for row in left]
    notes += [f"`{row.name}` is left out: it is a stretch row, which gates nothing." for row in stretch]
    if notes:
        lines += [*notes, ""]

    lines += ["Rows", "----", "",
              "One line for each row that these benches are judged by, with its limit from the configuration. "
              "A value is the worst that signoff took from the bench at that crossing. "
              "*not run*: the bench left no run there. *run failed*: the simulation stopped with an error. "
              "*no value*: the run printed no number for the figure. "
              "*not taken*: the bench printed a number that signoff did not accept. "
              "*not scheduled*: the bench is not run at that crossing.", "",
              ".. list-table::", "   :header-rows: 1", ""]
    head = ["Row", "Figure", "Limit", "Set in", *names]
    lines += [f"   {'*' if index == 0 else ' '} - {word}" for index, word in enumerate(head)]
    for row in judged:
        at = ", ".join(f"{name}={value:g}" if isinstance(value, float) else f"{name}={value}" for name, value in sorted(row.at.items()))
        words = [f"`{row.name}`", f"`{row.figure}`" + f" at {at}" * bool(at), row.limit, f"`{row.origin}`",
                 *(table[row.name, name].text() for name in names)]
        lines += [f"   {'*' if index == 0 else ' '} - {word}" for index, word in enumerate(words)]
    lines.append("")

    lines += ["Misses", "------", ""]
    missed = [(row, name, table[row.name, name]) for row in judged for name in names if table[row.name, name].state == "missed"]
    lines += [f"- `{row.bench}` at {name}: `{row.name}` {number(found.value)}{f' {row.unit}' * bool(row.unit)} against {row.limit}"
              for row, name, found in missed] or ["None."]
    lines.append("")

    lines += ["Without a value", "---------------", ""]
    empty = {}
    for bench in benches:
        for name in names:
            for row in judged:
                found = table[row.name, name]
                if row.bench == bench and not found.judged and found.state != "not scheduled":
                    empty.setdefault((bench, name, found.text(), found.reason), []).append(f"`{row.name}`")
    lines += [f"- `{bench}` at {name}: {text} ({', '.join(which)})" + (f"; signoff: {why[:300]}" if why else "")
              for (bench, name, text, why), which in empty.items()] or ["None: every row has a value at every crossing."]
    lines.append("")
    return "\n".join(lines)


def git(root, *words):
    try:
        return subprocess.run(["git", *words], cwd=root, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise CrossedError(f"git {words[0]}: {error}") from None


def commit(root, page, start=None):
    """The short commit, the one at the start if it differs, and a word on tracked files that differ from it."""
    short = git(root, "rev-parse", "--short", "HEAD").strip()
    if start and start != short:
        short = f"{start} at the start and {short} at the end"
    page, root = Path(page).resolve(), Path(root).resolve()
    outside = [f":(exclude){page.relative_to(root)}"] if page.is_relative_to(root) else []
    changed = git(root, "status", "--porcelain", "--untracked-files=no", "--", ".", *outside).splitlines()
    return short + f" ({len(changed)} tracked file{'s' * (len(changed) > 1)} of the work tree differing from it)" * bool(changed)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dabris.crossed")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--page", default=PAGE)
    parser.add_argument("--jobs", action="store_true", help="print BENCH CROSSING FOLDER for each run, and write nothing")
    parser.add_argument("--start", help="the short commit when the runs began")
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        if args.jobs:
            stem = Path(args.config).stem
            for bench in BENCHES:
                for name in scheduled(bench, crossings(args.config, root), SCHEDULE):
                    print(bench, name, folder(args.runs, stem, bench, name))
            return 0
        text = render(args.config, root, args.runs, BENCHES, commit(root, args.page, args.start),
                      datetime.date.today().isoformat(), SCHEDULE)
    except CrossedError as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 1
    Path(args.page).write_text(text)
    print(f"wrote {args.page}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
