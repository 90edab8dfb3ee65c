"""Wiring capacitance per net, from the Cw lines of signoff's extracted netlist."""

import math
import sys
from pathlib import Path

GOAL_NETS = ("TIP", "TIN", "LP", "LN", "QP", "QN", "STR1", "STR2")
GOAL_FF = 3.0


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


def goal_nets(totals, prefix=""):
    """(name, fF) of each goal net. Names are matched without regard to case, because Magic writes inner
    nets in lower case; in the top cell the comparator's ports keep their own names."""
    lower = {}
    for net, value in totals.items():
        lower[net.lower()] = lower.get(net.lower(), 0.0) + value
    out = {}
    for net in GOAL_NETS:
        names = [f"{prefix}{net}".lower()]
        if prefix and net in ("QP", "QN", "STR1", "STR2"):
            names.append(net.lower())
        found = [name for name in names if name in lower]
        if not found:
            raise WiringError(f"net {' or '.join(names)} is not in the netlist")
        out[net] = (found[0], lower[found[0]])
    return out


def main(path, prefix=""):
    try:
        nets = goal_nets(read(path), prefix)
    except WiringError as error:
        print(f"luslatch: wiring: {error}", file=sys.stderr)
        return 2
    over = [net for net, (_, value) in nets.items() if value > GOAL_FF]
    for net, (name, value) in nets.items():
        mark = f"  over {GOAL_FF:g} fF" if net in over else ""
        print(f"{name if prefix else net:<8} {value:7.3f} fF{mark}")
    print(f"{len(over)} of {len(nets)} nets over {GOAL_FF:g} fF")
    return 0
