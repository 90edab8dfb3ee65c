import shutil
import subprocess
from pathlib import Path

import pytest

from luslatch import design, netlist
from luslatch.layout import comparator as layout

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def extract(point, folder):
    # a scratch project matched by signoff's own extraction and LVS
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


def _devices(folder):
    """(model, drain, gate, source) of every device of the extracted netlist."""
    out = []
    for line in (folder / "build" / "extracted" / "comparator.spice").read_text().splitlines():
        if line.startswith("X"):
            fields = line.split()
            out.append((fields[5], *fields[1:4]))
    return out


def test_committed_point_matches(tmp_path):
    # the control, showing that the harness can pass
    code, out = extract(design.load(ROOT / "designs" / "comparator.toml"), tmp_path)
    assert code == 0 and "wrote build/extracted/comparator.spice" in out, out[-2000:]


@pytest.mark.parametrize("case", ["design_layout_small.toml", "design_layout_lvt_latch.toml",
                                  "design_layout_m1_short_strip.toml", "design_layout_seed.toml",
                                  "design_layout_large.toml"])
def test_small_lvt_short_strip_seed_and_large_points_match(case, tmp_path):
    code, out = extract(design.load(CASES / case), tmp_path)
    assert code == 0 and "wrote build/extracted/comparator.spice" in out, out[-2000:]


def test_lvt_latch_is_extracted_as_lvt(tmp_path):
    code, out = extract(design.load(CASES / "design_layout_lvt_latch.toml"), tmp_path)
    assert code == 0, out[-2000:]
    lvt = [d for d in _devices(tmp_path) if d[0].endswith("_lvt")]
    # M6 and M7 in 2 fingers each, and nothing else
    assert sorted(d[2] for d in lvt) == ["ln", "ln", "lp", "lp"], lvt


def test_only_own_devices_touch_the_inner_nets(tmp_path):
    # dummies stand on TAIL or a rail, never on the nets that set the gain and the decision
    code, out = extract(design.load(ROOT / "designs" / "comparator.toml"), tmp_path)
    assert code == 0, out[-2000:]
    dummies = [d for d in _devices(tmp_path) if d[1] == d[2] == d[3]]
    assert len(dummies) == 8
    assert {d[1] for d in dummies} <= {"tail", "VSS", "VDD"}, dummies


@pytest.mark.parametrize("case", ["design_layout_m5_nf2_narrow.toml", "design_layout_m5_nf2_mid.toml",
                                  "design_layout_m1_nf2.toml"])
def test_narrow_tail_fingers_match(case, tmp_path):
    # M5 in two fingers, and M1 and M2 at 8 um in 2 fingers
    code, out = extract(design.load(CASES / case), tmp_path)
    assert code == 0 and "wrote build/extracted/comparator.spice" in out, out[-2000:]


def test_unequal_input_pair_fingers_are_refused_with_a_message():
    with pytest.raises(ValueError, match="M1 and M2 differ in nf"):
        layout.floorplan(design.load(CASES / "design_layout_m2_nf2.toml"))


@pytest.mark.parametrize("case", ["design_layout_m8_wide.toml", "design_layout_m6_wide.toml",
                                  "design_layout_m4_wide.toml"])
def test_latch_partners_of_unequal_width_match(case, tmp_path):
    # each half of the latch block holds its own devices' widths in the same places
    code, out = extract(design.load(CASES / case), tmp_path)
    assert code == 0 and "wrote build/extracted/comparator.spice" in out, out[-2000:]


@pytest.mark.parametrize("case, message", [
    ("design_layout_m7_standard.toml", r"M6 and M7 differ in flavour \(lvt and std\)"),
    ("design_layout_m11_nf1.toml", r"M10 and M11 differ in nf \(2 and 1\)"),
    ("design_layout_m17_long.toml", r"M15 and M17 differ in gate length \(0.15 um and 0.18 um\)"),
])
def test_latch_partners_of_unequal_flavour_nf_or_length_are_refused(case, message):
    with pytest.raises(ValueError, match=message):
        layout.floorplan(design.load(CASES / case))


def test_input_devices_of_unequal_nf_are_refused():
    # drawn once with M1 and M2 both at 10.5 um, because each half held one letter's fingers of the other
    with pytest.raises(ValueError, match="M1 and M2 differ in nf"):
        layout.floorplan(design.load(CASES / "design_layout_m1_half.toml"))


def test_input_device_at_half_width_is_drawn_as_written(tmp_path):
    # each half draws its own devices' fingers, so LVS holds M1 at 3.5 um beside M2 at 7 um
    point = design.load(CASES / "design_layout_m1_half_width.toml")
    code, out = extract(point, tmp_path)
    assert code == 0 and "wrote build/extracted/comparator.spice" in out, out[-2000:]
    widths = {}
    for line in (tmp_path / "build" / "extracted" / "comparator.spice").read_text().splitlines():
        fields = line.split()
        if line.startswith("X") and fields[5].endswith("_lvt") and fields[2] in ("INP", "INN"):
            w = float(next(f for f in fields if f.startswith("w="))[2:])
            widths[fields[2]] = widths.get(fields[2], 0.0) + w
    assert widths == pytest.approx({"INP": 3.5, "INN": 7.0})
