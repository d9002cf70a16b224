"""Model bench deck handling."""

from pathlib import Path

import pytest

from model.bench import BenchError, char_top, characterisation, check_operating, check_probes, compose

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "ip" / "tia_top.spice"

HEADER = """* corner
.temp 85
.param vdd=3.0
.param vdd_ls=3.0
"""
NETLIST = """* cells
.subckt tia_core in xr outn fbn outp fbp zcm zcr sel2k sel5k ccen vref vbn vbp vbnc vbpc vdd vss
X0 zm in vss vss sg13_hv_nmos w=1u l=1u
.ends tia_core
.subckt bias iref vref vbn vbp vbnc vbpc vdd vss
X1 vref zm vss vss sg13_hv_nmos w=1u l=1u
.ends bias
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# tia_top rewrite

def test_char_top_brings_out_ccen_and_fbn(tmp_path):
    char_top(TOP, tmp_path / "tia_top_char.spice")
    lines = (tmp_path / "tia_top_char.spice").read_text().splitlines()
    subckt = next(line.split() for line in lines if line.startswith(".subckt"))
    assert subckt[1] == "tia_top_char" and subckt[-2:] == ["ccen", "fbn"]
    core = next(line.split() for line in lines if line.startswith("xcore"))
    assert core[3:5] == ["outn", "fbn"] and core[11] == "ccen"
    assert "vyinj vref vrefbias dc 0 ac {ay}" in lines


def test_char_top_refuses_a_changed_core_line(tmp_path):
    text = TOP.read_text().replace("outn outn outp outp", "outn fbn outp outp")
    source = write(tmp_path, "tia_top.spice", text)
    with pytest.raises(BenchError, match="no longer has outn"):
        char_top(source, tmp_path / "tia_top_char.spice")


# inner net names

def test_probes_found_in_tia_core(tmp_path):
    check_probes(write(tmp_path, "cells.spice", NETLIST))


def test_probes_lost_in_extraction_fail(tmp_path):
    renamed = NETLIST.replace("X0 zm", "X0 net_12_3")
    with pytest.raises(BenchError, match="no net zm"):
        check_probes(write(tmp_path, "cells.spice", renamed))


def test_missing_tia_core_fails(tmp_path):
    with pytest.raises(BenchError, match="no tia_core"):
        check_probes(write(tmp_path, "cells.spice", NETLIST.replace("tia_core", "other")))


# deck composition

def test_compose_restates_the_corner_after_the_deck(tmp_path):
    deck = write(tmp_path, "deck.sp", "* title\n.include loads.spice\n.param vdd=3.3\n.control\nop\n.endc\n.end\n")
    header = write(tmp_path, "header.spice", HEADER)
    netlist = write(tmp_path, "cells.spice", NETLIST)
    folder = tmp_path / "run"
    folder.mkdir()
    lines = compose(deck, folder, header, netlist).read_text().splitlines()
    assert lines[:3] == ["* title", f".include {header}", f".include {netlist}"]
    assert lines[3] == f".include {ROOT / 'bench' / 'loads.spice'}"
    control = lines.index(".control")
    assert lines.index(".param vdd=3.3") < lines.index(".param vdd=3.0") < control


def test_compose_fails_on_a_missing_include(tmp_path):
    deck = write(tmp_path, "deck.sp", "* title\n.include nothing.spice\n.end\n")
    header = write(tmp_path, "header.spice", HEADER)
    with pytest.raises(BenchError, match="is missing"):
        compose(deck, tmp_path, header, header)


# raw file layout

class Stub:
    def __init__(self, index, kind):
        self.index, self.kind = index, kind


def test_wrong_plot_count_fails():
    plots = [Stub(0, "op")] + [Stub(i, "ac") for i in range(1, 10)]
    with pytest.raises(BenchError, match="holds 10 plots"):
        characterisation(plots, {"name": "tt"})


class Operating(Stub):
    def __init__(self, levels):
        super().__init__(0, "op")
        self.levels = levels

    def __getitem__(self, name):
        return [self.levels[name[2:-1]]]


LEVELS = {"vdd": 3.3, "sel2k": 3.3, "sel5k": 0.0, "ccen": 3.3, "in": 1.65, "outn": 1.65, "fbn": 1.65}


def test_operating_point_with_the_intended_pins():
    check_operating(Operating(LEVELS), "network2k", (True, False, True))


def test_stuck_ccen_fails():
    with pytest.raises(BenchError, match="ccen is at 0.000 V"):
        check_operating(Operating(dict(LEVELS, ccen=0.0)), "network2k", (True, False, True))


def test_servo_that_lets_w_drift_fails():
    with pytest.raises(BenchError, match="outn is 5.00 mV from X"):
        check_operating(Operating(dict(LEVELS, outn=1.655)), "network2k", (True, False, True))
