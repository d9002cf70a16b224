# Layout of the cancellation loop
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import (ROOT, Mos, Res, Spot, Track, activ_width, cap, channel, finish, label,  # noqa: E402
                        plate_via, rect, riser, start, tap, via, well)

OUTPUT = os.path.join(ROOT, "build", "layout", "dcc.gds")
start("dcc")

LEFT = -94.35


def row(kind, y, l, ng, units, gap, middle):
    """Units of one length left to right about x = 0, the left half mirrored; units are (w, drain, gate, source)."""
    width = activ_width(ng, l)
    half = len(units) // 2
    placed = []
    for i, (w, d, g, s) in enumerate(units):
        if i < half:
            x = -middle / 2 - (half - i) * width - (half - 1 - i) * gap
        else:
            x = middle / 2 + (i - half) * (width + gap)
        placed.append(Mos(kind, x, y, w, l, ng, d, g, s, mirror=i < half))
    return placed


def boxes(units):
    return [unit.box() for unit in units]


# Lay the isolation resistors along the top edge, W at the outer heads
print("dcc: drawing the input resistors")
y_res = 10.0
isolation = {"outn": Res(-94.0, y_res, 0.5, 92, lying=True), "outp": Res(2.0, y_res, 0.5, 92, lying=True)}
pins, inner = {}, {}
for net, resistor in isolation.items():
    inner[net], outer = sorted(resistor.heads, key=lambda head: abs(head.center().x))
    x, y = outer.center().x, outer.center().y
    via("Metal1", x, y)
    rect("Metal2", x - 0.15, y - 0.15, x + 0.15, y_res + 1.0)
    pins[net] = (x, y_res + 0.85)

# Draw the followers in common centroid, gates towards the resistors
print("dcc: drawing the OTA")
follower_gates = channel(8.2, ["inn", "inp"])
below_followers = channel(-3.8, ["inp", "inn", "vss", "sp", "sn", "vdd"])
followers = row("nmosHV", 0.0, 2, 2, [(14, "vdd", "inn", "sn"), (14, "vdd", "inp", "sp"),
                                       (14, "vdd", "inp", "sp"), (14, "vdd", "inn", "sn")], 1.2, 1.2)
for unit in followers:
    unit.wire(below_followers, follower_gates, up=False)
for x in (-13.92, 12.92):
    tap("ptap1", x, 0.0, 1, 7, "vss", below_followers)

# Take each W's resistor to the gates on its own side
for pin, net in (("outn", "inn"), ("outp", "inp")):
    riser(inner[pin].center().x, Spot(inner[pin].center().y), follower_gates[net])

# Cross the long devices in two rows, the lower row 0.6 um to the right so its straps pass the upper row's
between_long = channel(-9.2, ["dn", "sp", "vss", "sn", "dp"])
below_long = channel(-15.8, ["kp", "kn", "vss", "sp", "sn", "inp", "inn"])
upper = row("nmosHV", -6.0, 20, 1, [(1, "dp", "inp", "sn"), (1, "dn", "inn", "sp")], 0, 3.0)
for unit in upper:
    unit.wire(between_long, below_followers, up=False)
lower = [Mos("nmosHV", x, -11.0, 1, 20, 1, d, g, s, mirror=x < 0)
         for x, d, g, s in ((-21.58, "dn", "inn", "sp"), (2.1, "dp", "inp", "sn"))]
for unit in lower:
    unit.wire(between_long, below_long, up=True)
for x in (-24.18, -0.5, 23.18):
    tap("ptap1", x, -6.0, 1, 1, "vss", between_long)
    tap("ptap1", x + 0.6, -11.0, 1, 1, "vss", between_long)

# Interleave the bias sources, the switched ones outside, with the switches at the ends
bias_gates = channel(-22.0, ["dr", "vbn", "sel2k"])
bias = row("nmosHV", -19.6, 5, 1, [(3, "sn", "vbn", "kn"), (3, "sp", "vbn", "kp"), (1, "sn", "vbn", "vss"),
                                   (1, "sp", "vbn", "vss"), (1, "sp", "vbn", "vss"), (1, "sn", "vbn", "vss"),
                                   (3, "sp", "vbn", "kp"), (3, "sn", "vbn", "kn")], 1.2, 3.0)
