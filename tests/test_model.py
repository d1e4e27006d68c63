import math
import subprocess

import numpy as np
import pytest

from dabris import model_bench
from dabris.measure import MeasureError

ROOT = model_bench.ROOT

# a receiver reduced to what can be worked by hand: no preselect, no feedback, an open rfin,
# all of the lnta's current into an ideal tia through the mixer
HAND = {
    "f_lo": 1e9, "r_source": 50.0, "c_block": 1.0, "gm_lnta": 0.1, "r_fb": 1e15, "r_o_lnta": 1e15,
    "c_in_lnta": 1e-24, "c_out_lnta": 1e-24, "a3_lnta": 1e-30, "gm_pre": 0.02, "r_o_pre": 50.0, "c_in_pre": 1e-24,
    "r_n": 450.0, "c_n": 1e-24, "r_sw_notch": 10.0, "gamma_notch": 0.2, "r_sh_notch": 1e15,
    "c_couple": 1.0, "c_switch_node": 1e-24, "r_sw_mixer": 5.0, "gamma_mixer": 0.2, "r_on_mixer": 5.0, "v_ov_mixer": 0.3,
    "kappa_mixer": 0.45, "f_kappa": 1e15, "c_bb": 1e-24, "r_f": 1000.0, "c_f": 1 / (2 * math.pi * 30e6 * 1000.0),
    "gbw_ota": 1e18, "v_lim_ota": 1.0,
}


@pytest.fixture(scope="module")
def binary():
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)
    return model_bench.MODEL


def run(tmp_path, binary, values, points):
    params = tmp_path / "case.params"
    model_bench.write_parameters(params, values)
    return model_bench.run_model(tmp_path, params, points, binary=binary)


def test_gain_and_droop_by_hand(tmp_path, binary):
    # 2 kappa gm R_F |1 / (1 + j f / 30 MHz)|: 39.085 dB less 0.458 dB at 10 MHz and 3.010 dB at 30 MHz
    rows = run(tmp_path, binary, HAND, [(10e6, -300, 80e6, 0), (30e6, -300, 80e6, 0)])
    flat = 20 * math.log10(2 * 0.45 * 0.1 * 1000)
    assert rows[0]["gain_db"] == pytest.approx(flat - 10 * math.log10(1 + 1 / 9), abs=1e-3)
    assert rows[1]["gain_db"] == pytest.approx(flat - 10 * math.log10(2), abs=1e-3)
    assert rows[0]["gain_db"] - rows[1]["gain_db"] == pytest.approx(2.553, abs=1e-3)


