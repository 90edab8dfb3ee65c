from dataclasses import dataclass, field

from . import rules as R


@dataclass(frozen=True)
class Finger:
    device: str        # schematic device name, or 'dummy'
    gate: str
    drain: str
    source: str
    w: int             # finger width, nm
    l: int             # gate length, nm
    lvt: bool = False


@dataclass
class Pin:
    x: int             # centre of the met1 strap or pad
    net: str
    y: int             # where the met1 starts: top of a strap (it runs down) or bottom of a pad (it runs up)
    kind: str          # 'sd' or 'gate'


@dataclass
class Row:
    width: int = 0
    wmax: int = 0
    gate_top: int = 0              # top of the highest gate-pad licon, local y
    nmos: bool = True
    shapes: list = field(default_factory=list)     # (layer, (x1, y1, x2, y2))
    pins: list = field(default_factory=list)
    fingers: list = field(default_factory=list)    # (x_left, Finger)
    lvt: list = field(default_factory=list)        # lvtn boxes over the gates of LVT runs
    ties: list = field(default_factory=list)       # li1 bar of each tied dummy: (x1, y1, x2, y2)


def snap(v):
    return int(round(v / R.GRID)) * R.GRID


def regions(fingers, start):
    """Nets of the diffusion regions of a run of fingers that share diffusion, left to right."""
    nets = [start]
    for f in fingers:
        here = nets[-1]
        if here == f.drain:
            nets.append(f.source)
        elif here == f.source:
            nets.append(f.drain)
        else:
            raise ValueError(f"finger of {f.device} cannot share diffusion on net {here}")
    return nets


