"""LU.b check on small drawn cases"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
import klayout.db as db

from helpers import ROOT

SCRIPT = ROOT / "layout" / "latchup.py"
AREA = re.compile(r"^area_beyond_20um = (\S+) um2$", re.M)
WORST = re.compile(r"^worst_distance = (\S+) um at x = (\S+) um, y = (\S+) um$", re.M)

ACTIV, PSD, NWELL, METAL1 = (1, 0), (14, 0), (31, 0), (8, 0)
TIE = {ACTIV: [(0, 0, 1, 1)], PSD: [(-0.2, -0.2, 1.2, 1.2)]}


def draw(path, *cells):
    """Write one GDS with a top cell per dict of layer to boxes in um."""
    print(f"drawing {Path(path).name}")
    layout = db.Layout()
    layout.dbu = 0.001
    for number, shapes in enumerate(cells):
        cell = layout.create_cell(f"lu_case{number}" if number else "lu_case")
        for layer, boxes in shapes.items():
            for box in boxes:
                cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def merge(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def check(path, *options):
    command = [sys.executable, str(SCRIPT), str(path), *options]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    area = AREA.search(result.stdout)
    worst = WORST.search(result.stdout)
    result.area = float(area.group(1)) if area else None
    result.worst = tuple(map(float, worst.groups())) if worst else None
    return result


def assert_refused(result, words):
    assert result.returncode not in (0, 1), f"expected a refusal, got exit {result.returncode}"
    assert words in result.stderr, f"{words!r} missing from {result.stderr!r}"
    assert result.area is None and result.worst is None


def arc_area(low, high, radius=20.0):
    """Integral of sqrt(radius^2 - u^2) from low to high."""
    def primitive(u):
        return u / 2 * math.sqrt(radius ** 2 - u ** 2) + radius ** 2 / 2 * math.asin(u / radius)
    return primitive(high) - primitive(low)


# Failing geometry

def test_far_end_beyond_rule_fails(tmp_path):
    # strip 3 um above the tie's top edge, so the near corner governs
    gds = draw(tmp_path / "far.gds", merge(TIE, {ACTIV: [(5, 3, 30, 4)]}))
    result = check(gds)
    assert result.returncode == 1
    assert result.area == pytest.approx(29 - arc_area(2, 3), abs=2e-3)
    distance, x, y = result.worst
    assert distance == pytest.approx(math.hypot(29, 3), abs=5e-3)
    assert (x, y) == pytest.approx((30, 4), abs=0.01)


def test_long_nmos_touching_grown_tie_fails(tmp_path):
    # near end 12 um from the tie and far end 22.7 um, which the kit's deck passes
    gds = draw(tmp_path / "nmos.gds", merge(TIE, {ACTIV: [(13, 0, 23.7, 1)]}))
    result = check(gds)
    assert result.returncode == 1
    assert result.area == pytest.approx(2.7, abs=2e-3)
    assert result.worst[0] == pytest.approx(22.7, abs=5e-3)
    assert result.worst[1] == pytest.approx(23.7, abs=0.01)


def test_middle_between_two_ties_fails(tmp_path):
    ties = {ACTIV: [(0, 0, 1, 1), (49, 0, 50, 1)], PSD: [(-0.2, -0.2, 1.2, 1.2), (48.8, -0.2, 50.2, 1.2)]}
    gds = draw(tmp_path / "between.gds", merge(ties, {ACTIV: [(2, 0, 48, 1)]}))
    result = check(gds)
    assert result.returncode == 1
    assert result.area == pytest.approx(8.0, abs=2e-3)
    assert result.worst[0] == pytest.approx(24.0, abs=5e-3)
    assert result.worst[1] == pytest.approx(25.0, abs=0.01)


def test_inside_tie_ring_measures_to_inner_edge(tmp_path):
    ring = [(0, 0, 50, 1), (0, 49, 50, 50), (0, 1, 1, 49), (49, 1, 50, 49)]
    gds = draw(tmp_path / "ring.gds", {ACTIV: ring + [(20, 20, 30, 30)], PSD: ring})
    result = check(gds)
    assert result.returncode == 1
    assert result.area == pytest.approx(64.0, abs=2e-3)
    assert result.worst == pytest.approx((24.0, 25.0, 25.0), abs=0.01)


# Passing geometry

def test_strip_within_rule_passes(tmp_path):
    gds = draw(tmp_path / "near.gds", merge(TIE, {ACTIV: [(5, 3, 15, 4)]}))
    result = check(gds)
    assert result.returncode == 0
    assert result.area == 0
    assert result.worst[0] == pytest.approx(math.hypot(14, 3), abs=5e-3)


def test_active_in_nwell_not_counted(tmp_path):
    near = merge(TIE, {ACTIV: [(5, 0, 15, 1), (40, 0, 45, 1)]})
    result = check(draw(tmp_path / "open.gds", near))
    assert result.returncode == 1, "the far active must fail outside a well"

    result = check(draw(tmp_path / "well.gds", merge(near, {NWELL: [(38, -2, 47, 3)]})))
    assert result.returncode == 0
    assert result.worst[0] == pytest.approx(14.0, abs=5e-3)


def test_psd_active_not_counted_as_nplus(tmp_path):
    near = merge(TIE, {ACTIV: [(5, 0, 15, 1), (40, 0, 45, 1)]})
    result = check(draw(tmp_path / "psd.gds", merge(near, {PSD: [(39.8, -0.2, 45.2, 1.2)]})))
    assert result.returncode == 0
    assert result.area == 0
    assert result.worst[0] == pytest.approx(14.0, abs=5e-3)


# Inputs that cannot be checked

def test_missing_file_fails(tmp_path):
    assert_refused(check(tmp_path / "absent.gds"), "cannot read")


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 16)
    assert_refused(check(garbled), "cannot read")


def test_cut_file_fails(tmp_path):
    gds = draw(tmp_path / "whole.gds", merge(TIE, {ACTIV: [(5, 3, 15, 4)]}))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(gds.read_bytes()[:-60])
    assert_refused(check(cut), "cannot read")


def test_no_activ_fails(tmp_path):
    assert_refused(check(draw(tmp_path / "metal.gds", {METAL1: [(0, 0, 10, 1)]})), "no Activ")


def test_no_tie_fails(tmp_path):
    assert_refused(check(draw(tmp_path / "untied.gds", {ACTIV: [(0, 0, 10, 1)]})), "no substrate tie")


def test_psd_in_nwell_is_no_tie(tmp_path):
    well_tap = merge(TIE, {NWELL: [(-2, -2, 3, 3)], ACTIV: [(5, 0, 10, 1)]})
    assert_refused(check(draw(tmp_path / "welltap.gds", well_tap)), "no substrate tie")


def test_no_nplus_fails(tmp_path):
    assert_refused(check(draw(tmp_path / "tie.gds", TIE)), "no N+ active")


def test_empty_top_cell_fails(tmp_path):
    assert_refused(check(draw(tmp_path / "empty.gds", {})), "is empty")


def test_two_top_cells_need_a_choice(tmp_path):
    far = merge(TIE, {ACTIV: [(5, 3, 30, 4)]})
    near = merge(TIE, {ACTIV: [(5, 3, 15, 4)]})
    gds = draw(tmp_path / "two.gds", far, near)
    assert_refused(check(gds), "2 top cells")
    assert check(gds, "--cell", "lu_case").returncode == 1
    assert check(gds, "--cell", "lu_case1").returncode == 0
    assert_refused(check(gds, "--cell", "nocell"), "no cell nocell")


# Agreement with the kit's deck

def test_layers_match_kit_deck():
    sys.path.insert(0, str(SCRIPT.parent))
    import latchup

    deck = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"
    print(f"reading {deck}")
    defined = dict((name, (int(layer), int(purpose))) for name, layer, purpose in
                   re.findall(r"^(\w+) = get_polygons\((\d+), (\d+)\)", deck.read_text(), re.M))
    assert defined["activ_drw"] == latchup.ACTIV
    assert defined["psd_drw"] == latchup.PSD
    assert defined["nsd_block"] == latchup.NSD_BLOCK
    assert defined["nwell_drw"] == latchup.NWELL
    assert defined["pwell_block"] == latchup.PWELL_BLOCK
    assert defined["digisub_drw"] == latchup.DIGISUB
