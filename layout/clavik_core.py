import os
import pya

out_path = os.environ.get("CLAVIK_GDS", "build/gds/clavik_core.gds")
kit_gds = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("clavik_core")

L = {name: ly.layer(num, dt) for name, (num, dt) in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "tgo": (44, 0), "m3pin": (30, 2), "m4pin": (50, 2)}.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(layer, x1, x2, y, width=0.3):
    box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(layer, x, y1, y2, width=0.3):
    box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


# pads are long enough for the minimum metal area of 0.144 um2
def via(lower, cut, upper, x, y):
    box(lower, x - 0.26, y - 0.145, x + 0.26, y + 0.145)
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(upper, x - 0.26, y - 0.145, x + 0.26, y + 0.145)


STACK = [("m1", "via1", "m2"), ("m2", "via2", "m3"), ("m3", "via3", "m4"), ("m4", "via4", "m5")]
ORDER = ["m1", "m2", "m3", "m4", "m5"]
trunk_span = {}


def to_trunk(net, x, y):
    hwire("m3", x, trunk_x[net], y)
    stack(trunk_x[net], y, "m3", "m4")
    low, high = trunk_span.get(net, (y, y))
    trunk_span[net] = (min(low, y), max(high, y))


def stack(x, y, lower, upper):
    for low, cut, up in STACK[ORDER.index(lower):ORDER.index(upper)]:
        via(low, cut, up, x, y)


def label(layer, text, x, y):
    box(layer, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    top.shapes(L[layer]).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


def place(cell, x, y, rot=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rot, False, pya.DVector(x, y))))


def pcell(name, **params):
    return ly.create_cell(name, "SG13_dev", params)


# net names of the schematic: half p takes a=ap o=op y=i2p x=i3p, half n the n names
def nets(half):
    s = half.lower()
    return {"a": "a" + s, "c2": "c2" + s, "c3": "c3" + s, "c4": "c4" + s, "x": "i3" + s, "y": "i2" + s,
            "y2": "y2" + s, "o": "o" + s}


UNIT = {}
for half in "PN":
    n = nets(half)
    UNIT["1" + half] = (n["a"], n["a"], "rail")
    UNIT["2" + half] = (n["c2"], n["a"], n["x"])
    UNIT["3" + half] = (n["c3"], n["y2"], n["x"])
    UNIT["4" + half] = (n["c4"], n["y2"], "rail")
UNIT["R"] = ("rail", "rail", "vss")

# common-centroid array, collector/base/emitter nets per unit
OUTER = ["R", "1P", "4N", "1N", "4P", "4P", "1N", "4N", "1P", "R"]
INNER = ["R", "2P", "3N", "2N", "3P", "3P", "2N", "3N", "2P", "R"]
ROWS = [OUTER, INNER, INNER, OUTER]
FLIP = [False, True, False, True]
PITCH_X = 6.7
TRACK = 0.8

# trunks on metal4, rail leftmost so the capacitor feed crosses no other trunk
# each q3 collector is flanked by nets of its own half, with vdd between the halves. charge coupled into c3
# goes through q3 into x, and from the other half it arrives scaled by the ratio of the half currents,
# so the cutoff moved with any imbalance of the input
TRUNKS = ["rail", "vss", "ap", "an", "c2p", "c3p", "c4p", "vdd", "c4n", "c3n", "c2n", "y2p", "y2n",
          "i2p", "i2n", "op", "on", "ibc"]

# vertical plan of the hbt array, the x tracks at the centre
# the x tracks keep an empty slot to their neighbours to hold their sidewall capacitance down
row_y = [-22.69, -7.53, 7.53, 22.69]
channel_y = {"bot": -26.02 - 0.5 - 2.4, "ch01": -15.11, "ch12": 0.0, "ch23": 15.11, "top": 26.02 + 0.5 + 2.4}
CH12_ORDER = ["i3p", None, "vss", "y2p", "ap", "an", "y2n", "rail", None, "i3n"]

kit = pya.Layout()
kit.read(kit_gds)
npn = ly.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))

