import os
import sys

import pya

# KLayout's own Python reads no PYTHONPATH, and the script runs from the project's root
sys.path.insert(0, os.getcwd())
from layout import lef  # noqa: E402

# cancel units by trim bit, and the array's columns
FIXED = [0, 1, 2]
BITS = {0: [3], 1: [4, 5], 2: [6, 7, 8, 9]}
COLUMNS = 2
UNITS = range(len(FIXED) + sum(len(units) for units in BITS.values()))

# instance path: PCell, w, l, ng (MOS), w, l, b (rppd) or w, l (cap_cmim), in um
SIZES = {
    "xmatch.xrf": ("rppd", 4, 4, 0),
    "xmatch.xm1": ("nmos", 50, 0.18, 10),
    "xmatch.xcp": ("cmim", 57.7, 57.7),
    "xmatch.xrp": ("rppd", 0.5, 38, 0),
    "xmatch.xm2": ("pmos", 210, 0.13, 42),
    "xmatch.xpm": ("pmos", 70, 0.13, 14),
    "xcancel.xcp": ("cmim", 81.6, 81.6),
    "xcancel.xrp": ("rppd", 0.5, 38, 0),
    "xcancel.xpc": ("pmos", 220, 0.13, 44),
    **{f"xcancel.xi{bit}{side}.xmn": ("nmos", 1, 0.13, 1) for bit in "012" for side in "ab"},
    **{f"xcancel.xi{bit}{side}.xmp": ("pmos", 2, 0.13, 1) for bit in "012" for side in "ab"},
    **{f"xcancel.xu{k}.xmn": ("nmos", 25.12, 0.18, 4) for k in UNITS},
    **{f"xcancel.xu{k}.xmp": ("pmos", 96.48, 0.13, 18) for k in UNITS},
    **{f"xcancel.xu{k}.xsn": ("nmos", 76.32, 0.13, 12) for k in UNITS},
    **{f"xcancel.xu{k}.xsp": ("pmos", 348.3, 0.13, 54) for k in UNITS},
    "xfollower.xcc": ("cmim", 41.6, 41.6),
    "xfollower.xrg": ("rppd", 0.5, 38, 0),
    "xfollower.xm5": ("nmos", 200, 0.25, 40),
    "xfollower.xct": ("cmim", 36.5, 36.5),
    "xfollower.xrt": ("rppd", 0.5, 38, 0),
    "xfollower.xm7": ("nmos", 90, 0.5, 18),
    "xfollower.xr7": ("rppd", 10, 2.5, 0),
    "xbuffer.xm6": ("nmos", 500, 0.18, 50),
    "xbuffer.xr6": ("rppd", 50, 0.5, 0),
    "xbuffer.xrd": ("rppd", 10, 8.8, 0),
    "xbias.xn1": ("nmos", 10, 1, 2),
    "xbias.xn2": ("nmos", 40, 1, 8),
    "xbias.xr1": ("rppd", 2, 16, 0),
    "xbias.xp1": ("pmos", 400, 1, 20),
    "xbias.xp2": ("pmos", 400, 1, 20),
    "xbias.xp3": ("pmos", 200, 1, 10),
    "xbias.xn3": ("nmos", 2.7, 0.5, 1),
    "xbias.xr2": ("rppd", 0.5, 4.3, 0),
    "xbias.xc1": ("cmim", 31.5, 31.5),
    "xbias.xp4": ("pmos", 340, 1, 17),
    "xbias.xn5": ("nmos", 10, 0.18, 1),
    "xbias.xr5": ("rppd", 1, 0.5, 0),
    "xbias.xrs": ("rppd", 0.5, 38, 0),
    "xbias.xn15": ("nmos", 1, 1.5, 1),
    "xbias.xn13": ("nmos", 4, 2, 1),
    "xbias.xn14": ("nmos", 4, 2, 1),
    "xbias.xp10": ("pmos", 16, 4, 1),
    "xbias.xp11": ("pmos", 16, 4, 1),
    "xbias.xc2": ("cmim", 25.8, 25.8),
    "xbias.xn8": ("nmos", 5.6, 1, 1),
    "xbias.xp6": ("pmos", 5, 0.13, 1),
    "xbias.xpb": ("pmos", 2, 0.13, 1),
    "xbias.xc3": ("cmim", 25.8, 25.8),
    "xbias.xn16": ("nmos", 4, 1, 1),
    "xbias.xp12": ("pmos", 0.5, 0.6, 1),
    "xbias.xr4": ("rppd", 0.5, 38, 0),
    "xbias.xc4": ("cmim", 25.8, 25.8),
    "xbias.xp5": ("pmos", 0.5, 20, 1),
    "xbias.xn6": ("nmos", 1, 1, 1),
    "xbias.xn7": ("nmos", 2, 0.5, 2),
    "xbias.xnpd": ("nmos", 1, 0.13, 1),
    "xbias.xppd": ("pmos", 2, 0.13, 1),
    "xbias.xph1": ("pmos", 2, 0.13, 1),
    "xbias.xph2": ("pmos", 2, 0.13, 1),
    **{f"xbias.xnh{k}": ("nmos", 1, 0.13, 1) for k in range(1, 5)},
    **{f"xbias.xpt{k}": ("pmos", 8, 1, 1) for k in range(1, 4)},
    **{f"xbias.xnt{k}": ("nmos", 1, 0.13, 1) for k in range(1, 4)},
    "xbias.xct1": ("cmim", 22, 22),
    "xbias.xct3": ("cmim", 26, 26),
    "xbias.xct2": ("cmim", 32, 32),
    **{f"xbias.xpn{k}": ("pmos", 2, 0.13, 1) for k in range(1, 9)},
    **{f"xbias.xnn{k}": ("nmos", 1, 0.13, 1) for k in range(1, 9)},
    "xbias.xnp": ("nmos", 1, 0.13, 1),
    "xbias.xnr": ("nmos", 1, 0.13, 1),
    "xbias.xpp": ("pmos", 2, 0.13, 1),
    "xbias.xpr": ("pmos", 2, 0.13, 1),
    "xbias.xnw1": ("nmos", 2, 0.13, 1),
    "xbias.xnw2": ("nmos", 10, 1.5, 1),
    "xbias.xnw3": ("nmos", 2, 0.13, 1),
    "xbias.xnw4": ("nmos", 22.4, 1, 1),
    "xmatch.xrw": ("rppd", 0.5, 38, 0),
    "xmatch.xnw": ("nmos", 2, 0.13, 1),
    "xmatch.xns": ("nmos", 2, 0.13, 1),
    "xmatch.xps": ("pmos", 2, 0.13, 1),
    "xcancel.xns": ("nmos", 2, 0.13, 1),
    "xcancel.xps": ("pmos", 2, 0.13, 1),
}


