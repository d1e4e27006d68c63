"""Figures of the receiver benches, computed from what each deck wrote in its run folder.

Run as `python3 -m dabris.post BENCH` after the deck, with SIGNOFF_DIR and SIGNOFF_VDD set.
Each figure is printed as `name = number`.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError
from .waveform import read_wrdata

F_LO = 1.0e9
TONE_DBM = -40.0
WINDOW = 100e-9
SETTLE = 100e-9
# settling is read from a second window that overlaps the first, 20 ns earlier
EARLIER = 20e-9


def _folder():
    try:
        return Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise MeasureError("SIGNOFF_DIR is not set; run through signoff") from None


def _vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def echoed(text, name, source="log"):
    """The one figure printed in text as `name = number`."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise MeasureError(f"{source}: expected one line '{name} = number', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{source}: '{name} = {found[0]}' is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{source}: {name} is {value}")
    return value


def logged(folder, name):
    """A figure that the deck printed into run.log as `name = number`."""
    path = folder / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path}: no run log")
    return echoed(path.read_text(errors="replace"), name, str(path))


def channel_gain(waves, plus, minus, f_bb, start):
    return measure.gain_db(waves[plus], waves[minus], measure.source_emf_peak(TONE_DBM),
                           t=waves.time, f=f_bb, t0=start, t1=start + WINDOW)


def supply_power_mw(waves, vdd, start):
    time = waves.time
    inside = (time >= start - 1e-15) & (time < start + WINDOW - 1e-15)
    if not inside.any():
        raise MeasureError("no supply samples in the window")
    # ngspice gives the source's branch current, negative while it delivers power
    return -float(np.mean(waves["i(vdd)"][inside])) * vdd * 1e3


def twotone(folder, vdd):
    names = ["v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)", "i(vdd)", "v(rfin)"]
    waves = read_wrdata(folder / "twotone.txt", names)
    gain = channel_gain(waves, "v(out_ip)", "v(out_in)", 10e6, SETTLE)
    earlier = channel_gain(waves, "v(out_ip)", "v(out_in)", 10e6, SETTLE - EARLIER)
    rfin = [abs(measure.tone(waves.time, waves["v(rfin)"], F_LO + offset, SETTLE, SETTLE + WINDOW)) for offset in (10e6, 30e6)]
    return {
        "rfin_droop_db": 20 * np.log10(rfin[0] / rfin[1]),
        "gain_db": gain,
        "gain_q_db": channel_gain(waves, "v(out_qp)", "v(out_qn)", 10e6, SETTLE),
        "flat_db": gain - channel_gain(waves, "v(out_ip)", "v(out_in)", 30e6, SETTLE),
        "power_mw": supply_power_mw(waves, vdd, SETTLE),
        "settle_db": measure.settle_db(earlier, gain),
    }


MULTITONE_MHZ = [2.5, -5.0, 7.5, -10.0, 12.5, -15.0]
MULTITONE_WINDOW = 400e-9


def multitone(folder, vdd):
    waves = read_wrdata(folder / "multitone.txt", ["v(rfin)", "i(vprobe)"])
    figures, values = {}, []
    for offset in MULTITONE_MHZ:
        f = F_LO + offset * 1e6
        v = measure.tone(waves.time, waves["v(rfin)"], f, SETTLE, SETTLE + MULTITONE_WINDOW)
        # the probe's branch current flows from the source into rfin
        i = measure.tone(waves.time, waves["i(vprobe)"], f, SETTLE, SETTLE + MULTITONE_WINDOW)
        values.append(measure.s11_db(v, i, f))
    figures["s11_db"] = measure.worst_s11_db(values)
    for offset, value in zip(MULTITONE_MHZ, values):
        figures[f"s11_{'p' if offset > 0 else 'm'}{abs(offset):g}_db".replace(".", "p")] = value
    return figures


BLOCKER_ON = 200e-9
# the baseband and the coupling capacitors settle within 40 ns of the blocker's first cycle
BLOCKER_SETTLE = 50e-9


def blocker(folder, vdd):
    waves = read_wrdata(folder / "blocker.txt", ["v(out_ip)", "v(out_in)"])
    small = channel_gain(waves, "v(out_ip)", "v(out_in)", 10e6, SETTLE)
    start = BLOCKER_ON + BLOCKER_SETTLE
    blocked = channel_gain(waves, "v(out_ip)", "v(out_in)", 10e6, start)
    earlier = channel_gain(waves, "v(out_ip)", "v(out_in)", 10e6, start - EARLIER)
    return {
        "gain_small_db": small,
        "gain_blocked_db": blocked,
        "comp_db": measure.compression_db(small, blocked),
        "settle_db": measure.settle_db(earlier, blocked),
    }


