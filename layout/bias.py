# Layout of the bias block
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import (ROOT, Mos, Res, Spot, Track, cap, channel, fail, finish, jog, label,  # noqa: E402
                        plate_via, rect, riser, start, tap, via, well)

OUTPUT = os.path.join(ROOT, "build", "layout", "bias.gds")
start("bias")

# rppd lengths, equal to the defaults of ip/bias.spice, which LVS holds them to
RVU, RVD, RCP, RCN = 37.0, 66.6, 32.5, 45.5
SEGMENT = 3.7
Y_CAP = 33.0


def decoupling(x, side, top_x, bottom_x):
    """A cmim with its lower edge at Y_CAP; returns the Metal3 spots of its top and bottom plates."""
    cap(x, Y_CAP, side)
    rect("TopMetal1", top_x - 0.82, Y_CAP - 1.7, top_x + 0.82, Y_CAP + 1.1)
    plate_via(top_x, Y_CAP - 1.7)
    y = Y_CAP - 0.3
    via("Metal4", bottom_x, y)
    via("Metal3", bottom_x, y)
    rect("Metal4", bottom_x - 0.145, y - 0.25, bottom_x + 0.145, y + 0.25)
    return Spot(Y_CAP - 1.7, "Metal3"), Spot(y, "Metal3")


# Run the bus between the groups along the bottom
print("bias: drawing the bus")
bus = channel(1.2, ["vss", "qv", "pv", "vbnc", "vbp", "vbpc", "vdd"])
port = Spot(0.15, "Metal3")
ports = {}


def stub(net, x, *joined):
    """A riser that reaches the lower edge, labelled there as a port."""
    riser(x, port, *joined)
    ports[net] = x


# Draw the nmos mirror row, each unit beside the units that copy it (A xsp1, B xdn, C xsp2, D dummy)
print("bias: drawing the nmos mirrors")
x_n, y_mirror, y_cascode = 72.0, 9.0, 22.0
pitch = 1.9
gates_n = channel(y_mirror - 1.1, ["vbn"])
mirror_ch = channel(y_mirror + 5.7, ["vbpc", "vss", "ks1", "vbn"])
cascode_ch = channel(17.1, ["vss", "vbn", "ks1", "iref", "vbp", "vbnc", "knc", "qv"])
cascode_gates = channel(y_cascode + 5.1, ["iref", "vbnc", "qv"])

units = {"A": ("ks1", "vbn", "vss"), "B": ("vbn", "vbn", "vss"), "C": ("vbpc", "vbn", "vss"),
         "D": ("vss", "vss", "vss")}
for i, letter in enumerate("DABCBAD"):
    unit = Mos("nmosHV", x_n + pitch * i, y_mirror, 5, 1, 1, *units[letter])
    unit.wire(mirror_ch, gates_n if letter != "D" else None, up=True)
for x in (x_n - 1.5, x_n + pitch * 6 + 1.68 + 0.5):
    tap("ptap1", x, y_mirror, 1, 5, "vss", mirror_ch)

# Put the cascodes above, then the nmos cascode diode and the follower copy
cascodes = [("nmosHV", 4, 1, ("vss", "vss", "vss")), ("nmosHV", 4, 1, ("iref", "iref", "vbn")),
            ("nmosHV", 4, 1, ("vbp", "iref", "ks1")), ("nmosHV", 4, 1, ("vss", "vss", "vss")),
            ("nmosHV", 1, 0.45, ("vbnc", "vbnc", "knc")), ("nmosHV", 4, 0.45, ("qv", "qv", "vss"))]
for i, (kind, w, l, nets) in enumerate(cascodes):
    device = Mos(kind, x_n + pitch * i, y_cascode, w, l, 1, *nets)
    device.wire(cascode_ch, cascode_gates if nets[1] != "vss" else None, up=False)
for x in (x_n - 1.5, x_n + pitch * 6 + 1.68 + 0.5):
    tap("ptap1", x, y_cascode, 1, 4, "vss", cascode_ch)

# Lay the nmos cascode line's resistor along the bus
r_cn = Res(46.5, 5.7, 0.5, RCN, lying=True)
knc_head, vss_head = sorted(r_cn.heads, key=lambda head: head.center().x)

# Strap the nmos group
riser(65.6, mirror_ch["ks1"], cascode_ch["ks1"])
riser(66.2, bus["vss"], mirror_ch["vss"], cascode_ch["vss"])
jog(knc_head, 66.8, cascode_ch["knc"])
riser(vss_head.center().x, Spot(vss_head.center().y), bus["vss"])
riser(67.4, bus["qv"], cascode_ch["qv"], cascode_gates["qv"])
riser(68.0, bus["vbp"], cascode_ch["vbp"])
riser(88.0, bus["vbpc"], mirror_ch["vbpc"])

# Draw the pmos mirror row in one well, the diode's units at both sides of the copy
print("bias: drawing the pmos mirrors")
y_pmos = 14.0
pmos_ch = channel(10.3, ["vdd", "vbp", "vbnc", "kpc", "vbpc", "pv"])
pmos_gates = channel(y_pmos + 5.1, ["vbp", "vbpc", "pv"])
row = [(1.5, 1, 0.4, 1, ("vbpc", "vbpc", "kpc")), (1.0, 4, 1, 1, ("vdd", "vdd", "vdd")),
       (0.5, 16, 1, 4, ("vbp", "vbp", "vdd")), (0.5, 16, 1, 4, ("vbnc", "vbp", "vdd")),
       (0.5, 16, 1, 4, ("vbp", "vbp", "vdd")), (0.5, 4, 1, 1, ("vdd", "vdd", "vdd")),
       (1.0, 8, 0.4, 2, ("pv", "pv", "vdd"))]
