#!/usr/bin/env python3
"""Write tia_top with its loops opened, for the loop benches."""
import argparse
import sys
from pathlib import Path


def open_top(source):
    """Return tia_top as tia_top_open, with each W strap and the cancellation node brought out."""
    out, seen = [], set()
    for line in Path(source).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "tia_top"]:
            extra = ["fbn", "fbp"] + (["vi", "vis"] if "xsink" in Path(source).read_text() else [])
            out.append(" ".join([".subckt", "tia_top_open"] + words[2:] + extra))
            seen.add("subckt")
        elif words[:1] == ["xcore"]:
            # tia_core ports: in xr outn fbn outp fbp ...
            if words[3:7] != ["outn", "outn", "outp", "outp"]:
                sys.exit(f"open_top: {source}: xcore no longer straps outn to fbn and outp to fbp")
            words[4], words[6] = "fbn", "fbp"
            out.append(" ".join(words))
            seen.add("core")
        elif words[:1] == ["xsink"]:
            if words[3] != "vi":
                sys.exit(f"open_top: {source}: xsink no longer has its gates on vi")
            words[3] = "vis"
            out.append(" ".join(words))
            seen.add("sink")
        elif words[:1] == [".ends"]:
            out.append(".ends tia_top_open")
        else:
            out.append(line)
    for part in ("subckt", "core"):
        if part not in seen:
            sys.exit(f"open_top: {source}: found no {part} to rewrite")
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", default="../ip/tia_top.spice")
    parser.add_argument("--output", default="tia_top_open.spice")
    options = parser.parse_args()
    lines = open_top(options.source)
    header = ["* tia_top with its loops opened, written by bench/open_top.py from ip/tia_top.spice"]
    Path(options.output).write_text("\n".join(header + lines[1:]) + "\n")
    print(f"open_top: wrote {options.output}", file=sys.stderr)


if __name__ == "__main__":
    main()