array_x0 = 0.0
pins = {}
for r, row in enumerate(ROWS):
    s = -1 if FLIP[r] else 1
    for c, kind in enumerate(row):
        xc = array_x0 + c * PITCH_X
        yc = row_y[r]
        place(npn, xc, yc, 2 if FLIP[r] else 0)
        col, base, emit = UNIT[kind]

        # pads that take collector and base to metal2
        box("m1", xc + s * 0.85, yc + s * 0.985, xc + s * 1.6, yc + s * 1.275)
        box("m1", xc - s * 0.85, yc - s * 0.995, xc - s * 1.6, yc - s * 1.285)
        via("m1", "via1", "m2", xc + s * 1.4, yc + s * 1.13)
        via("m1", "via1", "m2", xc - s * 1.4, yc - s * 1.14)

        # collector goes to the channel on its side, base and emitter to the other
        up = "ch01" if r < 2 else "ch23"
        down = {0: "bot", 1: "ch12", 2: "ch12", 3: "top"}[r]
        pins.setdefault(up, []).append((col, xc + s * 1.4, yc + s * 1.13))
        pins.setdefault(down, []).append((base, xc - s * 1.4, yc - s * 1.14))
        pins.setdefault(down, []).append((emit, xc, yc))

array_right = array_x0 + 9 * PITCH_X + 3.5
trunk_x0 = array_right + 4.0
trunk_x = {net: trunk_x0 + k * 1.2 for k, net in enumerate(TRUNKS)}
mos_x0 = trunk_x0 + len(TRUNKS) * 1.2 + 4.0

track_y = {}
for ch, plist in pins.items():
    names = sorted({p[0] for p in plist}, key=lambda n: TRUNKS.index(n) if n in TRUNKS else 99)
    if ch == "ch12":
        names = CH12_ORDER
    for k, net in enumerate(names):
        if net is None:
            continue
        track_y[(ch, net)] = channel_y[ch] + (k - (len(names) - 1) / 2) * TRACK

for ch, plist in pins.items():
    for net, x, y in plist:
        ty = track_y[(ch, net)]
        vwire("m2", x, y, ty)
        via("m2", "via2", "m3", x, ty)
    for (channel, net), ty in track_y.items():
        if channel != ch:
            continue
        xs = [x for n2, x, _ in plist if n2 == net]
        if net in trunk_x:
            to_trunk(net, min(xs), ty)
        else:
            hwire("m3", min(xs), max(xs), ty)

# capacitor units, each half two of 102.6 x 48.2 um (14.84 pF), cross-coupled a b / b a;
# two large units keep the top-plate perimeter, and its fringe on x, short
CAP_W = 102.6
CAP_H = 48.2
CAP_PITCH = CAP_W + 8.0
CAP_GAP = 6.0
cap_x0 = array_x0 - 8.0 - 2 * CAP_PITCH
cap_unit = pcell("cmim", w="102.6u", l="48.2u")
cap_pattern = [["i3p", "i3n"], ["i3n", "i3p"]]
x_tab_min = {}
for r in range(2):
    y0 = -CAP_GAP - CAP_H if r == 0 else CAP_GAP
    for c in range(2):
        x0 = cap_x0 + c * CAP_PITCH
        place(cap_unit, x0, y0)
        net = cap_pattern[r][c]
        tx = x0 + CAP_W / 2 + (20.0 if r == 0 else 30.0)
        ty = track_y[("ch12", net)]
        inner = y0 + CAP_H - 10.0 if r == 0 else y0 + 10.0
        edge = ty + 0.63 if r == 0 else ty - 0.63
        box("tm1", tx - 1.0, inner, tx + 1.0, edge)
        box("topvia1", tx - 0.21, ty - 0.21, tx + 0.21, ty + 0.21)
        box("m5", tx - 0.31, ty - 0.31, tx + 0.31, ty + 0.31)
        stack(tx, ty, "m3", "m5")
        x_tab_min[net] = min(x_tab_min.get(net, tx), tx)

    # bottom plates joined into one rail strip for the row
    box("m5", cap_x0 - 0.6, y0 - 0.6, cap_x0 + CAP_PITCH + CAP_W + 0.6, y0 + CAP_H + 0.6)
    rail_y = y0 + 8.0 if r == 0 else y0 + CAP_H - 8.0
    feed_x = cap_x0 + CAP_PITCH + CAP_W + 0.3
    stack(feed_x, rail_y, "m3", "m5")
    to_trunk("rail", feed_x, rail_y)

