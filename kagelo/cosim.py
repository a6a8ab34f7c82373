"""kg_ctrl in ngspice: the logic compiled by Icarus Verilog runs as a d_cosim element
(simulation="ivlng") beside the analog blocks or the loop model.

A bench uses it like this:

    vvp = cosim.compile_host(folder / "host.vvp")
    cosim.write_commands(folder / "commands.txt", [(2, "reset", 1), (400, "write", 1, 11)])
    lines = cosim.host_lines(vvp, vdd, "ref", "div_clk", "lockwin", "goodwin",
                             {pin: pin for pin in cosim.HOST_PINS})
    log = spice.run(deck, name, folder)    # ngspice must run in the vvp's folder
    cosim.check_log(log)
    events = cosim.read_events(folder / "events.txt")

The host (rtl/bench/kg_ctrl_cosim.sv) holds kg_ctrl and a register master on ref_clk.
It reads ref, div_clk, lockwin and goodwin from the deck and drives the HOST_PINS nodes. Its
commands are (cycle, operation, arguments), launched on that rising reference edge,
counted from 0:

    reset LEVEL        rst_n
    standby LEVEL      the standby request
    write ADDRESS DATA one register write
    read ADDRESS       one read, logged as readADDRESS

Between commands the host reads STATUS. Its event log has one "time_ns name value" line
for every change of lock, clk_good, status, band, enables (STATES names them), ratio (the
divide ratio that the pins select), window and good (lockwin and goodwin taken on the rising
edge), for every read, and a cycle count every 256 cycles.
"""

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
HOST = RTL / "bench" / "kg_ctrl_cosim.sv"
HOST_TOP = "kg_ctrl_cosim"
COMMANDS = RTL / "bench" / "kg_commands.sv"

# the host's output vector, most significant bit first
HOST_PINS = ("ref_en", "bias_en", "cp_en", "ring_en", "preset", "div_rst",
             "band3", "band2", "band1", "band0", "div_p2", "div_p1", "div_p0", "div_ext")

OPERATIONS = {"reset": 1, "standby": 1, "write": 2, "read": 1}

# enables as the host logs them: ref_en bias_en cp_en ring_en preset div_rst
# ref_en moves half a cycle after the others, which gives the two short states
STATES = {0b000001: "sleep", 0b010111: "prepare", 0b010110: "search",
          0b010101: "release", 0b011100: "opening", 0b111100: "closed", 0b100001: "closing"}


class CosimError(RuntimeError):
    pass


def design_sources():
    """The kg_ctrl design files, one block a file."""
    sources = sorted(RTL.glob("*.sv"))
    if not any(path.name == "kg_ctrl.sv" for path in sources):
        raise CosimError(f"kg_ctrl.sv not found in {RTL}")
    return sources


def compile_design(output, top, sources, parameters=None):
    """Compile sources with iverilog into the vvp file output and return its path.

    parameters sets the top module's parameters; a str value is passed as a string.
    """
    if shutil.which("iverilog") is None:
        raise CosimError("iverilog is not installed")
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-o", str(output), "-s", top]
    for name, value in (parameters or {}).items():
        text = f'"{value}"' if isinstance(value, str) else str(value)
        command.append(f"-P{top}.{name}={text}")
    command += [str(path) for path in sources]
    result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise CosimError(f"iverilog failed ({result.returncode}): {result.stderr.strip()[:2000]}")
    return output


def compile_host(output, commands="commands.txt", events="events.txt"):
    """kg_ctrl with its register host, compiled for d_cosim."""
    sources = [HOST, COMMANDS] + design_sources()
    return compile_design(output, HOST_TOP, sources,
                          {"COMMANDS": str(commands), "EVENTS": str(events)})


def element_lines(name, vvp, inputs, outputs, vdd, rise=100e-12, fall=100e-12):
    """SPICE lines for a d_cosim element running vvp under Icarus.

    inputs and outputs are node names in the order of the module's input and output
    vectors, most significant bit first. Inputs are read at vdd/2 by adc_bridges, and
    outputs drive their nodes from dac_bridges between 0 and vdd with the given edges.

    The deck names vvp without its folder, so ngspice must run in that folder. This is
    because ngspice folds the deck to lower case, path included.
    """
    if not inputs or not outputs:
        raise CosimError("a co-simulated element needs inputs and outputs")
    vvp = Path(vvp).name
    if vvp != vvp.lower() or " " in vvp:
        raise CosimError(f"ngspice would not find {vvp}: use a lower-case name without spaces")
    digital_in = [f"{name}_i_{node}" for node in inputs]
    digital_out = [f"{name}_o_{node}" for node in outputs]
    return [
        f"a{name}_in [{' '.join(inputs)}] [{' '.join(digital_in)}] {name}_sense",
        f"a{name} [{' '.join(digital_in)}] [{' '.join(digital_out)}] {name}_logic",
        f"a{name}_out [{' '.join(digital_out)}] [{' '.join(outputs)}] {name}_drive",
        f".model {name}_sense adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g}"
        " rise_delay=1e-12 fall_delay=1e-12",
        f'.model {name}_logic d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        f".model {name}_drive dac_bridge out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g}"
        f" input_load=0 t_rise={rise:.6g} t_fall={fall:.6g}",
    ]


