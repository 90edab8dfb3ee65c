"""Design point reader: W, L and nf of every device, and dSTR."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .topology import CELLS, NFET, Connection

# kit minimums of the 1.8 V devices (difftap.2, poly.1a)
MIN_FINGER_W_UM = 0.42
MIN_L_UM = 0.15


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
        return self.model == NFET


@dataclass(frozen=True)
class DesignPoint:
    cell: str
    dstr_ps: float
    ports: tuple
    devices: tuple
    source: str

    def device(self, name):
        for device in self.devices:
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


def parse(text, source="<text>"):
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{source}: not a readable TOML file: {error}") from None
    cell = table.get("cell")
    if cell not in CELLS:
        raise DesignError(f"{source}: 'cell' must be one of {sorted(CELLS)}, not {cell!r}")
    unknown = sorted(set(table) - {"cell", "dstr_ps", "device"})
    if unknown:
        raise DesignError(f"{source}: unknown keys {unknown}")
    dstr = _number(table, "dstr_ps", source)
    if dstr < 0:
        raise DesignError(f"{source}: 'dstr_ps' must not be negative, not {dstr}")
    ports, connections = CELLS[cell]
    given = table.get("device", {})
    if not isinstance(given, dict):
        raise DesignError(f"{source}: 'device' must be a table of devices")
    names = [c.name for c in connections]
    missing = [name for name in names if name not in given]
    if missing:
        raise DesignError(f"{source}: devices missing from the design point: {', '.join(missing)}")
    extra = sorted(set(given) - set(names))
    if extra:
        raise DesignError(f"{source}: devices not in the {cell} circuit: {', '.join(extra)}")
    devices = []
    for connection in connections:
        where = f"{source}: device {connection.name}"
        entry = given[connection.name]
        if not isinstance(entry, dict):
            raise DesignError(f"{where} must be a table with w_um, l_um and nf")
        odd = sorted(set(entry) - {"w_um", "l_um", "nf"})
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
        devices.append(Device(connection.name, connection.model, connection.drain, connection.gate,
                              connection.source, connection.body, w, l, nf))
    return DesignPoint(cell, dstr, ports, tuple(devices), source)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no design point file there")
    return parse(path.read_text(), str(path))
