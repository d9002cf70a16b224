#!/usr/bin/env python3
"""NWell of each pmosHV whose well is tied to a signal, as the kit's PCell draws it alone."""
import os
import sys

import klayout.db as pya

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
sys.path.insert(0, KIT + "/python")
sys.path.insert(0, KIT + "/python/pycell4klayout-api/source/python")
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

NWELL = (31, 0)
ACTIV = (1, 0)
GATPOLY = (5, 0)

# Devices of ip/ofcc.spice with their well on a signal, and the node of that well
DEVICES = [
    ("xp2", "X", 60.0, 0.4, 12),
    ("xbp2", "W", 120.0, 0.4, 24),
    ("xp1", "np", 20.0, 0.4, 5),
    ("xbp1", "bp", 40.0, 0.4, 10),
]


def draw(width, length, fingers):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    cell = layout.create_cell("pmosHV", "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)})
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))

    def region(layer):
        return pya.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    return region(NWELL), region(ACTIV), region(GATPOLY)


def main():
    failed = False
    for name, node, width, length, fingers in DEVICES:
        print(f"pcell_wells: drawing {name} (w={width}u l={length}u ng={fingers})", file=sys.stderr)
        nwell, activ, poly = draw(width, length, fingers)

        # Check the drawn device before its well is trusted
        gates = poly & activ
        drawn_width = sum(gate.bbox().height() for gate in gates.each()) * 0.001
        drawn_length = min(gate.bbox().width() for gate in gates.each()) * 0.001
        if gates.count() != fingers or abs(drawn_width - width) > 1e-3 or abs(drawn_length - length) > 1e-3:
            print(f"pcell_wells: {name} drew {gates.count()} gates, {drawn_width:.3f} um wide and "
                  f"{drawn_length:.3f} um long", file=sys.stderr)
            failed = True
            continue
        if nwell.count() != 1 or nwell.area() != nwell.bbox().area():
            print(f"pcell_wells: {name} NWell is not one rectangle", file=sys.stderr)
            failed = True
            continue

        box = nwell.bbox()
        print(f"{name} well at {node}: NWell {box.width() * 0.001:.3f} x {box.height() * 0.001:.3f} um, "
              f"area {nwell.area() * 1e-6:.3f} um2, perimeter {nwell.perimeter() * 0.001:.3f} um")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
