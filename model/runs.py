"""Runs that the sign-off has made of other benches at the same corner, for the model to reuse."""

import os
import re
import sys
import time
from pathlib import Path

SUBCKT = re.compile(r"(?ims)^\.subckt\s+(\S+)\b.*?^\.ends\b[^\n]*")
PARAM = re.compile(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)\s*$")
POLL_S = 20


def folder(bench, name):
    """signoff's folder for bench BENCH at point NAME in the run that started this command, or None."""
    own = os.environ.get("SIGNOFF_DIR")
    if not own:
        return None
    return Path(own).resolve().parent.parent / bench / name


def point_name(corner, **conditions):
    """signoff's name for a point: the corner, then each condition as NAME_VALUE in its order."""
    return "_".join([corner, *(f"{key}_{value}" for key, value in conditions.items())])


def subcircuits(text):
    return {match[1].lower(): match[0] for match in SUBCKT.finditer(text)}


def last_parameters(deck):
    """Each .param that a deck sets, at the value of its last line."""
    return {name.lower(): value for name, value in PARAM.findall(deck)}


def same_circuit(run, header, netlist, parameters=None, deck="run.sp"):
    """True when the run in RUN simulated each cell that it shares with NETLIST as it stands there, under
    every line of HEADER. A bench's netlist holds only the cells that its deck uses, so a cell of NETLIST that
    the run lacks played no part in it. RUN's DECK must also set each of PARAMETERS last to the value given.
    """
    try:
        cells = subcircuits((run / "cells.spice").read_text())
        text = (run / deck).read_text()
        wanted = subcircuits(Path(netlist).read_text())
        settings = [line for line in Path(header).read_text().splitlines() if line.strip() and not line.startswith("*")]
    except OSError:
        return False
    shared = set(cells) & set(wanted)
    if not shared or not settings:
        return False
    if any(cells[name] != wanted[name] for name in shared):
        return False
    lines = set(text.splitlines())
    if any(line not in lines for line in settings):
        return False
    values = last_parameters(text)
    return all(values.get(name.lower()) == str(value) for name, value in (parameters or {}).items())


def wait_for(run, ready, wait_s):
    """ready(RUN) once it gives a value; None if RUN never started or gives nothing within WAIT_S."""
    deadline = time.monotonic() + wait_s
    while run.is_dir():
        value = ready(run)
        if value is not None:
            return value
        if time.monotonic() > deadline:
            return None
        time.sleep(POLL_S)
    return None


def posted(figure):
    """A ready test: the run's ngspice log, once its post has printed FIGURE (so ngspice has ended)."""
    pattern = re.compile(rf"(?m)^\s*{re.escape(figure)}\s*=\s*\S+")

    def ready(run):
        post, log = run / "post.log", run / "run.log"
        if post.is_file() and log.is_file() and pattern.search(post.read_text(errors="replace")):
            return log.read_text(errors="replace")
        return None

    return ready


def reuse(bench, name, figure, header, netlist, parameters=None, wait_s=3600):
    """(folder, log) of signoff's run of BENCH at NAME for the same circuit, or None to simulate here."""
    run = folder(bench, name)
    if run is None:
        return None
    log = wait_for(run, posted(figure), wait_s)
    if log is None:
        print(f"model: no finished {bench} run at {name}, simulated here", file=sys.stderr)
        return None
    if not same_circuit(run, header, netlist, parameters):
        print(f"model: the {bench} run at {name} simulated another circuit, simulated here", file=sys.stderr)
        return None
    print(f"model: {bench} at {name} taken from {run}", file=sys.stderr)
    return run, log