def test_preselect_input_by_equation_3(tmp_path, binary):
    # Z_IN,P = (Z_N + r_o,P) / (1 + G_M,P r_o,P) = (10 + 0.2 * 450 + 50) / 2 = 75 ohm: S11 of (75 - 50) / 125
    values = dict(HAND, gm_lnta=1e-9, c_block=1.0)
    rows = run(tmp_path, binary, values, [(10e6, -300, 80e6, 1), (-10e6, -300, 80e6, 1)])
    assert rows[0]["s11_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-3)

    # with C_N the path turns capacitive: the same equation with R_N || C_N
    c_n = 1 / (2 * math.pi * 10e6 * 450.0)
    rows = run(tmp_path, binary, dict(values, c_n=c_n), [(10e6, -300, 80e6, 1), (-10e6, -300, 80e6, 1)])
    z_n = 10 + 0.2 * 450 / (1 + 1j)
    z_in = (z_n + 50) / (1 + 0.02 * 50)
    expected = 20 * math.log10(abs((z_in - 50) / (z_in + 50)))
    assert rows[0]["s11_db"] == pytest.approx(expected, abs=1e-3)
    assert rows[1]["s11_db"] == pytest.approx(expected, abs=1e-3)


def test_rfin_droop_by_hand(tmp_path, binary):
    # rfin over half the EMF is 2 Z_IN,P / (Z_IN,P + 50), with R_N || C_N at its corner at 10 MHz
    c_n = 1 / (2 * math.pi * 10e6 * 450.0)
    values = dict(HAND, gm_lnta=1e-9, c_n=c_n)
    rows = run(tmp_path, binary, values, [(10e6, -300, 80e6, 1), (30e6, -300, 80e6, 1)])
    level = []
    for ratio in (1, 3):
        z_in = (10 + 0.2 * 450 / (1 + 1j * ratio) + 50) / (1 + 0.02 * 50)
        level.append(20 * math.log10(abs(2 * z_in / (z_in + 50))))
    assert rows[0]["rfin_db"] == pytest.approx(level[0], abs=1e-3)
    assert rows[0]["rfin_db"] - rows[1]["rfin_db"] == pytest.approx(level[0] - level[1], abs=1e-3)


def test_mode_without_a_path(tmp_path, binary):
    rows = run(tmp_path, binary, HAND, [(10e6, -300, 80e6, 1), (10e6, -300, 80e6, 0)])
    assert rows[0]["gain_db"] > 30
    assert rows[1]["gain_db"] != rows[0]["gain_db"]


def test_ota_limit_compresses(tmp_path, binary):
    # a blocker at 80 MHz through the same chain swings the tia output; a lower limit compresses more
    points = [(10e6, -20, 80e6, 0)]
    high = run(tmp_path, binary, dict(HAND, v_lim_ota=10.0), points)[0]["comp_db"]
    low = run(tmp_path, binary, dict(HAND, v_lim_ota=0.5), points)[0]["comp_db"]
    assert 0 < high < low


def test_switch_limit_compresses_by_hand(tmp_path, binary):
    # all of gm e = 6.32 mA at -20 dBm reaches the switches, which pass 0.3 / (2 * 30) = 5 mA:
    # the tone passes for (2 / pi) asin(5 / 6.32) of the cycle
    values = dict(HAND, r_on_mixer=30.0, v_lim_ota=1e6)
    row = run(tmp_path, binary, values, [(10e6, -20, 80e6, 0)])[0]
    current = 0.1 * math.sqrt(8 * 50 * 1e-3 * 10 ** (-20 / 10))
    kept = 2 / math.pi * math.asin(0.005 / current)
    assert row["comp_db"] == pytest.approx(-20 * math.log10(kept), abs=1e-3)
    assert run(tmp_path, binary, dict(values, r_on_mixer=5.0), [(10e6, -20, 80e6, 0)])[0]["comp_db"] < 1e-3


def test_missing_and_garbled_parameters_fail(tmp_path, binary):
    with pytest.raises(MeasureError):
        run(tmp_path, binary, {k: v for k, v in HAND.items() if k != "gamma_mixer"}, [(10e6, -300, 80e6, 1)])

    params = tmp_path / "short.params"
    model_bench.write_parameters(params, HAND)
    params.write_text("".join(line for line in params.read_text().splitlines(True) if "gamma_mixer" not in line))
    with pytest.raises(MeasureError):
        model_bench.run_model(tmp_path, params, [(10e6, -300, 80e6, 1)], binary=binary)
    with pytest.raises(MeasureError):
        model_bench.run_model(tmp_path, tmp_path / "none.params", [(10e6, -300, 80e6, 1)], binary=binary)

    params = tmp_path / "garbled.params"
    model_bench.write_parameters(params, HAND)
    params.write_text(params.read_text().replace("r_f 1", "r_f x1"))
    with pytest.raises(MeasureError):
        model_bench.run_model(tmp_path, params, [(10e6, -300, 80e6, 1)], binary=binary)

    params.write_text(params.read_text().replace("r_f x1", "r_feedback 1"))
    with pytest.raises(MeasureError):
        model_bench.run_model(tmp_path, params, [(10e6, -300, 80e6, 1)], binary=binary)


def test_fit_gives_back_a_known_notch():
    truth = (66.0, 0.25, 1.6e-3)
    path = {f: 31e3 / (1 + 2j * math.pi * f * 31e3 * 6e-12) for f in model_bench.OFFSETS}

    def admittance(x, offset):
        return 1 / (x[0] + x[1] * path[offset]) + x[2]

    measured = {f: admittance(truth, f) for f in model_bench.OFFSETS}
    found, miss = model_bench.fit(admittance, measured, [50, 0.2, 1e-3], [10, 0.1, 1e-3])
    assert found == pytest.approx(truth, rel=1e-4)
    assert miss < 1e-4


def write_sweep(path, current, out):
    lines = ["v(ctl) out_diff"] + [f"{c:.9e} {o:.9e}" for c, o in zip(current, out)]
    path.write_text("\n".join(lines) + "\n")


def test_output_limit_of_a_tanh(tmp_path):
    # slope falls to 90% at tanh(u) = sqrt(0.1); the differential output is twice a side's
    current = np.linspace(-2e-3, 2e-3, 4001)
    limit = 0.6
    write_sweep(tmp_path / "sweep.txt", current, 2 * limit * np.tanh(current * 800 / limit))
    assert model_bench.output_limit(tmp_path / "sweep.txt") == pytest.approx(limit, rel=0.01)


def test_output_limit_takes_the_lower_side_in_both_orders(tmp_path):
    current = np.linspace(-2e-3, 2e-3, 4001)
    for low, high in ((0.4, 0.8), (0.8, 0.4)):
        side = np.where(current > 0, low, high)
        write_sweep(tmp_path / "sweep.txt", current, 2 * side * np.tanh(current * 800 / side))
        assert model_bench.output_limit(tmp_path / "sweep.txt") == pytest.approx(0.4, rel=0.01)


def test_output_limit_fails_on_a_straight_line_and_a_missing_file(tmp_path):
    current = np.linspace(-2e-3, 2e-3, 401)
    write_sweep(tmp_path / "sweep.txt", current, 800 * current)
    with pytest.raises(MeasureError):
        model_bench.output_limit(tmp_path / "sweep.txt")
    with pytest.raises(ValueError):
        model_bench.output_limit(tmp_path / "none.txt")


def test_notch_devices_from_the_drawn_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt preselect rfin lo0 lo1 lo2 lo3 tst vhold ib vzg en vdd vss\n"
        "XM5 n0 op cap_cmim w=18.26u l=18.26u m=12\n"
        "XM7 n3 op cap_cmim w=18.26u l=18.26u m=12\n"
        "X134 op n0 vss rppd l=61u w=0.5u b=0\n"
        ".ends\n")
    text = model_bench.notch_devices(netlist)
    assert "xrn0 rn 0 0 rppd l=61u w=0.5u b=0" in text
    assert "xcn0 cn 0 cap_cmim w=18.26u l=18.26u m=12" in text
    assert "n3" not in text

    netlist.write_text(".subckt preselect rfin\nX134 op n1 vss rppd l=61u w=0.5u b=0\n.ends\n")
    with pytest.raises(MeasureError):
        model_bench.notch_devices(netlist)


def test_echoed_figure():
    assert model_bench.echoed("a_pre = 2.5\n", "a_pre") == 2.5
    with pytest.raises(MeasureError):
        model_bench.echoed("a_pre = \n", "a_pre")
    with pytest.raises(MeasureError):
        model_bench.echoed("b = 1\n", "a_pre")
    with pytest.raises(MeasureError):
        model_bench.echoed("a_pre = nan\n", "a_pre")


def test_out_of_band_intercept_by_hand(tmp_path, binary):
    # tones at 80 and 150 MHz put 2 f1 - f2 on 10 MHz; single-ended tia output per volt of EMF is
    # kappa gm |Z_F| / 2, and the intercept EMF is 2 v_lim sqrt(H10 / (H80^2 H150))
    row = run(tmp_path, binary, HAND, [(10e6, -300, 80e6, 0)])[0]
    side = {f: 0.45 * 0.1 * 1000 / math.hypot(1, f / 30e6) / 2 for f in (10e6, 80e6, 150e6)}
    emf = 2 * 1.0 * math.sqrt(side[10e6] / (side[80e6] ** 2 * side[150e6]))
    assert row["iip3_dbm"] == pytest.approx(10 * math.log10(emf**2 / 400 / 1e-3), abs=1e-3)
