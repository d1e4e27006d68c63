"""The controller through the stock OpenROAD flow for ihp-sg13g2, timed one corner at a time."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow" / "ctrl"
PLATFORM = "ihp-sg13g2"
TOOLS = ("make", "yosys", "openroad")
# (corner, check, figure): setup at the slow corner, hold at the fast one
TIMING = [("slow", "max", "setup_slack_ns"), ("fast", "min", "hold_slack_ns")]

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")


class FlowError(Exception):
    pass


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: '{text}' is not a number") from None
    # OpenSTA writes INF where nothing is constrained
    if value != value or abs(value) >= 1e29:
        raise FlowError(f"{where}: {text} is no slack")
    return value


def route_violations(report, log):
    """Violations in the detailed router's DRC report, which must agree with its log's last count."""
    if not report.is_file():
        raise FlowError(f"{report}: no DRC report")
    count = 0
    for number, line in enumerate(report.read_text(errors="replace").splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (count and line[0] in " \t"):
            raise FlowError(f"{report}:{number}: not a line of a violation: {line!r}")
    if not log.is_file():
        raise FlowError(f"{log}: no router log")
    logged = re.findall(r"Number of violations = (\d+)\.", log.read_text(errors="replace"))
    if not logged:
        raise FlowError(f"{log}: the router logged no count of violations")
    if int(logged[-1]) != count:
        raise FlowError(f"{report} lists {count} violations where {log} counts {logged[-1]}")
    return count


def worst_slack(report, check):
    """The worst slack in ns of a report of paths that ends in OpenSTA's 'worst slack CHECK'."""
    if not report.is_file():
        raise FlowError(f"{report}: no timing report")
    slacks, worst = [], []
    for number, line in enumerate(report.read_text(errors="replace").splitlines(), 1):
        where = f"{report}:{number}"
        if found := SLACK.match(line):
            slack = _number(found[1], where)
            if (slack < 0 and found[2] == "MET") or (slack > 0 and found[2] == "VIOLATED"):
                raise FlowError(f"{where}: slack {slack} marked {found[2]}")
            slacks.append(slack)
        elif found := WORST.match(line):
            if found[1] != check:
                raise FlowError(f"{where}: worst slack for {found[1]}, not {check}")
            worst.append(_number(found[2], where))
    if not slacks:
        raise FlowError(f"{report}: no path")
    if len(worst) != 1:
        raise FlowError(f"{report}: expected one line 'worst slack {check}', found {len(worst)}")
    # the report rounds each path's slack as it rounds the worst
    if abs(min(slacks) - worst[0]) > 1e-3:
        raise FlowError(f"{report}: worst slack {worst[0]} but a path has {min(slacks)}")
    return min(slacks + worst)


def make_variables(text, names):
    """The values that the flow's print-NAME targets wrote as lines 'NAME: value'."""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            found[name] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError(f"the flow gave no value for {', '.join(missing)}")
    return found


def _kit():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME is '{flow_home}': it must name OpenROAD-flow-scripts' flow folder")
    if not (Path(flow_home) / "platforms" / PLATFORM / "config.mk").is_file():
        raise FlowError(f"FLOW_HOME {flow_home} has no platform {PLATFORM}")
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root or not (Path(pdk_root) / PLATFORM).is_dir():
        raise FlowError(f"PDK_ROOT is '{pdk_root}': it must hold the kit {PLATFORM}")
    for tool in TOOLS:
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")
    return Path(flow_home)


def _run(what, command, log, cwd, env=None):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise FlowError(f"{what} failed with exit {done.returncode}; its log {log} ends:\n{tail}")


def run():
    flow_home = _kit()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl_flow").resolve()
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    make = ["make", "-f", str(flow_home / "Makefile"), f"FLOW_HOME={flow_home}",
            f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}"]

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    _run("reading the flow's settings", make + [f"print-{name}" for name in names], folder / "variables.log", work)
    paths = make_variables((folder / "variables.log").read_text(), names)
    results, reports, logs = (Path(paths[name]) for name in names[:3])

    _run("the flow", make + ["finish"], folder / "flow.log", work)
    figures = {"route_violations": route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")}

    for corner, check, figure in TIMING:
        report = folder / f"{figure}_{corner}.rpt"
        report.unlink(missing_ok=True)
        env = dict(os.environ, CTRL_ODB=str(results / "6_final.odb"), CTRL_SPEF=str(results / "6_final.spef"),
                   CTRL_LIBS=paths[f"{corner.upper()}_LIB_FILES"], CTRL_SDC=str(FLOW / "constraint.sdc"),
                   CTRL_CHECK=check, CTRL_REPORT=str(report))
        _run(f"timing at the {corner} corner", ["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "final_timing.tcl")],
             folder / f"timing_{corner}.log", work, env)
        figures[figure] = worst_slack(report, check)
    return figures


def main():
    start = time.monotonic()
    try:
        figures = run()
    except FlowError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ctrl_flow: {time.monotonic() - start:.0f} s wall, {used.ru_utime + used.ru_stime:.0f} s CPU", file=sys.stderr)
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
