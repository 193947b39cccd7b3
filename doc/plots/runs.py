"""Reading the run folders that signoff leaves under spec/: where each run sat, what it printed, which netlist."""

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# signoff names a run folder CORNER, then _vdd_X and _temp_X for an --at or row value, then _sample_N
FOLDER = re.compile(
    r"(?P<corner>[a-z][a-z0-9_]*?)(?:_vdd_(?P<vdd>\d+(?:\.\d+)?))?(?:_temp_(?P<temp>-?\d+(?:\.\d+)?))?"
    r"(?:_sample_(?P<sample>\d+))?")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]


class RunError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    vdd: float
    sample: int | None
    folder: Path
    extracted: bool
    temp: float | None = None  # set where a row or --at moved the corner's temperature

    @property
    def where(self):
        sample = f" sample {self.sample}" if self.sample is not None else ""
        temp = f", {self.temp:g} °C" if self.temp is not None else ""
        return f"{self.corner}{sample}, {self.vdd:.1f} V{temp}"

    @property
    def log(self):
        for name in ("post.log", "command.log"):
            if (self.folder / name).is_file():
                return self.folder / name
        raise RunError(f"{self.folder} has neither post.log nor command.log")


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass(frozen=True)
class Spread:
    count: int
    mean: float
    sigma: float
    least: float
    greatest: float


# run folders

def supply(folder):
    """The supply of a run, from the .param vdd of its deck or, for a command bench, of its header."""
    for name in ("run.sp", "header.spice"):
        if (folder / name).is_file():
            text = (folder / name).read_text()
            break
    else:
        raise RunError(f"{folder} has neither run.sp nor header.spice")
    match = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M | re.I)
    if not match:
        raise RunError(f"{folder / name}: no .param vdd")
    try:
        return float(match[1])
    except ValueError:
        raise RunError(f"{folder / name}: unreadable supply voltage {match[1]!r}") from None


def extracted(folder):
    """True when the run simulated core from its layout, as the header of its cells.spice says."""
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise RunError(f"{netlist} is missing, so the run's netlist is unknown")
    return bool(re.search(r"^\* core, extracted\b", netlist.read_text(), re.M))


def runs(spec, bench):
    """Every run of one bench under spec/, in folder order."""
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise RunError(f"{folder} is missing: the run has no {bench} bench")
    found = []
    for path in sorted(folder.iterdir()):
        if not path.is_dir():
            continue
        match = FOLDER.fullmatch(path.name)
        if not match:
            raise RunError(f"{path}: not a run folder that signoff names")
        sample = int(match["sample"]) if match["sample"] else None
        vdd = supply(path)
        if match["vdd"] and abs(float(match["vdd"]) - vdd) > 1e-9:
            raise RunError(f"{path}: the folder says {match['vdd']} V and the run {vdd:g} V")
        temp = float(match["temp"]) if match["temp"] else None
        found.append(Run(bench, match["corner"], vdd, sample, path, extracted(path), temp))
    if not found:
        raise RunError(f"{folder} holds no runs")
    return found


# printed figures

def read_figures(path, names=None):
    """The values printed as 'name = value' in a run log, for each of names, in order; each must be there.

    With names None, every name printed, of which there must be one at least.
    """
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    found = {name: [] for name in names or []}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        name, equals, text = line.partition("=")
        name = name.strip()
        if names is None and equals:
            found.setdefault(name, [])
        if not equals or name not in found:
            continue
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}:{number}: unreadable value in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: {name} is not finite")
        found[name].append(value)
    missing = [name for name, values in found.items() if not values]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    if not found:
        raise RunError(f"{path}: no figures")
    return found


def read_values(path):
    """The rows of a values.csv that signoff wrote."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise RunError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUE_COLUMNS):
            raise RunError(f"{path}:{number}: {len(line)} fields for {len(VALUE_COLUMNS)} columns")
        row, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}:{number}: unreadable value {text!r}") from None
        if not math.isfinite(value) or not row or not where:
            raise RunError(f"{path}:{number}: unreadable line {','.join(line)!r}")
        values.append(Value(row, where, value, unit, netlist))
    if not values:
        raise RunError(f"{path} holds no values")
    return values


# statistics

def spread(values):
    """Count, mean, sample standard deviation and range."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise RunError(f"{len(values)} values, too few for a spread")
    return Spread(len(values), float(values.mean()), float(values.std(ddof=1)), float(values.min()), float(values.max()))
