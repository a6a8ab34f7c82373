import fcntl
import hashlib
import os
import re
import resource
import shutil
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


def run(deck_text, name, folder=None, timeout_steps=None):
    """Run one batch ngspice session on a single thread and return its log.

    Any error line in the log voids the run, so a silent failure can't pass as a figure. A deck
    that asks for klu with a line of its own and fails is run once more with the sparse solver,
    which converged on every operating point of the ring on kg_reg that klu failed; the failed
    deck, log and CPU time are kept beside it as NAME_klu.sp, .log and .cpu, and the second run is judged
    as the first would have been.

    Inside a sign-off run a deck that another bench of the same run has already simulated, the same
    text with the same contents behind every project file it names, is not simulated again: its log
    and output files are copied in (see run_cache).
    """
    folder = Path(folder or run_dir()).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cache = run_cache()
    if cache is None:
        return _run_solvers(deck_text, name, folder)
    key = deck_key(deck_text, folder)
    cache.mkdir(parents=True, exist_ok=True)
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        entry = cache / key
        if entry.is_dir():
            return _from_cache(entry, deck_text, name, folder)
        before = _listing(folder)
        text = _run_solvers(deck_text, name, folder)
        after = _listing(folder)
        own = {f"{name}.sp", f"{name}.log", f"{name}.cpu", f"{name}_klu.sp", f"{name}_klu.log", f"{name}_klu.cpu"}
        outputs = [file for file, stamp in after.items() if before.get(file) != stamp and file not in own]
        partial = cache / f"{key}.part{os.getpid()}"
        shutil.rmtree(partial, ignore_errors=True)
        (partial / "files").mkdir(parents=True)
        for file in outputs:
            shutil.copy2(folder / file, partial / "files" / file)
        (partial / "log.txt").write_text(text)
        (partial / "source.txt").write_text(f"{folder / name}.sp\n")
        partial.rename(entry)
        return text


def run_cache():
    """The folder of decks already simulated in this sign-off run, or None outside one.

    A bench of a sign-off run works in OUT/spec/BENCH/CORNER, and each run starts from an empty
    OUT, so the folder OUT/spice_cache never outlives the run. A fault's copy works in
    OUT/faults/NAME/run/spec/BENCH/CORNER and uses the same folder: a deck's key covers every
    subcircuit that the deck reaches (deck_key), so a deck that reaches the planted fault is always
    simulated, and one that does not is the same simulation as in the run without the fault.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return None
    path = Path(folder).resolve()
    if len(path.parents) < 3 or path.parents[1].name != "spec":
        return None
    out = path.parents[2]
    if len(out.parents) >= 3 and out.parents[1].name == "faults" and out.name == "run":
        return out.parents[2] / "spice_cache"
    return out / "spice_cache"


_DIGESTS = {}
_EXPANDED = {}
PATH = re.compile(r"(?<![\w.~-])(/[\w.+\-/]+)")
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+['\"]?([^\s'\"]+)['\"]?\s*$", re.I)
RELATIVE = re.compile(r"^\s*(?:\.inc(?:lude)?|\.lib|pre_osdi|osdi)\s+['\"]?(?!/)", re.I | re.M)
TOKEN = re.compile(r"[\s=(),{}\[\]'\"]+")


def _kit():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def _digest(path, seen=()):
    """Content digest of a project file, with the project files it names digested in turn."""
    stat = path.stat()
    memo = (str(path), stat.st_mtime_ns, stat.st_size)
    if memo not in _DIGESTS:
        data = path.read_bytes()
        try:
            text = data.decode()
        except UnicodeDecodeError:
            digest = hashlib.sha256(data).hexdigest()
        else:
            # comment lines (the sign-off's netlist names its bench in one) do not reach ngspice
            text = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))
            digest = hashlib.sha256(_normal(text, seen + (str(path),)).encode()).hexdigest()
        _DIGESTS[memo] = digest
    return _DIGESTS[memo]


def _normal(text, seen=()):
    """text with each existing project file it names replaced by that file's digest.

    Files of the kit stay named by their paths, as they do not change within a run.
    """
    kit = _kit()

    def replace(match):
        name = match.group(1)
        path = Path(name)
        if name.startswith(kit) or name in seen or not path.is_file():
            return name
        return f"<{_digest(path, seen)}>"

    return PATH.sub(replace, text)


def _expanded(text, seen=()):
    """The lines of text without comments, each .include of a project file replaced by its lines."""
    kit = _kit()
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        match = INCLUDE.match(line)
        name = match.group(1) if match else ""
        path = Path(name)
        if match and not name.startswith(kit) and name not in seen and path.is_file():
            stat = path.stat()
            memo = (name, stat.st_mtime_ns, stat.st_size)
            if memo not in _EXPANDED:
                _EXPANDED[memo] = _expanded(path.read_text(errors="replace"), seen + (name,))
            lines += _EXPANDED[memo]
        else:
            lines.append(line)
    return lines


def _circuit(lines):
    """The lines outside subcircuits, and each subcircuit's definitions by lower-case name."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    top, blocks, current = [], {}, None
    for line in joined:
        words = line.split()
        word = words[0].lower() if words else ""
        if word == ".subckt" and current is None and len(words) > 1:
            name, current = words[1].lower(), [line]
        elif current is not None:
            current.append(line)
            if word == ".ends":
                blocks.setdefault(name, []).append("\n".join(current))
                current = None
        else:
            top.append(line)
    if current is not None:
        raise SimulationError(f"subcircuit {name} has no .ends")
    return top, blocks


