import math
from pathlib import Path

import klayout.db as kdb

from . import rules as R
from .mos import snap

TOP = "comparator_top"
CLOCK = "clockgen"
PORTS = ("INP", "INN", "CK", "CALP", "CALN", "QP", "QN", "STR1", "STR2", "VDD", "VCLK", "VSS")
OUTPUTS = ("STR1", "STR2")
# label layer, its pin layer and the metal under both
LABELS = ((R.MET2_LABEL, R.MET2_PIN, R.MET2), (R.MET1_LABEL, R.MET1_PIN, R.MET1))

HALF = R.MET2_WIDTH // 2
MIN_GAP = 400               # between the two cells' outlines: implants (0.38 um) and every lower layer
NWELL_SPACE = 1270          # nwell.2a: the comparator's VDD well and the clock drivers' VCLK well
BRIDGE_MAX = 2000           # width of the VSS bridge
DX_STEP = 50
VIA_REACH = R.VIA_SIZE // 2 + R.VIA_END


class Cell:
    """One placed subcell as read back from its GDS: outline, metal and labelled pins, in nm."""

    def __init__(self, layout, name):
        cell = layout.cell(name)
        if cell is None:
            raise ValueError(f"{name}: no such cell in the GDS read")
        self.name = name
        self.cell = cell
        self.box = cell.bbox()
        self.layers = {layer: self._region(layout, layer)
                       for layer in (R.TAP, R.LICON, R.LI, R.MCON, R.MET1, R.MET2, R.NWELL)}
        self.pins = {}
        for label, pin, metal in LABELS:
            boxes = [s.box for s in self._shapes(layout, pin) if s.is_box()]
            for shape in self._shapes(layout, label):
                if not shape.is_text():
                    continue
                at = shape.text.trans.disp
                inside = [b for b in boxes if b.contains(at)]
                if not inside:
                    raise ValueError(f"{name}: label {shape.text.string} has no pin box under it")
                self.pins[shape.text.string] = (metal, label, pin, inside[0])

    def _shapes(self, layout, layer):
        index = layout.find_layer(*layer)
        return [] if index is None else list(self.cell.shapes(index).each())

    def _region(self, layout, layer):
        index = layout.find_layer(*layer)
        return kdb.Region() if index is None else kdb.Region(self.cell.begin_shapes_rec(index)).merged()

    def pin(self, net):
        if net not in self.pins:
            raise ValueError(f"{self.name}: no pin labelled {net}")
        return self.pins[net]

    def net_metal(self, net):
        metal, _, _, box = self.pin(net)
        return self.layers[metal].interacting(kdb.Region(box))

    def exits(self, net, upward):
        """x intervals where a met2 strap can leave the net's pin box straight to the cell's edge."""
        metal, _, _, box = self.pin(net)
        if metal == R.MET2:
            lo, hi = box.left + HALF, box.right - HALF
            others = self.layers[R.MET2].not_interacting(kdb.Region(box))
        else:
            # a met1 pin takes the strap through a via, which needs via.5a at the pin's ends
            lo, hi = box.left + VIA_REACH, box.right - VIA_REACH
            others = self.layers[R.MET2]
        if hi < lo:
            return []
        y1, y2 = (box.bottom, self.box.top) if upward else (self.box.bottom, box.top)
        near = others & kdb.Region(kdb.Box(box.left - 1000, y1 - R.METAL_SPACE, box.right + 1000, y2 + R.METAL_SPACE))
        blocked = [(b.left - R.METAL_SPACE - HALF, b.right + R.METAL_SPACE + HALF) for b in (p.bbox() for p in near.each())]
        return _minus([(snap(lo + 2), snap(hi - 2))], blocked)


def _minus(intervals, blocked):
    """Closed intervals less the open intervals in blocked."""
    out = intervals
    for a, b in blocked:
        nxt = []
        for lo, hi in out:
            if b <= lo or a >= hi:
                nxt.append((lo, hi))
                continue
            if a >= lo:
                nxt.append((lo, a))
            if b <= hi:
                nxt.append((b, hi))
        out = [(lo, hi) for lo, hi in nxt if hi >= lo]
    return out


