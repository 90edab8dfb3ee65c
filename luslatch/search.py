"""Sizing search on the extracted top cell: optuna over the device widths, each trial built, extracted
and simulated by signoff with the project's own benches. A trial is accepted only where it meets the
energy, delay, memory and CK-pin rows and the sum of its energy and its CK pin's energy is no higher
than the design point's, so that no cost moves onto CK (Design review table, T2)."""

import json
import math
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import design

CONFIG = "signoff/luslatch.toml"
ENERGY_MAX_FJ = 300.0
DELAY_MAX_PS = 450.0
# corners of the delay row that bind a small point (Sizing record)
DELAY_CORNERS = ("ss_1v62", "sf_1v62", "fs_1v62", "ff_1v62")
# corners of the memory row: all of the specification's
MEMORY_CORNERS = ("tt", "ss_1v62", "ss_1v98", "ff_1v62", "ff_1v98", "sf_1v62", "sf_1v98", "fs_1v62", "fs_1v98")
MEMORY_MAX_MV = 0.05
# the project's bound on the CK pin's switching energy at tt
CK_ENERGY_MAX_FJ = 22.5
# objective: energy plus the CK pin's energy, plus this many fJ for each ps of the worst delay past
# its row, for each mV of the worst memory past its bound, and for each fJ on CK past its bound
PS_WEIGHT = 4.0
MV_WEIGHT = 400.0
CK_WEIGHT = 10.0
# a trial whose build, extraction or energy bench fails
INFEASIBLE = 1e4
# a corner with no decision of the right sign counts as this delay, past the 1 ns evaluation half, so
# that the search still sees how far such a point is from the row
UNDECIDED_PS = 1000.0
# input pair area at least 0.75 um2, from the offset target of 11.6 mV sigma (plan review B4) and the
# first point's 6.92 mV at 2.1 um2, scaled as 1/sqrt(W L). It sets M1's narrowest width at L 0.15 um.
PAIR_AREA_MIN_UM2 = 0.75
PAIR_L_UM = 0.15

# searched widths in um, each a device of the upper half; the mirror takes the same size
SPACE = (
    ("M1", PAIR_AREA_MIN_UM2 / PAIR_L_UM, 14.0), ("M3", 0.84, 2.0), ("M5", 2.0, 7.0), ("M6", 1.0, 6.0), ("M8", 0.84, 4.0),
    ("M10", 0.42, 2.5), ("M12", 0.42, 4.0), ("M14", 0.42, 1.0), ("M15", 0.84, 4.0),
    ("MN1", 0.42, 1.5), ("MP1", 0.42, 2.5), ("MN3", 0.42, 2.0), ("MP3", 0.84, 3.0),
    ("MN4", 0.42, 2.0), ("MN5", 0.42, 2.0), ("MP5", 0.42, 1.0), ("MN6", 0.42, 1.5), ("MP6", 0.84, 3.5),
)
MIRROR = {"M1": "M2", "M3": "M4", "M6": "M7", "M8": "M9", "M10": "M11", "M12": "M13", "M14": "M16",
          "M15": "M17", "MP1": "MP2"}
# widths snap to this grid, in um
STEP_UM = 0.01


class SearchError(RuntimeError):
    """A trial's figures could not be read."""


def fingers(name, width):
    """nf of a searched device: the input pair in 2 or 4 fingers, the clock drivers in one, the rest in
    two where a finger keeps 0.42 um."""
    if name == "M1":
        return 2 if width < 8.0 else 4
    if name.startswith("MN") or name.startswith("MP") or name in ("M5", "M14"):
        return 1
    return 2 if width >= 2 * design.MIN_FINGER_W_UM else 1


def sizes(params):
    """{device: (w_um, nf)} of every device that a trial sets, mirrors included."""
    out = {}
    for name, low, high in SPACE:
        if name not in params:
            raise SearchError(f"the trial gives no width for {name}")
        width = round(round(params[name] / STEP_UM) * STEP_UM, 4)
        if not low - 1e-9 <= width <= high + 1e-9:
            raise SearchError(f"{name} at {width} um lies outside {low} to {high} um")
        out[name] = (width, fingers(name, width))
        if name in MIRROR:
            out[MIRROR[name]] = out[name]
    return out


def point_text(base_text, params, lvt=()):
    """The base design point's text with the trial's widths and fingers, and flavour "lvt" on the
    devices named in lvt (both of a pair)."""
    text = base_text
    for name, (width, nf) in sizes(params).items():
        section = f"clockgen.device.{name}" if name.startswith(("MN", "MP")) else f"device.{name}"
        pattern = re.compile(rf"(?m)^\[{re.escape(section)}\]\n((?:^\w+ = .*\n)*)")
        found = pattern.search(text)
        if not found:
            raise SearchError(f"the base design point has no [{section}]")
        body = re.sub(r"(?m)^flavour = .*\n", "", found.group(1))
        body = re.sub(r"(?m)^w_um = .*$", f"w_um = {width:g}", body)
        body = re.sub(r"(?m)^nf = .*$", f"nf = {nf}", body)
        if name in lvt:
            body += 'flavour = "lvt"\n'
        text = text[:found.start(1)] + body + text[found.end(1):]
    design.parse(text, "<trial>")
    return text


