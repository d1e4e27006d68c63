import importlib
import math
import os
import sys

import klayout.db as db

# c_n array: one letter per unit, A to D for paths 0 to 3, '-' for a dummy
UNITS_PER_PATH = 12
CN_CORE = [
    "ABCDDCBA",
    "CDABBADC",
    "BADCCDAB",
    "DCBAABCD",
    "ADCBBCDA",
    "CBADDABC",
]
CN_UNIT = 18.26
CN_PITCH = 20.3
# track order over alternate core rows, so that every pair of paths runs side by side equally often
TRACK_ORDERS = ([0, 1, 2, 3], [1, 3, 0, 2])
TRACK_PITCH = 5.0

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "topvia2": (133, 0), "tm2": (134, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
# via between each metal and the next: size, space, enclosure
VIAS = {
    "m1": ("via1", 0.19, 0.29, 0.05), "m2": ("via2", 0.19, 0.29, 0.05), "m3": ("via3", 0.19, 0.29, 0.05),
    "m4": ("via4", 0.19, 0.29, 0.05), "m5": ("topvia1", 0.42, 0.42, 0.42), "tm1": ("topvia2", 0.9, 1.06, 0.5),
}
PITCH = 0.51  # source/drain strip pitch of the kit's MOS PCells
TOP = 170.5


class Cell:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.variants = {}

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
        if x1 - x0 < 1e-6 or y1 - y0 < 1e-6:
            raise ValueError(f"empty {layer} rectangle at ({x0:.3f}, {y0:.3f})")
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(text, x, y))

    def pcell(self, name, x, y, rotation=0, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {name}")
            self.variants[key] = cell
        self.top.insert(db.DCellInstArray(self.variants[key].cell_index(), db.DTrans(rotation, False, x, y)))

    def via_array(self, via, size, space, enclosure, x0, y0, x1, y1):
        count = []
        for low, high in ((x0, x1), (y0, y1)):
            room = high - low - 2 * enclosure
            number = int(math.floor((room + space) / (size + space) + 1e-6))
            if number < 1:
                raise ValueError(f"no room for {via} at ({x0:.3f}, {y0:.3f})")
            count.append((number, low + (high - low - number * size - (number - 1) * space) / 2))
        (nx, left), (ny, bottom) = count
        for i in range(nx):
            for j in range(ny):
                x = snap(left + i * (size + space))
                y = snap(bottom + j * (size + space))
                self.rect(via, x, y, x + size, y + size)

    def stack(self, x0, y0, x1, y1, low, high):
        first, last = METALS.index(low), METALS.index(high)
        for metal in METALS[first:last + 1]:
            self.rect(metal, x0, y0, x1, y1)
        for metal in METALS[first:last]:
            self.via_array(*VIAS[metal], x0, y0, x1, y1)


def snap(value):
    return round(value * 200) / 200


class Mos:
    """One PCell transistor with a contacted gate bar on one side."""

    def __init__(self, cell, kind, x, y, finger, fingers, gate="top", pads=True):
        self.x, self.y, self.finger, self.fingers = x, y, finger, fingers
        cell.pcell(kind, x, y, w=f"{finger * fingers:g}u", l="0.13u", ng=str(fingers))
        self.strips = [x + 0.15 + PITCH * i for i in range(fingers + 1)]
        self.right = x + 0.30 + PITCH * fingers
        self.gx0 = x + 0.24
        self.gx1 = x + 0.34 + PITCH * (fingers - 1) + 0.23
        if gate == "top":
            poly, contacts, metal = (y + finger + 0.10, y + finger + 0.60), (y + finger + 0.30, y + finger + 0.46), (y + finger + 0.25, y + finger + 0.55)
        else:
            poly, contacts, metal = (y - 0.60, y - 0.10), (y - 0.46, y - 0.30), (y - 0.55, y - 0.25)
        cell.rect("poly", self.gx0, poly[0], self.gx1, poly[1])
        count = int((self.gx1 - self.gx0 - 0.14 + 0.18) / 0.34 + 1e-6)
        start = (self.gx0 + self.gx1 - count * 0.16 - (count - 1) * 0.18) / 2
        for i in range(count):
            left = snap(start + i * 0.34)
            cell.rect("cont", left, contacts[0], left + 0.16, contacts[1])
        cell.rect("m1", self.gx0, metal[0], self.gx1, metal[1])
        self.gate = metal
        if pads:
            cell.via_array("via1", 0.19, 0.22, 0.03, self.gx0, metal[0], self.gx1, metal[1])
            cell.rect("m2", self.gx0, metal[0], self.gx1, metal[1])

    def strap(self, cell, indices, y0, y1):
        """Vias from the chosen strips up to one horizontal bar."""
        for i in indices:
            middle = self.strips[i]
            cell.rect("m1", middle - 0.145, y0, middle + 0.145, y1)
            cell.via_array("via1", 0.19, 0.22, 0.05, middle - 0.145, y0, middle + 0.145, y1)
        left, right = self.strips[min(indices)] - 0.145, self.strips[max(indices)] + 0.145
        cell.rect("m2", left, y0, right, y1)
        return left, right

    def extend(self, cell, indices, y0, y1):
        for i in indices:
            cell.rect("m1", self.strips[i] - 0.08, y0, self.strips[i] + 0.08, y1)

    def even(self):
        return list(range(0, self.fingers + 1, 2))

    def odd(self):
        return list(range(1, self.fingers + 1, 2))


def rppd(cell, x, y, length):
    """A vertical 0.5 um rppd bar, body from y to y + length. Returns its two M1 heads."""
    cell.pcell("rppd", x, y, w="0.5u", l=f"{length:g}u", b="0")
    return (x + 0.02, y - 0.43, x + 0.48, y), (x + 0.02, y + length, x + 0.48, y + length + 0.43)


def series(cell, x, y, total, bars):
    """A long rppd as equal bars side by side, joined end to end. Returns the free heads."""
    length, heads = total / bars, []
    for i in range(bars):
        heads.append(rppd(cell, x + 1.4 * i, y, length))
    for i in range(bars - 1):
        end = 1 if i % 2 == 0 else 0
        a, b = heads[i][end], heads[i + 1][end]
        cell.rect("m1", a[0], a[1], b[2], b[3])
    return heads[0][0], heads[-1][0 if bars % 2 == 0 else 1]


def build(cell):
    r = cell.rect

    # column 1: g_m,p, its gate capacitor and the bias network
    x0 = 8.0
    yn, yp = 2.6, 13.0
    gap = 0.6

    nrow, x = [], x0
    for unit in range(10):
        load = unit % 2 == 1
        device = Mos(cell, "nmos", x, yn, 5.0, 1 if load else 3)
        nrow.append((load, device))
        x = device.right + gap
    prow, x = [], x0
    for unit in range(26):
        load = unit % 2 == 1
        device = Mos(cell, "pmos", x, yp, 5.0, 1 if load else 3, gate="bottom")
        prow.append((load, device))
        x = device.right + gap
    prow_end = prow[-1][1].right
    op_riser = prow_end + 1.0
    gp_riser = op_riser + 1.2
    op_stack = x0 + 63.0
    gl_riser = x0 + 59.4
    ygl = 90.0

    # nmos row: sources to the rail, drains to op, gates to rfin or op
    for load, device in nrow:
        device.extend(cell, device.even(), 2.0, yn)
        device.strap(cell, device.odd(), yn + 1.5, yn + 3.5)
        if load:
            r("m2", device.gx0, yn + 1.5, device.gx1, device.gate[1])
        else:
            r("m2", device.gx0, device.gate[0], device.gx1, 9.6)
            cell.via_array("via2", 0.19, 0.29, 0.05, device.gx0, 8.9, device.gx1, 9.6)
    r("m2", nrow[0][1].strips[1] - 0.13, yn + 1.5, op_riser + 0.6, yn + 3.5)

    # pmos row: sources to the well tie, drains to op, gates to gp or gl
    for load, device in prow:
        device.extend(cell, device.even(), yp + 5.0, yp + 5.9)
        device.strap(cell, device.odd(), yp + 1.5, yp + 3.5)
        if load:
            r("m2", device.gx0, 11.5, device.gx1, device.gate[1])
            cell.stack(device.gx0, 11.5, device.gx1, 12.1, "m2", "m4")
        else:
            r("m2", device.gx0, 10.2, device.gx1, device.gate[1])
            cell.via_array("via2", 0.19, 0.29, 0.05, device.gx0, 10.2, device.gx1, 11.0)
    r("m2", prow[0][1].strips[1] - 0.13, yp + 1.5, op_stack + 3.0, yp + 3.5)
    # ntap1 brings its own nBuLay, so every well tie sits 0.8 um off the P+ diffusion (NBL.f)
    cell.pcell("ntap1", x0 - 0.5, yp + 5.8, w=f"{prow_end - x0 + 1.0:g}u", l="1u")
    r("m1", 0.5, yp + 5.83, prow_end + 0.5, yp + 6.77)
    r("nwell", x0 - 0.8, yp - 0.31, prow_end + 0.8, yp + 7.04)
    r("psd", x0 - 0.18, yp - 0.3, prow_end + 0.18, yp + 5.3)

    # buses between the rows
    r("m3", x0 - 3.4, 8.9, x0 + 70.0, 9.6)
    r("m3", x0, 10.2, gp_riser + 0.8, 11.0)
    r("m4", x0, 11.5, gl_riser + 0.8, 12.1)
    r("m2", op_riser, yn + 1.5, op_riser + 0.6, yp + 3.5)
    r("m3", gp_riser, 10.2, gp_riser + 0.8, 23.0)
    cell.stack(gp_riser, 21.8, gp_riser + 0.8, 23.0, "m3", "m5")
    r("m4", gl_riser, 11.5, gl_riser + 0.8, ygl + 0.2)
    cell.stack(gl_riser, ygl - 0.6, gl_riser + 0.8, ygl + 0.2, "m4", "m5")

    # op riser to the top plate of c_gl.
    # It runs on topmetal2 because a topmetal1 riser beside the c_gp top plate would couple op to rfin.
    cell.stack(op_stack, yp + 1.5, op_stack + 3.0, yp + 3.5, "m2", "tm2")
    r("tm2", op_stack + 1.0, yp + 1.5, op_stack + 3.0, ygl + 2.5)
    cell.stack(op_stack + 1.0, ygl + 0.5, op_stack + 3.0, ygl + 2.5, "tm1", "tm2")

    # rfin riser to the top plate of c_gp
    r("m3", x0 - 3.4, 8.9, x0 - 2.6, 26.0)
    cell.stack(x0 - 3.4, 24.0, x0 - 1.7, 26.0, "m3", "tm1")
    r("tm1", x0 - 3.4, 24.0, x0 + 1.0, 26.0)
    cell.label("m3", "rfin", x0 - 3.0, 12.0)

    # c_gp and c_gl, with a wide gap between their top plates (rfin and op)
    cell.pcell("cmim", x0, 23.0, w="58u", l="58u")
    cell.pcell("cmim", x0 + 32.0, ygl, w="34u", l="34u")

    # vdd strap down the left edge
    r("m2", 0.5, yp + 5.8, 2.5, TOP)
    cell.via_array("via1", 0.19, 0.29, 0.05, 0.5, yp + 5.83, 2.5, yp + 6.77)

    # enable switches on gp and gl
    ye = 84.5
    meg = Mos(cell, "pmos", x0 + 3.0, ye, 2.0, 1, gate="bottom", pads=False)
    mel = Mos(cell, "pmos", x0 + 8.0, ye, 2.0, 1, gate="bottom", pads=False)
    r("m1", meg.gx0, meg.gate[0], mel.gx1, meg.gate[1])
    cell.label("m1", "en", (meg.gx1 + mel.gx0) / 2, (meg.gate[0] + meg.gate[1]) / 2)
    for device in (meg, mel):
        device.extend(cell, [0], ye + 2.0, ye + 2.9)
    meg.strap(cell, [1], ye + 0.2, ye + 1.8)
    r("m2", meg.strips[1] - 0.13, ye + 0.5, x0 + 5.2, ye + 1.5)
    cell.stack(x0 + 4.2, ye + 0.5, x0 + 5.2, ye + 1.5, "m2", "m5")
    r("m5", x0 + 4.2, 81.0, x0 + 5.2, ye + 1.5)
    mel.strap(cell, [1], ye + 0.2, ye + 1.8)
    r("m2", mel.strips[1] - 0.13, ye + 0.5, x0 + 31.6, ye + 1.5)
    cell.stack(x0 + 30.6, ye + 0.5, x0 + 31.6, ye + 1.5, "m2", "m5")
    r("m5", x0 + 30.6, ye + 0.5, x0 + 31.6, ygl + 0.5)
    cell.pcell("ntap1", x0 + 2.0, ye + 2.8, w="8u", l="1u")
    r("m1", 0.5, ye + 2.83, x0 + 9.8, ye + 3.77)
    cell.via_array("via1", 0.19, 0.29, 0.05, 0.5, ye + 2.83, 2.5, ye + 3.77)
    r("nwell", x0 + 1.7, ye - 0.31, x0 + 10.3, ye + 4.04)

    # r_gp and r_gl as ten straight bars in series each, ib ends meeting in the middle.
    # A bent PCell would read at least w too long in the kit's LVS deck.
    yr = 90.5
    gp_end, gp_ib = series(cell, x0 + 1.0, yr, 770.0, 10)
    gl_ib, gl_end = series(cell, x0 + 16.0, yr, 770.0, 10)
    r("m1", gp_ib[0], gp_ib[1], gl_ib[2], gp_ib[3])
    cell.label("m1", "ib", (gp_ib[2] + gl_ib[0]) / 2, (gp_ib[1] + gp_ib[3]) / 2)
    cell.stack(*gp_end, "m1", "m5")
    r("m5", gp_end[0], 81.0, gp_end[2], gp_end[3])
    cell.stack(*gl_end, "m1", "m5")
    r("m5", gl_end[0], gl_end[1], x0 + 31.5, gl_end[3])

    # column 2: switches, hold devices and the gate networks
    x2 = x0 + 68.0
    ys = 8.0
    switches = []
    for k in range(4):
        device = Mos(cell, "nmos", x2 + 3.0 + k * 5.98, ys, 5.0, 8)
        switches.append(device)
    hold = Mos(cell, "nmos", x2 + 3.0 + 4 * 5.98, ys, 5.0, 24, pads=False)
    shunt = Mos(cell, "nmos", hold.right + 1.5, ys, 5.0, 24, pads=False)
    lines = [19.5 + 2.2 * k for k in range(4)]

    # rfin on a thin metal1 hub below the active, n strapped at the finger tops.
    # The two straps sit at opposite ends of the fingers and never cross, to keep the n nets off rfin.
    hub = (ys - 0.58, ys - 0.38)
    for device in switches + [hold]:
        device.extend(cell, device.odd(), hub[0], ys)
    r("m1", x2 + 0.57, hub[0], hold.strips[-2] + 0.08, hub[1])
    cell.stack(x2 + 0.57, hub[0] - 0.13, x2 + 1.03, hub[1] + 0.13, "m1", "m3")
    strap = (ys + 4.3, ys + 4.6)
    for k, device in enumerate(switches):
        device.strap(cell, device.even(), *strap)
        x = device.x + 2.6
        cell.stack(x, strap[0], x + 1.0, strap[1], "m2", "m3")
        r("m3", x, strap[0], x + 1.0, lines[k] + 1.4)
        cell.stack(x, lines[k], x + 1.0, lines[k] + 1.4, "m3", "m4")

    # hold path: rfin to n0, n0 to op, gates on hg
    hold.strap(cell, hold.even(), *strap)
    shunt.strap(cell, shunt.even(), *strap)
    r("m2", hold.strips[0] - 0.13, strap[0], shunt.strips[-1] + 0.13, strap[1])
    x = hold.x + 5.0
    cell.stack(x, strap[0], x + 2.0, strap[1], "m2", "m3")
    r("m3", x, strap[0], x + 2.0, lines[0] + 1.4)
    cell.stack(x, lines[0], x + 2.0, lines[0] + 1.4, "m3", "m4")
    left, right = shunt.strap(cell, shunt.odd(), 8.4, 10.2)
    cell.stack(left + 0.5, 8.4, right - 0.5, 10.2, "m2", "m5")
    r("m5", left + 0.5, 8.4, right - 0.5, 18.5)
    r("m1", hold.gx0, hold.gate[0], shunt.gx1 + 1.0, hold.gate[1])

    # substrate tie between r_b and the switches, kept low and clear of the rfin hub
    cell.pcell("ptap1", x2 - 1.5, 5.4, w="56u", l="0.78u")
    cell.via_array("via1", 0.19, 0.22, 0.05, x2 - 1.25, 5.49, x2 - 0.75, 6.09)

    # r_b under the switches, rfin at its left end and op at its right
    cell.pcell("rppd", x2 + 39.0, 3.2, rotation=1, w="0.5u", l="38u", b="0")
    cell.stack(x2 + 0.57, 3.22, x2 + 1.0, 3.68, "m1", "m3")
    r("m3", x2 + 0.57, 3.22, x2 + 1.03, 9.0)
    cell.stack(x2 + 39.0, 3.22, x2 + 39.43, 3.68, "m1", "m5")
    r("m5", x2 + 39.0, 3.22, x2 + 39.6, 14.5)

    # test inverter and hold gate driver
    xd = x2 + 56.0
    mtn = Mos(cell, "nmos", xd, 3.0, 0.5, 1, pads=False)
    mtp = Mos(cell, "pmos", xd, 6.5, 1.0, 1, gate="bottom", pads=False)
    mhn = Mos(cell, "nmos", xd + 7.0, 3.0, 2.0, 1, pads=False)
    mhp = Mos(cell, "pmos", xd + 7.0, 7.5, 4.0, 1, gate="bottom", pads=False)
    for low, high in ((mtn, mtp), (mhn, mhp)):
        r("m1", low.gx0, low.gate[0], low.gx1, high.gate[1])
        low.extend(cell, [0], 2.0, low.y)
        low.strap(cell, [1], low.y, low.y + low.finger)
        high.strap(cell, [1], high.y, high.y + high.finger)
        r("m2", low.strips[1] - 0.13, low.y, low.strips[1] + 0.13, high.y + high.finger)
    mtp.extend(cell, [0], 7.5, 8.4)
    mhp.extend(cell, [0], 11.5, 12.4)
    cell.pcell("ntap1", xd - 0.5, 8.3, w="2u", l="1u")
    cell.pcell("ntap1", xd + 6.5, 12.3, w="2u", l="1u")
    r("m1", xd - 0.5, 8.33, xd + 1.5, 9.27)
    r("m1", xd + 6.5, 12.33, xd + 8.5, 13.27)
    r("nwell", xd - 0.8, 6.19, xd + 1.8, 9.54)
    r("nwell", xd + 6.2, 7.19, xd + 8.8, 13.54)
    cell.label("m1", "vhold", xd + 7.5, 12.8)

    # tstb from the inverter to the driver's gate
    r("m2", mtn.strips[1] - 0.13, 6.1, xd + 2.0, 6.5)
    cell.via_array("via1", 0.19, 0.22, 0.05, xd + 1.5, 6.1, xd + 2.0, 6.5)
    r("m1", xd + 1.5, 6.1, mhn.gx1, 6.5)

    # hg from the driver to the hold gates
    r("m2", mhn.strips[1] - 0.13, mhp.y + mhp.finger, mhn.strips[1] + 0.13, 14.1)
    r("m2", shunt.gx1, 13.6, mhn.strips[1] + 0.13, 14.1)
    r("m2", shunt.gx1, hold.gate[0], shunt.gx1 + 1.0, 14.1)
    cell.via_array("via1", 0.19, 0.22, 0.03, shunt.gx1, hold.gate[0], shunt.gx1 + 1.0, hold.gate[1])

    # vdd to the inverter from the top rail
    r("m3", xd - 0.3, 8.33, xd + 0.7, TOP)
    cell.stack(xd - 0.3, 8.33, xd + 0.7, 9.27, "m1", "m3")
    cell.stack(xd - 0.3, TOP - 2.0, xd + 0.7, TOP, "m2", "m3")

    # tst to the inverter input and up to the gate pull-downs
    tst_x = xd + 3.0
    r("m1", mtn.gx0, 4.5, tst_x + 0.8, 4.9)
    cell.stack(tst_x, 4.4, tst_x + 0.8, 5.0, "m1", "m3")
    r("m3", tst_x, 4.4, tst_x + 0.8, 29.0)
    cell.label("m3", "tst", tst_x + 0.4, 20.0)

    # gate networks, one column per path above its switch
    riser = [device.x + 0.55 for device in switches]
    caps = [riser[0] - 2.0 + 12.4 * k for k in range(4)]
    for k, device in enumerate(switches):
        jog = 20.0 + (3 - k) * 1.0
        landing = caps[k] + 2.0
        r("m2", riser[k] - 0.3, device.gate[0], riser[k] + 0.3, jog + 0.4)
        r("m2", min(riser[k], landing) - 0.3, jog, max(riser[k], landing) + 0.3, jog + 0.4)
        r("m2", landing - 0.3, jog, landing + 0.3, 33.3)
        cell.stack(landing - 0.3, 32.3, landing + 0.3, 33.3, "m2", "m5")

        pull = Mos(cell, "nmos", landing - 1.6, 29.0, 1.0, 1, gate="bottom", pads=False)
        pull.extend(cell, [0], 30.0, 30.8)
        pull.strap(cell, [1], 29.1, 29.9)
        r("m2", pull.strips[1], 29.1, landing, 29.9)

        cell.pcell("cmim", caps[k], 33.5, w="10u", l="10u")
        r("tm1", caps[k] + 4.0, 37.5, caps[k] + 6.0, 39.5)
        cell.label("tm1", f"lo{k}", caps[k] + 5.0, 38.5)

        head, tail = rppd(cell, caps[k] + 4.75, 47.5, 58.0)
        cell.stack(*head, "m1", "m5")
        r("m5", head[0], 43.5, head[2], head[3])
        if k == 0:
            vzg = tail
    r("m1", vzg[0], vzg[1], tail[2], tail[3])
    cell.label("m1", "vzg", vzg[2] + 1.0, (vzg[1] + vzg[3]) / 2)

    # tst line and a substrate tie for the pull-downs
    r("m1", caps[0] + 0.3, 28.49, tst_x + 0.8, 28.75)
    cell.stack(tst_x, 28.3, tst_x + 0.8, 29.0, "m1", "m3")
    cell.pcell("ptap1", x2 - 1.5, 30.5, w=f"{caps[3] + 4.0 - x2 + 1.5:g}u", l="0.78u")
    r("m2", x2 - 1.5, 0.0, x2 - 0.7, 31.28)
    cell.via_array("via1", 0.19, 0.22, 0.05, x2 - 1.25, 30.59, x2 - 0.75, 31.19)

    # r_n with a dummy bar at each end, right of the gate networks
    x3 = x2 + 60.5
    yrn = 30.0
    bars = [rppd(cell, x3 + 1.4 * i, yrn, 61.0) for i in range(6)]
    for k in range(4):
        bottom = bars[k + 1][0]
        cell.stack(*bottom, "m1", "m3")
        r("m3", bottom[0], lines[k], bottom[2], bottom[3])
        cell.stack(bottom[0], lines[k], bottom[2], lines[k] + 1.4, "m3", "m4")
    top = yrn + 61.0
    r("m1", x3 - 0.8, top, x3 + 8.3, top + 0.43)
    r("m1", x3 - 0.8, yrn - 0.43, x3 + 0.48, yrn)
    r("m1", x3 - 0.8, yrn - 0.43, x3 - 0.4, top + 0.43)
    r("m1", x3 + 7.02, yrn - 0.43, x3 + 8.3, yrn)
    r("m1", x3 + 7.9, yrn - 0.43, x3 + 8.3, top + 0.43)
    cell.stack(x3 - 0.8, top, x3 + 8.3, top + 0.43, "m1", "m5")

    # collectors of the four n nets, left of the array
    step = switches[1].x - switches[0].x
    collectors = [x3 + 10.3 + step * k for k in range(4)]
    xa = collectors[3] + 3.0 + 6.5
    ya = 4.0
    for k in range(4):
        r("m4", switches[k].x + 2.6, lines[k] + 0.4, collectors[k] + 2.0, lines[k] + 1.0)
        cell.stack(collectors[k], lines[k], collectors[k] + 2.0, lines[k] + 1.4, "m4", "tm1")
    r("m5", x3 - 0.8, top, xa - 2.0, top + 2.0)
    r("m5", op_stack, yp + 1.5, xa - 2.0, yp + 5.5)

    # c_n array
    rows, columns = len(CN_CORE) + 2, len(CN_CORE[0]) + 2
    grid = ["-" * columns] + ["-" + row + "-" for row in CN_CORE] + ["-" * columns]
    check_array(CN_CORE)
    width, height = (columns - 1) * CN_PITCH + CN_UNIT, (rows - 1) * CN_PITCH + CN_UNIT
    r("m5", xa - 3.0, ya - 3.0, xa + width + 3.0, ya + height + 3.0)
    inset = 0.31
    for row in range(rows):
        for column in range(columns):
            ux, uy = xa + column * CN_PITCH, ya + row * CN_PITCH
            cell.pcell("cmim", ux, uy, w=f"{CN_UNIT:g}u", l=f"{CN_UNIT:g}u")
            path = grid[row][column]
            if path == "-":
                # dummy: top plates joined in a ring and tied down to the op sheet
                if column + 1 < columns and grid[row][column + 1] == "-" and row in (0, rows - 1):
                    r("tm1", ux + CN_UNIT - inset, uy + inset, ux + CN_PITCH + inset, uy + CN_UNIT - inset)
                if row + 1 < rows and grid[row + 1][column] == "-" and column in (0, columns - 1):
                    r("tm1", ux + inset, uy + CN_UNIT - inset, ux + CN_UNIT - inset, uy + CN_PITCH + inset)
                if row in (0, rows - 1):
                    outward = -1 if row == 0 else 1
                    edge = uy if row == 0 else uy + CN_UNIT
                    near, far = edge + outward * 1.2, edge + outward * 2.6
                    r("tm1", ux + 3.0, edge - outward * 1.0, ux + CN_UNIT - 3.0, far)
                    cell.via_array("topvia1", 0.42, 0.42, 0.42, ux + 3.0, min(near, far), ux + CN_UNIT - 3.0, max(near, far))
                continue
            middle = track(uy, row, "ABCD".index(path))
            cell.via_array("topvia2", 0.9, 1.06, 0.5, ux + 4.0, middle - 1.0, ux + CN_UNIT - 4.0, middle + 1.0)

    # tracks over the core rows, one per path, each stopping at its last unit in the row
    highest = [0.0] * 4
    for row in range(1, rows - 1):
        for k in range(4):
            middle = track(ya + row * CN_PITCH, row, k)
            last = max(column for column, mark in enumerate(grid[row]) if mark == "ABCD"[k])
            r("tm2", collectors[k], middle - 1.0, xa + last * CN_PITCH + CN_UNIT - 3.5, middle + 1.0)
            cell.via_array("topvia2", 0.9, 1.06, 0.5, collectors[k], middle - 1.0, collectors[k] + 2.0, middle + 1.0)
            highest[k] = max(highest[k], middle + 1.0)
    for k in range(4):
        r("tm1", collectors[k], lines[k], collectors[k] + 2.0, highest[k])

    # supply rails
    right = xa + width + 3.0
    cell.pcell("ptap1", 0.5, 0.6, w=f"{right - 1.0:g}u", l="0.78u")
    for y0, y1, name in ((0.0, 2.0, "vss"), (TOP - 2.0, TOP, "vdd")):
        cell.stack(0.0, y0, right, y1, "m1", "m2")
        cell.label("m1", name, 4.0, (y0 + y1) / 2)
    return right, TOP


def track(bottom, row, path):
    """Centre line of a path's track over the unit row that starts at bottom."""
    position = TRACK_ORDERS[row % 2].index(path)
    return bottom + CN_UNIT / 2 + (position - 1.5) * TRACK_PITCH


def check_array(core):
    """Warn when the table gives a path the wrong count or an off-centre centroid."""
    rows, columns = len(core), len(core[0])
    for k, letter in enumerate("ABCD"):
        places = [(column, row) for row, text in enumerate(core) for column, mark in enumerate(text) if mark == letter]
        if len(places) != UNITS_PER_PATH:
            print(f"warning: path {k} has {len(places)} c_n units, not {UNITS_PER_PATH}", file=sys.stderr)
        if places:
            cx = sum(p[0] for p in places) / len(places) - (columns - 1) / 2
            cy = sum(p[1] for p in places) / len(places) - (rows - 1) / 2
            if abs(cx) > 1e-9 or abs(cy) > 1e-9:
                print(f"warning: path {k} centroid is off the array centre by ({cx:g}, {cy:g}) units", file=sys.stderr)


def load_kit():
    """Register the kit's PCell library SG13_dev, keeping compiled files out of the kit."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.pycache_prefix = os.environ["PYTHONPYCACHEPREFIX"] = os.path.join(root, "build", "pycache")
    sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
    importlib.import_module("sg13g2_pycell_lib")


def main(argv):
    if len(argv) != 2 or not argv[1].endswith(".gds"):
        print(f"usage: {os.path.basename(argv[0])} OUTPUT.gds", file=sys.stderr)
        return 2
    target = os.path.abspath(argv[1])
    if not os.path.isdir(os.path.dirname(target)):
        print(f"error: the folder of {argv[1]} does not exist", file=sys.stderr)
        return 2
    if not os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")):
        print("error: PDK_ROOT does not hold ihp-sg13g2", file=sys.stderr)
        return 2
    load_kit()
    cell = Cell("preselect")
    width, height = build(cell)
    cell.layout.write(target)
    print(f"preselect: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
