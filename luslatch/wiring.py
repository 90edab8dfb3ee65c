"""Wiring capacitance per net, from the Cw lines of signoff's extracted netlist."""

import math
import sys
from pathlib import Path

# bound on each net's wiring in the extracted top cell, fF. S1B and S2B share one bound, and QP and QN
# may carry no more than they did before the compact top cell (0.556 fF each).
BOUNDS = (("TIP", ("TIP",), 3.1), ("TIN", ("TIN",), 3.1), ("LP", ("LP",), 1.3), ("LN", ("LN",), 1.3),
          ("STR1", ("STR1",), 1.7), ("STR2", ("STR2",), 1.5), ("S1B+S2B", ("S1B", "S2B"), 1.2),
          ("TAIL", ("TAIL",), 5.3), ("QP", ("QP",), 0.556), ("QN", ("QN",), 0.556))
# top-cell ports keep their own names; the inner nets of each subcell carry its instance prefix
PORTS = ("QP", "QN", "STR1", "STR2")
CLOCK_NETS = ("S1B", "S2B")


class WiringError(ValueError):
    """An extracted netlist that cannot be read, with the reason."""


def read(path):
    """fF of wiring on each net, summed over every Cw line that touches it, under the names as written."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no extracted netlist there")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if not fields[0].lower().startswith("cw"):
            raise WiringError(f"{path}:{number}: a capacitor that is not a Cw line: {line.strip()!r}")
        if len(fields) != 4:
            raise WiringError(f"{path}:{number}: a Cw line holds a name, two nets and a value: {line.strip()!r}")
        try:
            farad = float(fields[3])
        except ValueError:
            raise WiringError(f"{path}:{number}: not a capacitance: {fields[3]!r}") from None
        if not math.isfinite(farad) or farad < 0:
            raise WiringError(f"{path}:{number}: not a capacitance: {fields[3]!r}")
        for net in {fields[1], fields[2]}:
            totals[net] = totals.get(net, 0.0) + farad * 1e15
    if not totals:
        raise WiringError(f"{path}: no Cw line")
    return totals


def net_name(net, prefix="xc_", clock_prefix="xg_"):
    """The lower-case name of a net of the bounds in the extracted top cell."""
    if net in PORTS:
        return net.lower()
    return f"{clock_prefix if net in CLOCK_NETS else prefix}{net}".lower()


def rows(totals, prefix="xc_", clock_prefix="xg_"):
    """(row, fF, bound) for each bound. Names are matched without regard to case, because Magic writes
    inner nets in lower case."""
    lower = {}
    for net, value in totals.items():
        lower[net.lower()] = lower.get(net.lower(), 0.0) + value
    out = []
    for row, nets, bound in BOUNDS:
        value = 0.0
        for net in nets:
            name = net_name(net, prefix, clock_prefix)
            if name not in lower:
                raise WiringError(f"net {name} is not in the netlist: the bounds hold for the extracted top cell "
                                  "comparator_top, whose subcell nets carry the prefixes given")
            value += lower[name]
        out.append((row, value, bound))
    return out


def main(path, prefix="xc_", clock_prefix="xg_"):
    try:
        table = rows(read(path), prefix, clock_prefix)
    except WiringError as error:
        print(f"luslatch: wiring: {error}", file=sys.stderr)
        return 2
    over = [row for row, value, bound in table if value > bound]
    for row, value, bound in table:
        mark = "  over" if row in over else ""
        print(f"{row:<8} {value:7.3f} fF  bound {bound:5.3f} fF{mark}")
    print(f"{len(over)} of {len(table)} rows over their bounds")
    return 0