def centroid_map(rows, columns):
    """Units in pairs mirrored through the array's centre: the least significant bit nearest
    the centre, a bit's odd unit paired with a fixed one, dummy units outermost."""
    slots = [(r, c) for r in range(rows) for c in range(columns)]
    mirror = {(r, c): (rows - 1 - r, columns - 1 - c) for r, c in slots}
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    slots.sort(key=lambda s: ((s[0] - centre[0]) ** 2 + (s[1] - centre[1]) ** 2, s))
    groups = [BITS[bit] for bit in sorted(BITS)] + [FIXED]
    singles = [group[-1] for group in groups if len(group) % 2]
    order = [unit for group in groups for unit in group[: len(group) // 2 * 2]]
    grid = {}
    if len(slots) % 2:
        grid[slots.pop(0)] = singles.pop(0) if singles else None
    order = singles + order
    for slot in slots:
        if slot not in grid:
            grid[slot], grid[mirror[slot]] = (order.pop(0) if order else None), (order.pop(0) if order else None)
    return [[grid[(r, c)] for c in range(columns)] for r in range(rows)]


ARRAY = centroid_map(-(-len(UNITS) // COLUMNS), COLUMNS)
BIT = {unit: bit for bit, units in BITS.items() for unit in units}

GRID = 0.005
LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}
PIN = {"m3": (30, 2), "m4": (50, 2), "tm1": (126, 2)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUTS = ["via1", "via2", "via3", "via4"]
GAP = 0.6
LEFT_EDGE = -0.6
TM1_SPACE = 1.64

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("lna")


def snap(v):
    return round(v / GRID) * GRID


def rect(name, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layout.layer(*LAYER[name])).insert(pya.DBox(x1, y1, x2, y2))


def cut(name, x, y, half=0.095):
    rect(name, x - half, y - half, x + half, y + half)


def via(x, y, lower, upper):
    i, j = METALS.index(lower), METALS.index(upper)
    for k in range(i, j):
        cut(CUTS[k], x, y)
    for k in range(i, j + 1):
        rect(METALS[k], x - 0.145, y - 0.25, x + 0.145, y + 0.25)


def label(net, metal, x, y, box):
    """A port's text at x, y over its pin shape, which the LEF abstract takes as the pin."""
    layer = layout.layer(*PIN[metal])
    x1, y1, x2, y2 = box
    top.shapes(layer).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
    top.shapes(layer).insert(pya.DText(net, snap(x), snap(y)))


def pcell(name, params, x, y, rotation=pya.DTrans.R0):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, pya.DVector(snap(x), snap(y)))))
    return cell


# metal3 tracks by band, drawn at the end
tracks = {}


class Band:
    def __init__(self, y, nets):
        self.y = y
        self.nets = {net: [y + local, width, []] for net, (local, width) in nets.items()}
        tracks[id(self)] = self.nets

    def at(self, net, x):
        entry = self.nets[net]
        entry[2].append(x)
        return entry[0]


def width_of(path):
    kind, w, l, ng = SIZES[path]
    return ng * (l + 0.38) + 0.3


class Mos:
    """A PCell transistor with its straps: even stripes meet a Metal1 bar below the active,
    odd stripes rise through one Via1 and Via2 each to their track, and the gates meet a contacted
    poly bar above it."""

    def __init__(self, kind, w, l, ng, x, band):
        self.band, self.x, self.y = band, x, band.y
        self.wf = wf = snap(w / ng)
        self.width = ng * (l + 0.38) + 0.3
        pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}, x, band.y)
        if kind == "pmos":
            self.rect("psd", -0.31, -0.3, self.width + 0.31, wf + 0.3)
        stripes = [0.15 + k * (l + 0.38) for k in range(ng + 1)]
        self.lo, self.hi = stripes[0::2], stripes[1::2]
        for sx in self.lo:
            self.rect("m1", sx - 0.08, -0.63, sx + 0.08, 0)
        self.rect("m1", self.lo[0] - 0.08, -0.63, self.lo[-1] + 0.08, -0.33)
        self.rect("poly", 0.07, wf + 0.14, self.width - 0.07, wf + 0.5)
        count = int((self.width - 0.08) / 0.36)
        for k in range(count):
            self.cut("cont", self.width / 2 + (k - (count - 1) / 2) * 0.36, wf + 0.32, 0.08)
        self.rect("m1", -0.05, wf + 0.19, self.width + 0.05, wf + 0.45)
        self.gate_y = wf + 0.32

    def rect(self, name, x1, y1, x2, y2):
        rect(name, self.x + x1, self.y + y1, self.x + x2, self.y + y2)

    def cut(self, name, x, y, half=0.095):
        cut(name, self.x + x, self.y + y, half)

    def local(self, band, net, x):
        return band.at(net, self.x + x) - self.y

    def hi_to(self, net, band=None):
        for sx in self.hi:
            y = self.local(band or self.band, net, sx)
            v = min(max(y, 0.25), self.wf - 0.25)
            self.rect("m1", sx - 0.105, v - 0.145, sx + 0.105, v + 0.145)
            self.cut("via1", sx, v)
            low, high = min(v, y) - 0.145, max(v, y) + 0.145
            self.rect("m2", sx - 0.1, low, sx + 0.1, max(high, low + 0.75))
            self.cut("via2", sx, y)

    def gate_to(self, net, k=0, band=None):
        sx = self.lo[k]
        y = self.local(band or self.band, net, sx)
        self.cut("via1", sx, self.gate_y)
        low, high = min(y, self.gate_y) - 0.145, max(y, self.gate_y) + 0.145
        self.rect("m2", sx - 0.1, min(low, high - 0.72), sx + 0.1, high)
        self.cut("via2", sx, y)

    def lo_to(self, net, k=-1):
        sx = self.lo[k]
        y = self.local(self.band, net, sx)
        self.rect("m1", sx - 0.125, y - 0.145, sx + 0.125, y + 0.145)
        self.cut("via1", sx, y)
        self.rect("m2", sx - 0.1, y - 0.375, sx + 0.1, y + 0.375)
        self.cut("via2", sx, y)

    def diode(self):
        for sx in self.hi:
            self.rect("m1", sx - 0.105, 0, sx + 0.105, self.gate_y)

    def tie(self):
        for sx in self.lo + self.hi:
            self.rect("m1", sx - 0.08, self.wf, sx + 0.08, self.wf + 0.3)

    def bar_to(self, x):
        """Metal1 from the even stripes' bar sideways to x, a well or substrate tap."""
        rect("m1", x, self.y - 0.63, self.x + 0.5, self.y - 0.33)


def mos(path, x, band, hi=None, gate=None, lo=None, k=0, lo_k=-1):
    kind, w, l, ng = SIZES[path]
    device = Mos(kind, w, l, ng, x, band)
    if hi:
        device.hi_to(hi)
    if gate and gate == hi and ng == 1:
        device.diode()
    elif gate:
        device.gate_to(gate, k)
    for index in lo_k if isinstance(lo_k, list) else [lo_k]:
        if lo:
            device.lo_to(lo, index)
    return device


def dummy(path, x, band, net, fingers=1):
    kind, w, l, ng = SIZES[path]
    device = Mos(kind, w / ng * fingers, l, fingers, x, band)
    device.tie()
    device.hi_to(net)
    return device


trunks = []


def trunk(net, x, bands, ends=(), width=0.4):
    ys = [band.at(net, x) for band in bands]
    for y in ys:
        cut("via3", x, y)
    low, high = min(ys + list(ends)) - 0.3, max(ys + list(ends)) + 0.3
    for other, ox, olow, ohigh, owidth in trunks:
        if other != net and abs(ox - x) < (width + owidth) / 2 + 0.24 and low < ohigh and olow < high:
            raise ValueError(f"trunks of {net} and {other} meet at x {x:.2f}")
    trunks.append((net, x, low, high, width))
    rect("m4", x - width / 2, low, x + width / 2, high)


def taps(kind, x, y, w, h, band=None, net=None):
    pcell(kind, {"w": f"{w:g}u", "l": f"{h:g}u"}, x, y)
    if band:
        for k in range(int((w - 0.8) / 4.0) + 1):
            via(x + 0.5 + 4.0 * k, band.nets[net][0], "m1", "m3")
            band.at(net, x + 0.5 + 4.0 * k)


def resistor(path, x, y, rotated=False):
    """An rppd by the lower left corner of its body; gives the centres of its two heads."""
    kind, w, l, b = SIZES[path]
    params = {"w": f"{w:g}u", "l": f"{l:g}u", "b": str(b)}
    if rotated:
        pcell("rppd", params, x + l, y, pya.DTrans.R90)
        return (x - 0.28, y + w / 2), (x + l + 0.28, y + w / 2)
    pcell("rppd", params, x, y)
    return (x + w / 2, y - 0.28), (x + w / 2, y + l + 0.28)


def stub(net, head, band):
    """Via stack from a resistor head to Metal4, and a Metal4 stub to a band's track."""
    via(*head, "m1", "m4")
    trunk(net, head[0], [band], ends=[head[1]])
    y = band.nets[net][0]
    if abs(y - head[1]) < 1.0:
        rect("m3", head[0] - 0.145, min(y, head[1]), head[0] + 0.145, max(y, head[1]))


