import math
import os
import sys

import klayout.db as db

KIT = os.environ["KLAYOUT_PATH"]
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# mos: total width um, length um, fingers
M1 = (800, 0.13, 160)
M2 = (100, 0.13, 20)
M9 = (160, 0.26, 40)
M13 = (64, 0.26, 16)
MBD = (32, 0.26, 8)
MBN = (5, 0.5, 1)
M3 = (120, 0.13, 60)
M3C = (240, 0.13, 120)
M4 = (120, 0.13, 60)
M4C = (240, 0.13, 120)
M7 = (600, 0.5, 120)
M5 = (60, 0.13, 30)
M6 = (60, 0.13, 30)
M8 = (300, 0.5, 60)
M10 = (128, 0.26, 32)
M11 = (160, 0.13, 80)
M12 = (180, 0.26, 15)
M12N = (10, 0.5, 2)
M12C = (4, 0.13, 2)
M12D = (12, 0.26, 1)

# rppd: width um, length um
RF = (100, 1.4)
RA = (4, 7)
RS9 = (11, 0.79)
RLS = (1, 7.8)
RS10 = (9, 0.81)
RS12 = (5, 1.03)
RS12D = (1, 3.6)
R12F = (0.5, 38)
RD_UNIT = (1, 3.1)
RD1_UNITS = 4
RD2_UNITS = 5
RO = (2, 4)
RSN = (2.5, 0.5)
RISN = (2, 0.9)

# cap_cmim: width um, length um
CRF1 = (71, 71)
CRF2 = (71, 71)
CRF3 = (71, 71)
CRF4 = (71, 71)
CLS = (31.6, 76)
C12F = (30, 30)
CD1 = (13.8, 13.8)
CSN = (10, 10)
CISN = (8, 8)
CREF = (60, 60)
CG1A = (71, 71)
CG1B = (71, 71)
CCAS = (30, 30)
CBP = (30, 30)
CBN = (30, 30)
CBL = (15, 15)

PORTS = ["IN", "OUT", "VDD", "VDDO", "VSS", "VBN", "VBP", "VCAS", "VREF", "VG1", "GSH", "GPR"]
WIDE = {"VDD": 2.0, "VSS": 2.0, "VDDO": 2.0, "OUT": 2.0, "t3": 1.6, "t5": 0.8, "s": 1.6, "a": 1.2, "d1": 1.2, "b": 1.2, "d4": 1.2}

# sheet ohms per square and ohms per cut, from the kit's typical interconnect table
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT_OHMS = {"Via1": 9, "Via2": 9, "Via3": 9, "Via4": 9, "TopVia1": 2.2, "TopVia2": 1.1}

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "NWell": (31, 0),
          "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
          "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
# cut size, space, enclosure below, enclosure above
# arrays of more than three by three cuts take the wider array spacing
CUTS = {"Via1": (0.19, 0.29, 0.05, 0.05), "Via2": (0.19, 0.29, 0.05, 0.05),
        "Via3": (0.19, 0.29, 0.05, 0.05), "Via4": (0.19, 0.29, 0.05, 0.05),
        "TopVia1": (0.42, 0.42, 0.1, 0.42), "TopVia2": (0.9, 1.06, 0.5, 0.5)}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_core")
layer = {name: layout.layer(*gds) for name, gds in LAYERS.items()}


def grid(v):
    return round(v / 0.005) * 0.005


def rect(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.DBox(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1))))


def pcell(name, x, y, rotation=0, **params):
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, grid(x), grid(y))))
    return cell


