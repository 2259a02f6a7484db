"""Deck templates filled in for one run, ngspice in batch mode, and the figures a run prints."""

import re
import subprocess
from pathlib import Path

import numpy as np

MARKER = re.compile(r"<<(\w+)>>")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)

# lines of an ngspice log that void the run
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|transient op started|no such vector|"
    r"unable to open|could not find|unknown (model|subckt)|^\s*meas\w*\s.*failed|measure.*failed", re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    pass


def fill(template, values):
    """A deck template with every <<name>> replaced; a name without a value is an error."""
    text = Path(template).read_text()
    missing = sorted(set(MARKER.findall(text)) - set(values))
    if missing:
        raise SpiceError(f"{template}: no value for {', '.join(missing)}")
    return MARKER.sub(lambda match: str(values[match.group(1)]), text)


def project_deck(path, header, netlist, root):
    """A plain project deck as the corner's run: the header and cells go in, the deck's own cell copies out."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise SpiceError(f"{path} is empty")
    body = [line.replace("$ROOT", str(root)) for line in lines[1:]
            if not re.match(r"\s*\.include\s+\$ROOT/cells/", line, re.IGNORECASE)]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def run(text, workdir, name, minutes=20):
    """Run a deck in workdir; returns the log, or raises on any ngspice failure."""
    workdir = Path(workdir)
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True,
                              timeout=minutes * 60)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{name}: ngspice ran past {minutes} min") from error
    log = done.stdout + done.stderr
    (workdir / f"{name}.log").write_text(log)
    failure = FAILURE.search(log)
    if done.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit code {done.returncode}"
        raise SpiceError(f"{name}: {reason} (see {workdir / name}.log)")
    return log


def figures(log):
    """Every 'name = number' line of a log, the last value of each name."""
    return {name: float(value) for name, value in FIGURE.findall(log)}


def figure(log, name):
    values = figures(log)
    if name not in values:
        raise SpiceError(f"the run printed no {name}")
    return values[name]


def table(path, columns):
    """A wrdata file as an array of exactly the given number of columns and at least two rows."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise SpiceError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, expected {columns}")
    return data
