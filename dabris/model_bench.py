"""The behavioural model against the transistors at one corner, as signoff's command bench."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import measure, post
from .post import echoed
from .measure import MeasureError
from .waveform import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "model_main"
F_LO = 1.0e9
F_RF = F_LO + 10e6
SOURCE_OHM = 50.0
BLOCK_CAPACITOR = 100e-12
# the tanh stage keeps 90% of its slope where its output is tanh(u) = sqrt(0.1) of its limit
TANH_AT_90 = math.sqrt(0.1)
PARAMETERS = ["f_lo", "r_source", "c_block",
              "gm_lnta", "r_fb", "r_o_lnta", "c_in_lnta", "c_out_lnta", "a3_lnta",
              "gm_pre", "r_o_pre", "c_in_pre", "r_n", "c_n", "r_sw_notch", "gamma_notch", "r_sh_notch",
              "c_couple", "c_switch_node", "r_sw_mixer", "gamma_mixer", "r_on_mixer", "v_ov_mixer", "kappa_mixer",
              "f_kappa", "c_bb", "r_f", "c_f", "gbw_ota", "v_lim_ota"]
# translation of a path impedance to the LO with four 25% phases, 4 |sin(pi/4) / pi|^2
GAMMA = 2 / math.pi**2
OFFSETS = (10e6, 30e6, 80e6)
SETTLE = 40e-9
WINDOW = 100e-9


def environment(name):
    try:
        return os.environ[name]
    except KeyError:
        raise MeasureError(f"{name} is not set; run through signoff") from None


def inline(path, done=None):
    """The deck's text with every project include written out, so that it runs from any folder."""
    done = set() if done is None else done
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.I)
        target = Path(path).parent / match.group(1) if match else None
        if target is not None and target.is_file():
            target = target.resolve()
            if target not in done:
                done.add(target)
                lines += inline(target, done).splitlines()
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def write_deck(folder, source, name):
    """Title line, the corner's header and cells, then the deck without its title."""
    text = inline(source).replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {environment('SIGNOFF_HEADER')}\n"
                    f".include {environment('SIGNOFF_NETLIST')}\n{body}")
    return deck


def spiceinit(folder):
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    for model in models:
        if not (kit / model).is_file():
            raise MeasureError(f"{kit / model} is missing")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / model}" for model in models]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?mi)^\s*error", text):
        raise MeasureError(f"ngspice failed on {deck} (exit {result.returncode}); see {log}")
    return text


def subckt_lines(netlist, name):
    text = Path(netlist).read_text()
    match = re.search(rf"(?ms)^\.subckt\s+{name}\s.*?^\.ends", text)
    if not match:
        raise MeasureError(f"{netlist}: no subcircuit {name}")
    return match.group(0).splitlines()


def notch_devices(netlist):
    """Path 0's R_N and C_N as drawn, written again between the deck's own nodes."""
    resistor, capacitor = [], []
    for line in subckt_lines(netlist, "preselect"):
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        if "rppd" in words and {words[1], words[2]} == {"op", "n0"}:
            resistor.append(f"xrn{len(resistor)} rn 0 0 " + " ".join(words[4:]))
        elif "cap_cmim" in words and {words[1], words[2]} == {"op", "n0"}:
            capacitor.append(f"xcn{len(capacitor)} cn 0 " + " ".join(words[3:]))
    for label, found in (("R_N", resistor), ("C_N", capacitor)):
        if not found:
            raise MeasureError(f"{netlist}: no {label} of path 0 in the preselect (the drawn core's net names)")
    return "\n".join(resistor + capacitor) + "\n"


def tia_half(values, f):
    """Input impedance of one TIA side and the baseband node's impedance with C_BB beside it."""
    w = 2 * math.pi * f
    feedback = values["r_f"] / (1 + 1j * w * values["r_f"] * values["c_f"])
    gain = -1j * values["gbw_ota"] / f
    tia_in = feedback / (1 + gain)
    return tia_in, 1 / (1 / tia_in + 1j * w * values["c_bb"])


