from pathlib import Path

import pytest

from luslatch import noisefit, spice

ROOT = Path(__file__).resolve().parent.parent
STUB = ROOT / "tests" / "cases" / "stub_comparator.spice"


def stub_deck(bench, tdp, tdn, sense=1, offset=0.0, rest=0, noise=0.0, memory=0.0, leak=1e15, cck=1e-18,
              first=0.0):
    params = {"stub_tdp": tdp, "stub_tdn": tdn, "stub_sense": sense, "stub_offset": offset,
              "stub_rest": rest, "stub_noise": noise, "stub_memory": memory, "stub_leak": leak,
              "stub_cck": cck, "stub_first": first}
    deck = f"* {bench} on the stand-in comparator\n" + spice.header("tt", 1.8, params=params)
    deck += ".option seed=1\n"
    deck += (ROOT / "cells" / "clockgen.spice").read_text()
    return deck + STUB.read_text() + spice.bench_body(ROOT / "benches" / f"{bench}.sp")


def run_bench(bench, tmp_path, tdp, tdn, **stub):
    return spice.run(stub_deck(bench, tdp, tdn, **stub), tmp_path)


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


# first decision after the operating point

@pytest.mark.parametrize("tdp, tdn, first, delay_ps, first_ps", [
    (100e-12, 100e-12, 150e-12, 250, 250),
    (200e-12, 200e-12, -80e-12, 200, 120),
    (120e-12, 260e-12, 60e-12, 320, 320),
])
def test_delay_counts_the_first_decision_in_either_order(tmp_path, tdp, tdn, first, delay_ps, first_ps):
    values = run_bench("delay", tmp_path, tdp, tdn, first=first)
    assert values["delay_ps"] == pytest.approx(delay_ps, abs=5)
    assert values["first_delay_ps"] == pytest.approx(first_ps, abs=5)


def test_first_decision_past_the_half_period_fails(tmp_path):
    # the periodic decisions take 100 ps, the first 1.1 ns, past cycle 1's evaluation half
    with pytest.raises(spice.SimulationError):
        run_bench("delay", tmp_path, 100e-12, 100e-12, first=1.0e-9)


def test_first_decision_just_inside_the_half_period_is_measured(tmp_path):
    values = run_bench("delay", tmp_path, 100e-12, 100e-12, first=0.6e-9)
    assert values["delay_ps"] == pytest.approx(700, abs=5)


def test_energy_counts_eight_right_decisions(tmp_path):
    values = run_bench("energy", tmp_path, 150e-12, 150e-12)
    assert values["energy_fj"] > 0
    assert values["energy_fj"] == pytest.approx(values["energy_vdd_fj"] + values["energy_clk_fj"], rel=1e-6)


def test_energy_with_wrong_decisions_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_bench("energy", tmp_path, 150e-12, 150e-12, sense=-1)


# offset bench

@pytest.mark.parametrize("offset_mv", [7.3, -7.3, -2.13])
def test_offset_reads_the_stand_in_offset(tmp_path, offset_mv):
    values = run_bench("offset", tmp_path, 150e-12, 150e-12, offset=offset_mv * 1e-3)
    assert values["offset_mv"] == pytest.approx(offset_mv, abs=0.1)
    assert 10 < values["offset_decisions"] <= 22


@pytest.mark.parametrize("offset_mv", [50.0, -50.0])
def test_offset_just_inside_the_range_is_measured(tmp_path, offset_mv):
    values = run_bench("offset", tmp_path, 150e-12, 150e-12, offset=offset_mv * 1e-3)
    assert values["offset_mv"] == pytest.approx(offset_mv, abs=0.1)


@pytest.mark.parametrize("offset_mv", [55.0, -55.0])
def test_offset_past_the_range_fails(tmp_path, offset_mv):
    with pytest.raises(spice.SimulationError):
        run_bench("offset", tmp_path, 150e-12, 150e-12, offset=offset_mv * 1e-3)


def test_offset_with_wrong_sense_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_bench("offset", tmp_path, 150e-12, 150e-12, sense=-1, offset=3e-3)


def test_offset_with_an_undecided_cycle_fails(tmp_path):
    # a positive decision 1.1 ns after STR1 is still undecided when the high end is read
    with pytest.raises(spice.SimulationError):
        run_bench("offset", tmp_path, 1.1e-9, 150e-12, offset=3e-3)


