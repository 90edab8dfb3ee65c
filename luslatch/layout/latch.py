from dataclasses import dataclass, field

from . import rules as R
from ..topology import FLAVOURS
from .mos import _sd_contacts, Row, snap, squares

# the latch block: in each half one NMOS row away from the axis over one PMOS row next to it, with
# vertical polys shared by the two rows. Columns left to right, as (gate, NMOS device, PMOS device).
COLUMNS = (("STR1", None, "M3"), ("LP", "M6", "M8"), ("STR2", "M12", "M10"), ("LN", "M14", "M15"))
# nets of the regions of one column, as (NMOS, PMOS) pairs: each column's regions alternate between
# its two pairs, so that the regions shared by both rows (LN, QP) stand one above the other
PAIRS = {"STR1": ((None, "TIP"), (None, "VDD")), "LP": (("LN", "LN"), ("TIP", "VDD")),
         "STR2": (("TIP", "VDD"), ("VSS", "LN")), "LN": (("QP", "QP"), ("VSS", "VDD"))}
# each device of the upper half and its partner in the lower half
PARTNER = {"M3": "M4", "M6": "M7", "M8": "M9", "M10": "M11", "M12": "M13", "M14": "M16", "M15": "M17"}
FLAVOUR_OF = {model: name for choices in FLAVOURS.values() for name, model in choices.items()}

HALF = R.MET1_WIDTH // 2
VIA_REACH = 160
PAD_HALF = R.CONTACT // 2 + R.POLY_OVER_LICON_END          # 165: poly bar past its licon, lengthwise
BAR_HALF = R.CONTACT // 2 + R.POLY_OVER_LICON              # 135: poly bar past its licon, across
POLY_TO_DIFF = 75                                          # poly.4
# heights above the axis. The LP bar of the upper half and the LN bar of the lower one face each other
# across the axis (poly.2), the LN line clears the twist's pads (m1.2), and the PMOS straps clear the
# LN line.
BAR_Y = 250
LINE_Y = 700
PMOS_Y = 1060
TWIST_HALF = 200                   # the twist's two met1 strips stand this far either side of centre
STRIP_WIDTH = 140                  # m1.1: the twist's strips carry no via, and run side by side
GAP_TIP = 380                      # top of the highest PMOS diffusion to the TIP track
GAP_NMOS = 580                     # top of the highest PMOS diffusion to the NMOS row (difftap.9 with nwell)
RAIL_Y = 210                       # supply tracks over the rows, from the diffusion edge nearest the axis
MIN_STRAP = 330                    # m1.6: 0.083 um2 at 0.26 um width
TAP_SHORT = 100                    # the n+ tap column stops this short of the PMOS tops
TAP_GAP = 270                      # PMOS diffusion to the n+ tap (difftap.3)


@dataclass
class Poly:
    gate: str
    nmos: bool
    pmos: bool
    tall: bool = False             # runs up past the NMOS row to a pad (STR1, STR2)
    x: int = 0


@dataclass
class Region:
    nets: list                     # [NMOS net or None, PMOS net or None]
    sizes: list                    # finger width of each row in the upper and the lower half, nm
    lvt: list
    split_after: bool = False
    x1: int = 0
    x2: int = 0
    widths: list = None            # drawn in this half
    place: list = None             # the larger of the two halves, which sets every height


@dataclass
class Block:
    """Shapes of the latch block in nm: those of the upper half, which the mirror repeats, those drawn
    once, and port labels."""
    upper: list = field(default_factory=list)
    whole: list = field(default_factory=list)
    labels: list = field(default_factory=list)


def _nm(um):
    return snap(um * 1000)


def check_partners(point):
    """Refuses partners that differ in nf, gate length or flavour; only their widths may differ."""
    for upper, lower in PARTNER.items():
        a, b = point.device(upper), point.device(lower)
        for quantity, first, second in (("nf", a.nf, b.nf), ("gate length", f"{_nm(a.l_um) / 1000:g} um",
                                        f"{_nm(b.l_um) / 1000:g} um"),
                                        ("flavour", FLAVOUR_OF[a.model], FLAVOUR_OF[b.model])):
            if first != second:
                raise ValueError(f"{upper} and {lower} differ in {quantity} ({first} and {second}): the latch "
                                 "block draws the two halves with one nf, gate length and flavour per pair")


def _width(point, name, half):
    return _nm(point.device(name if half == "upper" else PARTNER[name]).finger_w_um)


