import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from luslatch import design, netlist
from luslatch.layout import clockgen, top
from luslatch.layout import rules as R
from luslatch.layout import comparator as comparator_layout

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POINT = ROOT / "designs" / "comparator.toml"
FAULT = ROOT / "tests" / "faults" / "clockgen_nor_ck_twice.patch"
# label layer to the metal it names
LABELS = {(68, 5): (68, 20), (69, 5): (69, 20)}
CONFIG = """include = "signoff/luslatch.limits.toml"

[library]
cells = ["clockgen"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"

[[cell]]
name = "clockgen"
ports = "CK STR1 STR2 VCLK VSS"
"""


def scratch(point, folder, draw=True):
    # a scratch project with the clock drivers alone, judged by signoff's own DRC, extraction and LVS
    (folder / "signoff").mkdir(parents=True)
    shutil.copy(ROOT / "signoff" / "luslatch.limits.toml", folder / "signoff" / "luslatch.limits.toml")
    (folder / "signoff" / "clockgen.toml").write_text(CONFIG)
    (folder / "cells").mkdir()
    (folder / "cells" / "clockgen.spice").write_text(netlist.write_clockgen(point))
    if draw:
        clockgen.build(point, folder / "build" / "gds" / "clockgen.gds")


def signoff(folder, *args):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    done = subprocess.run(["signoff", *args], cwd=folder, capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def extract(folder):
    return signoff(folder, "extract", "signoff/clockgen.toml", "clockgen")


def test_committed_point_matches(tmp_path):
    # the control, showing that the harness can pass
    scratch(design.load(POINT), tmp_path)
    code, out = extract(tmp_path)
    assert code == 0 and "wrote build/extracted/clockgen.spice" in out, out[-2000:]


def test_two_line_pairs_match(tmp_path):
    point = design.load(CASES / "design_clockgen_two_pairs.toml")
    assert point.line_pairs == 2
    scratch(point, tmp_path)
    code, out = extract(tmp_path)
    assert code == 0 and "wrote build/extracted/clockgen.spice" in out, out[-2000:]
    extracted = (tmp_path / "build" / "extracted" / "clockgen.spice").read_text()
    assert sum(1 for line in extracted.splitlines() if line.startswith("X")) == 12 + 8


@pytest.mark.parametrize("case", ["narrow", "wide", "mixed"])
def test_extreme_widths_pass_drc_and_lvs(tmp_path, case):
    scratch(design.load(CASES / f"design_clockgen_{case}.toml"), tmp_path)
    code, out = signoff(tmp_path, "run", "signoff/clockgen.toml", "--only", "drc,lvs")
    assert "PASS  drc" in out and "PASS  lvs" in out, out[-2000:]


@pytest.mark.parametrize("fingers", [2, 3])
def test_more_than_one_finger_is_refused(fingers):
    with pytest.raises(ValueError, match=f"MN5: the clock drivers are drawn in one finger, not nf {fingers}"):
        clockgen.floorplan(design.load(CASES / f"design_clockgen_mn5_nf{fingers}.toml"))


def test_width_off_the_grid_is_refused():
    with pytest.raises(ValueError, match="MN5: w 1.2345 um is off the 5 nm grid"):
        clockgen.floorplan(design.load(CASES / "design_clockgen_mn5_off_grid.toml"))


def test_nor_reading_ck_twice_fails_lvs(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "luslatch", copy / "luslatch")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True)
    project = tmp_path / "project"
    scratch(design.load(POINT), project, draw=False)
    script = "import sys; from luslatch import design; from luslatch.layout import clockgen; " \
             "clockgen.build(design.load(sys.argv[1]), sys.argv[2])"
    env = {**os.environ, "PYTHONPATH": str(copy)}
    subprocess.run([sys.executable, "-c", script, str(POINT), str(project / "build" / "gds" / "clockgen.gds")],
                   cwd=copy, env=env, check=True, capture_output=True)
    code, out = extract(project)
    assert code != 0 and "does not match the schematic" in out, out[-2000:]


def _labelled(layout, cell):
    found = set()
    for label, metal in LABELS.items():
        index = layout.find_layer(*label)
        metal_index = layout.find_layer(*metal)
        if index is None or metal_index is None:
            continue
        region = kdb.Region(cell.begin_shapes_rec(metal_index))
        for shape in cell.shapes(index).each():
            if shape.is_text():
                at = shape.text.trans.disp
                if not (region & kdb.Region(kdb.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))).is_empty():
                    found.add(shape.text.string)
    return found


