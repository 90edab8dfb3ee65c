from pathlib import Path

import klayout.db as kdb

from . import rules as R
from .mos import Finger, Pin, Row, build_row, regions, snap

CELL = "clockgen"
PORTS = ("CK", "STR1", "STR2", "VCLK", "VSS")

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

# devices outward from the well boundary, the same order in both rows, so that every net crosses it
# where its devices sit closest
ORDER = (("MN3", "MP3"), ("MN2", "MP2"), ("MN1", "MP1"), ("MN6", "MP6"), ("MN5", "MP5"), ("MN4", "MP4"))

HALF = R.MET1_WIDTH // 2
VIA_REACH = 160                 # via centre to the end of its metal (via.5a, m2.5)
LANE_EDGE = 300                 # diffusion edge to a lane's centre
NMOS_TO_RING = R.DIFF_SPACE + 30
PMOS_TO_RING = 500
WELL_GAP = R.IMPLANT_OVER_DIFF + 25     # p tap to the n-well edge
LOW_TRACK0 = -300               # highest track under the rows
GATE_CLEAR = 250                # top of the highest gate contact to the first gate track
RING_CLEAR = 300                # track centre to the ring's inner edge
RAILS = {"VSS": True, "VCLK": False}    # rail and whether it is the NMOS one


def _nm(um):
    return snap(um * 1000)


def _on_grid(name, device):
    """Finger width in nm, refused off the 5 nm grid rather than drawn as another device."""
    width = device.finger_w_um * 1000
    if abs(width - _nm(device.finger_w_um)) > 1e-6:
        raise ValueError(f"{name}: w {device.w_um:g} um in {device.nf} fingers gives fingers of {width:.6g} nm, "
                         f"off the {R.GRID} nm grid")
    if abs(device.l_um * 1000 - _nm(device.l_um)) > 1e-6:
        raise ValueError(f"{name}: l {device.l_um:g} um is off the {R.GRID} nm grid")
    return _nm(device.finger_w_um)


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


def _groups(devices, nmos):
    """Fingers of each device of one row, from the well boundary outward."""
    by_name = {d[0]: d for d in devices}
    names = [pair[0 if nmos else 1] for pair in ORDER]
    line = sorted((d[0] for d in devices if d[0].startswith("ML") and d[1] == nmos),
                  key=lambda name: -int(name[2:-1]))
    groups = []
    for name in names + line:
        _, _, drain, gate, source, w, l, nf = by_name[name]
        groups.append([Finger(name, gate, drain, source, w, l) for _ in range(nf)])
    return groups


def _start(fingers, nets):
    for first in nets:
        try:
            regions(fingers, first)
            return first
        except ValueError:
            continue
    return None


def _chain(groups):
    """Runs of fingers, neighbouring devices sharing diffusion where width and nets allow."""
    runs = []
    for fingers in groups:
        if runs and runs[-1][0][-1].w == fingers[0].w:
            joined = runs[-1][0] + fingers
            first = _start(joined, (runs[-1][1], _other(runs[-1][0][0], runs[-1][1])))
            if first is not None:
                runs[-1] = (joined, first)
                continue
        first = _start(fingers, (fingers[0].source, fingers[0].drain))
        if first is None:
            raise ValueError(f"fingers of {fingers[0].device} cannot share diffusion")
        runs.append((fingers, first))
    return runs


def _other(finger, net):
    return finger.source if net == finger.drain else finger.drain


def _row(runs, nmos):
    """Runs side by side, each drawn on its own so that its gate pads sit just above its own diffusion."""
    row = Row(nmos=nmos)
    row.floors = []            # top of the gate contacts of each pin's run
    x = 0
    for run in runs:
        part = build_row([run], nmos=nmos)
        row.shapes += [(layer, (x1 + x, y1, x2 + x, y2)) for layer, (x1, y1, x2, y2) in part.shapes]
        for p in part.pins:
            row.pins.append(Pin(p.x + x, p.net, p.y, p.kind))
            row.floors.append(part.gate_top)
        x += part.width + R.DIFF_SPACE + 60
    row.width = x - R.DIFF_SPACE - 60
    return row


def _pack(want, order, floor=None, pitch=R.TRACK_PITCH):
    """Track index of each net by first fit in order, counting from 0, at or above floor[net]."""
    spans, out = {}, {}
    for net in order:
        lo, hi = min(want[net]) - VIA_REACH, max(want[net]) + VIA_REACH
        t = floor[net] if floor else 0
        while not all(hi + R.METAL_SPACE <= a or lo >= b + R.METAL_SPACE for a, b in spans.get(t, [])):
            t += 1
        spans.setdefault(t, []).append((lo, hi))
        out[net] = t
    return out


