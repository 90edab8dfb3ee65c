from pathlib import Path

import pytest

from luslatch import cli, wiring

CASES = Path(__file__).resolve().parent / "cases"


def _run(capsys, *args):
    code = cli.main(["wiring", *map(str, args)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_net_just_past_its_bound_is_marked(capsys):
    code, out, _ = _run(capsys, CASES / "wiring_tip_just_over.spice")
    assert code == 0
    assert "TIP        3.101 fF  bound 3.100 fF  over\n" in out
    assert "1 of 10 rows over their bounds" in out


def test_net_just_under_its_bound_is_not_marked(capsys):
    code, out, _ = _run(capsys, CASES / "wiring_tip_just_under.spice")
    assert code == 0
    assert "TIP        3.099 fF  bound 3.100 fF\n" in out
    assert "0 of 10 rows over their bounds" in out


def test_every_bound_is_printed(capsys):
    _, out, _ = _run(capsys, CASES / "wiring_tip_just_under.spice")
    printed = [line.split()[0] for line in out.splitlines()[:-1]]
    assert printed == [row for row, _, _ in wiring.BOUNDS]
    assert "QP         0.500 fF  bound 0.556 fF\n" in out
    assert "TAIL       4.099 fF  bound 5.300 fF\n" in out


def test_clock_pair_is_held_to_one_bound_together(capsys):
    # 0.600 and 0.601 fF each pass alone; their sum is just past the shared 1.2 fF
    code, out, _ = _run(capsys, CASES / "wiring_clock_pair_just_over.spice")
    assert code == 0
    assert "S1B+S2B    1.201 fF  bound 1.200 fF  over\n" in out


def test_a_net_is_summed_whichever_side_of_the_line_it_is_on():
    totals = wiring.read(CASES / "wiring_tip_just_under.spice")
    assert totals["xc_tip"] == pytest.approx(3.099)
    assert totals["xc_ln"] == pytest.approx(1.2)


def test_other_instance_prefixes_are_given_on_the_command_line(capsys):
    code, out, _ = _run(capsys, CASES / "wiring_other_prefixes.spice", "--prefix", "xcomp_", "--clock-prefix", "xclk_")
    assert code == 0
    assert "TIP        3.101 fF  bound 3.100 fF  over\n" in out


def test_wrong_prefix_fails_with_a_hint(capsys):
    code, _, err = _run(capsys, CASES / "wiring_other_prefixes.spice")
    assert code == 2 and "net xc_tip is not in the netlist" in err and "prefixes" in err


def test_garbled_line_fails(capsys):
    code, out, err = _run(capsys, CASES / "wiring_garbled_value.spice")
    assert code == 2 and "not a capacitance: 'small'" in err
    assert out == ""


def test_missing_latch_net_fails(capsys):
    code, _, err = _run(capsys, CASES / "wiring_missing_lp.spice")
    assert code == 2 and "net xc_lp is not in the netlist" in err


def test_missing_clock_net_fails(capsys):
    code, out, err = _run(capsys, CASES / "wiring_missing_s2b.spice")
    assert code == 2 and "net xg_s2b is not in the netlist" in err
    assert out == ""


def test_missing_file_fails(capsys, tmp_path):
    code, _, err = _run(capsys, tmp_path / "comparator_top.spice")
    assert code == 2 and "no extracted netlist there" in err
