from pathlib import Path

import klayout.db as kdb
import pytest

from luslatch import design
from luslatch.layout import comparator, latch

ROOT = Path(__file__).resolve().parents[1]
POINT = ROOT / "designs" / "comparator.toml"
PORTS = ("INP", "INN", "STR1", "STR2", "CALP", "CALN", "QP", "QN", "VDD", "VSS")
# label layer to the metal it names
LABELS = {(68, 5): (68, 20), (69, 5): (69, 20)}
DUMMIES = 8      # two at the ends of each of the four input and calibration rows, on VSS
# a second point with odd nf for M5 and one finger for every latch device, so that the generator is
# not tuned to the committed one
SCALED = {"M1": (6.0, 4), "M2": (6.0, 4), "M1c": (2.0, 4), "M2c": (2.0, 4), "M3": (1.5, 1),
          "M4": (1.5, 1), "M5": (6.0, 3), "M6": (3.0, 1), "M7": (3.0, 1), "M8": (3.0, 1),
          "M9": (3.0, 1), "M10": (1.5, 1), "M11": (1.5, 1), "M12": (1.5, 1), "M13": (1.5, 1),
          "M15": (1.0, 1), "M17": (1.0, 1)}


def _point_text(sizes):
    """The committed design point's text with the given (w_um, nf) per device."""
    lines, device = [], None
    for line in POINT.read_text().splitlines():
        if line.startswith("[device."):
            device = line[len("[device."):-1]
        elif device in sizes and line.startswith("w_um"):
            line = f"w_um = {sizes[device][0]}"
        elif device in sizes and line.startswith("nf"):
            line = f"nf = {sizes[device][1]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module", params=["committed", "scaled"])
def built(request, tmp_path_factory):
    if request.param == "committed":
        point = design.load(POINT)
    else:
        point = design.parse(_point_text(SCALED), "scaled")
    gds = tmp_path_factory.mktemp("gds") / "comparator.gds"
    figures = comparator.build(point, gds)
    layout = kdb.Layout()
    layout.read(str(gds))
    return point, figures, layout


def _region(layout, layer):
    top = layout.top_cell()
    index = layout.find_layer(*layer)
    return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))


def test_top_cell_and_units(built):
    _, _, layout = built
    assert layout.top_cell().name == "comparator"
    assert layout.dbu == pytest.approx(0.001)


def test_every_port_is_labelled_on_its_metal_in_the_top_cell(built):
    _, _, layout = built
    top = layout.top_cell()
    found = set()
    for label, metal in LABELS.items():
        index = layout.find_layer(*label)
        if index is None:
            continue
        metal_region = _region(layout, metal)
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                spot = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                if not (spot & metal_region).is_empty():
                    found.add(shape.text.string)
    assert found >= set(PORTS), f"not on metal: {sorted(set(PORTS) - found)}"


def test_finger_counts_match_the_design_point(built):
    point, _, layout = built
    gates = (_region(layout, (66, 20)) & _region(layout, (65, 20))).merged()
    nwell = _region(layout, (64, 20))
    pmos = gates.inside(nwell)
    nmos = gates.outside(nwell)
    assert pmos.count() == sum(d.nf for d in point.devices if not d.is_nmos)
    # the input pair and the calibration loads hold their fingers in both halves, in ABBA units
    abba = ("M1", "M2", "M1c", "M2c")
    drawn = [2 * comparator._unit_count(point, d.name)[0] if d.name in abba else d.nf
             for d in point.devices if d.is_nmos]
    assert nmos.count() == sum(drawn) + DUMMIES
    # each gate's extent along the poly is its finger width
    width_nm = sum(p.bbox().height() for p in pmos.each())
    assert width_nm / 1000 == pytest.approx(sum(d.w_um for d in point.devices if not d.is_nmos), abs=0.01)


def test_area_is_the_bounding_box(built):
    _, figures, layout = built
    box = layout.top_cell().bbox()
    width, height = box.width() * layout.dbu, box.height() * layout.dbu
    assert figures["width_um"] == pytest.approx(width, abs=1e-6)
    assert figures["height_um"] == pytest.approx(height, abs=1e-6)
    assert figures["area_um2"] == pytest.approx(width * height, abs=1e-3)
    assert figures["area_um2"] <= 600


def test_floorplan_gives_the_built_figures(built):
    point, figures, _ = built
    assert comparator.floorplan(point) == figures


def test_devices_are_mirrored_about_the_axis(built):
    _, _, layout = built
    flip = kdb.Trans(kdb.Trans.M0)
    for layer in ((65, 20), (66, 20), (65, 44)):
        region = _region(layout, layer).merged()
        assert (region ^ region.transformed(flip)).is_empty(), f"layer {layer} is not mirrored"