IIP3_TONE_DBM = -15.0


def iip3(folder, vdd):
    """Third-order product at LO+10 MHz of two tones at LO+80 and LO+150 MHz, per volt of tone EMF cubed."""
    waves = read_wrdata(folder / "iip3.txt", ["v(out_ip)", "v(out_in)"])
    product = abs(measure.tone(waves.time, waves["v(out_ip)"], 10e6, SETTLE, SETTLE + WINDOW)
                  - measure.tone(waves.time, waves["v(out_in)"], 10e6, SETTLE, SETTLE + WINDOW))
    if not product > 0:
        raise MeasureError("no third-order product at the baseband tone")
    emf = measure.source_emf_peak(IIP3_TONE_DBM)
    return {"im3_out_v": product, "tone_dbm": IIP3_TONE_DBM, "im3_per_emf3": product / emf**3}


def pre_test(folder, vdd):
    waves = read_wrdata(folder / "normal.txt", ["v(rfin)", "i(vprobe)"])
    f = F_LO + 300e6
    v = measure.tone(waves.time, waves["v(rfin)"], f, SETTLE, SETTLE + WINDOW)
    i = measure.tone(waves.time, waves["i(vprobe)"], f, SETTLE, SETTLE + WINDOW)
    g_norm = float(np.real(i / v)) * 1e3
    g_test = logged(folder, "g_test_ms")
    if not g_norm > 0:
        raise MeasureError(f"normal-mode input conductance {g_norm} mS is not positive")
    return {"g_norm_ms": g_norm, "g_err_pct": 100 * abs(g_test - g_norm) / g_norm}


BOLTZMANN = 1.380649e-23
SOURCE_OHM = 50.0


def _kelvin():
    try:
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_TEMP is not set to a number") from None


# the small-signal runs must give the transient's RF current back through the translated impedances
STAND_IN_DB = 0.1


def noise(folder, vdd, kelvin=None):
    """NF estimate with the source at 290 K: F = (pi^2/8) F_RF + F_BB, F_BB referred through the conversion gain.

    The run's own source noise is at the corner's temperature, and only the excess over it counts
    against the source at 290 K. The gain is 2 m i_rf |Z_T|, with the RF current i_rf into the
    mixer and the mixer factor m from the deck's transient with the LO running, and Z_T the TIA's
    transimpedance from its own input current.
    """
    kelvin = _kelvin() if kelvin is None else kelvin
    source = 4 * BOLTZMANN * kelvin * SOURCE_OHM
    standard = 4 * BOLTZMANN * measure.STANDARD_KELVIN * SOURCE_OHM
    window_ns = logged(folder, "window_ns")
    if abs(window_ns - WINDOW / 1e-9) > 1e-3:
        raise MeasureError(f"the deck read its tones over {window_ns} ns, not {WINDOW / 1e-9:g} ns")
    notch = logged(folder, "notch_ohm")
    if not notch > 0:
        raise MeasureError(f"translated resistance of the notch paths is {notch} ohm, not positive")
    rf = logged(folder, "rf_current_per_emf")
    factor = measure.mixer_factor(logged(folder, "bb_current_per_emf"), rf)
    rf_ac = logged(folder, "rf_current_ac_per_emf")
    if not rf_ac > 0 or abs(20 * np.log10(rf_ac / rf)) > STAND_IN_DB:
        raise MeasureError(f"RF current per EMF is {rf_ac} in the small-signal run against {rf} in the transient")
    gain = factor * rf * logged(folder, "bb_zt_ohm")
    if not gain > 0:
        raise MeasureError(f"conversion gain {gain} is not positive")
    f_rf = measure.noise_factor(logged(folder, "rf_inoise_v2"), source, kelvin)
    f_bb = logged(folder, "bb_onoise_v2") / (standard * gain ** 2)
    return {"nf_rf_db": 10 * np.log10(f_rf), "nf_db": measure.nf_combined_db(f_rf, f_bb),
            "gain_est_db": 20 * np.log10(2 * gain), "mixer_factor": factor}


BENCHES = {"rx_twotone": twotone, "rx_multitone": multitone, "rx_blocker": blocker, "pre_test": pre_test,
           "core_test": pre_test, "rx_noise": noise, "rx_iip3": iip3}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m dabris.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](_folder(), _vdd())
    except (MeasureError, ValueError) as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