def _column(lo, hi, size, space, margin_lo, margin_hi):
    """Centred squares of one size between lo and hi, at least one."""
    room = hi - lo - margin_lo - margin_hi
    n = max(1, (room + space) // (size + space))
    span = n * size + (n - 1) * space
    y0 = snap(lo + margin_lo + (room - span) / 2)
    return [(y0 + i * (size + space), y0 + i * (size + space) + size) for i in range(n)]


def _levels(segments):
    """Gate level of each (net, first, last) segment: segments closer than one finger share no level."""
    order = sorted(range(len(segments)), key=lambda i: segments[i][1] - segments[i][2])
    level = {}
    for i in order:
        _, a, b = segments[i]
        k = 0
        while any(level.get(j) == k and not (segments[j][1] > b + 1 or segments[j][2] < a - 1)
                  for j in level):
            k += 1
        level[i] = k
    return [level[i] for i in range(len(segments))]


def build_row(runs, nmos=True, run_gap=R.DIFF_SPACE + 60, straddle=False, gate_floor=0, style=None):
    """A row of runs, each (fingers, start_net) on one continuous diffusion, in local nm. style(net) gives
    each region's strap: 'metal' (li1 and met1), 'li' (li1 only) or 'tie' (li1 only, no pin)."""
    # local y runs from 0, where the straps leave downwards, to the finger width, with the gate pads above
    row = Row(nmos=nmos)
    wmax = max(f.w for fingers, _ in runs for f in fingers)
    row.wmax = wmax
    x = 0
    poly_x = []          # (x_left, finger) in row order
    outer = {}           # index in poly_x of an end dummy: x of its outer contact column
    for fingers, start in runs:
        if len({f.w for f in fingers}) != 1:
            raise ValueError("one diffusion run holds fingers of one width")
        if len({f.lvt for f in fingers}) != 1:
            raise ValueError("one diffusion run holds fingers of one flavour")
        w = fingers[0].w
        nets = regions(fingers, start)
        x0 = x
        # source/drain regions and fingers
        for i, net in enumerate(nets):
            end_left = i == 0
            end_right = i == len(nets) - 1
            width = R.END_WIDTH if (end_left or end_right) else R.SD_WIDTH
            if end_left and end_right:
                raise ValueError("a run needs at least one finger")
            # licon column LICON_TO_GATE from the gate
            if end_left:
                cx = x + width - R.LICON_TO_GATE - R.CONTACT // 2
            else:
                cx = x + R.LICON_TO_GATE + R.CONTACT // 2
            _sd_contacts(row, cx, w, net, straddle, style(net) if style else "metal")
            if end_left and fingers[0].device == "dummy":
                outer.setdefault(len(poly_x), []).append((cx, w))
            if end_right and fingers[-1].device == "dummy":
                outer.setdefault(len(poly_x) - 1, []).append((cx, w))
            x += width
            if not end_right:
                f = fingers[i]
                poly_x.append((x, f))
                row.fingers.append((x, f))
                x += f.l
        row.shapes.append((R.DIFF, (x0, 0, x, w)))
        if fingers[0].lvt:
            # lvtn.4b around the gates; the end regions are wide enough to hold it
            first, last = poly_x[-len(fingers)][0], poly_x[-1][0] + fingers[-1].l
            row.lvt.append((first - R.LVT_OVER_GATE, -R.LVT_OVER_GATE, last + R.LVT_OVER_GATE, w + R.LVT_OVER_GATE))
        x += run_gap
    row.width = x - run_gap
    _gates(row, poly_x, wmax, outer, gate_floor)
    return row


def squares(lo, hi, size, space, margin):
    """Centred squares of one size between lo and hi with the same margin at both ends, at least one."""
    return _column(lo, hi, size, space, margin, margin)


def _axis_column(top, size, space):
    """Squares centred on the axis and up from it; the mirror completes the first."""
    out, c = [], 0
    while c + size // 2 <= top or not out:
        out.append((c - size // 2, c + size // 2))
        c += size + space
    return out


def _sd_contacts(row, cx, w, net, straddle=False, style="metal"):
    x1, x2 = cx - R.CONTACT // 2, cx + R.CONTACT // 2
    if straddle and style != "metal":
        licons = _axis_column(w - R.DIFF_OVER_LICON, R.CONTACT, R.LICON_SPACE)
        for y1, y2 in licons:
            row.shapes.append((R.LICON, (x1, y1, x2, y2)))
        top = licons[-1][1] + R.LI_OVER_LICON_END
        row.shapes.append((R.LI, (x1, 0, x2, top)))
        if style == "li":
            row.pins.append(Pin(cx, net, top, "sd"))
        return
    if straddle:
        # upper half of a device drawn across the mirror axis: contacts centred on the axis, straps reaching it
        licons = _axis_column(w - R.DIFF_OVER_LICON, R.CONTACT, R.LICON_SPACE)
        li_hi = licons[-1][1] + R.LI_OVER_LICON_END
        for y1, y2 in licons:
            row.shapes.append((R.LICON, (x1, y1, x2, y2)))
        row.shapes.append((R.LI, (x1, 0, x2, li_hi)))
        mcons = _axis_column(min(li_hi, w - 20), R.CONTACT, R.MCON_SPACE)
        for y1, y2 in mcons:
            row.shapes.append((R.MCON, (x1, y1, x2, y2)))
        top = mcons[-1][1] + R.MET1_OVER_MCON_END
        row.shapes.append((R.MET1, (cx - R.MET1_WIDTH // 2, 0, cx + R.MET1_WIDTH // 2, top)))
        row.pins.append(Pin(cx, net, top, "sd"))
        return
    licons = _column(0, w, R.CONTACT, R.LICON_SPACE, R.DIFF_OVER_LICON, R.DIFF_OVER_LICON)
    for y1, y2 in licons:
        row.shapes.append((R.LICON, (x1, y1, x2, y2)))
    li_lo, li_hi = licons[0][0] - R.LI_OVER_LICON_END, licons[-1][1] + R.LI_OVER_LICON_END
    row.shapes.append((R.LI, (x1, li_lo, x2, li_hi)))
    if style != "metal":
        if style == "li":
            row.pins.append(Pin(cx, net, li_hi, "sd"))
        return
    # mcons stop 20 nm under the diffusion edge so the strap clears the gate pads' met1
    mcons = _column(li_lo, min(li_hi, w - 20), R.CONTACT, R.MCON_SPACE, 0, 0)
    for y1, y2 in mcons:
        row.shapes.append((R.MCON, (x1, y1, x2, y2)))
    top = mcons[-1][1] + R.MET1_OVER_MCON_END
    bottom = mcons[0][0] - R.MET1_OVER_MCON_END
    row.shapes.append((R.MET1, (cx - R.MET1_WIDTH // 2, bottom, cx + R.MET1_WIDTH // 2, top)))
    row.pins.append(Pin(cx, net, top, "sd"))


def _gates(row, poly_x, wmax, outer, floor=0):
    # segments: one per gate net, one per dummy finger
    segments = []
    index_of = {}
    for i, (_, f) in enumerate(poly_x):
        if f.device == "dummy":
            segments.append([f.gate, i, i])
        elif (f.gate, "net") in index_of:
            seg = segments[index_of[(f.gate, "net")]]
            seg[2] = i
        else:
            index_of[(f.gate, "net")] = len(segments)
            segments.append([f.gate, i, i])
    members = [[] for _ in segments]
    for i, (_, f) in enumerate(poly_x):
        for s, (net, a, b) in enumerate(segments):
            if a <= i <= b and net == f.gate and (f.device != "dummy" or a == i):
                members[s].append(i)
                break
    levels = _levels([tuple(s) for s in segments])
    level_of_finger = {}
    for s, fs in enumerate(members):
        for i in fs:
            level_of_finger[i] = levels[s]
    first = max(wmax + R.GATE_LICON_TO_DIFF, floor)
    lic_bottom = [first + k * R.LEVEL_PITCH for k in range(max(levels) + 1)]
    # poly fingers up to their pad
    for i, (xl, f) in enumerate(poly_x):
        k = level_of_finger[i]
        top = lic_bottom[k] + R.CONTACT + R.POLY_OVER_LICON_END
        row.shapes.append((R.POLY, (xl, -R.ENDCAP, xl + f.l, top)))
    # pads: runs of neighbouring fingers of one segment merge into one poly bar
    licon_x = []
    for s, fs in enumerate(members):
        k = levels[s]
        y1 = lic_bottom[k]
        runs = []
        for i in fs:
            if runs and runs[-1][-1] == i - 1:
                runs[-1].append(i)
            else:
                runs.append([i])
        centres = []
        for run in runs:
            left = min(_pad_span(poly_x[i])[0] for i in run)
            right = max(_pad_span(poly_x[i])[1] for i in run)
            row.shapes.append((R.POLY, (left, y1 - R.POLY_OVER_LICON_END, right,
                                        y1 + R.CONTACT + R.POLY_OVER_LICON_END)))
            for i in run:
                xl, f = poly_x[i]
                cx = snap(xl + f.l / 2)
                centres.append(cx)
                row.shapes.append((R.LICON, (cx - R.CONTACT // 2, y1, cx + R.CONTACT // 2, y1 + R.CONTACT)))
                licon_x.append(cx)
        lo = min(centres) - R.CONTACT // 2 - R.LI_OVER_LICON_END
        hi = max(centres) + R.CONTACT // 2 + R.LI_OVER_LICON_END
        if hi - lo < R.LI_MIN_LENGTH:
            grow = snap((R.LI_MIN_LENGTH - (hi - lo)) / 2 + 2)
            lo, hi = lo - grow, hi + grow
        i0 = members[s][0]
        if poly_x[i0][1].device == "dummy" and i0 in outer:
            # a dummy's gate joins its own diffusion in li, so drain, gate and source are one net
            # and LVS drops it as a shorted dummy
            for ox, ow in outer[i0]:
                lo, hi = min(lo, ox - R.CONTACT // 2), max(hi, ox + R.CONTACT // 2)
                # the tie overlaps the contact strip, whose top falls anywhere up to 0.14 um under the edge
                row.shapes.append((R.LI, (ox - R.CONTACT // 2, ow // 2, ox + R.CONTACT // 2, y1 + R.CONTACT)))
            row.shapes.append((R.LI, (lo, y1, hi, y1 + R.CONTACT)))
            row.ties.append((lo, y1, hi, y1 + R.CONTACT))
            continue
        row.shapes.append((R.LI, (lo, y1, hi, y1 + R.CONTACT)))
        # one met1 pad at the middle finger of the segment
        cx = sorted(centres)[len(centres) // 2]
        row.shapes.append((R.MCON, (cx - R.CONTACT // 2, y1, cx + R.CONTACT // 2, y1 + R.CONTACT)))
        row.pins.append(Pin(cx, segments[s][0], y1 - R.MET1_OVER_MCON_END, "gate"))
    top = lic_bottom[-1] + R.CONTACT
    row.gate_top = top
    row.shapes.append((R.NPC, (min(licon_x) - R.CONTACT // 2 - R.NPC_OVER_LICON, lic_bottom[0] - R.NPC_OVER_LICON,
                               max(licon_x) + R.CONTACT // 2 + R.NPC_OVER_LICON, top + R.NPC_OVER_LICON)))


def _pad_span(entry):
    xl, f = entry
    cx = xl + f.l / 2
    half = max(f.l, R.CONTACT + 2 * R.POLY_OVER_LICON) / 2
    return snap(cx - half), snap(cx + half)
