from pathlib import Path

import klayout.db as kdb

from . import rules as R
from . import latch
from .mos import Finger, build_row, regions, snap, squares

# upper half as (drain, gate, source), bodies on the guard rings. The lower half is its mirror about
# y = 0 with the nets of SWAP exchanged. This table is kept apart from luslatch/topology.py so that LVS
# compares two independent descriptions of the circuit.
UPPER = {
    "M1": ("TIP", "INP", "TAIL"),
    "M2": ("TIN", "INN", "TAIL"),
    "M1c": ("TIP", "CALP", "TAIL"),
    "M2c": ("TIN", "CALN", "TAIL"),
    "M3": ("TIP", "STR1", "VDD"),
    "M5": ("TAIL", "STR1", "VSS"),
    "M6": ("LN", "LP", "TIP"),
    "M8": ("LN", "LP", "VDD"),
    "M10": ("LN", "STR2", "VDD"),
    "M12": ("TIP", "STR2", "VSS"),
    # the upper inverter drives QP from LN, so QP and QN never cross the axis
    "M14": ("QP", "LN", "VSS"),
    "M15": ("QP", "LN", "VDD"),
}
SWAP = {"TIP": "TIN", "TIN": "TIP", "LP": "LN", "LN": "LP", "QP": "QN", "QN": "QP", "INP": "INN",
        "INN": "INP", "CALP": "CALN", "CALN": "CALP"}
PORTS = ("INP", "INN", "STR1", "STR2", "CALP", "CALN", "QP", "QN", "VDD", "VSS")
RAILS = ("VSS", "VDD")
# gate buses by first fit in this order; the two strobes never take neighbouring tracks where they run
# side by side
GATE_ORDER = ("STR1", "INP", "INN", "CALP")
GATE_QUIET = ("STR1", "STR2")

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
    return [Finger(name, g, d, s, w, _nm(dev.l_um), dev.is_lvt) for _ in range(n)]


