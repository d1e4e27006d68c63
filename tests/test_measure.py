import math

import numpy as np
import pytest

from dabris import measure
from dabris.measure import MeasureError
from dabris.waveform import WaveformError, read_wrdata, to_uniform

BOLTZMANN = 1.380649e-23


def write_wrdata(path, names, rows, digits=8):
    lines = [" " + "".join(f"{name:<16}" for name in ["time", *names])]
    for row in rows:
        lines.append(" " + " ".join(f"{x: .{digits}e}" for x in row))
    path.write_text("\n".join(lines) + "\n")
    return path


# tone

def test_tone_amplitude_and_phase():
    t = np.arange(1000) * 1e-9
    v = 0.1 + 0.3 * np.cos(2 * np.pi * 10e6 * t + math.radians(40)) + 0.5 * np.cos(2 * np.pi * 3e6 * t)
    a = measure.tone(t, v, 10e6, 0.0, 1e-6)
    assert abs(a) == pytest.approx(0.3, rel=1e-9)
    assert math.degrees(np.angle(a)) == pytest.approx(40.0, abs=1e-6)


def test_tone_phase_sign_of_a_sine():
    t = np.arange(1000) * 1e-9
    a = measure.tone(t, 0.3 * np.sin(2 * np.pi * 10e6 * t), 10e6, 0.0, 1e-6)
    assert math.degrees(np.angle(a)) == pytest.approx(-90.0, abs=1e-6)


def test_tone_phase_is_referred_to_time_zero():
    t = np.arange(2000) * 1e-9
    v = 0.3 * np.cos(2 * np.pi * 10e6 * t + math.radians(-65))
    a = measure.tone(t, v, 10e6, 0.25e-6, 1.25e-6)
    assert abs(a) == pytest.approx(0.3, rel=1e-9)
    assert math.degrees(np.angle(a)) == pytest.approx(-65.0, abs=1e-6)


def test_tone_rejects_a_window_of_partial_periods():
    t = np.arange(1000) * 1e-9
    with pytest.raises(MeasureError, match="whole number"):
        measure.tone(t, np.cos(2 * np.pi * 10e6 * t), 10e6, 0.0, 0.95e-6)


def test_tone_rejects_uneven_samples():
    t = np.sort(np.random.default_rng(1).uniform(0, 1e-6, 1000))
    t[0], t[-1] = 0.0, 1e-6
    with pytest.raises(MeasureError, match="not uniform"):
        measure.tone(t, np.cos(2 * np.pi * 10e6 * t), 10e6, 0.0, 0.5e-6)


def test_tone_rejects_a_window_past_the_data():
    t = np.arange(1000) * 1e-9
    with pytest.raises(MeasureError, match="outside"):
        measure.tone(t, np.cos(2 * np.pi * 10e6 * t), 10e6, 0.5e-6, 1.5e-6)


def test_tone_rejects_nan():
    t = np.arange(1000) * 1e-9
    v = np.cos(2 * np.pi * 10e6 * t)
    v[500] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.tone(t, v, 10e6, 0.0, 1e-6)


# gain

def test_source_emf_at_minus_40_dbm():
    assert measure.source_emf_peak(-40) == pytest.approx(6.3246e-3, rel=1e-4)


def test_gain_of_exactly_26_db():
    emf = measure.source_emf_peak(-40)
    differential = 10 ** (26 / 20) * emf / 2
    vp = differential / 2 * np.exp(0.7j)
    assert measure.gain_db(vp, -vp, emf) == pytest.approx(26.0, abs=1e-9)


def test_gain_from_waveforms():
    emf = measure.source_emf_peak(-40)
    t = np.arange(4000) * 0.25e-9
    swing = 10 ** (26 / 20) * emf / 4
    vp = 0.6 + swing * np.cos(2 * np.pi * 10e6 * t + 1.0)
    vn = 0.6 - swing * np.cos(2 * np.pi * 10e6 * t + 1.0)
    assert measure.gain_db(vp, vn, emf, t=t, f=10e6, t0=0.0, t1=1e-6) == pytest.approx(26.0, abs=1e-9)


def test_gain_of_common_mode_only_fails():
    with pytest.raises(MeasureError, match="no differential"):
        measure.gain_db(0.1, 0.1, 6.3e-3)


def test_gain_needs_every_waveform_argument():
    with pytest.raises(MeasureError, match="need"):
        measure.gain_db(np.zeros(10), np.zeros(10), 6.3e-3, t=np.arange(10), f=1.0)


# S11

def test_s11_of_100_ohm():
    gamma = measure.reflection(1.0, 1.0 / 100, 1e9)
    assert gamma.real == pytest.approx(1 / 3, abs=1e-12)
    assert gamma.imag == pytest.approx(0.0, abs=1e-12)
    assert measure.s11_db(1.0, 1.0 / 100, 1e9) == pytest.approx(-9.5424, abs=1e-4)


