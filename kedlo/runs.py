"""Figures that finished signoff sim runs printed, read back from their run folders."""

import itertools
import re
import tomllib
from pathlib import Path

from kedlo.measure import MeasurementError

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figures(folder):
    """'name = number' lines of run.log and post.log; the last value of a name wins."""
    folder = Path(folder)
    logs = [folder / name for name in ("run.log", "post.log") if (folder / name).is_file()]
    if not logs:
        raise MeasurementError(f"{folder}: no run.log")
    values = {}
    for log in logs:
        for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise MeasurementError(f"{log}:{number}: {match[2]!r} is not a number") from None
    return values


def first_error(folder):
    """The first line of a run's logs that says error, for a run without its figures."""
    for name in ("run.log", "post.log"):
        log = Path(folder) / name
        if log.is_file():
            for line in log.read_text(errors="replace").splitlines():
                if "error" in line.lower():
                    return line.strip()
    return ""


def run_folder(out, bench, corner, **parameters):
    """The folder of one run under OUT/spec/BENCH, named by signoff from the corner and --at values."""
    root = Path(out) / "spec" / bench
    names = set()
    for order in itertools.permutations(parameters.items()):
        for spell in (lambda value: str(float(value)), str):
            names.add(corner + "".join(f"_{name}_{spell(value)}" for name, value in order))
    matches = [root / name for name in sorted(names) if (root / name).is_dir()]
    if len(matches) > 1:
        raise MeasurementError(f"{len(matches)} runs of {bench} at {corner} {parameters}")
    return matches[0] if matches else None


def spec_rows(*paths):
    """[[spec]] rows of configuration files by name (no includes followed)."""
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["name"]] = row
    return rows


def limit(rows, name, side):
    if name not in rows or side not in rows[name]:
        raise MeasurementError(f"no {side} limit for row {name}")
    return float(rows[name][side])
