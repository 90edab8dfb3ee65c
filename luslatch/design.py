"""Design point reader: W, L, nf and flavour of every device, the clock drivers and the dSTR line."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .topology import CELLS, CLOCKGEN, FLAVOURS, NFET, NFET_LVT, Connection

# kit minimums of the 1.8 V devices (difftap.2, poly.1a)
MIN_FINGER_W_UM = 0.42
MIN_L_UM = 0.15

# the nine corners of the specification, under which the extracted dSTR is recorded
CORNERS = ("tt", "ss_1v62", "ss_1v98", "ff_1v62", "ff_1v98", "sf_1v62", "sf_1v98", "fs_1v62", "fs_1v98")


class DesignError(ValueError):
    """A design point that cannot be built, with the reason."""


@dataclass(frozen=True)
class Device(Connection):
    w_um: float
    l_um: float
    nf: int

    @property
    def finger_w_um(self):
        return self.w_um / self.nf

    @property
    def is_nmos(self):
        return self.model in (NFET, NFET_LVT)

    @property
    def is_lvt(self):
        return self.model == NFET_LVT


@dataclass(frozen=True)
class DesignPoint:
    cell: str
    ports: tuple
    devices: tuple
    clock: tuple
    line_pairs: int
    dstr_ps: dict          # corner: dSTR of the extracted top cell, as recorded
    source: str

    def device(self, name):
        for device in self.devices + self.clock:
            if device.name == name:
                return device
        raise KeyError(name)


def _number(table, key, where):
    if key not in table:
        raise DesignError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: '{key}' must be a number, not {value!r}")
    return float(value)


def _devices(connections, given, where_all):
    if not isinstance(given, dict):
        raise DesignError(f"{where_all}: 'device' must be a table of devices")
    names = [c.name for c in connections]
    missing = [name for name in names if name not in given]
    if missing:
        raise DesignError(f"{where_all}: devices missing from the design point: {', '.join(missing)}")
    extra = sorted(set(given) - set(names))
    if extra:
        raise DesignError(f"{where_all}: devices not in the circuit: {', '.join(extra)}")
    devices = []
    for connection in connections:
        where = f"{where_all}: device {connection.name}"
        entry = given[connection.name]
        if not isinstance(entry, dict):
            raise DesignError(f"{where} must be a table with w_um, l_um and nf")
        odd = sorted(set(entry) - {"w_um", "l_um", "nf", "flavour"})
        if odd:
            raise DesignError(f"{where}: unknown keys {odd}")
        w, l = _number(entry, "w_um", where), _number(entry, "l_um", where)
        nf = entry.get("nf")
        if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
            raise DesignError(f"{where}: 'nf' must be a whole number of at least 1, not {nf!r}")
        if l < MIN_L_UM:
            raise DesignError(f"{where}: l_um {l} is below the kit's {MIN_L_UM} um")
        if w / nf < MIN_FINGER_W_UM - 1e-9:
            raise DesignError(f"{where}: a finger of {w / nf:.3f} um is below the kit's {MIN_FINGER_W_UM} um")
        flavour = entry.get("flavour", "std")
        choices = FLAVOURS[connection.model]
        if flavour not in choices:
            raise DesignError(f"{where}: flavour {flavour!r} is not one of {sorted(choices)}")
        devices.append(Device(connection.name, choices[flavour], connection.drain, connection.gate,
                              connection.source, connection.body, w, l, nf))
    return tuple(devices)


def parse(text, source="<text>"):
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{source}: not a readable TOML file: {error}") from None
    cell = table.get("cell")
    if cell not in CELLS:
        raise DesignError(f"{source}: 'cell' must be one of {sorted(CELLS)}, not {cell!r}")
    unknown = sorted(set(table) - {"cell", "device", "clockgen", "dstr_ps"})
    if unknown:
        raise DesignError(f"{source}: unknown keys {unknown}")
    ports, connections = CELLS[cell]
    devices = _devices(connections, table.get("device", {}), source)

    clock = table.get("clockgen")
    if not isinstance(clock, dict):
        raise DesignError(f"{source}: the [clockgen] table is missing")
    odd = sorted(set(clock) - {"line_pairs", "device"})
    if odd:
        raise DesignError(f"{source}: [clockgen]: unknown keys {odd}")
    pairs = clock.get("line_pairs")
    if isinstance(pairs, bool) or not isinstance(pairs, int) or pairs < 0:
        raise DesignError(f"{source}: [clockgen] 'line_pairs' must be a whole number of at least 0, not {pairs!r}")
    clock_devices = _devices(CLOCKGEN, clock.get("device", {}), f"{source}: [clockgen]")
    if any(device.is_lvt for device in clock_devices):
        raise DesignError(f"{source}: [clockgen]: the clock drivers are drawn with standard devices only")

    recorded = table.get("dstr_ps", {})
    if not isinstance(recorded, dict):
        raise DesignError(f"{source}: 'dstr_ps' must be a table of corners, as `luslatch dstr` writes it")
    odd = sorted(set(recorded) - set(CORNERS))
    if odd:
        raise DesignError(f"{source}: [dstr_ps]: unknown corners {odd}")
    dstr = {corner: _number(recorded, corner, f"{source}: [dstr_ps]") for corner in recorded}
    return DesignPoint(cell, ports, devices, clock_devices, pairs, dstr, source)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no design point file there")
    return parse(path.read_text(), str(path))