# cut width, pitch and least margin to the rectangle that an array of them fills
CUT_ARRAY = {"via3": (0.19, 0.5, 0.1), "via4": (0.19, 0.5, 0.1), "topvia1": (0.42, 0.84, 0.43)}


def cuts(name, x1, y1, x2, y2):
    width, pitch, margin = CUT_ARRAY[name]
    columns = int((x2 - x1 - 2 * margin - width) / pitch + 1e-6) + 1
    rows = int((y2 - y1 - 2 * margin - width) / pitch + 1e-6) + 1
    # the first centre is snapped once, so that the pitch stays exact across the array
    x0 = snap((x1 + x2 - (columns - 1) * pitch) / 2)
    y0 = snap((y1 + y2 - (rows - 1) * pitch) / 2)
    for i in range(columns):
        for j in range(rows):
            cut(name, x0 + i * pitch, y0 + j * pitch, width / 2)


def sheet(x1, y1, x2, y2, upper="m3"):
    """Metal1 up to upper over one rectangle, stitched by a via at every 0.5 um."""
    top_index = METALS.index(upper)
    for metal in METALS[: top_index + 1]:
        rect(metal, x1, y1, x2, y2)
    columns, rows = int((x2 - x1 - 0.3) / 0.5) + 1, int((y2 - y1 - 0.3) / 0.5) + 1
    for i in range(columns):
        for j in range(rows):
            x = snap((x1 + x2) / 2 + (i - (columns - 1) / 2) * 0.5)
            y = snap((y1 + y2) / 2 + (j - (rows - 1) / 2) * 0.5)
            for name in CUTS[:top_index]:
                cut(name, x, y)


# bias mirrors
PX = 2.0
MID = PX + width_of("xbias.xp1") + 0.9
P2 = MID + 2.1
RIGHT = P2 + max(width_of("xbias.xp2"), width_of("xbias.xp4")) + 0.9
b1 = Band(2.5, {"pgate": (8.0, 0.3), "ngate": (12.0, 0.3), "vdd": (16.0, 0.6)})
xp1 = mos("xbias.xp1", PX, b1, "pgate", "pgate")
xp2 = mos("xbias.xp2", P2, b1, "ngate", "pgate")
ties1 = Band(b1.y + max(xp1.wf, xp2.wf) + 0.8, {"vdd": (0.5, 0.6)})
b2 = Band(ties1.y + 2.2, {"pgate": (8.0, 0.3), "bn": (12.0, 0.3), "r": (14.0, 0.3), "vdd": (16.0, 0.6)})
xp3 = mos("xbias.xp3", PX, b2, "bn", "pgate")
xp4 = mos("xbias.xp4", P2, b2, "r", "pgate")
ties2 = Band(b2.y + max(xp3.wf, xp4.wf) + 0.8, {"vdd": (0.5, 0.6)})
b3 = Band(ties2.y + 2.2, {"mirror": (2.0, 0.3), "vg": (3.0, 0.3), "wake": (4.0, 0.2), "pd": (4.5, 0.2),
                          "tap": (5.0, 0.2), "vdd": (12.0, 0.6)})
xp10 = mos("xbias.xp10", PX, b3, "mirror", "mirror")
xp11 = mos("xbias.xp11", PX + xp10.width + GAP, b3, "vg", "mirror")
xp5 = mos("xbias.xp5", P2, b3, "wake", "pd")
xp12 = mos("xbias.xp12", P2 + xp5.width + GAP, b3, "tap", "tap")
B3_TOP = b3.y + max(xp10.wf, xp11.wf)
for x in (0.0, MID, RIGHT):
    taps("ntap1", x, 1.5, 1.0, B3_TOP - 1.5)
    for band in (b1, ties1, b2, ties2, b3):
        via(x + 0.5, band.nets["vdd"][0], "m1", "m3")
        band.at("vdd", x + 0.5)

# well ties within 20 um of every point of XP2 and XP4
for band in (ties1, ties2):
    taps("ntap1", MID + 1.7, band.y, RIGHT - MID - 2.4, 1.0, band, "vdd")
x = P2 + xp2.width + 0.9
if x < RIGHT:
    taps("ntap1", x, 1.5, 1.0, b1.y + xp2.wf - 1.5)
    via(x + 0.5, b1.nets["vdd"][0], "m1", "m3")
    b1.at("vdd", x + 0.5)
for device, x in ((xp1, 0.5), (xp2, MID + 0.5), (xp3, 0.5), (xp4, MID + 0.5), (xp10, 0.5), (xp11, 0.5),
                  (xp5, MID + 0.5), (xp12, MID + 0.5)):
    device.bar_to(x)

# array widths
UNIT_P = width_of("xcancel.xu0.xmp") + width_of("xcancel.xu0.xsp") + 2 * GAP
UNIT_N = width_of("xcancel.xu0.xmn") + width_of("xcancel.xu0.xsn") + 2 * GAP
P_RIGHT = 0.5 + 2 * (0.81 + GAP) + COLUMNS * UNIT_P - GAP
NX = P_RIGHT + 1.0
# the follower block stays under the array's NMOS half, wherever the mirrors end, so that s runs short
FX = NX - 2.76
assert FX >= RIGHT + 2.5
S_X = FX + 0.5

# follower, buffer and reference
rail = Band(0.3, {"vss": (0.75, 1.5)})
f1 = Band(5.0, {"out": (7.5, 1.0), "r": (9.5, 0.3)})
xn5 = mos("xbias.xn5", FX + 0.5, f1, "r", "r")
xm6 = mos("xbuffer.xm6", FX + 2.8, f1, "out")

# M6's gate bar meets the s trunk along its own line, with no riser across the active
g6 = Band(f1.y + xm6.gate_y, {"s": (0, 0.3)})
xm6.gate_to("s", 0, g6)

# source resistors and vss rail
# Each top head meets its source bar in Metal1 with no via between, since any wiring adds to R_S. XR6 is
# 50 um wide under a 28 um M6, so Metal2 and Metal3 stitched over the Metal1 carry the current along its head.
r5_vss, r5_replica = resistor("xbias.xr5", FX + 0.2, rail.y + 1.8)
r6_vss, r6_degen = resistor("xbuffer.xr6", xm6.x, rail.y + 1.8)
rect("m1", r5_replica[0] - 0.73, r5_replica[1] - 0.15, r5_replica[0] + 0.73, f1.y - 0.33)
sheet(r6_degen[0] - 24.98, r6_degen[1] - 0.15, r6_degen[0] + 24.98, f1.y - 0.33)
sheet(FX, rail.y, r6_vss[0] + 25.2, rail.y + 1.5)

tf1 = Band(f1.y + max(xm6.wf, xn5.wf) + 0.9, {"vss": (0.5, 0.6)})
f2 = Band(tf1.y + 2.0, {"vdd": (1.0, 0.8), "g": (2.4, 0.3), "s": (4.5, 0.4)})
xm5 = mos("xfollower.xm5", FX, f2, "s", "g", "vdd", lo_k=[2, 7, 12, 17])
f3 = Band(f2.y + xm5.wf + 1.3, {"tail": (0.6, 0.6), "vss": (1.4, 0.4), "t": (2.1, 0.3), "ngate": (2.7, 0.3),
                                 "vbp": (3.3, 0.3), "s": (4.6, 0.4)})
xm7 = mos("xfollower.xm7", FX, f3, "s", "t", "tail", lo_k=[2, 5, 8])
xn1 = mos("xbias.xn1", xm7.x + xm7.width + GAP, f3, "ngate", "ngate", "vss", lo_k=1)
xn8 = mos("xbias.xn8", xn1.x + xn1.width + GAP, f3, "vbp", "ngate", "vss", lo_k=0)
tf3 = Band(f3.y + max(xm7.wf, xn1.wf, xn8.wf) + 0.9, {"vss": (0.5, 0.6)})
f4 = Band(tf3.y + 2.0, {"degen": (0.45, 0.2), "servo": (0.95, 0.2), "r": (1.75, 0.2), "sense": (2.2, 0.2),
                        "ngate": (2.65, 0.2), "pgate": (3.1, 0.2), "tap": (3.55, 0.2), "vg": (4.0, 0.2),
                        "mirror": (4.5, 0.2)})