def test_tail_switch_is_one_row_across_the_axis(built):
    point, _, layout = built
    gates = (_region(layout, (66, 20)) & _region(layout, (65, 20))).merged()
    across = [g for g in gates.each() if g.bbox().bottom < 0 < g.bbox().top]
    m5 = point.device("M5")
    assert len(across) == m5.nf
    assert all(g.bbox().height() / 1000 == pytest.approx(m5.finger_w_um, abs=0.01) for g in across)


def test_calibration_fingers_under_the_kit_minimum_fail_with_a_message():
    # two fingers of 0.5 um become four of 0.25 um in the ABBA rows, which need at least 0.42 um
    point = design.parse(_point_text({"M1c": (1.0, 2), "M2c": (1.0, 2)}), "narrow")
    with pytest.raises(ValueError, match="M1c: w 1 um in nf 2 needs fingers of 250 nm"):
        comparator.floorplan(point)


def test_calibration_fingers_just_at_the_kit_minimum_are_drawn():
    point = design.parse(_point_text({"M1c": (1.68, 4), "M2c": (1.68, 4)}), "least")
    assert comparator.floorplan(point)["area_um2"] > 0


def test_twists_are_the_only_shapes_off_the_mirror(built):
    # each crossing pair is mirror-symmetric but for its twist near the axis, and the STR2 pad is drawn
    # in the upper half only
    point, _, layout = built
    reach = latch.LINE_Y + latch.HALF
    flip = kdb.Trans(kdb.Trans.M0)
    x1, y1, x2, y2 = comparator.Layout(point).latch.str2_box
    pad = kdb.Region(kdb.Box(x1 - 200, y1 - 200, x2 + 200, y2 + 200))
    pad += pad.transformed(flip)
    for layer in ((68, 20), (67, 20)):
        region = _region(layout, layer).merged()
        off = (region ^ region.transformed(flip)).merged() - pad
        assert off.count() > 0
        assert all(-reach <= p.bbox().bottom and p.bbox().top <= reach for p in off.each()), layer
    # four twists, each drawn once: CALP/CALN, INP/INN, TIN/TIP and LP/LN
    met1 = _region(layout, (68, 20)).merged()
    off = (met1 ^ met1.transformed(flip)).merged()
    assert len({(p.bbox().left + p.bbox().right) // 1600 for p in off.each()}) >= 4


def test_twist_of_lp_and_ln_is_a_half_turn_of_itself(built):
    # the LP and LN shapes near the axis map onto each other by a half turn about the twist's centre
    point, _, layout = built
    lay = comparator.Layout(point)
    xa, xb = lay.latch.twist_x
    centre = (xa + xb) // 2
    window = kdb.Region(kdb.Box(xa - 400, -latch.LINE_Y + latch.HALF, xb + 400, latch.LINE_Y - latch.HALF))
    turn = kdb.Trans(kdb.Trans.R180, kdb.Vector(2 * centre, 0))
    for layer in ((68, 20), (67, 20), (66, 20), (67, 44)):
        region = _region(layout, layer).merged() & window
        assert (region ^ region.transformed(turn) & window).is_empty(), layer


def test_lvtn_covers_exactly_the_lvt_gates():
    point = design.load(ROOT / "tests" / "cases" / "design_layout_lvt_latch.toml")
    standard = design.load(ROOT / "tests" / "cases" / "design_layout_small.toml")
    for chosen, count in ((point, 4), (standard, 0)):
        layout = kdb.Layout()
        gds = Path(pytest.importorskip("tempfile").mkdtemp()) / "comparator.gds"
        comparator.build(chosen, gds)
        layout.read(str(gds))
        gates = (_region(layout, (66, 20)) & _region(layout, (65, 20))).merged()
        lvtn = _region(layout, (125, 44)).merged()
        assert gates.interacting(lvtn).count() == count
        # lvtn.4b: 0.18 um around each covered gate
        for gate in gates.interacting(lvtn).each():
            assert lvtn.covering(kdb.Region(gate.bbox().enlarged(180, 180))).count() == 1


def test_odd_nf_of_the_input_pair_is_drawn_in_three_abba_units_a_row():
    point = design.parse(_point_text({"M1": (6.0, 3), "M2": (6.0, 3)}), "odd")
    lay = comparator.Layout(point)
    fingers = [f.device for _, f in lay.row["input"].fingers]
    assert fingers == ["dummy"] + ["M1", "M2", "M2", "M1"] * 3 + ["dummy"]


def test_input_fingers_under_the_kit_minimum_fail_with_a_message():
    point = design.parse(_point_text({"M1": (1.6, 2), "M2": (1.6, 2)}), "narrow")
    with pytest.raises(ValueError, match="M1: w 1.6 um in nf 2 needs fingers of 400 nm"):
        comparator.floorplan(point)


def test_input_pair_in_two_fingers_is_drawn_abba_at_half_width_between_dummies_on_vss():
    point = design.load(ROOT / "tests" / "cases" / "design_layout_small.toml")
    lay = comparator.Layout(point)
    fingers = [f for _, f in lay.row["input"].fingers]
    assert [f.device for f in fingers] == ["dummy", "M1", "M2", "M2", "M1", "dummy"]
    assert {f.w for f in fingers} == {1500}
    assert {(f.gate, f.drain, f.source) for f in fingers if f.device == "dummy"} == {("VSS", "VSS", "VSS")}


def test_each_half_is_drawn_at_its_own_widths():
    # M1 at half the width of M2: the upper row's M1 fingers and the lower row's M1 fingers (drawn in
    # M2's places of the mirrored point) are both 0.875 um, and M2's are 1.75 um
    point = design.load(ROOT / "tests" / "cases" / "design_layout_m1_half_width.toml")
    lay = comparator.Layout(point)
    upper = [(f.device, f.w) for _, f in lay.halves["upper"][0][1].fingers if f.device != "dummy"]
    lower = [(f.device, f.w) for _, f in lay.halves["lower"][0][1].fingers if f.device != "dummy"]
    assert upper == [("M1", 875), ("M2", 1750), ("M2", 1750), ("M1", 875)]
    # in the lower half the mirror gives the places drawn as M1 to M2, and those drawn as M2 to M1
    assert lower == [("M1", 1750), ("M2", 875), ("M2", 875), ("M1", 1750)]


def test_halves_of_unequal_flavour_are_refused():
    text = _point_text({}).replace('[device.M2]\nw_um = 7\nl_um = 0.15\nnf = 2\nflavour = "lvt"',
                                   '[device.M2]\nw_um = 7\nl_um = 0.15\nnf = 2')
    with pytest.raises(ValueError, match="M1 and M2 differ in flavour"):
        comparator.floorplan(design.parse(text, "flavour"))


@pytest.mark.parametrize("sizes, message", [
    ({"M6": (3.0, 3), "M7": (3.0, 3)}, "M6: nf 3"),
    ({"M12": (3.0, 3), "M13": (3.0, 3), "M10": (3.0, 3), "M11": (3.0, 3)}, "M12: nf 3"),
    ({"M15": (3.0, 3), "M17": (3.0, 3)}, "M14/M15: nf 1/3"),
])
def test_latch_fingers_it_cannot_draw_are_refused(sizes, message):
    point = design.parse(_point_text(sizes), "latch")
    with pytest.raises(ValueError, match=message):
        comparator.floorplan(point)


def test_shared_gate_polys_cross_both_rows(built):
    # every latch poly but the inverter's second PMOS finger and M3's is a gate in both rows
    point, _, layout = built
    gates = (_region(layout, (66, 20)) & _region(layout, (65, 20))).merged()
    lay = comparator.Layout(point)
    columns = {}
    for g in gates.each():
        box = g.bbox()
        if box.left > lay.latch.diff_left and box.bottom > 0:
            columns.setdefault(box.left, []).append(box)
    both = [x for x, boxes in columns.items() if len(boxes) == 2]
    m3 = point.device("M3").nf
    pmos_only = 1 if point.device("M15").nf == 2 else 0
    assert len(columns) - len(both) == m3 + pmos_only


def test_unequal_nf_under_one_gate_leaves_the_second_poly_to_one_row():
    # M6 in one finger under M8 in two, and M12 in two over M10 in one
    sizes = {"M6": (2.0, 1), "M7": (2.0, 1), "M8": (2.0, 2), "M9": (2.0, 2), "M12": (2.0, 2), "M13": (2.0, 2),
             "M10": (1.0, 1), "M11": (1.0, 1)}
    lay = comparator.Layout(design.parse(_point_text(sizes), "mixed"))
    polys = {gate: [(p.nmos, p.pmos) for p in lay.latch.polys if p.gate == gate] for gate in ("LP", "STR2")}
    assert polys == {"LP": [(True, True), (False, True)], "STR2": [(True, True), (True, False)]}


def test_both_latch_halves_share_every_place():
    # M8 at 2 um against M9 at 0.84 um: the lower half's M9 is narrower, in the same columns and rows
    point = design.load(ROOT / "tests" / "cases" / "design_layout_m8_wide.toml")
    upper, lower = latch.build(point, 5000), latch.build(point, 5000, half="lower")
    assert [p.x for p in upper.polys] == [p.x for p in lower.polys]
    assert [(r.x1, r.x2) for r in upper.regions] == [(r.x1, r.x2) for r in lower.regions]
    for name in ("p_top", "n_bot", "n_top", "tip_y", "pad_y", "str1_y", "vdd_y", "vss_y"):
        assert getattr(upper, name) == getattr(lower, name), name
    assert upper.whole == lower.whole
    widths = {(r.widths[1], s.widths[1]) for r, s in zip(upper.regions, lower.regions) if "LN" in r.nets[1:]}
    assert (1000, 420) in widths
