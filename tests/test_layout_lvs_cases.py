"""Design points that the layout generator must draw so that they match their schematic.

Each case is built into a scratch project folder and matched by `signoff extract` (the sign-off's own
extraction and match; this file writes no check of its own). The committed point is the control that
shows the harness can pass. The others are listed misses (docs/misses.md): the generator draws them
wrong instead of drawing them right or refusing them with a message.
"""

import shutil
import subprocess
from pathlib import Path

import pytest

from luslatch import design, netlist
from luslatch.layout import comparator as layout

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def extract(point, folder):
    (folder / "signoff").mkdir(parents=True)
    for name in ("luslatch.toml", "luslatch.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, folder / "signoff" / name)
    (folder / "cells").mkdir()
    (folder / "cells" / "comparator.spice").write_text(netlist.write(point))
    layout.build(point, folder / "build" / "gds" / "comparator.gds")
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    done = subprocess.run(["signoff", "extract", "signoff/luslatch.toml", "comparator"], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def test_committed_point_matches(tmp_path):
    code, out = extract(design.load(ROOT / "designs" / "comparator.toml"), tmp_path)
    assert code == 0 and "wrote build/extracted/comparator.spice" in out, out[-2000:]


@pytest.mark.parametrize("case", ["design_layout_m5_nf2_narrow.toml", "design_layout_m5_nf2_mid.toml"])
def test_tail_too_short_for_its_track_is_refused(case):
    # These once drew STR1 onto VSS (0.5 um fingers) or an extra nfet (0.8 um); now they are refused.
    with pytest.raises(ValueError, match="M5: its straps end .* short of the VSS track's via"):
        layout.floorplan(design.load(CASES / case))


@pytest.mark.xfail(reason="M1 and M2 in 2 fingers of 4 um: the generator leaves TIP and TIN open", strict=True)
def test_input_pair_two_fingers(tmp_path):
    code, out = extract(design.load(CASES / "design_layout_m1_nf2.toml"), tmp_path)
    assert code == 0, out[-2000:]
