"""Balance of the extracted wiring of each differential pair, a study tool and no signoff check."""

import sys
from pathlib import Path

DEFAULT = "build/signoff/luslatch/netlists/comparator.spice"
PAIRS = (("TIP", "TIN"), ("LP", "LN"), ("QP", "QN"), ("INP", "INN"), ("CALP", "CALN"))
PARTNER = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS}
# tolerance, 0.002 fF or 0.05 % of the larger value, whichever is larger. 1 % of TIP's capacitance is
# about 1.5 mV at the input (Comparator design, "Offset"), so 0.05 % is about 0.08 mV, near the 0.05 mV
# budget of the systematic offset.
TOL_FF = 0.002
TOL_REL = 0.0005

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def _farads(text, where):
    """A SPICE value in farads: plain or with an engineering suffix (1.2e-15, 1.2f, 1.2fF)."""
    t = text.lower().removesuffix("f") if text.lower().endswith("ff") else text.lower()
    for suffix, scale in UNITS.items():
        if t.endswith(suffix) and t[:-1]:
            try:
                return float(t[:-1]) * scale
            except ValueError:
                break
    try:
        return float(t)
    except ValueError:
        raise NetlistError(f"{where}: value {text!r} is not a number") from None


def couplings(path):
    """{frozenset((a, b)) or frozenset((a,)): fF} of the Cw lines; net names upper case."""
    out = {}
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.split("$")[0].strip()
        if not line.lower().startswith("cw"):
            continue
        where = f"{path}:{number}"
        fields = line.split()
        if len(fields) < 4:
            raise NetlistError(f"{where}: a Cw line needs a name, two nets and a value: {raw.strip()!r}")
        a, b = fields[1].upper(), fields[2].upper()
        key = frozenset((a, b))
        out[key] = out.get(key, 0.0) + _farads(fields[3], where) * 1e15
    if not out:
        raise NetlistError(f"{path}: no Cw line found")
    return out


def _limit(x, y):
    return max(TOL_FF, TOL_REL * max(abs(x), abs(y)))


def balance(caps):
    """Rows (pair, what, value of X, value of X', difference, within tolerance) for every pair."""
    nets = {n for key in caps for n in key}
    rows = []
    for x, xp in PAIRS:
        if x not in nets and xp not in nets:
            continue
        total = sum(v for k, v in caps.items() if x in k)
        total_p = sum(v for k, v in caps.items() if xp in k)
        rows.append((f"{x}/{xp}", "total", total, total_p))
        others = sorted({n for k in caps for n in k if x in k or xp in k} - {x, xp})
        # X-Y against X'-Y' for every neighbour Y, with X-CALN and X-CALP as two comparisons
        for y in others:
            yp = PARTNER.get(y, y)
            rows.append((f"{x}/{xp}", f"{x}-{y} / {xp}-{yp}",
                         caps.get(frozenset((x, y)), 0.0), caps.get(frozenset((xp, yp)), 0.0)))
    return [(pair, what, a, b, a - b, abs(a - b) <= _limit(a, b)) for pair, what, a, b in rows]


def worst(rows):
    """The row with the largest difference relative to its tolerance."""
    return max(rows, key=lambda r: abs(r[4]) / _limit(r[2], r[3]))


def main(argv):
    path = argv[1] if len(argv) > 1 else DEFAULT
    try:
        rows = balance(couplings(path))
    except (NetlistError, OSError) as err:
        print(f"pair_balance: {err}", file=sys.stderr)
        return 2
    print(f"Pair balance of {path} (Cw lines summed per net pair, fF).\n")
    print("| pair | compared | X | X' | X - X' | within 0.002 fF or 0.05 % |")
    print("|---|---|---|---|---|---|")
    for pair, what, a, b, d, ok in rows:
        print(f"| {pair} | {what} | {a:.4f} | {b:.4f} | {d:+.4f} | {'yes' if ok else 'no'} |")
    pair, what, a, b, d, ok = worst(rows)
    print(f"\nlargest imbalance: {what} ({pair}) {d:+.4f} fF, {100 * abs(d) / max(abs(a), abs(b), 1e-12):.2f} %"
          f" ({'within' if ok else 'outside'} tolerance)")
    print(f"rows outside tolerance: {sum(1 for r in rows if not r[5])} of {len(rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
