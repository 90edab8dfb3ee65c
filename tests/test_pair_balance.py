import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("pair_balance", ROOT / "benchmarks" / "pair_balance.py")
pair_balance = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pair_balance)


def _rows(name):
    return pair_balance.balance(pair_balance.couplings(CASES / name))


def _row(rows, what):
    return next(r for r in rows if r[1] == what)


def test_balanced_netlist_has_no_row_outside_tolerance():
    rows = _rows("pair_balance_balanced.spice")
    assert all(r[5] for r in rows)
    # nets written in either order on a Cw line land on one pair
    assert _row(rows, "TIP-TAIL / TIN-TAIL")[2:4] == pytest.approx((1.0, 1.0))
    assert _row(rows, "TIP-QN / TIN-QP")[2:4] == pytest.approx((1.2, 1.2))
    assert _row(rows, "total")[2] == pytest.approx(1.0 + 2.0 + 0.5 + 1.2 + 0.15 + 0.07)


@pytest.mark.parametrize("name, sign", [("pair_balance_tip_high.spice", +1), ("pair_balance_tin_high.spice", -1)])
def test_a_0p01_fF_imbalance_is_reported_whichever_net_is_larger(name, sign, capsys):
    rows = _rows(name)
    tail = _row(rows, "TIP-TAIL / TIN-TAIL")
    assert tail[4] == pytest.approx(sign * 0.01)
    assert not tail[5]
    assert not _row(rows, "total")[5]
    assert pair_balance.worst(rows)[1] == "TIP-TAIL / TIN-TAIL"
    assert pair_balance.main(["pair_balance.py", str(CASES / name)]) == 0
    out = capsys.readouterr().out
    assert f"largest imbalance: TIP-TAIL / TIN-TAIL (TIP/TIN) {sign * 0.01:+.4f} fF" in out
    assert "rows outside tolerance: 2 of" in out


def test_garbled_line_fails_with_a_message(capsys):
    with pytest.raises(pair_balance.NetlistError, match=r"pair_balance_garbled.spice:9: value '1.2e-1x5' is not a number"):
        pair_balance.couplings(CASES / "pair_balance_garbled.spice")
    assert pair_balance.main(["pair_balance.py", str(CASES / "pair_balance_garbled.spice")]) == 2
    assert "is not a number" in capsys.readouterr().err