def cuts(name, x0, y0, x1, y1):
    size, space, below, above = CUTS[name]
    edge = max(below, above)
    x0, y0, x1, y1 = x0 + edge, y0 + edge, x1 - edge, y1 - edge
    columns = int((x1 - x0 + space) // (size + space))
    rows = int((y1 - y0 + space) // (size + space))
    assert columns > 0 and rows > 0, f"no room for {name} at ({x0:.2f}, {y0:.2f})"
    xs = grid((x0 + x1 - columns * (size + space) + space) / 2)
    ys = grid((y0 + y1 - rows * (size + space) + space) / 2)
    for i in range(columns):
        for j in range(rows):
            rect(name, xs + i * (size + space), ys + j * (size + space),
                 xs + i * (size + space) + size, ys + j * (size + space) + size)
    return columns * rows


def stack(x0, y0, x1, y1, low, high):
    counts = {}
    for name in STACK[STACK.index(low):STACK.index(high) + 1]:
        if name in CUTS:
            counts[name] = cuts(name, x0, y0, x1, y1)
        else:
            rect(name, x0, y0, x1, y1)
    return counts


# device rows
# Each row has a band of Metal3 tracks below (sources, taps) and above (drains,
# gates, resistor tops). Metal2 stubs drop from every stripe or terminal to the
# track of its net. Most tracks run east to their net's Metal4 trunk, but the
# loop nets stay local: their tracks end at a Metal4 riser of their own inside
# the device rows, which joins the rows where the net has devices.
TRACK_SPACE = 0.5
RISERS = {"IN": 50.0, "a": 36.5, "GSH": 42.0, "x": 62.0, "t3": 40.0, "t5": 52.0, "GPR": 13.1}
RISER_WIDTH = {"t3": 2.0, "t5": 1.2}
# room kept beside a loop net's tracks, against coupling from its neighbours
CLEAR = {"IN": 1.5, "a": 1.5, "GSH": 1.5, "x": 1.5, "t5": 1.5, "GPR": 1.0}
tracks = []
trunk_reach = {}


def reach(net, y):
    low, high = trunk_reach.get(net, (y, y))
    trunk_reach[net] = (min(low, y), max(high, y))


def band(nets, y, lead=0.0):
    placed, previous = {}, None
    for net in nets:
        if previous:
            y += max(TRACK_SPACE, CLEAR.get(net, 0.0), CLEAR.get(previous, 0.0))
        elif lead:
            y += max(lead, CLEAR.get(net, 0.0))
        width = WIDE.get(net, 0.6)
        placed[net] = y + width / 2
        y += width
        previous = net
    return placed, y + TRACK_SPACE if nets else y


class Row:
    def __init__(self, y, below, above):
        self.below, self.above = below, above
        self.y_below, y_track = band(below, y)
        self.y = y_track + 1.2
        self.x = 2.0
        self.tap_x = -100.0
        self.stubs = []
        self.height = 0

    def up(self, net, x, y):
        if net:
            self.stubs.append((net, x, y, True))

    def down(self, net, x, y):
        if net:
            self.stubs.append((net, x, y, False))

    def finish(self):
        y_above, y_track = band([n for n in self.above if any(n == m and up for m, _, _, up in self.stubs)],
                                self.y + self.height, lead=1.0)
        for net, x, y, upward in self.stubs:
            y_net = y_above[net] if upward else self.y_below[net]
            rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            if upward:
                rect("Metal2", x - 0.1, y - 0.145, x + 0.1, y_net + 0.145)
            else:
                rect("Metal2", x - 0.1, y + 0.145, x + 0.1, y_net - 0.145)
            rect("Via2", x - 0.095, y_net - 0.095, x + 0.095, y_net + 0.095)
        for band_nets, upward in ((self.y_below, False), (y_above, True)):
            for net, y_net in band_nets.items():
                xs = [x for n, x, _, up in self.stubs if n == net and up == upward]
                if xs:
                    tracks.append((net, min(xs) - 0.3, max(xs) + 0.3, y_net))
        return y_track


# latch-up: every diffusion within 20 um of a tie
TAP_REACH = 20.0


def mos(row, kind, size, nets, join_source=False, parts=1):
    width, length, fingers = size
    if parts > 1:
        # parallel parts with well ties between them
        for _ in range(parts):
            mos(row, kind, (width / parts, length, fingers // parts), nets)
        return
    if not join_source and row.x - row.tap_x > 3.0 and row.x + fingers * (length + 0.38) - row.tap_x > TAP_REACH:
        tap(row, "ntap1" if kind == "pmos" else "ptap1", "VDD" if kind == "pmos" else "VSS")
    drains, gate, source = nets
    if isinstance(drains, str) or drains is None:
        drains = [drains] * ((fingers + 1) // 2)
    finger = width / fingers
    pitch = length + 0.38
    x, y = row.x, row.y
    pcell(kind, x, y, w=f"{round(width, 4):g}u", l=f"{length:g}u", ng=fingers)

    # gates joined by a poly bar above the active, contacted along its length
    gate_end = x + 0.34 + (fingers - 1) * pitch + length
    rect("GatPoly", x - 0.3, y + finger + 0.12, gate_end, y + finger + 0.52)
    for k in range(int((gate_end - 0.07 - 0.16 - (x - 0.23)) // 0.34) + 1):
        rect("Cont", x - 0.23 + 0.34 * k, y + finger + 0.24, x - 0.07 + 0.34 * k, y + finger + 0.40)
    rect("Metal1", x - 1.0, y + finger + 0.19, gate_end, y + finger + 0.45)
    row.up(gate, x - 0.75, y + finger + 0.32)

    # drains up from the top of their stripes, sources down to a Metal1 bar
    for i in range(fingers + 1):
        center = x + 0.15 + i * pitch
        if i % 2:
            rect("Metal1", center - 0.145, y + finger - 0.345, center + 0.145, y + finger - 0.055)
            row.up(drains[i // 2], center, y + finger - 0.2)
        else:
            rect("Metal1", center - 0.08, y - 0.25, center + 0.08, y)
            if not join_source:
                row.down(source, center, y - 0.55)
    rect("Metal1", x, y - 0.85, x + 0.3 + fingers * pitch, y - 0.25)
    row.height = max(row.height, finger + 0.45)
    row.x = x + fingers * pitch + 0.3 + 1.6
    return x, x + fingers * pitch + 0.3


def tap(row, kind, net):
    x, y = row.x, row.y
    pcell(kind, x, y, w="1u", l="1u")
    rect("Metal1", x + 0.355, y - 0.55 - 0.145, x + 0.645, y + 0.5)
    row.down(net, x + 0.5, y - 0.55)
    row.height = max(row.height, 1.0)
    row.tap_x = x
    row.x = x + 1.0 + 1.6


# LU.b reads "each part of" the N+ active: a device longer than twice the reach
# cannot be covered from taps at its ends, so its row gets a contacted p+ tie
# along the whole of it, under the row's VSS track. The tie is strapped to the
# track at every VSS stub that crosses it (a Via1 under the stub's Via2) and by
# a Metal2 pad of its own where no stub crosses for more than TIE_STRAP um.
TIE_STRAP = 5.0


def tie_strip(row, x0, x1):
    y_vss = row.y_below["VSS"]
    assert min(row.y_below.values()) == y_vss, "the tie runs under the lowest track, where no other net's stub ends"
    pcell("ptap1", x0, y_vss - 0.3, w=f"{grid(x1 - x0):.3f}u", l="0.6u")
    rect("Metal1", x0 + 0.16, y_vss - 0.2, x1 - 0.16, y_vss + 0.2)
    stubs = sorted(x for net, x, _, up in row.stubs if net == "VSS" and not up and x0 + 0.5 < x < x1 - 0.5)
    straps = list(stubs)
    for left, right in zip([x0] + stubs, stubs + [x1]):
        count = int((right - left) // TIE_STRAP)
        straps += [left + (right - left) * (k + 1) / (count + 1) for k in range(count)]
    for x in straps:
        rect("Via1", x - 0.095, y_vss - 0.095, x + 0.095, y_vss + 0.095)
        if x not in stubs:
            rect("Metal2", x - 0.2, y_vss - 0.2, x + 0.2, y_vss + 0.2)
            rect("Via2", x - 0.095, y_vss - 0.095, x + 0.095, y_vss + 0.095)


def res(row, size, nets, turned=False):
    width, length = size
    upper, lower = nets
    x, y = row.x, row.y
    if turned:
        pcell("rppd", x + length, y, rotation=1, w=f"{width:g}u", l=f"{length:g}u", b=0)
        row.up(upper, x - 0.28, y + width / 2)
        row.down(lower, x + length + 0.28, y + width / 2)
        row.height = max(row.height, width)
        row.x = x + length + 2.2
        return
    cell = pcell("rppd", x, y, w=f"{width:g}u", l=f"{length:g}u", b=0)
    # the PCell draws no bar shorter than 0.5 um, so the terminals are read back
    pins = sorted(shape.dbbox().center().y for shape in cell.shapes(layout.layer(8, 2)).each())
    count = max(1, int((width - 0.33) // 1.0) + 1)
    for k in range(count):
        center = x + width / 2 + (k - (count - 1) / 2) * 1.0
        row.up(upper, center, y + pins[-1])
        row.down(lower, center, y + pins[0])
    row.height = max(row.height, pins[-1] + 0.15)
    row.x = x + width + 1.4
    return cell.dbbox().moved(grid(x), grid(y))


def interleave(counts):
    left = dict(counts)
    order = []
    while any(left.values()):
        for name in counts:
            if left[name]:
                order.append(name)
                left[name] -= 1
    return order


def share(major, minor, counts):
    # spread the minor units evenly and symmetrically among the major ones
    total, step = sum(counts), (counts[1] + 1) / (sum(counts) + 1)
    return [minor if math.floor((i + 1) * step) > math.floor(i * step) else major for i in range(total)]


# ground band along the IN edge, RF above it, M1 on RF
BAND_TOP = 12.0
# RF sits at the east end of the device rows, next to its bypass caps
X_RF = 54.0
x_rf, y_rf = X_RF, 13.5
pcell("rppd", x_rf, y_rf, w=f"{RF[0]:g}u", l=f"{RF[1]:g}u", b=0)
ground = (x_rf + 0.02, y_rf - 3.4, x_rf + RF[0] - 0.02, y_rf - 0.13)
rect("Metal1", *ground)
ground_cuts = stack(ground[0], ground[1], ground[2], y_rf - 0.5, "Metal2", "TopMetal2")
ground_cuts.update({"Via1": cuts("Via1", ground[0], ground[1], ground[2], y_rf - 0.5)})
# a contacted p+ tie under the ground band, so that all of M1 lies well inside
# the tie reach and not only within it from the taps of the row above
pcell("ptap1", x_rf + 0.5, ground[1] + 0.3, w=f"{RF[0] - 1.0:g}u", l="0.6u")

# M1's source bar lands 3 um above RF's terminal, the S plate fills the gap
m1_row = Row(y_rf + RF[1] + 0.43 + 3.0 - 0.35, [], ["d1", "IN"])
m1_row.x = x_rf + (RF[0] - (M1[2] * (M1[1] + 0.38) + 0.3)) / 2
m1_x0, m1_x1 = mos(m1_row, "nmos", M1, ("d1", "IN", "s"), join_source=True)
s_plate = (x_rf + 0.02, y_rf + RF[1] + 0.13, x_rf + RF[0] - 0.02, m1_row.y - 0.5)
rect("Metal1", *s_plate)
stack(s_plate[0], s_plate[1] + 0.35, s_plate[2], s_plate[3], "Metal1", "TopMetal1")
y = m1_row.finish() + 1.0

# input branch, bleed and m12 reference
# substrate ties go on along the row, over the whole of M1
row = Row(y, ["VSS", "d1", "r12"], ["a", "VCAS", "bleed", "VBN", "p12", "VREF"])
row.x = x_rf
tap(row, "ptap1", "VSS")
mos(row, "nmos", M2, ("a", "VCAS", "d1"))
mos(row, "nmos", MBN, ("bleed", "VBN", "VSS"))
mos(row, "nmos", M12C, ("p12", "VREF", "r12"))
while row.x < x_rf + RF[0]:
    tap(row, "ptap1", "VSS")
    row.x += 12.0
y = row.finish() + 1.0

# rd1 and rd2 from one row of unit bars, dummies at the ends, then the small resistors
# RLS stands between the risers of A and GSH, and CD1 stands north of the unit bars
row = Row(y, ["VSS", "IN", "VG1", "a", "src9", "src10", "src12", "src12d", "VDDO", "snub"],
          ["VSS", "x", "GSH", "VDD", "OUT"])
row.x = (RISERS["a"] + RISERS["GSH"] - RLS[0]) / 2
res(row, RLS, ("GSH", "a"))
rd_bars = [("dummy", res(row, RD_UNIT, ("VSS", "VSS")))]
for unit in share("RD2", "RD1", (RD2_UNITS, RD1_UNITS)):
    rd_bars.append((unit, res(row, RD_UNIT, ("x", "IN" if unit == "RD1" else "VG1"))))
rd_bars.append(("dummy", res(row, RD_UNIT, ("VSS", "VSS"))))
rd_box = rd_bars[0][1] + rd_bars[-1][1]
res(row, RS9, ("VDD", "src9"))
res(row, RS10, ("VDD", "src10"))
res(row, RS12, ("VDD", "src12"))
res(row, RS12D, ("VDD", "src12d"))
res(row, RO, ("OUT", "VDDO"))
res(row, RSN, ("OUT", "snub"))
y = row.finish() + 1.0

# RA's lower end lands on the riser of A
row = Row(y, ["a", "g12"], ["VDD", "p12"])
row.x = RISERS["a"] - RA[1] - 0.7
res(row, RA, ("VDD", "a"), turned=True)
res(row, R12F, ("p12", "g12"), turned=True)
y = row.finish() + 2.0

# pmos sources in one well
# M9 and M13 stand by the risers of A and GSH, M12 by the riser of X
row = Row(y, ["VDD", "src9", "src10", "d5", "src12", "src12d"],
          ["a", "VBP", "GSH", "bleed", "d5", "s", "VSS", "x", "g12", "p12"])
well_x0 = row.x - 0.6
tap(row, "ntap1", "VDD")
mos(row, "pmos", M9, ("a", "VBP", "src9"))
mos(row, "pmos", M13, ("GSH", "bleed", "VDD"))
mos(row, "pmos", MBD, ("bleed", "bleed", "VDD"))
mos(row, "pmos", M12, ("x", "g12", "src12"))
mos(row, "pmos", M12D, ("p12", "p12", "src12d"))
mos(row, "pmos", M10, ("d5", "VBP", "src10"))
mos(row, "pmos", M11, ("s", "VSS", "d5"), parts=2)
tap(row, "ntap1", "VDD")
rect("NWell", well_x0, row.y - 1.0, row.x - 1.0, row.y + max(M9[0] / M9[2], 1.0) + 0.6)
y = row.finish() + 2.0

# tails: M7, M8 and the M12N reference share one gate, two fingers per drain stripe;
# each row mirrors about the array's centre and the reference sits in the middle
units = {"t3": M7[2] // 2, "t5": M8[2] // 2}
assert units["t3"] % 2 == 0 and units["t5"] % 2 == 0 and M12N[2] == 2
half_one = share("t3", "t5", (units["t3"] // 4, units["t5"] // 4))
half_two = share("t3", "t5", (units["t3"] // 2 - units["t3"] // 4, units["t5"] // 2 - units["t5"] // 4))
tail_rows = [half_one + ["r12"] + half_one[::-1], half_two + half_two[::-1]]
tail_finger = M7[0] / M7[2]
assert M8[0] / M8[2] == tail_finger == M12N[0] / M12N[2] and M7[1] == M8[1] == M12N[1]
for drains in tail_rows:
    row = Row(y, ["VSS"], ["t5", "t3", "VSS", "r12", "VBN"])
    x_tie = row.x
    tap(row, "ptap1", "VSS")
    mos(row, "nmos", (2 * tail_finger, M7[1], 2), ("VSS", "VSS", "VSS"))
    row.x += max(0.0, (len(tail_rows[1]) - len(drains)) * (M7[1] + 0.38))
    mos(row, "nmos", (2 * len(drains) * tail_finger, M7[1], 2 * len(drains)), (drains, "VBN", "VSS"))
    mos(row, "nmos", (2 * tail_finger, M7[1], 2), ("VSS", "VSS", "VSS"))
    tap(row, "ptap1", "VSS")
    tie_strip(row, x_tie, row.x - 1.6)
    y = row.finish() + 1.0

# output and replica pairs: one common-centroid row of equal units, dummies at both ends
unit = M5[2] // 2
assert len({size[0] / size[2] for size in (M3, M4, M5, M6)}) == 1 and len({size[1] for size in (M3, M4, M5, M6)}) == 1
assert all(size[2] % unit == 0 for size in (M3, M4, M5, M6))
pair_nets = {"M3": ("b", "GPR", "t3"), "M4": ("d4", "VREF", "t3"), "M5": ("d5", "GPR", "t5"), "M6": ("x", "VREF", "t5")}
half = interleave({"M3": M3[2] // unit // 2, "M4": M4[2] // unit // 2, "M5": M5[2] // unit // 2, "M6": M6[2] // unit // 2})
row = Row(y, ["t5", "t3", "VSS"], ["VSS", "b", "d4", "d5", "x", "GPR", "VREF"])
tap(row, "ptap1", "VSS")
mos(row, "nmos", (M5[0] / M5[2] * unit, M5[1], unit), ("VSS", "VSS", "VSS"))
for name in half + half[::-1]:
    mos(row, "nmos", (M5[0] / M5[2] * unit, M5[1], unit), pair_nets[name])
mos(row, "nmos", (M5[0] / M5[2] * unit, M5[1], unit), ("VSS", "VSS", "VSS"))
tap(row, "ptap1", "VSS")
y = row.finish() + 1.0

# cascodes at the OUT edge
row = Row(y, ["VSS", "b", "d4"], ["OUT", "VDDO", "VDD"])
x_tie = row.x
tap(row, "ptap1", "VSS")
mos(row, "nmos", M3C, ("OUT", "VDD", "b"))
mos(row, "nmos", M4C, ("VDDO", "VDD", "d4"))
tap(row, "ptap1", "VSS")
tie_strip(row, x_tie, row.x - 1.6)
y_top = row.finish()

# loop capacitors among the devices
# CLS fills the free strip west of M1, M2 and the RD row, CD1 stands north of the RD unit bars.
# The bottom plate reaches its net's riser on Metal5, the top plate on TopMetal2.
riser_points = {net: [] for net in RISERS}


def plate(size, x, y, upper, lower, y_upper, y_lower):
    width, length = size
    cell = pcell("cmim", x, y, w=f"{width:g}u", l=f"{length:g}u")
    if lower:
        xr = RISERS[lower]
        if x <= xr <= x + width:
            rect("Metal5", xr - 0.6, y_lower - 1.0, xr + 0.6, y - 0.3)
        else:
            rect("Metal5", x + width, y_lower - 1.0, xr + 0.6, y_lower + 1.0)
        cuts("Via4", xr - 0.4, y_lower - 1.0, xr + 0.4, y_lower + 1.0)
        riser_points[lower].append(y_lower)
    xr = RISERS[upper]
    assert xr > x + width + 2.0, f"the top plate of the cap at {x:.1f} reaches east only"
    cuts("TopVia2", x + width - 8.0, y_upper - 1.2, x + width - 0.5, y_upper + 1.2)
    rect("TopMetal2", x + width - 8.0, y_upper - 1.2, xr + 1.2, y_upper + 1.2)
    stack(xr - 1.2, y_upper - 1.2, xr + 1.2, y_upper + 1.2, "Metal4", "TopMetal2")
    riser_points[upper].append(y_upper)
    return cell.dbbox().moved(grid(x), grid(y))


plate(CLS, 2.0, BAND_TOP + 2.0, "GSH", "a", BAND_TOP + 2.0 + CLS[1] - 4.0, BAND_TOP + 6.0)

# CD1 is kept off the RD bars, because the metal above a bar shifts its value.
# Its bottom plate keeps 2 um from the bar heads, and TopMetal1 space to the
# stack on the riser of X sets how far east it stands.
x_cd1, y_cd1 = RISERS["x"] - 3.0 - CD1[0], rd_box.top + 2.6
cd1 = plate(CD1, x_cd1, y_cd1, "x", "IN", y_cd1 + CD1[1] / 2, y_cd1 + 1.0)
offset = cd1.center() - rd_box.center()
print(f"CD1 centre from the RD array centre: {offset.x:+.2f} um east, {offset.y:+.2f} um north")
cover = {}
for name in ("RD1", "RD2"):
    bars = [bar for unit, bar in rd_bars if unit == name]
    cover[name] = sum((bar & cd1).area() for bar in bars) / sum(bar.area() for bar in bars)
print(f"CD1 over the RD bars: {100 * cover['RD1']:.1f}% of RD1, {100 * cover['RD2']:.1f}% of RD2")
assert abs(cover["RD1"] - cover["RD2"]) < 1e-3

# input snubber west of the riser of IN
# RISN's VSS end stacks up into the ground band, its other end into CISN's bottom plate.
x_cisn = RISERS["IN"] - CISN[0] - 3.0
x_risn, y_risn = x_cisn + (CISN[0] - RISN[0]) / 2, BAND_TOP + 1.6
cell = pcell("rppd", x_risn, y_risn, w=f"{RISN[0]:g}u", l=f"{RISN[1]:g}u", b=0)
pins = sorted(shape.dbbox().center().y + y_risn for shape in cell.shapes(layout.layer(8, 2)).each())
stack(x_risn - 0.2, BAND_TOP - 2.0, x_risn + RISN[0] + 0.2, BAND_TOP + 0.6, "Metal1", "TopMetal2")
rect("Metal1", x_risn + 0.02, BAND_TOP + 0.6, x_risn + RISN[0] - 0.02, pins[0] + 0.15)
y_isn = pins[-1] + 1.2
stack(x_risn + 0.02, pins[-1] - 0.15, x_risn + RISN[0] - 0.02, y_isn, "Metal1", "Metal5")
y_cisn = y_isn + 0.4
plate(CISN, x_cisn, y_cisn, "IN", None, y_cisn + CISN[1] / 2, None)

# trunks: one vertical Metal4 line a net, east of the devices
x_trunk = x_trunk0 = top.dbbox().right + 3.0
assert x_trunk - 3.0 - (x_rf + RF[0]) < 3.0, f"move RF east, the device rows end at {x_trunk - 3.0:.1f} um"
nets = sorted(({net for net, _, _, _ in tracks} | set(PORTS) | {"s"}) - set(RISERS),
              key=lambda n: (n not in PORTS, n))
trunk = {}
for net in nets:
    width = WIDE.get(net, 1.0)
    trunk[net] = (x_trunk + width / 2, width)
    x_trunk += width + 0.8
x_channel_end = x_trunk + 2.0

for net, x0, x1, y_net in tracks:
    track = WIDE.get(net, 0.6)
    if net in RISERS:
        xr, width = RISERS[net], RISER_WIDTH.get(net, 0.8)
        rect("Metal3", min(x0, xr - width / 2), y_net - track / 2, max(x1, xr + width / 2), y_net + track / 2)
        cuts("Via3", xr - width / 2, y_net - track / 2, xr + width / 2, y_net + track / 2)
        riser_points[net].append(y_net)
        continue
    xc, width = trunk[net]
    rect("Metal3", x0, y_net - track / 2, xc + width / 2, y_net + track / 2)
    cuts("Via3", xc - width / 2, y_net - track / 2, xc + width / 2, y_net + track / 2)
    reach(net, y_net)

for net, points in riser_points.items():
    xr, width = RISERS[net], RISER_WIDTH.get(net, 0.8)
    rect("Metal4", xr - width / 2, min(points) - 1.0, xr + width / 2, max(points) + 1.0)


def land(net, y_strap, high="TopMetal2"):
    xc, width = trunk[net]
    rect("Metal4", xc - width / 2, y_strap - 1.0, xc + width / 2, y_strap + 1.0)
    cuts("Via4", xc - width / 2, y_strap - 0.5, xc + width / 2, y_strap + 0.5)
    rect("Metal5", xc - max(width / 2, 0.5), y_strap - 0.5, xc + max(width / 2, 0.5), y_strap + 0.5)
    rect("TopVia1", xc - 0.21, y_strap - 0.21, xc + 0.21, y_strap + 0.21)
    rect("TopMetal1", xc - 1.0, y_strap - 1.0, xc + 1.0, y_strap + 1.0)
    if high == "TopMetal2":
        rect("TopVia2", xc - 0.45, y_strap - 0.45, xc + 0.45, y_strap + 0.45)
    reach(net, y_strap)
    return xc - 1.2


# capacitors east of the trunks
# S on TopMetal1 joins M1's sources and RF to the top plates of the CRF row over
# the trunks, whose bottom plates drop into the ground band. Every other plate
# reaches its trunk through a TopMetal2 strap at a height of its own in its row.
CAP_GAP = 6.0
s_band = (s_plate[0], s_plate[1] + 0.35, 0, s_plate[3])
land("s", (s_band[1] + s_band[3]) / 2, high="TopMetal1")
land("VSS", BAND_TOP / 2)
x_cap = x_channel_end + 4.0
y_cap = BAND_TOP + 0.5
cap_rows = [
    [("CRF1", CRF1, "s", "VSS"), ("CRF2", CRF2, "s", "VSS"), ("CRF3", CRF3, "s", "VSS"), ("CRF4", CRF4, "s", "VSS")],
    [("CG1A", CG1A, "VG1", "VSS"), ("CG1B", CG1B, "VG1", "VSS"), ("CREF", CREF, "VREF", "VSS"),
     ("CBL", CBL, "bleed", "VDD"), ("CSN", CSN, "snub", "VDDO")],
    [("C12F", C12F, "g12", "VDD"), ("CCAS", CCAS, "VCAS", "VSS"), ("CBP", CBP, "VBP", "VDD"), ("CBN", CBN, "VBN", "VSS")],
]
SLOT = 5.0
straps = []
x_end = x_cap
for number, caps in enumerate(cap_rows):
    x = x_cap
    slot = y_cap + 3.0
    y_row_top = y_cap
    for name, (width, length), upper, lower in caps:
        # a small cap is raised so that both of its straps cross its own plates
        y = y_cap if number == 0 else max(y_cap, slot + SLOT + 1.5 - length)
        pcell("cmim", x, y, w=f"{width:g}u", l=f"{length:g}u")
        if upper != "s":
            straps.append((upper, slot, x + min(width, 12.0) - 0.5))
            cuts("TopVia2", x + 0.5, slot - 1.2, x + min(width, 12.0) - 0.5, slot + 1.2)
            slot += SLOT
        if number == 0:
            # bottom plate into the ground band below
            rect("Metal5", x + 2.0, y - 4.5, x + width - 2.0, y - 0.6)
            rect("TopMetal1", x + 2.0, y - 4.5, x + width - 2.0, y - 2.2)
            cuts("TopVia1", x + 2.0, y - 4.5, x + width - 2.0, y - 2.2)
            cuts("TopVia2", x + 2.0, y - 4.5, x + width - 2.0, y - 2.2)
        else:
            rect("Metal5", x - 3.9, slot - 1.2, x - 0.6, slot + 1.2)
            rect("TopMetal1", x - 3.9, slot - 1.2, x - 1.8, slot + 1.2)
            cuts("TopVia1", x - 3.9, slot - 1.2, x - 1.8, slot + 1.2)
            cuts("TopVia2", x - 3.9, slot - 1.2, x - 1.8, slot + 1.2)
            straps.append((lower, slot, x - 1.8))
            slot += SLOT
        x += width + CAP_GAP
        y_row_top = max(y_row_top, y + length)
    x_end = max(x_end, x)
    y_cap = y_row_top + CAP_GAP

for net, y_strap, x1 in straps:
    rect("TopMetal2", land(net, y_strap), y_strap - 1.2, x1, y_strap + 1.2)
rect("TopMetal2", 0, 0, x_end, BAND_TOP)
rect("TopMetal1", s_band[0], s_band[1], x_cap, s_band[3])
# kept under the 30 um that TopMetal1 may be wide without slits
rect("TopMetal1", x_trunk0, s_band[1], x_cap + sum(size[0] + CAP_GAP for _, size, _, _ in cap_rows[0]) - CAP_GAP,
     s_band[1] + 28.0)

for net, (low, high) in trunk_reach.items():
    xc, width = trunk[net]
    rect("Metal4", xc - width / 2, low - 1.0, xc + width / 2, max(high + 1.0, y_top) if net in PORTS else high + 1.0)

# port labels on the trunks and risers, VSS on the ground band
# IN at the input edge, the others at the output edge or the riser's end
for net in PORTS:
    if net == "VSS":
        top.shapes(layout.layer(134, 25)).insert(db.DText("VSS", db.DTrans(db.DVector(x_rf + 10.0, BAND_TOP / 2))))
    elif net in RISERS:
        points = riser_points[net]
        y_label = min(points) if net == "IN" else max(points)
        top.shapes(layout.layer(50, 25)).insert(db.DText(net, db.DTrans(db.DVector(RISERS[net], y_label))))
    else:
        xc, _ = trunk[net]
        top.shapes(layout.layer(50, 25)).insert(db.DText(net, db.DTrans(db.DVector(xc, y_top))))

# series metal of RF
# S reaches RF through the Metal1 plate between M1's source bar and RF's contact
# row, with the S plate on TopMetal1 in parallel and not counted. RF's ground
# end spreads into a full via stack, and the TopMetal2 band carries the current
# from the stack to the core's south edge. Metal2 to TopMetal1 only stack there.
y_stack = (ground[1] + y_rf - 0.5) / 2
path = [
    ("Metal1", "S plate", (m1_row.y - 0.85) - (y_rf + RF[1] + 0.28), m1_x1 - m1_x0),
    ("Metal1", "ground plate", (y_rf - 0.28) - y_stack, RF[0]),
    ("TopMetal2", "ground band", y_stack, RF[0]),
]
ohms = 0.0
print("RF series metal:")
for name, piece, run, across in path:
    ohms += SHEET[name] * run / across
    print(f"  {name} {piece}: {run / across:.4f} squares, {1000 * SHEET[name] * run / across:.2f} mohm")
for name in STACK:
    if name in ground_cuts:
        ohms += CUT_OHMS[name] / ground_cuts[name]
        print(f"  {name}: {ground_cuts[name]} cuts in parallel, {1000 * CUT_OHMS[name] / ground_cuts[name]:.2f} mohm")
print(f"  total {1000 * ohms:.1f} mohm, at most 200 mohm allowed")
assert ohms < 0.2

box = top.dbbox()
print(f"lna_core {box.width():.1f} by {box.height():.1f} um, {box.width() * box.height():.0f} um2")
os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/lna_core.gds")
