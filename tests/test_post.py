import math

import numpy as np
import pytest

from dabris import post
from dabris.measure import MeasureError, source_emf_peak
from dabris.waveform import WaveformError

STEP = 10e-12
EMF = source_emf_peak(-40)


def write(path, time, columns):
    names = " ".join(["time", *columns])
    rows = np.column_stack([time, *columns.values()])
    np.savetxt(path, rows, header=names, comments="", fmt="%.12e")


def amplitude(gain_db):
    return 10 ** (gain_db / 20) * EMF / 2


def twotone_files(folder, g10, g30, gq, supply_a):
    t = np.arange(0, 200e-9 + STEP / 2, STEP)
    i_diff = amplitude(g10) * np.cos(2 * np.pi * 10e6 * t + 0.4) + amplitude(g30) * np.cos(2 * np.pi * 30e6 * t)
    q_diff = amplitude(gq) * np.sin(2 * np.pi * 10e6 * t)
    write(folder / "twotone.txt", t, {
        "v(out_ip)": 0.6 + i_diff / 2, "v(out_in)": 0.6 - i_diff / 2,
        "v(out_qp)": 0.6 + q_diff / 2, "v(out_qn)": 0.6 - q_diff / 2,
        "i(vdd)": np.full_like(t, -supply_a),
        "v(rfin)": 0.62 + 3e-3 * np.cos(2 * np.pi * 1.01e9 * t) + 1.5e-3 * np.cos(2 * np.pi * 1.03e9 * t)})


@pytest.mark.parametrize("g10, g30", [(26.0, 24.0), (24.0, 26.0)])
def test_twotone_known(tmp_path, g10, g30):
    twotone_files(tmp_path, g10, g30, 27.0, 0.03)
    figures = post.twotone(tmp_path, 1.2)
    assert figures["gain_db"] == pytest.approx(g10, abs=1e-3)
    assert figures["flat_db"] == pytest.approx(g10 - g30, abs=1e-3)
    assert figures["gain_q_db"] == pytest.approx(27.0, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(36.0, rel=1e-6)
    assert figures["settle_db"] == pytest.approx(0, abs=1e-6)
    assert figures["rfin_droop_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_twotone_missing_column(tmp_path):
    t = np.arange(0, 200e-9 + STEP / 2, STEP)
    write(tmp_path / "twotone.txt", t, {"v(out_ip)": t, "v(out_in)": t})
    with pytest.raises(WaveformError):
        post.twotone(tmp_path, 1.2)


def multitone_file(folder, impedances):
    t = np.arange(0, 500e-9 + STEP / 2, STEP)
    v = np.zeros_like(t)
    i = np.zeros_like(t)
    for offset, z in zip(post.MULTITONE_MHZ, impedances):
        phase = 2 * np.pi * (1e9 + offset * 1e6) * t
        v += 1e-3 * np.cos(phase)
        i += np.real(1e-3 / z * np.exp(1j * phase))
    write(folder / "multitone.txt", t, {"v(rfin)": v, "i(vprobe)": i})


@pytest.mark.parametrize("worst", [0, 5])
def test_multitone_worst(tmp_path, worst):
    impedances = [50 + 5j] * 6
    impedances[worst] = 100.0
    multitone_file(tmp_path, impedances)
    figures = post.multitone(tmp_path, 1.2)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-3)


@pytest.mark.parametrize("before, after", [(28.0, 27.0), (27.0, 28.0)])
def test_blocker_compression(tmp_path, before, after):
    t = np.arange(0, 350e-9 + STEP / 2, STEP)
    level = np.where(t < post.BLOCKER_ON, amplitude(before), amplitude(after))
    diff = level * np.cos(2 * np.pi * 10e6 * t)
    write(tmp_path / "blocker.txt", t, {"v(out_ip)": 0.6 + diff / 2, "v(out_in)": 0.6 - diff / 2})
    figures = post.blocker(tmp_path, 1.2)
    assert figures["comp_db"] == pytest.approx(before - after, abs=1e-3)
    assert figures["settle_db"] == pytest.approx(0, abs=1e-6)


def test_blocker_unsettled(tmp_path):
    t = np.arange(0, 350e-9 + STEP / 2, STEP)
    # the blocked gain still falls 0.5 dB over the 20 ns between the two windows
    level = amplitude(28.0) * np.where(t < 200e-9, 1.0, 10 ** (-0.5 / 20 * (t - 200e-9) / 20e-9))
    diff = level * np.cos(2 * np.pi * 10e6 * t)
    write(tmp_path / "blocker.txt", t, {"v(out_ip)": 0.6 + diff / 2, "v(out_in)": 0.6 - diff / 2})
    assert post.blocker(tmp_path, 1.2)["settle_db"] == pytest.approx(0.5, abs=0.15)


def test_blocker_short_run(tmp_path):
    t = np.arange(0, 300e-9 + STEP / 2, STEP)
    diff = amplitude(28.0) * np.cos(2 * np.pi * 10e6 * t)
    write(tmp_path / "blocker.txt", t, {"v(out_ip)": 0.6 + diff / 2, "v(out_in)": 0.6 - diff / 2})
    with pytest.raises(MeasureError):
        post.blocker(tmp_path, 1.2)


def test_pre_test_error(tmp_path):
    t = np.arange(0, 200e-9 + STEP / 2, STEP)
    phase = 2 * np.pi * 1.3e9 * t
    v = 2e-3 * np.cos(phase)
    i = np.real(2e-3 * (0.050 + 0.012j) * np.exp(1j * phase))
    write(tmp_path / "normal.txt", t, {"v(rfin)": v, "i(vprobe)": i})
    (tmp_path / "run.log").write_text("g_test_ms = 45\n")
    figures = post.pre_test(tmp_path, 1.2)
    assert figures["g_norm_ms"] == pytest.approx(50.0, rel=1e-6)
    assert figures["g_err_pct"] == pytest.approx(10.0, rel=1e-6)
    (tmp_path / "run.log").write_text("g_test_ms = nan\n")
    with pytest.raises(MeasureError):
        post.pre_test(tmp_path, 1.2)