def fit(admittance, measured, start, scale):
    """Real parameters that come closest to the measured values at every offset, and the worst miss in %."""
    def misses(x):
        out = []
        for offset, y in measured.items():
            miss = (admittance(x, offset) - y) / abs(y)
            out += [miss.real, miss.imag] if isinstance(miss, complex) else [miss]
        return out

    result = least_squares(misses, start, x_scale=scale)
    worst = 100 * max(abs(m) for m in misses(result.x))
    if not result.success or not all(x > 0 for x in result.x):
        raise MeasureError(f"no positive fit to {measured}: {result.x}")
    return result.x, worst


def switching(folder, values):
    """Notch and mixer as they run with the LO: each one's translation and the mixer factor, fitted at every offset."""
    names = ["v(rfin_n)", "i(vprobe_n)", "v(rfx)", "i(vprobe_m)", "i(vbb_ip)", "i(vbb_in)"]
    waves = read_wrdata(folder / "switching.txt", names)

    def amplitude(name, f):
        return measure.tone(waves.time, waves[name], f, SETTLE, SETTLE + WINDOW)

    notch, mixer = {}, {}
    for offset in OFFSETS:
        w = 2 * math.pi * (F_LO + offset)

        # Z_N back from the preselect's input, less its fixed capacitance
        z_input = amplitude("v(rfin_n)", F_LO + offset) / amplitude("i(vprobe_n)", F_LO + offset)
        z_pre = 1 / (1 / z_input - 1j * w * values["c_in_pre"])
        notch[offset] = 1 / (z_pre * (1 + values["gm_pre"] * values["r_o_pre"]) - values["r_o_pre"])

        # the mixer behind its coupling capacitor
        z_rf = amplitude("v(rfx)", F_LO + offset) / amplitude("i(vprobe_m)", F_LO + offset)
        mixer[offset] = 1 / (z_rf - 1 / (1j * w * values["c_couple"]))

    def path(offset):
        w = 2 * math.pi * offset
        return values["r_n"] / (1 + 1j * w * values["r_n"] * values["c_n"])

    (r_sw_notch, gamma_notch, g_sh), notch_miss = fit(
        lambda x, offset: 1 / (x[0] + x[1] * path(offset)) + x[2], notch, [50, GAMMA, 1e-3], [10, 0.1, 1e-3])
    (r_sw_mixer, gamma_mixer, c_node), mixer_miss = fit(
        lambda x, offset: 1 / (x[0] + x[1] * tia_half(values, offset)[1]) + 2j * math.pi * (F_LO + offset) * x[2],
        mixer, [10, GAMMA, 1e-12], [10, 0.1, 1e-12])

    # mixer factor: differential tia current over rf current, less the share of C_BB, as one pole
    factor = {}
    for offset in OFFSETS:
        tia_in, node = tia_half(values, offset)
        tia_current = amplitude("i(vbb_ip)", offset) - amplitude("i(vbb_in)", offset)
        factor[offset] = abs(tia_current) / abs(amplitude("i(vprobe_m)", F_LO + offset)) / abs(node / tia_in)
    (kappa_mixer, f_kappa), kappa_miss = fit(
        lambda x, offset: x[0] / math.sqrt(1 + (offset / x[1]) ** 2), factor, [0.45, 100e6], [0.1, 10e6])
    return ({"r_sw_notch": r_sw_notch, "gamma_notch": gamma_notch, "r_sh_notch": 1 / g_sh,
             "r_sw_mixer": r_sw_mixer, "gamma_mixer": gamma_mixer, "c_switch_node": c_node,
             "kappa_mixer": kappa_mixer, "f_kappa": f_kappa},
            {"notch_fit_pct": notch_miss, "mixer_fit_pct": mixer_miss, "kappa_fit_pct": kappa_miss})


LNTA_TONE_V = 30e-3


