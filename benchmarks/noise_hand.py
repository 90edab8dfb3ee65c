"""Hand check of the noise bench's fitted sigma: kT/C at TIP/TIN and at the latch nodes LP/LN,
referred to the input by the first-stage gain where the latch begins to regenerate. Run after
`make test` (or `make noise extract` and a signoff run of the noise bench); prints the parts, the hand
sigma, and the ratio to the fitted one."""

import argparse
import csv
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from luslatch import noise  # noqa: E402


def simulated_sigma(values_csv):
    with open(values_csv, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "noise_sigma" and row["where"] == "tt":
                return float(row["value"])
    raise SystemExit(f"{values_csv}: no noise_sigma at tt")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", default=ROOT / "build" / "extracted" / "comparator.spice", type=Path)
    parser.add_argument("--schematic", default=ROOT / "cells" / "comparator.spice", type=Path)
    parser.add_argument("--values", default=ROOT / "build" / "signoff" / "luslatch" / "spec" / "values.csv", type=Path)
    parser.add_argument("--simulated-mv", type=float, help="the fitted sigma, in place of the signoff run's")
    args = parser.parse_args(argv)
    for path in (args.extracted, args.schematic):
        if not path.is_file():
            raise SystemExit(f"{path}: missing; run `make noise extract` first")
    extracted, schematic = args.extracted.read_text(), args.schematic.read_text()

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        points = noise.operating_points(schematic, folder / "points")
        c_first = noise.node_capacitance(extracted, points["onset"], "tip", folder / "c_tip")
        c_latch = noise.node_capacitance(extracted, points["onset"], "ln", folder / "c_ln")
        start = noise.latch_start(extracted, folder / "gain")
        gm_id = noise.gm_over_id(schematic, points["evaluation"], "M1", folder / "gm_id")
    hand = noise.hand_sigma(c_first, c_latch, start["gain"], gm_id, start["swing"])
    simulated = args.simulated_mv if args.simulated_mv is not None else simulated_sigma(args.values)

    print(f"c_tip_ff = {c_first * 1e15:.4g}")
    print(f"c_ln_ff = {c_latch * 1e15:.4g}")
    print(f"first_stage_gain = {start['gain']:.4g}")
    print(f"swing_v = {start['swing']:.4g}")
    print(f"m1_gm_over_id = {gm_id:.4g}")
    print(f"hand_sigma_mv = {hand * 1e3:.4g}")
    print(f"simulated_sigma_mv = {simulated:.4g}")
    print(f"ratio = {simulated / (hand * 1e3):.4g}")
    agrees = noise.agrees_with_hand(simulated, hand * 1e3)
    window = f"{noise.HAND_LOW:g} to {noise.HAND_HIGH:g}"
    print(f"agrees: the ratio lies within {window}" if agrees else f"DISAGREES: the ratio lies outside {window}")
    return 0 if agrees else 1


if __name__ == "__main__":
    sys.exit(main())
