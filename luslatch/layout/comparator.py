"""Layout of the comparator: placement, channel wiring, guard rings and ports, from a design point.

The cell is mirror-symmetric about the horizontal axis y = 0. The upper half is drawn with its own
connection table (below); the lower half is its mirror with the differential nets swapped. The
input pair sits in two common-centroid rows, ABBA above the axis and BAAB below it, with dummies.
Coordinates are nm until they are written (dbu 0.001 um).
"""

from pathlib import Path

import klayout.db as kdb

from . import rules as R
from .mos import Finger, build_row, regions, snap

# This table is the layout's own description of the circuit; LVS compares it with the netlist
# that luslatch/topology.py writes. Terminals: drain, gate, source. Bodies go to the guard rings.
UPPER = {
    "M1": ("TIP", "INP", "TAIL"),
    "M2": ("TIN", "INN", "TAIL"),
    "M1c": ("TIP", "CALP", "TAIL"),
    "M2c": ("TIN", "CALN", "TAIL"),
    "M3": ("TIP", "STR1", "VDD"),
    "M5": ("TAIL", "STR1", "VSS"),
    "M6": ("QN", "QP", "TIP"),
    "M8": ("QN", "QP", "VDD"),
    "M10": ("QN", "STR2", "VDD"),
    "M12": ("TIP", "STR2", "VSS"),
}
# The lower half holds each upper device's partner: M2 for M1, M7 for M6, and so on.
PARTNER = {"M1": "M2", "M1c": "M2c", "M3": "M4", "M6": "M7", "M8": "M9", "M10": "M11", "M12": "M13"}
SHARED = ("M5",)                # split between the halves
SWAP = {"TIP": "TIN", "TIN": "TIP", "QP": "QN", "QN": "QP", "INP": "INN", "INN": "INP",
        "CALP": "CALN", "CALN": "CALP"}
PORTS = ("INP", "INN", "STR1", "STR2", "CALP", "CALN", "QP", "QN", "VDD", "VSS")
RAILS = ("VSS", "VDD")

LANE_MARGIN = 350
COLUMN_GAP = 800
ROW_TO_RING = 800               # from the outer rows to the ring's tap
CONTENT_TO_RING = 300           # from the top of the wiring to the ring's tap
PMOS_TO_RING = 500


def swap(net):
    return SWAP.get(net, net)


def _nm(um):
    return snap(um * 1000)


def _fingers(point, name, count=None, width=None):
    d, g, s = UPPER[name]
    dev = point.device(name)
    n = count if count is not None else dev.nf
    w = width if width is not None else _nm(dev.finger_w_um)
    return [Finger(name, g, d, s, w, _nm(dev.l_um)) for _ in range(n)]


