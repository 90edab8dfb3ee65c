from pathlib import Path

import pytest

from luslatch import cli, wiring

CASES = Path(__file__).resolve().parent / "cases"


def _run(capsys, *args):
    code = cli.main(["wiring", *map(str, args)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_net_just_past_the_goal_is_marked(capsys):
    code, out, _ = _run(capsys, CASES / "wiring_tip_just_over.spice")
    assert code == 0
    assert "TIP        3.001 fF  over 3 fF" in out
    assert "1 of 8 nets over 3 fF" in out


def test_net_just_under_the_goal_is_not_marked(capsys):
    code, out, _ = _run(capsys, CASES / "wiring_tip_just_under.spice")
    assert code == 0
    assert "TIP        2.999 fF\n" in out
    assert "0 of 8 nets over 3 fF" in out


def test_a_net_is_summed_whichever_side_of_the_line_it_is_on():
    totals = wiring.read(CASES / "wiring_tip_just_under.spice")
    assert totals["tip"] == pytest.approx(2.999)
    assert totals["VSS"] == pytest.approx(1.0 + 1.2 + 1.3 + 0.2)


def test_top_cell_nets_are_found_under_the_prefix(capsys):
    code, out, _ = _run(capsys, CASES / "wiring_top_prefixed.spice", "--prefix", "xc_")
    assert code == 0
    assert "xc_tip     3.001 fF  over 3 fF" in out
    assert "qp         0.800 fF" in out


def test_top_cell_without_the_prefix_fails(capsys):
    code, _, err = _run(capsys, CASES / "wiring_top_prefixed.spice")
    assert code == 2 and "net tip is not in the netlist" in err


def test_garbled_line_fails(capsys):
    code, out, err = _run(capsys, CASES / "wiring_garbled_value.spice")
    assert code == 2 and "not a capacitance: 'small'" in err
    assert out == ""


def test_missing_goal_net_fails(capsys):
    code, _, err = _run(capsys, CASES / "wiring_missing_lp.spice")
    assert code == 2 and "net lp is not in the netlist" in err


def test_missing_file_fails(capsys, tmp_path):
    code, _, err = _run(capsys, tmp_path / "comparator.spice")
    assert code == 2 and "no extracted netlist there" in err