def _column(point, gate, nmos, pmos):
    """Regions and polys of one column. The inverter's NMOS sits under the second PMOS finger when
    the PMOS has two."""
    p = point.device(pmos)
    n = point.device(nmos) if nmos else None
    first, second = PAIRS[gate]
    if gate == "LN":
        if n.nf != 1 or p.nf not in (1, 2):
            raise ValueError(f"M14/M15: nf {n.nf}/{p.nf}; the inverter is drawn with M14 in one finger "
                             "and M15 in one or two")
        if p.nf == 2:
            nets = [(None, "VDD"), ("QP", "QP"), ("VSS", "VDD")]
            polys = [Poly(gate, False, True), Poly(gate, True, True)]
        else:
            nets = [("QP", "QP"), ("VSS", "VDD")]
            polys = [Poly(gate, True, True)]
    else:
        for device in (n, p):
            if device is not None and device.nf not in (1, 2):
                raise ValueError(f"{device.name}: nf {device.nf}; the latch block draws one or two fingers")
        count = max(p.nf, n.nf if n else 0)
        # every column ends on a TIP/VDD region where it can, so that the next one shares it
        start = first if gate == "STR2" or count % 2 else second
        other = second if start == first else first
        nets = [list(start if i % 2 == 0 else other) for i in range(count + 1)]
        polys = [Poly(gate, n is not None, True, tall=gate in ("STR1", "STR2")) for _ in range(count)]
        # a device in one finger beside one in two takes the first poly; the second is a gate in the
        # other row only
        for row, device in ((0, n), (1, p)):
            if device is not None and device.nf < count:
                nets[-1][row] = None
                if row == 0:
                    polys[-1].nmos = False
                else:
                    polys[-1].pmos = False
    sizes = [tuple(_width(point, nmos, half) if n else 0 for half in ("upper", "lower")),
             tuple(_width(point, pmos, half) for half in ("upper", "lower"))]
    lvt = [bool(n and n.is_lvt), False]
    regions = [Region(list(pair), list(sizes), list(lvt)) for pair in nets]
    for region in regions:
        for row in (0, 1):
            if region.nets[row] is None:
                region.sizes[row] = (0, 0)
    return regions, polys


def _joins(a, b, has_a, has_b):
    """Whether the last region of one column and the first of the next can be one region, in both
    halves. A row may be missing from the shared region only where its column has no device in that
    row at all, since the row's next diffusion would stand closer than difftap.3."""
    for row in (0, 1):
        if (a.nets[row] is None and has_a[row]) or (b.nets[row] is None and has_b[row]):
            return False
        if a.nets[row] is None or b.nets[row] is None:
            continue
        if a.nets[row] != b.nets[row] or a.sizes[row] != b.sizes[row] or a.lvt[row] != b.lvt[row]:
            return False
    return True


def _sequence(point):
    """Regions and polys alternating, left to right: region, poly, region, ..., region."""
    items, has_last = [], None
    for gate, nmos, pmos in COLUMNS:
        regions, polys = _column(point, gate, nmos, pmos)
        has = (nmos is not None, pmos is not None)
        seq = [regions[0]]
        for poly, region in zip(polys, regions[1:]):
            seq += [poly, region]
        joined = items and _joins(items[-1], seq[0], has_last, has)
        has_last = has
        if joined:
            last = items[-1]
            for row in (0, 1):
                if last.nets[row] is None:
                    last.nets[row], last.sizes[row], last.lvt[row] = (seq[0].nets[row], seq[0].sizes[row],
                                                                      seq[0].lvt[row])
            items += seq[1:]
        else:
            if items:
                items[-1].split_after = True
            items += seq
    return items


def _in_row(poly, row):
    return poly.nmos if row == 0 else poly.pmos


def _crosses(poly, row):
    """A poly that passes the row's height without being a gate there needs poly.4 to its diffusion.
    Every poly runs down past the PMOS row to its bar or the axis; only STR1 and STR2 run up past
    the NMOS row."""
    if row == 0:
        return poly.tall and not poly.nmos
    return not poly.pmos


def _region_widths(items):
    """Width of each region: the larger of its two rows' needs."""
    out = {}
    for i, item in enumerate(items):
        if not isinstance(item, Region):
            continue
        left = items[i - 1] if i > 0 and isinstance(items[i - 1], Poly) else None
        right = items[i + 1] if i + 1 < len(items) and not item.split_after else None
        need = 0
        for row in (0, 1):
            if item.nets[row] is None:
                continue
            gates = [p for p in (left, right) if p is not None and _in_row(p, row)]
            if len(gates) == 2:
                need = max(need, R.SD_WIDTH)
            else:
                extra = any(p is not None and _crosses(p, row) for p in (left, right))
                need = max(need, R.END_WIDTH + (POLY_TO_DIFF if extra else 0))
        out[i] = need
    return out


