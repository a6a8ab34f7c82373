import os
import re
import resource
import subprocess
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


FATAL = re.compile(r"^(Error|ERROR|.*fatal|.*could not find a valid modelname|.*no such vector"
                   r"|.*Simulation interrupted|.*timestep too small|.*singular matrix|.*source stepping failed)", re.I)


def header_lines():
    """Model and corner lines that the signoff command hands to a command bench.

    The cells are included through a copy with their parallel transistors merged (merge_parallel),
    written beside the bench's run folder.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"missing {path}")
    merged = run_dir().resolve() / "cells_merged.spice"
    merged.write_text(merge_parallel(Path(netlist).read_text()))
    return [f".include {header}", f".include {merged}"]


# the geometry that a merged call averages, in drain and source pairs
AREAS = (("ad", "as"), ("pd", "ps"))
MERGED_AWAY = ("ad", "as", "pd", "ps", "m", "mult")


def _transistor(line):
    """(name, [d, g, s, b], model, {param: text}) of a one-line kit transistor call, else None."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x") or "fet" not in words[5].lower():
        return None
    params = {}
    for word in words[6:]:
        if word.count("=") != 1:
            return None
        key, value = word.split("=")
        params[key.lower()] = value
    return words[0], words[1:5], words[5], params


def _finger(line, following, block):
    """(key, nets, count, areas) of a transistor call that can be merged, else None."""
    found = _transistor(line)
    if found is None or following.lstrip().startswith("+"):
        return None
    _, (drain, gate, source, body), model, params = found
    count = params.get("m", params.get("mult", "1"))
    if count != params.get("mult", count):
        return None
    try:
        count = float(count)
        areas = {field: float(params.get(field, "0")) for field in ("ad", "as", "pd", "ps")}
    except ValueError:
        return None
    if drain.lower() > source.lower():
        drain, source = source, drain
        for first, second in AREAS:
            areas[first], areas[second] = areas[second], areas[first]
    rest = tuple(sorted((key, value.lower()) for key, value in params.items() if key not in MERGED_AWAY))
    nets = [drain, gate, source, body]
    return (block, model.lower(), *(net.lower() for net in nets), rest), nets, count, areas


def merge_parallel(text):
    """The netlist with the like transistors of each subcircuit that share all four nets merged.

    An extracted layout lists every finger as its own transistor (798 in kg_ring against 281 sets).
    Fingers of one model, width, length and further parameters whose drain and source join the
    same two nets (either way round), on the same gate and body, become one call with m and mult
    set to their sum, and with drain and source areas and perimeters averaged over them. The kit's
    model multiplies every current, charge and noise by m, and junction charge is linear in area
    and perimeter, so the merged call carries the same currents; mult sets the mismatch of a
    Monte Carlo sample to that of the whole set. The first finger's name and place are kept, and a
    transistor with no like neighbour keeps its line. A call with a continuation line, a value that
    is not a number, or m unlike mult is kept as it is.
    """
    lines = text.splitlines()
    block = 0
    sets = {}
    fingers = []
    for index, line in enumerate(lines):
        if line.lstrip().lower().startswith((".subckt", ".ends")):
            block += 1
        found = _finger(line, lines[index + 1] if index + 1 < len(lines) else "", block)
        fingers.append(found)
        if found is not None:
            sets.setdefault(found[0], []).append(index)
    out = []
    for index, line in enumerate(lines):
        found = fingers[index]
        if found is None or len(sets[found[0]]) == 1:
            out.append(line)
            continue
        members = sets[found[0]]
        if index != members[0]:
            continue
        weights = [fingers[k][2] for k in members]
        count = sum(weights)
        areas = {field: sum(w * fingers[k][3][field] for w, k in zip(weights, members)) / count
                 for field in ("ad", "as", "pd", "ps")}
        name, _, model, params = _transistor(line)
        kept = [f"{key}={value}" for key, value in params.items() if key not in MERGED_AWAY]
        out.append(" ".join([name, *found[1], model, *kept, *(f"{field}={areas[field]:.6g}" for field in areas),
                             f"m={count:g}", f"mult={count:g}"]))
    return "\n".join(out) + "\n"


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


KLU_LINE = "option klu"
SPARSE_LINE = "option sparse"


def run(deck_text, name, folder=None):
    """Run one batch ngspice session on a single thread and return its log.

    Any error line in the log voids the run, so a silent failure can't pass as a figure. A deck
    that asks for klu with a line of its own and fails is run once more with the sparse solver,
    which converged on every operating point of the ring on kg_reg that klu failed; the failed
    deck, log and CPU time are kept beside it as NAME_klu.sp, .log and .cpu, and the second run is judged
    as the first would have been.
    """
    folder = Path(folder or run_dir()).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return _run_solvers(deck_text, name, folder)


def _run_solvers(deck_text, name, folder):
    lines = deck_text.splitlines()
    try:
        return _run_once(deck_text, name, folder)
    except SimulationError as error:
        if KLU_LINE not in (line.strip().lower() for line in lines):
            raise
        for suffix in (".sp", ".log", ".cpu"):
            failed = folder / f"{name}{suffix}"
            if failed.exists():
                failed.replace(folder / f"{name}_klu{suffix}")
        print(f"# {name}: klu failed ({error}); run again with the sparse solver", file=sys.stderr)
        sparse = "\n".join(SPARSE_LINE if line.strip().lower() == KLU_LINE else line for line in lines) + "\n"
        return _run_once(sparse, name, folder)


def _run_once(deck_text, name, folder):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    before = children_cpu()
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)],
                            cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    # the session's own CPU time beside its log, for the time budget (README, CPU time and CI)
    (folder / f"{name}.cpu").write_text(f"cpu_s = {children_cpu() - before:.2f}\n")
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
