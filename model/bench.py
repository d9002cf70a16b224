"""Model bench."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"

# fixture values of the bench photodiode and the replica's dummy wiring
PHOTODIODE_C = 0.5e-12
PHOTODIODE_R = 100e6
DUMMY_WIRE_C = 20e-15

# plots of model_char.raw in the order the deck writes them
OFCC_PLOTS = [
    ("z_from_iz", "w_from_iz"),
    ("x_from_ix", "z_from_ix", "zc_from_ix"),
    ("w_from_iw",),
    ("x_from_vy",),
    ("yx",),
    ("yzc",),
]
OFCC_VECTORS = [
    ("v(xdut.xcore.zm)", "v(outn)"),
    ("v(in)", "v(xdut.xcore.zm)", "i(vzc)"),
    ("v(outn)",),
    ("v(in)",),
    ("i(vxdrv)",),
    ("i(vzc)",),
]
NETWORK_PLOTS = [("y_fb", "x_from_vfb"), ("yx_on",)]
NETWORK_VECTORS = [("i(vfb)", "i(vxdrv)"), ("i(vxdrv)",)]
NOISE_KEYS = ("vz_open", "vx_open", "vz_short")

# ngspice counts a source's current from its + node through the source, so a current
# into the driven node is the negative of the source's current
SIGNS = {"zc_from_ix": 1.0, "yx": -1.0, "yzc": -1.0, "y_fb": -1.0, "x_from_vfb": 1.0, "yx_on": -1.0}


# select levels as shares of vdd, and the largest DC step between X, W and fbn
PIN_HIGH = 0.9
PIN_LOW = 0.1
SERVO_TOLERANCE = 1e-3


class BenchError(Exception):
    pass


def log(message):
    print(f"model bench: {message}", file=sys.stderr, flush=True)


# Decks

def char_top(source, target):
    """Write tia_top with ccen and the head of the main string as ports, and a drive on Y."""
    lines = Path(source).read_text().splitlines()
    out = []
    seen = {"subckt": False, "core": False, "bias": False}
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "tia_top"]:
            out.append(" ".join([".subckt", "tia_top_char"] + words[2:] + ["ccen", "fbn"]))
            seen["subckt"] = True
        elif words and words[0] == "xcore":
            if words[4] != "outn" or words[11] != "sel2k" or words[12] != "vref":
                raise BenchError(f"{source}: xcore no longer has outn at fbn, sel2k at ccen and vref at vref")
            words[4], words[11] = "fbn", "ccen"
            out.append(" ".join(words))
            seen["core"] = True
        elif words and words[0] == "xbias":
            if words[2] != "vref":
                raise BenchError(f"{source}: xbias no longer has vref as its second port")
            words[2] = "vrefbias"
            out.append(" ".join(words))
            out.append("vyinj vref vrefbias dc 0 ac {ay}")
            seen["bias"] = True
        else:
            out.append(line)
    missing = [key for key, found in seen.items() if not found]
    if missing:
        raise BenchError(f"{source}: cannot find {', '.join(missing)} to rewrite")
    Path(target).write_text("* tia_top for the model bench, written by model/bench.py from ip/tia_top.spice\n"
                            + "\n".join(out) + "\n")


def check_probes(netlist, names=("zm",)):
    """Fail unless tia_core keeps the inner nets that the fixture drives by name."""
    text = Path(netlist).read_text()
    start = re.search(r"^\.subckt\s+tia_core\b", text, re.MULTILINE | re.IGNORECASE)
    if start is None:
        raise BenchError(f"{netlist} holds no tia_core")
    end = re.search(r"^\.ends\b", text[start.end():], re.MULTILINE | re.IGNORECASE)
    body = text[start.end():start.end() + (end.start() if end else len(text))]
    for name in names:
        if not re.search(rf"(?<![\w.]){re.escape(name)}(?![\w.])", body):
            raise BenchError(f"tia_core in {netlist} has no net {name}, so the fixture would drive "
                             f"a floating node; an extraction without the schematic's net names "
                             f"cannot be characterised")


def compose(deck, folder, header, netlist, local=()):
    """Write a deck into the run folder with the corner's header and cells ahead of its own lines."""
    lines = Path(deck).read_text().splitlines()
    corner = [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")]
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".control"]:
            # state the corner's parameters again after the deck's own defaults
            out.extend(corner)
            out.append(line)
        elif words[:1] == [".include"]:
            name = Path(words[1]).name
            if name in local:
                path = Path(folder) / name
            elif name == "tia_top.spice":
                path = ROOT / "ip" / name
            else:
                path = BENCH / name
            if not path.exists():
                raise BenchError(f"{deck}: included file {path} is missing")
            out.append(f".include {path}")
        else:
            out.append(line)
    target = Path(folder) / Path(deck).name
    target.write_text("\n".join(out) + "\n")
    return target


