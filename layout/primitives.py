# Drawing primitives shared by the layout scripts
import atexit
import os
import shutil
import sys
import tempfile

import pya

# Give the kit's PCell library a temporary folder of its own. It writes and deletes its preprocessed
# modules under fixed names in the temporary folder, so two scripts loading at once would collide.
tempfile.tempdir = tempfile.mkdtemp(prefix="pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
sys.path.insert(0, KIT + "/python")
sys.path.insert(0, KIT + "/python/pycell4klayout-api/source/python")
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
          "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "PolyRes": (128, 0), "MIM": (36, 0)}
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

layout = pya.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
wells = {}
mos_boxes = []
tracks = []
top = None


def start(name):
    """Open the one top cell that a script draws."""
    global top
    top = layout.create_cell(name)
    return top


def nm(value):
    return int(round(value * 200)) * 5


def rect(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def label(net, metal, x, y):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 25)).insert(pya.Text(net, pya.Trans(pya.Point(nm(x), nm(y)))))


# Load PCells and check their drawn sizes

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
    print(f"{top.name if top else 'layout'}: {message}", file=sys.stderr)
    sys.exit(1)


def place(cell, x, y, mirror=False, rotate=False):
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

    def gate_bar(self, up, reach=0.0):
        """Poly bar with a contact on every finger and a Metal1 bar over them; returns the bar's outer y."""
        edge = self.top() if up else self.y
        sign = 1 if up else -1
        left, right = self.fingers[0].left, self.fingers[-1].right
        rect("GatPoly", left, edge + sign * 0.18, right, edge + sign * 0.48)
        for finger in self.fingers:
            xc = finger.center().x
            rect("Cont", xc - 0.08, edge + sign * 0.25, xc + 0.08, edge + sign * 0.41)
        first, last = self.fingers[0].center().x, self.fingers[-1].center().x
        rect("Metal1", min(first - 0.13, reach - 0.145), edge + sign * 0.20, max(last + 0.13, reach + 0.145),
             edge + sign * 0.46)
        return edge + sign * 0.46

    def wire(self, channel, gate_channel, up=True, gate_at=(0,), shift=0.0):
        """Strap every source and drain strip to its track, and the gate to its own; a dummy's gate to its source.

        A shift moves a single finger's gate strap towards the source, clear of a drain strap on the same track."""
        end = self.top() if up else self.y
        for x, net in zip(self.strips, self.nets):
            drop(x, end, channel[net])
        finger = self.fingers[0].center().x
        strap = finger + (shift if self.strips[0] > finger else -shift)
        bar = self.gate_bar(not up, strap if shift else finger)
        if gate_channel is None:
            edge = self.y if up else self.top()
            source, finger = self.strips[0], self.fingers[0].center().x
            rect("Metal1", min(source - 0.08, finger - 0.13), edge, max(source + 0.08, finger + 0.13), bar)
            return
        if shift:
            drop(strap, bar, gate_channel[self.gate], 0.29)
            return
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


# Strap by tracks and risers

def narrow(net):
    """X, Z and the mirror gates are drawn at the least width, which cuts their capacitance."""
    return net in ("in", "xr") or net.split("_")[0] in ("dp", "dn", "z")


class Track:
    def __init__(self, net, y, width=None, metal="Metal2"):
        width = width or (0.2 if narrow(net) else 0.3)
        self.net, self.y, self.width, self.metal, self.xs = net, y, width, metal, []
        tracks.append(self)

    def draw(self):
        if self.xs:
            rect(self.metal, min(self.xs) - 0.25, self.y - self.width / 2, max(self.xs) + 0.25, self.y + self.width / 2)


def channel(y, nets, pitch=0.6):
    """Tracks of Metal2 from y upwards, one per net in the order given; None leaves a slot empty."""
    return {net: Track(net, y + i * pitch) for i, net in enumerate(nets) if net}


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
        self.y, self.metal, self.xs, self.net = y, metal, [], ""


def riser(x, *joined):
    """Metal3 up or down through tracks of Metal2 or Metal4, with a via onto each."""
    ys = [track.y for track in joined]
    width = 0.2 if any(narrow(getattr(track, "net", "")) for track in joined) else 0.3
    reach = max(0.15, (0.8 - max(ys) + min(ys)) / 2)
    rect("Metal3", x - width / 2, min(ys) - reach, x + width / 2, max(ys) + reach)
    for track in joined:
        if track.metal == "Metal1":
            via("Metal1", x, track.y)
            rect("Metal2", x - 0.145, track.y - 0.25, x + 0.145, track.y + 0.25)
        if track.metal != "Metal3":
            via("Metal3" if track.metal == "Metal4" else "Metal2", x, track.y)
        track.xs.append(x)


def jog(head, x, track):
    """From a resistor head on Metal1 along Metal2 to a riser at x, up or down to a track."""
    hx, hy = head.center().x, head.center().y
    via("Metal1", hx, hy)
    rect("Metal2", min(hx, x) - 0.25, hy - 0.15, max(hx, x) + 0.25, hy + 0.15)
    riser(x, Spot(hy, "Metal2"), track)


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


# Finish the cell

def finish(output):
    """Draw the tracks, cover every MOS row with thick gate oxide, print the signal wells and write the GDS."""
    for track in tracks:
        track.draw()

    # Close gaps under 3 um and then drop slivers under 1 um, so TGO.e and TGO.f hold between rows.
    oxide = pya.Region()
    for x0, y0, x1, y1 in mos_boxes:
        oxide.insert(pya.Box(nm(x0 - 1.0), nm(y0 - 1.0), nm(x1 + 1.0), nm(y1 + 1.0)))
    oxide = oxide.merged().sized(nm(1.5)).sized(-nm(1.5)).sized(-nm(0.5)).sized(nm(0.5))
    top.shapes(layer["ThickGateOx"]).insert(oxide)

    # Print the wells tied to a signal, for the junctions that the extraction leaves out
    nwell = pya.Region(top.begin_shapes_rec(layer["NWell"])).merged()
    for net in sorted(wells):
        if net == "vdd":
            continue
        mine = pya.Region()
        for box in wells[net]:
            mine.insert(pya.Box(nm(box[0]), nm(box[1]), nm(box[2]), nm(box[3])))
        drawn = nwell.interacting(mine)
        sizes = ", ".join(f"{polygon.bbox().width() / 1000:.2f} x {polygon.bbox().height() / 1000:.2f}"
                          for polygon in drawn.each())
        print(f"{top.name}: well {net}: {drawn.count()} piece(s) of {sizes} um, area {drawn.area() / 1e6:.2f} um2, "
              f"perimeter {drawn.perimeter() / 1e3:.2f} um")

    os.makedirs(os.path.dirname(output), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(output, options)
    print(f"{top.name}: wrote {output}")