xn2 = mos("xbias.xn2", FX, f4, "pgate", "ngate", "degen", lo_k=[2, 4])
xn13 = mos("xbias.xn13", xn2.x + xn2.width + GAP, f4, "vg", "sense", "servo")
xn14 = mos("xbias.xn14", xn13.x + xn13.width + GAP, f4, "mirror", "r", "servo")
xn16 = mos("xbias.xn16", xn14.x + xn14.width + GAP, f4, "tap", "ngate")
rect("m1", xn16.x, tf3.y + 0.5, xn16.x + 0.3, f4.y - 0.33)
tf4 = Band(f4.y + max(xn2.wf, xn13.wf, xn14.wf, xn16.wf) + 0.9, {"vss": (0.4, 0.4)})
f5 = Band(tf4.y + 1.9, {"tailref": (0.3, 0.2), "bn": (0.85, 0.2), "ngate": (2.2, 0.2), "wake": (2.65, 0.2),
                        "pgate": (3.1, 0.2), "servo": (3.55, 0.2)})
xn3 = mos("xbias.xn3", FX, f5, "bn", "bn", "tailref")
xn6 = mos("xbias.xn6", xn3.x + xn3.width + 1.0, f5, "wake", "ngate")
xn7 = mos("xbias.xn7", xn6.x + xn6.width + GAP, f5, "pgate", "wake")
xn15 = mos("xbias.xn15", xn7.x + xn7.width + GAP, f5, "servo", "ngate")
rect("m1", xn6.x, f5.y - 0.63, xn15.x + 0.5, f5.y - 0.33)
rect("m1", xn6.x, tf4.y + 0.4, xn6.x + 0.3, f5.y - 0.33)
tf5 = Band(f5.y + 4.4, {"vss": (0.4, 0.4)})
for band, height, length in ((tf1, 1.0, 35.8), (tf3, 1.0, 37.8), (tf4, 0.8, 25.0), (tf5, 0.8, 26.0)):
    taps("ptap1", FX, band.y, length, height, band, "vss")

# resistors
RX = FX + 32.0
rd_vdd, rd_out = resistor("xbuffer.xrd", RX, f1.y + 0.6)
r7_tail, r7_vss = resistor("xfollower.xr7", RX, f3.y + 0.6)
r1_degen, r1_vss = resistor("xbias.xr1", FX + 9.6, tf5.y + 3.5, rotated=True)
r2_tailref, r2_vss = resistor("xbias.xr2", FX + 15.8, tf5.y + 6.5, rotated=True)
LX = RX + 12.4
rt_t, rt_bn = resistor("xfollower.xrt", LX, f1.y + 0.5)
rg_g, rg_vg = resistor("xfollower.xrg", LX + 3.0, f1.y + 0.5)
r4_tap, r4_bcp = resistor("xbias.xr4", LX + 4.5, f1.y + 0.5)
for head, band in ((r7_vss, tf3), (r1_vss, tf5), (r2_vss, tf5)):
    rect("m1", head[0] - 0.15, head[1], head[0] + 0.15, band.y + 0.3)
via(rd_out[0] + 3.0, rd_out[1], "m1", "m3")
rect("m3", rd_out[0] + 2.8, f1.nets["out"][0], rd_out[0] + 3.2, rd_out[1])
f1.at("out", rd_out[0] + 3.0)
via(r7_tail[0] - 4.0, r7_tail[1], "m1", "m3")
f3.at("tail", r7_tail[0] - 4.0)
# the servo's sense resistor lies along the channel, so that its s head lands on the s trunk and only sense runs far
rs_s, rs_sense = resistor("xbias.xrs", S_X + 0.28, tf5.y + 10.5, rotated=True)
via(*rs_s, "m1", "m4")
stub("sense", rs_sense, f4)
stub("degen", r1_degen, f4)
stub("tailref", r2_tailref, f5)
stub("g", rg_g, f2)
stub("vg", rg_vg, f4)
stub("t", rt_t, f3)
stub("bn", rt_bn, f5)
stub("tap", r4_tap, f4)
via(*rd_vdd, "m1", "m4")
via(*r4_bcp, "m1", "m4")

# channel between mirrors and nmos rows
CROSSING = ["pgate", "ngate", "bn", "r", "vg", "mirror", "tap", "wake", "vss", "pd"]
chx = Band(max(B3_TOP + 0.5, tf5.y + 12.0) + 0.6, {net: (0.3 + 0.45 * k, 0.2) for k, net in enumerate(CROSSING)})
P_SIDE = {"pgate": [b1, b2], "ngate": [b1], "bn": [b2], "r": [b2], "vg": [b3], "mirror": [b3], "tap": [b3],
          "wake": [b3], "pd": [b3]}
N_SIDE = {"pgate": [f4, f5], "ngate": [f3, f4, f5], "bn": [f5], "r": [f1, f4], "vg": [f4], "mirror": [f4],
          "tap": [f4], "wake": [f5]}
for k, net in enumerate(CROSSING):
    if net in P_SIDE:
        trunk(net, RIGHT - 6.5 + 0.7 * k, P_SIDE[net] + [chx])
    if net in N_SIDE:
        trunk(net, FX + 3.7 + 0.7 * k, N_SIDE[net] + [chx])

# matching pair and cascodes
c0a = Band(chx.y + 4.9, {"vdd": (0.4, 0.36), "vss": (1.0, 0.36), "diode": (1.55, 0.2), "in": (5.32, 0.2),
                         "drain": (2.5, 0.2), "x": (3.0, 0.3), "vbp": (3.5, 0.2), "bcp": (4.0, 0.2),
                         "pg_m": (4.75, 0.2)})
x = P_RIGHT - width_of("xmatch.xm2")
xm2 = mos("xmatch.xm2", x, c0a, "drain", "pg_m", "vdd", lo_k=[4, 10, 16])
x -= width_of("xmatch.xpm") + GAP
xpm = mos("xmatch.xpm", x, c0a, "x", "bcp", "drain", lo_k=[1, 3, 5])
x -= width_of("xbias.xpb") + GAP
xpb = mos("xbias.xpb", x, c0a, "vbp", "bcp", "diode")
x -= width_of("xbias.xp6") + GAP
xp6 = mos("xbias.xp6", x, c0a, "diode", "vbp", "vdd")
xm1 = mos("xmatch.xm1", NX, c0a, "x", "in", "vss", lo_k=[1, 3])
rf_in, rf_x = resistor("xmatch.xrf", NX + xm1.width + 1.3, c0a.nets["in"][0] - 2.0, rotated=True)
via(*rf_in, "m1", "m2")
cut("via2", *rf_in)
c0a.at("in", rf_in[0])
via(*rf_x, "m1", "m2")
rect("m2", rf_x[0] - 0.1, min(c0a.nets["x"][0], rf_x[1]) - 0.145, rf_x[0] + 0.1, max(c0a.nets["x"][0], rf_x[1]) + 0.145)
cut("via2", rf_x[0], c0a.nets["x"][0])
c0a.at("x", rf_x[0])
c0b = Band(c0a.y + 6.3, {"dp": (0.5, 0.6), "bcp": (1.3, 0.2), "s": (4.0, 0.4)})
xpc = mos("xcancel.xpc", P_RIGHT - width_of("xcancel.xpc"), c0b, "s", "bcp", "dp", lo_k=[3, 8, 13, 18])

# cancel array
P_TRACKS = {"vdd": (0.45, 0.6), "vss": (1.1, 0.2), "off2": (1.55, 0.2), "off1": (2.0, 0.2),
            "off0": (2.45, 0.2), "dp": (3.3, 0.6), "pg": (4.6, 0.2)}
