from pathlib import Path

import pytest

from dabris import ctrl_flow
from dabris.ctrl_flow import FlowError

CASES = Path(__file__).parent / "cases" / "ctrl_flow"


def test_route_known():
    assert ctrl_flow.route_violations(CASES / "drc_two.rpt", CASES / "route_two.log") == 2


def test_route_clean():
    assert ctrl_flow.route_violations(CASES / "drc_clean.rpt", CASES / "route_clean.log") == 0


@pytest.mark.parametrize("report, log", [
    ("missing.rpt", "route_clean.log"),     # no report is no zero
    ("drc_clean.rpt", "missing.log"),
    ("drc_garbled.rpt", "route_two.log"),
    ("drc_clean.rpt", "route_two.log"),     # a report cut short
    ("drc_two.rpt", "setup_worst_last.rpt"),
])
def test_route_unreadable(report, log):
    with pytest.raises(FlowError):
        ctrl_flow.route_violations(CASES / report, CASES / log)


def test_setup_worst_last():
    assert ctrl_flow.worst_slack(CASES / "setup_worst_last.rpt", "max") == pytest.approx(1.4032)


def test_hold_worst_first():
    assert ctrl_flow.worst_slack(CASES / "hold_worst_first.rpt", "min") == pytest.approx(-0.0520)


@pytest.mark.parametrize("name, check", [
    ("missing.rpt", "max"),
    ("setup_no_paths.rpt", "max"),
    ("setup_truncated.rpt", "max"),
    ("setup_worst_last.rpt", "min"),
])
def test_slack_unreadable(name, check):
    with pytest.raises(FlowError):
        ctrl_flow.worst_slack(CASES / name, check)


def test_slack_marked_wrong(tmp_path):
    text = (CASES / "hold_worst_first.rpt").read_text().replace("-0.0520   slack (VIOLATED)", "-0.0520   slack (MET)")
    (tmp_path / "hold.rpt").write_text(text)
    with pytest.raises(FlowError):
        ctrl_flow.worst_slack(tmp_path / "hold.rpt", "min")


def test_make_variables():
    text = (CASES / "make_print.txt").read_text()
    found = ctrl_flow.make_variables(text, ["RESULTS_DIR", "SLOW_LIB_FILES"])
    assert found == {"RESULTS_DIR": "/w/orfs/results/ihp-sg13g2/dabris_ctrl/base",
                     "SLOW_LIB_FILES": "/p/lib/slow_a.lib /p/lib/slow_b.lib"}
    # an empty value and an absent one both fail
    for name in ("FAST_LIB_FILES", "LOG_DIR"):
        with pytest.raises(FlowError):
            ctrl_flow.make_variables(text, [name])


@pytest.fixture
def kit(monkeypatch, tmp_path):
    """A flow folder whose make stops at once, and a kit folder."""
    flow = tmp_path / "flow"
    (flow / "platforms" / "ihp-sg13g2").mkdir(parents=True)
    (flow / "platforms" / "ihp-sg13g2" / "config.mk").write_text("")
    (flow / "Makefile").write_text("%:\n\t@echo stopped here; exit 3\n")
    (tmp_path / "pdk" / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("FLOW_HOME", str(flow))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(ctrl_flow, "TOOLS", ("make",))
    return tmp_path


@pytest.mark.parametrize("variable", ["FLOW_HOME", "PDK_ROOT"])
def test_kit_wrong(monkeypatch, kit, variable):
    monkeypatch.setenv(variable, str(kit / "nokit"))
    with pytest.raises(FlowError, match=variable):
        ctrl_flow._kit()


def test_kit_unset(monkeypatch, kit):
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(FlowError, match="FLOW_HOME"):
        ctrl_flow._kit()


def test_flow_failure(kit, capsys):
    assert ctrl_flow.main() == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "failed with exit" in err
    assert "stopped here" in err
