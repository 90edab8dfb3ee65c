"""Wall-clock seconds of each stage of the flow, for the Budget; run from the root after `make build`."""

import os
import subprocess
import sys
import time
import tomllib
from datetime import date

CONFIG = "signoff/luslatch.toml"


def timed(command, judged=False):
    """Seconds of a command; signoff sim and signoff run may exit 1 for a missed row if they print a verdict."""
    start = time.monotonic()
    done = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - start
    verdict = any(line.startswith(("row ", "SIGNOFF ")) for line in done.stdout.split("\n"))
    if done.returncode != 0 and not (judged and done.returncode == 1 and verdict):
        sys.exit(f"budget: {' '.join(command)} failed (exit {done.returncode}):\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return seconds, done.stdout


def main():
    limits = tomllib.loads(open("signoff/luslatch.limits.toml").read())
    corners = [corner["name"] for corner in limits["corner"]]
    benches = [bench["name"] for bench in tomllib.loads(open(CONFIG).read()).get("bench", [])]
    rows = []
    seconds, _ = timed([sys.executable, "-m", "luslatch.cli", "build", "designs/comparator.toml", "--out", "build"])
    rows.append(("build (netlists and layouts of the comparator, clockgen and the top cell)", seconds))
    seconds, _ = timed(["signoff", "extract", CONFIG, "comparator", "comparator_top"])
    rows.append(("signoff extract comparator comparator_top", seconds))
    for check in ("drc", "lvs", "pex"):
        seconds, _ = timed(["signoff", "run", CONFIG, "--only", check], judged=True)
        rows.append((f"signoff run --only {check}", seconds))
    for bench in benches:
        # a bench runs at the corners its rows name, and a row without corners at every corner
        rows_of = [row for row in limits["spec"] if row["figure"].split(".")[0] == bench]
        named = {corner for row in rows_of for corner in row.get("corners", corners)}
        for corner in [corner for corner in corners if corner in named]:
            seconds, _ = timed(["taskset", "-c", "0", "signoff", "sim", CONFIG, bench, "--corner", corner], judged=True)
            rows.append((f"signoff sim {bench} --corner {corner} (one core)", seconds))
    seconds, _ = timed([sys.executable, "-m", "pytest", "-q"])
    rows.append(("unit tests (pytest)", seconds))
    seconds, _ = timed(["signoff", "run", CONFIG], judged=True)
    rows.append((f"signoff run whole ({len(os.sched_getaffinity(0))} cores)", seconds))
    print(f"Measured by `.venv/bin/python benchmarks/budget.py` on {date.today()}, {len(os.sched_getaffinity(0))} cores.\n")
    print("| stage | seconds |")
    print("|---|---|")
    for name, seconds in rows:
        print(f"| {name} | {seconds:.1f} |")


if __name__ == "__main__":
    main()
