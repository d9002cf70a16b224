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
above_pmos = channel(-28.4, ["vdd", "dp", "vi", "dr", "vss"])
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
above_clamp = channel(-41.8, ["clp", "vdd", "vi", "clamp", "cln", "vss"])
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
for i, net in enumerate(["vbn", "sel2k", "sel5k", "dcc_en", "vi", "cd"]):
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

# Draw the signal-strength mirror below the buses, diode and output interleaved in two rows
print("dcc: drawing the signal-strength mirror")
MIRROR = -62.0
mirror_above = channel(-60.0, ["vdd", "rssi", "cd", "os", "ds"])
mirror_gates = channel(-68.0, ["cd"])
mirror_below = channel(-78.4, ["vdd", "rssi", "cd", "os", "ds"])


def mirror_row(y, first, second):
    width = activ_width(1, 10)
    nets = {"diode": ("cd", "cd", "ds"), "output": ("rssi", "cd", "os")}
    xs = [MIRROR - 1.5 - 2 * width - 1.5, MIRROR - 1.5 - width, MIRROR + 1.5, MIRROR + 1.5 + width + 1.5]
    return [Mos("pmosHV", x, y, 6, 10, 1, *nets[name], mirror=x < MIRROR)
            for x, name in zip(xs, [first, second, second, first])]


mirror_upper = mirror_row(-66.8, "diode", "output")
mirror_lower = mirror_row(-75.2, "output", "diode")
for unit in mirror_upper:
    unit.wire(mirror_above, mirror_gates, up=True)
for unit in mirror_lower:
    unit.wire(mirror_below, mirror_gates, up=False)
mirror_taps = [tap("ntap1", MIRROR + dx, -66.8, 1, 6, "vdd", mirror_above) for dx in (-26.36, -0.5, 25.36)]
mirror_taps += [tap("ntap1", MIRROR + dx, -75.2, 1, 6, "vdd", mirror_below) for dx in (-26.36, -0.5, 25.36)]
well("vdd", *boxes(mirror_upper + mirror_lower), *mirror_taps)
for dx, net in ((-28.2, "ds"), (-28.8, "os"), (28.2, "cd"), (28.8, "rssi")):
    riser(MIRROR + dx, mirror_above[net], mirror_below[net])
riser(MIRROR - 29.4, mirror_above["vdd"], mirror_below["vdd"], buses["vdd"])
riser(MIRROR + 27.6, mirror_gates["cd"], mirror_above["cd"], buses["cd"])

# Degenerate the mirror with its two resistors below it
degeneration = {"ds": Res(MIRROR - 21.0, -81.0, 1, 20, lying=True), "os": Res(MIRROR + 1.0, -81.0, 1, 20, lying=True)}
for net, resistor in degeneration.items():
    near, far = sorted(resistor.heads, key=lambda head: abs(head.center().x - MIRROR))
    resistor.strap(resistor.heads.index(near), mirror_below[net])
    resistor.strap(resistor.heads.index(far), mirror_below["vdd"])

# Take rssi to the bottom edge
BOTTOM = -83.0
rect("Metal3", MIRROR + 28.65, BOTTOM, MIRROR + 28.95, -77.8)
pins["rssi"] = (MIRROR + 28.8, BOTTOM + 0.15)

# Label the ports
for net in ("vss", "vdd", "vbn", "sel2k", "sel5k", "dcc_en", "vi", "cd"):
    buses[net].xs.append(LEFT)
    label(net, "Metal4", LEFT + 0.1, buses[net].y)
for net in ("outn", "outp"):
    label(net, "Metal2", *pins[net])
label("rssi", "Metal3", *pins["rssi"])

finish(OUTPUT)