def test_offset_without_vcm_fails(tmp_path):
    deck = stub_deck("offset", 150e-12, 150e-12, offset=3e-3)
    lines = [line for line in deck.split("\n") if not line.startswith(".param vcm=")]
    assert len(lines) == deck.count("\n")
    with pytest.raises(spice.SimulationError):
        spice.run("\n".join(lines), tmp_path)


# outputs resting at 0 V, as in the later structure

@pytest.mark.parametrize("bench, offset, figures, tolerance", [
    ("delay", 0.0, ["delay_ps", "first_delay_ps", "dstr_ps", "str_fall_order_ps"], 0.5),
    ("energy", 0.0, ["energy_fj", "energy_vdd_fj", "energy_clk_fj"], 0.1),
    ("offset", 4.1e-3, ["offset_mv", "offset_decisions"], 1e-3),
])
def test_outputs_resting_low_read_the_same(tmp_path, bench, offset, figures, tolerance):
    high = run_bench(bench, tmp_path / "rest_high", 120e-12, 230e-12, offset=offset)
    low = run_bench(bench, tmp_path / "rest_low", 120e-12, 230e-12, offset=offset, rest=1)
    for name in figures:
        assert low[name] == pytest.approx(high[name], abs=tolerance), name


# input noise of the stand-in

def test_noise_changes_decisions_near_the_threshold(tmp_path):
    run_bench("energy", tmp_path / "quiet", 150e-12, 150e-12, noise=1e-5)
    with pytest.raises(spice.SimulationError):
        run_bench("energy", tmp_path / "noisy", 150e-12, 150e-12, noise=10e-3)


# noise bench

def run_noise(tmp_path, tdp=150e-12, tdn=150e-12, **stub):
    """The noise bench on nine stand-ins, whose sources' subcircuit only ties the inner nets down,
    because a stand-in has none. Returns the fit of its counts."""
    deck = stub_deck("noise", tdp, tdn, **stub)
    sources = f".include {ROOT / 'build' / 'noise' / 'sources.spice'}"
    assert sources in deck
    tied = "\n".join([".subckt lus_noise TIP TIN TAIL LP LN QP QN INP INN STR1 STR2 VDD VSS",
                      "RTIP TIP VSS 1g", "RTIN TIN VSS 1g", "RTAIL TAIL VSS 1g", ".ends lus_noise"])
    spice.run(deck.replace(sources, tied), tmp_path)
    counts = (tmp_path / "decisions.txt").read_text()
    return counts, noisefit.fit(noisefit.parse(counts))


@pytest.fixture(scope="module")
def noisy_stand_in(tmp_path_factory):
    # 0.5 mV of input noise about an offset of +0.3 mV
    return run_noise(tmp_path_factory.mktemp("noise"), noise=0.5e-3, offset=0.3e-3)


def test_noise_recovers_the_stand_in_sigma_and_offset(noisy_stand_in):
    _, fitted = noisy_stand_in
    assert fitted.sigma_mv == pytest.approx(0.5, rel=0.2)
    assert fitted.mu_mv == pytest.approx(0.3, abs=0.15)
    assert fitted.decisions == 1053


def test_noise_counts_the_same_with_outputs_resting_low(noisy_stand_in, tmp_path):
    low, _ = run_noise(tmp_path, noise=0.5e-3, offset=0.3e-3, rest=1)
    assert low == noisy_stand_in[0]


def test_noise_with_wrong_sense_gives_no_figure(tmp_path):
    with pytest.raises(noisefit.NoiseFitError):
        run_noise(tmp_path, noise=0.5e-3, sense=-1)


def test_noise_with_an_undecided_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_noise(tmp_path, tdp=1.1e-9, noise=0.5e-3)


# memory bench

@pytest.mark.parametrize("offset_mv, memory_mv", [(0.3, 0.2), (0.3, -0.2), (-0.6, 0.06)])
def test_memory_reads_both_flip_points(tmp_path, offset_mv, memory_mv):
    values = run_bench("memory", tmp_path, 150e-12, 150e-12, offset=offset_mv * 1e-3, memory=memory_mv * 1e-3)
    assert values["flip_pos_mv"] == pytest.approx(offset_mv + memory_mv / 2, abs=0.005)
    assert values["flip_neg_mv"] == pytest.approx(offset_mv - memory_mv / 2, abs=0.005)
    assert values["memory_mv"] == pytest.approx(memory_mv, abs=0.008)
    assert values["memory_decisions"] == 48


