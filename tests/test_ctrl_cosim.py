import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
INCLUDE = ROOT / "benches" / "include"
CASES = ROOT / "tests" / "cases" / "modes"
VDD = 1.2
OUTPUTS = ["lnta_off", "pre_off", "test", "lo_off", "lo_rst_n", "sel1", "sel0"]
RESET = dict(lnta_en=1, pre_en=1, test=0, lo_en=1, lo_rst=0, sel1=0, sel0=0)


def pins(mode):
    """The controller's output levels for a mode written as the register map's enables."""
    return dict(lnta_off=1 - mode["lnta_en"], pre_off=1 - mode["pre_en"], test=mode["test"],
                lo_off=1 - mode["lo_en"], lo_rst_n=1 - mode["lo_rst"], sel1=mode["sel1"], sel0=mode["sel0"])


@pytest.fixture(scope="module")
def controller():
    for tool in ("make", "iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is needed for the controller cosimulation"
    subprocess.run(["make", "-s", "-f", "ctrl.mk", "ctrl"], cwd=ROOT, check=True)
    text = (SPICE / "ctrl.spice").read_text()
    assert "$ROOT/build/ctrl/" in text
    return text.replace("$ROOT", str(ROOT))


def stimulus(word, edges):
    """Tester waveforms like the mode files, with any number of sclk edges."""
    bits = [(word >> (7 - k)) & 1 for k in range(8)]
    waves = {"rst_n": [(0.0, 0), (5.0, 1)], "sclk": [(0.0, 0)], "sdi": [(0.0, 0)]}
    for k in range(edges):
        start = 8.0 + 8.0 * k
        waves["sdi"].append((start, bits[k % 8]))
        waves["sclk"] += [(start + 4.0, 1), (start + 8.0, 0)]
    load = 8.0 + 8.0 * max(edges, 8) + 4.0
    waves["sload"] = [(0.0, 0), (load, 1), (load + 8.0, 0)]

    lines = []
    for name, steps in waves.items():
        points, level = [(0.0, steps[0][1])], steps[0][1]
        for time, new in steps[1:]:
            if new != level:
                points += [(time, level), (time + 0.1, new)]
                level = new
        pwl = " ".join(f"{t:g}n {'{vdd}' if v else '0'}" for t, v in points)
        lines += [f"vtester_{name} tester_{name} 0 pwl({pwl})", f"rtester_{name} tester_{name} {name} 50"]
    return "\n".join(lines) + "\n", load + 20.0


def run(tmp_path, controller, stimulus_text, stop_ns):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    (tmp_path / "ctrl.spice").write_text(controller)
    (tmp_path / "stimulus.spice").write_text(stimulus_text)
    loads = "\n".join(f"cload_{n} {n} 0 20f" for n in OUTPUTS)
    measures = "\n".join(
        f"meas tran out_{n} find v({n}) at={stop_ns - 1}n\nmeas tran reset_{n} find v({n}) at=3n" for n in OUTPUTS
    )
    (tmp_path / "deck.sp").write_text(
        f"""controller cosimulation
.param vdd={VDD}
vsupply vdd 0 {{vdd}}
.include ctrl.spice
.include stimulus.spice
xctrl rst_n sclk sdi sload {' '.join(OUTPUTS)} vdd 0 dabris_ctrl_a
{loads}
.option method=gear reltol=1e-4
.control
tran 10p {stop_ns}n
{measures}
.endc
.end
"""
    )
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120
    )
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    values = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", log, flags=re.M))
    figures = {}
    for prefix in ("out", "reset"):
        for name in OUTPUTS:
            key = f"{prefix}_{name}"
            assert key in values, f"{key} missing from the ngspice log:\n{log}"
            figures[key] = float(values[key])
    return figures


def check(figures, prefix, expected):
    expected = pins(expected)
    for name in OUTPUTS:
        assert figures[f"{prefix}_{name}"] == pytest.approx(expected[name] * VDD, abs=0.01 * VDD), name


@pytest.mark.parametrize(
    "mode_file, expected",
    [
        (INCLUDE / "mode_linear.spice", RESET),
        (CASES / "mode_test.spice", dict(lnta_en=0, pre_en=1, test=1, lo_en=0, lo_rst=1, sel1=0, sel0=0)),
        (CASES / "mode_lnta_off.spice", dict(lnta_en=0, pre_en=1, test=0, lo_en=1, lo_rst=0, sel1=0, sel0=0)),
    ],
    ids=["linear", "test", "lnta_off"],
)
def test_mode_files(tmp_path, controller, mode_file, expected):
    figures = run(tmp_path, controller, mode_file.read_text(), 100)
    check(figures, "reset", RESET)
    check(figures, "out", expected)


@pytest.mark.parametrize(
    "word, edges, expected",
    [
        (0x06, 7, RESET),
        (0x06, 9, RESET),
        (0x06, 16, RESET),
        (0x2B, 8, dict(RESET, sel1=1)),
        (0x1F, 8, dict(lnta_en=0, pre_en=1, test=1, lo_en=0, lo_rst=1, sel1=0, sel0=1)),
        (0xC0, 8, dict(lnta_en=0, pre_en=0, test=0, lo_en=0, lo_rst=1, sel1=0, sel0=0)),
    ],
)
def test_word_length_and_bit_order(tmp_path, controller, word, edges, expected):
    text, stop = stimulus(word, edges)
    figures = run(tmp_path, controller, text, stop)
    check(figures, "out", expected)
