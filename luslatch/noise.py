"""Transient noise sources of the comparator. The kit's own .noise density of every device is tabulated
against the device's terminal voltages, and the table scales a Gaussian trrandom stream in parallel
with the device, so that each source follows its device through every phase."""

import dataclasses
import math
import re
from pathlib import Path

from . import design, netlist, spice, topology

BOLTZMANN = 1.380649e-23

# every trrandom stream holds each value this long. Its steps start half a step late, because ngspice
# gave up with "timestep too small" where a step fell on a clock edge.
STEP = 5e-12
# .noise frequency. The sources carry the white part of the density there, the total less the flicker
# term, which at 1 GHz is still up to 31 % of a device's density (M12 at the onset point).
FREQUENCY = 1e9
# tables hold ln(S / SCALE), S in A^2/Hz
SCALE = 1e-24
FLOOR = 1e-40
TOLERANCE = 0.10
# a device below this share of its drain node's density is left out of the per-device comparison
SHARE = 0.05

GATE_GRID = (-0.4, 2.0, 0.05)
DRAIN_GRID = (-0.4, 2.0, 0.1)
# devices whose source is an inner node get a third axis, the source above the body
BODY_GRID = {"M1": (-0.2, 0.8, 0.2), "M2": (-0.2, 0.8, 0.2), "M6": (-0.2, 2.0, 0.2), "M7": (-0.2, 2.0, 0.2)}
RAILS = ("VDD", "VSS")

# M1c/M2c have no source: their gates sit at CALP = CALN = 0 V in every bench that uses these sources.
# Each pair shares one table, because the design point holds both halves equal.
TABLE_OF = {"M1": "M1", "M2": "M1", "M3": "M3", "M4": "M3", "M5": "M5", "M6": "M6", "M7": "M6",
            "M8": "M8", "M9": "M8", "M10": "M10", "M11": "M10", "M12": "M12", "M13": "M12",
            "M14": "M14", "M16": "M14", "M15": "M15", "M17": "M15"}

NODES = ("tip", "tin", "tail", "lp", "ln", "qp", "qn")
INNER = ("tip", "tin", "tail", "lp", "ln")
DRIVEN = ("str1", "str2")
POINTS = ("reset", "evaluation", "onset", "latch")
# M6 conducts this share of the tail's peak current at the onset point
ONSET_SHARE = 0.02


class NoiseError(RuntimeError):
    """The tables, the operating points or the .noise runs gave no usable figure."""


def grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return [round(start + index * step, 6) for index in range(count)]


def devices(point):
    return [device for device in point.devices if device.name in TABLE_OF]


def table_deck(device, axes, process="tt", vdd=1.8, temp=27.0):
    """One device of the design point alone, its terminals swept over the table's grid, .noise at each."""
    pfet = device.model == topology.PFET
    sign = -1 if pfet else 1
    kit = netlist.device_line(dataclasses.replace(device, name="M", drain="d", gate="g", source="0", body="b"))
    lines = [
        f"* noise table of {device.name}",
        spice.header(process, vdd, temp),
        "VG g 0 dc 0 ac 1",
        "VD d 0 0",
        "VB b 0 0",
        kit,
        "HO o 0 VD 1",
        ".control",
        "set sqrnoise",
    ]
    names = ("x", "y", "z")
    for index, axis in enumerate(axes):
        lines.append(f"let {names[index]}_values = vector({len(axis)})")
        for position, value in enumerate(axis):
            lines.append(f"let {names[index]}_values[{position}] = {value}")
    # z outermost, x innermost, the order of the table file
    depth = len(axes)
    loops = list(reversed(names[:depth]))
    for name in loops:
        lines.append(f"let {name}_index = 0")
        lines.append(f"while {name}_index < {len(axes[names.index(name)])}")
        lines.append(f"  let {name} = {name}_values[{name}_index]")
    lines.append(f"let vg_value = {sign} * x")
    lines.append("alter vg dc = $&vg_value")
    lines.append(f"let vd_value = {sign} * y")
    lines.append("alter vd dc = $&vd_value")
    if depth == 3:
        lines.append(f"let vb_value = {-sign} * z")
        lines.append("alter vb dc = $&vb_value")
    lines.append(f"noise v(o) vg lin 1 {FREQUENCY:g} {FREQUENCY:g} 1")
    lines.append("setplot noise1")
    lines.append(f"let density = onoise_spectrum - v(onoise.m.xm.m{device.model}.1overf)")
    lines.append("echo noise_point $&density")
    lines.append("destroy all")
    for name in reversed(loops):
        lines.append(f"  let {name}_index = {name}_index + 1")
        lines.append("end")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


