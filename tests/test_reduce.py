import pytest

from dabris import reduce

FINGERS = """.subckt core a b c vdd vss
X0 a b vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0
X1 vss b a vss sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=5u l=0.13u pre_layout=0
X2 a c vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=0
X3 a b vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X4 a vss cap_cmim l=18.26u w=18.26u
X5 a vss cap_cmim l=18.26u w=18.26u
X6 vss a cap_cmim l=18.26u w=18.26u
X7 vss vss cap_cmim l=18.26u w=18.26u
X8 a a vss rppd l=61u w=0.5u b=0
X9 a c vss rppd l=61u w=0.5u b=0
Cw0 a b 1.5e-16
.ends
"""


def devices(text):
    return [line for line in text if line.startswith("X")]


def test_parallel_fingers_merge_with_flipped_junctions():
    text, counts = reduce.reduce_lines(FINGERS.splitlines())
    merged = [line for line in devices(text) if " a b vss vss " in line and "m=2" in line]
    assert len(merged) == 1
    params = dict(word.split("=") for word in merged[0].split() if "=" in word)
    # X1 runs from vss to a, so its as and ps belong to the merged device's drain a
    assert reduce.number(params["ad"]) == pytest.approx((1e-12 + 5e-12) / 2)
    assert reduce.number(params["as"]) == pytest.approx((2e-12 + 3e-12) / 2)
    assert reduce.number(params["pd"]) == pytest.approx((4e-6 + 12e-6) / 2)
    assert reduce.number(params["ps"]) == pytest.approx((6e-6 + 8e-6) / 2)
    assert params["w"] == "5u" and "ng" not in params
    assert counts == {"kept": 2, "merged": 2, "dropped": 1}


def test_other_gate_width_or_plate_order_stays_apart():
    text, _ = reduce.reduce_lines(FINGERS.splitlines())
    lines = devices(text)
    assert any(" a c vss vss " in line and line.endswith("m=1") for line in lines)
    assert any(" a b vss vss " in line and "w=2u" in line and line.endswith("m=1") for line in lines)
    assert any(line.split()[1:3] == ["a", "vss"] and line.endswith("m=2") for line in lines)
    assert any(line.split()[1:3] == ["vss", "a"] and line.endswith("m=1") for line in lines)


def test_shorted_capacitors_go_and_resistors_and_wiring_stay():
    text, _ = reduce.reduce_lines(FINGERS.splitlines())
    assert not any(" vss vss cap_cmim" in line for line in text)
    assert "X8 a a vss rppd l=61u w=0.5u b=0" in text
    assert "X9 a c vss rppd l=61u w=0.5u b=0" in text
    assert "Cw0 a b 1.5e-16" in text
    assert text[0].startswith(".subckt") and text[-1] == ".ends"


def test_numbers_with_suffixes():
    assert reduce.number("1.7p") == pytest.approx(1.7e-12)
    assert reduce.number("10.68u") == pytest.approx(10.68e-6)
    assert reduce.number("2meg") == pytest.approx(2e6)
    with pytest.raises(reduce.ReduceError):
        reduce.number("1.7pF")


def test_garbled_lines_fail():
    with pytest.raises(reduce.ReduceError):
        reduce.reduce_lines(["X0 a b vss vss sg13_lv_nmos ad=1p pd=4u l=0.13u"])
    with pytest.raises(reduce.ReduceError):
        reduce.reduce_lines(["X0 a b vss vss sg13_lv_nmos w=5u l=0.13u m=2"])
    with pytest.raises(reduce.ReduceError):
        reduce.reduce_lines(["X0 a b vss sg13_lv_nmos w=5u l=0.13u"])
    with pytest.raises(reduce.ReduceError):
        reduce.reduce_lines(["X0 a w=5u b vss vss sg13_lv_nmos l=0.13u"])


def test_missing_input_or_continuation_fails(tmp_path):
    assert reduce.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    wrapped = tmp_path / "wrapped.spice"
    wrapped.write_text(".subckt core a vss\nX0 a vss cap_cmim\n+ l=1u w=1u\n.ends\n")
    assert reduce.main([str(wrapped), str(tmp_path / "out.spice")]) == 1
    assert reduce.main([str(wrapped)]) == 2
