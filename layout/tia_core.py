# Layout of the TIA core
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import (ROOT, Mos, Res, Spot, Track, activ_width, cap, channel, finish, jog, label,  # noqa: E402
                        plate_via, rect, riser, start, tap, via, well)

OUTPUT = os.path.join(ROOT, "build", "layout", "tia_core.gds")
start("tia_core")

# Draw the input devices of both halves in common centroid
print("tia_core: drawing the centre")

# Interleave the nmos followers and X outputs finger by finger (main m, replica r)
order = ["dummy", "n1m", "n1r", "n2m", "n2r", "n2r", "n2m", "n2m", "n2r",
         "n2r", "n2m", "n2m", "n2r", "n2r", "n2m", "n1r", "n1m", "dummy"]
nets = {"dummy": ("vss", "vss", "vss"), "n1m": ("vdd", "vref", "nn_m"), "n1r": ("vdd", "vref", "nn_r"),
        "n2m": ("dp_m", "np_m", "in"), "n2r": ("dp_r", "np_r", "xr")}
below = channel(-5.8, ["nn_m", "nn_r", "vss", "in", "vdd", "xr", "dp_r", None, "dp_m"])
above = channel(4.9, ["vref", "np_m", "np_r"])
pitch = 1.34
left = -(len(order) * pitch - 0.21) / 2
for i, name in enumerate(order):
    Mos("nmosHV", left + i * pitch, 0.0, 4, 0.45, 1, *nets[name]).wire(below, above if name != "dummy" else None,
                                                                        up=False)
for x in (left - 1.5, -left + 0.5):
    tap("ptap1", x, 0.0, 1, 4, "vss", below)

# Place the pmos followers (well np) and X outputs (well X) in cross-coupled quads of wells
y_q2, y_q1 = 9.5, 23.5
q2_gates = channel(7.3, ["vref", "nn_m", "nn_r"])
q2_middle = channel(15.1, ["dn_m", "dn_r", "vss", "in", "np_m", "xr", "np_r"])
q1_middle = channel(19.3, ["np_r", "xr", "np_m", "in", "vss", "dn_m", "dn_r"])
q1_gates = channel(29.5, ["nn_m", "nn_r", "vref"])
gap = 2.6
quad = [("p1", 1.86), ("p2", 4.98), ("p2", 4.98), ("p1", 1.86)]
size = {"p1": (10, 2), "p2": (30, 6)}
rows = {y_q1: ["m", "m", "r", "r"], y_q2: ["r", "r", "m", "m"]}
span = sum(width + 1.3 + 1.24 for _, width in quad) + gap * 3
for y, halves in rows.items():
    x = -span / 2
    strips, gates = (q1_middle, q1_gates) if y == y_q1 else (q2_middle, q2_gates)
    for i, ((kind, width), half) in enumerate(zip(quad, halves)):
        w, ng = size[kind]
        body = "np_" + half if kind == "p1" else {"m": "in", "r": "xr"}[half]
        drain = "vss" if kind == "p1" else "dn_" + half
        gate = "vref" if kind == "p1" else "nn_" + half
        x += 0.62
        outer_tap = i < 2
        device = Mos("pmosHV", x + 1.3 if outer_tap else x, y, w, 0.4, ng, drain, gate, body, mirror=not outer_tap)
        device.wire(strips, gates, up=y == y_q2)
        tap_box = tap("ntap1", x if outer_tap else x + width + 0.3, y if y == y_q2 else y + 1.5, 1, 3.5, body, strips)
        well(body, device.box(), tap_box)
        x += width + 1.3 + 0.62 + gap

# Place the X-stage pmos sources above the quads
y_xsp = 33.1
xsp_below = channel(31.3, ["vdd", "np_m", "np_r"])
xsp_gates = channel(38.1, ["vbp"])
xsp = [Mos("pmosHV", x, y_xsp, 32, 1, 8, net, "vbp", "vdd", mirror=x < 0)
       for x, net in ((-0.5 - activ_width(8, 1), "np_m"), (0.5, "np_r"))]
for device in xsp:
    device.wire(xsp_below, xsp_gates, up=False)
well("vdd", *[device.box() for device in xsp],
     *[tap("ntap1", x, y_xsp, 1, 4, "vdd", xsp_below) for x in (-13.3, 12.3)])

# Lay the tracks of the switch gates and the resistor array
y_switch = -17.2
switch_gates = channel(-11.2, ["vss", "sel2k", "sel5k"])
y_array = -30.9
array_top = channel(-24.4, ["j2k_m", "j5k_m", "j2k_r", "j5k_r", "fbn", "fbp",
                            "end2k_m", "end5k_m", "end2k_r", "end5k_r", "in", "xr"])
array_bottom = channel(-34.3, ["vss", "j2k_m", "j5k_m", "j2k_r", "j5k_r"])


