# Layout of the TIA core
import os
import sys

import pya

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
sys.path.insert(0, KIT + "/python")
sys.path.insert(0, KIT + "/python/pycell4klayout-api/source/python")
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "tia_core.gds")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
          "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "PolyRes": (128, 0), "MIM": (36, 0)}
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("tia_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
wells = {}
mos_boxes = []
tracks = []


def nm(value):
    return int(round(value * 200)) * 5


def rect(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def label(net, metal, x, y):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 25)).insert(pya.Text(net, pya.Trans(pya.Point(nm(x), nm(y)))))


# PCells and their drawn sizes

def shapes(cell, name):
    boxes = [shape.dbbox() for shape in cell.each_shape(layout.layer(*LAYERS[name]))]
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


def near(a, b):
    return abs(a - b) < 0.003


def pcell(kind, params):
    cell = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        fail(f"the PCell {kind} did not load")
    return cell


def check(ok, what):
    if not ok:
        fail(f"{what} is drawn at the wrong size")


def fail(message):
    # An exit code, not a message, because klayout -zz turns sys.exit("text") into status 0.
    print(f"tia_core: {message}", file=sys.stderr)
    sys.exit(1)


def place(cell, x, y, mirror=False, rotate=False):
    box = cell.dbbox()
    if rotate:
        trans = pya.DTrans(pya.DTrans.R90, pya.DVector(x, y))
    elif mirror:
        trans = pya.DTrans(pya.DTrans.M90, pya.DVector(x, y))
    else:
        trans = pya.DTrans(pya.DVector(x, y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans


def activ_width(ng, l):
    return 0.68 + ng * l + (ng - 1) * 0.38


class Mos:
    """A placed nmosHV or pmosHV whose Activ spans x .. x + width from y."""

    def __init__(self, kind, x, y, w, l, ng, d, g, s, mirror=False):
        cell = pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        activ = max(shapes(cell, "Activ"), key=lambda box: box.area())
        gates = shapes(cell, "GatPoly")
        check(len(gates) == ng and near(activ.height(), w / ng) and near(activ.width(), activ_width(ng, l))
              and all(near(gate.width(), l) for gate in gates), f"{kind} w={w} l={l} ng={ng}")
        self.width, self.height = activ.width(), activ.height()
        trans = place(cell, x + self.width if mirror else x, y, mirror)
        self.x, self.y, self.ng = x, y, ng
        self.strips = [(trans * box).center().x for box in shapes(cell, "Metal1")]
        self.fingers = sorted((trans * box for box in gates), key=lambda box: box.left)
        self.nets = [s if i % 2 == 0 else d for i in range(ng + 1)]
        self.gate = g
        mos_boxes.append((x, y, x + self.width, y + self.height))

    def top(self):
        return self.y + self.height

    def box(self):
        return (self.x, self.y, self.x + self.width, self.top())

    def gate_bar(self, up):
        """Poly bar with a contact on every finger and a Metal1 bar over them; returns the bar's outer y."""
        edge = self.top() if up else self.y
        sign = 1 if up else -1
        left, right = self.fingers[0].left, self.fingers[-1].right
        rect("GatPoly", left, edge + sign * 0.18, right, edge + sign * 0.48)
        for finger in self.fingers:
            xc = finger.center().x
            rect("Cont", xc - 0.08, edge + sign * 0.25, xc + 0.08, edge + sign * 0.41)
        first, last = self.fingers[0].center().x, self.fingers[-1].center().x
        rect("Metal1", first - 0.13, edge + sign * 0.20, last + 0.13, edge + sign * 0.46)
        return edge + sign * 0.46

    def wire(self, channel, gate_channel, up=True, gate_at=(0,)):
        """Strap every source and drain strip to its track, and the gate to its own."""
        end = self.top() if up else self.y
        for x, net in zip(self.strips, self.nets):
            drop(x, end, channel[net])
        bar = self.gate_bar(not up)
        for finger in gate_at:
            drop(self.fingers[finger].center().x, bar, gate_channel[self.gate], 0.29)


class Res:
    """A placed rppd, upright with heads below and above, or lying with heads left and right."""

    def __init__(self, x, y, w, l, lying=False):
        cell = pcell("rppd", {"w": f"{w}u", "l": f"{l}u", "b": 0})
        body = shapes(cell, "PolyRes")[0]
        check(near(body.width(), w) and near(body.height(), l), f"rppd w={w} l={l}")
        trans = place(cell, x + l if lying else x, y, rotate=lying)
        self.heads = [trans * box for box in shapes(cell, "Metal1")]
        self.box = trans * body

    def strap(self, end, track, width=0.3):
        """Metal1 from a head to a track, with a via onto it."""
        head = self.heads[end]
        drop(head.center().x, head.center().y, track, width)


def tap(kind, x, y, w, l, net, channel):
    cell = pcell(kind, {"w": f"{w}u", "l": f"{l}u"})
    activ = shapes(cell, "Activ")[0]
    check(near(activ.width(), w) and near(activ.height(), l), f"{kind} w={w} l={l}")
    place(cell, x, y)
    drop(x + w / 2, y + l / 2, channel[net], 0.3)
    mos_boxes.append((x, y, x + w, y + l))
    return (x, y, x + w, y + l)


# Straps

class Track:
    def __init__(self, net, y, width=0.3, metal="Metal2"):
        self.net, self.y, self.width, self.metal, self.xs = net, y, width, metal, []
        tracks.append(self)

    def draw(self):
        if self.xs:
            rect(self.metal, min(self.xs) - 0.25, self.y - self.width / 2, max(self.xs) + 0.25, self.y + self.width / 2)


def channel(y, nets, pitch=0.6):
    """Tracks of Metal2 from y upwards, one per net, in the order given."""
    return {net: Track(net, y + i * pitch) for i, net in enumerate(nets)}


def via(metal, x, y):
    """A single cut from metal to the one above, with pads on both."""
    cut = VIAS[metal]
    rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for name in (metal, METALS[METALS.index(metal) + 1]):
        rect(name, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def drop(x, y, track, width=0.16):
    """Metal1 from y to a track, with a via onto it."""
    rect("Metal1", x - width / 2, y, x + width / 2, track.y)
    via("Metal1", x, track.y)
    track.xs.append(x)


class Spot:
    """A point that a riser lands on, such as a resistor head on Metal1 or a plate via on Metal3."""

    def __init__(self, y, metal="Metal1"):
        self.y, self.metal, self.xs = y, metal, []


def riser(x, *joined, width=0.3):
    """Metal3 up or down through tracks of Metal2 or Metal4, with a via onto each."""
    ys = [track.y for track in joined]
    rect("Metal3", x - width / 2, min(ys) - 0.15, x + width / 2, max(ys) + 0.15)
    for track in joined:
        if track.metal == "Metal1":
            via("Metal1", x, track.y)
            rect("Metal2", x - 0.145, track.y - 0.25, x + 0.145, track.y + 0.25)
        if track.metal != "Metal3":
            via("Metal3" if track.metal == "Metal4" else "Metal2", x, track.y)
        track.xs.append(x)


def cap(x, y, side):
    """A square cmim with its MIM corner at x, y."""
    cell = pcell("cmim", {"w": f"{side}u", "l": f"{side}u"})
    mim = shapes(cell, "MIM")[0]
    check(near(mim.width(), side) and near(mim.height(), side), f"cmim {side} um")
    place(cell, x, y)
    return pya.DBox(x, y, x + side, y + side)


def plate_via(x, y):
    """TopMetal1 down to Metal3 at one point, through an island of Metal5."""
    rect("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
    rect("Metal5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    via("Metal4", x, y)
    via("Metal3", x, y)
    rect("Metal4", x - 0.145, y - 0.25, x + 0.145, y + 0.25)


def well(net, *boxes):
    """One NWell over the given boxes, 0.62 um beyond them."""
    x0, y0 = min(box[0] for box in boxes) - 0.62, min(box[1] for box in boxes) - 0.62
    x1, y1 = max(box[2] for box in boxes) + 0.62, max(box[3] for box in boxes) + 0.62
    rect("NWell", x0, y0, x1, y1)
    wells.setdefault(net, []).append((x0, y0, x1, y1))


def box_of(*devices):
    return (min(d.x for d in devices), min(d.y for d in devices),
            max(d.x + d.width for d in devices), max(d.top() for d in devices))


# Centre: the input devices of both halves in common centroid

# nmos followers and X outputs, finger by finger (main m, replica r)
order = ["dummy", "n1m", "n1r", "n2m", "n2r", "n2r", "n2m", "n2m", "n2r",
         "n2r", "n2m", "n2m", "n2r", "n2r", "n2m", "n1r", "n1m", "dummy"]
nets = {"dummy": ("vss", "vss", "vss"), "n1m": ("vdd", "vref", "nn_m"), "n1r": ("vdd", "vref", "nn_r"),
        "n2m": ("dp_m", "np_m", "in"), "n2r": ("dp_r", "np_r", "xr")}
y_nrow = 0.0
below = channel(y_nrow - 5.4, ["vss", "vdd", "nn_m", "nn_r", "dp_m", "dp_r", "in", "xr"])
above = channel(y_nrow + 4.9, ["vss", "vref", "np_m", "np_r"])
pitch = 1.34
left = -(len(order) * pitch - 0.21) / 2
for i, name in enumerate(order):
    device = Mos("nmosHV", left + i * pitch, y_nrow, 4, 0.45, 1, *nets[name])
    device.wire(below, above, up=False)
for x in (left - 1.5, -left + 0.5):
    tap("ptap1", x, y_nrow, 1, 4, "vss", below)

# pmos followers (well np) and X outputs (well X) in a cross-coupled quad of wells
y_q2 = 11.5
y_q1 = 19.6
upper = channel(y_q1 + 5 + 1.0, ["vss", "np_m", "np_r", "dn_m", "dn_r", "in", "xr"])
middle = channel(y_q2 + 5.9, ["vref", "nn_m", "nn_r"])
lower = channel(y_q2 - 4.2, ["vss", "np_m", "np_r", "dn_m", "dn_r", "in", "xr"])
gap = 2.6
quad = [("p1", 1.86), ("p2", 4.98), ("p2", 4.98), ("p1", 1.86)]
size = {"p1": (10, 2), "p2": (30, 6)}
rows = {y_q1: ["m", "m", "r", "r"], y_q2: ["r", "r", "m", "m"]}
span = sum(width + 1.3 + 1.24 for _, width in quad) + gap * 3
for y, halves in rows.items():
    x = -span / 2
    for i, ((kind, width), half) in enumerate(zip(quad, halves)):
        w, ng = size[kind]
        body = "np_" + half if kind == "p1" else {"m": "in", "r": "xr"}[half]
        drain = "vss" if kind == "p1" else "dn_" + half
        gate = "vref" if kind == "p1" else "nn_" + half
        x += 0.62
        outer_tap = i < 2
        tap_x = x if outer_tap else x + width + 0.3
        device_x = x + 1.3 if outer_tap else x
        up = y == y_q1
        device = Mos("pmosHV", device_x, y, w, 0.4, ng, drain, gate, body, mirror=not outer_tap)
        device.wire(upper if up else lower, middle, up=up, gate_at=(0,) if up else (ng - 1,))
        tap_box = tap("ntap1", tap_x, y + 1.5 if up else y, 1, 3.5, body, upper if up else lower)
        well(body, box_of(device), tap_box)
        x += width + 1.3 + 0.62 + gap

# X-stage pmos sources of both halves in one well above the quads
y_xsp = 31.6
xsp_below = channel(29.8, ["vdd", "np_m", "np_r"])
xsp_gates = channel(y_xsp + 4 + 1.0, ["vbp"])
xsp = [Mos("pmosHV", x, y_xsp, 32, 1, 8, net, "vbp", "vdd", mirror=x < 0)
       for x, net in ((-0.5 - activ_width(8, 1), "np_m"), (0.5, "np_r"))]
for device in xsp:
    device.wire(xsp_below, xsp_gates, up=False)
well("vdd", *[device.box() for device in xsp],
     *[tap("ntap1", x, y_xsp, 1, 4, "vdd", xsp_below) for x in (-13.3, 12.3)])

# Feedback switches of both halves, below the input row
y_switch = -13.6
switch_gates = channel(-7.6, ["vss", "sel2k", "sel5k"])
y_array = -27.3
array_top = channel(-20.8, ["j2k_m", "j5k_m", "j2k_r", "j5k_r", "fbn", "fbp",
                            "end2k_m", "end5k_m", "end2k_r", "end5k_r", "in", "xr"])
array_bottom = channel(-30.7, ["vss", "j2k_m", "j5k_m", "j2k_r", "j5k_r"])


# Supply rails and bias buses on Metal4
def bus(net, y, width=0.3):
    return Track(net, y, width, "Metal4")


rails = {"vss": bus("vss", -33.0, 1.0), "vdd": bus("vdd", 37.6, 1.0)}
buses = {net: bus(net, 39.0 + 0.6 * i) for i, net in enumerate(["vbp", "vbn", "vbnc", "vbpc", "ccen"])}


# One OFCC with its feedback network; the replica is drawn at u = x, the main half mirrored

GLOBAL = {"vdd", "vss", "vref", "vbn", "vbp", "vbnc", "vbpc", "sel2k", "sel5k", "ccen"}
PORTS = {"m": {"x": "in", "w": "outn", "zc": "zcm", "fb": "fbn"},
         "r": {"x": "xr", "w": "outp", "zc": "zcr", "fb": "fbp"}}


def half(side, h):
    def n(net):
        return net if net in GLOBAL else PORTS[h].get(net, f"{net}_{h}")

    def x(u, width=0.0):
        return u if side > 0 else -u - width

    def mos(kind, u, y, w, l, ng, d, g, s):
        width = activ_width(ng, l)
        return Mos(kind, x(u, width), y, w, l, ng, n(d), n(g), n(s), mirror=side < 0)

    def res(u, y, w, l, lying=False):
        return Res(x(u, l if lying else w), y, w, l, lying)

    def chan(y, nets):
        return channel(y, [n(net) for net in nets])

    def legs(kind, u, y, w, l, pattern, nets, strips, gates, up, dummy_l=None):
        """One row of single-finger units at a pitch of 1.9 um, in the order of pattern from the centre out."""
        units = []
        for i, letter in enumerate(pattern):
            length = dummy_l if letter == "D" and dummy_l else l
            unit = mos(kind, u + 1.9 * i, y, w, length, 1, *nets[letter])
            unit.wire(strips, gates, up=up)
            units.append(unit)
        if kind == "pmosHV":
            rect("pSD", min(unit.x for unit in units) - 0.18, y - 0.4, max(unit.x + unit.width for unit in units) + 0.18,
                 y + w + 0.4)
        return units

    # X-stage nmos current source, beside the input row
    bias_n = chan(5.5, ["vbn"])
    xsn = mos("nmosHV", 14.2, -1.0, 10, 1, 2, "nn", "vbn", "vss")
    xsn.wire(centre_below[h], bias_n, up=False)

    # nmos Z mirror: legs, cascodes and source resistors
    u_mirror, y_mirror, y_cascode = 19.5, -2.0, 6.5
    mirror_gates = chan(-3.6, ["vss", "dn"])
    shared = chan(0.5, ["vss", "sni", "sno", "snc", "kni", "kno", "knc", "dn", "z", "zc"])
    cascode_gates = chan(8.5, ["vbnc", "vss"])
    legs("nmosHV", u_mirror, y_mirror, 1.875, 1, "DIOIOCOIOID",
         {"I": ("kni", "dn", "sni"), "O": ("kno", "dn", "sno"), "C": ("knc", "dn", "snc"), "D": ("vss",) * 3},
         shared, mirror_gates, up=True)
    legs("nmosHV", u_mirror, y_cascode, 1, 0.45, "DIOIOCOIOID",
         {"I": ("dn", "vbnc", "kni"), "O": ("z", "vbnc", "kno"), "C": ("zc", "vbnc", "knc"), "D": ("vss",) * 3},
         shared, cascode_gates, up=False, dummy_l=1)
    for u in (u_mirror - 1.5, u_mirror + 1.9 * 11 + 0.3):
        tap("ptap1", x(u, 1), y_mirror, 1, y_cascode + 1 - y_mirror, "vss", shared)
    sources = [res(u_mirror + 0.8 * i, y, w, l, lying=True)
               for i, (y, w, l) in enumerate([(-8.2, 3, 10.6), (-12.2, 3, 10.6), (-14.0, 0.5, 6.93)])]
    for resistor, net in zip(sources, ["sni", "sno", "snc"]):
        head, tail = (resistor.heads[0], resistor.heads[1]) if side > 0 else (resistor.heads[1], resistor.heads[0])
        riser(head.center().x, Spot(head.center().y), shared[n(net)])
        riser(tail.center().x, Spot(tail.center().y), mirror_gates["vss"])
    riser(x(17.3), mirror_gates[n("dn")], shared[n("dn")], centre_lower[n("dn")], centre_upper[n("dn")])

    # pmos Z mirror: legs and cascodes in one well
    u_pmos, y_pcascode, y_pmirror = 20.5, 11.6, 20.8
    pcascode_gates = chan(10.0, ["vdd", "vbpc"])
    pshared = chan(14.2, ["dp", "z", "zc", "kpi", "kpo", "kpc", "vdd"])
    pmirror_gates = chan(23.8, ["dp", "vdd"])
    cascodes = legs("pmosHV", u_pmos, y_pcascode, 2, 0.4, "DIOIOCOIOID",
                    {"I": ("dp", "vbpc", "kpi"), "O": ("z", "vbpc", "kpo"), "C": ("zc", "vbpc", "kpc"), "D": ("vdd",) * 3},
                    pshared, pcascode_gates, up=True, dummy_l=0.6)
    mirrors = legs("pmosHV", u_pmos, y_pmirror, 2, 0.6, "DIOIOCOIOID",
                   {"I": ("kpi", "dp", "vdd"), "O": ("kpo", "dp", "vdd"), "C": ("kpc", "dp", "vdd"), "D": ("vdd",) * 3},
                   pshared, pmirror_gates, up=False)
    taps = [tap("ntap1", x(u, 1), y_pcascode, 1, y_pmirror + 2 - y_pcascode, "vdd", pshared)
            for u in (u_pmos - 1.5, u_pmos + 1.9 * 11 + 0.3)]
    well("vdd", *[unit.box() for unit in cascodes + mirrors], *taps)
    riser(x(16.0), centre_below[h][n("dp")], pshared[n("dp")], pmirror_gates[n("dp")])
    riser(x(38.6), shared[n("z")], Spot(13.02, "Metal3"), pshared[n("z")])
    riser(x(37.6), shared[n("zc")], pshared[n("zc")])

    # W buffer, nmos row: Cc switch, follower, its sink and the output nmos
    y_buffer = 0.0
    buffer_below = chan(-5.0, ["vss", "vdd", "bn", "w", "ccplate"])
    buffer_gates = chan(7.0, ["z", "vbn", "bp", "ccen"])
    xswcc = mos("nmosHV", 45.5, y_buffer, 6, 0.45, 1, "ccplate", "ccen", "vss")
    xbn1 = mos("nmosHV", 47.2, y_buffer, 16, 0.45, 4, "vdd", "z", "bn")
    xsbn = mos("nmosHV", 51.4, y_buffer, 20, 1, 4, "bn", "vbn", "vss")
    xbn2 = mos("nmosHV", 57.8, y_buffer, 48, 0.45, 12, "vdd", "bp", "w")
    for device in (xswcc, xbn1, xsbn, xbn2):
        device.wire(buffer_below, buffer_gates, up=False)
    for u in (44.0, 68.6):
        tap("ptap1", x(u, 1), y_buffer, 1, 6, "vss", buffer_below)

    # W buffer, pmos rows: follower (well bp), output pmos (well W) and the follower source
    y_bp1, y_bp2, y_sbp = 11.6, 18.7, 26.8
    follower_gates = chan(10.5, ["z"])
    between = chan(16.3, ["bp", "vss", "w"])
    output_gates = chan(24.7, ["bn", "vbp"])
    source_above = chan(31.4, ["vdd", "bp"])
    xbp1 = mos("pmosHV", 48.8, y_bp1, 40, 0.4, 10, "vss", "z", "bp")
    xbp1.wire(between, follower_gates, up=True)
    well(n("bp"), xbp1.box(), tap("ntap1", x(47.5, 1), y_bp1, 1, 3, n("bp"), between))
    xbp2 = [mos("pmosHV", u, y_bp2, 60, 0.4, 12, "vss", "bn", "w") for u in (48.8, 58.8)]
    for device in xbp2:
        device.wire(between, output_gates, up=False)
    well(n("w"), *[device.box() for device in xbp2],
         *[tap("ntap1", x(u, 1), y_bp2 + 1, 1, 4, n("w"), between) for u in (47.5, 68.8)])
    xsbp = [mos("pmosHV", u, y_sbp, 32, 1, 8, "bp", "vbp", "vdd") for u in (48.8, 60.5)]
    for device in xsbp:
        device.wire(source_above, output_gates, up=True)
    well("vdd", *[device.box() for device in xsbp],
         *[tap("ntap1", x(u, 1), y_sbp + 1, 1, 3, "vdd", source_above) for u in (47.5, 72.2)])

    # Z capacitors over the mirrors, the zero resistor below them
    c_zf = cap(x(25.0, 10.5), -2.5, 10.5)
    c_c = cap(x(24.0, 12.595), 11.0, 12.595)
    rect("TopMetal1", x(34.0), 2.2, x(40.6), 3.84)
    rect("TopMetal1", x(35.0), 12.2, x(39.4), 13.84)
    plate_via(x(38.6), 13.02)
    r_zf = res(33.0, -8.2, 1, 6.5, lying=True)
    inner, outer = sorted(r_zf.heads, key=lambda head: abs(head.center().x))
    riser(inner.center().x, Spot(inner.center().y), shared[n("z")])
    plate_via(outer.center().x, 3.02)
    riser(outer.center().x, Spot(outer.center().y), Spot(3.02, "Metal3"))

    # Feedback switches
    xsw5k = mos("nmosHV", 1.0, y_switch, 10, 0.45, 2, "end5k", "sel5k", "x")
    xsw2k = mos("nmosHV", 3.5, y_switch, 25, 0.45, 5, "end2k", "sel2k", "x")
    for device in (xsw5k, xsw2k):
        device.wire(array_top, switch_gates, up=False)
    tap("ptap1", x(8.5, 1), y_switch, 1, 5, "vss", switch_gates)
    riser(x(0.45), array_top[n("x")], centre_below[h][n("x")], lower[n("x")], upper[n("x")])

    # Centre nets of this half
    riser(x(11.0), above[n("np")], lower[n("np")], upper[n("np")], xsp_below[n("np")])
    riser(x(12.0), below[n("nn")], middle[n("nn")])
    riser(x(9.0), switch_gates["vss"], below["vss"])
    riser(x(14.9), bias_n["vbn"], buses["vbn"])

    # Supplies
    riser(x(41.2), rails["vss"], mirror_gates["vss"], shared["vss"], cascode_gates["vss"])
    riser(x(42.2), pcascode_gates["vdd"], pshared["vdd"], pmirror_gates["vdd"], rails["vdd"])
    riser(x(74.2), rails["vss"], buffer_below["vss"], between["vss"])
    riser(x(73.5), buffer_below["vdd"], source_above["vdd"], rails["vdd"])
    rect("Metal4", x(35.8), -2.95, x(41.2), -2.65)
    via("Metal4", x(35.8), -2.8)
    via("Metal3", x(41.2), -2.8)

    # Bias lines and the Cc switch
    riser(x(43.0), cascode_gates["vbnc"], buses["vbnc"])
    riser(x(43.6), pcascode_gates["vbpc"], buses["vbpc"])
    riser(x(44.2), buffer_gates["vbn"], buses["vbn"])
    riser(x(44.8), buffer_gates["ccen"], buses["ccen"])
    riser(x(46.0), output_gates["vbp"], buses["vbp"])
    rect("Metal4", x(36.9), 10.55, x(45.4), 10.85)
    via("Metal4", x(36.9), 10.7)
    riser(x(45.4), buffer_below[n("ccplate")], Spot(10.7, "Metal4"))

    # W buffer nets
    riser(x(46.3), shared[n("z")], buffer_gates[n("z")], follower_gates[n("z")])
    riser(x(47.0), buffer_gates[n("bp")], between[n("bp")], source_above[n("bp")])
    riser(x(57.5), buffer_below[n("bn")], output_gates[n("bn")])
    riser(x(68.4), buffer_below[n("w")], between[n("w")])
    for track in (between[n("w")], pshared[n("zc")], centre_below[h][n("x")]):
        ports.append(track)


centre_below = {"m": below, "r": below}
ports = [middle["vref"], switch_gates["sel2k"], switch_gates["sel5k"], array_top["fbn"], array_top["fbp"],
         *rails.values(), *buses.values()]
riser(-13.0, above["vref"], middle["vref"])
riser(13.0, rails["vss"], below["vss"], above["vss"], lower["vss"], upper["vss"])
riser(13.6, below["vdd"], xsp_below["vdd"], rails["vdd"])
riser(0.0, xsp_gates["vbp"], buses["vbp"])
centre_lower = lower
centre_upper = upper
half(-1, "m")
half(1, "r")

# Feedback strings of both halves in one interleaved array, a dummy at each end
left_half = ["5k_m", "5k_r", "2k_m", "5k_r", "5k_m", "2k_r", "5k_m", "5k_r", "5k_m", "2k_r", "5k_m", "5k_r", "2k_m", "5k_r"]
order = ["dummy"] + left_half + left_half[::-1] + ["dummy"]
pitch = 3.85
units = [Res(-(29 * pitch + 3) / 2 + pitch * i, y_array, 3, 5.51) for i in range(len(order))]
for unit, name in zip(units, order):
    if name == "dummy":
        bottom, top_head = unit.heads
        rect("Metal1", bottom.center().x - 0.25, bottom.bottom, bottom.center().x + 0.25, top_head.top)
        unit.strap(0, array_bottom["vss"])
for string in ("2k_m", "5k_m", "2k_r", "5k_r"):
    chain = [unit for unit, name in zip(units, order) if name == string]
    if string.endswith("_m"):
        chain.reverse()
    chain[0].strap(1, array_top["fb" + ("n" if string.endswith("_m") else "p")])
    chain[-1].strap(1, array_top["end" + string])
    for i, (one, other) in enumerate(zip(chain, chain[1:])):
        end = 0 if i % 2 == 0 else 1
        jumper = Track("j" + string, (array_bottom if end == 0 else array_top)["j" + string].y)
        one.strap(end, jumper)
        other.strap(end, jumper)

for end in (0, -1):
    riser(units[end].heads[0].center().x, array_bottom["vss"], rails["vss"])

for track in tracks:
    track.draw()

# Port labels
for track in ports:
    label(track.net, track.metal, min(track.xs), track.y)

# Thick gate oxide over every MOS row
oxide = pya.Region()
for x0, y0, x1, y1 in mos_boxes:
    oxide.insert(pya.Box(nm(x0 - 1.0), nm(y0 - 1.0), nm(x1 + 1.0), nm(y1 + 1.0)))
top.shapes(layer["ThickGateOx"]).insert(oxide.merged().sized(nm(1.0)).sized(-nm(1.0)))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
print(f"tia_core: wrote {OUTPUT}")