def _half(point, name):
    """Fingers of a device split over the two halves: half of them, or all of them at half width."""
    dev = point.device(name)
    if dev.nf % 2 == 0:
        return _fingers(point, name, dev.nf // 2)
    width = _nm(dev.w_um / (2 * dev.nf))
    if width < 420:
        raise ValueError(f"{name}: nf {dev.nf} is odd and half fingers of {width} nm are below 0.42 um")
    return _fingers(point, name, dev.nf, width)


def _dummy(f, net):
    # gate, drain and source on one net: signoff's LVS drops a dummy only when all three agree
    return Finger("dummy", net, net, net, f.w, f.l)


def _with_dummies(fingers, start):
    nets = regions(fingers, start)
    return [_dummy(fingers[0], nets[0])] + fingers + [_dummy(fingers[-1], nets[-1])]


def _common_centroid(point, a, b):
    """ABBA... row of the upper half; the mirror makes BAAB... below the axis."""
    fa, fb = _half(point, a), _half(point, b)
    seq = []
    for i in range(len(fa) + len(fb)):
        seq.append(fa.pop() if i % 4 in (0, 3) else fb.pop())
    start = seq[0].drain
    return [(_with_dummies(seq, start), start)]


def _pair_row(point, a, b):
    """The calibration loads: common centroid when nf is even, else one per half (mirror pair)."""
    if point.device(a).nf % 2 == 0:
        return _common_centroid(point, a, b)
    fa = _fingers(point, a)
    return [(_with_dummies(fa, fa[0].drain), fa[0].drain)]


def _chain(groups):
    """Runs of fingers: neighbouring groups share diffusion where width and nets allow."""
    runs = []
    for fingers in groups:
        if runs and runs[-1][0][-1].w == fingers[0].w:
            joined, start = runs[-1][0] + fingers, runs[-1][1]
            for first in (start, _other(runs[-1][0][0], start)):
                try:
                    regions(joined, first)
                    runs[-1] = (joined, first)
                    break
                except ValueError:
                    continue
            else:
                runs.append(_fresh(fingers))
            continue
        runs.append(_fresh(fingers))
    return runs


def _other(f, net):
    return f.source if net == f.drain else f.drain


def _fresh(fingers):
    for first in (fingers[0].source, fingers[0].drain):
        try:
            regions(fingers, first)
            return (fingers, first)
        except ValueError:
            continue
    raise ValueError(f"fingers of {fingers[0].device} cannot share diffusion")


def _columns(point):
    """Columns left to right, each {row index: Row}; row 1 is next to the axis."""
    return [
        ("input", {1: build_row(_common_centroid(point, "M1", "M2")),
                   2: build_row(_pair_row(point, "M1c", "M2c"))}),
        ("tail", {1: build_row([_fresh_start(_half(point, "M5"), "VSS")])}),
        ("latch", {1: build_row([_fresh_start(_fingers(point, "M6"), "TIP")]),
                   2: build_row([_fresh_start(_fingers(point, "M12"), "TIP")])}),
        ("pmos", {1: build_row(_chain([_fingers(point, "M10"), _fingers(point, "M8")]), nmos=False),
                  2: build_row([_fresh_start(_fingers(point, "M3"), "TIP")], nmos=False)}),
    ]


def _fresh_start(fingers, net):
    regions(fingers, net)
    return (fingers, net)


class Layout:
    """The drawn comparator: every shape in nm, and the figures that the floorplan reports."""

    def __init__(self, point):
        self.point = point
        self.columns = _columns(point)
        self.rows = sorted({r for _, rows in self.columns for r in rows})
        self.upper = []        # shapes of the upper half
        self.whole = []        # shapes drawn once (rings, wells, implants, crossings)
        self.buses = []        # (net, box) of the upper half
        self.labels = []       # (net, layer, pin layer, box)
        self._place_x()
        self._route()
        self._rings()
        self._labels()

    # -- x: columns, lane gaps, rings ------------------------------------------------------
    def _place_x(self):
        pins = self._pins_by_channel(dry=True)
        chans = {}
        for key, net, _x, _col in pins:
            chans.setdefault(net, set()).add(key)
        nets_upper = set(chans)
        self.crossing = sorted(n for n in nets_upper if n in SWAP and SWAP[n] in nets_upper and n < SWAP[n])
        self.crossing = [n for pair in self.crossing for n in (pair, SWAP[pair])]
        self.lanes = sorted(n for n in nets_upper if n not in RAILS and
                            (len(chans[n]) > 1 or swap(n) == n))
        self.lowest = {n: min(chans[n], key=_order) for n in nets_upper}
        # Crossings break the mirror: each pair sits nested (INP TIP TIN INN) between two lanes of
        # one shared net, so that the two nets of a pair see the same neighbours.
        pairs_a = [p for p in (("INP", "INN"), ("TIP", "TIN")) if p[0] in self.crossing]
        pairs_c = [(a, b) for a, b in zip(self.crossing[::2], self.crossing[1::2])
                   if (a, b) not in pairs_a and (b, a) not in pairs_a]
        shared = [n for n in self.lanes if swap(n) == n and n != "TAIL"]
        tail = [n for n in self.lanes if n == "TAIL"]
        gap_a = tail + _nested(pairs_a) + tail
        gap_c = [n for n in self.lanes if swap(n) != n] + shared[1:] + shared[:1] + _nested(pairs_c) + shared[:1]
        layout = [("col", "input"), ("lanes", gap_a), ("col", "tail"), ("gap", COLUMN_GAP),
                  ("col", "latch"), ("lanes", gap_c), ("pring", None), ("col", "pmos")]
        self.ring_p_left = 0
        x = R.TAP_WIDTH + R.IMPLANT_OVER_DIFF + ROW_TO_RING - R.IMPLANT_OVER_DIFF
        self.col_x = {}
        self.lane_x = {}       # crossing lanes
        self.lane_xs = {}      # lanes of the upper half: a net may have two, one each side of a crossing pair
        widths = {name: max(row.width for row in rows.values()) for name, rows in self.columns}
        for kind, what in layout:
            if kind == "col":
                self.col_x[what] = x
                x += widths[what]
            elif kind == "lanes":
                x += LANE_MARGIN + R.MET1_WIDTH // 2
                for i, n in enumerate(what):
                    if n.startswith("x:"):
                        self.lane_x[n] = x + i * R.LANE_PITCH
                    else:
                        self.lane_xs.setdefault(n, []).append(x + i * R.LANE_PITCH)
                x += max(0, len(what) - 1) * R.LANE_PITCH + R.MET1_WIDTH // 2 + LANE_MARGIN
            elif kind == "gap":
                x += what
            elif kind == "pring":
                x += ROW_TO_RING - LANE_MARGIN
                self.ring_p_right = x                    # left edge of the p ring's right tap
                x += R.TAP_WIDTH
                self.nwell_left = x + R.IMPLANT_OVER_DIFF + 25
                self.ring_n_left = self.nwell_left + R.NWELL_OVER_DIFF
                x = self.ring_n_left + R.TAP_WIDTH + PMOS_TO_RING
        self.ring_n_right = x + PMOS_TO_RING              # left edge of the n ring's right tap
        self.nwell_right = self.ring_n_right + R.TAP_WIDTH + R.NWELL_OVER_DIFF
        self.x_max = self.nwell_right
        self.rail_x = {"VSS": self.ring_p_left + R.TAP_WIDTH // 2,
                       "VDD": self.ring_n_right + R.TAP_WIDTH // 2}

    def _pins_by_channel(self, dry=False):
        """(channel, net, x, pin) of every pin of the upper half; channel is ('sd'|'gate', row)."""
        out = []
        for name, rows in self.columns:
            x0 = 0 if dry else self.col_x[name]
            for r, row in rows.items():
                for p in row.pins:
                    out.append(((p.kind, r), p.net, x0 + p.x, (name, r, p)))
        return out

    # -- wiring ------------------------------------------------------------------------------
    def _route(self):
        pins = self._pins_by_channel()
        wanted = {}
        for key, net, x, _ in pins:
            wanted.setdefault((key, net), set()).add(x)
        for (key, net), xs in wanted.items():
            xs.update(self.lane_xs.get(net, ()))
            if net in RAILS:
                xs.add(self.rail_x[net])
            if net in self.crossing and self.lowest[net] == key:
                xs.add(self.lane_x["x:" + net])
                xs.add(self.lane_x["x:" + SWAP[net]])
        # the partner's lowest bus must reach this net's crossing too: both lowest buses hold both xs
        tracks = {}
        for key in sorted({k for k, _ in wanted}, key=_order):
            segs = sorted(((min(xs) - 160, max(xs) + 160, net) for (k, net), xs in wanted.items() if k == key))
            ends = []
            for lo, hi, net in segs:
                for t, end in enumerate(ends):
                    if end + R.METAL_SPACE <= lo:
                        ends[t] = hi
                        break
                else:
                    t = len(ends)
                    ends.append(hi)
                tracks[(key, net)] = (t, lo, hi)
        count = {}
        for (key, _), (t, _, _) in tracks.items():
            count[key] = max(count.get(key, 0), t + 1)
        # y of rows and tracks
        self.row_y, track_y = {}, {}
        gate_top = {r: max(rows[r].gate_top for _, rows in self.columns if r in rows) for r in self.rows}
        top = None
        for r in self.rows:
            n_sd = count.get(("sd", r), 0)
            if top is None:
                y = 540 + max(0, n_sd - 1) * R.TRACK_PITCH
            else:
                y = top + R.METAL_SPACE + 130 + 300 + max(0, n_sd - 1) * R.TRACK_PITCH if n_sd else top + 400
            self.row_y[r] = y
            for t in range(n_sd):
                track_y[(("sd", r), t)] = y - 300 - t * R.TRACK_PITCH
            n_g = count.get(("gate", r), 0)
            base = y + gate_top[r] + 300
            for t in range(n_g):
                track_y[(("gate", r), t)] = base + t * R.TRACK_PITCH
            top = base + (n_g - 1) * R.TRACK_PITCH + 130 if n_g else y + gate_top[r] + 100
        self.content_top = top
        # rows
        for name, rows in self.columns:
            for r, row in rows.items():
                dx, dy = self.col_x[name], self.row_y[r]
                for layer, (x1, y1, x2, y2) in row.shapes:
                    self.upper.append((layer, (x1 + dx, y1 + dy, x2 + dx, y2 + dy)))
        # straps and pads down or up to their tracks, with a via
        self.bus_y = {}
        for (key, net), (t, lo, hi) in tracks.items():
            y = track_y[(key, t)]
            self.bus_y[(key, net)] = y
            box = (lo, y - R.MET2_WIDTH // 2, hi, y + R.MET2_WIDTH // 2)
            self.upper.append((R.MET2, box))
            self.buses.append((net, box))
        for key, net, x, (name, r, p) in pins:
            y = self.bus_y[(key, net)]
            y_pin = self.row_y[r] + p.y
            if p.kind == "sd":
                box = (x - R.MET1_WIDTH // 2, y - 160, x + R.MET1_WIDTH // 2, y_pin)
            else:
                box = (x - R.MET1_WIDTH // 2, y_pin, x + R.MET1_WIDTH // 2, y + 160)
            self.upper.append((R.MET1, box))
            self._via(self.upper, x, y)
        # lanes
        for net, xs in self.lane_xs.items():
            ys = [y for (key, n), y in self.bus_y.items() if n == net]
            lo = 0 if swap(net) == net else min(ys) - 160
            for x in xs:
                self.upper.append((R.MET1, (x - R.MET1_WIDTH // 2, lo, x + R.MET1_WIDTH // 2, max(ys) + 160)))
                for y in ys:
                    self._via(self.upper, x, y)
        # rails: vias onto the ring's side
        for (key, net), y in self.bus_y.items():
            if net in RAILS:
                self._via(self.upper, self.rail_x[net], y)
        # crossings: upper bus of the net to the mirror of the partner's lowest bus
        for net in self.crossing:
            x = self.lane_x["x:" + net]
            y_hi = self.bus_y[(self.lowest[net], net)]
            y_lo = -self.bus_y[(self.lowest[SWAP[net]], SWAP[net])]
            self.whole.append((R.MET1, (x - R.MET1_WIDTH // 2, y_lo - 160, x + R.MET1_WIDTH // 2, y_hi + 160)))
            self._via(self.whole, x, y_hi)
            self._via(self.whole, x, y_lo)

    @staticmethod
    def _via(shapes, x, y):
        h = R.VIA_SIZE // 2
        shapes.append((R.VIA, (x - h, y - h, x + h, y + h)))

    # -- rings, wells, implants --------------------------------------------------------------
    def _rings(self):
        top = max(self.content_top, max(b[3] for _, b in self.upper)) + CONTENT_TO_RING
        self.y_ring = top + R.TAP_WIDTH          # outer edge of the top tap
        yt = self.y_ring
        self._ring(self.ring_p_left, self.ring_p_right + R.TAP_WIDTH, yt, R.PSDM)
        self._ring(self.ring_n_left, self.ring_n_right + R.TAP_WIDTH, yt, R.NSDM)
        imp = R.IMPLANT_OVER_DIFF
        w = R.TAP_WIDTH
        # NMOS implant fills the p ring's inside; PMOS implant the n ring's inside
        self.whole.append((R.NSDM, (self.ring_p_left + w + imp, -yt + w + imp, self.ring_p_right - imp, yt - w - imp)))
        self.whole.append((R.PSDM, (self.ring_n_left + w + imp, -yt + w + imp, self.ring_n_right - imp, yt - w - imp)))
        # the n ring's implant reaches over to the p ring's implant, so that no gap below nsdm.1 is left
        self.whole.append((R.NSDM, (self.ring_p_right + w + imp, -yt - imp, self.ring_n_left, yt + imp)))
        nw = R.NWELL_OVER_DIFF
        self.whole.append((R.NWELL, (self.nwell_left, -yt - nw, self.nwell_right, yt + nw)))
        self.x_min = self.ring_p_left - imp
        self.x_max = max(self.nwell_right, self.ring_n_right + w + imp)
        self.y_max = yt + max(nw, imp)

    def _ring(self, x1, x2, yt, implant):
        w = R.TAP_WIDTH
        sides = [(x1, -yt, x1 + w, yt), (x2 - w, -yt, x2, yt), (x1, -yt, x2, -yt + w), (x1, yt - w, x2, yt)]
        for box in sides:
            for layer in (R.TAP, R.LI, R.MET1):
                self.whole.append((layer, box))
        imp = R.IMPLANT_OVER_DIFF
        self.whole.append((implant, (x1 - imp, -yt - imp, x2 + imp, yt + imp)))
        self.whole.append(("hole", implant, (x1 + w + imp, -yt + w + imp, x2 - w - imp, yt - w - imp)))
        c = R.CONTACT
        for xa in (x1, x2 - w):
            cx = xa + w // 2
            for y1, y2 in _squares(-yt, yt, c, R.LICON_SPACE, 120):
                self.whole.append((R.LICON, (cx - c // 2, y1, cx + c // 2, y2)))
            for y1, y2 in _squares(-yt, yt, c, R.MCON_SPACE, 60):
                self.whole.append((R.MCON, (cx - c // 2, y1, cx + c // 2, y2)))
        for ya in (-yt, yt - w):
            cy = ya + w // 2
            for xa, xb in _squares(x1 + w, x2 - w, c, R.LICON_SPACE, R.LICON_SPACE):
                self.whole.append((R.LICON, (xa, cy - c // 2, xb, cy + c // 2)))
            for xa, xb in _squares(x1 + w, x2 - w, c, R.MCON_SPACE, R.MCON_SPACE):
                self.whole.append((R.MCON, (xa, cy - c // 2, xb, cy + c // 2)))

    # -- ports -----------------------------------------------------------------------------
    def _labels(self):
        lower = [(swap(n), (x1, -y2, x2, -y1)) for n, (x1, y1, x2, y2) in self.buses]
        for net in PORTS:
            if net in RAILS:
                continue
            cands = [b for n, b in self.buses + lower if n == net]
            box = max(cands, key=lambda b: b[2] - b[0])
            self.labels.append((net, R.MET2_LABEL, R.MET2_PIN, box))
        w = R.TAP_WIDTH
        yt = self.y_ring
        self.labels.append(("VSS", R.MET1_LABEL, R.MET1_PIN, (self.ring_p_left, -yt // 2, self.ring_p_left + w, yt // 2)))
        self.labels.append(("VDD", R.MET1_LABEL, R.MET1_PIN, (self.ring_n_right, -yt // 2, self.ring_n_right + w, yt // 2)))

    # -- figures -----------------------------------------------------------------------------
    def figures(self):
        width = (self.x_max - self.x_min) / 1000
        height = 2 * self.y_max / 1000
        return {"width_um": width, "height_um": height, "area_um2": round(width * height, 4)}

    def write(self, gds_path):
        layout = kdb.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("comparator")
        regions = {}

        def region(layer):
            return regions.setdefault(layer, kdb.Region())

        holes = {}
        for item in self.upper:
            layer, (x1, y1, x2, y2) = item
            region(layer).insert(kdb.Box(x1, y1, x2, y2))
            region(layer).insert(kdb.Box(x1, -y2, x2, -y1))
        for item in self.whole:
            if item[0] == "hole":
                _, layer, (x1, y1, x2, y2) = item
                holes.setdefault(layer, kdb.Region()).insert(kdb.Box(x1, y1, x2, y2))
                continue
            layer, (x1, y1, x2, y2) = item
            region(layer).insert(kdb.Box(x1, y1, x2, y2))
        for layer, reg in regions.items():
            merged = reg.merged()
            if layer in holes:
                ring = kdb.Region()
                # implants of a ring are a frame: the ring's own implant minus its inside, plus the rest
                ring = merged - holes[layer] + (merged & _others(self.whole, layer, holes[layer]))
                merged = ring.merged()
            top.shapes(layout.layer(*layer)).insert(merged)
        for net, layer, pin, (x1, y1, x2, y2) in self.labels:
            top.shapes(layout.layer(*pin)).insert(kdb.Box(x1, y1, x2, y2))
            top.shapes(layout.layer(*layer)).insert(kdb.Text(net, kdb.Trans(kdb.Vector((x1 + x2) // 2, (y1 + y2) // 2))))
        Path(gds_path).parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(gds_path))


def _others(whole, layer, hole):
    """Shapes of one implant layer that are not ring frames and lie inside a ring's hole."""
    reg = kdb.Region()
    frames = {i for i, item in enumerate(whole) if item[0] == "hole"}
    for i, item in enumerate(whole):
        if item[0] == "hole":
            continue
        lay, (x1, y1, x2, y2) = item
        if lay == layer and not (i + 1 in frames):
            reg.insert(kdb.Box(x1, y1, x2, y2))
    return reg & hole


def _nested(pairs):
    """Crossing lanes of pairs (a, b) ordered a1 a2 ... b2 b1, which the swap maps onto its reverse."""
    return ["x:" + a for a, _ in pairs] + ["x:" + b for _, b in reversed(pairs)]


def _squares(lo, hi, size, space, margin):
    room = hi - lo - 2 * margin
    n = max(1, (room + space) // (size + space))
    span = n * size + (n - 1) * space
    a = snap(lo + margin + (room - span) / 2)
    return [(a + i * (size + space), a + i * (size + space) + size) for i in range(n)]


def _order(key):
    kind, r = key
    return 2 * r - 2 if kind == "sd" else 2 * r - 1


def floorplan(point):
    """Width, height and area of the cell for a design point, without writing a file."""
    return Layout(point).figures()


def build(point, gds_path):
    """Writes the comparator's GDS (top cell 'comparator', dbu 0.001 um); returns its figures."""
    lay = Layout(point)
    lay.write(gds_path)
    return lay.figures()
