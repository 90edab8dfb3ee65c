import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# the offset bench's step is 0.05 mV, so a reading of one step either side is within the budget
BUDGET_MV = 0.05


def offset_without_mismatch():
    done = subprocess.run(["signoff", "sim", "signoff/luslatch.toml", "offset", "--corner", "tt", "--samples", "0"],
                          cwd=ROOT, capture_output=True, text=True, timeout=900)
    lines = [line for line in done.stdout.splitlines() if line.startswith("offset tt:")]
    # a run that cannot be read is an error, never the expected failure
    if done.returncode not in (0, 1) or not lines:
        raise RuntimeError(done.stdout[-2000:] + done.stderr[-2000:])
    figures = dict(part.split("=") for part in lines[0].split(": ", 1)[1].split(", "))
    return float(figures["offset_mv"])


def test_extracted_top_cell_holds_the_systematic_offset_budget():
    assert abs(offset_without_mismatch()) <= BUDGET_MV + 1e-9