edge = 93.5
boxes = []
for gap, w, l, ng, nets in row:
    device = Mos("pmosHV", edge + gap, y_pmos, w, l, ng, *nets)
    device.wire(pmos_ch, pmos_gates if nets[1] != "vdd" else None, up=False)
    boxes.append(device.box())
    edge = device.box()[2]
rect("pSD", boxes[0][0] - 0.18, y_pmos - 0.4, edge + 0.18, y_pmos + 4.4)
taps = [tap("ntap1", x, y_pmos, 1, 4, "vdd", pmos_ch) for x in (93.5, edge + 1.3)]
well("vdd", *boxes, *taps)

# Lay the pmos cascode line's resistor along the bus
r_cp = Res(95.0, 5.7, 0.5, RCP, lying=True)
kpc_head, vdd_head = sorted(r_cp.heads, key=lambda head: head.center().x)
jog(kpc_head, 96.6, pmos_ch["kpc"])
riser(vdd_head.center().x, Spot(vdd_head.center().y), bus["vdd"])

# Strap the pmos group
riser(129.2, bus["vdd"], pmos_ch["vdd"])
riser(129.8, bus["vbnc"], pmos_ch["vbnc"])
riser(130.4, bus["pv"], pmos_ch["pv"], pmos_gates["pv"])

# Interleave the vref divider from equal segments, a dummy at each end
print("bias: drawing the vref divider")
half = "BABBABBABBABBA"
order = "D" + half + half[::-1] + "D"
y_array = 9.3
array_below = channel(y_array - 2.3, ["vss", "jB", "jA"])
array_above = channel(y_array + SEGMENT + 1.0, ["jA", "jB", "qv", "vref", "pv"])
segments = [Res(0.2 + 1.4 * i, y_array, 0.5, SEGMENT) for i in range(len(order))]
for segment, letter in zip(segments, order):
    if letter == "D":
        bottom, top_head = segment.heads
        rect("Metal1", bottom.center().x - 0.23, bottom.bottom, bottom.center().x + 0.23, top_head.top)
        segment.strap(0, array_below["vss"])
for letter, first, last in (("A", "pv", "vref"), ("B", "vref", "qv")):
    chain = [segment for segment, name in zip(segments, order) if name == letter]
    chain[0].strap(1, array_above[first])
    chain[-1].strap(1, array_above[last])
    for i, (one, other) in enumerate(zip(chain, chain[1:])):
        end = 0 if i % 2 == 0 else 1
        jumper = Track("j" + letter, (array_below if end == 0 else array_above)["j" + letter].y)
        one.strap(end, jumper)
        other.strap(end, jumper)
if abs(SEGMENT * order.count("A") - RVU) > 0.001 or abs(SEGMENT * order.count("B") - RVD) > 0.001:
    fail("the divider's segments do not add up to rvu and rvd")

# Strap the divider to the bus
riser(44.0, bus["vss"], array_below["vss"])
riser(44.6, bus["qv"], array_above["qv"])
riser(45.2, bus["pv"], array_above["pv"])

# Place each decoupling capacitor above its line
print("bias: drawing the decoupling capacitors")
vref_top, vref_bottom = decoupling(7.0, 30, 22.0, 9.0)
vbn_top, vbn_bottom = decoupling(46.0, 20, 64.4, 59.0)
vbnc_top, vbnc_bottom = decoupling(69.0, 20, 87.4, 75.0)
vbpc_top, vbpc_bottom = decoupling(93.0, 30, 94.4, 110.0)
vbp_top, vbp_bottom = decoupling(125.5, 20, 127.0, 140.0)

# Join the plates to the lines and take every port to the lower edge, the bias lines side by side
stub("vref", 22.0, array_above["vref"], vref_top)
riser(9.0, bus["vss"], vref_bottom)
riser(64.4, gates_n["vbn"], mirror_ch["vbn"], cascode_ch["vbn"], vbn_top)
riser(59.0, bus["vss"], vbn_bottom)
stub("iref", 65.0, cascode_ch["iref"], cascode_gates["iref"])
stub("vbnc", 87.4, bus["vbnc"], cascode_ch["vbnc"], cascode_gates["vbnc"], vbnc_top)
riser(75.0, bus["vss"], vbnc_bottom)
riser(127.0, bus["vbp"], pmos_ch["vbp"], pmos_gates["vbp"], vbp_top)
riser(140.0, bus["vdd"], vbp_bottom)
riser(94.4, bus["vbpc"], pmos_ch["vbpc"], pmos_gates["vbpc"], vbpc_top)
riser(110.0, bus["vdd"], vbpc_bottom)
stub("vbn", 86.2, gates_n["vbn"])
stub("vbp", 88.6, bus["vbp"])
stub("vbpc", 89.8, bus["vbpc"])
stub("vss", 68.6, bus["vss"])
stub("vdd", 131.0, bus["vdd"])

# Label the ports on their Metal3 stubs at the lower edge
for net, x in ports.items():
    label(net, "Metal3", x, 0.15)

finish(OUTPUT)