# Run the supply rails and bias buses on Metal4
def bus(net, y, width=0.3):
    return Track(net, y, width, "Metal4")


rails = {"vss": bus("vss", -36.6, 1.0), "vdd": bus("vdd", 40.0, 1.0)}
buses = {net: bus(net, 41.4 + 0.6 * i) for i, net in enumerate(["vbp", "vbn", "vbnc", "vbpc", "ccen"])}

# Strap the nets shared by both halves
riser(-13.0, above["vref"], q2_gates["vref"], q1_gates["vref"])
riser(13.0, rails["vss"], below["vss"], q2_middle["vss"], q1_middle["vss"])
riser(13.6, below["vdd"], xsp_below["vdd"], rails["vdd"])
riser(0.0, xsp_gates["vbp"], buses["vbp"])
ports = [q2_gates["vref"], switch_gates["sel2k"], switch_gates["sel5k"], array_top["fbn"], array_top["fbp"],
         *rails.values(), *buses.values()]


# Draw one OFCC with its feedback network; the replica lies at x = u, the main half mirrored

C_ZF_SIDE, R_ZF_WIDTH, R_ZF_LENGTH = 10.6, 0.7, 6.38
CC_SIDE, R_CC_LENGTH = 11.5, 4.8
GLOBAL = {"vdd", "vss", "vref", "vbn", "vbp", "vbnc", "vbpc", "sel2k", "sel5k", "ccen"}
PORTS = {"m": {"x": "in", "w": "outn", "zc": "zcm", "fb": "fbn"},
         "r": {"x": "xr", "w": "outp", "zc": "zcr", "fb": "fbp"}}


