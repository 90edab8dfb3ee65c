from itertools import combinations
from pathlib import Path

import klayout.db as kdb

from . import rules as R
from .mos import Finger, regions, snap, squares

CELL = "clockgen"
PORTS = ("CK", "STR1", "STR2", "VCLK", "VSS")
SUPPLIES = ("VSS", "VCLK")
ABOVE = ("CK",)                 # nets whose pads stand over the PMOS row, out of the channel

# logic gates as (kind, output, inputs, NMOS per input, PMOS per input, series node). The NOR's PMOS
# run in series from VCLK and the NAND's NMOS from the output, each in input order. This table is kept
# apart from luslatch/topology.py so that LVS compares two independent descriptions of the circuit.
GATES = (
    ("NOR", "S1B", ("CK", "STR2"), ("MN1", "MN2"), ("MP1", "MP2"), "X1"),
    ("INV", "STR1", ("S1B",), ("MN3",), ("MP3",), None),
    ("NAND", "S2B", ("DP", "CK"), ("MN4", "MN5"), ("MP4", "MP5"), "X2"),
    ("INV", "STR2", ("S2B",), ("MN6",), ("MP6",), None),
)

# dSTR line inverter, in nm
LINE_WN = 420
LINE_WP = 840
LINE_L = 250

HALF_CONTACT = R.CONTACT // 2
HALF_TRACK = R.MET1_WIDTH // 2
RAIL_COLUMN = R.LICON_TO_GATE + HALF_CONTACT          # gate edge to a rail contact's centre
# a strap into the channel keeps li.3 to the gate pads beside it and ct.2 to their mcons
STRAP_CLEAR = 200
STRAP_COLUMN = STRAP_CLEAR + HALF_CONTACT
INNER_PLAIN = 330               # gate pads side by side keep poly.2
INNER_STRAP = 2 * STRAP_CLEAR + R.CONTACT
CELL_EDGE = R.DIFF_SPACE // 2
# diffusion edge to the nearest track's centre. In the channel a gate pad's li keeps li.3 to the
# contact columns of the row beside it; over the PMOS row the CK track keeps clear of VCLK.
CHANNEL_EDGE = 350
ABOVE_EDGE = 400
PAD_HALF_X = HALF_CONTACT + R.POLY_OVER_LICON
PAD_HALF_Y = HALF_CONTACT + R.POLY_OVER_LICON_END
TRACK_END = HALF_CONTACT + R.MET1_OVER_MCON_END
STEP = 250                      # poly.7: a wider gate's diffusion runs on this far before it narrows
LANDING = 200                   # half width of the met1 pad where the top cell lands STR1 or STR2
SPACE = {R.LI: R.LI_SPACE, R.MET1: R.METAL_SPACE, R.MCON: R.MCON_SPACE}


def _nm(um):
    return snap(um * 1000)


def _on_grid(name, device):
    """Width in nm, refused in more than one finger or off the 5 nm grid."""
    if device.nf != 1:
        raise ValueError(f"{name}: the clock drivers are drawn in one finger, not nf {device.nf}")
    if abs(device.w_um * 1000 - _nm(device.w_um)) > 1e-6:
        raise ValueError(f"{name}: w {device.w_um:g} um is off the {R.GRID} nm grid")
    if abs(device.l_um * 1000 - _nm(device.l_um)) > 1e-6:
        raise ValueError(f"{name}: l {device.l_um:g} um is off the {R.GRID} nm grid")
    return _nm(device.w_um)


