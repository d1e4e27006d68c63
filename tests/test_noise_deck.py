import math
import shutil
import subprocess
from pathlib import Path

import pytest

from dabris import post
from dabris.measure import MeasureError

CASE = Path(__file__).parent / "cases" / "nf_resistor.sp"
KELVIN = 300.15  # ngspice's default 27 C
EMF = 6.3246e-3


def parallel(a, b):
    return a * b / (a + b)


def expected(kelvin=KELVIN):
    # every resistor is at the run's temperature, so the noise at the input node is 4kT Re(Z) of
    # the node; the factors then take the source at 290 K
    path = 100 + 1 / (2j * math.pi * 1.01e9 * 1e-12)
    load = parallel(100, parallel(1000, path) + 100)
    transfer = load / (50 + load)
    uniform = parallel(50, load).real / (50 * abs(transfer) ** 2)
    f_rf = 1 + (uniform - 1) * kelvin / 290
    rf = 0.01 * abs(transfer)
    bb = 20e-6 / EMF
    f_bb = 1000 / (50 * (bb * 1000) ** 2) * kelvin / 290
    return {"nf_rf_db": 10 * math.log10(f_rf), "nf_db": 10 * math.log10(math.pi ** 2 / 8 * f_rf + f_bb),
            "gain_est_db": 20 * math.log10(2 * bb * 1000), "mixer_factor": bb / rf}


def simulated(here, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (here / "case.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=here, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    (here / "run.log").write_text(done.stdout)
    return here


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return simulated(tmp_path_factory.mktemp("nf"), CASE.read_text())


def edited(folder, tmp_path, old, new):
    text = (folder / "run.log").read_text()
    assert old in text
    (tmp_path / "run.log").write_text(text.replace(old, new))
    return tmp_path


def test_known_nf(folder):
    figures = post.noise(folder, 1.2, kelvin=KELVIN)
    for name, value in expected().items():
        assert figures[name] == pytest.approx(value, abs=0.01 if name.endswith("_db") else 0.002), name


def test_known_nf_at_85_c(tmp_path):
    deck = CASE.read_text()
    hot = simulated(tmp_path, deck.replace(".control", ".temp 85\n.control", 1))
    figures = post.noise(hot, 1.2, kelvin=358.15)
    for name, value in expected(358.15).items():
        assert figures[name] == pytest.approx(value, abs=0.01 if name.endswith("_db") else 0.002), name
    # the source taken at the run's own 85 C would read lower
    assert figures["nf_db"] > expected(290.0)["nf_db"] + 0.2


def test_window_follows_the_step(tmp_path):
    deck = CASE.read_text()
    assert "tran 10p 140n 0" in deck
    figures = post.noise(simulated(tmp_path, deck.replace("tran 10p 140n 0", "tran 8p 140n 0")), 1.2, kelvin=KELVIN)
    assert post.logged(tmp_path, "window_ns") == pytest.approx(100, abs=1e-6)
    for name, value in expected().items():
        assert figures[name] == pytest.approx(value, abs=0.01 if name.endswith("_db") else 0.002), name


def test_window_off_100_ns(folder, tmp_path):
    with pytest.raises(MeasureError):
        post.noise(edited(folder, tmp_path, "window_ns = 100", "window_ns = 99.99"), 1.2, kelvin=KELVIN)


def test_notch_recovered(folder):
    assert post.logged(folder, "notch_ohm") == pytest.approx(100, rel=0.002)
    assert post.logged(folder, "notch_f") == pytest.approx(1e-12, rel=0.002)


def test_missing_log(tmp_path):
    with pytest.raises(MeasureError):
        post.noise(tmp_path, 1.2, kelvin=KELVIN)


def test_garbled_figure(folder, tmp_path):
    with pytest.raises(MeasureError):
        post.noise(edited(folder, tmp_path, "bb_zt_ohm = ", "bb_zt_ohm = x"), 1.2, kelvin=KELVIN)


def test_missing_bb_current(folder, tmp_path):
    with pytest.raises(MeasureError):
        post.noise(edited(folder, tmp_path, "bb_current_per_emf = ", "bb_current = "), 1.2, kelvin=KELVIN)


def test_swapped_currents(folder, tmp_path):
    text = (folder / "run.log").read_text()
    swapped = text.replace("rf_current_per_emf", "swap").replace("bb_current_per_emf", "rf_current_per_emf")
    (tmp_path / "run.log").write_text(swapped.replace("swap", "bb_current_per_emf"))
    with pytest.raises(MeasureError):
        post.noise(tmp_path, 1.2, kelvin=KELVIN)


def test_stand_ins_off_the_transient(folder, tmp_path):
    with pytest.raises(MeasureError):
        post.noise(edited(folder, tmp_path, "rf_current_ac_per_emf = 0.00", "rf_current_ac_per_emf = 0.000"),
                   1.2, kelvin=KELVIN)


def test_negative_notch(folder, tmp_path):
    with pytest.raises(MeasureError):
        post.noise(edited(folder, tmp_path, "notch_ohm = ", "notch_ohm = -"), 1.2, kelvin=KELVIN)
