import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dabris import typical

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "typical"
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def table(tmp_path, rows):
    path = tmp_path / "table.md"
    path.write_text(HEADER + "".join(rows))
    return path


# table.md as signoff writes it

def test_met_and_missed_rows_in_either_order(tmp_path):
    met = "| gain | at least 26 | 29.7 | dB | tt | 29.7 | 29.7 | met |\n"
    missed = "| flatness | -3 to 3 | 3.34 | dB | tt | 3.34 | 3.34 | missed on the schematic |\n"
    for rows, kinds in (([met, missed], ["met", "missed"]), ([missed, met], ["missed", "met"])):
        read = typical.read_table(table(tmp_path, rows))
        assert [row[2] for row in read] == kinds
    assert typical.read_table(table(tmp_path, [missed]))[0] == ("flatness", "3.34", "missed", "-3 to 3", "dB")


def test_unmeasured_row_fails(tmp_path):
    rows = ["| gain | at least 26 | 29.7 | dB | tt | 29.7 | 29.7 | met |\n",
            "| nf | at most 6.5 |  | dB |  |  |  | not measured |\n"]
    with pytest.raises(typical.TypicalError, match="not measured"):
        typical.read_table(table(tmp_path, rows))


def test_missing_empty_or_garbled_table_fails(tmp_path):
    with pytest.raises(typical.TypicalError, match="no table"):
        typical.read_table(tmp_path / "absent.md")
    with pytest.raises(typical.TypicalError, match="no row"):
        typical.read_table(table(tmp_path, []))
    with pytest.raises(typical.TypicalError, match="unreadable"):
        typical.read_table(table(tmp_path, ["| gain | at least 26 | 29.7 | met |\n"]))
    (tmp_path / "other.md").write_text("gain 29.7 met\n")
    with pytest.raises(typical.TypicalError, match="not the table"):
        typical.read_table(tmp_path / "other.md")


def test_judged_row_without_figure_fails(tmp_path):
    with pytest.raises(typical.TypicalError, match="no figure"):
        typical.read_table(table(tmp_path, ["| gain | at least 26 |  | dB | tt |  |  | met |\n"]))


# whole runs through signoff sim

def typical_run(root, config, bench):
    assert shutil.which("signoff"), "signoff is needed for the typical command's test"
    return subprocess.run([sys.executable, "-m", "dabris.typical", config, bench], cwd=root,
                          env={**os.environ, "PYTHONPATH": str(ROOT)},
                          capture_output=True, text=True, timeout=600)


@pytest.fixture()
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def test_missed_row_exits_zero_and_names_it(case):
    done = typical_run(case, "signoff/case.toml", "divider")
    assert done.returncode == 0, done.stderr
    assert "misses 1 of its 2 rows" in done.stdout
    assert "half: 0.6 V (at least 0.7)" in done.stdout
    assert "make check" in done.stdout


def test_bench_that_cannot_run_fails(case):
    done = typical_run(case, "signoff/case.toml", "broken")
    assert done.returncode == 1
    assert "not measured" in done.stderr


def test_bench_without_its_figure_fails(case):
    done = typical_run(case, "signoff/case.toml", "silent")
    assert done.returncode == 1
    assert "not measured" in done.stderr


def test_unknown_bench_or_configuration_fails(case):
    assert typical_run(case, "signoff/case.toml", "nosuchbench").returncode == 1
    assert typical_run(case, "signoff/nokit.toml", "divider").returncode == 2


def test_working_design_exits_zero():
    done = typical_run(ROOT, "signoff/dabris.toml", "lnta_ac")
    assert done.returncode == 0, done.stderr
    assert "ran at tt" in done.stdout
