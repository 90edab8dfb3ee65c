"""`luslatch build`: netlists and layout from the design point."""

import argparse
import sys
from pathlib import Path

from . import clocking, design, netlist

GENERATOR = "luslatch build"


def build(design_path, out):
    point = design.load(design_path)
    out = Path(out)
    cell_path = out / "netlist" / f"{point.cell}.spice"
    cell_path.parent.mkdir(parents=True, exist_ok=True)
    cell_path.write_text(netlist.write(point, GENERATOR))
    dstr_path = out / "netlist" / "dstr.spice"
    dstr_path.write_text(clocking.line(point.dstr_ps, GENERATOR))
    from .layout import comparator as layout  # klayout.db loads only for the layout
    gds_path = out / "gds" / f"{point.cell}.gds"
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    drawn = layout.build(point, gds_path)
    return {"netlist": cell_path, "dstr": dstr_path, "gds": gds_path, **drawn}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="luslatch", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    making = commands.add_parser("build", help="write the netlist, the dSTR line and the layout")
    making.add_argument("design", nargs="?", default="designs/comparator.toml")
    making.add_argument("--out", default="build")
    sources = commands.add_parser("noise", help="tabulate every device's .noise and write the noise sources")
    sources.add_argument("design", nargs="?", default="designs/comparator.toml")
    sources.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    if args.command == "noise":
        return _noise(args)
    try:
        made = build(args.design, args.out)
    except design.DesignError as error:
        print(f"luslatch: {error}", file=sys.stderr)
        return 2
    except ValueError as error:  # the layout generator refuses what it cannot draw
        print(f"luslatch: layout: {error}", file=sys.stderr)
        return 2
    print(f"netlist   {made['netlist']}")
    print(f"dSTR line {made['dstr']}")
    print(f"layout    {made['gds']}  {made['width_um']:.2f} um x {made['height_um']:.2f} um = {made['area_um2']:.1f} um2")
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


if __name__ == "__main__":
    sys.exit(main())