_POINT = re.compile(r"^noise_point\s+(\S+)\s*$", re.M)


def characterise(device, folder, process="tt", vdd=1.8, temp=27.0):
    """The table text of one device: ln(S / SCALE) over (|Vgs|, |Vds|) or (|Vgs|, |Vds|, |Vsb|)."""
    axes = [grid(*GATE_GRID), grid(*DRAIN_GRID)]
    if device.name in BODY_GRID:
        axes.append(grid(*BODY_GRID[device.name]))
    spice.run(table_deck(device, axes, process, vdd, temp), folder, minutes=20)
    values = [float(value) for value in _POINT.findall((Path(folder) / "run.log").read_text())]
    title = f"ln(S / {SCALE:g} A^2/Hz) of {device.name} at {FREQUENCY:g} Hz, {process}, {temp:g} C"
    return table_text(title, axes, values)


def table_text(title, axes, values):
    """A table2d or table3d file of ln(S / SCALE), x innermost and z outermost as the values come."""
    expected = math.prod(len(axis) for axis in axes)
    if len(values) != expected:
        raise NoiseError(f"{title}: {len(values)} densities for {expected} grid points")
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise NoiseError(f"{title}: a density that is negative or not finite")
    logs = [math.log(max(value, FLOOR) / SCALE) for value in values]
    lines = [f"* {title}", *(str(len(axis)) for axis in axes)]
    lines += [" ".join(f"{value:g}" for value in axis) for axis in axes]
    width = len(axes[0])
    for start in range(0, len(logs), width):
        lines.append(" ".join(f"{value:.6f}" for value in logs[start:start + width]))
    return "\n".join(lines) + "\n"


def write_tables(point, folder, process="tt", vdd=1.8, temp=27.0):
    """The table files of the design point, one for each pair, in folder. Returns {device: path}."""
    for name, table in TABLE_OF.items():
        device, owner = point.device(name), point.device(table)
        if (device.model, device.w_um, device.l_um, device.nf) != (owner.model, owner.w_um, owner.l_um, owner.nf):
            raise NoiseError(f"{name} differs from {table}, whose noise table it would share")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name in sorted(set(TABLE_OF.values()), key=lambda key: int(key[1:])):
        path = folder / f"{name.lower()}.table"
        path.write_text(characterise(point.device(name), folder / f"run_{name.lower()}", process, vdd, temp))
        paths[name] = path.resolve()
    return {name: paths[table] for name, table in TABLE_OF.items()}


def sources_subckt(point, tables, generator=None):
    """One trrandom stream, one table and one current source for each device, in a subcircuit that the
    benches connect to the cell's nets."""
    lines = []
    if generator:
        lines.append(f"* noise sources of {point.cell}: generated by `{generator}` from {point.source}, with the")
        lines.append("* kit's .noise densities tabulated at tt, 27 C in the table files named below.")
    lines.append(".subckt lus_noise TIP TIN TAIL LP LN QP QN INP INN STR1 STR2 VDD VSS")
    scale = math.sqrt(SCALE) / math.sqrt(2 * STEP)
    for device in devices(point):
        name = device.name
        pfet = device.model == topology.PFET
        gate, drain, source = device.gate, device.drain, device.source
        if pfet:
            inputs = [f"%vd({source} {gate})", f"%vd({source} {drain})"]
        else:
            inputs = [f"%vd({gate} {source})", f"%vd({drain} {source})"]
        third = name in BODY_GRID
        if third:
            inputs.append(f"%vd(VDD {source})" if pfet else f"%vd({source} VSS)")
        elif source not in RAILS:
            raise NoiseError(f"{name} has its source on {source}, so its table needs a body axis")
        kind = "table3d" if third else "table2d"
        lines.append(f"VW{name} W{name} VSS dc 0 trrandom(2 {STEP:g} {STEP / 2:g} 1 0)")
        lines.append(f"AT{name} {' '.join(inputs)} %v(L{name}) lus_table_{name.lower()}")
        lines.append(f".model lus_table_{name.lower()} {kind} (file=\"{tables[name]}\" order=2)")
        lines.append(f"BN{name} {drain} {source} I = {scale:.6g} * V(W{name}) * exp(0.5 * V(L{name}))")
    lines += [".ends lus_noise", ""]
    return "\n".join(lines)