switches = [Mos("nmosHV", -30.15, -19.6, 2, 0.45, 1, "kn", "sel2k", "vss", mirror=True),
            Mos("nmosHV", 29.02, -19.6, 2, 0.45, 1, "kp", "sel2k", "vss")]
for unit in bias + switches:
    unit.wire(below_long, bias_gates, up=True)
for x, height in ((-32.15, 3), (-0.5, 1), (31.15, 3)):
    tap("ptap1", x, -19.6, 1, height, "vss", below_long)

# Interleave the nmos mirror of the turned current
# vi keeps vss between itself and dp, which follows vdd, so the supply ripple stays off C_I.
above_pmos = channel(-28.4, ["vdd", "dp", "vss", "vi", "dr"])
nmirror = row("nmosHV", -25.2, 10, 1, [(2, "dr", "dr", "vss"), (2, "vi", "dr", "vss"),
                                       (2, "vi", "dr", "vss"), (2, "dr", "dr", "vss")], 1.5, 3.0)
for unit in nmirror:
    unit.wire(above_pmos, bias_gates, up=False)
for x in (-26.36, -0.5, 25.36):
    tap("ptap1", x, -25.2, 1, 2, "vss", above_pmos)

# Interleave the pmos mirrors of the up and down currents in one well
pmos_gates = channel(-33.0, ["dn", "dp"])
below_pmos = channel(-38.2, ["dr", "dn", "vdd"])
up_mirror = row("pmosHV", -31.2, 10, 1, [(2, "dp", "dp", "vdd"), (2, "vi", "dp", "vdd"),
                                         (2, "vi", "dp", "vdd"), (2, "dp", "dp", "vdd")], 1.5, 3.0)
for unit in up_mirror:
    unit.wire(above_pmos, pmos_gates, up=True)
down_mirror = row("pmosHV", -36.2, 10, 1, [(2, "dn", "dn", "vdd"), (2, "dr", "dn", "vdd"),
                                           (2, "dr", "dn", "vdd"), (2, "dn", "dn", "vdd")], 1.5, 3.0)
for unit in down_mirror:
    unit.wire(below_pmos, pmos_gates, up=False)
ntaps = [tap("ntap1", x, -31.2, 1, 2, "vdd", above_pmos) for x in (-26.36, -0.5, 25.36)]
ntaps += [tap("ntap1", x, -36.2, 1, 2, "vdd", below_pmos) for x in (-26.36, -0.5, 25.36)]
well("vdd", *boxes(up_mirror + down_mirror), *ntaps)

# Join the OTA's rows
riser(-14.6, follower_gates["inn"], below_followers["inn"], below_long["inn"])
riser(14.6, follower_gates["inp"], below_followers["inp"], below_long["inp"])
riser(-25.2, below_followers["sn"], between_long["sn"], below_long["sn"])
riser(25.2, below_followers["sp"], between_long["sp"], below_long["sp"])
riser(-27.0, between_long["dp"], above_pmos["dp"], pmos_gates["dp"])
riser(27.0, between_long["dn"], pmos_gates["dn"], below_pmos["dn"])
riser(-27.6, bias_gates["dr"], above_pmos["dr"], below_pmos["dr"])

# Draw the clamp below the OTA, nmos left and pmos right
print("dcc: drawing the clamp")
above_clamp = channel(-41.8, ["clp", "vdd", "clamp", "vi", "cln", "vss"])
clamp_gates = channel(-47.5, ["clamp", "sel5k", "sel2k", "dcc_en"])
clamp_n = [Mos("nmosHV", x, -44.6, w, 0.45, 1, d, g, s)
           for x, w, d, g, s in ((-19.0, 2, "vi", "clamp", "vss"), (-16.0, 1, "clamp", "dcc_en", "cln"),
                                 (-13.0, 1, "cln", "sel2k", "vss"), (-10.0, 1, "cln", "sel5k", "vss"))]
clamp_p = [Mos("pmosHV", x, -44.6, 1, 0.4, 1, d, g, s)
           for x, d, g, s in ((10.0, "clamp", "dcc_en", "vdd"), (13.0, "clamp", "sel2k", "clp"),
                              (16.0, "clp", "sel5k", "vdd"))]
