import json
from pathlib import Path

import pytest

from luslatch import design, search
from luslatch.search import Outcome

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

BASE = (ROOT / "designs" / "comparator.toml").read_text()


def middle():
    return {name: (low + high) / 2 for name, low, high in search.SPACE}


def test_mirrors_take_the_same_size():
    sizes = search.sizes(middle())
    for upper, lower in search.MIRROR.items():
        assert sizes[upper] == sizes[lower]


@pytest.mark.parametrize("name, width, nf", [("M1", 7.99, 2), ("M1", 8.0, 4), ("M6", 0.83, 1), ("M6", 0.84, 2),
                                              ("M5", 6.0, 1), ("MP6", 3.0, 1)])
def test_fingers(name, width, nf):
    assert search.fingers(name, width) == nf


def test_width_past_its_range_fails():
    params = middle()
    params["M6"] = 6.02
    with pytest.raises(search.SearchError, match="M6 at 6.02 um lies outside"):
        search.sizes(params)


def test_missing_width_fails():
    params = middle()
    del params["M15"]
    with pytest.raises(search.SearchError, match="no width for M15"):
        search.sizes(params)


def test_point_text_sets_sizes_and_lvt():
    point = design.parse(search.point_text(BASE, middle(), lvt={"M6", "M7"}))
    assert point.device("M6").is_lvt and point.device("M7").is_lvt
    assert not point.device("M8").is_lvt
    assert point.device("M7").w_um == pytest.approx(3.5)
    assert point.device("MP2").w_um == point.device("MP1").w_um


def test_point_text_drops_an_earlier_lvt():
    once = search.point_text(BASE, middle(), lvt={"M6", "M7"})
    assert not design.parse(search.point_text(once, middle())).device("M6").is_lvt


def test_point_text_without_a_device_fails():
    text = BASE.replace("[device.M12]", "[device.M12x]")
    with pytest.raises(search.SearchError, match=r"no \[device.M12\]"):
        search.point_text(text, middle())


def test_pair_floor_sets_the_narrowest_input_pair():
    params = middle()
    params["M1"] = search.PAIR_AREA_MIN_UM2 / search.PAIR_L_UM - 0.02
    with pytest.raises(search.SearchError, match="M1 at 4.98 um lies outside"):
        search.sizes(params)
    assert design.parse(BASE).device("M1").l_um == search.PAIR_L_UM


def test_figures_of_a_delay_run():
    text = (CASES / "search_delay_output.txt").read_text()
    assert search.figures(text, "delay", "delay_ps") == {"ss_1v62": pytest.approx(379.46)}
    assert search.figures(text, "energy", "energy_fj") == {}


def test_failed_delay_is_none():
    text = (CASES / "search_delay_failed.txt").read_text()
    assert search.figures(text, "delay", "delay_ps") == {"ss_1v62": None}


def test_garbled_energy_is_none():
    text = (CASES / "search_energy_garbled.txt").read_text()
    assert search.figures(text, "energy", "energy_fj") == {"tt": None}
    assert search.figures((CASES / "search_energy_output.txt").read_text(), "energy", "energy_fj")["tt"] == 508.77


@pytest.mark.parametrize("first, second", [(400.0, 430.0), (430.0, 400.0)])
def test_worst_delay_either_order(first, second):
    outcome = Outcome(energy_fj=250.0, delay_ps={"ss_1v62": first, "fs_1v62": second})
    assert outcome.worst_delay() == 430.0


def test_an_undecided_corner_counts_past_the_half_period():
    found = Outcome(energy_fj=250.0, delay_ps={"ss_1v62": 400.0, "fs_1v62": None}, ck_energy_fj=20.0,
                    memory_mv={"tt": 0.0}, reason="delay at fs_1v62: no decision of the right sign")
    assert found.worst_delay() is None and not found.feasible() and not found.meets()
    assert search.objective(found) == pytest.approx(270.0 + search.PS_WEIGHT * (search.UNDECIDED_PS - 450.0))