def _squares(lo, hi, size, space, margin):
    room = hi - lo - 2 * margin
    n = max(1, (room + space) // (size + space))
    span = n * size + (n - 1) * space
    a = snap(lo + margin + (room - span) / 2)
    return [(a + i * (size + space), a + i * (size + space) + size) for i in range(n)]


class Layout:
    """The drawn clock drivers, every shape in nm, the NMOS row left of the PMOS row."""

    def __init__(self, point):
        devices = transistors(point)
        # mirrored order: the NMOS row ends at the boundary, the PMOS row starts there
        n_groups = list(reversed(_groups(devices, True)))
        self.nrow = _row(_chain(n_groups), True)
        self.prow = _row(_chain(_groups(devices, False)), False)
        self.shapes = []
        self.labels = []
        self._pins()
        self._place_x()
        self._route()
        self._rings()
        self._label()

    def _pins(self):
        sd, gate = {}, {}
        self.floor = {}
        for row, key in ((self.nrow, "n"), (self.prow, "p")):
            for p, top in zip(row.pins, row.floors):
                table = sd if p.kind == "sd" else gate
                table.setdefault(p.net, []).append((key, p))
                if p.kind == "gate":
                    self.floor[p.net] = max(self.floor.get(p.net, 0), top + GATE_CLEAR)
        self.sd_pins, self.gate_pins = sd, gate
        # nets that join the channel under the rows to the one above them
        self.lane_nets = [n for n in ("STR2", "S1B", "STR1", "S2B", "DP") if n in sd and n in gate]
        self.lane_nets += sorted((n for n in sd if n in gate and n not in self.lane_nets),
                                 key=lambda n: int(n[1:]))

    def _place_x(self):
        w = R.TAP_WIDTH
        self.p_left = 0
        self.x_n = w + NMOS_TO_RING
        lane0 = self.x_n + self.nrow.width + LANE_EDGE
        self.lane_x = {n: lane0 + i * R.LANE_PITCH for i, n in enumerate(self.lane_nets)}
        last = lane0 + (len(self.lane_nets) - 1) * R.LANE_PITCH
        self.p_right = last + HALF + R.METAL_SPACE + 30          # inner edge of the right side
        self.nwell_left = self.p_right + w + WELL_GAP
        self.n_left = self.nwell_left + R.NWELL_OVER_DIFF         # outer edge
        self.x_p = self.n_left + w + PMOS_TO_RING
        self.n_right = self.x_p + self.prow.width + PMOS_TO_RING  # inner edge of the right side
        self.nwell_right = self.n_right + w + R.NWELL_OVER_DIFF

    def _x(self, key, p):
        return (self.x_n if key == "n" else self.x_p) + p.x

    def _route(self):
        # x extent of each net's track, under the rows and above them
        low, high = {}, {}
        for net, pins in self.sd_pins.items():
            if net not in RAILS:
                low[net] = {self._x(k, p) for k, p in pins}
        for net, pins in self.gate_pins.items():
            high[net] = {self._x(k, p) for k, p in pins}
        for net, x in self.lane_x.items():
            low[net].add(x)
            high[net].add(x)
        # a net of one strap, a series node inside its diffusion, needs no track
        low = {n: xs for n, xs in low.items() if len(xs) > 1}

        # the outputs take the lowest tracks, where the top cell leaves downwards, the shorter one lowest
        # so that the other still has room to leave past its ends
        outputs = sorted((n for n in ("STR1", "STR2") if n in low), key=lambda n: max(low[n]) - min(low[n]))
        order = outputs + sorted(n for n in low if n not in outputs)
        index = _pack(low, order)
        count = max(index.values()) + 1
        self.low_y = {n: LOW_TRACK0 - (count - 1 - t) * R.TRACK_PITCH for n, t in index.items()}
        # each gate track just clears the gate contacts of its own pins
        base = min(self.floor.values())
        steps = {n: -(-(self.floor[n] - base) // R.TRACK_PITCH) for n in high}
        gorder = [n for n in ("CK", "STR2", "S1B", "STR1", "S2B", "DP") if n in high]
        gorder += sorted(n for n in high if n not in gorder)
        self.high_y = {n: base + t * R.TRACK_PITCH for n, t in _pack(high, gorder, steps).items()}

        # ring inner edges, shared by both rings
        self.y_bottom = min(self.low_y.values()) - RING_CLEAR
        self.y_top = max(self.high_y.values()) + RING_CLEAR

        # rows
        for row, dx in ((self.nrow, self.x_n), (self.prow, self.x_p)):
            for layer, (x1, y1, x2, y2) in row.shapes:
                self.shapes.append((layer, (x1 + dx, y1, x2 + dx, y2)))

        # tracks
        self.tracks = {}
        for side, table, want in (("low", self.low_y, low), ("high", self.high_y, high)):
            for net, y in table.items():
                box = (min(want[net]) - VIA_REACH, y - HALF, max(want[net]) + VIA_REACH, y + HALF)
                self.shapes.append((R.MET2, box))
                self.tracks[(net, side)] = box

        # straps down to their tracks or onto the rail's ring side, pads up to theirs
        for net, pins in self.sd_pins.items():
            for key, p in pins:
                x = self._x(key, p)
                if net in RAILS:
                    self.shapes.append((R.MET1, (x - HALF, self.y_bottom - 10, x + HALF, p.y)))
                elif net in self.low_y:
                    y = self.low_y[net]
                    self.shapes.append((R.MET1, (x - HALF, y - VIA_REACH, x + HALF, p.y)))
                    self._via(x, y)
        for net, pins in self.gate_pins.items():
            y = self.high_y[net]
            for key, p in pins:
                x = self._x(key, p)
                self.shapes.append((R.MET1, (x - HALF, p.y, x + HALF, y + VIA_REACH)))
                self._via(x, y)

        # lanes, each from its net's lower track to its upper one
        for net, x in self.lane_x.items():
            y1, y2 = self.low_y[net], self.high_y[net]
            self.shapes.append((R.MET1, (x - HALF, y1 - VIA_REACH, x + HALF, y2 + VIA_REACH)))
            self._via(x, y1)
            self._via(x, y2)

    def _via(self, x, y):
        h = R.VIA_SIZE // 2
        self.shapes.append((R.VIA, (x - h, y - h, x + h, y + h)))

    def _rings(self):
        w, imp = R.TAP_WIDTH, R.IMPLANT_OVER_DIFF
        yb, yt = self.y_bottom - w, self.y_top + w
        self.p_ring = (self.p_left, yb, self.p_right + w, yt)
        self.n_ring = (self.n_left, yb, self.n_right + w, yt)
        self.implants = []
        for (x1, y1, x2, y2), frame, inner in ((self.p_ring, R.PSDM, R.NSDM), (self.n_ring, R.NSDM, R.PSDM)):
            self._ring(x1, y1, x2, y2)
            outer = kdb.Region(kdb.Box(x1 - imp, y1 - imp, x2 + imp, y2 + imp))
            hole = kdb.Box(x1 + w + imp, y1 + w + imp, x2 - w - imp, y2 - w - imp)
            self.implants.append((frame, outer - kdb.Region(hole)))
            self.implants.append((inner, kdb.Region(hole)))
        # the n ring's implant reaches over to the p ring's, leaving no gap below nsdm.1
        gap = (self.p_ring[2] + imp, yb - imp, self.n_left - imp, yt + imp)
        self.implants.append((R.NSDM, kdb.Region(kdb.Box(*gap))))
        nw = R.NWELL_OVER_DIFF
        self.shapes.append((R.NWELL, (self.nwell_left, yb - nw, self.nwell_right, yt + nw)))
        self.bbox = (self.p_left - imp, yb - nw, self.nwell_right, yt + nw)

    def _ring(self, x1, y1, x2, y2):
        w, c = R.TAP_WIDTH, R.CONTACT
        for box in ((x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2), (x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2)):
            for layer in (R.TAP, R.LI, R.MET1):
                self.shapes.append((layer, box))
        for xa in (x1, x2 - w):
            cx = xa + w // 2
            for a, b in _squares(y1, y2, c, R.LICON_SPACE, 120):
                self.shapes.append((R.LICON, (cx - c // 2, a, cx + c // 2, b)))
            for a, b in _squares(y1, y2, c, R.MCON_SPACE, 60):
                self.shapes.append((R.MCON, (cx - c // 2, a, cx + c // 2, b)))
        for ya in (y1, y2 - w):
            cy = ya + w // 2
            for a, b in _squares(x1 + w, x2 - w, c, R.LICON_SPACE, R.LICON_SPACE):
                self.shapes.append((R.LICON, (a, cy - c // 2, b, cy + c // 2)))
            for a, b in _squares(x1 + w, x2 - w, c, R.MCON_SPACE, R.MCON_SPACE):
                self.shapes.append((R.MCON, (a, cy - c // 2, b, cy + c // 2)))

    def _label(self):
        # the outputs are labelled on their lower tracks, where the top cell joins them
        for net, side in (("CK", "high"), ("STR1", "low"), ("STR2", "low")):
            if (net, side) not in self.tracks:
                raise ValueError(f"clock drivers: {net} has no track to carry its port")
            self.labels.append((net, R.MET2_LABEL, R.MET2_PIN, self.tracks[(net, side)]))
        w = R.TAP_WIDTH
        mid = (self.p_ring[1] + self.p_ring[3]) // 2
        half = (self.p_ring[3] - self.p_ring[1]) // 4
        self.labels.append(("VSS", R.MET1_LABEL, R.MET1_PIN, (self.p_left, mid - half, self.p_left + w, mid + half)))
        x = self.n_ring[2] - w
        self.labels.append(("VCLK", R.MET1_LABEL, R.MET1_PIN, (x, mid - half, x + w, mid + half)))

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


def floorplan(point):
    """Width, height and area of the cell for a design point, without writing a file."""
    return Layout(point).figures()


def build(point, gds_path):
    """Writes the clock drivers' GDS (cell 'clockgen', dbu 0.001 um); returns its figures."""
    lay = Layout(point)
    lay.write(gds_path)
    return lay.figures()