for unit in clamp_n + clamp_p:
    unit.wire(above_clamp, clamp_gates, up=True)
for x in (-21.5, -7.5):
    tap("ptap1", x, -44.6, 1, 2, "vss", above_clamp)
well("vdd", *boxes(clamp_p), tap("ntap1", 19.0, -44.6, 1, 2, "vdd", above_clamp))
riser(-20.0, above_clamp["clamp"], clamp_gates["clamp"])

# Place C_I as two plates beside the OTA, top plates on vi and bottom plates on vss
print("dcc: drawing C_I")
SIDE = 57.735
plates = [cap(x, -49.235, SIDE) for x in (-34.5 - SIDE, 34.5)]
for x in (-33.0, 33.0):
    rect("TopMetal1", x, -28.02, x + (3.0 if x > 0 else -3.0), -26.38)
    plate_via(x, -27.2)
    riser(x, Spot(-27.2, "Metal3"), above_pmos["vi"])

# Run the supplies, the bias and the controls along the bottom on Metal4
buses = {"vss": Track("vss", -51.0, 1.0, "Metal4"), "vdd": Track("vdd", -52.4, 1.0, "Metal4")}
# Keep vi off cd, which carries the cascode's share of the supply ripple, with static pins between them.
for i, net in enumerate(["vbn", "sel2k", "sel5k", "vi", "dcc_en", "cd", "vref"]):
    buses[net] = Track(net, -53.4 - 0.6 * i, 0.3, "Metal4")