def build(point, x0, half="upper"):
    """The latch block with its left PMOS diffusion edge at x0: its shapes, and the places where the
    input block, the ring and the ports join it. The lower half is drawn in the upper half's
    coordinates, for the comparator to mirror, with the partners' widths in the same places."""
    if half not in ("upper", "lower"):
        raise ValueError(f"half must be 'upper' or 'lower', not {half!r}")
    check_partners(point)
    items = _sequence(point)
    own = 0 if half == "upper" else 1
    for item in items:
        if isinstance(item, Region):
            item.widths = [size[own] for size in item.sizes]
            item.place = [max(size) for size in item.sizes]
    widths = _region_widths(items)
    l = _nm(point.device("M6").l_um)
    for _ in range(2):
        x = x0
        for i, item in enumerate(items):
            if isinstance(item, Region):
                item.x1 = x
                x += widths[i]
                item.x2 = x
                if item.split_after:
                    x += R.DIFF_SPACE
            else:
                item.x = x
                x += l
        # the LP polys' bar keeps poly.2 to the STR2 polys, one of which runs on across the axis
        lp = [p for p in items if isinstance(p, Poly) and p.gate == "LP"]
        str2 = next(p for p in items if isinstance(p, Poly) and p.gate == "STR2")
        mid = (lp[0].x + lp[-1].x + l) / 2
        reach = max(TWIST_HALF + PAD_HALF, mid - lp[0].x)
        short = snap(mid + reach + R.POLY_SPACE - str2.x + 4)
        if short <= 0:
            break
        between = items.index(str2) - 1
        widths[between] += short
    return _Drawer(point, items, half).draw()