def build(design_path, out, generator="luslatch noise"):
    """Tables and the sources subcircuit of a design point, in out/noise. Returns the subcircuit's path."""
    point = design.load(design_path)
    folder = Path(out) / "noise"
    tables = write_tables(point, folder)
    path = folder / "sources.spice"
    path.write_text(sources_subckt(point, tables, generator))
    return path


# operating points of the static check

def _probe(cell_netlist, name):
    """The current probe of one device of a schematic netlist, whose model decides its inner name."""
    found = re.search(rf"(?mi)^X{name}\s+(?:\S+\s+){{4}}(sky130_fd_pr__\w+)", cell_netlist)
    if not found:
        raise NoiseError(f"no device X{name} in the cell's netlist, so no current probe of it")
    return f"@m.x1.x{name.lower()}.m{found.group(1).lower()}[id]"


def _saves(cell_netlist):
    return f".save all {_probe(cell_netlist, 'M5')} {_probe(cell_netlist, 'M6')}"


def points_deck(cell_netlist, process="tt", vdd=1.8, temp=27.0, probes=True):
    """A transient of the cell at dVin = 0 with the clock drivers' schematic, printing node voltages at
    each point. Without probes the deck saves no device current, as an extracted netlist, whose devices
    are renumbered, needs."""
    lines = [
        "* operating points of the noise sources",
        spice.header(process, vdd, temp, {"tedge": 20e-12}),
        (spice.ROOT / "cells" / "clockgen.spice").read_text(),
        cell_netlist,
        "VDDA vdd 0 {vdd}",
        "VCLK vclk 0 {vdd}",
        "VCK ck 0 pulse(0 {vdd} {0.5/fclk} {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})",
        "VCAL cal 0 0",
        "VINP inp 0 {vcm}",
        "VINN inn 0 {vcm}",
        "XCK ck str1 str2 vclk 0 clockgen",
        "X1 inp inn str1 str2 cal cal qp qn vdd 0 comparator",
        "CQP qp 0 {cload}",
        "CQN qn 0 {cload}",
        "VTPER tper 0 {1/fclk}",
        _saves(cell_netlist) if probes else "",
        ".tran 1p {2.5/fclk}",
        ".control",
        "run",
        "let vs = v(vdd)[0]",
        "let tp = v(tper)[0]",
        "let tc = 1.4 * tp",
        "meas tran t1 when v(str1)=$&vs*0.5 rise=1 td=$&tc",
        "meas tran t2 when v(str2)=$&vs*0.5 rise=1 td=$&tc",
        "let t_reset = t1 - 0.1 * tp",
    ]
    if not probes:
        return "\n".join(lines + [".endc", ".end", ""])
    m5, m6 = _probe(cell_netlist, "M5"), _probe(cell_netlist, "M6")
    lines += [
        f"meas tran i5_peak max {m5} from=$&t1 to=$&t2",
        # a crossing of the peak itself can be missed between time points, so 99.9 % of it on the way up
        "let i5_near = 0.999 * i5_peak",
        f"meas tran t_evaluation when {m5}=$&i5_near rise=1 td=$&t1",
        f"let i6_onset = {ONSET_SHARE:g} * i5_peak",
        "print i6_onset",
        f"meas tran t_onset when {m6}=$&i6_onset rise=1 td=$&t1",
        "let t_latch = t2 + 0.15 * tp",
    ]
    for name in POINTS:
        for node in NODES:
            probe = f"v(x1.{node})" if node in INNER else f"v({node})"
            lines.append(f"meas tran {name}_{node} find {probe} at=$&t_{name}")
        for node in DRIVEN:
            lines.append(f"meas tran {name}_{node} find v({node}) at=$&t_{name}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


_MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.M)


