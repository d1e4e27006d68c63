import numpy as np
import pytest

from dabris import blocker_table
from dabris.measure import MeasureError, source_emf_peak
from dabris.waveform import WaveformError

STEP = 10e-12


def nodes_file(folder, missing=None):
    t = np.arange(0, 350e-9 + STEP / 2, STEP)
    on = t >= 200e-9
    columns = {}
    for name, plus, minus, band in blocker_table.STAGES:
        if minus or plus == missing:
            continue
        wanted = 1e9 + 10e6 if band == "rf" else 10e6
        blocker = 1e9 + 80e6 if band == "rf" else 80e6
        # the wanted tone halves once the blocker is on, at every node
        level = np.where(on, 1e-3, 2e-3)
        columns[plus] = 0.6 + level * np.cos(2 * np.pi * wanted * t) + 0.07 * on * np.cos(2 * np.pi * blocker * t)
    # the two outputs of the pair in antiphase, so the differential tone is twice one side
    columns["v(out_in)"] = 1.2 - columns["v(out_ip)"]
    rows = np.column_stack([t, *columns.values()])
    np.savetxt(folder / "nodes.txt", rows, header=" ".join(["time", *columns]), comments="", fmt="%.12e")


def test_levels(tmp_path):
    nodes_file(tmp_path)
    waves = blocker_table.read_wrdata(tmp_path / "nodes.txt", sorted({s[1] for s in blocker_table.STAGES}))
    rows = {row["stage"]: row for row in blocker_table.stage_rows(waves)}
    rfin = rows["rfin"]
    assert rfin["blocker_v"] == pytest.approx(0.07, rel=1e-3)
    assert rfin["wanted_v"] == pytest.approx(2e-3, rel=1e-3)
    assert rfin["change_db"] == pytest.approx(-6.02, abs=0.01)
    assert rfin["gain_db"] == pytest.approx(20 * np.log10(2e-3 / (source_emf_peak(-40) / 2)), abs=1e-3)
    pair = rows["I output, differential"]
    assert pair["wanted_v"] == pytest.approx(4e-3, rel=1e-3)
    assert pair["blocker_v"] == pytest.approx(0.14, rel=1e-3)


def test_missing_node(tmp_path):
    nodes_file(tmp_path, missing="v(xdut.rfx)")
    assert blocker_table.main([str(tmp_path / "out.rst"), "title", f"tt={tmp_path}"]) == 1
    with pytest.raises(WaveformError):
        blocker_table.read_wrdata(tmp_path / "nodes.txt", ["v(xdut.rfx)"])


def test_no_wanted_tone(tmp_path):
    nodes_file(tmp_path)
    waves = blocker_table.read_wrdata(tmp_path / "nodes.txt", sorted({s[1] for s in blocker_table.STAGES}))
    waves.columns["v(rfin)"] = np.full_like(waves.time, 0.6)
    with pytest.raises(MeasureError):
        blocker_table.stage_rows(waves)


def test_usage():
    assert blocker_table.main(["out.rst", "title", "no-corner"]) == 2
