import math

import numpy as np
import pytest

from dabris import post, records
from dabris.measure import MeasureError, source_emf_peak


def test_transistor_intercept_by_hand():
    # gain 20 dB and 5 V of product per V^3: e_ip3^2 = 10 / (2 * 5) = 1 V^2, 2.5 mW into 50 ohm
    assert records.transistor_iip3_dbm(5.0, 20.0) == pytest.approx(10 * math.log10(2.5), abs=1e-9)
    # a product four times larger lowers the intercept by 6 dB
    assert records.transistor_iip3_dbm(20.0, 20.0) == pytest.approx(10 * math.log10(2.5) - 10 * math.log10(4), abs=1e-9)
    with pytest.raises(MeasureError):
        records.transistor_iip3_dbm(0.0, 20.0)


def test_product_from_the_outputs(tmp_path):
    step = 10e-12
    t = np.arange(0, 200e-9 + step / 2, step)
    product = 2e-3
    wave = product / 2 * np.cos(2 * np.pi * 10e6 * t) + 0.1 * np.cos(2 * np.pi * 80e6 * t)
    rows = np.column_stack([t, 0.6 + wave, 0.6 - wave])
    np.savetxt(tmp_path / "iip3.txt", rows, header="time v(out_ip) v(out_in)", comments="", fmt="%.12e")
    figures = post.iip3(tmp_path, 1.2)
    assert figures["im3_out_v"] == pytest.approx(product, rel=1e-4)
    assert figures["im3_per_emf3"] == pytest.approx(product / source_emf_peak(-15) ** 3, rel=1e-4)
    (tmp_path / "iip3.txt").unlink()
    with pytest.raises(ValueError):
        post.iip3(tmp_path, 1.2)


def test_values_table(tmp_path):
    (tmp_path / "spec").mkdir()
    table = tmp_path / "spec" / "values.csv"
    table.write_text("row,where,value,unit,netlist\ngain,tt,29.85,dB,extracted\ngain,ss_cold,27.32,dB,extracted\n")
    assert records.transistor_rows(tmp_path) == {("gain", "tt"): 29.85, ("gain", "ss_cold"): 27.32}
    table.write_text("row,where,value,unit,netlist\ngain,tt,high,dB,extracted\n")
    with pytest.raises(MeasureError):
        records.transistor_rows(tmp_path)
    with pytest.raises(MeasureError):
        records.transistor_rows(tmp_path / "none")


def test_datasheet_rows_from_a_run(tmp_path, monkeypatch):
    from dabris import datasheet

    monkeypatch.setattr(datasheet, "rows_in_order", lambda: [
        ("gain", "26 dB min", "Conversion gain", 26, None),
        ("testmode_mismatch", "15 % max", "Test mode over samples", None, 15)])
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\ngain,tt,29.85,dB,x\ngain,ss_cold,27.32,dB,x\ngain,ff_cold,29.15,dB,x\n"
        "testmode_mismatch,tt sample 1,6.75,%,x\ntestmode_mismatch,tt sample 2,0.95,%,x\n")
    (tmp_path / "spec" / "table.md").write_text(
        "| Row | Limit | Status |\n|---|---|---|\n| Conversion gain | at least 26 | met |\n"
        "| Test mode over samples | at most 15 | met on the schematic |\n")
    rows = datasheet.results_table(tmp_path)
    assert rows[0] == ["gain", "26 dB min", "29.85", "27.32 (ss_cold)", "", "met"]
    assert rows[1][4] == "0.95 to 6.75 (2 samples)"
    assert rows[1][5] == "met"
    (tmp_path / "spec" / "table.md").write_text("| Row | Limit | Status |\n|---|---|---|\n| Conversion gain | x | met |\n")
    with pytest.raises(MeasureError):
        datasheet.results_table(tmp_path)


def test_worst_corner_in_both_orders():
    from dabris import datasheet

    for found in ([("a", 1.0), ("b", 3.0)], [("b", 3.0), ("a", 1.0)]):
        assert datasheet.worst(found, 0.0, None) == ("a", 1.0)
        assert datasheet.worst(found, None, 5.0) == ("b", 3.0)
        # a two-sided window picks the value nearest either bound
        assert datasheet.worst(found, 0.5, 3.2) == ("b", 3.0)
