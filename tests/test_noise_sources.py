import math
import re
from pathlib import Path

import pytest

from luslatch import design, noise, spice

ROOT = Path(__file__).resolve().parent.parent
POINT = design.load(ROOT / "designs" / "comparator.toml")
CELL = (ROOT / "cells" / "comparator.spice").read_text()
SOURCES = ROOT / "build" / "noise" / "sources.spice"


@pytest.fixture(scope="module")
def sources():
    if not SOURCES.is_file():
        pytest.fail("build/noise/sources.spice is missing: run `make noise` first")
    return SOURCES.read_text()


@pytest.fixture(scope="module")
def points(tmp_path_factory):
    return noise.operating_points(CELL, tmp_path_factory.mktemp("points"))


def test_tables_match_noise_at_every_point(sources, tmp_path):
    _, rows = noise.compare(POINT, CELL, sources, tmp_path)
    assert {row[0] for row in rows} == set(noise.POINTS)
    assert noise.failures(rows) == [], f"worst: {noise.worst(rows)}"


def test_latch_devices_conduct_at_the_onset_point(sources, tmp_path, points):
    # the onset point is where the latch sources are sized and checked, so M6/M7 must carry noise there
    reference = noise.device_noise(CELL, points["onset"], tmp_path)
    assert reference["ln"]["M6"] > noise.SHARE * sum(reference["ln"].values())


def test_streams_match_their_tables(sources, tmp_path, points):
    rows = noise.stream_check(POINT, CELL, points["latch"], sources, tmp_path, steps=12000)
    assert noise.failures(rows) == [], rows


def test_doubled_stream_is_caught(sources, tmp_path, points):
    doubled = re.sub(r"I = (\S+) \*", lambda match: f"I = {2 * float(match[1]):g} *", sources)
    rows = noise.stream_check(POINT, CELL, points["latch"], doubled, tmp_path, steps=2000)
    assert len(noise.failures(rows)) == len(rows)
    assert all(row[-1] == pytest.approx(4, rel=0.25) for row in rows)


def test_shifted_table_is_caught(sources, tmp_path):
    # M5's table raised by 0.2 in ln S, 22 % in density
    original = re.search(r'file="([^"]*m5\.table)"', sources)[1]
    lines = Path(original).read_text().split("\n")
    shifted = lines[:5] + [" ".join(f"{float(value) + 0.2:.6f}" for value in line.split()) for line in lines[5:] if line]
    copy = tmp_path / "m5.table"
    copy.write_text("\n".join(shifted) + "\n")
    _, rows = noise.compare(POINT, CELL, sources.replace(original, str(copy)), tmp_path / "run")
    caught = noise.failures(rows)
    assert caught and all(row[1] in ("M5", "tail") for row in caught)


def test_missing_table_file_fails(sources, tmp_path, points):
    original = re.search(r'file="([^"]*m5\.table)"', sources)[1]
    with pytest.raises((spice.SimulationError, noise.NoiseError)):
        noise.table_noise(CELL, points["latch"], sources.replace(original, str(tmp_path / "none.table")), tmp_path)


@pytest.mark.parametrize("ratio, fails", [(1.0999, False), (1.1001, True), (0.9001, False), (0.8999, True),
                                          (math.nan, True), (math.inf, True)])
def test_tolerance_of_the_check(ratio, fails):
    rows = [("latch", "M6", 1e-23, 1e-23 * ratio, ratio)]
    assert bool(noise.failures(rows)) is fails


def test_zero_reference_fails():
    assert noise.failures([("latch", "M6", 0.0, 1e-23, math.inf)])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    rows = [("reset", "M3", 1.0, 1.05, 1.05), ("latch", "M8", 1.0, 0.92, 0.92)][::order]
    assert noise.worst(rows)[1] == "M8"


def test_worst_of_nothing_fails():
    with pytest.raises(noise.NoiseError):
        noise.worst([])


@pytest.mark.parametrize("values", [[1e-24] * 5, [1e-24] * 7, [1e-24] * 5 + [-1e-24], [1e-24] * 5 + [math.nan]])
def test_garbled_densities_are_refused(values):
    with pytest.raises(noise.NoiseError):
        noise.table_text("test", [[0.0, 1.0], [0.0, 1.0, 2.0]], values)


def test_table_holds_log_densities_x_innermost():
    text = noise.table_text("test", [[0.0, 1.0], [0.0, 1.0, 2.0]], [1e-24, 2e-24, 3e-24, 4e-24, 5e-24, 6e-24])
    rows = [line.split() for line in text.split("\n")[5:] if line]
    assert [[math.exp(float(value)) for value in row] for row in rows] == [[pytest.approx(value, rel=1e-5) for value in pair]
                                                                        for pair in ((1, 2), (3, 4), (5, 6))]


def test_hand_sigma_of_known_parts():
    # 2 kT/C at 25 fF is 0.331 mV^2 at 300.15 K; the integrator raises it by 2 (2/3) 18 0.5 = 12
    kt = 1.380649e-23 * 300.15
    expected = math.sqrt(2 * kt / 25e-15 * 12 + 2 * kt / 25e-15) / 5
    assert noise.hand_sigma(25e-15, 25e-15, 5.0, 18.0, 0.5) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("parts", [(0, 25e-15, 5, 18, 0.5), (25e-15, -1e-15, 5, 18, 0.5), (25e-15, 25e-15, 0, 18, 0.5),
                                   (25e-15, 25e-15, 5, math.nan, 0.5), (25e-15, 25e-15, 5, 18, 0)])
def test_hand_sigma_refuses_parts_that_are_not_positive(parts):
    with pytest.raises(noise.NoiseError):
        noise.hand_sigma(*parts)


@pytest.mark.parametrize("simulated, agrees", [(0.5199, True), (0.5201, False), (0.2401, True), (0.2399, False)])
def test_hand_window_is_0_6_to_1_3(simulated, agrees):
    assert noise.agrees_with_hand(simulated, 0.4) is agrees


@pytest.mark.parametrize("simulated, hand", [(0.0, 0.4), (0.4, 0.0), (math.nan, 0.4)])
def test_hand_window_refuses_figures_that_are_not_positive(simulated, hand):
    with pytest.raises(noise.NoiseError):
        noise.agrees_with_hand(simulated, hand)


def test_unequal_halves_share_no_table(tmp_path):
    # M4 at 3 um beside M3 at 1.7 um would take M3's table
    with pytest.raises(noise.NoiseError, match="M4"):
        noise.write_tables(design.load(ROOT / "tests" / "cases" / "design_layout_m4_wide.toml"), tmp_path)
