"""Offset of one run of the offset bench, found again by halving with separate fixed-input runs.

A study tool and no signoff check. It reads the deck that signoff wrote for one sample
(build/signoff/luslatch.sim.offset/spec/offset/tt_sample_N/run.sp), so every run has the same seed and
the same mismatch draws, and prints the threshold of each device at one operating point in every run
to show that the draws are equal.
"""

import re
import sys
from pathlib import Path

from luslatch import spice

RANGE_MV = 51.2
HALVINGS = 11
CYCLES = 4
DEVICE = re.compile(r"^(X\w+)\s.*\b(sky130_fd_pr__[np]fet_01v8(?:_lvt)?)\b", re.I | re.M)


class SearchError(RuntimeError):
    pass


def load(folder):
    """The deck of one run with its cell include made absolute, and the cell's devices."""
    folder = Path(folder).resolve()
    deck = (folder / "run.sp").read_text()
    deck = re.sub(r"(?m)^\.include\s+(?!/)(\S+)", lambda m: f".include {folder / m[1]}", deck)
    cells = folder / "cells.spice"
    devices = DEVICE.findall(cells.read_text()) if cells.is_file() else []
    return deck, [(name.lower(), model.lower()) for name, model in devices]


def _draws(devices):
    """Control lines that print each device's threshold at one operating point with both inputs at vcm."""
    lines = ["alter vinp dc = $&vc", "alter vinn dc = $&vc", "op"]
    for number, (name, model) in enumerate(devices):
        lines += [f"let vth_{number} = @m.xdut.{name}.m{model}[vth]", f"print vth_{number}"]
    # back to the constant plot, since vectors made in the op plot are not seen from a later transient
    return lines + ["setplot const"]


def _control(deck, lines):
    start, end = deck.index(".control"), deck.index(".endc")
    return deck[:start] + ".control\n" + "\n".join(lines) + "\n" + deck[end:]


def reference(deck, devices, folder):
    """The bench itself, with the draws printed before its search."""
    body = deck[deck.index(".control") + len(".control"):deck.index(".endc")]
    lines = _draws(devices) + ["let xp = vc - 0.5 * dr", "let xn = vc + 0.5 * dr",
                               "alter vinp dc = $&xp", "alter vinn dc = $&xn"]
    return spice.run(_control(deck, lines + body.strip("\n").split("\n")), folder)


def decide(deck, devices, d_mv, folder):
    """+1 or -1: the sign that every read cycle decides with the inputs held d_mv apart."""
    lines = _draws(devices) + [
        f"let xp = vc + 0.5e-3 * {d_mv!r}", f"let xn = vc - 0.5e-3 * {d_mv!r}",
        "alter vinp dc = $&xp", "alter vinn dc = $&xn",
        f"let tstop = {CYCLES} * tp", "tran 1p $&tstop",
        "let dq = v(qp) - v(qn)", "let vh = 0.5 * vs", "print vh",
    ]
    for cycle in range(1, CYCLES):
        lines += [f"let tr = ({cycle} + 0.975) * tp", f"meas tran dq_{cycle} find dq at=$&tr"]
    values = spice.run(_control(deck, lines), folder)
    signs = set()
    for cycle in range(1, CYCLES):
        dq = values[f"dq_{cycle}"]
        if abs(dq) < values["vh"]:
            raise SearchError(f"undecided at {d_mv} mV in cycle {cycle} ({folder})")
        signs.add(1 if dq > 0 else -1)
    if len(signs) != 1:
        raise SearchError(f"cycles disagree at {d_mv} mV ({folder})")
    draws = [values[key] for key in sorted(values) if key.startswith("vth_")]
    return signs.pop(), draws


def halve(deck, devices, folder):
    """Offset in mV by halving over +-RANGE_MV, and the draws of every run."""
    folder = Path(folder)
    runs = []

    def probe(d_mv):
        sign, draws = decide(deck, devices, d_mv, folder / f"run_{len(runs):02d}")
        runs.append((d_mv, sign, draws))
        return sign

    if probe(-RANGE_MV) != -1 or probe(RANGE_MV) != 1:
        raise SearchError("no flip inside the range")
    low, high = -RANGE_MV, RANGE_MV
    for _ in range(HALVINGS):
        middle = 0.5 * (low + high)
        if probe(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high), runs


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: offset_fixed_inputs.py SIGNOFF_RUN_FOLDER WORK_FOLDER")
    deck, devices = load(argv[1])
    work = Path(argv[2])
    bench = reference(deck, devices, work / "bench")
    offset, runs = halve(deck, devices, work)
    bench_draws = [bench[key] for key in sorted(bench) if key.startswith("vth_")]
    spread = max((abs(a - b) for _, _, draws in runs for a, b in zip(draws, bench_draws)), default=0.0)
    for d_mv, sign, _ in runs:
        print(f"fixed input {d_mv:+9.4f} mV decides {sign:+d}")
    print(f"devices compared: {len(bench_draws)}, largest threshold difference against the bench run: {spread:.3g} V")
    print(f"bench offset_mv = {bench['offset_mv']}")
    print(f"halving offset_mv = {offset:.4f}, within +-{RANGE_MV / 2 ** HALVINGS:.4f}")
    if len(bench_draws) != len(devices) or spread != 0.0:
        sys.exit("the runs did not draw the same mismatch")


if __name__ == "__main__":
    main(sys.argv)