for plate in plates:
    rect("Metal5", plate.left - 0.6, -51.5, plate.right + 0.6, -49.835)
    for i in range(int(plate.width() // 2.0)):
        via("Metal4", plate.left + 1.0 + 2.0 * i, -51.0)
    buses["vss"].xs.append(plate.right)

# Strap the OTA and the clamp to the buses
for side in (-1, 1):
    riser(side * 25.8, below_followers["vss"], between_long["vss"], below_long["vss"], above_pmos["vss"],
          above_clamp["vss"], buses["vss"])
    riser(side * 26.4, below_followers["vdd"], above_pmos["vdd"], below_pmos["vdd"], above_clamp["vdd"],
          buses["vdd"])
riser(-28.2, bias_gates["vbn"], buses["vbn"])
riser(28.2, bias_gates["sel2k"], clamp_gates["sel2k"], buses["sel2k"])
riser(27.6, above_pmos["vi"], above_clamp["vi"], buses["vi"])
riser(-8.0, clamp_gates["sel5k"], buses["sel5k"])
riser(-7.4, clamp_gates["dcc_en"], buses["dcc_en"])

# Draw the signal-strength mirror under the buses, diode and output interleaved in two rows
# Its tracks run over the units, because 12 um fingers leave the band no room for channels beside the rows.
print("dcc: drawing the signal-strength mirror")
UNIT, GAP = activ_width(2, 10), 1.0
unit_xs = [-93.61 + i * (UNIT + GAP) for i in range(4)]
MIRROR = (unit_xs[0] + unit_xs[-1] + UNIT) / 2
mirror_gates = {"dg": Track("dg", -67.4)}
mirror_upper_ch = {net: Track(net, y) for net, y in (("dg", -65.2), ("rssi", -64.0), ("os", -62.7), ("ds", -60.7))}
mirror_lower_ch = {net: Track(net, y) for net, y in (("dg", -69.6), ("rssi", -70.8), ("os", -72.1), ("ds", -74.1))}


def mirror_row(y, order):
    nets = {"diode": ("dg", "dg", "ds"), "output": ("rssi", "dg", "os")}
    return [Mos("pmosHV", x, y, 24, 10, 2, *nets[name], mirror=x < MIRROR) for x, name in zip(unit_xs, order)]


mirror_upper = mirror_row(-66.6, ["diode", "output", "output", "diode"])
mirror_lower = mirror_row(-80.2, ["output", "diode", "diode", "output"])
for unit in mirror_upper:
    unit.wire(mirror_upper_ch, mirror_gates, up=True)
for unit in mirror_lower:
    unit.wire(mirror_lower_ch, mirror_gates, up=False)

# Tie the well by a strip above and below, which keeps every finger within the LU.a reach
strip = round(unit_xs[-1] + UNIT - unit_xs[0], 3)
tie_tracks = [Track("vdd", y + 0.3) for y in (-82.0, -53.8)]
ties = [tap("ntap1", unit_xs[0], y, strip, 1, "vdd", {"vdd": track}) for y, track in zip((-82.0, -53.8), tie_tracks)]
well("vdd", *boxes(mirror_upper + mirror_lower), *ties)

# Join the rows and take rssi to the bottom edge
BOTTOM = -83.0
riser(MIRROR, *tie_tracks, buses["vdd"])
riser(MIRROR - 6.0, mirror_upper_ch["dg"], mirror_gates["dg"], mirror_lower_ch["dg"])
riser(MIRROR - 12.0, mirror_upper_ch["ds"], mirror_lower_ch["ds"])
riser(MIRROR + 6.0, mirror_upper_ch["os"], mirror_lower_ch["os"])
pins["rssi"] = (-33.2, BOTTOM + 0.15)
riser(-33.2, Spot(BOTTOM + 0.15, "Metal3"), mirror_lower_ch["rssi"], mirror_upper_ch["rssi"])

# Put the cascode beside the mirror and the level shift in a well of its own on vcasc
print("dcc: drawing the cascode")
cascode_above = {"dg": mirror_gates["dg"], "cd": Track("cd", -66.8), "vref": Track("vref", -66.2)}
cascode_below = {"vcasc": Track("vcasc", -77.4), "vss": Track("vss", -78.0)}
cascode = Mos("nmosHV", -3.0, -72.2, 4, 1, 1, "dg", "vcasc", "cd")
cascode.wire(cascode_above, cascode_below, up=True)
tap("ptap1", -4.8, -72.2, 1, 4, "vss", cascode_below)
shift = Mos("pmosHV", 2.62, -76.2, 8, 1, 1, "vss", "vref", "vcasc")
shift.wire(cascode_below, cascode_above, up=False)
well("vcasc", shift.box(), tap("ntap1", 0.62, -76.2, 1, 8, "vcasc", cascode_below))
riser(-3.6, cascode_above["cd"], buses["cd"])
riser(shift.fingers[0].center().x, cascode_above["vref"], buses["vref"])
riser(5.5, cascode_below["vss"], buses["vss"])

# Lay the shift resistors side by side along the bottom, vcasc at the left end and vdd at the right
shifters = [Res(2.0, y, 0.5, 92, lying=True) for y in (-82.4, -81.0, -79.6)]
lefts, rights = zip(*(sorted(resistor.heads, key=lambda head: head.center().x) for resistor in shifters))
for low, high in ((rights[0], rights[1]), (lefts[1], lefts[2])):
    rect("Metal1", low.left, low.bottom, low.right, high.top)
riser(lefts[0].center().x, Spot(lefts[0].center().y), cascode_below["vcasc"])
riser(rights[2].center().x, Spot(rights[2].center().y), buses["vdd"])

# Degenerate the mirror with its two resistors on the upper row's source tracks
degeneration = {"ds": Res(10.0, -61.4, 1, 20, lying=True), "os": Res(10.0, -63.4, 1, 20, lying=True)}
supply = []
for net, resistor in degeneration.items():
    near, far = sorted(resistor.heads, key=lambda head: head.center().x)
    resistor.strap(resistor.heads.index(near), mirror_upper_ch[net])
    supply.append(far)
rect("Metal1", supply[1].left, supply[1].bottom, supply[0].right, supply[0].top)
riser(supply[0].center().x, Spot(supply[0].center().y), buses["vdd"])

# Label the ports
for net in ("vss", "vdd", "vbn", "sel2k", "sel5k", "dcc_en", "vi", "cd", "vref"):
    buses[net].xs.append(LEFT)
    label(net, "Metal4", LEFT + 0.1, buses[net].y)
for net in ("outn", "outp"):
    label(net, "Metal2", *pins[net])
label("rssi", "Metal3", *pins["rssi"])

finish(OUTPUT)
