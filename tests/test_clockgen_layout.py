import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from luslatch import design, netlist
from luslatch.layout import clockgen, top
from luslatch.layout import comparator as comparator_layout

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POINT = ROOT / "designs" / "comparator.toml"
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


def extract(point, folder):
    # a scratch project with the clock drivers alone, matched by signoff's own extraction and LVS
    (folder / "signoff").mkdir(parents=True)
    shutil.copy(ROOT / "signoff" / "luslatch.limits.toml", folder / "signoff" / "luslatch.limits.toml")
    (folder / "signoff" / "clockgen.toml").write_text(CONFIG)
    (folder / "cells").mkdir()
    (folder / "cells" / "clockgen.spice").write_text(netlist.write_clockgen(point))
    clockgen.build(point, folder / "build" / "gds" / "clockgen.gds")
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    done = subprocess.run(["signoff", "extract", "signoff/clockgen.toml", "clockgen"], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def test_committed_point_matches(tmp_path):
    # the control, showing that the harness can pass
    code, out = extract(design.load(POINT), tmp_path)
    assert code == 0 and "wrote build/extracted/clockgen.spice" in out, out[-2000:]


def test_two_line_pairs_match(tmp_path):
    point = design.load(CASES / "design_clockgen_two_pairs.toml")
    assert point.line_pairs == 2
    code, out = extract(point, tmp_path)
    assert code == 0 and "wrote build/extracted/clockgen.spice" in out, out[-2000:]
    extracted = (tmp_path / "build" / "extracted" / "clockgen.spice").read_text()
    assert sum(1 for line in extracted.splitlines() if line.startswith("X")) == 12 + 8


def test_fingers_on_the_grid_are_drawn():
    assert clockgen.floorplan(design.load(CASES / "design_clockgen_mn5_nf2.toml"))["area_um2"] > 0


def test_fingers_off_the_grid_are_refused():
    with pytest.raises(ValueError, match="MN5: w 4 um in 3 fingers gives fingers of 1333.33 nm, off the 5 nm grid"):
        clockgen.floorplan(design.load(CASES / "design_clockgen_mn5_nf3.toml"))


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
