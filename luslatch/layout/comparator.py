from pathlib import Path

import klayout.db as kdb

from . import rules as R
from .mos import Finger, build_row, regions, snap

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
    "M6": ("QN", "QP", "TIP"),
    "M8": ("QN", "QP", "VDD"),
    "M10": ("QN", "STR2", "VDD"),
    "M12": ("TIP", "STR2", "VSS"),
}
SWAP = {"TIP": "TIN", "TIN": "TIP", "QP": "QN", "QN": "QP", "INP": "INN", "INN": "INP",
        "CALP": "CALN", "CALN": "CALP"}
PORTS = ("INP", "INN", "STR1", "STR2", "CALP", "CALN", "QP", "QN", "VDD", "VSS")
RAILS = ("VSS", "VDD")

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
    # gate, drain and source on one net, because signoff's LVS drops a dummy only when all three agree
    return Finger("dummy", net, net, net, f.w, f.l)


def _with_dummies(fingers, start):
    nets = regions(fingers, start)
    return [_dummy(fingers[0], nets[0])] + fingers + [_dummy(fingers[-1], nets[-1])]


def _common_centroid(point, a, b):
    """ABBA row of the upper half, BAAB below the axis by the mirror."""
    fa, fb = _half(point, a), _half(point, b)
    # with an even count a half, each letter is two fingers around a shared drain, so the row ends on
    # TAIL and so do its dummies. Dummies on TIP or TIN would load the nets that set the first stage's
    # gain and energy.
    size = 2 if len(fa) % 2 == 0 and len(fa) == len(fb) else 1
    ua = [fa[i:i + size] for i in range(0, len(fa), size)]
    ub = [fb[i:i + size] for i in range(0, len(fb), size)]
    seq = []
    for i in range(len(ua) + len(ub)):
        seq.extend(ua.pop() if i % 4 in (0, 3) else ub.pop())
    start = seq[0].source if size == 2 else seq[0].drain
    return [(_with_dummies(seq, start), start)]


def _pair_row(point, a, b):
    """The calibration loads: one per half (mirror pair), each with a dummy at both ends."""
    if point.device(a).nf % 2 == 0:
        # even nf would put CALP and CALN in both halves, and no crossing is drawn for their gates
        raise ValueError(f"{a}/{b}: nf {point.device(a).nf} is even; this generator draws odd nf only")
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


def _tail_fingers(point):
    """M5 drawn once across the axis: nf fingers of full width, the upper half of each drawn here."""
    dev = point.device("M5")
    d, g, s = UPPER["M5"]
    return [Finger("M5", g, d, s, _nm(dev.finger_w_um / 2), _nm(dev.l_um)) for _ in range(dev.nf)]


def _fresh_start(fingers, net):
    regions(fingers, net)
    return (fingers, net)


# columns left to right, ordered so that neighbours share TAIL, TIP and QN
def _columns(point):
    return [
        ("input", build_row(_common_centroid(point, "M1", "M2"))),
        ("cal", build_row(_pair_row(point, "M1c", "M2c"))),
        ("tail", build_row([_fresh_start(_tail_fingers(point), "VSS")], straddle=True)),
        ("latch", build_row(_chain([_fingers(point, "M6"), _fingers(point, "M12")]))),
        ("pmos", build_row(_chain([_fingers(point, "M3"), _fingers(point, "M10"), _fingers(point, "M8")]),
                           nmos=False)),
    ]


HALF = R.MET1_WIDTH // 2          # 130: half a strap, lane or bus
VIA_REACH = 160                   # via centre to the end of its metal (via.5a, m2.5)
LANE_EDGE = 300                   # diffusion edge to a lane's centre: strap inset, m1.2, half a lane
SD_PITCH = 400                    # axis channel track pitch
TRACK0 = 400                      # first channel track above the axis; y = 0 holds only a shared net
MIN_ROW_Y = 240                   # poly end caps of a row and its mirror keep poly.2
GATE_CLEAR = 250                  # top of the highest gate contact to the first gate track


