import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtr

from luslatch import noisefit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DVIN_MV = [round(value, 3) for value in np.linspace(-1.2, 1.2, 9)]
PER_POINT = 117
SIGMA_MV = 0.7
MU_MV = 0.1


def _case(name):
    return CASES / f"noise_counts_{name}.txt"


def _fit(name):
    return noisefit.fit(noisefit.load(_case(name)))


def _draw(seed):
    """Counts as the noise bench makes them, drawn from a known sigma and mu."""
    probability = ndtr((np.array(DVIN_MV) - MU_MV) / SIGMA_MV)
    positive = np.random.default_rng(seed).binomial(PER_POINT, probability)
    return [(dvin, int(count), PER_POINT) for dvin, count in zip(DVIN_MV, positive)]


def _run(*args, env=None):
    return subprocess.run([sys.executable, "-m", "luslatch.noisefit", *args], cwd=ROOT, capture_output=True,
                          text=True, env=env, timeout=120)


def _figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


# recovery and error

def test_drawn_counts_recover_sigma_and_mu():
    result = noisefit.fit(_draw(7))
    assert result.decisions == 9 * PER_POINT
    assert abs(result.sigma_mv - SIGMA_MV) <= min(3 * result.sigma_error_mv, 0.1 * SIGMA_MV)
    # mu sits near zero, so its 10 % is taken of sigma
    assert abs(result.mu_mv - MU_MV) <= min(3 * result.mu_error_mv, 0.1 * SIGMA_MV)


def test_standard_error_matches_the_spread_of_50_draws():
    fits = [noisefit.fit(_draw(seed)) for seed in range(100, 150)]
    spread = np.std([result.sigma_mv for result in fits], ddof=1)
    error = np.mean([result.sigma_error_mv for result in fits])
    assert 1 / 1.5 <= spread / error <= 1.5


# order and sign

def test_reversed_lines_fit_the_same():
    assert _fit("drawn_reversed") == _fit("drawn")


def test_mirrored_counts_give_the_same_sigma_and_the_opposite_mu():
    straight, mirrored = _fit("drawn"), _fit("drawn_mirrored")
    assert mirrored.sigma_mv == pytest.approx(straight.sigma_mv, rel=1e-6)
    assert mirrored.sigma_error_mv == pytest.approx(straight.sigma_error_mv, rel=1e-6)
    assert mirrored.mu_mv == pytest.approx(-straight.mu_mv, abs=1e-6)
    assert straight.mu_mv > 0


def test_counts_in_exponent_form_fit_the_same():
    assert _fit("drawn_float_counts") == _fit("drawn")


# limits, just inside and just past

@pytest.mark.parametrize("inside, past, message", [
    ("five_points", "four_points", "4 points, fewer than the 5"),
    ("400_decisions", "399_decisions", "399 decisions, fewer than the 400"),
    ("two_split", "one_split", "both signs at 1 of 9 points, fewer than the 2"),
    ("sigma_inside_span", "sigma_past_span", "more than 0.5 of the 2.4 mV span"),
    ("mu_inside_points", "mu_past_points", "lies outside the points"),
])
def test_limit(inside, past, message):
    assert _fit(inside).sigma_mv > 0
    with pytest.raises(noisefit.NoiseFitError, match=message):
        _fit(past)


def test_fits_near_a_limit_are_the_planted_ones():
    assert _fit("sigma_inside_span").sigma_mv == pytest.approx(1.176, rel=0.005)
    assert _fit("mu_inside_points").mu_mv == pytest.approx(1.15, abs=0.005)
    assert _fit("two_split").sigma_mv == pytest.approx(0.1, rel=0.05)


@pytest.mark.parametrize("name, message", [
    ("no_split", "both signs at 0 of 9 points"),
    ("wrong_sense", "more than 0.5 of the 2.4 mV span"),
])
def test_undecided_fit_fails(name, message):
    with pytest.raises(noisefit.NoiseFitError, match=message):
        _fit(name)


def test_optimiser_stopped_early_fails(monkeypatch):
    monkeypatch.setattr(noisefit, "MAX_ITERATIONS", 1)
    with pytest.raises(noisefit.NoiseFitError, match="did not converge"):
        _fit("drawn")


# garbled and short input

@pytest.mark.parametrize("name, message", [
    ("garbled_two_fields", ":5: expected dvin_mv, positive and total, found 2 fields"),
    ("garbled_four_fields", ":5: expected dvin_mv, positive and total, found 4 fields"),
    ("garbled_word", ":5: 'forty' is not a finite number"),
    ("garbled_nan", ":5: 'nan' is not a finite number"),
    ("garbled_inf", ":5: 'inf' is not a finite number"),
    ("garbled_overflow", ":5: '1e999' is not a finite number"),
    ("garbled_fraction", ":5: count '44.5' is not a whole number"),
    ("garbled_negative", ":5: count '-4' is negative"),
    ("garbled_over_total", ":5: 101 positive decisions out of 100"),
    ("garbled_zero_total", ":5: no decisions at 0 mV"),
    ("garbled_duplicate", ":6: 0.6 mV is already on line 5"),
    ("empty", "no counts in the file"),
    ("comments_only", "no counts in the file"),
])
def test_unusable_table_fails(name, message):
    with pytest.raises(noisefit.NoiseFitError, match=message):
        noisefit.load(_case(name))


def test_missing_file_fails(tmp_path):
    with pytest.raises(noisefit.NoiseFitError, match="no such file"):
        noisefit.load(tmp_path / "decisions.txt")


# as signoff runs it

def test_module_prints_the_figures():
    done = _run(str(_case("drawn")))
    assert done.returncode == 0, done.stderr
    figures = _figures(done.stdout)
    assert list(figures) == ["sigma_mv", "mu_mv", "sigma_error_mv", "noise_decisions"]
    expected = _fit("drawn")
    assert figures["sigma_mv"] == pytest.approx(expected.sigma_mv, rel=1e-5)
    assert figures["mu_mv"] == pytest.approx(expected.mu_mv, rel=1e-5)
    assert figures["sigma_error_mv"] == pytest.approx(expected.sigma_error_mv, rel=1e-5)
    assert figures["noise_decisions"] == 9 * PER_POINT


def test_module_reads_the_run_folder(tmp_path):
    shutil.copy(_case("drawn"), tmp_path / "decisions.txt")
    done = _run(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stderr
    assert _figures(done.stdout)["sigma_mv"] == pytest.approx(_fit("drawn").sigma_mv, rel=1e-5)


def test_module_fails_on_a_run_folder_without_counts(tmp_path):
    done = _run(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "decisions.txt: no such file" in done.stderr


@pytest.mark.parametrize("name", ["garbled_nan", "sigma_past_span"])
def test_module_fails_without_a_figure(name):
    done = _run(str(_case(name)))
    assert done.returncode != 0
    assert done.stdout == ""
    assert f"noise_counts_{name}.txt" in done.stderr