def operating_points(cell_netlist, folder, process="tt", vdd=1.8, temp=27.0):
    """{point: {node: volts}} of the cell frozen at each point, with INP = INN = VDD/2."""
    spice.run(points_deck(cell_netlist, process, vdd, temp), folder)
    values = {name.lower(): float(value) for name, value in _MEASURE.findall((Path(folder) / "run.log").read_text())}
    found = {}
    for name in POINTS:
        try:
            found[name] = {node: values[f"{name}_{node}"] for node in NODES + DRIVEN}
        except KeyError as missing:
            raise NoiseError(f"the transient in {folder} gave no {missing} at the point {name}") from None
        found[name].update(vdd=vdd, vss=0.0, inp=vdd / 2, inn=vdd / 2)
    # the metastable latch is taken symmetric, because the transient leaves it by numerical asymmetry
    latch = found["latch"]
    for first, second in (("tip", "tin"), ("lp", "ln"), ("qp", "qn")):
        latch[first] = latch[second] = (latch[first] + latch[second]) / 2
    return found


def static_deck(cell_netlist, volts, process="tt", vdd=1.8, temp=27.0, sources=None, stop=None):
    """The cell frozen at one point: every inner node and output held by a source whose current is read
    as the voltage of a 1 ohm transresistance (o_<node>). Without sources, .noise at each; with them,
    the op (the tables' densities) and, with stop, a transient whose hold currents are written out."""
    lines = [
        "* frozen operating point",
        spice.header(process, vdd, temp),
        cell_netlist,
        "VDDA vdd 0 {vdd}",
        f"VINP inp 0 dc {volts['inp']} ac 1",
        f"VINN inn 0 dc {volts['inn']}",
        f"VS1 str1 0 {volts['str1']}",
        f"VS2 str2 0 {volts['str2']}",
        "VCAL cal 0 0",
        "X1 inp inn str1 str2 cal cal qp qn vdd 0 comparator",
    ]
    for node in NODES:
        net = f"x1.{node}" if node in INNER else node
        lines.append(f"VH{node} {net} 0 {volts[node]}")
        lines.append(f"HO{node} o_{node} 0 VH{node} 1")
    if sources is not None:
        lines.append(sources)
        lines.append("XN x1.tip x1.tin x1.tail x1.lp x1.ln qp qn inp inn str1 str2 vdd 0 lus_noise")
    lines.append(".control")
    if sources is None:
        lines.append("set sqrnoise")
        for node in NODES:
            lines.append(f"noise v(o_{node}) VINP lin 1 {FREQUENCY:g} {FREQUENCY:g} 1")
            lines.append("setplot noise1")
            lines.append("print all")
            lines.append("destroy all")
    else:
        lines.append("op")
        for name in TABLE_OF:
            lines.append(f"print v(xn.l{name.lower()})")
        if stop:
            lines.append(f"tran {STEP:g} {stop:g}")
            lines.append("wrdata static.txt " + " ".join(f"v(o_{node})" for node in NODES))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


_DENSITY = re.compile(r"^onoise\.m\.x1\.x(m\w+)\.msky130_fd_pr__[np]fet_01v8(?:_lvt)?\s*=\s*(\S+)\s*$", re.M)
_FLICKER = re.compile(r"^onoise\.m\.x1\.x(m\w+)\.msky130_fd_pr__[np]fet_01v8(?:_lvt)?\.1overf\s*=\s*(\S+)\s*$", re.M)
_LEVEL = re.compile(r"^v\(xn\.l(m\w+)\)\s*=\s*(\S+)\s*$", re.M)


def device_noise(cell_netlist, volts, folder, process="tt", vdd=1.8, temp=27.0):
    """{node: {device: density}}: the white part of each device's drain-current noise as it reaches a
    held node, A^2/Hz."""
    spice.run(static_deck(cell_netlist, volts, process, vdd, temp), folder)
    log = (Path(folder) / "run.log").read_text()
    found = {}
    blocks = [block for block in re.split(r"(?m)^onoise_spectrum\s*=.*$", log) if _DENSITY.search(block)]
    if len(blocks) != len(NODES):
        raise NoiseError(f"expected {len(NODES)} noise runs in {folder}/run.log, found {len(blocks)}")
    for node, block in zip(NODES, blocks):
        totals, flicker = dict(_DENSITY.findall(block)), dict(_FLICKER.findall(block))
        if set(flicker) != set(totals):
            raise NoiseError(f"{folder}/run.log gives a flicker term for {sorted(flicker)}, totals for {sorted(totals)}")
        found[node] = {name.upper().replace("C", "c"): float(totals[name]) - float(flicker[name]) for name in totals}
    return found


