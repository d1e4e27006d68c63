"""Receiver figures from simulated waveforms and noise powers."""

import math

import numpy as np
import skrf

Z0 = 50.0
FOLDING = math.pi**2 / 8
STANDARD_KELVIN = 290.0


class MeasureError(ValueError):
    """An input from which no valid figure can be computed."""


def _finite(name, value):
    array = np.asarray(value)
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} is not finite: {value}")
    return value


def _periods(span, f):
    periods = span * f
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > 1e-6:
        raise MeasureError(
            f"window of {span:.6g} s holds {periods:.9g} periods of {f:.6g} Hz, not a whole number"
        )
    return whole


def tone(t, v, f, t0, t1):
    """Complex peak amplitude of the component at f over [t0, t1).

    v is read as Re(A exp(j 2 pi f t)) and A is returned, so the phase is
    referred to t = 0 rather than to t0. The samples must be uniform and
    the window must hold a whole number of periods of f, because a single
    DFT bin is exact only then.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError(f"time and values differ in shape: {t.shape} and {v.shape}")
    _finite("f", f)
    _finite("window", [t0, t1])
    if not f > 0:
        raise MeasureError(f"tone frequency must be positive, not {f}")
    if not t1 > t0:
        raise MeasureError(f"empty window [{t0}, {t1})")
    _periods(t1 - t0, f)
    if len(t) < 2:
        raise MeasureError("fewer than two samples")

    step = (t[-1] - t[0]) / (len(t) - 1)
    if np.max(np.abs(np.diff(t) - step)) > 1e-6 * step:
        raise MeasureError("samples are not uniform; resample with dabris.waveform.to_uniform")
    if t0 < t[0] - 1e-6 * step or t1 > t[-1] + step * (1 + 1e-6):
        raise MeasureError(f"window [{t0}, {t1}) is outside the samples [{t[0]}, {t[-1]}]")
    count = (t1 - t0) / step
    if abs(count - round(count)) > 1e-6 * max(1.0, count):
        raise MeasureError(f"window [{t0}, {t1}) is not a whole number of {step:.6g} s steps")

    first = int(round((t0 - t[0]) / step))
    if abs(t[0] + first * step - t0) > 1e-3 * step:
        raise MeasureError(f"window start {t0} is not on the sample grid")
    count = int(round(count))
    window_t = t[first:first + count]
    window_v = _finite("values", v[first:first + count])
    if len(window_t) != count:
        raise MeasureError(f"window [{t0}, {t1}) runs past the last sample")
    return 2.0 / count * np.sum(window_v * np.exp(-2j * np.pi * f * window_t))


def source_emf_peak(power_dbm, resistance=Z0):
    """Peak EMF of a source that delivers power_dbm into a matched load."""
    _finite("power", power_dbm)
    watts = 1e-3 * 10 ** (power_dbm / 10)
    return math.sqrt(8 * resistance * watts)


def gain_db(vp, vn, emf_peak, t=None, f=None, t0=None, t1=None):
    """Conversion gain in dB: |V(out_p) - V(out_n)| over half the source EMF.

    vp and vn are the complex amplitudes of the two outputs at the baseband
    tone. When t, f, t0 and t1 are given they are sampled waveforms instead,
    and the tone at f is taken from them over [t0, t1). emf_peak is the peak
    EMF of the 50 ohm source (see source_emf_peak), whose half is the input
    voltage of a matched receiver.
    """
    if t is not None or f is not None:
        if any(x is None for x in (t, f, t0, t1)):
            raise MeasureError("waveform inputs need t, f, t0 and t1")
        vp = tone(t, vp, f, t0, t1)
        vn = tone(t, vn, f, t0, t1)
    _finite("output amplitudes", [vp, vn])
    _finite("EMF", emf_peak)
    if not emf_peak > 0:
        raise MeasureError(f"source EMF must be positive, not {emf_peak}")
    output = abs(complex(vp) - complex(vn))
    if output == 0:
        raise MeasureError("no differential output at the tone")
    return 20 * math.log10(output / (emf_peak / 2))


def reflection(v_in, i_in, f):
    """S11 as complex numbers from the voltage at rfin and the current into it.

    v_in and i_in are complex amplitudes at the frequencies f (scalars or
    arrays of one length). The current is the one flowing into rfin, which
    is minus the ngspice branch current of a source whose positive node
    feeds rfin through its resistor.
    """
    v = np.atleast_1d(np.asarray(v_in, dtype=complex))
    i = np.atleast_1d(np.asarray(i_in, dtype=complex))
    freq = np.atleast_1d(np.asarray(f, dtype=float))
    if not v.shape == i.shape == freq.shape or v.ndim != 1:
        raise MeasureError(f"v_in, i_in and f differ in shape: {v.shape}, {i.shape}, {freq.shape}")
    _finite("v_in", v)
    _finite("i_in", i)
    _finite("f", freq)
    if np.any(freq <= 0):
        raise MeasureError(f"frequencies must be positive: {freq}")
    if np.any(i == 0):
        raise MeasureError("no current into rfin at a tone")

    z = (v / i).reshape(-1, 1, 1)
    s = skrf.network.z2s(z, z0=Z0)[:, 0, 0]
    return s[0] if np.ndim(v_in) == 0 else s


def s11_db(v_in, i_in, f):
    """|S11| in dB, a scalar or one value per frequency."""
    s = np.abs(reflection(v_in, i_in, f))
    if np.any(s == 0):
        raise MeasureError("perfect match gives no finite S11 in dB")
    db = 20 * np.log10(s)
    return float(db) if np.ndim(db) == 0 else db


def worst_s11_db(values):
    """Highest (worst) S11 in dB of several tones."""
    values = np.asarray(values, dtype=float).ravel()
    _finite("S11 values", values)
    return float(values.max())


def compression_db(gain_small_db, gain_blocked_db):
    """Gain lost under the blocker, positive when the blocker compresses."""
    _finite("gains", [gain_small_db, gain_blocked_db])
    return float(gain_small_db - gain_blocked_db)


def noise_factor(total_noise_v2, source_noise_v2, kelvin):
    """Noise factor with the source at the standard temperature of 290 K.

    Both are powers (V^2, or V^2/Hz at one spot frequency) at one node, or referred to one input,
    from a run at `kelvin`, so source_noise_v2 is the source's thermal noise at that temperature.
    The excess over it is taken against the source's noise at 290 K:
    F = 1 + (total - source) / (source * 290 / kelvin). An excess below zero means the arguments
    were swapped.
    """
    _finite("noise powers", [total_noise_v2, source_noise_v2, kelvin])
    if not source_noise_v2 > 0:
        raise MeasureError(f"source noise must be positive, not {source_noise_v2}")
    if not kelvin > 0:
        raise MeasureError(f"temperature must be above 0 K, not {kelvin}")
    excess = total_noise_v2 - source_noise_v2
    if excess < -1e-9 * source_noise_v2:
        raise MeasureError(f"total noise {total_noise_v2:.6g} is below the source's {source_noise_v2:.6g}; "
                           "total and source swapped?")
    return float(1 + max(excess, 0.0) / (source_noise_v2 * STANDARD_KELVIN / kelvin))


def nf_combined_db(f_rf, f_bb):
    """Receiver noise figure in dB from an RF part and a baseband part.

    f_rf is the noise factor (linear, at least one) of the RF path up to
    the mixer input. f_bb is the baseband contribution (linear, at least
    zero) already referred to the input through the conversion gain, so
    that F = (pi^2 / 8) f_rf + f_bb, where pi^2 / 8 accounts for noise
    folding in the 25% four-path mixer.
    """
    _finite("noise factors", [f_rf, f_bb])
    if f_rf < 1 - 1e-9:
        raise MeasureError(f"RF noise factor must be at least one, not {f_rf}")
    if f_bb < 0:
        raise MeasureError(f"baseband noise contribution must not be negative, not {f_bb}")
    return 10 * math.log10(FOLDING * f_rf + f_bb)


def mixer_factor(bb_current, rf_current):
    """Differential baseband current of one channel per unit RF current into the mixer.

    Both are peak amplitudes at their own tone, the RF current at LO+f and the
    baseband current at f. Four ideal 25% phases give 0.450. A result of one or
    more means the arguments were swapped.
    """
    _finite("currents", [bb_current, rf_current])
    if not rf_current > 0 or not bb_current > 0:
        raise MeasureError(f"currents must be positive, not {bb_current} and {rf_current}")
    factor = bb_current / rf_current
    if factor >= 1:
        raise MeasureError(f"mixer factor {factor:.6g} is not below one; baseband and RF current swapped?")
    return float(factor)


def settle_db(a_db, b_db):
    """Absolute change of a figure between two consecutive windows."""
    _finite("figures", [a_db, b_db])
    return float(abs(a_db - b_db))
