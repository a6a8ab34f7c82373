import os
import re
import resource
import subprocess
from contextlib import contextmanager
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


FATAL = re.compile(r"^(Error|ERROR|.*fatal|.*could not find a valid modelname|.*no such vector"
                   r"|.*Simulation interrupted|.*timestep too small|.*singular matrix)", re.I)


def header_lines():
    """Model and corner lines that the signoff command hands to a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"missing {path}")
    return [f".include {header}", f".include {netlist}"]


PLACEHOLDER = re.compile(r"@([a-z_][a-z0-9_]*)@")


def fill(template, values):
    """The deck text of template (a path or text) with each @name@ replaced by values[name].

    Every placeholder must have a value and every value a placeholder, so a renamed
    line in a deck can't leave a stale or empty field behind.
    """
    text = Path(template).read_text() if isinstance(template, Path) else str(template)
    found = set(PLACEHOLDER.findall(text))
    missing = sorted(found - set(values))
    unused = sorted(set(values) - found)
    if missing or unused:
        raise SimulationError(f"deck fields missing {missing}, unused {unused}")
    if not text.startswith("*"):
        raise SimulationError("a deck must begin with its title line")

    def value(match):
        item = values[match.group(1)]
        return "\n".join(item) if isinstance(item, (list, tuple)) else str(item)

    return PLACEHOLDER.sub(value, text)


def run_dir():
    path = Path(os.environ.get("SIGNOFF_DIR", "build/run"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def run(deck_text, name, folder=None, timeout_steps=None):
    """Run one batch ngspice session on a single thread and return its log.

    Any error line in the log voids the run, so a silent failure can't pass as a figure.
    """
    folder = Path(folder or run_dir()).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)],
                            cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    text += result.stdout
    bad = [line for line in text.splitlines() if FATAL.match(line.strip())]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{deck}: exit {result.returncode}: " + "; ".join(bad[:5]))
    return text


def children_cpu():
    """CPU seconds, user and system, of the finished child processes."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@contextmanager
def cpu_into(seconds, part):
    """Add the CPU time of the child processes that end inside the block to seconds[part]."""
    before = children_cpu()
    try:
        yield
    finally:
        seconds[part] = seconds.get(part, 0.0) + children_cpu() - before


def values(log_text):
    """The 'name = number' lines of a log, last one winning."""
    found = {}
    for line in log_text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def read_wrdata(path, names):
    """Columns written by 'wrdata' with wr_singlescale set: time first, then one column a vector."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(names) + 1 or data.shape[0] < 2:
        raise SimulationError(f"{path}: expected {len(names) + 1} columns, got shape {data.shape}")
    out = {"time": data[:, 0]}
    for index, name in enumerate(names):
        out[name] = data[:, index + 1]
    return out