class Layout:
    """The drawn comparator: every shape in nm, and the figures that the floorplan reports."""

    def __init__(self, point):
        self.point = point
        self.columns = _columns(point)
        self.row = dict(self.columns)
        self.upper = []        # shapes of the upper half
        self.whole = []        # shapes drawn once (rings, wells, implants, crossings, shields)
        self.buses = []        # (net, box) of the upper half
        self.labels = []       # (net, layer, pin layer, box)
        self._place_x()
        self._route()
        self._rings()
        self._labels()

    def _place_x(self):
        """x of every row and lane, the lanes sitting in gaps that their nets pass anyway."""
        # each crossing pair stands between two equal full-height VSS shields, so that its two lanes are
        # images of each other under a half-turn about the pair's centre. With one shield beside INP/INN
        # and none beside TIP/TIN, INP-VSS stood 2.1 % and TIP-TAIL 3.6 % apart in the extracted wiring.
        gaps = {"input": ["shield:i0", "x:INP", "x:INN", "shield:i1"],
                "cal": ["shield:t0", "x:TIP", "x:TIN", "shield:t1"], "tail": [], "latch": [],
                "pmos": ["shield:q0", "x:QN", "x:QP", "shield:q1"]}
        self.lane_x = {}
        self.col_x = {}
        self.ring_p_left = 0
        inner = R.TAP_WIDTH
        x = inner + R.IMPLANT_OVER_DIFF * 2            # diffusion clear of the ring's implant
        first = True
        for name, row in self.columns:
            lanes = gaps[name]
            if name == "pmos":
                # the QN and QP crossings sit between the latch and the p ring, where both buses pass
                lx = x - R.DIFF_SPACE - 60 + LANE_EDGE
                for i, n in enumerate(lanes):
                    self.lane_x[n] = lx + i * R.LANE_PITCH
                lx += (len(lanes) - 1) * R.LANE_PITCH
                # the last shield's li1 keeps li.3 to the ring's li1
                self.ring_p_right = lx + HALF + R.LI_SPACE + 20
                x = self.ring_p_right + R.TAP_WIDTH
                self.nwell_left = x + R.IMPLANT_OVER_DIFF + 25
                self.ring_n_left = self.nwell_left + R.NWELL_OVER_DIFF
                x = self.ring_n_left + R.TAP_WIDTH + PMOS_TO_RING
            elif lanes:
                # the first shield's li1 keeps li.3 to the ring's li1
                base = (inner + R.LI_SPACE + HALF) if first else (x - R.DIFF_SPACE - 60 + LANE_EDGE)
                for i, n in enumerate(lanes):
                    self.lane_x[n] = base + i * R.LANE_PITCH
                x = max(x, base + (len(lanes) - 1) * R.LANE_PITCH + LANE_EDGE)
            first = False
            self.col_x[name] = x
            x += row.width + R.DIFF_SPACE + 60
        x -= R.DIFF_SPACE + 60
        self.ring_n_right = x + PMOS_TO_RING
        self.nwell_right = self.ring_n_right + R.TAP_WIDTH + R.NWELL_OVER_DIFF
        self.rail_x = {"VSS": self.ring_p_right + R.TAP_WIDTH // 2,
                       "VDD": self.ring_n_right + R.TAP_WIDTH // 2}

    def _pins(self, kind):
        """(net, x, name, pin) of the upper half's pins of one kind ('sd' or 'gate')."""
        return [(p.net, self.col_x[name] + p.x, name, p)
                for name, row in self.columns for p in row.pins if p.kind == kind]

    def _route(self):
        sd = self._pins("sd")
        gate = self._pins("gate")
        lx = self.lane_x
        # x extent of each bus, a crossing pair's buses covering both its lanes
        want_sd, want_g = {}, {}
        for net, x, _, _ in sd:
            want_sd.setdefault(net, set()).add(x)
        for net, x, _, _ in gate:
            want_g.setdefault(net, set()).add(x)
        want_sd["TIP"] |= {lx["x:TIP"], lx["x:TIN"]}
        want_sd["TIN"] |= {lx["x:TIP"], lx["x:TIN"]}
        want_sd["QN"] |= {lx["x:QN"], lx["x:QP"]}
        want_g["QP"] |= {lx["x:QN"], lx["x:QP"]}
        for n in ("INP", "INN"):
            want_g[n] |= {lx["x:INP"], lx["x:INN"]}
        # the TAIL bus runs on past the INP/INN lanes until its end mirrors its start about the pair,
        # so that both lanes see the same TAIL.
        centre = (lx["x:INP"] + lx["x:INN"]) // 2
        want_sd["TAIL"].add(2 * centre - min(want_sd["TAIL"]) + 2 * VIA_REACH)
        for net in RAILS:
            if net in want_sd:
                want_sd[net].add(self.rail_x[net])
        # axis channel, with TAIL (its own mirror) on the axis
        self.sd_y = {"TAIL": 0}
        # the tail's straps span its half width only, so VSS takes the lowest track it can share
        order = ["TIN", "VSS", "VDD", "TIP", "QN"]
        _all_placed(want_sd, order + ["TAIL"])
        self.sd_y.update(_pack({n: want_sd[n] for n in order if n in want_sd}, order, TRACK0,
                               pitch=SD_PITCH))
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
        # a gate bus sits just above the gate contacts of the rows it passes over
        floor = {}
        for n, xs in want_g.items():
            lo, hi = min(xs) - VIA_REACH, max(xs) + VIA_REACH
            floor[n] = max(self.row_y[c] + r.gate_top for c, r in self.columns
                           if self.col_x[c] - 300 < hi and self.col_x[c] + r.width + 300 > lo) + GATE_CLEAR
        base = min(floor.values())
        # STR1 first for the tail's low pad, then QP for the longest crossing lane
        gorder = ["STR1", "QP", "STR2", "INP", "INN", "CALP"]
        _all_placed(want_g, gorder)
        self.g_y = _pack({n: want_g[n] for n in gorder if n in want_g}, gorder, base,
                         {n: floor[n] for n in gorder if n in floor})
        self.content_top = max(self.g_y.values()) + HALF
        # rows
        for name, row in self.columns:
            dx, dy = self.col_x[name], self.row_y[name]
            for layer, (x1, y1, x2, y2) in row.shapes:
                self.upper.append((layer, (x1 + dx, y1 + dy, x2 + dx, y2 + dy)))
        # buses
        for table, want in ((self.sd_y, want_sd), (self.g_y, want_g)):
            for net, y in table.items():
                xs = want[net]
                box = (min(xs) - VIA_REACH, y - HALF, max(xs) + VIA_REACH, y + HALF)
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
                # the tail's straps end at its half-finger. A longer strap would crowd the gate pad
                # above it, so such a tail is refused.
                raise ValueError(f"M5: its straps end {top} nm above the axis, short of the {net} track's via "
                                 f"({y + VIA_REACH} nm); draw M5 with wider fingers")
            self._via(self.upper, x, y)
        for net, x, name, p in gate:
            y = self.g_y[net]
            self.upper.append((R.MET1, (x - HALF, self.row_y[name] + p.y, x + HALF, y + VIA_REACH)))
            self._via(self.upper, x, y)
        # rails onto the ring sides
        for net in RAILS:
            if net in self.sd_y:
                self._via(self.upper, self.rail_x[net], self.sd_y[net])
        # STR2: the poly of M12 and M10 runs down to the axis and meets that of M13 and M11
        for name in ("latch", "pmos"):
            for xl, f in self.row[name].fingers:
                if f.gate == "STR2":
                    x = self.col_x[name] + xl
                    self.upper.append((R.POLY, (x, 0, x + f.l, self.row_y[name])))
        # crossings, each upper bus to the mirror of its partner's
        cross = [("TIP", self.sd_y["TIP"], -self.sd_y["TIN"]), ("TIN", self.sd_y["TIN"], -self.sd_y["TIP"]),
                 ("QN", self.sd_y["QN"], -self.g_y["QP"]), ("QP", self.g_y["QP"], -self.sd_y["QN"]),
                 ("INP", self.g_y["INP"], -self.g_y["INN"]), ("INN", self.g_y["INN"], -self.g_y["INP"])]
        for net, y_hi, y_lo in cross:
            x = lx["x:" + net]
            self.whole.append((R.MET1, (x - HALF, y_lo - VIA_REACH, x + HALF, y_hi + VIA_REACH)))
            self._via(self.whole, x, y_hi)
            self._via(self.whole, x, y_lo)

    @staticmethod
    def _via(shapes, x, y):
        h = R.VIA_SIZE // 2
        shapes.append((R.VIA, (x - h, y - h, x + h, y + h)))

    def _rings(self):
        top = max(self.content_top, max(b[3] for _, b in self.upper)) + CONTENT_TO_RING
        self.y_ring = top + R.TAP_WIDTH          # outer edge of the top tap
        yt = self.y_ring
        self._ring(self.ring_p_left, self.ring_p_right + R.TAP_WIDTH, yt, R.PSDM)
        self._ring(self.ring_n_left, self.ring_n_right + R.TAP_WIDTH, yt, R.NSDM)
        # shields are li1 under met1, lane wide, from the ring's bottom side to its top. The li1 takes the
        # lanes' fringe to the rows, and without it INP-VSS stayed 0.8 % apart.
        for n, x in self.lane_x.items():
            if n.startswith("shield"):
                for layer in (R.MET1, R.LI):
                    self.whole.append((layer, (x - HALF, -yt, x + HALF, yt)))
        imp = R.IMPLANT_OVER_DIFF
        w = R.TAP_WIDTH
        # implants inside the rings
        self.whole.append((R.NSDM, (self.ring_p_left + w + imp, -yt + w + imp, self.ring_p_right - imp, yt - w - imp)))
        self.whole.append((R.PSDM, (self.ring_n_left + w + imp, -yt + w + imp, self.ring_n_right - imp, yt - w - imp)))
        # the n ring's implant reaches over to the p ring's, leaving no gap below nsdm.1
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


def _pack(want, order, y0, floor=None, pitch=R.TRACK_PITCH):
    """y of each net's bus by first fit in order, from y0 and at or above floor[net]."""
    spans = {}           # track index: list of (lo, hi)
    out = {}
    for net in order:
        if net not in want:
            continue
        lo, hi = min(want[net]) - VIA_REACH, max(want[net]) + VIA_REACH
        t = 0
        if floor:
            t = max(0, -(-(floor[net] - y0) // pitch))
        while not all(hi + R.METAL_SPACE <= a or lo >= b + R.METAL_SPACE for a, b in spans.get(t, [])):
            t += 1
        spans.setdefault(t, []).append((lo, hi))
        out[net] = y0 + t * pitch
    return out


def _squares(lo, hi, size, space, margin):
    room = hi - lo - 2 * margin
    n = max(1, (room + space) // (size + space))
    span = n * size + (n - 1) * space
    a = snap(lo + margin + (room - span) / 2)
    return [(a + i * (size + space), a + i * (size + space) + size) for i in range(n)]


# each device and the one that its mirror draws
MIRRORED = (("M1", "M2"), ("M1c", "M2c"), ("M3", "M4"), ("M6", "M7"), ("M8", "M9"), ("M10", "M11"), ("M12", "M13"))


def _equal_halves(point):
    """Refuses a design point whose two halves differ, because the lower half is drawn as the mirror
    of the upper one and would hold the wrong device without a word."""
    for upper, lower in MIRRORED:
        a, b = point.device(upper), point.device(lower)
        sizes = [(device.w_um, device.l_um, device.nf) for device in (a, b)]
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