def table_noise(cell_netlist, volts, sources, folder, process="tt", vdd=1.8, temp=27.0, stop=None):
    """{device: density} that the sources' tables give at this point, and the run folder."""
    spice.run(static_deck(cell_netlist, volts, process, vdd, temp, sources, stop), folder)
    log = (Path(folder) / "run.log").read_text()
    levels = {name.upper(): float(value) for name, value in _LEVEL.findall(log)}
    if set(levels) != set(TABLE_OF):
        raise NoiseError(f"the op in {folder} gave table levels for {sorted(levels)}, not for every source")
    return {name: SCALE * math.exp(level) for name, level in levels.items()}


def compare(point, cell_netlist, sources, folder, process="tt", vdd=1.8, temp=27.0):
    """Rows (point, node or device, .noise density, source density, ratio) of the static check."""
    folder = Path(folder)
    points = operating_points(cell_netlist, folder / "points", process, vdd, temp)
    rows = []
    for name in POINTS:
        volts = points[name]
        reference = device_noise(cell_netlist, volts, folder / name, process, vdd, temp)
        modelled = table_noise(cell_netlist, volts, sources, folder / f"{name}_sources", process, vdd, temp)
        for node in NODES:
            attached = [device for device in devices(point) if node in (device.drain.lower(), device.source.lower())]
            total = sum(reference[node].values())
            mine = sum(modelled[device.name] for device in attached)
            rows.append((name, node, total, mine, mine / total))
            for device in attached:
                own = reference[node].get(device.name, 0.0)
                if device.drain.lower() == node and own >= SHARE * total:
                    rows.append((name, device.name, own, modelled[device.name], modelled[device.name] / own))
    return points, rows


