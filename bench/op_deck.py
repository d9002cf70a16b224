#!/usr/bin/env python3
"""Write the operating-point bench, with a probe on every MOS of tia_top."""
import argparse
import re
import sys
from pathlib import Path

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")


def subcircuits(folder):
    """{name: [(instance, cell)]} of every .subckt in the folder's .spice files."""
    found, current = {}, None
    for path in sorted(Path(folder).glob("*.spice")):
        text = re.sub(r"\n\+", " ", path.read_text())
        for line in text.split("\n"):
            words = re.sub(r"\s\$.*", "", line).split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = found.setdefault(words[1].lower(), [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "xX":
                cell = [word for word in words[1:] if "=" not in word][-1].lower()
                current.append((words[0].lower(), cell))
    return found


def flatten(found, cell, path):
    for instance, child in found.get(cell, []):
        if child in DEVICES:
            yield f"{path}.{instance}", child
        elif child in found:
            yield from flatten(found, child, f"{path}.{instance}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ip", default="../ip")
    parser.add_argument("--output", default="op.sp")
    options = parser.parse_args()

    found = subcircuits(options.ip)
    devices = list(flatten(found, "tia_top", "xdut"))
    # The feedback and Cc switches carry no DC current and sit in triode by design. The bench runs with
    # dcc_en low, so the sink pair and the copy are off and vi is clamped, and the cancellation loop's
    # devices are judged by its own benches with the loop closed.
    judged = [(path, kind) for path, kind in devices
              if not re.search(r"\.xsw\w*$", path) and not re.match(r"xdut\.(xdcc|xsink)\.", path)]

    probes = []
    for number, (path, kind) in enumerate(judged):
        name = f"@n.{path}.n{kind}"
        arrow = ">" if number == 0 else ">>"
        probes.append(f"print {name}[vds] {name}[vdss] {name}[ids] {arrow} devices.txt")

    deck = f"""* OFCC front end, operating point
* Written by bench/op_deck.py from ip/, {len(judged)} of {len(devices)} devices probed.

.include ../ip/tia_top.spice
.include photodiode.spice
.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=0 on5k=1 ondcc=0

* front end
xdut in outn outp zcm zcr rssi sel2k sel5k dcc_en iref vpd vdd 0 tia_top
ibias vdd iref 50u

* supplies
vsup vdd 0 {{vdd}}
vls vdd_ls 0 {{vdd_ls}}
vpdbias vpd 0 {{vpd}}

* dark photodiode
xpd in vpd drive photodiode
vdrive drive 0 0

.control
shell rm -f op.raw devices.txt

* 5 kOhm, saturation margin of every device
op
write op.raw v(vdd) v(sel2k) v(sel5k)
""" + "\n".join(probes) + "\n.endc\n.end\n"
    Path(options.output).write_text(deck)
    print(f"op_deck: {len(judged)} devices probed, {len(devices) - len(judged)} switches and loop devices left out, "
          f"written to {options.output}", file=sys.stderr)


if __name__ == "__main__":
    main()
