from dataclasses import replace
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
# the two strobes never take neighbouring bus tracks where they run side by side
GATE_QUIET = ("STR1", "STR2")

CONTENT_TO_RING = 300           # from the top of the wiring to the ring's tap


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


def _unit_count(point, name):
    """Fingers of each device in one row: ABBA units of two fingers each, at the finger width this asks."""
    dev = point.device(name)
    if dev.nf % 4 == 0:
        count = dev.nf // 2
    elif dev.nf % 2 == 0:
        count = dev.nf
    else:
        count = 2 * dev.nf
    width = _nm(dev.w_um / (2 * count))
    if width < 420:
        raise ValueError(f"{name}: w {dev.w_um:g} um in nf {dev.nf} needs fingers of {width} nm in the ABBA rows, "
                         "below 0.42 um")
    return count, width


def _dummy(f, net="VSS"):
    # gate, drain and source on one net, because signoff's LVS drops a dummy only when all three agree
    return Finger("dummy", net, net, net, f.w, f.l, f.lvt)


def _common_centroid(point, a, b):
    """Runs of one ABBA row, upper half (the mirror gives BAAB below the axis), with a dummy on its own
    diffusion at both ends, so that no dummy adds junction to TIP, TIN or TAIL."""
    count, width_a = _unit_count(point, a)
    _, width_b = _unit_count(point, b)
    fa, fb = _fingers(point, a, 1, width_a)[0], _fingers(point, b, 1, width_b)[0]
    order = []
    for _ in range(count // 2):
        order += [fa, fb, fb, fa]
    # the regions of one unbroken row; where the widths of A and B differ the row breaks between them,
    # and each piece keeps its regions, so that TAIL, not TIP or TIN, faces every break
    nets = regions(order, fa.drain)
    runs = []
    for i, finger in enumerate(order):
        last = runs[-1][0][-1] if runs else None
        if last and (last.w, last.l, last.lvt) == (finger.w, finger.l, finger.lvt):
            runs[-1][0].append(finger)
        else:
            runs.append(([finger], nets[i]))
    return [([_dummy(order[0])], "VSS")] + runs + [([_dummy(order[-1])], "VSS")]


def _tail_fingers(point):
    """M5 drawn once across the axis: nf fingers of full width, the upper half of each drawn here."""
    dev = point.device("M5")
    d, g, s = UPPER["M5"]
    return [Finger("M5", g, d, s, _nm(dev.finger_w_um / 2), _nm(dev.l_um), dev.is_lvt) for _ in range(dev.nf)]


def _strap(net):
    # the integrating nodes in li1 alone, which keeps their wiring low; TAIL carries the tail current in metal
    return {"TIP": "li", "TIN": "li", "VSS": "tie"}.get(net, "metal")


def _columns(point):
    """The input row, the calibration row and the tail switch of one half."""
    return [
        ("input", build_row(_common_centroid(point, "M1", "M2"), run_gap=R.DIFF_SPACE, style=_strap)),
        ("cal", build_row(_common_centroid(point, "M1c", "M2c"), run_gap=R.DIFF_SPACE, style=_strap)),
        ("tail", build_row([(_tail_fingers(point), "TAIL")], straddle=True, gate_floor=TAIL_GATE_FLOOR)),
    ]


# crossing pairs, left to right: the gap they stand in ("rows" before the stacked rows, "tail" before
# the tail switch, which then stands next to M3 and keeps STR1 short) and the net whose upper lane is left
CROSSINGS = (("rows", "INP", "INN"), ("rows", "CALP", "CALN"), ("tail", "TIN", "TIP"))
# the calibration row faces the axis with its gates, so its buses lie under it and the crossing of
# CALP and CALN is short. The input row faces the channel from above, with INP, INN and STR1 over
# it, which brings the channel down to the latch block's TIP track.
NEAR = "cal"
FAR = "input"
BELOW = ("CALP", "CALN")
ABOVE = ("STR1", "INP", "INN")
# channel tracks from the calibration row up, TAIL in met1 and the others in met2. TAIL lies under
# TIP so that the input row's straps, which come down at another pitch, pass no TAIL strap of the
# calibration row's, and TIN lies under TAIL so that the TIP and TIN tracks stand apart.
CHANNEL = ("TIN", "TAIL", "TIP")

HALF = R.MET1_WIDTH // 2          # 130: half a strap, lane or bus
VIA_REACH = 160                   # via centre to the end of its metal (via.5a, m2.5)
PAIR_PITCH = 800                  # the two lanes of a crossing pair, with the twist's arms between them
LANE_EDGE = 300                   # diffusion edge to a lane's centre: strap inset, m1.2, half a lane
SD_PITCH = 700                    # channel track pitch: TIP and TIN apart, each pad clear of the TAIL track
TRACK0 = 450                      # first bus under the input row; its via pads keep m1.2 to the twists' arms
ROW_TO_TRACK = 210                # a row's diffusion edge to its nearest channel track
GATE_CLEAR = 250                  # the gate contact farthest from a row to its nearest bus
SHIFT_MAX = 2000                  # the far row may stand this far from the middle of the near one
TAIL_BAR = 450                    # met2 bar of a tail's TAIL straps: m2.2 to the VSS bar on the axis
# the tail's gate contacts stay clear of a strap that runs up to the TAIL bar's via: m1.2 and m1.5
TAIL_GATE_FLOOR = TAIL_BAR + VIA_REACH + R.METAL_SPACE + R.MET1_OVER_MCON_END
JOG = 400                         # the tail's TAIL strap steps this far left, clear of its gate pad
LANE_END = 210                    # lanes stop this far from the axis, where the twist takes over
TWIST_HALF = 70                   # half of B's bar across the axis (m1.1); LANE_END keeps m1.2 to it
TWIST_REACH = LANE_END + R.MET1_WIDTH                      # 470: reach of the twist's met1 arms
# A twist's li1 bridge carries about 0.07 fF more to the substrate than its met1 bridge. In the TIN/TIP
# twist TIP's met1 bar runs on along the axis past the pair by this much, which evens out what the
# two nets couple to, so that the extracted cell decides at 0 V without mismatch.
TWIST_STUB = 290
NMOS_TO_NWELL = 340               # difftap.9
NWELL_TO_RING = 300               # the ring's p+ tap clear of the n-well
# each device and the one drawn in its place in the lower half
MIRRORED = (("M1", "M2"), ("M1c", "M2c"), ("M3", "M4"), ("M6", "M7"), ("M8", "M9"), ("M10", "M11"), ("M12", "M13"),
            ("M14", "M16"), ("M15", "M17"))


def mirrored(point):
    """The design point with each device of a mirrored pair at its partner's width: the lower half is the
    mirror of the upper half drawn from it."""
    partner = {}
    for a, b in MIRRORED:
        partner[a], partner[b] = b, a
    devices = tuple(replace(d, w_um=point.device(partner[d.name]).w_um) if d.name in partner else d
                    for d in point.devices)
    return replace(point, devices=devices)


class Layout:
    """The drawn comparator: every shape in nm, and the figures that the floorplan reports. Both halves
    share one placement; each is drawn at its own devices' widths."""

    def __init__(self, point):
        _check_halves(point)
        self.point = point
        self.points = {"upper": point, "lower": mirrored(point)}
        self.halves = {half: _columns(p) for half, p in self.points.items()}
        self.columns = self.halves["upper"]
        self.row = dict(self.columns)
        for (name, upper), (_, lower) in zip(self.halves["upper"], self.halves["lower"]):
            if upper.width != lower.width:
                raise ValueError(f"{name}: the rows of the two halves differ in length, so they cannot be mirrored")
        self.upper = []        # shapes of the upper half, which the mirror repeats in the lower half
        self.own = {"upper": [], "lower": []}    # shapes of one half only, both in the upper half's coordinates
        self.whole = []        # shapes drawn once (rings, wells, implants, twists)
        self.buses = []        # (net, box) of the upper half
        self.labels = []       # (net, layer, pin layer, box)
        self.taps = []         # p+ tap columns of the upper half, (x1, bottom, x2, top)
        self.tap_implants = []  # their psdm, cut out of the input block's nsdm
        self._place_x()
        self._route()
        self._rings()
        self._labels()

    def _place_x(self):
        """x of the crossing lanes, the stacked rows between two tap columns, the tail and the latch block."""
        self.lane_x = {}
        self.ring_p_left = 0
        inner = R.TAP_WIDTH
        x = inner + R.METAL_SPACE + HALF + 10          # the first lane keeps m1.2 to the ring's met1
        for before, left, right in CROSSINGS:
            if before == "rows":
                self.lane_x[left], self.lane_x[right] = x, x + PAIR_PITCH
                x += PAIR_PITCH + R.LANE_PITCH
        x += LANE_EDGE - R.LANE_PITCH
        self.tap_x = [x]
        x += R.TAP_WIDTH + R.DIFF_SPACE
        self._stack(x)
        x = max(self.col_x[name] + self.row[name].width for name in (NEAR, FAR)) + R.DIFF_SPACE
        self.tap_x.append(x)
        x += R.TAP_WIDTH
        for before, left, right in CROSSINGS:
            if before == "tail":
                self.lane_x[left], self.lane_x[right] = x + LANE_EDGE, x + LANE_EDGE + PAIR_PITCH
                x += LANE_EDGE + PAIR_PITCH
        # the tail's TAIL riser stands between the TIP lane and the tail
        self.col_x["tail"] = x + HALF + R.METAL_SPACE + HALF + JOG - self.row["tail"].pins[0].x
        edge = self.col_x["tail"] + self.row["tail"].width
        # the latch block's PMOS sits in an n-well clear of the tail's diffusion and of the TIP lane
        x0 = snap(edge + NMOS_TO_NWELL + R.NWELL_OVER_DIFF)
        self.latch = latch.build(self.point, x0)
        self.latch_lower = latch.build(self.point, x0, half="lower")
        self.nwell_left = self.latch.nwell[0]
        self.ring_p_right = self.latch.nwell[2] + NWELL_TO_RING

    def _stack(self, left):
        """x of the two stacked rows from left on: the far row as near the middle of the near one as it can
        stand without a strap of either row coming too close to a strap or pad of the other."""
        near, far = self.row[NEAR].width, self.row[FAR].width
        middle = snap((near - far) / 2)
        for step in range(2 * SHIFT_MAX // R.GRID + 1):
            shift = middle + (step + 1) // 2 * R.GRID * (1 if step % 2 else -1)
            self.col_x = {NEAR: left + max(0, -shift), FAR: left + max(0, shift)}
            want = {}
            for half in self.halves:
                for net, x, _, _ in self._pins(half, "sd", (NEAR, FAR)):
                    want.setdefault(net, set()).add(x)
            self._heights(want)
            if not any(self._clash(half) for half in self.halves):
                return
        # the far row beside the near one, where no strap of one row passes the other's
        for shift in (near + R.DIFF_SPACE, -far - R.DIFF_SPACE):
            self.col_x = {NEAR: left + max(0, -shift), FAR: left + max(0, shift)}
            self._heights(want)
            if not any(self._clash(half) for half in self.halves):
                return
        raise ValueError(f"{NEAR} and {FAR} rows: no place of the one over the other keeps their straps apart")

    def _heights(self, want_sd):
        """Heights of the buses under the near row, the two rows and the channel between them."""
        self.row_base = {"tail": 0}
        want_g = {}
        for half in self.halves:
            for net, x, _, _ in self._pins(half, "gate", (NEAR,)):
                want_g.setdefault(net, set()).add(x)
        for net, x in self.lane_x.items():
            if net in want_g:
                want_g[net].add(x)
        self.g_y = _pack({n: want_g[n] for n in BELOW}, BELOW, TRACK0)
        reach = max(dict(self.halves[half])[NEAR].gate_top for half in self.halves)
        self.row_base[NEAR] = max(self.g_y.values()) + GATE_CLEAR + reach
        first = self.row_base[NEAR] + self._row_to_track(NEAR, CHANNEL[0], want_sd)
        self.sd_y = {net: first + i * SD_PITCH for i, net in enumerate(CHANNEL)}
        self.row_base[FAR] = max(self.sd_y.values()) + self._row_to_track(FAR, CHANNEL[-1], want_sd)

    def _strap(self, net, x, name, p):
        """Shapes of a row's strap into the channel: TAIL in met1 into its track, TIP and TIN in li1 up
        to an mcon, a met1 pad of m1.6 and the via to their track."""
        end, near, y = self._y(name, p.y), self._y(name, 0), self.sd_y[net]
        if net == "TAIL":
            # straps from both rows end inside the met1 track, which leaves no sliver between them
            return [(R.MET1, (x - HALF, min(end, near, y - HALF), x + HALF, max(end, near, y + HALF)))]
        c = R.CONTACT // 2
        lo, hi = min(end, near, y - VIA_REACH), max(end, near, y + VIA_REACH)
        h = R.VIA_SIZE // 2
        return [(R.LI, (x - c, min(lo, y - c - R.LI_OVER_LICON_END), x + c, max(hi, y + c + R.LI_OVER_LICON_END))),
                (R.MCON, (x - c, y - c, x + c, y + c)),
                (R.MET1, (x - HALF, y - VIA_REACH, x + HALF, y + VIA_REACH)),
                (R.VIA, (x - h, y - h, x + h, y + h))]

    def _clash(self, half):
        """Whether the channel straps of one half short two nets, break a spacing rule or merge two cuts."""
        by_layer = {}
        rows = {R.LI: kdb.Region(), R.MET1: kdb.Region()}
        tail = []
        for net, x, name, p in self._pins(half, "sd", (NEAR, FAR)):
            for layer, box in self._strap(net, x, name, p):
                by_layer.setdefault(layer, {}).setdefault(net, kdb.Region()).insert(kdb.Box(*box))
            if net == "TAIL":
                tail.append(x)
        # the TAIL track, which the TAIL straps of both rows end in
        y = self.sd_y["TAIL"]
        by_layer[R.MET1]["TAIL"].insert(kdb.Box(min(tail) - HALF, y - HALF, max(tail) + HALF, y + HALF))
        # the rows' own contacts, straps and pads, which the other row's straps must clear too
        for name, row in self.halves[half]:
            if name in (NEAR, FAR):
                for layer, box in row.shapes:
                    if layer in rows:
                        rows[layer].insert(kdb.Box(*self._box(name, box)))
        for layer, space in ((R.LI, R.LI_SPACE), (R.MET1, R.METAL_SPACE)):
            nets = [region.merged() for region in by_layer.get(layer, {}).values()]
            for i, region in enumerate(nets):
                if any(region.interacting(other).count() for other in nets[i + 1:]):
                    return True
            everything = rows[layer].dup()
            for region in nets:
                everything += region
            if not everything.merged().space_check(space).is_empty():
                return True
        for layer, size in ((R.MCON, R.CONTACT), (R.VIA, R.VIA_SIZE)):
            cuts = kdb.Region()
            for region in by_layer.get(layer, {}).values():
                cuts += region
            if any(p.bbox().width() != size or p.bbox().height() != size for p in cuts.merged().each()):
                return True
        return False

    def _y(self, name, y):
        """Global y of a column's local y: the row next to the axis is drawn upside down, gates towards it."""
        return self.row_base[name] - y if name == NEAR else self.row_base[name] + y

    def _box(self, name, box):
        x1, y1, x2, y2 = box
        dx = self.col_x[name]
        ya, yb = sorted((self._y(name, y1), self._y(name, y2)))
        return (x1 + dx, ya, x2 + dx, yb)

    def _pins(self, half, kind, names=None):
        """(net, x, column, pin) of one half's pins of one kind ('sd' or 'gate'), of the named columns."""
        return [(p.net, self.col_x[name] + p.x, name, p)
                for name, row in self.halves[half] if names is None or name in names
                for p in row.pins if p.kind == kind]

    def _route(self):
        block = self.latch
        lx = self.lane_x
        want_sd, want_g = {}, {}
        for half in self.halves:
            for net, x, name, _ in self._pins(half, "sd"):
                # the tail's own strap reaches the TAIL track by the jog below
                if name != "tail":
                    want_sd.setdefault(net, set()).add(x)
            for net, x, _, _ in self._pins(half, "gate"):
                want_g.setdefault(net, set()).add(x)
        want_g["STR1"].add(block.str1_x)
        for _, left, right in CROSSINGS:
            for net in (left, right):
                for want in (want_sd, want_g):
                    if net in want:
                        want[net].add(lx[net])
        # the tail's TAIL strap steps left to a riser that meets the channel's TAIL track
        tail_x = [x for net, x, name, _ in self._pins("upper", "sd") if name == "tail" and net == "TAIL"]
        self.jog_x = min(tail_x) - JOG
        want_sd["TAIL"].add(self.jog_x)
        _all_placed(want_sd, CHANNEL + ("VSS",))
        _all_placed(want_g, BELOW + ABOVE)

        # buses under the calibration row, then the row, the channel and the input row
        self._heights(want_sd)
        if any(self._clash(half) for half in self.halves):
            raise ValueError("the channel's straps clash once the lanes are placed")
        floor = {}
        for half in self.halves:
            for net, _, name, p in self._pins(half, "gate"):
                if net in ABOVE:
                    top = self._y(name, p.y) + R.MET1_OVER_MCON_END + R.CONTACT + GATE_CLEAR
                    floor[net] = max(floor.get(net, 0), top)
        floor["STR1"] = max(floor["STR1"], block.str1_y)
        self.g_y.update(_pack({n: want_g[n] for n in ABOVE}, ABOVE, min(floor.values()), floor, quiet=GATE_QUIET))
        self.content_top = max(self.g_y.values()) + HALF

        # buses and lanes, the same in both halves
        for table, want in ((self.sd_y, want_sd), (self.g_y, want_g)):
            for net, y in table.items():
                lo, hi = _span(want[net])
                box = (lo, y - HALF, hi, y + HALF)
                self.upper.append((R.MET1 if net == "TAIL" else R.MET2, box))
                self.buses.append((net, box))
        tops = {"TIP": block.tip_y}
        for gap, left, right in CROSSINGS:
            for net in (left, right):
                ys = [table[net] for table in (self.sd_y, self.g_y) if net in table] + ([tops[net]] if net in tops else [])
                x = lx[net]
                # met1 up to the first track or to below the TAIL track, met2 above, so that the TAIL track
                # can pass
                step = min(ys)
                if gap == "tail":
                    step = min(step, self.sd_y["TAIL"] - HALF - R.METAL_SPACE - VIA_REACH)
                self.upper.append((R.MET1, (x - HALF, LANE_END, x + HALF, step + VIA_REACH)))
                self._via(self.upper, x, step)
                if max(ys) > step:
                    self.upper.append((R.MET2, (x - HALF, step - VIA_REACH, x + HALF, max(ys))))
            self._twist(lx[left], lx[right], TWIST_STUB if gap == "tail" else 0)
        self._tail()
        for half in self.halves:
            self._draw_half(half)
        self._taps()
        self._join_latch()

    def _row_to_track(self, name, net, want):
        """Diffusion edge of a row to the track next to it: farther than ROW_TO_TRACK where a pad of the
        track's net from the other row stands beside the li1 or met1 of this row's contacts."""
        gap = ROW_TO_TRACK
        own = {x for half in self.halves for n, x, _, _ in self._pins(half, "sd", (name,)) if n == net}
        pads = [x for x in want[net] if x not in own]
        dx = self.col_x[name]
        sides = {R.LI: (R.CONTACT // 2, R.CONTACT // 2 + R.LI_OVER_LICON_END, R.LI_SPACE),
                 R.MET1: (HALF, VIA_REACH, R.METAL_SPACE)}
        for half in self.halves:
            for layer, (x1, y1, x2, y2) in dict(self.halves[half])[name].shapes:
                if layer not in sides:
                    continue
                across, along, space = sides[layer]
                if any(x1 + dx - space < x + across and x - across < x2 + dx + space for x in pads):
                    gap = max(gap, along + space - y1)
        return gap

    def _tail(self):
        """The tail's TAIL strap up to the channel by a jog and a riser; its source to the ring's right
        side along the axis in met2, under which only the crossings' twists lie."""
        pins = [(net, x, p) for net, x, name, p in self._pins("upper", "sd") if name == "tail"]
        xs = [x for net, x, _ in pins if net == "TAIL"]
        # a short finger's straps run on past its diffusion, to the TAIL bar's via and the axis via
        top = max([p.y for net, _, p in pins if net == "TAIL"] + [TAIL_BAR + VIA_REACH])
        for net, x, p in pins:
            self.upper.append((R.MET1, (x - HALF, 0, x + HALF, max(p.y, top if net == "TAIL" else VIA_REACH))))
        self.upper.append((R.MET1, (self.jog_x - HALF, top - R.MET1_WIDTH, min(xs) + HALF, top)))
        if len(xs) > 1:
            # a tail in several fingers joins its TAIL straps in met2 over its VSS straps, clear of the
            # VSS bar on the axis
            for x in xs:
                self._via(self.upper, x, TAIL_BAR)
            self.upper.append((R.MET2, (min(xs) - VIA_REACH, TAIL_BAR - HALF, max(xs) + VIA_REACH, TAIL_BAR + HALF)))
        self.upper.append((R.MET1, (self.jog_x - HALF, top - R.MET1_WIDTH, self.jog_x + HALF, self.sd_y["TAIL"] + HALF)))
        vss = [x for net, x, _ in pins if net == "VSS"]
        ring = self.ring_p_right + R.TAP_WIDTH // 2
        for x in vss:
            self._via(self.upper, x, 0)
        self.upper.append((R.MET2, (min(vss) - VIA_REACH, 0, ring + VIA_REACH, HALF)))
        self._via(self.upper, ring, 0)

    def _draw_half(self, half):
        """Rows, straps and gate risers of one half at its own widths."""
        shapes = self.own[half]
        for name, row in self.halves[half]:
            for layer, box in row.shapes:
                shapes.append((layer, self._box(name, box)))
            for box in row.lvt:
                x1, y1, x2, y2 = self._box(name, box)
                # a row too close to its mirror shares one lvtn across the axis
                shapes.append((R.LVTN, (x1, y1 if y1 >= R.LVT_SPACE // 2 else 0, x2, y2)))
        for net, x, name, p in self._pins(half, "sd"):
            if name != "tail":
                shapes += self._strap(net, x, name, p)
        for net, x, name, p in self._pins(half, "gate"):
            y = self.g_y[net]
            pad = self._y(name, p.y)
            shapes.append((R.MET1, (x - HALF, min(pad, y - VIA_REACH), x + HALF, max(pad, y + VIA_REACH))))
            self._via(shapes, x, y)

    def _taps(self):
        """A p+ tap column on VSS either side of the stacked rows, joined in li1 to the dummies' ties."""
        c = R.CONTACT // 2
        imp = R.IMPLANT_OVER_DIFF
        spans = []
        for half in self.halves:
            for name, row in self.halves[half]:
                # the dummy at the row's left end joins the left tap, the one at its right end the right tap
                ties = sorted(row.ties)
                for tie in ties:
                    x1, y1, x2, y2 = self._box(name, tie)
                    spans.append((y1, y2))
                    left = tie is ties[0]
                    tap = self.tap_x[0] if left else self.tap_x[1]
                    lo, hi = (tap + R.TAP_WIDTH // 2 - c, x2) if left else (x1, tap + R.TAP_WIDTH // 2 + c)
                    self.own[half].append((R.LI, (lo, y1, hi, y2)))
        bottom, top = min(y for y, _ in spans), max(y for _, y in spans)
        for x1 in self.tap_x:
            x2 = x1 + R.TAP_WIDTH
            cx = (x1 + x2) // 2
            self.taps.append((x1, bottom, x2, top))
            self.upper.append((R.TAP, (x1, bottom, x2, top)))
            self.upper.append((R.LI, (cx - c, bottom, cx + c, top)))
            for y1, y2 in squares(bottom, top, R.CONTACT, R.LICON_SPACE, 120):
                self.upper.append((R.LICON, (cx - c, y1, cx + c, y2)))
            for box in ((x1 - imp, bottom - imp, x2 + imp, top + imp), (x1 - imp, -top - imp, x2 + imp, -bottom + imp)):
                self.whole.append((R.PSDM, box))
                self.tap_implants.append(box)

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

    def _twist(self, x1, x2, stub=0):
        """Joins the upper left lane to the lower right one (net A) and the upper right lane to the lower
        left one (net B). Each lane ends in a met1 arm towards the pair's centre, and the four arms are
        mirror images. Only the bridges between the arms differ: A crosses in li1 under B's met1, whose
        bar runs on to the left by stub."""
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
        whole.append((R.MET1, (xc - reach - stub, -TWIST_HALF, xc + reach, TWIST_HALF)))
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
            if layer == R.NSDM:
                merged -= kdb.Region([kdb.Box(*box) for box in self.tap_implants])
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


def _check_halves(point):
    """Refuses a design point whose mirrored devices differ in finger count, length or flavour: the two
    halves share one placement and differ only in the width of each finger."""
    # the latch block words its own refusals
    latch.check_partners(point)
    for upper, lower in MIRRORED:
        if upper in latch.PARTNER:
            continue
        a, b = point.device(upper), point.device(lower)
        for what, first, second in (("nf", a.nf, b.nf), ("gate length", f"{a.l_um:g} um", f"{b.l_um:g} um"),
                                    ("flavour", latch.FLAVOUR_OF[a.model], latch.FLAVOUR_OF[b.model])):
            if first != second:
                raise ValueError(f"{upper} and {lower} differ in {what} ({first} and {second}): the two halves "
                                 "are drawn in one placement, so only their widths may differ")


def floorplan(point):
    """Width, height and area of the cell for a design point, without writing a file."""
    return Layout(point).figures()


def build(point, gds_path):
    """Writes the comparator's GDS (top cell 'comparator', dbu 0.001 um); returns its figures."""
    lay = Layout(point)
    lay.write(gds_path)
    return lay.figures()