def test_memory_without_memory_reads_zero(tmp_path):
    values = run_bench("memory", tmp_path, 150e-12, 150e-12, offset=0.5e-3)
    assert values["memory_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("offset_mv", [1.95, -1.95])
def test_memory_flip_point_just_inside_the_range_is_read(tmp_path, offset_mv):
    values = run_bench("memory", tmp_path, 150e-12, 150e-12, offset=offset_mv * 1e-3)
    assert values["flip_pos_mv"] == pytest.approx(offset_mv, abs=0.005)


@pytest.mark.parametrize("offset_mv", [2.05, -2.05])
def test_memory_flip_point_past_the_range_fails(tmp_path, offset_mv):
    with pytest.raises(spice.SimulationError):
        run_bench("memory", tmp_path, 150e-12, 150e-12, offset=offset_mv * 1e-3)


def test_memory_with_a_prior_decision_of_the_wrong_sign_fails(tmp_path):
    # after a positive decision the threshold stands at 1.9 + 0.2 mV, past the +2 mV prior, so the
    # second positive prior decides negative
    with pytest.raises(spice.SimulationError):
        run_bench("memory", tmp_path, 150e-12, 150e-12, offset=1.9e-3, memory=0.4e-3)


def test_memory_with_wrong_sense_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_bench("memory", tmp_path, 150e-12, 150e-12, sense=-1)


def test_memory_with_an_undecided_prior_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_bench("memory", tmp_path, 1.1e-9, 150e-12)


def test_memory_without_vcm_fails(tmp_path):
    deck = stub_deck("memory", 150e-12, 150e-12)
    lines = [line for line in deck.split("\n") if not line.startswith(".param vcm=")]
    assert len(lines) == deck.count("\n")
    with pytest.raises(spice.SimulationError):
        spice.run("\n".join(lines), tmp_path)


# sampled-input bench

@pytest.mark.parametrize("offset_mv, wrong", [(0.0, 0), (0.9, 0), (-0.9, 0), (1.1, 4), (-1.1, 2)])
def test_sampled_counts_decisions_past_the_threshold(tmp_path, offset_mv, wrong):
    # + + + - - + at 1 mV: a threshold past +1 mV turns the four positive decisions, past -1 mV the two negative
    values = run_bench("sampled", tmp_path, 150e-12, 150e-12, offset=offset_mv * 1e-3)
    assert values["wrong_decisions"] == wrong


def test_sampled_counts_an_undecided_output_as_wrong(tmp_path):
    values = run_bench("sampled", tmp_path, 1.1e-9, 150e-12)
    assert values["wrong_decisions"] == 4


def test_sampled_switch_opens_before_str1(tmp_path):
    # 1 MOhm from INP drains 20 fF by about 10 mV in the 250 ps that the switch stands open, which only an
    # open switch lets through; 100 Ohm would hold INP within microvolts
    values = run_bench("sampled", tmp_path, 150e-12, 150e-12, leak=1e6)
    assert values["wrong_decisions"] == 4
    assert 5 < values["worst_held_mv"] < 20


def test_sampled_with_a_leak_too_small_to_matter_decides_right(tmp_path):
    values = run_bench("sampled", tmp_path, 150e-12, 150e-12, leak=1e9)
    assert values["wrong_decisions"] == 0
    assert values["worst_held_mv"] < 0.1


def test_sampled_without_vcm_fails(tmp_path):
    deck = stub_deck("sampled", 150e-12, 150e-12)
    lines = [line for line in deck.split("\n") if not line.startswith(".param vcm=")]
    assert len(lines) == deck.count("\n")
    with pytest.raises(spice.SimulationError):
        spice.run("\n".join(lines), tmp_path)


# the CK pin's energy

def test_ck_energy_counts_a_load_on_ck(tmp_path):
    # 5 fF more on CK is 5 fF * (1.8 V)^2 = 16.2 fJ a cycle, within the bench inverter's own part
    bare = run_bench("energy", tmp_path / "bare", 150e-12, 150e-12)
    loaded = run_bench("energy", tmp_path / "loaded", 150e-12, 150e-12, cck=5e-15)
    assert loaded["ck_energy_fj"] - bare["ck_energy_fj"] == pytest.approx(16.2, rel=0.05)
    assert loaded["energy_fj"] == pytest.approx(bare["energy_fj"], rel=0.02)