def _half(point, name):
    """Fingers of an input device in one half: pairs around a shared drain, so that the row ends on TAIL."""
    dev = point.device(name)
    if dev.nf % 2:
        raise ValueError(f"{name}: nf {dev.nf} is odd; the input rows draw even nf only")
    if dev.nf % 4 == 0:
        return _fingers(point, name, dev.nf // 2)
    # nf/2 is odd: every finger is drawn in both halves at half width
    width = _nm(dev.w_um / (2 * dev.nf))
    if width < 420:
        raise ValueError(f"{name}: nf {dev.nf} needs half fingers of {width} nm in each half, below 0.42 um")
    return _fingers(point, name, dev.nf, width)


def _dummy(f, net):
    # gate, drain and source on one net, because signoff's LVS drops a dummy only when all three agree
    return Finger("dummy", net, net, net, f.w, f.l, f.lvt)


def _with_dummies(fingers, start):
    nets = regions(fingers, start)
    return [_dummy(fingers[0], nets[0])] + fingers + [_dummy(fingers[-1], nets[-1])]


def _common_centroid(point, a, b):
    """ABBA row of the upper half, BAAB below the axis by the mirror, with both ends and dummies on TAIL."""
    fa, fb = _half(point, a), _half(point, b)
    if len(fa) != len(fb) or fa[0].w != fb[0].w:
        raise ValueError(f"{a} and {b} must have equal fingers for the common-centroid rows")
    ua = [fa[i:i + 2] for i in range(0, len(fa), 2)]
    ub = [fb[i:i + 2] for i in range(0, len(fb), 2)]
    seq = []
    for i in range(len(ua) + len(ub)):
        seq.extend(ua.pop() if i % 4 in (0, 3) else ub.pop())
    return [(_with_dummies(seq, "TAIL"), "TAIL")]


def _pair_row(point, a, b):
    """The calibration load of one half between dummies on TAIL."""
    if point.device(a).nf % 2 == 0:
        # even nf would put CALP and CALN in both halves, and no crossing is drawn for their gates
        raise ValueError(f"{a}/{b}: nf {point.device(a).nf} is even; this generator draws odd nf only")
    fa = _fingers(point, a)
    # an odd row ends on TIP, so its right dummy stands on a diffusion of its own, all on TAIL, and
    # loads neither TIP nor TIN
    return [([_dummy(fa[0], "TAIL")] + fa, "TAIL"), ([_dummy(fa[0], "TAIL")], "TAIL")]


def _chain(groups):
    """Runs of fingers: neighbouring groups share diffusion where width, flavour and nets allow."""
    runs = []
    for fingers in groups:
        last = runs[-1][0][-1] if runs else None
        if last and last.w == fingers[0].w and last.lvt == fingers[0].lvt:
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


def _tail_fingers(point):
    """M5 drawn once across the axis: nf fingers of full width, the upper half of each drawn here."""
    dev = point.device("M5")
    d, g, s = UPPER["M5"]
    return [Finger("M5", g, d, s, _nm(dev.finger_w_um / 2), _nm(dev.l_um), dev.is_lvt) for _ in range(dev.nf)]


def _fresh_start(fingers, net):
    regions(fingers, net)
    return (fingers, net)


# columns of the input block left to right; the latch block stands to their right
def _columns(point):
    return [
        ("input", build_row(_common_centroid(point, "M1", "M2"))),
        ("cal", build_row(_pair_row(point, "M1c", "M2c"))),
        ("tail", build_row([_fresh_start(_tail_fingers(point), "VSS")], straddle=True, gate_floor=TAIL_GATE_FLOOR)),
    ]


# crossing pairs: the gap they stand in (before the named column, "latch" for the latch block), and the
# net whose upper lane is left. TIP and TIN cross past the tail, where no TAIL bus runs over their twist.
CROSSINGS = (("input", "INP", "INN"), ("latch", "TIN", "TIP"))


HALF = R.MET1_WIDTH // 2          # 130: half a strap, lane or bus
VIA_REACH = 160                   # via centre to the end of its metal (via.5a, m2.5)
PAIR_PITCH = 800                  # the two lanes of a crossing pair, with the twist's arms between them
LANE_EDGE = 300                   # diffusion edge to a lane's centre: strap inset, m1.2, half a lane
SD_PITCH = 600                    # axis channel track pitch
TRACK0 = 400                      # first channel track above the axis; y = 0 holds only a shared net
MIN_ROW_Y = 240                   # poly end caps of a row and its mirror keep poly.2
GATE_CLEAR = 250                  # top of the highest gate contact to the first gate track
# the tail's gate contacts stay clear of a strap that runs up to the first track's via: m1.2 and m1.5
TAIL_GATE_FLOOR = TRACK0 + VIA_REACH + R.METAL_SPACE + R.MET1_OVER_MCON_END
LANE_END = 210                    # lanes stop this far from the axis, where the twist takes over
TWIST_HALF = 70                   # half of B's bar across the axis (m1.1); LANE_END keeps m1.2 to it
TWIST_REACH = LANE_END + R.MET1_WIDTH                      # 470: reach of the twist's met1 arms
NMOS_TO_NWELL = 340               # difftap.9
NWELL_TO_RING = 300               # the ring's p+ tap clear of the n-well


class Layout:
    """The drawn comparator: every shape in nm, and the figures that the floorplan reports."""

    def __init__(self, point):
        self.point = point
        self.columns = _columns(point)
        self.row = dict(self.columns)
        self.upper = []        # shapes of the upper half, which the mirror repeats in the lower half
        self.own = {"upper": [], "lower": []}    # shapes of one half only, both in the upper half's coordinates
        self.whole = []        # shapes drawn once (rings, wells, implants, twists)
        self.buses = []        # (net, box) of the upper half
        self.labels = []       # (net, layer, pin layer, box)
        self._place_x()
        self._route()
        self._rings()
        self._labels()

    def _place_x(self):
        """x of every column, crossing lane and the latch block."""
        gaps = {before: (left, right) for before, left, right in CROSSINGS}
        self.lane_x = {}
        self.col_x = {}
        self.ring_p_left = 0
        inner = R.TAP_WIDTH
        x = inner + R.IMPLANT_OVER_DIFF * 2            # diffusion clear of the ring's implant
        edge = None                                    # right diffusion edge of the last column
        for name, row in self.columns + [("latch", None)]:
            if name in gaps:
                # the first lane keeps m1.2 to the ring's met1
                base = inner + R.METAL_SPACE + HALF + 10 if edge is None else edge + LANE_EDGE
                for i, net in enumerate(gaps[name]):
                    self.lane_x[net] = base + i * PAIR_PITCH
                x = max(x, base + PAIR_PITCH + LANE_EDGE)
            if row is None:
                break
            self.col_x[name] = x
            edge = x + row.width
            x = edge + R.DIFF_SPACE + 60
        # the latch block's PMOS sits in an n-well clear of the tail's diffusion and of the TIP lane
        x0 = max(edge + NMOS_TO_NWELL + R.NWELL_OVER_DIFF, self.lane_x["TIP"] + HALF + R.METAL_SPACE + 130)
        self.latch = latch.build(self.point, snap(x0))
        self.latch_lower = latch.build(self.point, snap(x0), half="lower")
        self.nwell_left = self.latch.nwell[0]
        self.ring_p_right = self.latch.nwell[2] + NWELL_TO_RING
        self.rail_x = {"VSS": self.ring_p_left + R.TAP_WIDTH // 2}

    def _pins(self, kind):
        """(net, x, name, pin) of the upper half's pins of one kind ('sd' or 'gate')."""
        return [(p.net, self.col_x[name] + p.x, name, p)
                for name, row in self.columns for p in row.pins if p.kind == kind]

    def _route(self):
        sd = self._pins("sd")
        gate = self._pins("gate")
        lx = self.lane_x
        block = self.latch
        want_sd, want_g = {}, {}
        for net, x, _, _ in sd:
            want_sd.setdefault(net, set()).add(x)
        for net, x, _, _ in gate:
            want_g.setdefault(net, set()).add(x)
        # the STR1 bus runs on to M3's pad in the latch block
        want_g["STR1"].add(block.str1_x)
        # each upper bus of a crossing net reaches its own lane; the mirror brings its partner's
        for _, left, right in CROSSINGS:
            for net in (left, right):
                for want in (want_sd, want_g):
                    if net in want:
                        want[net].add(lx[net])
        want_sd["VSS"].add(self.rail_x["VSS"])
        # axis channel, with TAIL (its own mirror) on the axis
        self.sd_y = {"TAIL": 0}
        # VSS first, so that the tail's straps meet it on the lowest track
        order = ["VSS", "TIN", "TIP"]
        _all_placed(want_sd, order + ["TAIL"])
        self.sd_y.update(_pack({n: want_sd[n] for n in order if n in want_sd}, order, TRACK0, pitch=SD_PITCH))
        # row heights, low enough for every strap to reach its track and clear of the mirror
        self.row_y = {}
        for name, row in self.columns:
            if name == "tail":
                self.row_y[name] = 0
                continue
            y = MIN_ROW_Y
            for p in row.pins:
                if p.kind == "sd":
                    y = max(y, self.sd_y[p.net] + VIA_REACH - p.y)
            self.row_y[name] = snap(y)
        # a gate bus sits just above its own gate contacts and clear of the channel's buses under it;
        # it may pass over taller rows, whose pads reach up through it in met1
        floor = {}
        for n, xs in want_g.items():
            lo, hi = _span(xs)
            own = max(self.row_y[name] + p.y + R.MET1_OVER_MCON_END + R.CONTACT for net, _, name, p in gate if net == n)
            channel = max(y for net, y in self.sd_y.items() if _overlap(_span(want_sd[net]), (lo, hi)))
            floor[n] = max(own + GATE_CLEAR, channel + R.TRACK_PITCH)
        # STR1 passes over the TIP track of the latch block, at or above M3's pad
        floor["STR1"] = max(floor["STR1"], block.str1_y)
        base = min(floor.values())
        _all_placed(want_g, GATE_ORDER)
        self.g_y = _pack({n: want_g[n] for n in GATE_ORDER if n in want_g}, GATE_ORDER, base,
                         {n: floor[n] for n in GATE_ORDER if n in floor}, quiet=GATE_QUIET)
        self.content_top = max(self.g_y.values()) + HALF
        # rows
        for name, row in self.columns:
            dx, dy = self.col_x[name], self.row_y[name]
            for layer, (x1, y1, x2, y2) in row.shapes:
                self.upper.append((layer, (x1 + dx, y1 + dy, x2 + dx, y2 + dy)))
            for x1, y1, x2, y2 in row.lvt:
                # a row too close to its mirror shares one lvtn across the axis
                bottom = y1 + dy if y1 + dy >= R.LVT_SPACE // 2 else 0
                self.upper.append((R.LVTN, (x1 + dx, bottom, x2 + dx, y2 + dy)))
        # buses
        for table, want in ((self.sd_y, want_sd), (self.g_y, want_g)):
            for net, y in table.items():
                box = (*_span(want[net])[:1], y - HALF, _span(want[net])[1], y + HALF)
                self.upper.append((R.MET2, box))
                self.buses.append((net, box))
        # straps down to their tracks, pads up to theirs
        for net, x, name, p in sd:
            y = self.sd_y[net]
            top = self.row_y[name] + p.y
            if name != "tail":
                # a strap already over its track keeps its length; one above it extends down
                bottom = min(y - VIA_REACH, top - R.MET1_WIDTH) if y > 0 else 0
                self.upper.append((R.MET1, (x - HALF, bottom, x + HALF, top)))
            elif y + VIA_REACH > top:
                # a short tail finger's strap runs on past its diffusion to the via, below the gate pads
                pads = min(q.y for q in self.row["tail"].pins if q.kind == "gate")
                if y + VIA_REACH + R.METAL_SPACE > pads:
                    raise ValueError(f"M5: its straps cannot reach the {net} track's via ({y + VIA_REACH} nm) below "
                                     f"its gate pads ({pads} nm)")
                self.upper.append((R.MET1, (x - HALF, 0, x + HALF, y + VIA_REACH)))
            self._via(self.upper, x, y)
        for net, x, name, p in gate:
            y = self.g_y[net]
            self.upper.append((R.MET1, (x - HALF, self.row_y[name] + p.y, x + HALF, y + VIA_REACH)))
            self._via(self.upper, x, y)
        self._via(self.upper, self.rail_x["VSS"], self.sd_y["VSS"])
        # crossing lanes of the upper half, from the axis gap up to the last via of their net
        tops = {"TIP": block.tip_y}
        for _, left, right in CROSSINGS:
            for net in (left, right):
                ys = [table[net] for table in (self.sd_y, self.g_y) if net in table] + ([tops[net]] if net in tops else [])
                x = lx[net]
                self.upper.append((R.MET1, (x - HALF, LANE_END, x + HALF, max(ys) + VIA_REACH)))
                for y in ys:
                    self._via(self.upper, x, y)
            self._twist(lx[left], lx[right])
        self._join_latch()

    def _join_latch(self):
        """The latch block, its TIP track from the lane, its VSS rail to the ring and M3's pad to STR1."""
        block = self.latch
        self.own["upper"] += block.upper
        self.own["lower"] += self.latch_lower.upper
        self.whole += block.whole
        tip = (self.lane_x["TIP"] - VIA_REACH, block.tip_y - HALF, block.tip_right, block.tip_y + HALF)
        self.upper.append((R.MET2, tip))
        ring = self.ring_p_right + R.TAP_WIDTH // 2
        self.upper.append((R.MET2, (block.vss_left, block.vss_y - HALF, ring + VIA_REACH, block.vss_y + HALF)))
        self._via(self.upper, ring, block.vss_y)
        y = self.g_y["STR1"]
        x = block.str1_x
        self.upper.append((R.MET1, (x - HALF, block.str1_y - HALF, x + HALF, y + VIA_REACH)))
        self._via(self.upper, x, y)

    def _twist(self, x1, x2):
        """Joins the upper left lane to the lower right one (net A) and the upper right lane to the lower
        left one (net B). Each lane ends in a met1 arm towards the pair's centre, and the four arms are
        mirror images. Only the bridges between the arms differ: A crosses in li1 under B's met1."""
        xc = (x1 + x2) // 2
        gap = R.METAL_SPACE // 2
        reach = gap + R.MET1_WIDTH                      # 330: half the bridges' width
        arm = (LANE_END, TWIST_REACH)
        whole = self.whole
        # arms: A upper left and lower right, B upper right and lower left
        for left, right, sign in ((x1 - HALF, xc - gap, 1), (xc + gap, x2 + HALF, -1),
                                  (xc + gap, x2 + HALF, 1), (x1 - HALF, xc - gap, -1)):
            lo, hi = sorted((sign * arm[0], sign * arm[1]))
            whole.append((R.MET1, (left, lo, right, hi)))
        # B: a met1 step down through the centre
        whole.append((R.MET1, (xc + gap, 0, xc + reach, LANE_END)))
        whole.append((R.MET1, (xc - reach, -TWIST_HALF, xc + reach, TWIST_HALF)))
        whole.append((R.MET1, (xc - reach, -LANE_END, xc - gap, 0)))
        # A: the same step in li1, from an mcon at the end of each arm
        c = R.CONTACT
        inner, outer = xc - gap - R.MET1_OVER_MCON_END - c, xc - gap - R.MET1_OVER_MCON_END
        mid = (arm[0] + arm[1]) // 2
        whole.append((R.MCON, (inner, mid - c // 2, outer, mid + c // 2)))
        whole.append((R.MCON, (2 * xc - outer, -mid - c // 2, 2 * xc - inner, -mid + c // 2)))
        whole.append((R.LI, (inner, -c // 2, outer, mid + c // 2)))
        whole.append((R.LI, (inner, -c // 2, 2 * xc - inner, c // 2)))
        whole.append((R.LI, (2 * xc - outer, -mid - c // 2, 2 * xc - inner, c // 2)))

    @staticmethod
    def _via(shapes, x, y):
        h = R.VIA_SIZE // 2
        shapes.append((R.VIA, (x - h, y - h, x + h, y + h)))

    def _rings(self):
        drawn = self.upper + self.own["upper"] + self.own["lower"]
        top = max(self.content_top, max(b[3] for _, b in drawn)) + CONTENT_TO_RING
        self.y_ring = top + R.TAP_WIDTH          # outer edge of the top tap
        yt = self.y_ring
        self._ring(self.ring_p_left, self.ring_p_right + R.TAP_WIDTH, yt, R.PSDM)
        imp = R.IMPLANT_OVER_DIFF
        w = R.TAP_WIDTH
        # nsdm over the input block; the latch block draws its own implants
        self.whole.append((R.NSDM, (self.ring_p_left + w + imp, -yt + w + imp, self.nwell_left, yt - w - imp)))
        self.x_min = self.ring_p_left - imp
        self.x_max = self.ring_p_right + w + imp
        self.y_max = yt + imp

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
            for y1, y2 in squares(-yt, yt, c, R.LICON_SPACE, 120):
                self.whole.append((R.LICON, (cx - c // 2, y1, cx + c // 2, y2)))
            for y1, y2 in squares(-yt, yt, c, R.MCON_SPACE, 60):
                self.whole.append((R.MCON, (cx - c // 2, y1, cx + c // 2, y2)))
        for ya in (-yt, yt - w):
            cy = ya + w // 2
            for xa, xb in squares(x1 + w, x2 - w, c, R.LICON_SPACE, R.LICON_SPACE):
                self.whole.append((R.LICON, (xa, cy - c // 2, xb, cy + c // 2)))
            for xa, xb in squares(x1 + w, x2 - w, c, R.MCON_SPACE, R.MCON_SPACE):
                self.whole.append((R.MCON, (xa, cy - c // 2, xb, cy + c // 2)))

    def _labels(self):
        lower = [(swap(n), (x1, -y2, x2, -y1)) for n, (x1, y1, x2, y2) in self.buses]
        block = self.latch
        x1, y1, x2, y2 = block.qp_box
        self.labels.append(("QP", R.MET1_LABEL, R.MET1_PIN, block.qp_box))
        self.labels.append(("QN", R.MET1_LABEL, R.MET1_PIN, (x1, -y2, x2, -y1)))
        self.labels.append(("STR2", R.MET2_LABEL, R.MET2_PIN, block.str2_box))
        for net in PORTS:
            if net in RAILS or net in ("QP", "QN", "STR2"):
                continue
            cands = [b for n, b in self.buses + lower if n == net]
            box = max(cands, key=lambda b: b[2] - b[0])
            self.labels.append((net, R.MET2_LABEL, R.MET2_PIN, box))
        w = R.TAP_WIDTH
        yt = self.y_ring
        self.labels.append(("VSS", R.MET1_LABEL, R.MET1_PIN, (self.ring_p_left, -yt // 2, self.ring_p_left + w, yt // 2)))
        self.labels += block.labels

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
        for layer, (x1, y1, x2, y2) in self.upper + self.own["upper"]:
            region(layer).insert(kdb.Box(x1, y1, x2, y2))
        for layer, (x1, y1, x2, y2) in self.upper + self.own["lower"]:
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
                # a ring's implant is a frame, its own implant minus its inside, plus the rest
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


def _all_placed(want, order):
    extra = sorted(set(want) - set(order))
    if extra:
        raise ValueError(f"nets {extra} have pins in the upper half but no place in the channels")


def _span(xs):
    return min(xs) - VIA_REACH, max(xs) + VIA_REACH


def _overlap(a, b):
    return a[0] < b[1] and b[0] < a[1]


def _pack(want, order, y0, floor=None, pitch=R.TRACK_PITCH, quiet=()):
    """y of each net's bus by first fit in order, from y0 and at or above floor[net]. Two quiet nets
    never take neighbouring tracks where they run side by side."""
    spans = {}           # track index: list of (lo, hi, net)
    out = {}
    for net in order:
        if net not in want:
            continue
        lo, hi = _span(want[net])
        t = 0
        if floor:
            t = max(0, -(-(floor[net] - y0) // pitch))

        def blocked(t):
            if any(_overlap((lo - R.METAL_SPACE, hi + R.METAL_SPACE), (a, b)) for a, b, _ in spans.get(t, [])):
                return True
            return net in quiet and any(_overlap((lo, hi), (a, b)) and other in quiet
                                        for k in (t - 1, t + 1) for a, b, other in spans.get(k, []))

        while blocked(t):
            t += 1
        spans.setdefault(t, []).append((lo, hi, net))
        out[net] = y0 + t * pitch
    return out


# each device and the one that its mirror draws
MIRRORED = (("M1", "M2"), ("M1c", "M2c"), ("M3", "M4"), ("M6", "M7"), ("M8", "M9"), ("M10", "M11"), ("M12", "M13"),
            ("M14", "M16"), ("M15", "M17"))


def _equal_halves(point):
    """Refuses a design point whose two halves differ, because the lower half is drawn as the mirror
    of the upper one and would hold the wrong device without a word."""
    # the latch block draws each half at its own widths and refuses partners that differ otherwise
    latch.check_partners(point)
    for upper, lower in MIRRORED:
        if upper in latch.PARTNER:
            continue
        a, b = point.device(upper), point.device(lower)
        sizes = [(device.w_um, device.l_um, device.nf, device.model) for device in (a, b)]
        if sizes[0] != sizes[1]:
            raise ValueError(f"{lower} (w {b.w_um:g} um, l {b.l_um:g} um, nf {b.nf}) differs from {upper} "
                             f"(w {a.w_um:g} um, l {a.l_um:g} um, nf {a.nf}): the layout draws the lower half "
                             "as the mirror of the upper half, so the two must be equal")


def floorplan(point):
    """Width, height and area of the cell for a design point, without writing a file."""
    _equal_halves(point)
    return Layout(point).figures()


def build(point, gds_path):
    """Writes the comparator's GDS (top cell 'comparator', dbu 0.001 um); returns its figures."""
    _equal_halves(point)
    lay = Layout(point)
    lay.write(gds_path)
    return lay.figures()
