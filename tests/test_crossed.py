from pathlib import Path

import pytest

from dabris import crossed
from dabris.crossed import CrossedError

CASES = Path(__file__).parent / "cases" / "crossed"
BENCHES = ("alpha", "beta")


@pytest.fixture
def rows():
    found = crossed.rows(crossed.load("crossed.toml", CASES)["spec"], BENCHES)
    return {row.name: row for row in found}


def run(bench, crossing, runs="sims"):
    return crossed.folder(CASES / runs, "crossed", bench, crossing)


def page():
    return crossed.render("crossed.toml", CASES, CASES / "sims", BENCHES, "abc1234", "2026-01-01")


def test_limits_from_toml(rows):
    assert rows["gain_row"].limit == "min 10 dB"
    assert rows["noise_row"].limit == "max 5 mV"
    assert rows["gain_row"].origin == "limits.toml"
    assert rows["noise_row"].origin == "project.toml"
    assert crossed.crossings("crossed.toml", CASES) == ["c_one", "c_two"]


@pytest.mark.parametrize("name, crossing, state, value", [
    ("gain_row", "c_one", "met", 12.5),
    ("gain_row", "c_two", "missed", 8.5),
    ("noise_row", "c_one", "missed", 7.25),
    ("noise_row", "c_two", "met", 3.5),
])
def test_met_and_missed(rows, name, crossing, state, value):
    found = crossed.cell(rows[name], crossing, run("alpha", crossing))
    assert (found.state, found.value) == (state, value)


def test_not_run(rows):
    found = crossed.cell(rows["level_row"], "c_one", run("beta", "c_one"))
    assert found.state == "not run"
    assert found.text() == "not run"


def test_no_value(rows):
    assert crossed.cell(rows["level_row"], "c_two", run("beta", "c_two")).state == "no value"


def test_page():
    text = page()
    line = next(index for index, words in enumerate(text.splitlines()) if "`level_row`" in words)
    cells = [words.strip() for words in text.splitlines()[line + 4:line + 6]]
    assert cells == ["- not run", "- no value"]
    assert "- `beta` at c_one: not run (`level_row`)" in text
    assert "- `alpha` at c_one: `noise_row` 7.250 mV against max 5 mV" in text
    assert "- `alpha` at c_two: `gain_row` 8.500 dB against min 10 dB" in text
    assert "`level_mismatch` is left out" in text
    assert "abc1234" in text and "2026-01-01" in text


def test_garbled(rows):
    with pytest.raises(CrossedError, match="twelve"):
        crossed.cell(rows["gain_row"], "c_one", run("alpha", "c_one", "garbled"))


def test_schedule():
    text = crossed.render("crossed.toml", CASES, CASES / "sims", BENCHES, "abc1234", "2026-01-01", {"beta": ("c_two",)})
    line = next(index for index, words in enumerate(text.splitlines()) if "`level_row`" in words)
    cells = [words.strip() for words in text.splitlines()[line + 4:line + 6]]
    assert cells == ["- not scheduled", "- no value"]
    assert "`beta` at c_one" not in text
    assert "`alpha` at c_one and c_two and `beta` at c_two" in text


def test_schedule_names_a_crossing_that_is_missing():
    with pytest.raises(CrossedError, match="c_three"):
        crossed.render("crossed.toml", CASES, CASES / "sims", BENCHES, "abc1234", "2026-01-01", {"beta": ("c_three",)})


def test_stretch_rows_left_out():
    text = page()
    assert "`noise_stretch` is left out: it is a stretch row, which gates nothing." in text
    assert "- `noise_stretch`" not in text and "`noise_stretch` 3.500" not in text
