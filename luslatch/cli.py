"""`luslatch build`: netlists and layout from the design point."""

import argparse
import sys
from pathlib import Path

from . import design, netlist

GENERATOR = "luslatch build"


def build(design_path, out):
    point = design.load(design_path)
    out = Path(out)
    folder = out / "netlist"
    folder.mkdir(parents=True, exist_ok=True)
    netlists = {point.cell: netlist.write(point, GENERATOR), "clockgen": netlist.write_clockgen(point, GENERATOR),
                netlist.TOP: netlist.write_top(point, GENERATOR)}
    for name, text in netlists.items():
        (folder / f"{name}.spice").write_text(text)
    # klayout.db loads only for the layout
    from .layout import clockgen as clock_layout
    from .layout import comparator as layout
    from .layout import top as top_layout
    gds = out / "gds"
    gds.mkdir(parents=True, exist_ok=True)
    drawn = layout.build(point, gds / f"{point.cell}.gds")
    clock_layout.build(point, gds / "clockgen.gds")
    top_layout.build(point, gds, gds / f"{netlist.TOP}.gds")
    return {"netlist": folder, "gds": gds, **drawn}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="luslatch", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    making = commands.add_parser("build", help="write the netlists and layouts of the comparator, its clock drivers and the top cell")
    making.add_argument("design", nargs="?", default="designs/comparator.toml")
    making.add_argument("--out", default="build")
    sources = commands.add_parser("noise", help="tabulate every device's .noise and write the noise sources")
    sources.add_argument("design", nargs="?", default="designs/comparator.toml")
    sources.add_argument("--out", default="build")
    record = commands.add_parser("dstr", help="record the extracted top cell's dSTR at every corner in the design point")
    record.add_argument("design", nargs="?", default="designs/comparator.toml")
    sizing = commands.add_parser("search", help="optuna search of the widths on the extracted top cell, from the design point as trial 0")
    sizing.add_argument("design", nargs="?", default="designs/comparator.toml")
    sizing.add_argument("--trials", type=int, required=True)
    sizing.add_argument("--seed", type=int, required=True)
    sizing.add_argument("--lvt", default="", help="devices drawn as nfet_01v8_lvt, e.g. M6,M7")
    sizing.add_argument("--cores", default="0", help="cores for the bench runs of a trial, e.g. 0,1")
    sizing.add_argument("--record", required=True, help="JSON-lines file that every trial is appended to")
    sizing.add_argument("--work", default="build/search")
    sizing.add_argument("--points", help="JSON-lines file of chosen points, each the widths that differ from the design point, tried after it")
    wires = commands.add_parser("wiring", help="print each bounded net's wiring capacitance in the extracted top cell")
    wires.add_argument("netlist", help="the extracted comparator_top, such as build/extracted/comparator_top.spice")
    wires.add_argument("--prefix", default="xc_", help="prefix of the comparator's inner nets (default xc_)")
    wires.add_argument("--clock-prefix", default="xg_", help="prefix of the clock drivers' inner nets (default xg_)")
    args = parser.parse_args(argv)
    if args.command == "search":
        return _search(args)
    if args.command == "noise":
        return _noise(args)
    if args.command == "dstr":
        return _dstr(args)
    if args.command == "wiring":
        from . import wiring

        return wiring.main(args.netlist, args.prefix, args.clock_prefix)
    try:
        made = build(args.design, args.out)
    except design.DesignError as error:
        print(f"luslatch: {error}", file=sys.stderr)
        return 2
    except ValueError as error:  # the layout generator refuses what it cannot draw
        print(f"luslatch: layout: {error}", file=sys.stderr)
        return 2
    print(f"netlists  {made['netlist']}")
    print(f"layouts   {made['gds']}")
    print(f"comparator {made['width_um']:.2f} um x {made['height_um']:.2f} um = {made['area_um2']:.1f} um2")
    return 0


def _noise(args):
    from . import noise, spice  # ngspice runs only here

    try:
        path = noise.build(args.design, args.out, "luslatch noise")
    except design.DesignError as error:
        print(f"luslatch: {error}", file=sys.stderr)
        return 2
    except (noise.NoiseError, spice.SimulationError) as error:
        print(f"luslatch: noise: {error}", file=sys.stderr)
        return 2
    print(f"noise     {path}")
    return 0


def _search(args):
    from . import search

    if args.trials < 1:
        print("luslatch: search: --trials must be at least 1", file=sys.stderr)
        return 2
    base = Path(args.design).read_text()
    root = Path.cwd()
    cores = [core for core in args.cores.split(",") if core]
    lvt = {name for name in args.lvt.split(",") if name}

    def evaluator(text, number):
        return search.evaluate(text, Path(args.work) / f"trial_{number:04d}", root, cores, python=sys.executable)

    # the design point is always trial 0: its sum of energy and CK energy is the one no accepted trial may raise
    enqueue = [search.widths_of(base)]
    if args.points:
        try:
            enqueue += search.read_points(Path(args.points).read_text(), enqueue[0])
        except (OSError, search.SearchError) as error:
            print(f"luslatch: search: {error}", file=sys.stderr)
            return 2
    if args.trials < len(enqueue):
        print(f"luslatch: search: --trials {args.trials} is fewer than the design point and its {len(enqueue) - 1} chosen points",
              file=sys.stderr)
        return 2
    study = search.run(base, args.trials, args.seed, evaluator, args.record, lvt, enqueue)
    best = study.best_trial
    print(f"best trial {best.number}: objective {best.value:.1f}")
    return 0


def _dstr(args):
    from . import dstr

    try:
        found = dstr.main(args.design)
    except (design.DesignError, dstr.RecordError) as error:
        print(f"luslatch: dstr: {error}", file=sys.stderr)
        return 2
    for corner, value in found.items():
        print(f"dstr_ps {corner:8s} {value:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