@pytest.mark.parametrize("reason", ["build: refused", "design point: M6 at 9 um", "energy at tt: no figure",
                                    "memory at tt: no figure"])
def test_a_failed_build_energy_or_memory_is_infeasible(reason):
    assert search.objective(outcome(reason=reason)) == search.INFEASIBLE


def test_no_energy_is_infeasible():
    assert search.objective(Outcome(delay_ps={"tt": 300.0})) == search.INFEASIBLE


def outcome(energy=250.0, delay=400.0, ck=20.0, memory=0.0, **more):
    return Outcome(energy_fj=energy, delay_ps={"ss_1v62": delay}, ck_energy_fj=ck,
                   memory_mv={"ss_1v62": memory, "tt": 0.0}, **more)


@pytest.mark.parametrize("delay, value", [(450.0, 270.0), (450.5, 272.0), (400.0, 270.0)])
def test_objective_weighs_the_delay_past_its_row(delay, value):
    assert search.objective(outcome(delay=delay)) == pytest.approx(value)


@pytest.mark.parametrize("memory, value", [(0.05, 270.0), (-0.05, 270.0), (0.06, 274.0), (-0.06, 274.0)])
def test_objective_weighs_the_memory_past_its_bound_either_sign(memory, value):
    assert search.objective(outcome(memory=memory)) == pytest.approx(value)


@pytest.mark.parametrize("ck, value", [(22.5, 272.5), (23.0, 278.0)])
def test_objective_weighs_the_ck_energy_past_its_bound(ck, value):
    assert search.objective(outcome(ck=ck)) == pytest.approx(value)


@pytest.mark.parametrize("first, second", [(0.02, -0.07), (-0.07, 0.02)])
def test_worst_memory_either_order(first, second):
    found = Outcome(energy_fj=250.0, delay_ps={"ss_1v62": 400.0}, ck_energy_fj=20.0,
                    memory_mv={"ss_1v62": first, "sf_1v62": second})
    assert found.worst_memory() == pytest.approx(0.07)
    assert not found.meets()


def test_a_corner_without_memory_is_infeasible():
    found = Outcome(energy_fj=250.0, delay_ps={"ss_1v62": 400.0}, ck_energy_fj=20.0,
                    memory_mv={"ss_1v62": 0.01, "sf_1v62": None}, reason="memory at sf_1v62: no figure")
    assert found.worst_memory() is None and not found.meets()
    assert search.objective(found) == search.INFEASIBLE


def test_no_ck_energy_is_infeasible():
    assert search.objective(outcome(ck=None)) == search.INFEASIBLE


@pytest.mark.parametrize("energy, delay, memory, ck, meets", [
    (300.0, 450.0, 0.05, 22.5, True), (300.01, 450.0, 0.0, 20.0, False), (300.0, 450.01, 0.0, 20.0, False),
    (300.0, 450.0, 0.051, 20.0, False), (300.0, 450.0, -0.051, 20.0, False), (280.0, 450.0, 0.0, 22.51, False)])
def test_meets_at_the_rows(energy, delay, memory, ck, meets):
    assert outcome(energy=energy, delay=delay, memory=memory, ck=ck).meets() is meets


@pytest.mark.parametrize("energy, ck, reference, meets", [(290.0, 20.0, 310.0, True), (290.0, 20.01, 310.0, False),
                                                          (289.99, 20.01, 310.0, True)])
def test_meets_only_where_the_sum_does_not_rise(energy, ck, reference, meets):
    # a point that moves 1 fJ from the row onto CK keeps its sum, and one whose sum rises fails (T2)
    assert outcome(energy=energy, ck=ck).meets(reference) is meets


def fake(text, number):
    point = design.parse(text)
    energy = 20 * point.device("M1").w_um + 10 * point.device("M6").w_um
    return Outcome(energy_fj=energy, delay_ps={"ss_1v62": 900.0 / point.device("M6").w_um}, ck_energy_fj=20.0,
                   memory_mv={"ss_1v62": 0.01})


