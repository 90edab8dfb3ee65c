import subprocess
from pathlib import Path

import pytest

from luslatch import design, dstr

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_all_corners_are_read():
    found = dstr.parse((CASES / "dstr_all_corners.txt").read_text())
    assert list(found) == list(design.CORNERS)
    assert found["ss_1v62"] == pytest.approx(118.16)


def test_a_missing_corner_fails():
    with pytest.raises(dstr.RecordError, match="no dSTR at fs_1v98"):
        dstr.parse((CASES / "dstr_missing_corner.txt").read_text())


def test_a_garbled_figure_fails():
    with pytest.raises(dstr.RecordError, match="ff_1v98 printed dstr_ps = '6x.912'"):
        dstr.parse((CASES / "dstr_garbled.txt").read_text())


def test_nothing_printed_fails():
    with pytest.raises(dstr.RecordError, match="no dSTR at tt"):
        dstr.parse("")


def test_record_replaces_its_own_table_and_parses():
    found = dstr.parse((CASES / "dstr_all_corners.txt").read_text())
    base = (ROOT / "designs" / "comparator.toml").read_text()
    once = dstr.record(base, found, "a test")
    twice = dstr.record(once, {**found, "tt": 90.0}, "a test")
    assert twice.count("[dstr_ps]") == 1
    assert design.parse(twice).dstr_ps["tt"] == 90.0


def test_a_table_written_by_hand_is_refused():
    base = (ROOT / "designs" / "comparator.toml").read_text()
    base = base.split("# dSTR of the extracted top cell")[0] + "[dstr_ps]\ntt = 80.0\n"
    with pytest.raises(design.DesignError, match="did not write"):
        dstr.record(base, dstr.parse((CASES / "dstr_all_corners.txt").read_text()), "a test")


@pytest.mark.parametrize("corner", ["tt", "ss_1v62"])
def test_recorded_dstr_matches_the_extracted_top_cell(corner):
    # one clock_order run on the extracted top cell, against the design point's record
    recorded = design.load(ROOT / "designs" / "comparator.toml").dstr_ps
    assert corner in recorded, "the design point records no dSTR: run `make dstr`"
    done = subprocess.run(["signoff", "sim", dstr.CONFIG, "clock_order", "--corner", corner], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    lines = [line for line in done.stdout.splitlines() if line.startswith(f"clock_order {corner}:")]
    assert done.returncode == 0 and lines, done.stdout[-2000:] + done.stderr[-2000:]
    measured = float(dict(part.split("=") for part in lines[0].split(": ", 1)[1].split(", "))["dstr_ps"])
    assert measured == pytest.approx(recorded[corner], abs=1.0)