N_TRACKS = {"in": (6.6, 0.2), "vss": (1.2, 0.6), "vdd": (1.9, 0.2), "on2": (2.4, 0.2),
            "on1": (2.9, 0.2), "on0": (3.4, 0.2), "s": (4.6, 0.4)}
t2p = Band(c0b.y + 6.0, {"vdd": (0.5, 0.6)})
t2n = Band(t2p.y, {"vss": (0.5, 0.6)})
N_RIGHT = NX + 2 * (0.81 + GAP) + COLUMNS * UNIT_N - GAP
taps("ntap1", 0.5, t2p.y, P_RIGHT - 1.0, 1.0, t2p, "vdd")
taps("ptap1", NX, t2n.y, N_RIGHT - NX, 1.0, t2n, "vss")
PITCH = max(SIZES["xcancel.xu0.xmp"][1] / SIZES["xcancel.xu0.xmp"][3],
            SIZES["xcancel.xu0.xsp"][1] / SIZES["xcancel.xu0.xsp"][3]) + 1.4
prows, nrows = [], []
MIDDLE = len(ARRAY) // 2
tmp = Band(t2p.y + 1.9 + PITCH * MIDDLE - 0.6, {"vdd": (0.5, 0.6)})
tmn = Band(tmp.y, {"vss": (0.5, 0.6)})
taps("ntap1", 0.5, tmp.y, P_RIGHT - 1.0, 1.0, tmp, "vdd")
taps("ptap1", NX, tmn.y, N_RIGHT - NX, 1.0, tmn, "vss")
for r, units in enumerate(ARRAY):
    y = t2p.y + 1.9 + PITCH * r + (2.5 if r >= MIDDLE else 0)
    prow, nrow = Band(y, P_TRACKS), Band(y, N_TRACKS)
    prows.append(prow)
    nrows.append(nrow)
    x, xn = 0.5, NX
    dummy("xcancel.xu0.xmp", x, prow, "vdd")
    dummy("xcancel.xu0.xmn", xn, nrow, "vss")
    x, xn = x + 0.81 + GAP, xn + 0.81 + GAP
    for unit in units:
        name = f"xcancel.xu{unit}."
        if unit is None:
            fill = [dummy("xcancel.xu0.xmp", x, prow, "vdd", SIZES["xcancel.xu0.xmp"][3]),
                    dummy("xcancel.xu0.xmn", xn, nrow, "vss", SIZES["xcancel.xu0.xmn"][3])]
            dummy("xcancel.xu0.xsp", x + fill[0].width + GAP, prow, "vdd", SIZES["xcancel.xu0.xsp"][3])
            dummy("xcancel.xu0.xsn", xn + fill[1].width + GAP, nrow, "vss", SIZES["xcancel.xu0.xsn"][3])
        else:
            bit = BIT.get(unit)
            on, off = (f"on{bit}", f"off{bit}") if bit is not None else ("vdd", "vss")
            mp = mos(name + "xmp", x, prow, "dp", "pg")
            sp = mos(name + "xsp", x + mp.width + GAP, prow, "vdd", off)
            rect("m1", mp.x + mp.width - 0.1, y - 0.63, sp.x + 0.1, y - 0.33)
            mn = mos(name + "xmn", xn, nrow, "s", "in")
            sn = mos(name + "xsn", xn + mn.width + GAP, nrow, "vss", on)
            rect("m1", mn.x + mn.width - 0.1, y - 0.63, sn.x + 0.1, y - 0.33)
        x, xn = x + UNIT_P, xn + UNIT_N
    dummy("xcancel.xu0.xsp", x, prow, "vdd")
    dummy("xcancel.xu0.xsn", xn, nrow, "vss")

# bit inverters
c5 = prows[-1].y + PITCH
c5p, c5n = Band(c5, {"vdd": (1.0, 0.4)}), Band(c5, {"vss": (0.5, 0.3)})
ch = Band(c5, {f"{name}{bit}": (4.5 + 0.45 * k, 0.2)
               for k, (name, bit) in enumerate((n, b) for n in ("t", "off", "on") for b in "012")})
INV_P = P_RIGHT - 6 * (0.81 + GAP) + GAP
for k, (bit, side) in enumerate((b, s) for b in "012" for s in "ab"):
    a, y = (f"t{bit}", f"off{bit}") if side == "a" else (f"off{bit}", f"on{bit}")
    for kind, x, band, supply in (("xmp", INV_P, c5p, "vdd"), ("xmn", NX, c5n, "vss")):
        device = mos(f"xcancel.xi{bit}{side}.{kind}", x + (0.81 + GAP) * k, band, lo=supply)
        device.gate_to(a, 0, ch)
        device.hi_to(y, ch)
t3p, t3n = Band(c5 + 3.0, {"vdd": (0.5, 0.6)}), Band(c5 + 3.0, {"vss": (0.5, 0.6)})
taps("ntap1", 0.5, t3p.y, INV_P - 2.0, 1.0, t3p, "vdd")
taps("ptap1", NX + 6 * (0.81 + GAP) + 1.0, t3n.y, N_RIGHT - NX - 6 * (0.81 + GAP) - 1.0, 1.0, t3n, "vss")
rect("nwell", LEFT_EDGE, 1.0, RIGHT + 1.5, B3_TOP + 0.5)
rect("nwell", LEFT_EDGE, c0a.y - 1.0, P_RIGHT + 0.31, t3p.y + 1.4)

# metal4 trunks
COLS_P = [0.5 + 0.81 + GAP + c * UNIT_P for c in range(COLUMNS)]
COLS_N = [NX + 0.81 + GAP + c * UNIT_N for c in range(COLUMNS)]
IN_X = COLS_N[-1] + 1.2
SPX = width_of("xcancel.xu0.xmp") + GAP
XRP_Y = ch.nets["on2"][0] + 1.35
for x in COLS_P:
    trunk("dp", x + 2.4, [c0b] + prows, width=0.6)
    trunk("vdd", x + SPX + 2.0, [b1, b2, b3, c0a, t2p, tmp] + prows + [t3p, c5p], width=0.6)
trunk("pg", COLS_P[0] + 0.9, prows, ends=[30.0, XRP_Y])
trunk("pg", COLS_P[-1] + 0.9, prows)
trunk("vss", COLS_P[0] + 4.0, [c0a] + prows)
for k in range(3):
    trunk(f"off{k}", COLS_P[-1] + SPX + 4.5 + 2.0 * k, prows + [ch])
    trunk(f"on{k}", COLS_N[0] + 6.4 + 0.8 * k, nrows + [ch])
trunk("s", S_X, [g6, f2, f3, c0b], width=0.4)
trunk("vss", FX + 23.5, [rail, tf1, f3, tf3, tf4, tf5, chx, c0a], ends=[rail.y + 0.3], width=0.6)
for x in (FX + 4.0, FX + 10.0, FX + 16.0, FX + 28.5):
    trunk("vss", x, [rail, tf1], ends=[rail.y + 0.3], width=0.6)
# M6's 2.5 mA leaves the rail through three Via3 on each of five trunks
for x in (FX + 4.0, FX + 10.0, FX + 16.0, FX + 23.5, FX + 28.5):
    for y in (rail.y + 0.3, rail.y + 1.2):
        cut("via3", x, y)
trunk("vdd", FX + 13.6, [f2, c0a], width=0.6)
trunk("vdd", rd_vdd[0], [f2, c0a], ends=[rd_vdd[1]], width=0.6)
trunk("servo", FX + 12.0, [f4, f5])
trunk("bcp", r4_bcp[0], [c0a, c0b], ends=[r4_bcp[1]])
trunk("s", COLS_N[0] - 0.2, [c0b] + nrows, width=0.4)
for x in (COLS_N[0] + 3.8, COLS_N[-1] + 6.4):
    trunk("vss", x, [c0a, t2n, tmn] + nrows + [t3n, c5n], width=0.6)