def test_search_is_repeatable_with_its_seed(tmp_path):
    first = search.run(BASE, 6, 3, fake, tmp_path / "a.jsonl")
    second = search.run(BASE, 6, 3, fake, tmp_path / "b.jsonl")
    assert [t.params for t in first.trials] == [t.params for t in second.trials]
    assert len(first.trials) == 6
    lines = (tmp_path / "a.jsonl").read_text().splitlines()
    assert len(lines) == 6 and json.loads(lines[0])["seed"] == 3


def test_a_refused_point_is_recorded_without_a_run(tmp_path):
    calls = []

    def counting(text, number):
        calls.append(number)
        return fake(text, number)

    search.run(BASE.replace("[device.M12]", "[device.M12x]"), 1, 3, counting, tmp_path / "r.jsonl")
    record = json.loads((tmp_path / "r.jsonl").read_text())
    assert calls == [] and record["value"] == search.INFEASIBLE and "design point" in record["reason"]


def test_start_takes_the_design_points_widths(tmp_path):
    start = search.widths_of(search.point_text(BASE, middle()))
    study = search.run(BASE, 2, 3, fake, tmp_path / "s.jsonl", enqueue=[start])
    assert study.trials[0].params == pytest.approx(middle(), abs=0.006)


def test_the_first_enqueued_trial_sets_the_reference(tmp_path):
    start = search.widths_of(BASE)
    search.run(BASE, 3, 3, fake, tmp_path / "s.jsonl", enqueue=[start])
    lines = [json.loads(line) for line in (tmp_path / "s.jsonl").read_text().splitlines()]
    reference = lines[0]["energy_fj"] + lines[0]["ck_energy_fj"]
    assert all(line["reference_fj"] == pytest.approx(reference) for line in lines)
    for line in lines:
        assert line["accepted"] is (line["energy_fj"] <= 300 and max(line["delay_ps"].values()) <= 450
                                    and line["energy_fj"] + 20.0 <= reference)


def test_points_take_the_rest_from_the_start():
    start = search.widths_of(BASE)
    points = search.read_points('{"M3": 1.05, "MN3": 1.2}\n\n{"M10": 0.6}\n', start)
    assert len(points) == 2
    assert points[0]["M3"] == 1.05 and points[0]["M1"] == start["M1"] and points[1]["M10"] == 0.6


@pytest.mark.parametrize("text, message", [("", "holds no point"), ("{\"M3\": 1.05\n", "line 1"),
                                           ("[1, 2]", "not a mapping"), ('{"M2": 7}', "M2 is not a searched device"),
                                           ('{"M3": "wide"}', "M3 has no width")])
def test_garbled_points_fail(text, message):
    with pytest.raises(search.SearchError, match=message):
        search.read_points(text, search.widths_of(BASE))


def test_command_line_refuses_fewer_trials_than_points(tmp_path, capsys):
    from luslatch import cli

    points = tmp_path / "points.jsonl"
    points.write_text('{"M3": 1.05}\n{"M3": 1.1}\n')
    code = cli.main(["search", str(ROOT / "designs" / "comparator.toml"), "--trials", "2", "--seed", "1",
                     "--record", str(tmp_path / "r.jsonl"), "--points", str(points)])
    assert code == 2 and "fewer than the design point and its 2 chosen points" in capsys.readouterr().err
    assert not (tmp_path / "r.jsonl").exists()


def test_command_line_refuses_a_missing_points_file(tmp_path, capsys):
    from luslatch import cli

    code = cli.main(["search", str(ROOT / "designs" / "comparator.toml"), "--trials", "5", "--seed", "1",
                     "--record", str(tmp_path / "r.jsonl"), "--points", str(tmp_path / "none.jsonl")])
    assert code == 2 and "none.jsonl" in capsys.readouterr().err