def _shifts(upper, lower):
    """Shifts d that bring a point of lower + d into upper, as intervals."""
    return [(a1 - b2, a2 - b1) for a1, a2 in upper for b1, b2 in lower]


def _meet(first, second):
    out = []
    for a1, a2 in first:
        for b1, b2 in second:
            lo, hi = max(a1, b1), min(a2, b2)
            if lo <= hi:
                out.append((lo, hi))
    return out


def _boxes(region):
    return [p.bbox() for p in region.each()]


class Top:
    def __init__(self, point, gds_dir):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        gds_dir = Path(gds_dir)
        for name in (point.cell, CLOCK):
            path = gds_dir / f"{name}.gds"
            if not path.is_file():
                raise ValueError(f"{path}: no layout there to place in {TOP}")
            self.layout.read(str(path))
        self.comp = Cell(self.layout, point.cell)
        self.clock = Cell(self.layout, CLOCK)
        self._place()
        self._bridge()

    def _place(self):
        """Clock drivers above the comparator, shifted so that STR1 and STR2 drop straight onto its pins
        where they can. A strap that cannot drop straight jogs sideways in met2 between the cells."""
        up = {net: self.comp.exits(net, True) for net in OUTPUTS}
        down = {net: self.clock.exits(net, False) for net in OUTPUTS}
        for net in OUTPUTS:
            if not up[net]:
                raise ValueError(f"{self.comp.name}: every way up from its {net} pin is blocked in met2")
            if not down[net]:
                raise ValueError(f"{CLOCK}: every way down from its {net} pin is blocked in met2")
        shifts = set()
        for net in OUTPUTS:
            for lo, hi in _shifts(up[net], down[net]):
                shifts.update(range(snap(lo + 2), int(hi) + 1, DX_STEP))
        best = None
        for dx in sorted(shifts):
            drops = self._drops(dx, up, down)
            if drops is None:
                continue
            jog = sum(abs(a - b) for a, b in drops.values())
            dy, fill = self._stack(dx)
            box = self.comp.box + self.clock.box.moved(dx, dy)
            key = (jog, box.width() * box.height(), abs(dx + self.clock.box.left - self.comp.box.left))
            if best is None or key < best[0]:
                best = (key, dx, dy, fill, drops)
        if best is None:
            raise ValueError(f"no shift of {CLOCK} keeps the STR1 and STR2 straps to the "
                             f"{self.comp.name}'s pins apart in met2")
        _, self.dx, self.dy, self.fill, self.drops = best
        self.gap = self.clock.box.bottom + self.dy - self.comp.box.top
        self.move = kdb.Trans(kdb.Vector(self.dx, self.dy))

    def _drops(self, dx, up, down):
        """(x at the comparator, x at the clock drivers) of each strap for one shift, or None. The two
        straps, jogs included, stay a track pitch apart."""
        options = {}
        for net in OUTPUTS:
            low = [(a + dx, b + dx) for a, b in down[net]]
            room = _meet(up[net], low)
            if room:
                spots = {snap(x) for lo, hi in room for x in (lo + 2, (lo + hi) / 2, hi - 2) if lo + 2 <= snap(x) <= hi}
                options[net] = [(x, x) for x in sorted(spots)]
                continue
            ends = []
            for a1, a2 in up[net]:
                for b1, b2 in low:
                    ends.append((a2, b1) if a2 < b1 else (a1, b2))
            options[net] = [min(ends, key=lambda pair: abs(pair[0] - pair[1]))]
        best = None
        for first in options["STR1"]:
            for second in options["STR2"]:
                (a1, a2), (b1, b2) = sorted(first), sorted(second)
                if b1 - a2 < R.TRACK_PITCH and a1 - b2 < R.TRACK_PITCH:
                    continue
                key = (abs(first[0] - first[1]) + abs(second[0] - second[1]), abs(first[1] - second[1]))
                if best is None or key < best[0]:
                    best = (key, {"STR1": first, "STR2": second})
        return None if best is None else best[1]

    def _stack(self, dx):
        """Shift dy of the clock drivers and the VSS fill between the cells, or None. Where the
        comparator's top edge is a VSS tap strip under the whole clock rail, the rail stands on it and
        the fill joins the two; the rail's contacts keep licon.2 and ct.2 to the strip's."""
        wells = self._gap(dx, -10 ** 7)
        rail = self._rail(dx)
        if rail is not None:
            y, left, right, contacts = rail
            dy = max([y - self.clock_rail.bottom] + contacts)
            if self.clock.box.bottom + dy - self.comp.box.top >= wells:
                return dy, kdb.Box(left, y, right, dy + self.clock_rail.bottom)
        return self.comp.box.top + self._gap(dx, MIN_GAP) - self.clock.box.bottom, None

    def _rail(self, dx):
        """(top, left, right, contact shifts) of the comparator's VSS strip under the clock rail, or
        None when tap, li and met1 of the strip do not reach the whole rail."""
        high = self.clock.net_metal("VSS")
        bottom = min(b.bottom for b in _boxes(high))
        rails = [b for b in _boxes(high) if b.bottom == bottom]
        self.clock_rail = max(rails, key=lambda b: b.width())
        left, right = self.clock_rail.left + dx, self.clock_rail.right + dx
        low = self.comp.net_metal("VSS")
        y = max(b.top for b in _boxes(low))
        edge = kdb.Region(kdb.Box(left, y - 1, right, y))
        for layer in (R.TAP, R.LI, R.MET1):
            if not (edge - self.comp.layers[layer]).is_empty():
                return None
        contacts = []
        for layer, space in ((R.LICON, R.LICON_SPACE), (R.MCON, R.MCON_SPACE)):
            window = kdb.Box(left - space, y - 1000, right + space, y)
            below = [b.top for b in _boxes(self.comp.layers[layer] & kdb.Region(window))]
            above = [b.bottom for b in _boxes(self.clock.layers[layer])]
            if below and above:
                contacts.append(max(below) + space - min(above))
        return y, left, right, [snap(c + 4) for c in contacts]

    def _gap(self, dx, least):
        """Space between the outlines: at least least, and the two wells nwell.2a apart."""
        need = least
        below = self.comp.box.top
        above = self.clock.box.bottom
        for c in _boxes(self.comp.layers[R.NWELL]):
            for g in _boxes(self.clock.layers[R.NWELL]):
                h = max(0, g.left + dx - c.right, c.left - g.right - dx)
                if h >= NWELL_SPACE:
                    continue
                v = math.ceil(math.sqrt(NWELL_SPACE ** 2 - h ** 2))
                need = max(need, v - (below - c.top) - (g.bottom - above))
        return snap(need + 4)

    def _bridge(self):
        """A met1 bridge from the comparator's VSS ring up to that of the clock drivers."""
        if self.fill is not None:
            self.bridge = None
            return
        low = self.comp.net_metal("VSS")
        high = self.clock.net_metal("VSS").transformed(self.move)
        y1 = max(b.top for b in _boxes(low))
        y2 = min(b.bottom for b in _boxes(high))
        if y2 <= y1:
            raise ValueError("the VSS rings of the two cells overlap")

        def edge(region, y):
            return [(b.left, b.right) for b in _boxes(region & kdb.Region(kdb.Box(-10 ** 8, y - 1, 10 ** 8, y + 1)))]

        room = _meet(edge(low, y1), edge(high, y2))
        others = (self.comp.layers[R.MET1] - low) + (self.clock.layers[R.MET1].transformed(self.move) - high)
        near = others & kdb.Region(kdb.Box(-10 ** 8, y1 - R.METAL_SPACE, 10 ** 8, y2 + R.METAL_SPACE))
        blocked = [(b.left - R.METAL_SPACE, b.right + R.METAL_SPACE) for b in _boxes(near)]
        # the bridge keeps clear of the drops, whose capacitance to VSS the clock drivers would pay
        blocked += [(min(xs) - HALF - R.METAL_SPACE, max(xs) + HALF + R.METAL_SPACE) for xs in self.drops.values()]
        room = _minus(room, blocked)
        if not room:
            raise ValueError("no room for a VSS bridge between the two cells' rings")
        lo, hi = max(room, key=lambda r: r[1] - r[0])
        if hi - lo < R.MET1_WIDTH:
            raise ValueError("no room for a VSS bridge between the two cells' rings")
        mid = snap((lo + hi) / 2)
        half = snap(min(hi - lo, BRIDGE_MAX) / 2 - 2)
        self.bridge = kdb.Box(mid - half, y1 - 10, mid + half, y2 + 10)

    def write(self, out_path):
        top = self.layout.create_cell(TOP)
        top.insert(kdb.CellInstArray(self.comp.cell.cell_index(), kdb.Trans()))
        top.insert(kdb.CellInstArray(self.clock.cell.cell_index(), self.move))
        layer = self.layout.layer
        if self.bridge is not None:
            top.shapes(layer(*R.MET1)).insert(self.bridge)
        if self.fill is not None:
            for fill in (R.TAP, R.LI, R.MET1):
                top.shapes(layer(*fill)).insert(self.fill)
            grow = R.IMPLANT_OVER_DIFF
            top.shapes(layer(*R.PSDM)).insert(self.fill.enlarged(grow, 0))
        pins = {}
        for net in OUTPUTS:
            low, high_x = self.drops[net]
            bottom = self.comp.pin(net)[3].bottom
            metal, _, _, high = self.clock.pin(net)
            high = high.moved(self.dx, self.dy)
            end = high.top
            if metal == R.MET1:
                y = high.center().y
                end = y + VIA_REACH
                half = R.VIA_SIZE // 2
                top.shapes(layer(*R.VIA)).insert(kdb.Box(high_x - half, y - half, high_x + half, y + half))
            if low == high_x:
                top.shapes(layer(*R.MET2)).insert(kdb.Box(low - HALF, bottom, low + HALF, end))
                seam = sorted((self.comp.box.top, self.clock.box.bottom + self.dy))
                label = kdb.Box(low - HALF, seam[0], low + HALF, seam[1])
            else:
                # a jog runs in the gap, or with no gap just above the clock rail, off the VSS metal
                if self.fill is None:
                    y = self.comp.box.top + snap(self.gap / 2)
                else:
                    y = self.dy + self.clock_rail.top + R.METAL_SPACE + HALF
                label = kdb.Box(min(low, high_x) - HALF, y - HALF, max(low, high_x) + HALF, y + HALF)
                for box in (kdb.Box(low - HALF, bottom, low + HALF, y + HALF), label,
                            kdb.Box(high_x - HALF, y - HALF, high_x + HALF, end)):
                    top.shapes(layer(*R.MET2)).insert(box)
            pins[net] = (R.MET2_LABEL, R.MET2_PIN, label)
        for net, (_, label, pin, box) in self.comp.pins.items():
            if net in PORTS and net not in pins:
                pins[net] = (label, pin, box)
        for net, (_, label, pin, box) in self.clock.pins.items():
            if net in PORTS and net not in pins:
                pins[net] = (label, pin, box.moved(self.dx, self.dy))
        missing = [net for net in PORTS if net not in pins]
        if missing:
            raise ValueError(f"{TOP}: no pin found for {', '.join(missing)}")
        for net in PORTS:
            label, pin, box = pins[net]
            top.shapes(layer(*pin)).insert(box)
            top.shapes(layer(*label)).insert(kdb.Text(net, kdb.Trans(box.center() - kdb.Point())))
        Path(out_path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(out_path))
        box = top.bbox()
        width, height = box.width() / 1000, box.height() / 1000
        return {"width_um": width, "height_um": height, "area_um2": round(width * height, 4),
                "clockgen_at_um": (self.dx / 1000, self.dy / 1000), "gap_um": self.gap / 1000,
                "drops_um": {net: (a / 1000, b / 1000) for net, (a, b) in self.drops.items()}}


def build(point, gds_dir, out_path):
    """Writes the top cell with the comparator and its clock drivers; returns its figures."""
    return Top(point, gds_dir).write(out_path)
