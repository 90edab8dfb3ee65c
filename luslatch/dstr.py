"""`luslatch dstr`: the dSTR that the extracted top cell's line gives at every corner, recorded in the
design point."""

import re
import subprocess
from pathlib import Path

from .design import CORNERS, DesignError

CONFIG = "signoff/luslatch.toml"
_LINE = re.compile(r"^clock_order (\w+): (.*)$", re.M)
_VALUE = re.compile(r"(?:^|,\s*)([a-z_0-9]+)=([^,\s]+)")
_TABLE = re.compile(r"(?ms)^# dSTR of the extracted top cell.*?^\[dstr_ps\]\n(?:^\w+ = .*\n)*")


class RecordError(RuntimeError):
    """The clock_order runs gave no dSTR figure at some corner."""


def parse(text):
    """{corner: dSTR in ps} from the lines that `signoff sim ... clock_order` prints, one a corner."""
    found = {}
    for corner, rest in _LINE.findall(text):
        if corner not in CORNERS:
            raise RecordError(f"clock_order printed an unknown corner {corner!r}")
        values = dict(_VALUE.findall(rest))
        if "dstr_ps" not in values:
            raise RecordError(f"clock_order at {corner} printed no dstr_ps: {rest.strip()}")
        try:
            dstr = float(values["dstr_ps"])
        except ValueError:
            raise RecordError(f"clock_order at {corner} printed dstr_ps = {values['dstr_ps']!r}") from None
        if corner in found:
            raise RecordError(f"clock_order printed {corner} twice")
        found[corner] = dstr
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise RecordError(f"clock_order gave no dSTR at {', '.join(missing)}")
    return found


def table(found, source):
    lines = [f"# dSTR of the extracted top cell at each corner, in ps: written by `luslatch dstr` from {source}.",
             "# Do not edit: build, then run `luslatch dstr` again.", "[dstr_ps]"]
    lines += [f"{corner} = {found[corner]:.2f}" for corner in CORNERS]
    return "\n".join(lines) + "\n"


def record(text, found, source):
    """The design point's text with its dSTR table replaced, or appended when it has none."""
    new = table(found, source)
    if _TABLE.search(text):
        return _TABLE.sub(lambda _: new, text, count=1)
    if re.search(r"(?m)^\[dstr_ps\]", text):
        raise DesignError("the design point holds a [dstr_ps] table that `luslatch dstr` did not write")
    return text.rstrip("\n") + "\n\n" + new


def measure(root="."):
    """Runs the clock_order bench at every corner on the extracted top cell; returns {corner: ps}."""
    done = subprocess.run(["signoff", "sim", CONFIG, "clock_order"], cwd=root, capture_output=True, text=True,
                          timeout=1800)
    if done.returncode != 0:
        raise RecordError(f"signoff sim clock_order failed:\n{(done.stdout + done.stderr)[-2000:]}")
    return parse(done.stdout)


def main(design_path, root="."):
    path = Path(design_path)
    found = measure(root)
    path.write_text(record(path.read_text(), found, "signoff sim clock_order"))
    return found