def test_top_cell_labels_every_port_on_metal(tmp_path):
    point = design.load(POINT)
    comparator_layout.build(point, tmp_path / "comparator.gds")
    clockgen.build(point, tmp_path / "clockgen.gds")
    top.build(point, tmp_path, tmp_path / "comparator_top.gds")
    layout = kdb.Layout()
    layout.read(str(tmp_path / "comparator_top.gds"))
    assert [c.name for c in layout.top_cells()] == ["comparator_top"]
    missing = set(top.PORTS) - _labelled(layout, layout.top_cell())
    assert not missing, f"not on metal: {sorted(missing)}"


def test_top_cell_needs_both_layouts(tmp_path):
    point = design.load(POINT)
    clockgen.build(point, tmp_path / "clockgen.gds")
    with pytest.raises(ValueError, match="comparator.gds: no layout there"):
        top.build(point, tmp_path, tmp_path / "comparator_top.gds")


# exits of the comparator's STR1 and STR2 pins, in nm: STR1 has to pass left of the STR2 bus
UP = {"STR1": [(9000, 10100)], "STR2": [(12000, 18000)]}


def test_straps_drop_straight_where_they_can():
    down = {"STR1": [(2535, 2615)], "STR2": [(6255, 6335)]}
    drops = top.Top._drops(None, 7000, UP, down)
    assert drops["STR1"][0] == drops["STR1"][1] and drops["STR2"][0] == drops["STR2"][1]


def test_strap_jogs_where_it_cannot_drop_straight():
    down = {"STR1": [(2535, 2615)], "STR2": [(4255, 4335)]}
    drops = top.Top._drops(None, 7700, UP, down)
    assert drops["STR1"] == (10100, 10235)
    assert drops["STR2"][0] == drops["STR2"][1]


def test_straps_closer_than_a_track_pitch_are_refused():
    up = {"STR1": [(9000, 10100)], "STR2": [(10200, 18000)]}
    down = {"STR1": [(2535, 2615)], "STR2": [(2735, 2815)]}
    assert top.Top._drops(None, 7000, up, down) is None


@pytest.mark.parametrize("first, second", [((2535, 2615), (3255, 3335)), ((3255, 3335), (2535, 2615))])
def test_nearer_straps_are_kept_apart_either_way(first, second):
    # STR1 may drop at either of its spots; the one a track pitch clear of STR2 is taken
    up = {"STR1": [(9000, 10100)], "STR2": [(9000, 18000)]}
    drops = top.Top._drops(None, 7000, up, {"STR1": [first], "STR2": [second]})
    (a, _), (b, _) = drops["STR1"], drops["STR2"]
    assert abs(a - b) >= 400


@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("placed")
    point = design.load(POINT)
    comparator_layout.build(point, folder / "comparator.gds")
    clockgen.build(point, folder / "clockgen.gds")
    return point, folder


def test_clock_rail_stands_on_the_comparator_ring(placed):
    point, folder = placed
    placement = top.Top(point, folder)
    assert placement.fill is not None and placement.bridge is None
    assert placement.fill.top == placement.dy + placement.clock_rail.bottom
    assert placement.gap < 0


def test_rail_past_the_ring_end_is_not_stacked(placed):
    # the ring's VSS strip has to reach the whole clock rail: flush with its end, and 5 nm past it
    point, folder = placed
    placement = top.Top(point, folder)
    strip = placement.comp.layers[R.TAP] & kdb.Region(kdb.Box(-10 ** 7, placement.fill.bottom - 1,
                                                              10 ** 7, placement.fill.bottom))
    end = max(box.right for box in (polygon.bbox() for polygon in strip.each()))
    flush = end - placement.clock_rail.right
    assert placement._rail(flush) is not None
    assert placement._rail(flush + 5) is None


def test_comparator_without_a_tap_strip_keeps_the_gap(placed, tmp_path):
    point, folder = placed
    layout = kdb.Layout()
    layout.read(str(folder / "comparator.gds"))
    tap = layout.find_layer(*R.TAP)
    for cell in layout.each_cell():
        cell.shapes(tap).clear()
    layout.write(str(tmp_path / "comparator.gds"))
    shutil.copy(folder / "clockgen.gds", tmp_path / "clockgen.gds")
    placement = top.Top(point, tmp_path)
    assert placement.fill is None and placement.bridge is not None
    assert placement.gap >= top.MIN_GAP
