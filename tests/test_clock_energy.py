from pathlib import Path

import pytest

from luslatch import handcalc, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted" / "comparator.spice"
COX_N = handcalc.EPS_OX / 4.148e-9
COX_P = handcalc.EPS_OX / 4.23e-9


def test_small_netlist_sums_gates_and_wiring():
    farads, joules = handcalc.load_file(CASES / "clock_nets_small.spice", ["STR1", "STR2"], 1.8)
    str1 = 2e-6 * 0.15e-6 * COX_N + 2e-6 * 2 * 2.449068e-10 + 1e-6 * 0.15e-6 * COX_P + 1e-6 * 2 * 5.248925e-11 + 1.5e-15
    str2 = 2 * (1e-6 * 0.15e-6 * COX_N + 1e-6 * 2 * 2.449068e-10)
    assert farads == pytest.approx(str1 + str2, rel=1e-9)
    assert joules == pytest.approx((str1 + str2) * 1.8**2, rel=1e-9)


def test_a_capacitor_off_the_nets_is_not_counted():
    alone, _ = handcalc.load_file(CASES / "clock_nets_small.spice", ["STR2"], 1.8)
    assert alone == pytest.approx(2 * (1e-6 * 0.15e-6 * COX_N + 1e-6 * 2 * 2.449068e-10), rel=1e-9)


def test_garbled_width_fails():
    with pytest.raises(handcalc.HandCalcError, match="not a number: 'wide'"):
        handcalc.load_file(CASES / "clock_nets_garbled.spice", ["STR1"], 1.8)


def test_net_without_gate_fails():
    with pytest.raises(handcalc.HandCalcError, match="no gate of a 1.8 V device on STR2"):
        handcalc.load_file(CASES / "clock_nets_no_str2.spice", ["STR1", "STR2"], 1.8)


def test_missing_netlist_fails():
    with pytest.raises(handcalc.HandCalcError, match="no netlist there"):
        handcalc.load_file(CASES / "no_such_netlist.spice", ["STR1"], 1.8)


@pytest.mark.parametrize("ratio, inside", [(handcalc.AGREE_LOW - 0.01, False), (handcalc.AGREE_LOW + 0.01, True),
                                           (handcalc.AGREE_HIGH - 0.01, True), (handcalc.AGREE_HIGH + 0.01, False),
                                           (0.5, False), (2.0, False)])
def test_agreement_window_edges(ratio, inside):
    assert handcalc.agrees(ratio * 40e-15, 40e-15) is inside


def test_agreement_refuses_a_zero_figure():
    with pytest.raises(handcalc.HandCalcError):
        handcalc.agrees(0.0, 40e-15)


def test_gate_of_an_unknown_model_fails():
    with pytest.raises(handcalc.HandCalcError, match="no gate data of sky130_fd_pr__nfet_g5v0d10v5"):
        handcalc.load_file(CASES / "clock_nets_5v_gate.spice", ["STR1"], 1.8)


def test_lvt_gate_takes_its_own_overlaps():
    # M5 on STR1 is LVT; its overlaps are 2.3 % below the standard device's
    farads, _ = handcalc.load_file(CASES / "clock_nets_lvt_gate.spice", ["STR1"], 1.8)
    lvt = 1e-6 * 0.15e-6 * COX_N + 1e-6 * 2 * 2.392894381e-10
    standard = 1e-6 * 0.15e-6 * COX_N + 1e-6 * 2 * 2.449068e-10
    assert farads == pytest.approx(lvt + standard, rel=1e-9)


# the extracted comparator between the clock drivers' schematic and ammeters on its clock pins, at tt
CLOCK_LOAD_DECK = """
VDDA vdd 0 {vdd}
VCLK vclk 0 {vdd}
VCK ck 0 pulse(0 {vdd} {0.5/fclk} 20p 20p {0.5/fclk - 20p} {1/fclk})
VINP inp 0 {vcm + 0.5m}
VINN inn 0 {vcm - 0.5m}
VCAL cal 0 0
XG ck str1d str2d vclk 0 clockgen
VAM1 str1d str1 0
VAM2 str2d str2 0
XC inp inn str1 str2 cal cal qp qn vdd 0 comparator
CQP qp 0 {cload}
CQN qn 0 {cload}
.tran 1p {10/fclk}
.control
run
* charge into the pins on rising edges only, because VCLK spends VDD * Q on those
let i1pos = (i(vam1) + abs(i(vam1))) / 2
let i2pos = (i(vam2) + abs(i(vam2))) / 2
let ta = 2 / 500e6
let tb = 10 / 500e6
meas tran qstr1 integ i1pos from=$&ta to=$&tb
meas tran qstr2 integ i2pos from=$&ta to=$&tb
let energy_str_load_fj = v(vdd)[0] * (qstr1 + qstr2) / 8 * 1e15
print energy_str_load_fj
.endc
.end
"""


def test_extracted_clock_energy_matches_hand_calculation(tmp_path):
    """One tt run of the extracted comparator's clock pins, driven by the clock drivers' schematic."""
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run `make extract` first"
    vdd = 1.8
    _, hand = handcalc.load_file(EXTRACTED, ["STR1", "STR2"], vdd)
    deck = "* clock-pin energy of the extracted comparator\n" + spice.header("tt", vdd) + EXTRACTED.read_text()
    deck += (ROOT / "cells" / "clockgen.spice").read_text() + CLOCK_LOAD_DECK
    values = spice.run(deck, tmp_path)
    simulated = values["energy_str_load_fj"] * 1e-15
    assert handcalc.agrees(simulated, hand), f"simulated {simulated * 1e15:.1f} fJ, hand {hand * 1e15:.1f} fJ"


TOP = ROOT / "build" / "extracted" / "comparator_top.spice"


def test_ck_pin_energy_matches_hand_calculation(tmp_path):
    """The energy bench's ck_energy_fj on the extracted top cell at tt against C * VDD^2 of the CK
    net: the gates of MN1, MP1, MN5 and MP5 with their overlaps, and CK's wiring capacitors."""
    assert TOP.is_file(), f"{TOP} is missing: run `make extract` first"
    vdd = 1.8
    _, hand = handcalc.load_file(TOP, ["CK"], vdd)
    deck = "* CK pin energy of the extracted top cell\n" + spice.header("tt", vdd) + TOP.read_text()
    values = spice.run(deck + spice.bench_body(ROOT / "benches" / "energy.sp"), tmp_path)
    simulated = values["ck_energy_fj"] * 1e-15
    assert handcalc.agrees(simulated, hand), f"simulated {simulated * 1e15:.2f} fJ, hand {hand * 1e15:.2f} fJ"
