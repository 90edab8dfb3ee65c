from pathlib import Path

import pytest

from luslatch import design

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_committed_point_loads_every_device():
    point = design.load(ROOT / "designs" / "comparator.toml")
    assert point.cell == "comparator"
    assert [d.name for d in point.devices][:3] == ["M1", "M2", "M1c"]
    assert point.device("M1").gate == "INP"


def test_garbled_file_fails_with_its_path():
    with pytest.raises(design.DesignError, match="design_garbled.toml: not a readable TOML file"):
        design.load(CASES / "design_garbled.toml")


def test_missing_file_fails():
    with pytest.raises(design.DesignError, match="no design point file there"):
        design.load(CASES / "no_such_design.toml")


def test_missing_device_is_named():
    with pytest.raises(design.DesignError, match="devices missing from the design point: M5"):
        design.load(CASES / "design_missing_m5.toml")


def test_device_not_in_circuit_is_named():
    with pytest.raises(design.DesignError, match="devices not in the circuit: M99"):
        design.load(CASES / "design_extra_device.toml")


def test_width_as_text_fails():
    with pytest.raises(design.DesignError, match="device M3: 'w_um' must be a number"):
        design.load(CASES / "design_width_text.toml")


def test_finger_just_below_kit_minimum_fails():
    with pytest.raises(design.DesignError, match="device M6: a finger of 0.400 um is below"):
        design.load(CASES / "design_narrow_finger.toml")


def test_finger_at_kit_minimum_loads():
    text = (CASES / "design_narrow_finger.toml").read_text().replace("w_um = 0.8\n", "w_um = 0.84\n", 1)
    assert design.parse(text).device("M6").finger_w_um == pytest.approx(0.42)


@pytest.mark.parametrize("value", ["0", "1.5", "true", '"2"'])
def test_bad_finger_count_fails(value):
    text = (ROOT / "designs" / "comparator.toml").read_text()
    lines = text.split("\n")
    at = lines.index("[device.M5]")
    lines = [f"nf = {value}" if i > at and line.startswith("nf =") and i <= at + 3 else line for i, line in enumerate(lines)]
    with pytest.raises(design.DesignError, match="device M5: 'nf' must be a whole number"):
        design.parse("\n".join(lines))


def test_length_just_below_kit_minimum_fails():
    text = (ROOT / "designs" / "comparator.toml").read_text()
    lines = text.split("\n")
    at = lines.index("[device.M2]")
    lines = [("l_um = 0.149" if at < i <= at + 3 and line.startswith("l_um") else line) for i, line in enumerate(lines)]
    with pytest.raises(design.DesignError, match="device M2: l_um 0.149 is below"):
        design.parse("\n".join(lines))


def test_lvt_flavour_on_an_nmos_loads():
    # M12 is a standard device in the committed point
    text = (ROOT / "designs" / "comparator.toml").read_text()
    assert design.parse(text).device("M12").model == "sky130_fd_pr__nfet_01v8"
    point = design.parse(text.replace("[device.M12]\n", '[device.M12]\nflavour = "lvt"\n'))
    assert point.device("M12").model == "sky130_fd_pr__nfet_01v8_lvt" and point.device("M12").is_nmos


def test_lvt_flavour_on_a_pmos_fails():
    text = (ROOT / "designs" / "comparator.toml").read_text().replace("[device.M8]\n", '[device.M8]\nflavour = "lvt"\n')
    with pytest.raises(design.DesignError, match="device M8: flavour 'lvt' is not one of"):
        design.parse(text)


def test_lvt_clock_driver_fails():
    text = (ROOT / "designs" / "comparator.toml").read_text()
    text = text.replace("[clockgen.device.MN3]\n", '[clockgen.device.MN3]\nflavour = "lvt"\n')
    with pytest.raises(design.DesignError, match="standard devices only"):
        design.parse(text)


@pytest.mark.parametrize("value", ["-1", "1.5", "true"])
def test_bad_line_pairs_fail(value):
    text = (ROOT / "designs" / "comparator.toml").read_text()
    import re
    text = re.sub(r"(?m)^line_pairs = .*$", f"line_pairs = {value}", text)
    with pytest.raises(design.DesignError, match="'line_pairs' must be a whole number"):
        design.parse(text)


def test_missing_clock_driver_is_named():
    text = (ROOT / "designs" / "comparator.toml").read_text().replace("[clockgen.device.MP5]", "[clockgen.device.MP9]")
    with pytest.raises(design.DesignError, match=r"\[clockgen\]: devices missing from the design point: MP5"):
        design.parse(text)


def test_dstr_record_of_an_unknown_corner_fails():
    text = (ROOT / "designs" / "comparator.toml").read_text()
    text = text.split("# dSTR of the extracted top cell")[0] + "[dstr_ps]\ntt_1v8 = 80.0\n"
    with pytest.raises(design.DesignError, match="unknown corners \\['tt_1v8'\\]"):
        design.parse(text)