trunk("vdd", COLS_N[0] + 5.2, [c0a] + nrows, width=0.6)

# pmos gate resistors
pg_head, vbp_head = resistor("xcancel.xrp", COLS_P[0] + 1.18, XRP_Y - 0.25, rotated=True)
vbp_head2, pgm_head = resistor("xmatch.xrp", vbp_head[0] + 1.8, XRP_Y - 0.25, rotated=True)
via(*pg_head, "m1", "m4")
rect("m1", vbp_head[0], XRP_Y - 0.15, vbp_head2[0], XRP_Y + 0.15)
trunk("vbp", FX + 10.5, [f3, c0a])
for net, head, x in (("vbp", vbp_head, COLS_P[0] + SPX + 5.0), ("pg_m", pgm_head, P_RIGHT - 3.0)):
    via(*head, "m1", "m3")
    rect("m3", min(x, head[0]) - 0.3, XRP_Y - 0.1, max(x, head[0]) + 0.3, XRP_Y + 0.1)
    cut("via3", x, XRP_Y)
    trunk(net, x, [c0a], ends=[XRP_Y])

# capacitors, by the lower left corner of each metal5 plate
side = {path: SIZES[path][1] + 1.2 for path in SIZES if SIZES[path][0] == "cmim"}
# one MIM may not exceed 5625 um2, so a larger one is drawn as two halves in parallel
HALF = snap((SIZES["xcancel.xcp"][1] * SIZES["xcancel.xcp"][2] / 2) ** 0.5)
side["xcancel.xcp"] = HALF + 1.2
row2 = max(side["xcancel.xcp"], side["xbias.xc3"] + 3.0 + side["xbias.xc4"]) + 3.0
row3 = row2 + max(side["xfollower.xcc"], side["xfollower.xct"]) + 3.0
xcc = side["xmatch.xcp"] + 3.0
# the wake timers fill the right side, around the tail's coupling capacitor and beside the decoupling capacitors
C1_RIGHT = xcc + side["xbias.xc2"] + 3.0 + side["xbias.xc1"]
CT_RIGHT = xcc + side["xfollower.xcc"] + 2.0 + side["xfollower.xct"]
CT_TOP = row2 + side["xfollower.xct"]
C4_RIGHT = 2 * side["xcancel.xcp"] + 5.0 + side["xbias.xc4"]
PLATES = {
    "xcancel.xcp": [(0, 0), (side["xcancel.xcp"], 0)],
    "xbias.xc3": [(2 * side["xcancel.xcp"] + 5.0, 0)],
    "xbias.xc4": [(2 * side["xcancel.xcp"] + 5.0, side["xbias.xc3"] + 3.0)],
    "xmatch.xcp": [(0, row2)],
    "xfollower.xcc": [(xcc, row2)],
    "xfollower.xct": [(xcc + side["xfollower.xcc"] + 2.0, row2)],
    "xbias.xc2": [(xcc, row3)],
    "xbias.xc1": [(xcc + side["xbias.xc2"] + 3.0, row3)],
    "xbias.xct2": [(C1_RIGHT + 2.0, CT_TOP + 2.0)],
    "xbias.xct3": [(CT_RIGHT + 2.0, CT_TOP - side["xbias.xct3"])],
    "xbias.xct1": [(C4_RIGHT + 2.0, CT_TOP - side["xbias.xct3"] - 2.0 - side["xbias.xct1"])],
}
plate = {}
top_plate = {}
for path, corners in PLATES.items():
    w = side[path] - 1.2
    for k, (x, y) in enumerate(corners):
        cell = pcell("cmim", {"w": f"{w:g}u", "l": f"{w:g}u"}, x + 0.6, y + 0.6)
        metal = cell.dbbox_per_layer(layout.layer(*LAYER["tm1"])).moved(snap(x + 0.6), snap(y + 0.6))
        top_plate[(path, k) if k else path] = (metal.left, metal.bottom, metal.right, metal.top)
    x, y = corners[0]
    plate[path] = (x, y, x + side[path], y + side[path])
x, y = PLATES["xcancel.xcp"][1]
plate["xcancel.xcp", 1] = (x, y, x + side["xcancel.xcp"], y + side["xcancel.xcp"])


