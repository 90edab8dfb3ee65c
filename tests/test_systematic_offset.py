import shutil
import subprocess
from pathlib import Path

import pytest

from luslatch import cli

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# the offset bench's step is 0.05 mV, so a reading of one step either side is within the budget
BUDGET_MV = 0.05


def offset_without_mismatch(folder=ROOT):
    done = subprocess.run(["signoff", "sim", "signoff/luslatch.toml", "offset", "--corner", "tt", "--samples", "0",
                           "-j", "1", "--out", "build/signoff/systematic_offset"],
                          cwd=folder, capture_output=True, text=True, timeout=900)
    lines = [line for line in done.stdout.splitlines() if line.startswith("offset tt:")]
    # a run that cannot be read is an error, never the expected failure
    if done.returncode not in (0, 1) or not lines:
        raise RuntimeError(done.stdout[-2000:] + done.stderr[-2000:])
    figures = dict(part.split("=") for part in lines[0].split(": ", 1)[1].split(", "))
    return float(figures["offset_mv"])


def test_extracted_top_cell_holds_the_systematic_offset_budget():
    assert abs(offset_without_mismatch()) <= BUDGET_MV + 1e-9


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the TIN/TIP twist's stub is tuned at the committed point; the seed point "
                          "reads -0.075 mV")
def test_seed_point_holds_the_systematic_offset_budget(tmp_path):
    # a scratch project whose design point is the seed point, built and run as the committed one is
    for name in ("signoff", "benches"):
        shutil.copytree(ROOT / name, tmp_path / name)
    (tmp_path / "designs").mkdir()
    shutil.copy(CASES / "design_layout_seed.toml", tmp_path / "designs" / "comparator.toml")
    assert cli.build(tmp_path / "designs" / "comparator.toml", tmp_path / "build")
    shutil.copytree(tmp_path / "build" / "netlist", tmp_path / "cells")
    assert abs(offset_without_mismatch(tmp_path)) <= BUDGET_MV + 1e-9