class _Drawer:
    def __init__(self, point, items, half):
        self.point = point
        self.items = items
        self.half = half
        self.l = _nm(point.device("M6").l_um)
        for name in ("M3", "M6", "M8", "M10", "M12", "M14", "M15"):
            if _nm(point.device(name).l_um) != self.l:
                raise ValueError(f"{name}: the latch block draws one gate length, that of M6")
        self.block = Block()
        self.regions = [it for it in items if isinstance(it, Region)]
        self.polys = [it for it in items if isinstance(it, Poly)]
        self.p_top = PMOS_Y + max(r.place[1] for r in self.regions)
        self.n_bot = self.p_top + GAP_NMOS
        self.n_top = self.n_bot + max(r.place[0] for r in self.regions)
        self.tip_y = self.p_top + GAP_TIP
        # the STR2 pad sits over its own column's NMOS, which may be lower than the others
        column = [self.items[self.items.index(p) + k] for p in self.polys if p.gate == "STR2" for k in (-1, 1)]
        self.pad_y = self.n_bot + max(r.place[0] for r in column) + R.GATE_LICON_TO_DIFF + R.CONTACT // 2
        # M3 has no NMOS above it, so its pad sits just over its TIP strap and STR1 stays low
        self.str1_y = self.tip_y + VIA_REACH + R.METAL_SPACE + HALF

    def _add(self, layer, box, whole=False):
        (self.block.whole if whole else self.block.upper).append((layer, tuple(box)))

    def _neighbours(self, index):
        items = self.items
        left = items[index - 1] if index > 0 and isinstance(items[index - 1], Poly) else None
        right = items[index + 1] if index + 1 < len(items) and isinstance(items[index + 1], Poly) else None
        return left, right

    def draw(self):
        self._diffusion()
        self._gates()
        self._wiring()
        self._wells()
        self.upper, self.whole, self.labels = self.block.upper, self.block.whole, self.block.labels
        return self

    def _row_y(self, row):
        return self.n_bot if row == 0 else PMOS_Y

    def _diffusion(self):
        """Diffusion runs, contacts and straps of both rows; records each strap as (net, row, x)."""
        self.straps = []
        items = self.items
        for row in (0, 1):
            run = None
            for i, item in enumerate(items):
                if not isinstance(item, Region):
                    continue
                left, right = self._neighbours(i)
                if item.nets[row] is None:
                    continue
                w = item.widths[row]
                gl = left if left is not None and _in_row(left, row) and run is not None else None
                gr = right if right is not None and _in_row(right, row) and not item.split_after else None
                if gl is not None and gr is not None:
                    cx = snap((item.x1 + item.x2) / 2)
                elif gr is not None:
                    cx = gr.x - R.LICON_TO_GATE - R.CONTACT // 2
                else:
                    cx = gl.x + self.l + R.LICON_TO_GATE + R.CONTACT // 2
                if run is None:
                    start = cx - R.CONTACT // 2 - R.DIFF_OVER_LICON if gr is not None else item.x1
                    run = [start, w, item.lvt[row], []]
                temp = Row()
                _sd_contacts(temp, cx, w, item.nets[row])
                y0 = self._row_y(row)
                for layer, (a, b, c, d) in temp.shapes:
                    if layer == R.MET1:
                        b, d = self._strap(item.nets[row], row, b + y0, d + y0)
                        self._add(layer, (a, b, c, d))
                        mid = snap((b + d) / 2)
                        continue
                    self._add(layer, (a, b + y0, c, d + y0))
                self.straps.append((item.nets[row], row, cx, mid))
                if gr is None:
                    end = cx + R.CONTACT // 2 + R.DIFF_OVER_LICON
                    self._add(R.DIFF, (run[0], y0, end, y0 + w))
                    run = None
                else:
                    run[3].append(gr)

    def _strap(self, net, row, bottom, top):
        """A strap's met1 grown to m1.6 and, for a rail, over the rail's via."""
        if top - bottom < MIN_STRAP:
            grow = snap((MIN_STRAP - (top - bottom)) / 2 + 2)
            bottom, top = bottom - grow, top + grow
        rail = {("VSS", 0): self.n_bot + RAIL_Y, ("VDD", 1): PMOS_Y + RAIL_Y}.get((net, row))
        if rail is not None:
            bottom, top = min(bottom, rail - VIA_REACH), max(top, rail + VIA_REACH)
        return bottom, top

    def _gates(self):
        items, l = self.items, self.l
        lvt = {}
        for poly in self.polys:
            i = items.index(poly)
            left, right = items[i - 1], items[i + 1]
            bottom = self._poly_bottom(poly)
            if poly.tall:
                top = (self.str1_y if poly.gate == "STR1" else self.pad_y) + BAR_HALF
            elif poly.nmos:
                top = self.n_bot + max(left.place[0], right.place[0]) + R.ENDCAP
            else:
                top = PMOS_Y + max(left.place[1], right.place[1]) + R.ENDCAP
            self._add(R.POLY, (poly.x, bottom, poly.x + l, top))
            if poly.nmos and (left.lvt[0] or right.lvt[0]):
                lvt.setdefault(poly.gate, []).append(poly)
        for gate, polys in lvt.items():
            w = max(max(self.items[self.items.index(p) + k].place[0] for k in (-1, 1)) for p in polys)
            self._add(R.LVTN, (polys[0].x - R.LVT_OVER_GATE, self.n_bot - R.LVT_OVER_GATE,
                               polys[-1].x + l + R.LVT_OVER_GATE, self.n_bot + w + R.LVT_OVER_GATE))
        # LP bars and the twist
        lp = [p for p in self.polys if p.gate == "LP"]
        self.mid = snap((lp[0].x + lp[-1].x + l) / 2)
        half = max(TWIST_HALF + PAD_HALF, self.mid - lp[0].x)
        str2 = [p for p in self.polys if p.gate == "STR2"]
        if str2[0].x - (self.mid + half) < R.POLY_SPACE:
            raise ValueError("the LP bar stands too close to the STR2 polys")
        self._add(R.POLY, (self.mid - half, BAR_Y - BAR_HALF, self.mid + half, BAR_Y + BAR_HALF))
        xa, xb = self.mid - TWIST_HALF, self.mid + TWIST_HALF
        self.twist_x = (xa, xb)
        # the twist's pads run across the bar, since the other net's strip passes 0.4 um away
        self._contact(xa, BAR_Y, whole=True, along=False)
        self._contact(xb, -BAR_Y, whole=True, along=False)
        self._add(R.NPC, (xa - R.CONTACT // 2 - R.NPC_OVER_LICON, -BAR_Y - R.CONTACT // 2 - R.NPC_OVER_LICON,
                          xb + R.CONTACT // 2 + R.NPC_OVER_LICON, BAR_Y + R.CONTACT // 2 + R.NPC_OVER_LICON), whole=True)
        # LP: from its pad down across the axis to the lower half's LP line; LN the same, rotated
        thin = STRIP_WIDTH // 2
        self._add(R.MET1, (xa - thin, -LINE_Y - thin, xa + thin, BAR_Y + R.CONTACT // 2 + R.MET1_OVER_MCON_END), whole=True)
        self._add(R.MET1, (xb - thin, -BAR_Y - R.CONTACT // 2 - R.MET1_OVER_MCON_END, xb + thin, LINE_Y + thin), whole=True)
        # inverter gates on the LN line
        inv = [p for p in self.polys if p.gate == "LN"]
        cx = snap((inv[0].x + inv[-1].x + l) / 2)
        self.inv_x = cx
        self._bar(inv, cx, LINE_Y)
        # STR1 and STR2 pads above the NMOS row
        m3 = [p for p in self.polys if p.gate == "STR1"]
        self.str1_x = m3[0].x + l // 2 - TWIST_HALF
        self._bar(m3, self.str1_x, self.str1_y)
        self.str2_x = snap((str2[0].x + str2[-1].x + l) / 2)
        # the lower half's STR2 polys are driven through those that cross the axis, so its bar has no pad
        self._bar(str2, self.str2_x, self.pad_y, pad=self.half == "upper")

    def _poly_bottom(self, poly):
        # one STR2 poly crosses the axis into the lower half; the others end past their own rows, since
        # the bars over the NMOS rows join them
        if poly.gate == "STR2":
            if poly is [p for p in self.polys if p.gate == "STR2"][-1]:
                return 0
            return (PMOS_Y if poly.pmos else self.n_bot) - R.ENDCAP
        if poly.gate == "LP":
            return BAR_Y - BAR_HALF
        if poly.gate == "LN":
            return LINE_Y - BAR_HALF
        return PMOS_Y - R.ENDCAP

    def _bar(self, polys, cx, cy, pad=True):
        left = min(polys[0].x, cx - PAD_HALF)
        right = max(polys[-1].x + self.l, cx + PAD_HALF)
        self._add(R.POLY, (left, cy - BAR_HALF, right, cy + BAR_HALF))
        if not pad:
            return
        self._contact(cx, cy)
        c = R.CONTACT // 2 + R.NPC_OVER_LICON
        self._add(R.NPC, (cx - c, cy - c, cx + c, cy + c))

    def _contact(self, cx, cy, whole=False, along=True):
        """Gate contact with its met1 pad, lengthwise along the bar or across it."""
        c = R.CONTACT // 2
        self._add(R.LICON, (cx - c, cy - c, cx + c, cy + c), whole)
        # li1 runs along the bar, clear of the diffusion contacts above and below it
        self._add(R.LI, (cx - c - R.LI_OVER_LICON_END, cy - c, cx + c + R.LI_OVER_LICON_END, cy + c), whole)
        self._add(R.MCON, (cx - c, cy - c, cx + c, cy + c), whole)
        if along:
            self._add(R.MET1, (cx - MIN_STRAP // 2, cy - HALF, cx + MIN_STRAP // 2, cy + HALF), whole)
        else:
            self._add(R.MET1, (cx - HALF, cy - MIN_STRAP // 2, cx + HALF, cy + MIN_STRAP // 2), whole)

    def _via(self, x, y, whole=False):
        h = R.VIA_SIZE // 2
        self._add(R.VIA, (x - h, y - h, x + h, y + h), whole)

    def _wiring(self):
        straps = self.straps
        vdd_y = PMOS_Y + RAIL_Y
        vss_y = self.n_bot + RAIL_Y
        self.vdd_y, self.vss_y = vdd_y, vss_y
        by_net, mid = {}, {}
        for net, row, x, y in straps:
            by_net.setdefault(net, []).append((row, x))
            mid[(row, x)] = y
        # straps shared by both rows run straight across the gap, each from its middle
        # LN crosses at the minimum width, since it carries no via there; QP keeps the width of its pin
        gap_y = snap((self.p_top + self.n_bot) / 2)
        thin = STRIP_WIDTH // 2
        for net in ("LN", "QP"):
            w = thin if net == "LN" else HALF
            xs = {row: sorted(x for r, x in by_net.get(net, []) if r == row) for row in (0, 1)}
            for xn in xs[0]:
                xp = min(xs[1], key=lambda x: abs(x - xn))
                self._add(R.MET1, (xp - w, mid[(1, xp)], xp + w, gap_y + w))
                self._add(R.MET1, (xn - w, gap_y - w, xn + w, mid[(0, xn)]))
                box = (min(xn, xp) - w, gap_y - w, max(xn, xp) + w, gap_y + w)
                self._add(R.MET1, box)
                if net == "QP":
                    self.qp_box = box
        # LN line: the PMOS LN straps run down to it
        ln = [x for row, x in by_net["LN"] if row == 1]
        for x in ln:
            self._add(R.MET1, (x - thin, LINE_Y - thin, x + thin, mid[(1, x)]))
        xa, xb = self.twist_x
        self._add(R.MET1, (min(ln + [xa]) - HALF, LINE_Y - thin, max(ln + [self.inv_x]) + HALF, LINE_Y + thin))
        # TIP track in the gap
        tips = by_net["TIP"]
        for row, x in tips:
            if row == 0:
                self._add(R.MET1, (x - HALF, self.tip_y - VIA_REACH, x + HALF, mid[(row, x)]))
            else:
                self._add(R.MET1, (x - HALF, mid[(row, x)], x + HALF, self.tip_y + VIA_REACH))
            self._via(x, self.tip_y)
        self.tip_right = max(x for _, x in tips) + VIA_REACH
        # supply rails over the rows
        vdd = [x for row, x in by_net["VDD"] if row == 1]
        vss = [x for row, x in by_net["VSS"] if row == 0]
        for x in vdd:
            self._via(x, vdd_y)
        for x in vss:
            self._via(x, vss_y)
        self.vdd_left, self.vss_left = min(vdd) - VIA_REACH, min(vss) - VIA_REACH
        self.diff_right = max(r.x2 for r in self.regions if r.nets[1] is not None)
        self.diff_left = min(r.x1 for r in self.regions if r.nets[1] is not None)
        self.tap_x1 = self.diff_right + TAP_GAP
        self.tap_x2 = self.tap_x1 + R.TAP_WIDTH
        tap_c = (self.tap_x1 + self.tap_x2) // 2
        self._add(R.MET2, (self.vdd_left, vdd_y - HALF, tap_c + VIA_REACH, vdd_y + HALF))
        self._via(tap_c, vdd_y)
        # STR2 pad up to met2
        self.str2_box = (self.str2_x - VIA_REACH, self.pad_y - HALF, self.str2_x + VIA_REACH, self.pad_y + HALF)
        if self.half == "upper":
            self._via(self.str2_x, self.pad_y)
            self._add(R.MET2, self.str2_box)

    def _wells(self):
        imp, nw = R.IMPLANT_OVER_DIFF, R.NWELL_OVER_DIFF
        top = self.p_top
        # n+ tap column across the axis, with li1 and met1 over it. It stops short of the PMOS tops, so
        # that its nsdm keeps nsdm.1 to that of the NMOS rows.
        tap = self.p_top - TAP_SHORT
        x1, x2 = self.tap_x1, self.tap_x2
        for layer in (R.TAP, R.LI, R.MET1):
            self._add(layer, (x1, -tap, x2, tap), whole=True)
        c = R.CONTACT
        cx = (x1 + x2) // 2
        # licon.7 asks 0.12 um of tap past the contact lengthwise
        for y1, y2 in squares(-tap, tap, c, R.LICON_SPACE, 120):
            self._add(R.LICON, (cx - c // 2, y1, cx + c // 2, y2), whole=True)
        for y1, y2 in squares(-tap, tap, c, R.MCON_SPACE, 60):
            self._add(R.MCON, (cx - c // 2, y1, cx + c // 2, y2), whole=True)
        self._add(R.NSDM, (x1 - imp, -tap - imp, x2 + imp, tap + imp), whole=True)
        self._add(R.PSDM, (self.diff_left - imp, -top - imp, self.diff_right + imp, top + imp), whole=True)
        self.nwell = (self.diff_left - nw, -top - nw, x2 + nw, top + nw)
        self._add(R.NWELL, self.nwell, whole=True)
        n_left = min(r.x1 for r in self.regions if r.nets[0] is not None)
        n_right = max(r.x2 for r in self.regions if r.nets[0] is not None)
        self.n_box = (n_left - imp, self.n_bot - imp, n_right + imp, self.n_top + imp)
        self._add(R.NSDM, self.n_box)
        self.block.labels.append(("VDD", R.MET1_LABEL, R.MET1_PIN, (x1, -tap // 2, x2, tap // 2)))