def lnta_third_order(folder, rfin_dc):
    """|g3 / g1| of the lnta's output current, from two equal tones and their product at LO+10 MHz."""
    source = inline(ROOT / "benches" / "model" / "lnta_im3.sp")
    if "vin rfin_dc 0 dc 0.66" not in source or f".param v_tone={LNTA_TONE_V * 1e3:g}m" not in source:
        raise MeasureError("benches/model/lnta_im3.sp has no rfin dc line or tone level to set")
    deck = write_deck(folder, ROOT / "benches" / "model" / "lnta_im3.sp", "lnta_im3")
    deck.write_text(deck.read_text().replace("vin rfin_dc 0 dc 0.66", f"vin rfin_dc 0 dc {rfin_dc:.6f}"))
    run_ngspice(folder, deck)
    waves = read_wrdata(folder / "lnta_im3.txt", ["i(vshort)"])
    tone = abs(measure.tone(waves.time, waves["i(vshort)"], F_LO + 80e6, 10e-9, 110e-9))
    product = abs(measure.tone(waves.time, waves["i(vshort)"], F_LO + 10e6, 10e-9, 110e-9))
    return 4 / 3 * product / (tone * LNTA_TONE_V**2)


def output_limit(path):
    """Limit of a tanh stage whose slope falls to 90% where the TIA's does, single-ended."""
    waves = read_wrdata(path, ["out_diff"])
    current = waves.time
    out = waves["out_diff"]
    slope = np.gradient(out, current)
    centre = int(np.argmin(np.abs(current)))
    limit = 0.9 * abs(slope[centre])
    distances = []
    for direction in (1, -1):
        k = centre
        while 0 <= k + direction < len(current) and abs(slope[k]) >= limit:
            k += direction
        if abs(slope[k]) >= limit:
            raise MeasureError(f"{path}: the TIA output keeps 90% of its slope over the whole sweep")
        distances.append(abs(out[k] - out[centre]) / 2)
    return min(distances) / TANH_AT_90


def parameters(folder, vdd):
    spiceinit(folder)
    blocks = run_ngspice(folder, write_deck(folder, ROOT / "benches" / "model" / "blocks.sp", "blocks"))
    (folder / "devices.spice").write_text(notch_devices(environment("SIGNOFF_NETLIST")))
    notch = run_ngspice(folder, write_deck(folder, ROOT / "benches" / "model" / "notch.sp", "notch"))
    names = re.findall(r'(?m)^echo "(\w+) = ', (ROOT / "benches" / "model" / "blocks.sp").read_text())
    b = {name: echoed(blocks, name, "blocks.log") for name in names}
    n = {name: echoed(notch, name, "notch.log") for name in ("r_n", "c_n")}
    w = 2 * math.pi * F_RF

    # lnta as a pi network: input, feedback and output admittances and the transconductance
    y11, y12 = complex(b["y11_r"], b["y11_i"]), complex(b["y12_r"], b["y12_i"])
    y21, y22 = complex(b["y21_r"], b["y21_i"]), complex(b["y22_r"], b["y22_i"])
    y_feedback, gm = -y12, y21 - y12
    y_input, y_output = y11 + y12, y22 + y12

    # preselect: A with the paths open, then G_M,P and r_o,P from the test-mode hold
    gain, y_test, h_test = b["a_pre"], b["y_test_s"], b["h_test"]
    ratio = (1 - h_test) / (gain + h_test)
    r_o_pre = (1 + gain) / (y_test * (1 + ratio))

    # mixer: on-resistance at two gate levels gives the switch's overdrive at the baseband level
    r_on, r_low = b["z_on_r"], b["z_low_r"]
    c_couple = -1 / (w * b["z_on_i"])
    knee = (r_low * (vdd - 0.1) - r_on * vdd) / (r_low - r_on)

    # tia: R_F and C_F from the network alone, the ota's gain from the input impedance at 30 MHz
    w_bb = 2 * math.pi * 10e6
    z_f30 = 1 / complex(b["y_f_r30"], b["y_f_i30"])
    ota_gain = z_f30 / complex(b["z_tin_r30"], b["z_tin_i30"]) - 1

    values = {
        "f_lo": F_LO, "r_source": SOURCE_OHM, "c_block": BLOCK_CAPACITOR,
        "gm_lnta": gm.real, "r_fb": 1 / y_feedback.real, "r_o_lnta": 1 / y_output.real,
        "c_in_lnta": y_input.imag / w, "c_out_lnta": y_output.imag / w,
        "gm_pre": gain / r_o_pre, "r_o_pre": r_o_pre, "c_in_pre": b["c_in_pre_f"],
        "r_n": n["r_n"], "c_n": n["c_n"], "c_couple": c_couple, "r_on_mixer": r_on, "v_ov_mixer": vdd - knee,
        "c_bb": b["c_bb_f"], "r_f": 1 / b["y_f_r"], "c_f": b["y_f_i"] / w_bb,
        "gbw_ota": abs(ota_gain) * 30e6, "v_lim_ota": output_limit(folder / "tia_dc.txt"),
        "a3_lnta": lnta_third_order(folder, b["rfin_dc_v"]),
    }
    run_ngspice(folder, write_deck(folder, ROOT / "benches" / "model" / "switching.sp", "switching"))
    fitted, misses = switching(folder, values)
    values.update(fitted)
    for name, value in values.items():
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"model parameter {name} = {value} is not positive")
    return values, misses


