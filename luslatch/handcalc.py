import re
from pathlib import Path

EPS_OX = 3.9 * 8.854e-12  # F/m
# tox and overlaps from the kit's sky130_fd_pr__{n,p}fet_01v8__tt.pm3.spice and
# sky130_fd_pr__nfet_01v8_lvt__tt.pm3.spice
GATE = {
    "sky130_fd_pr__nfet_01v8": {"tox_m": 4.148e-9, "cgso_f_per_m": 2.449068e-10, "cgdo_f_per_m": 2.449068e-10},
    "sky130_fd_pr__nfet_01v8_lvt": {"tox_m": 4.148e-9, "cgso_f_per_m": 2.392894381e-10,
                                    "cgdo_f_per_m": 2.392894381e-10},
    "sky130_fd_pr__pfet_01v8": {"tox_m": 4.23e-9, "cgso_f_per_m": 5.248925e-11, "cgdo_f_per_m": 5.248925e-11},
}
# window of simulated over hand clock-load energy. A factor of 2 either way (a lost net, a doubled
# width, VDD in place of VDD^2) falls outside it.
AGREE_LOW = 0.6
AGREE_HIGH = 1.3

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class HandCalcError(ValueError):
    """An input the hand calculation cannot read, or a net it finds nothing on."""


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*", text.strip())
    if not match:
        raise HandCalcError(f"not a number: {text!r}")
    return float(match[1]) * _SI.get((match[2] or "").lower(), 1.0)


def _lines(text):
    """Cards with continuation lines joined, comments and blank lines dropped."""
    cards = []
    for line in text.split("\n"):
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append(line.strip())
    return cards


def clock_load(text, nets, vdd):
    """Farads on the nets (gates W*L*Cox plus both overlaps, and every wiring capacitor) and C*VDD^2."""
    wanted = {net.upper() for net in nets}
    found = dict.fromkeys(wanted, 0.0)
    gates = dict.fromkeys(wanted, 0)
    for card in _lines(text):
        words = card.split()
        letter = words[0][0].upper()
        if words[0].startswith("."):
            continue
        if letter in "XM":
            params = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", card)}
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 5:
                raise HandCalcError(f"a device line with fewer than four nodes and a model: {card[:80]}")
            model = positional[4]
            gate = positional[1].upper()
            if gate not in wanted:
                continue
            if model not in GATE:
                raise HandCalcError(f"no gate data of {model}, whose gate is on {gate}: {card[:80]}")
            try:
                w, l = number(params["w"]), number(params["l"])
            except KeyError:
                raise HandCalcError(f"a device line without w= and l=: {card[:80]}") from None
            w, l = (w * 1e-6, l * 1e-6) if w > 1e-3 else (w, l)  # widths in um or in m
            mult = number(params.get("m", params.get("mult", "1")))
            kit = GATE[model]
            found[gate] += mult * (w * l * EPS_OX / kit["tox_m"] + w * (kit["cgso_f_per_m"] + kit["cgdo_f_per_m"]))
            gates[gate] += 1
        elif letter == "C":
            if len(words) < 4:
                raise HandCalcError(f"a capacitor line without two nodes and a value: {card[:80]}")
            a, b = words[1].upper(), words[2].upper()
            farads = number(words[3].split("=")[-1])
            for node in {a, b} & wanted:
                if {a, b} != {node}:
                    found[node] += farads
    empty = sorted(net for net, count in gates.items() if count == 0)
    if empty:
        raise HandCalcError(f"no gate of a 1.8 V device on {', '.join(empty)}")
    farads = sum(found.values())
    return farads, farads * vdd * vdd


def load_file(path, nets, vdd):
    path = Path(path)
    if not path.is_file():
        raise HandCalcError(f"{path}: no netlist there")
    return clock_load(path.read_text(), nets, vdd)


def agrees(simulated, hand):
    """True where the simulated figure lies within AGREE_LOW..AGREE_HIGH of the hand figure."""
    if not hand > 0 or not simulated > 0:
        raise HandCalcError(f"figures must be positive: simulated {simulated}, hand {hand}")
    return AGREE_LOW <= simulated / hand <= AGREE_HIGH