def test_s11_of_25_ohm_has_opposite_sign():
    gamma = measure.reflection(0.5 * np.exp(0.3j), 0.5 * np.exp(0.3j) / 25, 1e9)
    assert gamma.real == pytest.approx(-1 / 3, abs=1e-12)
    assert gamma.imag == pytest.approx(0.0, abs=1e-12)
    assert measure.s11_db(1.0, 1.0 / 25, 1e9) == pytest.approx(-9.5424, abs=1e-4)


def test_s11_of_a_complex_load():
    z = 50 + 50j
    assert measure.reflection(z, 1.0, 1e9) == pytest.approx(0.2 + 0.4j, abs=1e-12)


def test_s11_per_frequency():
    f = np.array([1.0025e9, 0.995e9])
    v = np.array([1.0, 1.0])
    i = np.array([1 / 100, 1 / 50.5])
    db = measure.s11_db(v, i, f)
    assert db[0] == pytest.approx(-9.5424, abs=1e-4)
    assert db[1] == pytest.approx(20 * math.log10(0.5 / 100.5), abs=1e-9)


def test_s11_rejects_zero_current_and_shape_mismatch():
    with pytest.raises(MeasureError, match="no current"):
        measure.s11_db(1.0, 0.0, 1e9)
    with pytest.raises(MeasureError, match="shape"):
        measure.s11_db([1.0, 1.0], [0.01], [1e9, 1e9])


@pytest.mark.parametrize("values", [[-12.0, -9.5, -15.0], [-9.5, -15.0, -12.0], [-15.0, -12.0, -9.5]])
def test_worst_s11_is_the_highest(values):
    assert measure.worst_s11_db(values) == -9.5


def test_worst_s11_rejects_nan_and_empty():
    with pytest.raises(MeasureError):
        measure.worst_s11_db([-12.0, float("nan")])
    with pytest.raises(MeasureError):
        measure.worst_s11_db([])


# compression and settling

def test_compression_sign():
    assert measure.compression_db(26.0, 25.2) == pytest.approx(0.8, abs=1e-12)
    assert measure.compression_db(25.2, 26.0) == pytest.approx(-0.8, abs=1e-12)


def test_compression_rejects_nan():
    with pytest.raises(MeasureError):
        measure.compression_db(26.0, float("nan"))


def test_settle_in_both_orders():
    assert measure.settle_db(26.1, 25.8) == pytest.approx(0.3, abs=1e-12)
    assert measure.settle_db(25.8, 26.1) == pytest.approx(0.3, abs=1e-12)


# noise

def resistor_case(temperature=290.0):
    # 50 ohm source into a 50 ohm input resistor, noiseless gain of 10, both at one temperature
    source, load, gain = 50.0, 50.0, 10.0
    divider_source = load / (source + load)
    divider_load = source / (source + load)
    from_source = 4 * BOLTZMANN * temperature * source * divider_source**2 * gain**2
    from_load = 4 * BOLTZMANN * temperature * load * divider_load**2 * gain**2
    return from_source + from_load, from_source


def test_noise_factor_of_a_matched_resistor():
    total, source = resistor_case()
    factor = measure.noise_factor(total, source, 290.0)
    assert factor == pytest.approx(2.0, rel=1e-12)
    assert 10 * math.log10(factor) == pytest.approx(3.0103, abs=1e-4)


@pytest.mark.parametrize("celsius, nf_db", [(85.0, 3.4928), (-20.0, 2.7252)])
def test_noise_factor_takes_the_source_at_290_k(celsius, nf_db):
    # the load is at the run's temperature and the source is taken at 290 K: F = 1 + T / 290
    kelvin = celsius + 273.15
    total, source = resistor_case(kelvin)
    factor = measure.noise_factor(total, source, kelvin)
    assert factor == pytest.approx(1 + kelvin / 290.0, rel=1e-12)
    assert 10 * math.log10(factor) == pytest.approx(nf_db, abs=1e-4)


def test_noise_factor_with_the_temperature_left_at_290_k_misses():
    # the same run at 85 C read as if it were at 290 K gives the uncorrected 3.01 dB
    total, source = resistor_case(358.15)
    assert 10 * math.log10(measure.noise_factor(total, source, 290.0)) == pytest.approx(3.0103, abs=1e-4)
    assert measure.noise_factor(total, source, 358.15) > measure.noise_factor(total, source, 290.0) + 0.2


def test_noise_factor_with_swapped_arguments_fails():
    total, source = resistor_case()
    with pytest.raises(MeasureError, match="swapped"):
        measure.noise_factor(source, total, 290.0)


def test_noise_factor_rejects_zero_source_noise():
    with pytest.raises(MeasureError):
        measure.noise_factor(1e-18, 0.0, 290.0)


@pytest.mark.parametrize("kelvin", [0.0, -253.15, float("nan")])
def test_noise_factor_rejects_a_temperature_at_or_below_zero(kelvin):
    total, source = resistor_case()
    with pytest.raises(MeasureError):
        measure.noise_factor(total, source, kelvin)