def simulate(deck, folder):
    log(f"running {deck.name}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{deck.stem}.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error") or "simulation(s) aborted" in line.lower()
              or "timestep too small" in line.lower()]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {result.returncode}"
        raise BenchError(f"{deck.name} failed: {reason}")


# Characterisation

def response(plot, vector, sign=1.0):
    if not plot.has(vector):
        raise BenchError(f"plot {plot.index} of model_char.raw has no {vector}")
    values = sign * np.asarray(plot[vector], dtype=complex)
    return {"re": values.real.tolist(), "im": values.imag.tolist()}


def check_operating(plot, what, pins):
    """Fail unless an op plot has the intended pins and the servo holds X, W and fbn together."""
    if plot.kind != "op":
        raise BenchError(f"plot {plot.index} of model_char.raw should be the op of {what}, "
                         f"it is {plot.kind}")
    level = {name: float(np.real(plot[f"v({name})"][0])) for name in
             ("vdd", "sel2k", "sel5k", "ccen", "in", "outn", "fbn")}
    for name, high in zip(("sel2k", "sel5k", "ccen"), pins):
        share = level[name] / level["vdd"]
        if (high and share < PIN_HIGH) or (not high and share > PIN_LOW):
            raise BenchError(f"{what}: {name} is at {level[name]:.3f} V of {level['vdd']:.3f} V, "
                             f"it should be {'high' if high else 'low'}")
    for name in ("outn", "fbn"):
        if abs(level[name] - level["in"]) > SERVO_TOLERANCE:
            raise BenchError(f"{what}: {name} is {1e3 * (level[name] - level['in']):.2f} mV from X, "
                             f"so the servo does not hold the operating point")
    return plot


def characterisation(plots, corner):
    kinds = [plot.kind for plot in plots]
    expected = 1 + 2 * (1 + len(OFCC_PLOTS)) + 2 * (1 + len(NETWORK_PLOTS)) + len(NOISE_KEYS)
    if len(plots) != expected:
        raise BenchError(f"model_char.raw holds {len(plots)} plots, {expected} expected ({', '.join(kinds)})")

    operating = check_operating(plots[0], "the servo's operating point", (False, False, False))
    position = 1
    frequency = plots[2].scale.real
    data = {
        "format": "ofcc-characterisation 1",
        "corner": corner,
        "operating_point": {"x": float(operating["v(in)"][0].real), "w": float(operating["v(outn)"][0].real),
                            "z": float(operating["v(xdut.xcore.zm)"][0].real)},
        "frequency": frequency.tolist(),
        "fixture": {"c_pd": PHOTODIODE_C, "r_pd": PHOTODIODE_R, "c_dummy_wire": DUMMY_WIRE_C},
    }

    def take(keys, vectors):
        nonlocal position
        plot = plots[position]
        position += 1
        if plot.kind != "ac" or plot.points != frequency.size or not np.allclose(plot.scale.real, frequency):
            raise BenchError(f"plot {plot.index} of model_char.raw is not the common ac sweep")
        return {key: response(plot, vector, SIGNS.get(key, 1.0)) for key, vector in zip(keys, vectors)}

    for state, pins in (("ccen0", (False, False, False)), ("ccen1", (False, False, True))):
        check_operating(plots[position], state, pins)
        position += 1
        data[state] = {}
        for keys, vectors in zip(OFCC_PLOTS, OFCC_VECTORS):
            data[state].update(take(keys, vectors))

    for setting, pins in (("network2k", (True, False, True)), ("network5k", (False, True, False))):
        check_operating(plots[position], setting, pins)
        position += 1
        data[setting] = {}
        for keys, vectors in zip(NETWORK_PLOTS, NETWORK_VECTORS):
            data[setting].update(take(keys, vectors))

    noise = {}
    for key in NOISE_KEYS:
        plot = plots[position]
        position += 1
        if not plot.has("onoise_spectrum"):
            raise BenchError(f"plot {plot.index} of model_char.raw has no onoise_spectrum")
        noise["frequency"] = plot.scale.real.tolist()
        noise[key] = np.abs(plot["onoise_spectrum"]).tolist()
    data["noise"] = noise
    return data