def host_lines(vvp, vdd, ref, div_clk, lockwin, goodwin, outputs, name="ctrl"):
    """d_cosim lines for the host: inputs ref, div_clk, lockwin, goodwin; outputs in HOST_PINS order.

    outputs maps each pin in HOST_PINS to its node in the deck.
    """
    missing = [pin for pin in HOST_PINS if pin not in outputs]
    if missing:
        raise CosimError(f"host outputs missing {missing}")
    return element_lines(name, vvp, [ref, div_clk, lockwin, goodwin],
                         [outputs[pin] for pin in HOST_PINS], vdd)


# what ivlng prints when the logic did not start; ngspice carries on without it
COSIM_FAULTS = re.compile(r"Unable to open input file|mismatched XSPICE/co-simulator"
                          r"|VVP ERROR|SORRY:|Assertion .* failed|cannot open", re.I)


def check_log(text):
    """Raise if an ngspice log shows that the co-simulated logic did not run as placed."""
    bad = [line.strip() for line in text.splitlines() if COSIM_FAULTS.search(line)]
    if bad:
        raise CosimError("co-simulation failed: " + "; ".join(bad[:5]))


def write_commands(path, commands):
    """Write the host's command file from (cycle, operation, *arguments) tuples."""
    lines = []
    for command in commands:
        cycle, operation, *arguments = command
        if operation not in OPERATIONS or len(arguments) != OPERATIONS[operation]:
            raise CosimError(f"bad host command {command}")
        if int(cycle) < 0 or any(int(value) < 0 for value in arguments):
            raise CosimError(f"bad host command {command}")
        lines.append(" ".join(str(int(value)) if index != 1 else str(value)
                              for index, value in enumerate(command)))
    Path(path).write_text("\n".join(lines) + "\n")


@dataclass
class Event:
    time: float
    name: str
    value: int


EVENT = re.compile(r"^(-?[0-9.]+) ([a-z_]+[0-9]?) (-?[0-9]+)$")


def read_events(path):
    """The host's event log as a list of Event, times in seconds.

    A missing file, an empty log or any line that does not parse is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise CosimError(f"missing event log {path}")
    events = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = EVENT.match(line.strip())
        if not match:
            raise CosimError(f"{path}:{number}: unreadable event {line!r}")
        events.append(Event(float(match.group(1)) * 1e-9, match.group(2), int(match.group(3))))
    if not events or events[0].name != "commands":
        raise CosimError(f"{path}: the log does not start with the command count")
    if any(event.name == "unknown_command" for event in events):
        raise CosimError(f"{path}: the host met an unknown command")
    return events


def states(events):
    """(time, state) for every change of the enables, state named as in STATES."""
    found = []
    for event in events:
        if event.name == "enables":
            state = STATES.get(event.value, f"enables_{event.value:06b}")
            if not found or found[-1][1] != state:
                found.append((event.time, state))
    return found


def trace(events, name, start=0.0):
    """(time, value) for every logged change of one name, with the value at start first."""
    value = None
    found = []
    for event in events:
        if event.name != name:
            continue
        if event.time <= start:
            value = event.value
        else:
            found.append((event.time, event.value))
    return ([(start, value)] if value is not None else []) + found


def value_at(events, name, time):
    """The last logged value of name at or before time, or None."""
    value = None
    for event in events:
        if event.name == name and event.time <= time:
            value = event.value
    return value


def searches(events, start, end):
    """Searches begun in start <= time < end (seconds)."""
    return sum(1 for time, state in states(events) if state == "search" and start <= time < end)


def rises(events, name, bit, start, end):
    """Times in start < time <= end at which the given bit of name went from 0 to 1."""
    previous = value_at(events, name, start) or 0
    found = []
    for event in events:
        if event.name != name or event.time <= start:
            continue
        if event.time > end:
            break
        if event.value & bit and not previous & bit:
            found.append(event.time)
        previous = event.value
    return found


def first_time(events, name, value, start, end):
    """The first time in start < time <= end at which name was logged with value, or None."""
    for event in events:
        if event.name == name and start < event.time <= end and event.value == value:
            return event.time
    return None


def search_counts(frequencies, ratio, ref_frequency, cycles=64):
    """Divided-clock edges that each band gives over the search's count of reference cycles."""
    return [frequency / ratio / ref_frequency * cycles for frequency in frequencies]