for net in ("i3p", "i3n"):
    ty = track_y[("ch12", net)]
    hwire("m3", x_tab_min[net], array_x0 + 9 * PITCH_X, ty)
    label("m3pin", net, x_tab_min[net], ty)


# mos devices from the kit's pcell, fingers joined by a poly bar on top
def mos(y0, w, l, ng, drain, gate, source):
    cell = pcell("nmosHV", w=f"{w * ng:.2f}u", l=f"{l:.2f}u", ng=ng)
    x0 = mos_x0
    place(cell, x0, y0)
    pitch = l + 0.38
    strips = [x0 + 0.15 + k * pitch for k in range(ng + 1)]
    gates = [x0 + 0.34 + k * pitch for k in range(ng)]
    top_y = y0 + w

    box("poly", gates[0], top_y + 0.18, gates[-1] + l, top_y + 0.62)
    box("tgo", x0 - 0.27, y0 - 0.52, strips[-1] + 0.35, top_y + 0.9)
    box("m1", gates[0], top_y + 0.25, gates[-1] + l, top_y + 0.55)
    for g in gates:
        cx = g + l / 2
        box("cont", cx - 0.08, top_y + 0.32, cx + 0.08, top_y + 0.48)

    wires = []
    for k, sx in enumerate(strips):
        if k % 2 == 0:
            via("m1", "via1", "m2", sx, y0 + 0.145)
        else:
            via("m1", "via1", "m2", sx, top_y - 0.145)
    hwire("m2", strips[0], strips[-1 if ng % 2 == 0 else -2], y0 + 0.145, 0.29)
    hwire("m2", strips[1], strips[-2 if ng % 2 == 0 else -1], top_y - 0.145, 0.29)
    via("m1", "via1", "m2", gates[0] + l / 2, top_y + 0.4)
    wires.append((source, strips[0], y0 + 0.145))
    wires.append((drain, strips[1], top_y - 0.145))
    wires.append((gate, gates[0] + l / 2, top_y + 0.4))

    # substrate tie below the device
    tap = pcell("ptap1", w="1u", l="1u")
    place(tap, x0 - 0.35, y0 - 2.0)
    via("m1", "via1", "m2", x0 + 0.15, y0 - 1.5)
    wires.append(("vss", x0 + 0.15, y0 - 1.5))

    for net, x, y in wires:
        stack(x, y, "m2", "m3")
        to_trunk(net, x, y)
    return top_y + 0.9 + 2.5


def ycap(y0, top_net, bottom_net):
    cell = pcell("cmim", w="8u", l="8u")
    x0 = mos_x0 + 3.0
    place(cell, x0, y0)
    tx, ty = x0 - 2.0, y0 + 4.0
    box("tm1", tx - 0.63, ty - 1.0, x0 + 3.0, ty + 1.0)
    box("topvia1", tx - 0.21, ty - 0.21, tx + 0.21, ty + 0.21)
    box("m5", tx - 0.31, ty - 0.31, tx + 0.31, ty + 0.31)
    stack(tx, ty, "m3", "m5")
    to_trunk(top_net, tx, ty)
    bx, by = x0 - 0.4, y0 - 0.4
    stack(bx, by, "m3", "m5")
    to_trunk(bottom_net, bx, by)
    return y0 + 8.6 + 2.5


def half_devices(y, half):
    n = nets(half)
    y = mos(y, 10.0, 0.5, 8, n["y"], n["y"], n["c3"])
    y = mos(y, 10.0, 0.5, 8, "vdd", n["y"], n["y2"])
    y = mos(y, 10.0, 0.5, 6, n["o"], n["y"], n["c4"])
    y = mos(y, 10.0, 0.5, 1, "vdd", n["y"], n["c2"])
    y = mos(y, 1.0, 4.0, 1, n["y2"], "ibc", "vss")
    y = ycap(y + 1.0, n["y"], "rail")
    return y


# half p above the array, half n and the shared follower bias below it
half_devices(33.0, "P")
bottom = half_devices(-123.0, "N")
mos(bottom, 1.0, 4.0, 1, "ibc", "ibc", "vss")

for net, (low, high) in trunk_span.items():
    vwire("m4", trunk_x[net], low, high, 0.4)
    if net in ("ap", "an", "op", "on", "i2p", "i2n", "ibc", "vdd", "vss"):
        label("m4pin", net, trunk_x[net], high)

os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
ly.write(out_path)
