from pathlib import Path

import pytest

from luslatch import spice

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "comparator.spice"
SHIFT = 10e-3


def shifted_m1(netlist, shift):
    """The netlist with M1's gate fed through a source of -shift, as a Vth of M1 higher by shift."""
    lines = netlist.split("\n")
    m1 = [number for number, line in enumerate(lines) if line.startswith("XM1 ")]
    assert len(m1) == 1, "no single XM1 line in the netlist"
    fields = lines[m1[0]].split()
    assert fields[1:5] == ["TIP", "INP", "TAIL", "VSS"], lines[m1[0]]
    fields[2] = "INP_M1"
    lines[m1[0]] = " ".join(fields)
    lines.insert(m1[0], f"VSHIFT INP_M1 INP dc {-shift}")
    return "\n".join(lines)


def offset_mv(netlist, folder):
    deck = "* offset bench on the schematic comparator\n" + spice.header("tt", 1.8)
    deck += netlist + "\n"
    for cell in ("clockgen", "comparator_top"):
        deck += (ROOT / "cells" / f"{cell}.spice").read_text()
    deck += spice.bench_body(ROOT / "benches" / "offset.sp")
    values = spice.run(deck, folder)
    if "offset_mv" not in values:
        pytest.fail(f"no offset_mv in {folder}/run.log")
    return values["offset_mv"]


def test_shift_on_m1_moves_the_offset_by_the_shift(tmp_path):
    netlist = CELL.read_text()
    plain = offset_mv(netlist, tmp_path / "plain")
    shifted = offset_mv(shifted_m1(netlist, SHIFT), tmp_path / "shifted")
    assert shifted - plain == pytest.approx(SHIFT * 1e3, rel=0.1)


def test_shift_edit_leaves_the_rest_of_the_netlist():
    netlist = CELL.read_text()
    edited = shifted_m1(netlist, SHIFT)
    assert "VSHIFT INP_M1 INP dc -0.01" in edited
    assert "XM1 TIP INP_M1 TAIL VSS" in edited
    assert len(edited.split("\n")) == len(netlist.split("\n")) + 1
    assert CELL.read_text() == netlist


def test_shift_edit_refuses_a_netlist_without_m1():
    with pytest.raises(AssertionError):
        shifted_m1(CELL.read_text().replace("XM1 ", "XM9x "), SHIFT)
