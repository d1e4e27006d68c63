import math
import shutil
import subprocess
from pathlib import Path

import pytest

from dabris import post
from dabris.measure import MeasureError

CASE = Path(__file__).parent / "cases" / "nf_resistor.sp"
KELVIN = 300.15  # ngspice's default 27 C


def expected_nf_db():
    # F_RF = 2 (source and input resistor alike); current per EMF 1/100 A/V; Z_T = 1 kohm
    # F_BB = 4kT 1k / (4kT 50 (0.45 * 0.01 * 1000)^2) = 20 / 20.25
    return 10 * math.log10(math.pi ** 2 / 8 * 2 + 20 / 20.25)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    here = tmp_path_factory.mktemp("nf")
    done = subprocess.run(["ngspice", "-b", str(CASE)], cwd=here, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    (here / "run.log").write_text(done.stdout)
    return here


def test_known_nf(folder):
    figures = post.noise(folder, 1.2, kelvin=KELVIN)
    assert figures["nf_rf_db"] == pytest.approx(10 * math.log10(2), abs=0.01)
    assert figures["nf_db"] == pytest.approx(expected_nf_db(), abs=0.01)
    assert figures["gain_est_db"] == pytest.approx(20 * math.log10(9.0), abs=0.01)


def test_missing_log(tmp_path):
    with pytest.raises(MeasureError):
        post.noise(tmp_path, 1.2, kelvin=KELVIN)


def test_garbled_figure(folder, tmp_path):
    text = (folder / "run.log").read_text()
    (tmp_path / "run.log").write_text(text.replace("bb_zt_ohm = ", "bb_zt_ohm = x"))
    with pytest.raises(MeasureError):
        post.noise(tmp_path, 1.2, kelvin=KELVIN)


def test_missing_duty(folder, tmp_path):
    text = (folder / "run.log").read_text()
    (tmp_path / "run.log").write_text(text.replace("lo_duty = 0.25", ""))
    with pytest.raises(MeasureError):
        post.noise(tmp_path, 1.2, kelvin=KELVIN)
