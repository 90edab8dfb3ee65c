from pathlib import Path

import pytest

from luslatch import spice

ROOT = Path(__file__).resolve().parent.parent
STUB = ROOT / "tests" / "cases" / "stub_comparator.spice"


def run_bench(bench, tmp_path, tdp, tdn, sense=1):
    if not (ROOT / "build" / "netlist" / "dstr.spice").is_file():
        pytest.fail("build/netlist/dstr.spice is missing: run `make build` first")
    params = {"stub_tdp": tdp, "stub_tdn": tdn, "stub_sense": sense}
    deck = f"* {bench} on the stand-in comparator\n" + spice.header("tt", 1.8, params=params)
    deck += STUB.read_text() + spice.bench_body(ROOT / "benches" / f"{bench}.sp")
    return spice.run(deck, tmp_path)


@pytest.mark.parametrize("tdp, tdn", [(100e-12, 250e-12), (250e-12, 100e-12)])
def test_delay_is_the_slower_decision_in_either_order(tmp_path, tdp, tdn):
    values = run_bench("delay", tmp_path, tdp, tdn)
    assert values["delay_ps"] == pytest.approx(max(tdp, tdn) * 1e12, abs=5)


def test_wrong_sense_is_a_failed_measurement(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_bench("delay", tmp_path, 100e-12, 100e-12, sense=-1)


def test_decision_past_the_half_period_fails(tmp_path):
    # 1.1 ns after STR1 is past the evaluation half-period of the 2 ns clock
    with pytest.raises(spice.SimulationError):
        run_bench("delay", tmp_path, 100e-12, 1.1e-9)


def test_decision_just_inside_the_half_period_is_measured(tmp_path):
    # the sign is read 0.975/fclk after the clock edge, about 0.8 ns after STR1 crosses VDD/2
    values = run_bench("delay", tmp_path, 100e-12, 0.7e-9)
    assert values["delay_ps"] == pytest.approx(700, abs=5)


def test_energy_counts_eight_right_decisions(tmp_path):
    values = run_bench("energy", tmp_path, 150e-12, 150e-12)
    assert values["energy_fj"] > 0
    assert values["energy_fj"] == pytest.approx(values["energy_vdd_fj"] + values["energy_clk_fj"], rel=1e-6)


def test_energy_with_wrong_decisions_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_bench("energy", tmp_path, 150e-12, 150e-12, sense=-1)
