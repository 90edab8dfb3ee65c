"""Prints the best trials of a sizing search record (JSON lines from `luslatch search`) as an RST
table for the Sizing record."""

import argparse
import json
from pathlib import Path

from luslatch import search


def rows(path):
    text = Path(path).read_text()
    records = [json.loads(line) for line in text.splitlines() if line.strip()]
    if not records:
        raise SystemExit(f"{path}: no trials")
    return records


def table(records, count, names):
    best = sorted(records, key=lambda record: record["value"])[:count]
    corners = list(best[0]["delay_ps"])
    head = ["trial", "objective", "energy, fJ"] + [f"delay {corner}, ps" for corner in corners] + \
        [f"{name}, um" for name in names]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for index, cell in enumerate(head):
        lines.append(("   * - " if index == 0 else "     - ") + cell)
    for record in best:
        cells = [str(record["trial"]), f"{record['value']:.0f}",
                 "failed" if record["energy_fj"] is None else f"{record['energy_fj']:.1f}"]
        cells += ["no decision" if record["delay_ps"].get(c) is None else f"{record['delay_ps'][c]:.1f}" for c in corners]
        cells += [f"{record['widths'][name]:g}" for name in names]
        for index, cell in enumerate(cells):
            lines.append(("   * - " if index == 0 else "     - ") + cell)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--best", type=int, default=5)
    parser.add_argument("--widths", default="M1,M5,M6,M8,M10,M12,M15")
    args = parser.parse_args(argv)
    records = rows(args.record)
    names = [name for name in args.widths.split(",") if name]
    unknown = [name for name in names if name not in {n for n, _, _ in search.SPACE}]
    if unknown:
        raise SystemExit(f"not searched widths: {unknown}")
    met = [record for record in records if record["energy_fj"] is not None and record["energy_fj"] <= search.ENERGY_MAX_FJ
           and all(v is not None and v <= search.DELAY_MAX_PS for v in record["delay_ps"].values())]
    print(f"{len(records)} trials, seed {records[0]['seed']}, LVT {', '.join(records[0]['lvt']) or 'none'}; "
          f"{len(met)} meet energy and delay at the searched corners\n")
    print(table(records, args.best, names))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