def half(side, h):
    def n(net):
        return net if net in GLOBAL else PORTS[h].get(net, f"{net}_{h}")

    def x(u, width=0.0):
        return u if side > 0 else -u - width

    def mos(kind, u, y, w, l, ng, d, g, s):
        return Mos(kind, x(u, activ_width(ng, l)), y, w, l, ng, n(d), n(g), n(s), mirror=side < 0)

    def res(u, y, w, l, lying=False):
        return Res(x(u, l if lying else w), y, w, l, lying)

    def chan(y, nets):
        return channel(y, [n(net) if net else None for net in nets])

    def legs(kind, u, y, w, l, pattern, pitch, nets, strips, gates, up, dummy_l, shift=0.0):
        """One row of single-finger units, in the order of pattern from the centre out."""
        units = []
        for i, letter in enumerate(pattern):
            unit = mos(kind, u + pitch * i, y, w, dummy_l if letter == "D" else l, 1, *nets[letter])
            unit.wire(strips, gates if letter != "D" else None, up=up, shift=shift)
            units.append(unit)
        if kind == "pmosHV":
            rect("pSD", min(unit.x for unit in units) - 0.18, y - 0.4, max(unit.x + unit.width for unit in units) + 0.18,
                 y + w + 0.4)
        return units

    def ends(resistor):
        """The heads of a lying resistor, inner one first."""
        return sorted(resistor.heads, key=lambda head: abs(head.center().x))

    # Place the X-stage nmos source beside the input row
    bias_n = chan(5.5, ["vbn"])
    mos("nmosHV", 14.2, -1.0, 10, 1, 2, "nn", "vbn", "vss").wire(below, bias_n, up=False)

    # Draw the pmos Z mirror, legs below and cascodes above
    # The mirror gates and the input cascode's drain share one track, so dp stays short.
    u_pmos, y_pmirror, y_pcascode = 20.5, -4.25, 3.2
    pbottom = chan(-8.45, ["vdd", "spi", "spo", "spc", "kpi", "kpo", "kpc"])
    pmiddle = chan(-1.0, ["dp", "vdd", "kpi", "kpo", "kpc", "zc", "z"])
    pcgates = chan(6.2, ["vbpc"])
    mirrors = legs("pmosHV", u_pmos, y_pmirror, 2.25, 0.4, "DIOIOCOIOID", 1.6,
                   {"I": ("kpi", "dp", "spi"), "O": ("kpo", "dp", "spo"), "C": ("kpc", "dp", "spc"), "D": ("vdd",) * 3},
                   pbottom, pmiddle, up=False, dummy_l=0.4, shift=0.3)
    cascodes = legs("pmosHV", u_pmos, y_pcascode, 2, 0.4, "DIOIOCOIOID", 1.6,
                    {"I": ("dp", "vbpc", "kpi"), "O": ("z", "vbpc", "kpo"), "C": ("zc", "vbpc", "kpc"), "D": ("vdd",) * 3},
                    pmiddle, pcgates, up=False, dummy_l=0.4)
    taps = [tap("ntap1", x(u, 1), y_pmirror, 1, y_pcascode + 2 - y_pmirror, "vdd", pbottom)
            for u in (u_pmos - 1.5, u_pmos + 1.6 * 10 + 1.08 + 0.3)]
    well("vdd", *[unit.box() for unit in mirrors + cascodes], *taps)
    for u, net in ((38.3, "kpi"), (38.9, "kpo"), (39.5, "kpc")):
        riser(x(u), pbottom[n(net)], pmiddle[n(net)])
    riser(x(18.6), below[n("dp")], pmiddle[n("dp")])

    # Add its source resistors below, with their vdd ends in one column
    degeneration = [res(42.0 - l, y, w, l, lying=True)
                    for y, w, l in [(-12.4, 3, 22), (-16.3, 3, 22), (-17.7, 0.5, 14.86)]]
    for resistor, net, u in zip(degeneration, ["spi", "spo", "spc"], [None, 20.4, None]):
        head, tail = ends(resistor)
        jog(head, x(u) if u else head.center().x, pbottom[n(net)])
    riser(ends(degeneration[0])[1].center().x, *[Spot(ends(r)[1].center().y) for r in degeneration],
          pbottom["vdd"], pmiddle["vdd"], rails["vdd"])

    # Lay R_zf between the two cascode rows
    r_zf = res(31.5, 6.9, R_ZF_WIDTH, R_ZF_LENGTH, lying=True)
    zf_head, z_head = ends(r_zf)

    # Draw the nmos Z mirror, cascodes below, legs and source resistors above
    u_nmos, y_ncascode, y_nmirror = 19.5, 9.4, 15.56
    ncgates = chan(8.4, ["vbnc"])
    nmiddle = chan(11.0, ["z", "zc", "knc", "kno", "kni", "vss", "dn"])
    ntop = chan(18.1, ["knc", "kno", "kni", "snc", "sno", "sni", "vss"])
    legs("nmosHV", u_nmos, y_ncascode, 1, 0.45, "DIOIOCOIOID", 1.9,
         {"I": ("dn", "vbnc", "kni"), "O": ("z", "vbnc", "kno"), "C": ("zc", "vbnc", "knc"), "D": ("vss",) * 3},
         nmiddle, ncgates, up=True, dummy_l=1)
    legs("nmosHV", u_nmos, y_nmirror, 1.875, 1, "DIOIOCOIOID", 1.9,
         {"I": ("kni", "dn", "sni"), "O": ("kno", "dn", "sno"), "C": ("knc", "dn", "snc"), "D": ("vss",) * 3},
         ntop, nmiddle, up=True, dummy_l=1, shift=0.45)
    for u in (u_nmos - 1.5, u_nmos + 1.9 * 11 + 0.3):
        tap("ptap1", x(u, 1), y_ncascode, 1, y_nmirror + 1.875 - y_ncascode, "vss", nmiddle)
    for u, net in ((18.2, "knc"), (18.8, "kno"), (19.4, "kni")):
        riser(x(u), nmiddle[n(net)], ntop[n(net)])
    sources = [res(u_nmos + 0.8 * i, y, w, l, lying=True)
               for i, (y, w, l) in enumerate([(22.5, 3, 10.6), (26.4, 3, 10.6), (30.3, 0.5, 6.93)])]
    for resistor, net in zip(sources, ["sni", "sno", "snc"]):
        tail, head = ends(resistor)
        riser(head.center().x, Spot(head.center().y), ntop[n(net)])
        riser(tail.center().x, Spot(tail.center().y), ntop["vss"])
    riser(x(17.3), q2_middle[n("dn")], nmiddle[n("dn")], q1_middle[n("dn")])

    # Put C_Zf over the pmos mirror and Cc over the nmos mirror
    cap(x(25.0, C_ZF_SIDE), -4.5, C_ZF_SIDE)
    cap(x(24.0, CC_SIDE), 10.4, CC_SIDE)
    rect("TopMetal1", x(30.4), 5.0, x(32.04), 8.62)
    plate_via(zf_head.center().x, 7.8)
    riser(zf_head.center().x, Spot(zf_head.center().y), Spot(7.8, "Metal3"))
    rect("TopMetal1", x(35.0), 15.18, x(39.1), 16.82)
    plate_via(z_head.center().x, 16.0)
    riser(z_head.center().x, pmiddle[n("z")], Spot(z_head.center().y), nmiddle[n("z")], Spot(16.0, "Metal3"))
    riser(x(40.2), pmiddle[n("zc")], nmiddle[n("zc")])

    # Draw the W buffer's nmos row with the Cc switch
    y_buffer = 0.0
    buffer_below = chan(-5.0, ["vss", "vdd", "bn", "w", "ccres"])
    buffer_gates = chan(7.0, ["z", "vbn", "bp", "ccen"])
    for device in (mos("nmosHV", 45.5, y_buffer, 6, 0.45, 1, "ccres", "ccen", "vss"),
                   mos("nmosHV", 47.2, y_buffer, 16, 0.45, 4, "vdd", "z", "bn"),
                   mos("nmosHV", 51.4, y_buffer, 20, 1, 4, "bn", "vbn", "vss"),
                   mos("nmosHV", 57.8, y_buffer, 48, 0.45, 12, "vdd", "bp", "w")):
        device.wire(buffer_below, buffer_gates, up=False)
    for u in (44.0, 68.6):
        tap("ptap1", x(u, 1), y_buffer, 1, 6, "vss", buffer_below)

    # Draw the W buffer's pmos rows in wells bp, W and vdd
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

    # Place the feedback switches below the input row
    for device in (mos("nmosHV", 1.0, y_switch, 10, 0.45, 2, "end5k", "sel5k", "x"),
                   mos("nmosHV", 3.5, y_switch, 25, 0.45, 5, "end2k", "sel2k", "x")):
        device.wire(array_top, switch_gates, up=False)
    tap("ptap1", x(8.5, 1), y_switch, 1, 5, "vss", switch_gates)

    # Strap this half's nets in the centre
    riser(x(2.6), array_top[n("x")], below[n("x")], q2_middle[n("x")], q1_middle[n("x")])
    riser(x(11.0), above[n("np")], q2_middle[n("np")], q1_middle[n("np")], xsp_below[n("np")])
    riser(x(12.0), below[n("nn")], q2_gates[n("nn")], q1_gates[n("nn")])
    riser(x(9.0), switch_gates["vss"], below["vss"])
    riser(x(14.9), bias_n["vbn"], buses["vbn"])

    # Strap the supplies
    rect("Metal4", x(35.8), -4.95, x(41.2), -4.65)
    via("Metal4", x(35.8), -4.8)
    riser(x(41.2), rails["vss"], Spot(-4.8, "Metal4"), nmiddle["vss"], ntop["vss"])
    riser(x(74.2), rails["vss"], buffer_below["vss"], between["vss"])
    riser(x(73.5), buffer_below["vdd"], source_above["vdd"], rails["vdd"])

    # Strap the bias lines
    riser(x(43.0), ncgates["vbnc"], buses["vbnc"])
    riser(x(43.6), pcgates["vbpc"], buses["vbpc"])
    riser(x(44.2), buffer_gates["vbn"], buses["vbn"])
    riser(x(44.8), buffer_gates["ccen"], buses["ccen"])
    riser(x(46.0), output_gates["vbp"], buses["vbp"])

    # Lay R_cc below the W buffer, between the Cc plate and its switch
    r_cc = res(45.7, -9.4, 1, R_CC_LENGTH, lying=True)
    plate_head, switch_head = ends(r_cc)
    rect("Metal4", x(35.8), 9.95, plate_head.center().x, 10.25)
    via("Metal4", x(35.8), 10.1)
    riser(plate_head.center().x, Spot(plate_head.center().y), Spot(10.1, "Metal4"))
    riser(switch_head.center().x, Spot(switch_head.center().y), buffer_below[n("ccres")])

    # Strap the W buffer
    riser(x(46.3), nmiddle[n("z")], buffer_gates[n("z")], follower_gates[n("z")])
    riser(x(47.0), buffer_gates[n("bp")], between[n("bp")], source_above[n("bp")])
    riser(x(57.5), buffer_below[n("bn")], output_gates[n("bn")])
    riser(x(68.4), buffer_below[n("w")], between[n("w")])
    ports.extend([between[n("w")], pmiddle[n("zc")], below[n("x")]])


for side, h, name in ((-1, "m", "main"), (1, "r", "replica")):
    print(f"tia_core: drawing the {name} half")
    half(side, h)

# Interleave the feedback strings of both halves in one array, a dummy at each end
print("tia_core: drawing the feedback strings")
left_half = ["5k_m", "5k_r", "2k_m", "5k_r", "5k_m", "2k_r", "5k_m", "5k_r", "5k_m", "2k_r", "5k_m", "5k_r", "2k_m", "5k_r"]
order = ["dummy"] + left_half + left_half[::-1] + ["dummy"]
pitch = 3.85
units = [Res(-(29 * pitch + 3) / 2 + pitch * i, y_array, 3, 5.51) for i in range(len(order))]
for unit, name in zip(units, order):
    if name == "dummy":
        bottom, top_head = unit.heads
        rect("Metal1", bottom.center().x - 0.25, bottom.bottom, bottom.center().x + 0.25, top_head.top)
        unit.strap(0, array_bottom["vss"])
        riser(bottom.center().x, array_bottom["vss"], rails["vss"])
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

# Label the ports
for track in ports:
    label(track.net, track.metal, min(track.xs), track.y)

finish(OUTPUT)