def _reached(texts, blocks):
    """Names of the subcircuits named in texts, and in turn in their definitions."""
    todo = [word for text in texts for word in TOKEN.split(text.lower()) if word in blocks]
    found = set()
    while todo:
        name = todo.pop()
        if name in found:
            continue
        found.add(name)
        todo += [word for text in blocks[name] for word in TOKEN.split(text.lower()) if word in blocks]
    return found


def deck_key(deck_text, folder=None):
    """Digest of a deck as ngspice sees it: its own lines with the project files that it includes
    read in, every subcircuit that it reaches, the other project files that it names (by content),
    the .spiceinit, and the contents of the files in folder (where the deck runs) that it names
    relatively, such as a co-simulation's compiled logic. A subcircuit that the deck never calls
    leaves the key alone, so a deck whose circuit does not reach a changed cell keeps its key."""
    top, blocks = _circuit(_expanded(deck_text))
    reached = sorted(_reached(top, blocks))
    text = "\n".join(top + [definition for name in reached for definition in blocks[name]])
    init = Path(os.environ.get("SPICE_USERINIT_DIR", ".")) / ".spiceinit"
    extra = init.read_text() if init.is_file() else ""
    # the .spiceinit names the project's root (a fault's copy has its own) as ngspice's source path,
    # which only a relative file name would reach; every file that these decks name is absolute, and
    # a deck that names one relatively keeps the root in its key
    if not RELATIVE.search(text):
        extra = extra.replace(f"'{Path.cwd()}'", "'<project>'")
    local = []
    if folder is not None:
        for word in sorted(set(TOKEN.split(text)) - {""}):
            path = Path(folder) / word
            if "/" not in word and path.is_file():
                local.append(f"{word} <{hashlib.sha256(path.read_bytes()).hexdigest()}>")
    return hashlib.sha256("\n".join([_normal(text), extra] + local).encode()).hexdigest()


def _listing(folder):
    return {path.name: (path.stat().st_mtime_ns, path.stat().st_size) for path in folder.iterdir() if path.is_file()}


def _from_cache(entry, deck_text, name, folder):
    for file in (entry / "files").iterdir():
        shutil.copy2(file, folder / file.name)
    (folder / f"{name}.sp").write_text(deck_text)
    text = (entry / "log.txt").read_text()
    (folder / f"{name}.log").write_text(text)
    source = (entry / "source.txt").read_text().strip()
    (folder / f"{name}.cached").write_text(f"the same deck ran as {source}; its log and outputs are copies\n")
    print(f"# {name}: the same deck ran as {source}; its log and outputs are copied", file=sys.stderr)
    return text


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