def transistors(point):
    """(name, nmos, drain, gate, source, finger width, length, nf) of every device, in nm."""
    pairs = point.line_pairs
    rename = {} if pairs else {"DP": "STR1"}
    out = []
    for kind, output, inputs, nmos, pmos, node in GATES:
        inputs = [rename.get(net, net) for net in inputs]
        for index, (gate, n_name, p_name) in enumerate(zip(inputs, nmos, pmos)):
            if kind == "NAND":
                n_nets = (output, node) if index == 0 else (node, "VSS")
            else:
                n_nets = (output, "VSS")
            if kind == "NOR":
                p_nets = (node, "VCLK") if index == 0 else (output, node)
            else:
                p_nets = (output, "VCLK")
            for name, is_n, (drain, source) in ((n_name, True, n_nets), (p_name, False, p_nets)):
                dev = point.device(name)
                out.append((name, is_n, drain, gate, source, _on_grid(name, dev), _nm(dev.l_um), dev.nf))

    # dSTR line, STR1 to DP through D0, D1 ...
    node = "STR1"
    for index in range(2 * pairs):
        nxt = "DP" if index == 2 * pairs - 1 else f"D{index}"
        out.append((f"ML{index}N", True, nxt, node, "VSS", LINE_WN, LINE_L, 1))
        out.append((f"ML{index}P", False, nxt, node, "VCLK", LINE_WP, LINE_L, 1))
        node = nxt
    return out


def _ring(point):
    """The gates in signal order round the loop, each (output, [(NMOS finger, PMOS finger) per input])."""
    fingers = {d[0]: Finger(d[0], d[3], d[2], d[4], d[5], d[6]) for d in transistors(point)}
    gates = []
    for kind, output, inputs, nmos, pmos, node in GATES:
        gates.append((output, [(fingers[n], fingers[p]) for n, p in zip(nmos, pmos)]))
    line = [(fingers[f"ML{i}N"].drain, [(fingers[f"ML{i}N"], fingers[f"ML{i}P"])])
            for i in range(2 * point.line_pairs)]
    return gates[:2] + line + gates[2:]


def _orders(count, keep=12):
    """Gate orders to try. The loop runs from the leftmost gate to the rightmost one and back, so that
    every gap between neighbouring gates is crossed by exactly two nets; the orders whose nets are
    shortest, STR1 (out of gate 1) and STR2 (out of the last gate) counting twice, are kept."""
    found = []
    for first in range(count):
        for last in range(count):
            if first == last:
                continue
            forward = [(first + i) % count for i in range(1, (last - first) % count)]
            backward = [(first - i) % count for i in range(1, (first - last) % count)]
            for picks in combinations(range(len(forward) + len(backward)), len(forward)):
                ahead, back = iter(forward), iter(backward)
                middle = [next(ahead) if i in picks else next(back) for i in range(len(forward) + len(backward))]
                order = [first] + middle + [last]
                place = {gate: index for index, gate in enumerate(order)}
                if place[1] > place[count - 1]:
                    continue
                spans = [abs(place[g] - place[(g + 1) % count]) * (2 if g in (1, count - 1) else 1)
                         for g in range(count)]
                found.append((sum(spans), order))
    found.sort()
    return [order for _, order in found[:keep]]


def _columns(ring, order):
    """Gates left to right, each (output, side of its load, inputs)."""
    place = {gate: index for index, gate in enumerate(order)}
    out = []
    for gate in order:
        output, inputs = ring[gate]
        load = place[(gate + 1) % len(ring)]
        out.append((output, 1 if load > place[gate] else -1, inputs))
    return out


def _arrange(output, side, inputs):
    """Input order and the nets of both rows' regions, fewest contacts first, then the output nearest
    its load."""
    best = None
    for order in (inputs, inputs[::-1]):
        rows = []
        for row in (0, 1):
            fingers = [pair[row] for pair in order]
            options = []
            for start in (fingers[0].source, fingers[0].drain):
                try:
                    options.append(regions(fingers, start))
                except ValueError:
                    continue
            if not options:
                raise ValueError(f"fingers of {fingers[0].device} cannot share diffusion")
            rows.append(min(options, key=lambda nets: _score(nets, output, side)))
        key = tuple(map(sum, zip(*(_score(nets, output, side) for nets in rows))))
        if best is None or key < best[0]:
            best = (key, list(order), rows)
    return best[1], best[2]


def _score(nets, output, side):
    signals = sum(1 for net in nets if net not in SUPPLIES)
    return signals, -side * sum(i for i, net in enumerate(nets) if net == output)