def write_parameters(path, values):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    Path(path).write_text("".join(f"{name} {values[name]:.9e}\n" for name in PARAMETERS))


def run_model(folder, params, points, name="sweep", binary=MODEL):
    """Model figures at (offset_hz, blocker_dbm, blocker_offset_hz, pre_en) points, as dicts."""
    if not Path(binary).is_file():
        raise MeasureError(f"{binary} is missing; run 'make model'")
    sweep = Path(folder) / f"{name}.txt"
    sweep.write_text("".join(f"{o:.9e} {p:.3f} {b:.9e} {int(e)}\n" for o, p, b, e in points))
    result = subprocess.run([str(binary), f"+params={params}", f"+sweep={sweep}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"model failed (exit {result.returncode}): {result.stdout[-400:]} {result.stderr[-400:]}")
    lines = [line for line in result.stdout.splitlines() if re.match(r"offset_hz,|-?\d", line)]
    if not lines or not lines[0].startswith("offset_hz,"):
        raise MeasureError("model printed no table")
    header = lines[0].split(",")
    rows = [dict(zip(header, map(float, line.split(",")))) for line in lines[1:]]
    if len(rows) != len(points):
        raise MeasureError(f"model gave {len(rows)} points for {len(points)}")
    for row in rows:
        if not all(math.isfinite(v) for v in row.values()):
            raise MeasureError(f"model gave a figure that is not finite: {row}")
    return rows


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        vdd = float(environment("SIGNOFF_VDD"))
        values, misses = parameters(folder, vdd)
        write_parameters(folder / "model.params", values)
        rows = run_model(folder, folder / "model.params",
                         [(10e6, -300, 80e6, 1), (30e6, -300, 80e6, 1), (10e6, -8, 80e6, 1)])
        model_gain = rows[0]["gain_db"]
        run_ngspice(folder, write_deck(folder, ROOT / "benches" / "rx_twotone.sp", "rx_twotone"))
        transistor = post.twotone(folder, vdd)
    except (MeasureError, ValueError, OSError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    figures = {
        "gain_err_db": abs(model_gain - transistor["gain_db"]),
        "model_gain_db": model_gain,
        "rx_gain_db": transistor["gain_db"],
        "model_flat_db": model_gain - rows[1]["gain_db"],
        "rx_flat_db": transistor["flat_db"],
        "model_rfin_droop_db": rows[0]["rfin_db"] - rows[1]["rfin_db"],
        "rx_rfin_droop_db": transistor["rfin_droop_db"],
        "model_s11_db": rows[0]["s11_db"],
        "model_comp_db": rows[2]["comp_db"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in misses.items():
        print(f"{name} = {value:.3g}")
    for name in PARAMETERS[3:]:
        print(f"param_{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