def stream_check(point, cell_netlist, volts, sources, folder, steps=4000, process="tt", vdd=1.8, temp=27.0):
    """Rows (node, expected density, density of the simulated streams, ratio): the sources' own
    piecewise-constant currents, sampled mid-step in a transient at one frozen point."""
    import numpy

    folder = Path(folder)
    modelled = table_noise(cell_netlist, volts, sources, folder, process, vdd, temp, stop=(steps + 2.2) * STEP)
    data = numpy.loadtxt(folder / "static.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(NODES) or data.shape[0] < steps:
        raise NoiseError(f"{folder}/static.txt does not hold the {len(NODES)} hold currents of the transient")
    # mid-step, the streams' steps starting at STEP / 2
    times = (numpy.arange(steps) + 2) * STEP
    rows = []
    for index, node in enumerate(NODES):
        samples = numpy.interp(times, data[:, 2 * index], data[:, 2 * index + 1])
        expected = sum(modelled[device.name] for device in devices(point)
                       if node in (device.drain.lower(), device.source.lower()))
        found = 2 * STEP * float(numpy.var(samples))
        rows.append((node, expected, found, found / expected))
    return rows


def failures(rows, tolerance=TOLERANCE):
    """The rows of a check whose source density is not within tolerance of the reference."""
    bad = []
    for row in rows:
        reference, mine = row[-3], row[-2]
        if not (math.isfinite(reference) and math.isfinite(mine) and reference > 0
                and abs(mine / reference - 1) <= tolerance):
            bad.append(row)
    return bad


def worst(rows):
    """The row whose ratio lies farthest from 1."""
    if not rows:
        raise NoiseError("a check with no rows")
    return max(rows, key=lambda row: abs(math.log(row[-1])) if row[-1] > 0 else math.inf)


# hand check of the fitted sigma

def node_capacitance(cell_netlist, volts, node, folder, process="tt", vdd=1.8, temp=27.0):
    """Farads from a held node to every AC ground of the frozen cell, from the hold source's AC current."""
    deck = static_deck(cell_netlist, volts, process, vdd, temp)
    deck = re.sub(rf"(?m)^(VH{node} \S+ 0) (\S+)$", r"\1 dc \2 ac 1", deck)
    frequency = 1e8
    deck = re.sub(r"(?s)\.control.*\.endc", f".control\nac lin 1 {frequency:g} {frequency:g}\n"
                  f"let farads = -imag(i(vh{node})) / (2 * pi * {frequency:g})\nprint farads\n.endc", deck)
    farads = spice.run(deck, folder).get("farads")
    if farads is None or not farads > 0:
        raise NoiseError(f"no positive capacitance on {node} in {folder}")
    return farads


def latch_start(cell_netlist, folder, dvin=1e-3, process="tt", vdd=1.8, temp=27.0):
    """First-stage gain (TIN - TIP) / dVin at its peak between STR1's and STR2's rise through VDD/2, and
    the swing VDD - (TIP + TIN) / 2 at that moment. Past the peak the input pair leaves saturation and
    the difference moves into LN and LP, so at STR2's rise TIN - TIP can even have turned over."""
    deck = points_deck(cell_netlist, process, vdd, temp, probes=False)
    deck = deck.replace("VINP inp 0 {vcm}", f"VINP inp 0 {{vcm + {dvin / 2:g}}}")
    deck = deck.replace("VINN inn 0 {vcm}", f"VINN inn 0 {{vcm - {dvin / 2:g}}}")
    deck = re.sub(r"(?s)let t_reset.*\.endc", "let split_wave = v(x1.tin) - v(x1.tip)\n"
                  "let swing_wave = v(vdd) - (v(x1.tin) + v(x1.tip)) / 2\n"
                  "meas tran split max split_wave from=$&t1 to=$&t2\n"
                  "let split_near = 0.999 * split\n"
                  "meas tran t_peak when split_wave=$&split_near rise=1 td=$&t1\n"
                  "meas tran swing find swing_wave at=$&t_peak\n.endc", deck)
    spice.run(deck, folder)
    values = {name.lower(): float(value) for name, value in _MEASURE.findall((Path(folder) / "run.log").read_text())}
    if "split" not in values or "swing" not in values:
        raise NoiseError(f"no peak of TIN - TIP before the rise of STR2 in {folder}")
    return {"gain": values["split"] / dvin, "swing": values["swing"]}


def gm_over_id(schematic_netlist, volts, device, folder, process="tt", vdd=1.8, temp=27.0):
    """gm / Id of a device of the schematic netlist, frozen at one point."""
    deck = static_deck(schematic_netlist, volts, process, vdd, temp)
    probe = _probe(schematic_netlist, device)[:-len("[id]")]
    deck = re.sub(r"(?s)\.control.*\.endc", f".control\nop\nlet ratio = {probe}[gm] / {probe}[id]\nprint ratio\n.endc", deck)
    ratio = spice.run(deck, folder).get("ratio")
    if ratio is None or not ratio > 0:
        raise NoiseError(f"no positive gm / Id of {device} in {folder}")
    return ratio


def hand_sigma(c_first, c_latch, gain, gm_id, swing, temp=27.0, gamma=2 / 3):
    """Input-referred sigma (V). Each integration node holds kT/C raised by 2 gamma (gm/Id) dV, the
    integrator's factor for a node discharged by dV; each latch node holds kT/C. Both are referred to
    the input by the first stage's gain."""
    if not all(value > 0 for value in (c_first, c_latch, gain, gm_id, swing)):
        raise NoiseError(f"the hand sigma needs positive inputs, not {c_first}, {c_latch}, {gain}, {gm_id}, {swing}")
    kt = BOLTZMANN * (temp + 273.15)
    first = 2 * kt / c_first * 2 * gamma * gm_id * swing
    latch = 2 * kt / c_latch
    return math.sqrt(first + latch) / gain


# window of fitted over hand sigma, as for the clock-energy hand check. A factor of 2 in sigma from the
# committed point's ratio of 0.72 falls outside it on both sides.
HAND_LOW = 0.6
HAND_HIGH = 1.3


def agrees_with_hand(simulated, hand):
    if not (simulated > 0 and hand > 0):
        raise NoiseError(f"figures must be positive: simulated {simulated}, hand {hand}")
    return HAND_LOW <= simulated / hand <= HAND_HIGH