class Layout:
    """The clock drivers, every shape in nm: the NMOS row over a VSS tap row, the PMOS row under a VCLK
    tap row, and the channel between them with the gate pads and the routes."""

    def __init__(self, point, order=None):
        self.shapes = []
        self.labels = []
        ring = _ring(point)
        if order is None:
            order = _choose(point, len(ring))
        self.order = order
        self.gates = [_arrange(output, side, inputs) + (output,) for output, side, inputs in _columns(ring, order)]
        self.uses = {}
        for inputs, rows, _ in self.gates:
            for net in [net for nets in rows for net in nets] + [pair[0].gate for pair in inputs]:
                self.uses[net] = self.uses.get(net, 0) + 1
        self.n_max = max(n.w for inputs, _, _ in self.gates for n, _ in inputs)
        self.p_max = max(p.w for inputs, _, _ in self.gates for _, p in inputs)
        self._place_x()
        self._pins()
        self._tracks()
        self._place_y()

    def cost(self):
        """Wiring estimate in nm of route: each net's span, STR1 and STR2 twice, and every pin's rise
        through the channel's levels."""
        total = 0
        for net in self.route:
            xs = [x for x, _ in self.straps.get(net, [])] + self.pads.get(net, [])
            total += (max(xs) - min(xs)) * (2 if net in ("STR1", "STR2") else 1)
            total += len(xs) * self.count * R.TRACK_PITCH
        return total

    def landing_x(self, net):
        drains = [x for x, nmos in self.straps.get(net, []) if nmos]
        if not drains:
            raise ValueError(f"clock drivers: {net} has no NMOS drain to land on")
        return min(drains)

    def _kind(self, net, left, right):
        """'rail', 'channel' or 'none' for a region, and whether its diffusion steps between two widths."""
        stepped = left is not None and right is not None and left.w != right.w
        if net in SUPPLIES:
            return "rail", stepped
        if self.uses[net] > 1 or left is None or right is None:
            return "channel", stepped
        return "none", stepped

    def _offset(self, nmos, kind, finger):
        """Gate edge to the centre of a contact column beside it."""
        if kind == "channel" or (kind == "rail" and not nmos and finger.gate in ABOVE):
            return STRAP_COLUMN
        return RAIL_COLUMN

    def _end(self, nmos, kind, finger):
        return self._offset(nmos, kind, finger) + HALF_CONTACT + R.DIFF_OVER_LICON + R.GRID

    def _need(self, nmos, net, left, right):
        kind, stepped = self._kind(net, left, right)
        if left is None or right is None:
            return self._end(nmos, kind, left or right)
        if kind == "channel" or STRAP_COLUMN in (self._offset(nmos, kind, left), self._offset(nmos, kind, right)):
            return INNER_STRAP
        return INNER_PLAIN

    def _place_x(self):
        """Left edge of every poly, and each row's regions."""
        self.polys = []            # (x_left, length, nmos finger, pmos finger)
        self.regions = []          # (nmos, net, kind, stepped, x_left, x_right, left finger, right finger)
        right_edge = None
        ends = None
        for order, rows, _ in self.gates:
            sides = [[pair[side] for pair in order] for side in (0, 1)]
            lefts = [self._need(s == 0, rows[s][0], None, sides[s][0]) for s in (0, 1)]
            if right_edge is None:
                x = CELL_EDGE + max(lefts)
            else:
                x = right_edge + max(a + R.DIFF_SPACE + b for a, b in zip(ends, lefts))
            first = len(self.polys)
            for index, (n, p) in enumerate(order):
                if index:
                    x += max(self._need(s == 0, rows[s][index], sides[s][index - 1], sides[s][index])
                             for s in (0, 1))
                self.polys.append((x, n.l, n, p))
                x += n.l
            right_edge = x
            ends = [self._need(s == 0, rows[s][-1], sides[s][-1], None) for s in (0, 1)]
            for s in (0, 1):
                nets = rows[s]
                for index, net in enumerate(nets):
                    left = sides[s][index - 1] if index else None
                    right = sides[s][index] if index < len(order) else None
                    kind, stepped = self._kind(net, left, right)
                    x1 = self.polys[first + index - 1][0] + left.l if left else \
                        self.polys[first][0] - lefts[s]
                    x2 = self.polys[first + index][0] if right else right_edge + ends[s]
                    self.regions.append((s == 0, net, kind, stepped, x1, x2, left, right))
        self.width = right_edge + max(ends) + CELL_EDGE

    def _pieces(self, region):
        """Diffusion boxes of a region as (x1, x2, finger): one, or the narrower width across the region
        and the wider one beside its gate."""
        nmos, net, kind, stepped, x1, x2, left, right = region
        if not stepped:
            return [(x1, x2, left or right)]
        narrow, wide = sorted((left, right), key=lambda finger: finger.w)
        step = (x1, x1 + STEP) if wide is left else (x2 - STEP, x2)
        return [(x1, x2, narrow), (*step, wide)]

    def _contacts(self, region):
        """x of the contact columns of a region, and x of its strap into the channel if any."""
        nmos, net, kind, stepped, x1, x2, left, right = region
        strap = None
        if kind == "none":
            return [], None
        if left is None:
            columns = [x2 - self._offset(nmos, kind, right)]
            strap = columns[0]
        elif right is None:
            columns = [x1 + self._offset(nmos, kind, left)]
            strap = columns[0]
        else:
            columns = [snap((x1 + x2) / 2)]
            strap = columns[0]
        return columns, (strap if kind == "channel" else None)

    def _pins(self):
        """Channel pins of every net: straps (x, nmos) and gate pads (x)."""
        self.straps = {}
        self.pads = {}
        for region in self.regions:
            _, strap = self._contacts(region)
            if strap is not None:
                self.straps.setdefault(region[1], []).append((strap, region[0]))
        self.above = {}
        for x, length, n, _ in self.polys:
            table = self.above if n.gate in ABOVE else self.pads
            table.setdefault(n.gate, []).append(snap(x + length / 2))

    def _net_shapes(self, net, level, mode, origin=0, reach=None):
        """Channel shapes of a net on a level, as (layer, box). Straps run to reach[(x, nmos)], or
        without end towards their rows while the routes are being chosen."""
        y = origin + CHANNEL_EDGE + level * R.TRACK_PITCH
        far = 10 ** 7
        columns = {}
        for x, nmos in self.straps.get(net, []):
            columns.setdefault(x, set()).add(nmos)
        out = []
        xs = []
        for x, rows in sorted(columns.items()):
            lo = (reach[(x, True)][0] if reach else -far) if True in rows else y - HALF_CONTACT
            hi = (reach[(x, False)][1] if reach else far) if False in rows else y + HALF_CONTACT
            out.append((R.LI, (x - HALF_CONTACT, lo, x + HALF_CONTACT, hi)))
            xs.append(x)
        for x in self.pads.get(net, []):
            out.append((R.LI, (x - HALF_CONTACT, y - PAD_HALF_Y, x + HALF_CONTACT, y + PAD_HALF_Y)))
            xs.append(x)
        lo, hi = min(xs), max(xs)
        if mode == "li":
            out.append((R.LI, (lo - HALF_CONTACT, y - HALF_CONTACT, hi + HALF_CONTACT, y + HALF_CONTACT)))
        else:
            out.append((R.MET1, (lo - TRACK_END, y - HALF_TRACK, hi + TRACK_END, y + HALF_TRACK)))
            for x in xs:
                out.append((R.MCON, (x - HALF_CONTACT, y - HALF_CONTACT, x + HALF_CONTACT, y + HALF_CONTACT)))
        return out

    def _fits(self, net, level, mode, placed):
        mine = self._net_shapes(net, level, mode)
        return not any(_clash(mine, self._net_shapes(other, *where)) for other, where in placed.items())

    def _tracks(self):
        """Level and layer of each channel net: li where it can join its pins without crossing another
        net's li, met1 otherwise."""
        nets = sorted(set(self.straps) | set(self.pads))
        through = {}
        for net, pins in self.straps.items():
            rows = {}
            for x, nmos in pins:
                rows.setdefault(x, set()).add(nmos)
            through[net] = [x for x, r in rows.items() if len(r) == 2]

        def span(net):
            xs = [x for x, _ in self.straps.get(net, [])] + self.pads.get(net, [])
            return min(xs), max(xs)

        def crossed(net):
            lo, hi = span(net)
            return any(lo < x < hi for other in nets if other != net for x in through.get(other, []))

        order = sorted(nets, key=lambda n: (not crossed(n), span(n)))
        self.route = {}
        for net in order:
            modes = ("met1",) if crossed(net) else ("li", "met1")
            self.route = self._place(net, modes, self.route)
        self.count = max(level for level, _ in self.route.values()) + 1
        self.spans = {}
        for net, xs in self.above.items():
            self.spans[net] = (min(xs) - TRACK_END, max(xs) + TRACK_END)

    def _place(self, net, modes, placed):
        count = max((level for level, _ in placed.values()), default=-1) + 1
        for mode in modes:
            for level in range(count + 1):
                if self._fits(net, level, mode, placed):
                    return {**placed, net: (level, mode)}
            # a level slipped in under the others, which only moves them apart
            for level in range(count):
                moved = {n: (l + (l >= level), m) for n, (l, m) in placed.items()}
                if self._fits(net, level, mode, moved):
                    return {**moved, net: (level, mode)}
        raise ValueError(f"clock drivers: no level in the channel takes {net}")

    def _place_y(self):
        self.vss_rail = (0, R.TAP_WIDTH)
        self.n_bottom = R.TAP_WIDTH + R.DIFF_SPACE
        self.n_top = self.n_bottom + self.n_max
        self.track_y = {net: self.n_top + CHANNEL_EDGE + level * R.TRACK_PITCH
                        for net, (level, _) in self.route.items()}
        self.p_bottom = self.n_top + 2 * CHANNEL_EDGE + (self.count - 1) * R.TRACK_PITCH
        self.p_top = self.p_bottom + self.p_max
        rail = self.p_top + R.DIFF_SPACE
        if self.above:
            for net in self.above:
                self.track_y[net] = self.p_top + ABOVE_EDGE
            rail = self.p_top + 2 * ABOVE_EDGE
        self.vclk_rail = (rail, rail + R.TAP_WIDTH)
        nw = R.NWELL_OVER_DIFF
        self.bbox = (-nw, -R.IMPLANT_OVER_DIFF, self.width + nw, self.vclk_rail[1] + nw)

    def _box(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, (x1, y1, x2, y2)))

    def _square(self, layer, x, y):
        self._box(layer, x - HALF_CONTACT, y - HALF_CONTACT, x + HALF_CONTACT, y + HALF_CONTACT)

    def draw(self):
        # diffusion, the gates first, then each region beside them
        for x, length, n, p in self.polys:
            self._diff(True, n.w, x, x + length)
            self._diff(False, p.w, x, x + length)
        for region in self.regions:
            for x1, x2, finger in self._pieces(region):
                self._diff(region[0], finger.w, x1, x2)

        # contact columns, rail straps and straps into the channel
        ends = {}
        for region in self.regions:
            nmos, net, kind, stepped, x1, x2, left, right = region
            columns, strap = self._contacts(region)
            widths = [min(left.w, right.w)] if stepped else [(left or right).w]
            extents = []
            for cx, w in zip(columns, widths):
                lo, hi = self._column(nmos, cx, w)
                extents.append((lo, hi))
                if kind == "rail" and nmos:
                    self._box(R.LI, cx - HALF_CONTACT, self.vss_rail[0], cx + HALF_CONTACT, hi)
                elif kind == "rail":
                    self._box(R.LI, cx - HALF_CONTACT, lo, cx + HALF_CONTACT, self.vclk_rail[1])
            if strap is not None:
                ends.setdefault(net, []).append((strap, nmos, extents[0]))

        # channel routes; an NMOS and a PMOS strap of one net in one column are one li strap
        reach = {}
        for net, pins in ends.items():
            for x, nmos, extent in pins:
                reach[(x, nmos)] = extent
        for net, (level, mode) in self.route.items():
            for layer, box in self._net_shapes(net, level, mode, self.n_top, reach):
                self._box(layer, *box)

        # STR1 and STR2 land on the lowest contact of their NMOS drains, nearest the comparator
        self.landings = {}
        for net in ("STR1", "STR2"):
            x = self.landing_x(net)
            y = reach[(x, True)][0] + R.LI_OVER_LICON_END + HALF_CONTACT
            self._square(R.MCON, x, y)
            box = (x - LANDING, y - HALF_TRACK, x + LANDING, y + HALF_TRACK)
            self._box(R.MET1, *box)
            self.landings[net] = box

        # poly, with its pad on its net's track
        npc = kdb.Region()
        for x, length, n, p in self.polys:
            cx = snap(x + length / 2)
            y = self.track_y[n.gate]
            top = y if n.gate in ABOVE else self.p_bottom + p.w + R.ENDCAP
            self._box(R.POLY, x, self.n_top - n.w - R.ENDCAP, x + length, top)
            half = max(PAD_HALF_X, (length + 1) // 2)
            self._box(R.POLY, cx - half, y - PAD_HALF_Y, cx + half, y + PAD_HALF_Y)
            self._square(R.LICON, cx, y)
            if n.gate in ABOVE:
                self._box(R.LI, cx - HALF_CONTACT, y - PAD_HALF_Y, cx + HALF_CONTACT, y + PAD_HALF_Y)
                self._square(R.MCON, cx, y)
            grow = HALF_CONTACT + R.NPC_OVER_LICON
            npc.insert(kdb.Box(cx - grow, y - grow, cx + grow, y + grow))
        # pads closer than npc.2 share one NPC shape
        close = R.IMPLANT_SPACE // 2
        self.npc = npc.sized(close).merged().sized(-close)

        # tracks over the PMOS row
        self.tracks = {}
        for net, (lo, hi) in self.spans.items():
            y = self.track_y[net]
            box = (lo, y - HALF_TRACK, hi, y + HALF_TRACK)
            self._box(R.MET1, *box)
            self.tracks[net] = box

        self._rails()
        self._label()

    def _diff(self, nmos, w, x1, x2):
        y1, y2 = (self.n_top - w, self.n_top) if nmos else (self.p_bottom, self.p_bottom + w)
        self._box(R.DIFF, x1, y1, x2, y2)

    def _column(self, nmos, cx, w):
        """Licons of one contact column with their li; returns the li's y extent."""
        y1, y2 = (self.n_top - w, self.n_top) if nmos else (self.p_bottom, self.p_bottom + w)
        room = w - 2 * R.DIFF_OVER_LICON
        count = max(1, (room + R.LICON_SPACE) // (R.CONTACT + R.LICON_SPACE))
        span = count * R.CONTACT + (count - 1) * R.LICON_SPACE
        start = snap(y1 + (w - span) / 2)
        for i in range(count):
            a = start + i * (R.CONTACT + R.LICON_SPACE)
            self._box(R.LICON, cx - HALF_CONTACT, a, cx + HALF_CONTACT, a + R.CONTACT)
        lo, hi = start - R.LI_OVER_LICON_END, start + span + R.LI_OVER_LICON_END
        self._box(R.LI, cx - HALF_CONTACT, lo, cx + HALF_CONTACT, hi)
        return lo, hi

    def _rails(self):
        w, imp = self.width, R.IMPLANT_OVER_DIFF
        for y1, y2 in (self.vss_rail, self.vclk_rail):
            for layer in (R.TAP, R.LI, R.MET1):
                self._box(layer, 0, y1, w, y2)
            cy = (y1 + y2) // 2
            for a, b in squares(0, w, R.CONTACT, R.LICON_SPACE, R.LICON_SPACE):
                self._box(R.LICON, a, cy - HALF_CONTACT, b, cy + HALF_CONTACT)
            for a, b in squares(0, w, R.CONTACT, R.MCON_SPACE, R.MCON_SPACE):
                self._box(R.MCON, a, cy - HALF_CONTACT, b, cy + HALF_CONTACT)

        # implant bands, each meeting the next so that no sliver is left between them
        low = self.vss_rail[1] + R.DIFF_SPACE // 2
        middle = snap((self.n_top + self.p_bottom) / 2)
        high = self.p_top + R.DIFF_SPACE // 2
        bands = ((R.PSDM, -imp, low), (R.NSDM, low, middle), (R.PSDM, middle, high),
                 (R.NSDM, high, self.vclk_rail[1] + imp))
        self.implants = [(layer, kdb.Region(kdb.Box(-imp, a, w + imp, b))) for layer, a, b in bands]
        self.implants.append((R.NPC, self.npc))
        nw = R.NWELL_OVER_DIFF
        self._box(R.NWELL, -nw, self.p_bottom - nw, w + nw, self.vclk_rail[1] + nw)

    def _label(self):
        # CK on its track over the PMOS row, STR1 and STR2 on the pads where the top cell lands them
        if "CK" not in self.tracks:
            raise ValueError("clock drivers: CK has no track to carry its port")
        self.labels.append(("CK", R.MET1_LABEL, R.MET1_PIN, self.tracks["CK"]))
        for net, box in self.landings.items():
            self.labels.append((net, R.MET1_LABEL, R.MET1_PIN, box))
        quarter = self.width // 4
        for net, (y1, y2) in (("VSS", self.vss_rail), ("VCLK", self.vclk_rail)):
            self.labels.append((net, R.MET1_LABEL, R.MET1_PIN, (quarter, y1, 3 * quarter, y2)))

    def figures(self):
        x1, y1, x2, y2 = self.bbox
        width, height = (x2 - x1) / 1000, (y2 - y1) / 1000
        return {"width_um": width, "height_um": height, "area_um2": round(width * height, 4)}

    def write(self, gds_path):
        layout = kdb.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(CELL)
        merged = {}
        for layer, (x1, y1, x2, y2) in self.shapes:
            merged.setdefault(layer, kdb.Region()).insert(kdb.Box(x1, y1, x2, y2))
        for layer, region in self.implants:
            merged.setdefault(layer, kdb.Region()).insert(region)
        for layer, region in merged.items():
            top.shapes(layout.layer(*layer)).insert(region.merged())
        for net, layer, pin, (x1, y1, x2, y2) in self.labels:
            top.shapes(layout.layer(*pin)).insert(kdb.Box(x1, y1, x2, y2))
            top.shapes(layout.layer(*layer)).insert(kdb.Text(net, kdb.Trans(kdb.Vector((x1 + x2) // 2, (y1 + y2) // 2))))
        Path(gds_path).parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(gds_path))


def _clash(first, second):
    """Whether shapes of two nets break a spacing rule of their layer."""
    for layer, a in first:
        for other, b in second:
            if layer != other:
                continue
            dx = max(0, a[0] - b[2], b[0] - a[2])
            dy = max(0, a[1] - b[3], b[1] - a[3])
            if dx * dx + dy * dy < SPACE[layer] ** 2:
                return True
    return False


def _choose(point, count):
    """The cheapest gate order that leaves STR1's drain left of STR2's, as the comparator's buses
    want them."""
    best = None
    for order in _orders(count):
        try:
            lay = Layout(point, order)
        except ValueError:
            continue
        if lay.landing_x("STR1") >= lay.landing_x("STR2"):
            continue
        key = (lay.cost(), order)
        if best is None or key < best:
            best = key
    if best is None:
        raise ValueError("clock drivers: no gate order routes in the channel")
    return best[1]


def floorplan(point):
    """Width, height and area of the cell for a design point, without writing a file."""
    return Layout(point).figures()


def build(point, gds_path):
    """Writes the clock drivers' GDS (cell 'clockgen', dbu 0.001 um); returns its figures."""
    lay = Layout(point)
    lay.draw()
    lay.write(gds_path)
    return lay.figures()