# Transistors

def transistor_figures(folder, header, netlist):
    from argparse import Namespace

    from measure import raw
    from measure.benches import run

    figures = {}
    simulate(compose(BENCH / "ac.sp", folder, header, netlist), folder)
    figures.update(run("ac", raw.read(Path(folder) / "ac.raw"), Namespace(stop=10e9, settings="2k,5k")))
    simulate(compose(BENCH / "noise.sp", folder, header, netlist), folder)
    figures.update(run("noise", raw.read(Path(folder) / "noise.raw"),
                       Namespace(stop=1e9, settings="5k", fmin=1e3, fmax=120e6)))
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("--characterise-only", action="store_true",
                        help="write characterisation.json and stop")
    options = parser.parse_args(arguments)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = {"name": os.environ["SIGNOFF_CORNER"], "process": os.environ["SIGNOFF_PROCESS"],
                  "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}
    except KeyError as error:
        print(f"model bench: error: {error.args[0]} is not set; run it from signoff", file=sys.stderr)
        return 1

    sys.path.insert(0, str(ROOT))
    from measure import MeasureError, raw

    try:
        # characterise the OFCC
        check_probes(netlist)
        char_top(ROOT / "ip" / "tia_top.spice", folder / "tia_top_char.spice")
        deck = compose(BENCH / "model_char.sp", folder, header, netlist, local=("tia_top_char.spice",))
        simulate(deck, folder)
        data = characterisation(raw.read(folder / "model_char.raw"), corner)
        path = folder / "characterisation.json"
        path.write_text(json.dumps(data))
        log(f"wrote {path.name}")
    except (BenchError, MeasureError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        return 1
    if options.characterise_only:
        return 0

    import model

    try:
        # fit and predict
        parameters = model.fit(model.read_characterisation(path))
        for name, value, unit in parameters.as_table():
            log(f"{name} = {value:.4g} {unit}")
        predicted = {setting: model.bandwidth(parameters, setting) for setting in ("2k", "5k")}

        # the transistors' own responses
        measured = transistor_figures(folder, header, netlist)
    except (BenchError, MeasureError, model.ModelError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        return 1

    errors = {setting: abs(predicted[setting] / (measured[f"bw_{setting}_mhz"] * 1e6) - 1) * 100
              for setting in predicted}
    figures = {
        "model_bw_2k_mhz": predicted["2k"] / 1e6,
        "model_bw_5k_mhz": predicted["5k"] / 1e6,
        "bw_2k_mhz": measured["bw_2k_mhz"],
        "bw_5k_mhz": measured["bw_5k_mhz"],
        "bw_error_2k_pct": errors["2k"],
        "bw_error_5k_pct": errors["5k"],
        "bw_error_pct": max(errors.values()),
        "model_ratio": model.ratio(parameters),
        "ratio": measured["ratio"],
        "model_irn_na": model.input_noise(parameters, "5k") * 1e9,
        "irn_na": measured["irn_na"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
