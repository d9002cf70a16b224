# Layout of the sink pair
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import (ROOT, Mos, Res, Track, check, drop, finish, label, near, pcell, place,  # noqa: E402
                        rect, riser, shapes, start, via)

OUTPUT = os.path.join(ROOT, "build", "layout", "sink.gds")
start("sink")

# Order the units: D end dummy, U sink unit at x, d dummy unit at xr, C copy unit
ORDER = "DUdUdUdUdUdCdUdUdUdUdUD"
PITCH = 6.3
W, L, NG = 2, 2.5, 2
R_W, R_L = 1, 20
centre = ORDER.index("C")

# Set the rows from the top: substrate tie, far and near drain tracks, units, gate tracks, source bars,
# resistors and the vss rail
Y_TIE = 6.6
Y_FAR, Y_NEAR = 4.8, 2.0
Y_UNIT = 0.0
Y_VI, Y_VSS = -1.2, -1.8
Y_SOURCE = -2.6
Y_RES = Y_SOURCE + 0.3 - (R_L + 0.43)
Y_RAIL = Y_RES - 0.43 - 0.74
TOP, BOTTOM = Y_TIE + 1.6, Y_RAIL

# Lay the tracks. x and xr trade levels at the centre, so each gets five short and five long drops and
# the two routes match.
x_left, x_right = Track("x", Y_NEAR, 0.2), Track("x", Y_FAR, 0.2)
xr_left, xr_right = Track("xr", Y_FAR, 0.2), Track("xr", Y_NEAR, 0.2)
vi_track = Track("vi", Y_VI)
vss_gates = Track("vss", Y_VSS)
vss_rail = Track("vss", Y_RAIL + 0.52, 1.04, "Metal1")
vss_tie = Track("vss", Y_TIE + 0.5, 1.0, "Metal1")


def tie(x, y, w, l):
    """A ptap1 with its lower-left corner at x, y, its size checked."""
    cell = pcell("ptap1", {"w": f"{w}u", "l": f"{l}u"})
    activ = shapes(cell, "Activ")[0]
    check(near(activ.width(), w) and near(activ.height(), l), f"ptap1 w={w} l={l}")
    place(cell, x, y)


def port_riser(x, track, y_end, width=0.2):
    """Metal3 from a Metal2 track to the cell's edge, at the least width for x and xr."""
    via("Metal2", x, track.y)
    rect("Metal3", x - width / 2, min(track.y, y_end), x + width / 2, max(track.y, y_end))
    track.xs.append(x)


# Draw the units in one row at equal pitch, the copy at the centre
print("sink: drawing the row")
sinks = dummies = 0
units = []
for i, kind in enumerate(ORDER):
    left = (i - centre) * PITCH - 3.03
    if kind == "U":
        sinks += 1
        name, drain, gate = f"sink{sinks}", "x", "vi"
    elif kind == "d":
        dummies += 1
        name, drain, gate = f"dummy{dummies}", "xr", "vss"
    elif kind == "C":
        name, drain, gate = "copy", "cd", "vi"
    else:
        name, drain, gate = "vss", "vss", "vss"
    unit = Mos("nmosHV", left, Y_UNIT, W, L, NG, drain, gate, name)
    units.append((kind, unit))
    source_left, drain_x, source_right = unit.strips
    middle = unit.x + unit.width / 2

    # Strap the gate bar below to vi, or to vss for the dummies
    bar = unit.gate_bar(False, unit.fingers[0].center().x)
    drop(unit.fingers[0].center().x, bar, vi_track if gate == "vi" else vss_gates, 0.29)

    # Join the sources on the head of the unit's own resistor
    # An end dummy has every terminal on vss, so LVS drops it with its resistor.
    for x in (source_left, source_right):
        rect("Metal1", x - 0.08, Y_SOURCE, x + 0.08, Y_UNIT)
        if kind == "D":
            via("Metal1", x, Y_VSS)
            vss_gates.xs.append(x)
    rect("Metal1", source_left - 0.08, Y_SOURCE, source_right + 0.08, Y_SOURCE + 0.3)
    resistor = Res(middle - R_W / 2, Y_RES, R_W, R_L)
    check(near(resistor.heads[1].top, Y_SOURCE + 0.3) and near(resistor.heads[0].bottom, Y_RAIL + 0.74),
          f"rppd of {name} placement")
    vss_rail.xs.append(middle)

    # Take the drains up to their tracks, an end dummy's to the tie
    if kind == "U":
        drop(drain_x, Y_UNIT + 1, x_left if i < centre else x_right)
    elif kind == "d":
        drop(drain_x, Y_UNIT + 1, xr_left if i < centre else xr_right)
    elif kind == "D":
        rect("Metal1", drain_x - 0.08, Y_UNIT + 1, drain_x + 0.08, Y_TIE)
        rect("Metal1", source_left - 0.08, Y_UNIT + 1, source_right + 0.08, Y_UNIT + 1.3)
    else:
        rect("Metal1", drain_x - 0.08, Y_UNIT + 1, drain_x + 0.08, Y_UNIT + 1.445)
        via("Metal1", drain_x, Y_UNIT + 1.3)
        copy_drain = drain_x

# Cross x and xr over the copy unit, x on Metal2 and xr on Metal3
first, last = units[1][1].strips[1], units[-2][1].strips[1]
x_left.xs.extend([first, 0.6])
x_right.xs.extend([0.6, last])
rect("Metal2", 0.5, Y_NEAR, 0.7, Y_FAR)
xr_left.xs.extend([first, -1.6])
xr_right.xs.extend([1.6, last])
bridge = (Y_NEAR + Y_FAR) / 2
via("Metal2", -1.6, Y_FAR)
via("Metal2", 1.6, Y_NEAR)
rect("Metal3", -1.7, bridge - 0.1, -1.5, Y_FAR)
rect("Metal3", -1.7, bridge - 0.1, 1.7, bridge + 0.1)
rect("Metal3", 1.5, Y_NEAR, 1.7, bridge + 0.1)

# Tie the substrate along the whole row, above the tracks
row_left, row_right = units[0][1].x, units[-1][1].x + units[-1][1].width
tie(row_left - 1.1, Y_TIE, row_right - row_left + 2.2, 1.0)
vss_tie.xs.extend([row_left - 0.85, row_right + 0.85])

# Join the vss pieces at both ends of the row
for x in (row_left - 0.8, row_right + 0.8):
    riser(x, vss_rail, vss_gates, vss_tie)

# Bring the ports out: x and xr at the top edge as mirror images, vi and cd at the bottom edge
print("sink: drawing the ports")
port_riser(-40.0, x_left, TOP)
port_riser(40.0, xr_right, TOP)
port_riser(-1.2, vi_track, BOTTOM, 0.3)
via("Metal2", copy_drain, Y_UNIT + 1.3)
rect("Metal2", copy_drain - 0.145, Y_UNIT + 1.05, copy_drain + 0.145, Y_UNIT + 1.55)
rect("Metal3", copy_drain - 0.15, BOTTOM, copy_drain + 0.15, Y_UNIT + 1.445)

# Label the ports
label("x", "Metal3", -40.0, TOP)
label("xr", "Metal3", 40.0, TOP)
label("vi", "Metal3", -1.2, BOTTOM)
label("cd", "Metal3", copy_drain, BOTTOM)
label("vss", "Metal1", row_left, vss_rail.y)

finish(OUTPUT)