def island(net, x, y, owner, band=None):
    """A top plate brought down beside the plates: TopMetal1 from the plate over TopVia1,
    then Metal5 and Via4 to a Metal4 trunk."""
    x1, y1, x2, y2 = plate[owner]
    tab = [x - 0.82, y - 0.82, x + 0.82, y + 0.82]
    if x1 <= x <= x2:
        tab[1], tab[3] = min(tab[1], y2 - 3.0), max(tab[3], y1 + 3.0)
    else:
        tab[0], tab[2] = min(tab[0], x2 - 3.0), max(tab[2], x1 + 3.0)
    rect("tm1", *tab)
    cut("topvia1", x, y, 0.21)
    rect("m5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    cut("via4", x, y)
    trunk(net, x, [band] if band else [], ends=[y])


def bottom(x, y, band=None, net=None):
    """Via4 from a Metal4 trunk, or from a band's track, up to the Metal5 plate above."""
    if band:
        y = band.at(net, x)
        cut("via3", x, y)
    cut("via4", x, y)
    rect("m4", x - 0.145, y - 0.25, x + 0.145, y + 0.25)


A, B = plate["xcancel.xcp"][2], side["xcancel.xcp"]
island("in", IN_X, A + 1.05, ("xcancel.xcp", 1))
trunk("in", IN_X, [c0a] + nrows, ends=[A + 1.05], width=0.2)
rect("tm1", A - 4.0, A - 8.82, B + 4.0, A - 7.18)
rect("m5", A - 1.0, 20.0, B + 1.0, 22.0)
rect("tm1", 29.18, A - 4.0, 30.82, row2 + 4.0)
xcc_plate, xct_plate = plate["xfollower.xcc"], plate["xfollower.xct"]
island("x", xcc_plate[0] + 19.1, row2 - 1.05, "xfollower.xcc", c0a)
rect("tm1", xcc_plate[2] - 2.0, row2 + 17.18, xct_plate[0] + 2.0, row2 + 18.82)
island("vg", plate["xbias.xc2"][0] + 1.62, row3 - 1.05, "xbias.xc2", chx)
island("bn", plate["xbias.xc1"][0] + 4.0, row3 - 1.05, "xbias.xc1", chx)
c3, c4 = plate["xbias.xc3"], plate["xbias.xc4"]
# the decoupling capacitors' top plates come down above them, which leaves the gap on their left to the vss strap
island("vbp", c3[0] + 2.2, c3[3] + 1.05, "xbias.xc3", f3)
island("bcp", r4_bcp[0], c4[3] + 1.05, "xbias.xc4", c0a)
rect("m5", c3[2] - 4.0, c3[3] - 1.0, c3[2] - 2.0, c4[1] + 1.0)
bottom(COLS_P[0] + 0.9, 30.0)
bottom(35.0, 0, c0a, "pg_m")
trunk("g", xcc_plate[2] - 4.8, [f2], ends=[row2 + 28.0])
bottom(xcc_plate[2] - 4.8, row2 + 28.0)
trunk("t", xct_plate[0] + 2.4, [f3], ends=[row2 + 28.0])
bottom(xct_plate[0] + 2.4, row2 + 28.0)
bottom(c3[0] + 7.2, 0, f2, "vdd")
bottom(COLS_N[0] + 3.8, row3 + 2.4)
bottom(plate["xbias.xc1"][0] + 8.4, 0, t3n, "vss")

# power-down logic
# The inverters, NOR gates and wake legs sit right of the follower's resistors, partly under XC3, and take the
# vss rail and the follower's vdd track, away from in, x, s and out.
LOGIC_X = C4_RIGHT - side["xbias.xc4"] + 10.2
logic_taps = Band(rail.y + 1.9, {"vss": (0.5, 0.6)})
UPPER_N = ["pd", "pdb", "ngate", "wake", "sense", "vg", "early", "middle", "late", "kick", "pulse", "window",
           "windowb", "release", "releaseb", "servo", "vbp"]
UPPER_P = ["pd", "pdb", "pgate", "vbp", "early", "middle", "late", "kick", "pulse", "window", "windowb", "release",
           "releaseb"]
logic_nmos = Band(logic_taps.y + 2.1, {"vss": (0.4, 0.2), "servoboost": (0.85, 0.2), "vbpboost": (0.85, 0.2),
                                       **{net: (2.7 + 0.45 * k, 0.2) for k, net in enumerate(UPPER_N)}})
logic_pmos = Band(logic_nmos.y + 11.3, {"vdd": (0.4, 0.2), **{f"nor{k}": (0.85, 0.2) for k in range(1, 5)},
                                        **{net: (2.7 + 0.45 * k, 0.2) for k, net in enumerate(UPPER_P)}})
logic_wells = Band(logic_pmos.y + 8.8, {"vdd": (0.5, 0.6)})
NMOS_ROW = [("xnpd", "pdb", "pd", "vss"), ("xnh1", "ngate", "pd", "vss"), ("xnh2", "wake", "pd", "vss"),
            ("xnh3", "sense", "pd", "vss"), ("xnh4", "vg", "pd", "vss"), ("xnt1", "early", "pd", "vss"),
            ("xnt3", "middle", "pd", "vss"), ("xnt2", "late", "pd", "vss"), ("xnn1", "kick", "pd", "vss"),
            ("xnn2", "kick", "early", "vss"), ("xnn3", "pulse", "pd", "vss"), ("xnn4", "pulse", "late", "vss"),
            ("xnn7", "window", "pd", "vss"), ("xnn8", "window", "middle", "vss"), ("xnp", "windowb", "window", "vss"),
            ("xnn5", "release", "windowb", "vss"), ("xnn6", "release", "kick", "vss"),
            ("xnr", "releaseb", "release", "vss")]
PMOS_ROW = [("xppd", "pdb", "pd", "vdd"), ("xph1", "pgate", "pdb", "vdd"), ("xph2", "vbp", "pdb", "vdd"),
            ("xpt1", "early", "pgate", "vdd"), ("xpt3", "middle", "pgate", "vdd"), ("xpt2", "late", "pgate", "vdd"),
            ("xpn1", "nor1", "pd", "vdd"), ("xpn2", "kick", "early", "nor1"), ("xpn3", "nor2", "pd", "vdd"),
            ("xpn4", "pulse", "late", "nor2"), ("xpn7", "nor4", "pd", "vdd"), ("xpn8", "window", "middle", "nor4"),
            ("xpp", "windowb", "window", "vdd"), ("xpn5", "nor3", "windowb", "vdd"),
            ("xpn6", "release", "kick", "nor3"), ("xpr", "releaseb", "release", "vdd")]
x = LOGIC_X
for name, hi, gate, lo in NMOS_ROW:
    device = mos(f"xbias.{name}", x, logic_nmos, hi, gate, lo)
    x += device.width + GAP
# the wake legs stand apart from the PMOS row's well, since their long devices rise past it
x += 1.2
for name, hi, gate, lo in (("xnw2", "servoboost", "ngate", "vss"), ("xnw1", "servo", "pulse", "servoboost"),
                           ("xnw3", "vbp", "kick", "vbpboost"), ("xnw4", "vbpboost", "ngate", "vss")):
    device = mos(f"xbias.{name}", x, logic_nmos, hi, gate, lo)
    x += device.width + GAP
LOGIC_RIGHT = x
taps("ptap1", LOGIC_X, logic_taps.y, LOGIC_RIGHT - LOGIC_X, 1.0, logic_taps, "vss")
# a column of substrate taps keeps the top of the 22.4 um leg within reach of a tie
taps("ptap1", LOGIC_RIGHT + 0.4, logic_taps.y, 1.0, 25.0, logic_taps, "vss")
x = LOGIC_X
for name, hi, gate, lo in PMOS_ROW:
    device = mos(f"xbias.{name}", x, logic_pmos, hi, gate, lo)
    x += device.width + GAP
PMOS_RIGHT = x - GAP
taps("ntap1", LOGIC_X, logic_wells.y, PMOS_RIGHT - LOGIC_X, 1.0, logic_wells, "vdd")
rect("nwell", LOGIC_X - 0.6, logic_pmos.y - 1.0, PMOS_RIGHT + 0.6, logic_wells.y + 1.4)
trunk("vss", LOGIC_X - 1.0, [rail, logic_taps, logic_nmos], width=0.4)
trunk("vdd", LOGIC_X - 2.0, [f2, logic_pmos, logic_wells], width=0.4)
BIAS_NETS = [("pgate", f4, [logic_pmos]), ("ngate", f4, [logic_nmos]), ("wake", f5, [logic_nmos]),
             ("sense", f4, [logic_nmos]), ("vg", f4, [logic_nmos]), ("servo", f4, [logic_nmos]),
             ("vbp", f3, [logic_nmos, logic_pmos])]
for k, (net, band, rows) in enumerate(BIAS_NETS):
    trunk(net, LOGIC_X + 0.4 + 0.7 * k, [band] + rows)
for k, net in enumerate(("pdb", "pulse", "window", "windowb")):
    trunk(net, LOGIC_X + 5.3 + 0.7 * k, [logic_nmos, logic_pmos])

# wake timers
# the bottom plates, vss, join the bias capacitor XC1 through Metal5 across the gaps
early_box, late_box, middle_box = plate["xbias.xct1"], plate["xbias.xct2"], plate["xbias.xct3"]
tail_box = plate["xbias.xc1"]
rect("m5", tail_box[2] - 1.0, tail_box[1] + 4.0, late_box[0] + 1.0, tail_box[1] + 6.0)
rect("m5", middle_box[0] + 4.0, middle_box[3] - 1.0, middle_box[0] + 6.0, late_box[1] + 1.0)
rect("m5", early_box[0] + 4.0, early_box[3] - 1.0, early_box[0] + 6.0, middle_box[1] + 1.0)
for net, x, y, owner in (("early", early_box[0] + 11.2, early_box[1] - 1.05, "xbias.xct1"),
                         ("late", late_box[2] + 1.05, late_box[1] + 2.0, "xbias.xct2"),
                         ("middle", middle_box[2] + 1.05, middle_box[1] + 4.0, "xbias.xct3")):
    island(net, x, y, owner)
    trunk(net, x, [logic_nmos, logic_pmos], ends=[y])

# switch row over the gate resistors
# each XRP's transmission gate sits near its pg end, and XRW continues the row from pg_m to XNW
switch_row = Band(XRP_Y + 1.7, {"pg": (0.4, 0.2), "pg_m": (0.4, 0.2), "boost": (0.4, 0.2), "vbp": (1.2, 0.2),
                              "release": (2.9, 0.2), "releaseb": (3.35, 0.2), "kick": (3.8, 0.2),
                              "vss": (4.45, 0.2), "vdd": (5.2, 0.2), "pd": (5.85, 0.2)})
TOP_EDGE = switch_row.y + 6.5
for block, x in (("xcancel", COLS_P[0] + 2.1), ("xmatch", P_RIGHT - 13.8)):
    taps("ptap1", x, switch_row.y - 0.3, 1.0, 5.1, switch_row, "vss")
    mos(f"{block}.xns", x + 1.6, switch_row, "vbp", "release", "pg" if block == "xcancel" else "pg_m")
    mos(f"{block}.xps", x + 3.6, switch_row, "vbp", "releaseb", "pg" if block == "xcancel" else "pg_m")
    taps("ntap1", x + 5.0, switch_row.y - 0.3, 1.0, 5.9, switch_row, "vdd")
    rect("nwell", x + 3.0, switch_row.y - 0.9, x + 6.4, TOP_EDGE)
xrw_pg, xrw_boost = resistor("xmatch.xrw", pgm_head[0] + 1.8, XRP_Y - 0.25, rotated=True)
rect("m1", pgm_head[0], XRP_Y - 0.15, xrw_pg[0], XRP_Y + 0.15)
via(*xrw_boost, "m1", "m3")
rect("m3", xrw_boost[0] - 0.145, xrw_boost[1], xrw_boost[0] + 0.145, switch_row.nets["boost"][0])
switch_row.at("boost", xrw_boost[0])
xnw = mos("xmatch.xnw", xrw_boost[0] + 1.0, switch_row, "boost", "kick")
taps("ptap1", xnw.x + 1.4, switch_row.y - 0.63, 1.0, 5.5, switch_row, "vss")
rect("m1", xnw.x, switch_row.y - 0.63, xnw.x + 1.9, switch_row.y - 0.33)
trunk("pg", COLS_P[0] + 0.9, [switch_row], ends=[XRP_Y])
trunk("pg_m", P_RIGHT - 3.0, [switch_row], ends=[XRP_Y])
trunk("vbp", COLS_P[0] + SPX + 5.0, [switch_row], ends=[XRP_Y])
trunk("vss", COLS_P[0] + 4.0, prows + [switch_row])
trunk("vss", COLS_N[-1] + 6.4, [c5n, switch_row], width=0.6)
trunk("vdd", COLS_P[0] + SPX + 2.0, [switch_row], ends=[c5 + 7.5])
for k, net in enumerate(("pd", "kick", "release", "releaseb")):
    trunk(net, LOGIC_RIGHT - 3.5 + 0.7 * k, [logic_nmos, logic_pmos, switch_row])

# power-down pin
# Metal3 at the left edge 0.45 um above t2, on a Metal4 lane along the edge down to the channel, where its track
# runs to XP5's trunk, and up to the switch row, which carries it to the logic
PD_Y = ch.nets["t2"][0] + 0.45
rect("m3", LEFT_EDGE, PD_Y - 0.1, 1.8, PD_Y + 0.1)
cut("via3", 1.4, PD_Y)
label("pd", "m3", LEFT_EDGE + 0.5, PD_Y, (LEFT_EDGE, PD_Y - 0.1, 1.5, PD_Y + 0.1))
trunk("pd", 1.4, [chx, switch_row], ends=[PD_Y])

# vss strap
# TopMetal1 in the gap between the coupling capacitor and the decoupling capacitors, over the vss rail
GAP_LEFT, GAP_RIGHT = plate["xcancel.xcp", 1][2], c3[0]
# it keeps to the gap's right side, since each micrometre nearer the top plate of in adds to the input's capacitance
edge = top_plate["xbias.xc3"][0] - TM1_SPACE
strap = (edge - 2.4, 0.0, edge, top_plate["xfollower.xct"][1] - TM1_SPACE)
rect("tm1", *strap)
label("vss", "tm1", (strap[0] + strap[2]) / 2, strap[3] - 1.0, strap)
column = (strap[0] + 0.25, rail.y, GAP_RIGHT - 1.1, rail.y + 15.0)
rect("m4", *column)
rect("m4", column[0], rail.y, r6_vss[0] + 24.8, rail.y + 1.5)
cuts("via3", column[0], rail.y, r6_vss[0] + 24.8, rail.y + 1.5)
rect("m5", strap[0] - 0.1, rail.y, GAP_RIGHT - 0.6, column[3])
cuts("via4", *column)
cuts("topvia1", strap[0], rail.y, strap[2], column[3])

# vdd strap
# TopMetal1 along the upper edge over the array's PMOS half, fed from the tops of its two vdd trunks
strap = (LEFT_EDGE, c5 + 2.0, top_plate["xbias.xc2"][0] - TM1_SPACE, TOP_EDGE)
rect("tm1", *strap)
label("vdd", "tm1", (strap[0] + strap[2]) / 2, strap[3] - 1.0, strap)
for x in COLS_P:
    pad = (x + SPX + 0.5, strap[1], x + SPX + 3.5, strap[1] + 6.0)
    rect("m4", *pad)
    rect("m5", *pad)
    cuts("via4", *pad)
    cuts("topvia1", *pad)

# input pin
# a patch of the coupling capacitor's top plate, which is in, open to TopMetal2 near the left edge
x1, y1, x2, y2 = top_plate["xcancel.xcp"]
patch = (x1, (y1 + y2) / 2 - 5.0, x1 + 10.0, (y1 + y2) / 2 + 5.0)
label("in", "tm1", x1 + 1.0, (y1 + y2) / 2, patch)

# output pin
# a Metal4 stub from the out track down the gap under the capacitors to the lower edge, across the vss rail
x, y = GAP_LEFT + 0.7, f1.nets["out"][0]
f1.at("out", x)
cut("via3", x, y)
stub = (x - 0.2, 0.0, x + 0.2, y + 0.3)
rect("m4", *stub)
label("out", "m4", x, 0.5, stub)

# trim pins
# the left edge 0.45 um above t2, and the Metal4 lane along that edge down to the bias channel, stay free for a
# fourth static input
for k in range(3):
    ch.at(f"t{k}", 0.5)
    y = ch.nets[f"t{k}"][0]
    rect("m3", LEFT_EDGE, y - 0.1, 0.5, y + 0.1)
    label(f"t{k}", "m3", LEFT_EDGE + 0.5, y, (LEFT_EDGE, y - 0.1, 1.5, y + 0.1))

# metal3 tracks
for nets in tracks.values():
    for net, (y, width, xs) in nets.items():
        if xs:
            rect("m3", min(xs) - 0.4, y - width / 2, max(xs) + 0.4, y + width / 2)

# the lower left corner at the origin, so that the LEF's ORIGIN reads the same in either convention
corner = top.dbbox().p1
top.transform(pya.DTrans(pya.DVector(-corner.x, -corner.y)))
layout.write("build/layout/lna.gds")

# lef abstract
LEF_LAYER = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5", "tm1": "TopMetal1"}
PORTS = {"in": ("INPUT", "SIGNAL"), "out": ("OUTPUT", "SIGNAL"), "t0": ("INPUT", "SIGNAL"),
         "t1": ("INPUT", "SIGNAL"), "t2": ("INPUT", "SIGNAL"), "pd": ("INPUT", "SIGNAL"), "vdd": ("INOUT", "POWER"),
         "vss": ("INOUT", "GROUND")}
# gaps below this are closed in the obstructions, which keeps them to a few thousand rectangles
CLOSE = 0.5


def boxes(region):
    return [(box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)
            for box in (polygon.bbox() for polygon in region.decompose_trapezoids_to_region().each())]


pins = {}
holes = {metal: pya.Region() for metal in LEF_LAYER}
for metal, (number, purpose) in PIN.items():
    shapes = top.shapes(layout.layer(number, purpose))
    for text in shapes.each(pya.Shapes.STexts):
        where = pya.DPoint(text.dtext.x, text.dtext.y)
        found = pya.Region([shape.box for shape in shapes.each(pya.Shapes.SBoxes) if shape.dbox.contains(where)])
        holes[metal] += found
        pins.setdefault(text.dtext.string, {})[LEF_LAYER[metal]] = boxes(found)
if sorted(pins) != sorted(PORTS):
    raise ValueError(f"labelled pins {sorted(pins)} are not the ports {sorted(PORTS)}")
obstructions = {}
for metal, name in LEF_LAYER.items():
    drawn = pya.Region(top.begin_shapes_rec(layout.layer(*LAYER[metal])))
    step = round(CLOSE / layout.dbu)
    obstructions[name] = boxes((drawn.sized(step) + drawn).sized(-step) - holes[metal])
box = top.dbbox()
text = lef.macro("lna", (box.left, box.bottom, box.right, box.top),
                 {net: (*PORTS[net], pins[net]) for net in PORTS}, obstructions)
with open("build/layout/lna.lef", "w") as file:
    file.write(text)