def test_combined_nf():
    total, source = resistor_case()
    f_rf = measure.noise_factor(total, source, 290.0)
    assert measure.nf_combined_db(f_rf, 0.0) == pytest.approx(10 * math.log10(math.pi**2 / 4), abs=1e-12)
    assert measure.nf_combined_db(1.0, 0.45) == pytest.approx(10 * math.log10(math.pi**2 / 8 + 0.45), abs=1e-12)
    assert measure.nf_combined_db(2.0, 0.0) == pytest.approx(3.9224, abs=1e-4)


def test_combined_nf_rejects_impossible_parts():
    with pytest.raises(MeasureError):
        measure.nf_combined_db(0.5, 0.1)
    with pytest.raises(MeasureError):
        measure.nf_combined_db(1.5, -0.1)


# wrdata files

def test_read_wrdata(tmp_path):
    t = np.arange(501) * 2e-9
    rows = np.column_stack([t, np.cos(2 * np.pi * 10e6 * t), 0.3 * np.sin(2 * np.pi * 10e6 * t)])
    path = write_wrdata(tmp_path / "out.dat", ["v(outp)", "v(outn)"], rows)
    waves = read_wrdata(path, ["v(outn)"])
    assert waves.names == ["v(outn)"]
    assert waves.step == pytest.approx(2e-9, rel=1e-12)
    a = measure.tone(waves.time, waves["v(outn)"], 10e6, 0.0, 1e-6)
    assert abs(a) == pytest.approx(0.3, rel=1e-6)
    assert math.degrees(np.angle(a)) == pytest.approx(-90.0, abs=1e-4)


def test_printed_grid_is_kept_without_interpolation(tmp_path):
    t = 1e-6 + np.arange(2001) * 1e-11
    values = np.random.default_rng(3).normal(size=t.size)
    path = write_wrdata(tmp_path / "long.dat", ["v(a)"], np.column_stack([t, values]))
    waves = read_wrdata(path)
    assert len(waves.time) == t.size
    assert np.array_equal(waves["v(a)"], np.array([float(f"{x:.8e}") for x in values]))
    assert np.allclose(np.diff(waves.time), 1e-11, rtol=1e-9)


def test_uneven_steps_are_resampled(tmp_path):
    rows = [[0.0, 0.0], [1e-9, 1.0], [3e-9, 3.0], [4e-9, 4.0]]
    waves = read_wrdata(write_wrdata(tmp_path / "uneven.dat", ["v(a)"], rows))
    assert waves.time == pytest.approx([0, 1e-9, 2e-9, 3e-9, 4e-9], abs=1e-21)
    assert waves["v(a)"] == pytest.approx([0, 1, 2, 3, 4], abs=1e-12)


def test_resampling_to_a_given_step():
    time, columns = to_uniform([0.0, 1.0, 2.0], {"x": [0.0, 2.0, 4.0]}, step=0.5)
    assert time == pytest.approx([0, 0.5, 1, 1.5, 2])
    assert columns["x"] == pytest.approx([0, 1, 2, 3, 4])


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        read_wrdata(tmp_path / "absent.dat")


def test_missing_column(tmp_path):
    path = write_wrdata(tmp_path / "out.dat", ["v(outp)"], [[0, 1], [1e-9, 2]])
    with pytest.raises(WaveformError, match="v\\(outn\\)"):
        read_wrdata(path, ["v(outp)", "v(outn)"])
    with pytest.raises(WaveformError, match="v\\(outq\\)"):
        read_wrdata(path)["v(outq)"]


def test_nan_in_file(tmp_path):
    path = tmp_path / "nan.dat"
    path.write_text(" time v(a)\n 0.0 1.0\n 1e-9 nan\n 2e-9 1.0\n")
    with pytest.raises(WaveformError, match="nan"):
        read_wrdata(path)


def test_garbled_line(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text(" time v(a)\n 0.0 1.0\n 1e-9 1.0x\n")
    with pytest.raises(WaveformError, match="not a number"):
        read_wrdata(path)
    path.write_text(" time v(a)\n 0.0 1.0\n 1e-9\n")
    with pytest.raises(WaveformError, match="fields"):
        read_wrdata(path)


def test_file_without_names(tmp_path):
    path = tmp_path / "plain.dat"
    path.write_text(" 0.0 1.0\n 1e-9 1.0\n")
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_time_running_backwards(tmp_path):
    path = write_wrdata(tmp_path / "back.dat", ["v(a)"], [[0, 1], [2e-9, 1], [1e-9, 1]])
    with pytest.raises(WaveformError, match="backwards"):
        read_wrdata(path)


# mixer factor

def test_mixer_factor():
    assert measure.mixer_factor(4.502e-3, 0.01) == pytest.approx(0.4502, abs=1e-4)


def test_mixer_factor_with_swapped_currents_fails():
    with pytest.raises(measure.MeasureError):
        measure.mixer_factor(0.01, 4.502e-3)


@pytest.mark.parametrize("bb, rf", [(0.0, 0.01), (4.5e-3, 0.0), (4.5e-3, -0.01), (float("nan"), 0.01)])
def test_mixer_factor_rejects_bad_currents(bb, rf):
    with pytest.raises(measure.MeasureError):
        measure.mixer_factor(bb, rf)