def best_bands(counts, target=64, tie=1.5):
    """Bands whose count is within tie of the count closest to target.

    tie allows for a count that is read to one edge with the clocks unaligned.
    """
    if not counts:
        raise CosimError("no band counts")
    errors = [abs(count - target) for count in counts]
    best = min(errors)
    return {band for band, error in enumerate(errors) if error <= best + tie}


LOCK_IN = 16
LOCK_OUT = 4
GOOD_IN = 16
GOOD_OUT = 2
SYNC_CYCLES = 2


def by_cycle(events, name, first_edge, period, cycles, initial=0):
    """The value of name after each rising reference edge 0 .. cycles - 1.

    Edge k lies at first_edge + k * period, and an event logged at an edge belongs to it.
    """
    values = []
    value = initial
    changes = [(round((event.time - first_edge) / period), event.value)
               for event in events if event.name == name]
    index = 0
    for cycle in range(cycles):
        while index < len(changes) and changes[index][0] <= cycle:
            value = changes[index][1]
            index += 1
        values.append(value)
    return values


def lock_misses(events, first_edge, period, start, end, window="window", flag="lock",
                cycles_in=LOCK_IN, cycles_out=LOCK_OUT):
    """Edges in start .. end - 1 at which the logged flag differs from the detector's rules.

    The rules: with the loop closed, the flag rises after cycles_in consecutive samples
    in the window and falls after cycles_out consecutive samples out of it, each sample
    taken SYNC_CYCLES edges earlier; with the loop open it is low. An edge where the loop
    opens or closes is not compared, because standby clears the flag one edge sooner.
    lock follows lockwin (logged as window) and clk_good follows goodwin (logged as good).
    """
    cycles = end + 2
    window = by_cycle(events, window, first_edge, period, cycles)
    lock = by_cycle(events, flag, first_edge, period, cycles)
    enables = by_cycle(events, "enables", first_edge, period, cycles)
    closed = [False] + [STATES.get(value) == "closed" for value in enables[:-1]]

    misses = []
    predicted = inside = outside = 0
    for cycle in range(cycles - 1):
        if not closed[cycle]:
            predicted = inside = outside = 0
        elif cycle >= SYNC_CYCLES and window[cycle - SYNC_CYCLES]:
            outside = 0
            if not predicted:
                inside += 1
                if inside == cycles_in:
                    predicted, inside = 1, 0
        else:
            inside = 0
            if predicted:
                outside += 1
                if outside == cycles_out:
                    predicted, outside = 0, 0
        if start <= cycle < end and closed[cycle] and closed[cycle + 1]:
            if predicted != lock[cycle]:
                misses.append(cycle)
    return misses


RESET_BENCH = RTL / "bench" / "kg_ctrl_reset_tb.sv"
UNKNOWN = re.compile(r"^unknown_outputs = ([0-9]+)$", re.M)


def run_vvp(vvp, folder, limit=None):
    """Run a compiled Icarus bench on its own and return what it printed."""
    if shutil.which("vvp") is None:
        raise CosimError("vvp is not installed")
    result = subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=limit)
    if result.returncode != 0:
        raise CosimError(f"vvp {vvp} failed ({result.returncode}): {result.stderr.strip()[:2000]}")
    return result.stdout


def reset_test(folder, sources=None):
    """Unknown output bits of kg_ctrl after reset, in Icarus, and the bench's report lines.

    sources defaults to the design files; a test passes a changed copy.
    """
    folder = Path(folder)
    vvp = compile_design(folder / "reset.vvp", "kg_ctrl_reset_tb",
                         [RESET_BENCH] + list(sources or design_sources()))
    text = run_vvp(vvp, folder)
    found = UNKNOWN.findall(text)
    if len(found) != 1:
        raise CosimError(f"the reset test printed no single unknown_outputs line:\n{text[-2000:]}")
    return int(found[0]), [line for line in text.splitlines() if line.startswith("#")]
