"""ngspice runs for characterisation and cross-checks, never for a spec figure."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|failed!?\s*$|"
                    r"Message: .*(failed to|cannot open)", re.M)


class SimulationError(RuntimeError):
    """ngspice did not give a usable result."""


def header(process, vdd, temp=27, params=None):
    params = {"vcm": vdd / 2, "cload": 10e-15, "fclk": 500e6, **(params or {})}
    lines = [f".lib {KIT_LIB} {process}", f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def bench_body(path):
    """A bench deck without its title, with project paths made absolute."""
    text = Path(path).read_text().split("\n", 1)[1]
    return re.sub(r"(?m)^\.include\s+(?!/)(\S+)", lambda m: f".include {ROOT / m[1]}", text)


def run(deck, folder, minutes=10):
    """Values the deck prints as 'name = number'. Any error or failed measure raises SimulationError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=env, timeout=60 * minutes)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {minutes} minutes in {folder}") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    bad = _ERROR.findall(done.stdout + done.stderr)
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed in {folder} (exit {done.returncode}); see run.log")
    return {m[1].lower(): float(m[2]) for m in map(_VALUE.match, done.stdout.split("\n")) if m}
