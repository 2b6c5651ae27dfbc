"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
import os
import re
import resource
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A simulation result that is missing, garbled or can't give the figure."""


def run_dir():
    """Folder of the current run: $SIGNOFF_DIR under signoff, else the working folder."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def corner_value(name):
    """A corner parameter that signoff sets as $SIGNOFF_<NAME>, such as VDD, DVDD or VCM."""
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise MeasureError(f"SIGNOFF_{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"SIGNOFF_{name} is not a number: {value!r}") from None


def corner_name():
    """Name of the corner that signoff runs, $SIGNOFF_CORNER."""
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise MeasureError("SIGNOFF_CORNER is not set")
    return name


def read(path, names=()):
    """Return {vector name: numpy array} from one wrdata file.

    Every name in `names` must be present; every value must be a finite number.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    header, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the {len(header)} named columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not a finite number")
    vectors = {name: data[:, column] for column, name in enumerate(header)}
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)}")
    time = vectors[header[0]]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return vectors


def figure(name, value, digits=6):
    """Format one figure as the line that the sign-off reads."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name}: no value")
    return f"{name} = {value:.{digits}g}"


def printed_once(text, name):
    """The one value that a deck printed as `name = value`."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"the deck printed {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"unparsed {name}: {found[0]}") from None


def cpu_seconds():
    """User and system CPU of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total