_FIGURE = re.compile(r"^(\w+) (\w+)(?: temp=[-0-9.]+)?: (.*)$", re.M)
_VALUE = re.compile(r"(?:^|,\s*)([a-z_0-9]+)=([^,\s]+)")


def figures(text, bench, key):
    """{corner: value} of one figure from the lines that `signoff sim` prints; a failed or absent
    figure is None."""
    found = {}
    for name, corner, rest in _FIGURE.findall(text):
        if name != bench:
            continue
        values = dict(_VALUE.findall(rest))
        try:
            value = float(values[key])
        except (KeyError, ValueError):
            value = None
        if value is not None and not math.isfinite(value):
            value = None
        found[corner] = value
    return found


@dataclass
class Outcome:
    energy_fj: float | None = None
    delay_ps: dict = field(default_factory=dict)
    dstr_ps: dict = field(default_factory=dict)
    ck_energy_fj: float | None = None
    memory_mv: dict = field(default_factory=dict)
    reason: str = ""

    def worst_delay(self):
        if not self.delay_ps or any(value is None for value in self.delay_ps.values()):
            return None
        return max(self.delay_ps.values())

    def worst_memory(self):
        """The largest memory in magnitude, None where a corner gave none."""
        if not self.memory_mv or any(value is None for value in self.memory_mv.values()):
            return None
        return max(abs(value) for value in self.memory_mv.values())

    def total_fj(self):
        """The energy row's figure plus the CK pin's, the sum that the search must not raise."""
        if self.energy_fj is None or self.ck_energy_fj is None:
            return None
        return self.energy_fj + self.ck_energy_fj

    def feasible(self):
        return (not self.reason and self.total_fj() is not None and self.worst_delay() is not None
                and self.worst_memory() is not None)

    def meets(self, reference_fj=None):
        """Every searched row met; with a reference, the sum no higher than the reference's."""
        if not self.feasible():
            return False
        met = (self.energy_fj <= ENERGY_MAX_FJ and self.worst_delay() <= DELAY_MAX_PS
               and self.worst_memory() <= MEMORY_MAX_MV and self.ck_energy_fj <= CK_ENERGY_MAX_FJ)
        return met and (reference_fj is None or self.total_fj() <= reference_fj)


def objective(outcome):
    """Energy plus the CK pin's energy in fJ, with PS_WEIGHT fJ for every ps by which the worst delay
    passes its row (an undecided corner counts as UNDECIDED_PS), MV_WEIGHT fJ for every mV by which
    the worst memory passes its bound, and CK_WEIGHT fJ for every fJ on CK past its bound. A trial
    with no energy, no CK energy or no memory figure is INFEASIBLE."""
    if outcome.total_fj() is None or not outcome.delay_ps or outcome.reason.startswith(("build", "design point", "energy", "memory")):
        return INFEASIBLE
    if outcome.worst_memory() is None:
        return INFEASIBLE
    worst = max(UNDECIDED_PS if value is None else value for value in outcome.delay_ps.values())
    return (outcome.total_fj() + PS_WEIGHT * max(0.0, worst - DELAY_MAX_PS)
            + MV_WEIGHT * max(0.0, outcome.worst_memory() - MEMORY_MAX_MV)
            + CK_WEIGHT * max(0.0, outcome.ck_energy_fj - CK_ENERGY_MAX_FJ))


# files a trial's own copy of the project needs
COPIED = ("signoff", "benches", "luslatch", "pyproject.toml")


def _project(root, folder, text):
    folder.mkdir(parents=True)
    for name in COPIED:
        source = root / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, folder / name)
    (folder / "designs").mkdir()
    (folder / "designs" / "comparator.toml").write_text(text)


