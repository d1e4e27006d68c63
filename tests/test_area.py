import pytest

from dabris import area


def test_footprints():
    assert area.footprint_um2("cap_cmim", {"w": "10u", "l": "10u", "m": "2"}) == pytest.approx(2 * 11.2 * 11.2)
    assert area.footprint_um2("rppd", {"w": "0.5u", "l": "10u"}) == pytest.approx(1.3 * 11.0)
    assert area.footprint_um2("sg13_lv_nmos", {"w": "4u", "l": "0.13u", "ng": "2"}) == pytest.approx(2.6 * 1.64)
    assert area.footprint_um2("cparasitic", {"C": "20f"}) == 0.0
    with pytest.raises(area.MeasureError):
        area.footprint_um2("nokit_nmos", {"w": "1u"})
    with pytest.raises(area.MeasureError):
        area.footprint_um2("rppd", {"w": "x", "l": "1u"})


def test_hierarchy_counts_each_placement(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(
        ".subckt unit a b\nXR1 a b vss rppd w=0.5u l=10u\n.ends\n"
        ".subckt top a b\nx1 a b unit m=3\nx2 a b unit\nXC a b cap_cmim w=10u l=10u m=1\n.ends\n")
    circuits = area.subcircuits(netlist)
    assert area.device_um2("top", circuits) == pytest.approx(4 * 1.3 * 11.0 + 11.2 * 11.2)
    netlist.write_text("* nothing\n")
    with pytest.raises(area.MeasureError):
        area.subcircuits(netlist)