def evaluate(text, folder, root, cores, corners=DELAY_CORNERS, memory_corners=MEMORY_CORNERS, python="python3"):
    """Builds the trial's point in its own copy of the project and runs energy at tt, delay at the
    corners and memory at the memory corners through signoff, one bench run a core."""
    root, folder = Path(root), Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    base = folder / "base"
    _project(root, base, text)
    built = subprocess.run([python, "-m", "luslatch.cli", "build", "designs/comparator.toml", "--out", "build"],
                           cwd=base, capture_output=True, text=True, timeout=300)
    if built.returncode != 0:
        return Outcome(reason="build: " + (built.stderr.strip().splitlines() or ["no message"])[-1])
    (base / "cells").mkdir()
    for netlist in (base / "build" / "netlist").glob("*.spice"):
        shutil.copy(netlist, base / "cells" / netlist.name)
    jobs = ([("memory", corner) for corner in memory_corners] + [("energy", "tt")]
            + [("delay", corner) for corner in corners])
    running = []
    for index, (bench, corner) in enumerate(jobs):
        here = folder / f"{bench}_{corner}"
        shutil.copytree(base, here, symlinks=True)
        command = ["taskset", "-c", str(cores[index % len(cores)]), "signoff", "sim", CONFIG, bench,
                   "--corner", corner, "--at", "temp=27"]
        running.append((bench, corner, subprocess.Popen(command, cwd=here, stdout=subprocess.PIPE,
                                                       stderr=subprocess.STDOUT, text=True)))
    outcome = Outcome()
    for bench, corner, process in running:
        out, _ = process.communicate(timeout=1800)
        (folder / f"{bench}_{corner}.log").write_text(out)
        if bench == "energy":
            outcome.energy_fj = figures(out, "energy", "energy_fj").get(corner)
            outcome.ck_energy_fj = figures(out, "energy", "ck_energy_fj").get(corner)
            if outcome.energy_fj is None or outcome.ck_energy_fj is None:
                outcome.reason = outcome.reason or f"energy at {corner}: no figure"
        elif bench == "memory":
            outcome.memory_mv[corner] = figures(out, "memory", "memory_mv").get(corner)
            if outcome.memory_mv[corner] is None:
                outcome.reason = outcome.reason or f"memory at {corner}: no figure"
        else:
            outcome.delay_ps[corner] = figures(out, "delay", "delay_ps").get(corner)
            outcome.dstr_ps[corner] = figures(out, "delay", "dstr_ps").get(corner)
            if outcome.delay_ps[corner] is None:
                outcome.reason = outcome.reason or f"delay at {corner}: no decision of the right sign"
    return outcome


def widths_of(text):
    """The searched widths of a design point, as a trial's parameters."""
    point = design.parse(text, "<start>")
    return {name: point.device(name).w_um for name, _, _ in SPACE}


def read_points(text, start):
    """Chosen points from JSON lines, each {device: width} of searched devices, the rest taken from
    start; a line that is not such a mapping, or names a device the search does not size, fails."""
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            changes = json.loads(line)
        except json.JSONDecodeError as error:
            raise SearchError(f"points line {number}: {error.msg}") from None
        if not isinstance(changes, dict) or not changes:
            raise SearchError(f"points line {number}: not a mapping of widths")
        for name, width in changes.items():
            if name not in start:
                raise SearchError(f"points line {number}: {name} is not a searched device")
            if not isinstance(width, (int, float)) or isinstance(width, bool):
                raise SearchError(f"points line {number}: {name} has no width in um")
        points.append({**start, **{name: float(width) for name, width in changes.items()}})
    if not points:
        raise SearchError("the points file holds no point")
    return points


def run(base_text, trials, seed, evaluator, record, lvt=(), enqueue=(), reference_fj=None):
    """An optuna study of `trials` trials from a fixed seed. evaluator(text, number) gives an Outcome;
    every trial goes into the record file as one JSON line, marked accepted where it meets every
    searched row with a sum no higher than reference_fj. With no reference, the first enqueued trial's
    sum is the reference (the design point's own, from the command line). Returns the study."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=min(15, trials), multivariate=True)
    study = optuna.create_study(sampler=sampler)
    for params in enqueue:
        study.enqueue_trial(params)
    reference = {"fj": reference_fj}

    def one(trial):
        params = {name: trial.suggest_float(name, low, high) for name, low, high in SPACE}
        try:
            text = point_text(base_text, params, lvt)
        except (SearchError, design.DesignError) as error:
            outcome = Outcome(reason=f"design point: {error}")
        else:
            outcome = evaluator(text, trial.number)
        value = objective(outcome)
        if reference["fj"] is None and enqueue and trial.number == 0:
            reference["fj"] = outcome.total_fj()
        accepted = outcome.meets(reference["fj"]) and (reference["fj"] is not None or not enqueue)
        with open(record, "a") as out:
            out.write(json.dumps({"trial": trial.number, "seed": seed, "lvt": sorted(lvt), "value": value,
                                  "accepted": accepted, "reference_fj": reference["fj"],
                                  "energy_fj": outcome.energy_fj, "ck_energy_fj": outcome.ck_energy_fj,
                                  "delay_ps": outcome.delay_ps, "memory_mv": outcome.memory_mv,
                                  "dstr_ps": outcome.dstr_ps, "reason": outcome.reason,
                                  "widths": {name: sizes(params)[name][0] for name, _, _ in SPACE}}) + "\n")
        return value

    study.optimize(one, n_trials=trials)
    return study
