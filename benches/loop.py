import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kagelo import loop, measure, model, spice  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import strobe as strobe_bench  # noqa: E402
import supply as supply_bench  # noqa: E402

BENCHES = ROOT / "benches"

RATIO = 16
TARGET = 800e6
REF_PERIOD = 20e-9
WINDOW = 100e-12
LOCK_CYCLES = 16
MAX_STEP = 25e-12
RELTOL = 1e-3
EDGE = 100e-12
# the settling run has no transistor ring, so the error control can time its detector and pump;
# with reltol 1e-4 its phase errors at 250 ps steps follow those at 25 ps within 3 ps
SETTLING_STEP = 250e-12
SETTLING_RELTOL = 1e-4

# start of every closed-loop run
RING_START = 0.5e-9
# the ring enable charges the band slices' control lines from vcn, a dip of about 50 mV on the
# extracted ring at ss_1v71_m40C that vcn recovers from through R, so the first reference edge
# waits for it (at 120 ns with the 25 kOhm filter resistor vcn still sat 1.3 mV below C1)
RELEASE = 180e-9
# the same charge comes out of C1 (about 4 mV at ss_1v71_m40C), so a transistor run whose trial
# shows C1 lower than this at the release starts again from that much higher
C1_DROP = 0.5e-3
# the step run holds vcn at its start through a switch while the ring starts, as the preset
# holds it in the product, so the enable's dip never reaches C1; with vcn held the ring settled within
# 0.02 MHz of its final frequency 50 ns after the enable (tt_1v80_27C, 800.14 MHz at 50 ns and 800.15
# at 60 and 70 ns), so the divider is released at 80 ns
HELD_RELEASE = 80e-9
# vcn sat 0.3 mV below C1 in the first cycle when the hold opened with the reference gate, and came
# back through R with about 14 ns (tt_1v80_27C), so the hold opens 20 ns before the release
HOLD_OPEN = 60e-9
REF_EARLIEST = 2e-9
# the first divided edge came 18.1 to 18.8 ns after the release at the three corners
TRIAL_SPAN = 22e-9
SAMPLE_LEAD = 200e-12
# the ring puts about 1 mV of ripple on vcn at the stages' rate, so the per-cycle samples that are
# compared are means over one output period
SAMPLE_SPAN = 1 / TARGET

# settling run and the whole transistor loop
START_LAG = 2e-9
# the settling run settles within 0.9 us (45 cycles) at the three corners, and its last 16 cycles are read
SETTLE_CYCLES = 64
# the whole loop from the preset at ss_1v71_m40C starts 16 MHz fast, and its phase error was still
# 96 ps from its settled value after 96 cycles, with R C1 about 0.7 us, so that run has 160
FULL_CYCLES = 160

# transistor run: a step of the divided edge STEP_LAG late, STEP_CYCLES cycles, then the reference
# STEP_LAG later from the next edge on and STEP_CYCLES more
STEP_LAG = 100e-12
STEP_CYCLES = 10
MODEL_LAG_TOLERANCE = 2e-12
# the ring is read between the release and the first divided edge, with the divider running, which
# slows it by about 0.04 MHz against the held ring before the release (tt_1v80_27C)
RING_READ_AFTER = 2e-9
RING_READ_BEFORE = 0.5e-9
# the model's detector sees an edge at the first time point after it, so with 25 ps steps its pump
# passed about 10 % less charge for each ps of offset than the pump's shape gives (tt_1v80_27C); the
# model's loop runs with 2.5 ps steps
MODEL_STEP = 2.5e-12

# supply-step runs, the whole loop on transistors from the settling run's lock
SUPPLY_DROP = 10e-3
SUPPLY_EDGE = 1e-9
SUPPLY_BEFORE = 10
SUPPLY_AFTER = 32
# the two runs are one deck up to the step, so their edges there agree to the last digit
SUPPLY_ALIKE = 1e-15

# ring runs
# at the enable the ring's current is a load step on kg_reg, and vreg still rises by 3.4 mV from 20 to
# 70 ns after it (ss_1v71_m40C, band 12, 0.76 V: 798.5 MHz over the periods from 24 ns, 800.2 from
# 36 ns, 800.8 from 60 ns, 800.9 from 70 ns); a table read from 24 ns put the transistor ring 0.3 MHz
# above it at the lock voltage, and the transistor run's Vcn moved the wrong way. The band search
# (the model's, from 14 ns) only chooses the band, and the table's points are read from 60 ns
RING_SETTLE = 14e-9
RING_SETTLE_TABLE = 60e-9
RING_READ = 7e-9
# the table's points are read in one run with vcn stepped up from each to the next. 20 ns after a
# 30 mV step the ring read within 0.03 MHz of a run of its own (tt_1v80_27C: 800.19 and 810.12 MHz
# against 800.17 and 810.15), while 8 ns after it the upper point was still 0.14 MHz low
RING_STEP_SETTLE = 20e-9
RING_CYCLES = 6
RING_DRIFT = 6e-4
# first guess of the gain at the lock voltage, as a share of the frequency a volt
GAIN_GUESS = 0.45
LOCK_STEP = 0.03
LOCK_TRIES = 3

# divider run
DIVIDER_RELEASE = 3e-9
DIVIDER_PERIODS = 2
# the recorded period of the divided clock that the detector gain run replays
DIVIDED_SPAN = 19.5e-9


class BenchError(RuntimeError):
    pass


def parse():
    parser = argparse.ArgumentParser()
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--full", action="store_true",
                      help="run the whole loop on transistors from the preset voltage instead of the two runs")
    mode.add_argument("--supply-step", action="store_true",
                      help="after the settling run, the whole loop on transistors with and without a supply step")
    parser.add_argument("--blocks", action="store_true",
                        help="settle with kg_vco_model and kg_div_model in place of the model oscillator's own divider")
    parser.add_argument("--ring-shift", type=float, default=0.0,
                        help="delay of the ring's start in the transistor run, in ring periods")
    return parser.parse_args()


@dataclass
class Plan:
    delay: float
    first: float
    vcn: float
    c1: float
    held: dict | None


@dataclass
class Closed:
    wave: dict
    refs: np.ndarray
    divided: np.ndarray
    outputs: np.ndarray
    first: float
    stop: float


class Bench:
    def __init__(self, args):
        self.folder = spice.run_dir().resolve()
        self.header = spice.header_lines()
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.cpu = {}
        self.ring_shift = args.ring_shift

    def run(self, deck, values, name, part):
        text = spice.fill(BENCHES / deck, {"header": self.header, **values})
        with spice.cpu_into(self.cpu, part):
            return spice.run(text, name, self.folder)

    def level(self):
        return self.vdd / 2


def bits(band):
    return " ".join("on" if band >> bit & 1 else "off" for bit in range(4))


# ring runs

def ring_session(bench, points, name, settle=RING_SETTLE, again=True, preset=None):
    """Frequencies of kg_vco at each (band, vcn) from `settle` after the enable; a vcn of None is
    kg_lf's preset voltage, read from the operating point unless it is given. Reads for the table
    must also show no drift between their first and last periods, and a point that drifts is read
    once more after a settling time half as long again."""
    stop = settle + RING_READ
    known = preset is not None
    lines = [] if known else ["op", "let preset = v(preset_vcn)", "echo preset_v = $&preset"]
    for index, (band, vcn) in enumerate(points):
        for bit in range(4):
            lines.append(f"alter vband{bit} dc = {bench.vdd if band >> bit & 1 else 0}")
        level = (f"{preset:.5f}" if known else "$&preset") if vcn is None else f"{vcn:.5f}"
        lines.append(f"alter vcontrol dc = {level}")
        lines += [f"tran 5p {stop:.4g} 0 {MAX_STEP}", f"wrdata {name}_{index}.txt v(clk_out)"]
    values = {"levels": ROOT / "spice", "t_enable": RING_START, "t_enable_done": RING_START + EDGE,
              "runs": lines}
    log = bench.run("loop_ring.sp", values, name, "ring")
    if not known:
        preset = spice.values(log).get("preset_v")
        if preset is None or not 0.2 < preset < bench.vdd - 0.2:
            raise BenchError(f"{name}: no preset voltage read from kg_lf")
    freqs, drifting = [], []
    for index in range(len(points)):
        wave = spice.read_wrdata(bench.folder / f"{name}_{index}.txt", ["clk"])
        periods = measure.periods(wave["time"], wave["clk"], bench.level(), after=settle)
        if periods.size < 3:
            raise BenchError(f"{name}: point {points[index]} made {periods.size} cycles")
        periods = periods[-RING_CYCLES:]
        if np.ptp(periods) > 0.005 * np.mean(periods):
            raise BenchError(f"{name}: point {points[index]} has not settled")
        drift = abs(np.mean(periods[-2:]) - np.mean(periods[:2])) / np.mean(periods)
        if settle >= RING_SETTLE_TABLE and drift > RING_DRIFT:
            if not again:
                raise BenchError(f"{name}: point {points[index]} still drifts by {drift:.2%} "
                                 f"{settle * 1e9:.0f} ns after the enable")
            drifting.append(index)
        freqs.append(1.0 / float(np.mean(periods)))
    if drifting:
        _, later = ring_session(bench, [points[index] for index in drifting], f"{name}_late", 1.5 * settle, False,
                                preset)
        for index, value in zip(drifting, later):
            freqs[index] = value
    return preset, freqs


def stepped_session(bench, band, volts, name, preset):
    """Frequencies of kg_vco in `band` at each of `volts`, in rising order, from one run: the first
    read RING_SETTLE_TABLE after the enable, each further one RING_STEP_SETTLE after vcn steps to it.
    A point that drifts is read again in a run of its own from the enable, as ring_session reads a
    table point, because a point read 20 ns after its step drifted at ff_1v89_105C where the same
    point read 60 ns after the enable did not."""
    volts = sorted(volts)
    ends = [RING_START + RING_SETTLE_TABLE + RING_READ + index * (RING_STEP_SETTLE + RING_READ)
            for index in range(len(volts))]
    steps = ["0 0"]
    for index in range(1, len(volts)):
        before, after = volts[index - 1] - volts[0], volts[index] - volts[0]
        steps += [f"{ends[index - 1]:.4e} {before:.5f}", f"{ends[index - 1] + EDGE:.4e} {after:.5f}"]
    lines = [f"alter vband{bit} dc = {bench.vdd if band >> bit & 1 else 0}" for bit in range(4)]
    lines += [f"alter vcontrol dc = {volts[0]:.5f}", f"alter @vsteps[pwl] = [ {' '.join(steps)} ]",
              f"tran 5p {ends[-1]:.4g} 0 {MAX_STEP}", f"wrdata {name}.txt v(clk_out)"]
    values = {"levels": ROOT / "spice", "t_enable": RING_START, "t_enable_done": RING_START + EDGE, "runs": lines}
    bench.run("loop_ring.sp", values, name, "ring")
    wave = spice.read_wrdata(bench.folder / f"{name}.txt", ["clk"])
    edges = loop.edges(wave["time"], wave["clk"], bench.level())
    freqs, drifting = [], []
    for index, end in enumerate(ends):
        periods = np.diff(edges[(edges >= end - RING_READ) & (edges <= end)])[-RING_CYCLES:]
        if periods.size < 3:
            raise BenchError(f"{name}: point {volts[index]:.4f} V made {periods.size} cycles")
        if np.ptp(periods) > 0.005 * np.mean(periods):
            raise BenchError(f"{name}: point {volts[index]:.4f} V has not settled")
        if abs(np.mean(periods[-2:]) - np.mean(periods[:2])) / np.mean(periods) > RING_DRIFT:
            drifting.append(index)
        freqs.append(1.0 / float(np.mean(periods)))
    if drifting:
        _, later = ring_session(bench, [(band, volts[index]) for index in drifting], f"{name}_alone",
                                RING_SETTLE_TABLE, True, preset)
        for index, value in zip(drifting, later):
            freqs[index] = value
    return volts, freqs


def find_band(bench):
    """The band closest to 800 MHz at kg_lf's preset voltage, by the model's search (kagelo.model,
    closest_band)."""
    preset = model.measure_preset(bench.header, bench.folder / "preset", bench.vdd)
    sessions = iter(("search", "bracket", "bracket_2", "bracket_3"))

    def ring(bands):
        with spice.cpu_into(bench.cpu, "ring"):
            return model.measure_oscillator(bench.header, bench.folder / "ring", bench.vdd,
                                            [(band, preset) for band in bands], name=next(sessions))

    band, seen = model.closest_band(ring, TARGET)
    return band, preset, seen


def lock_voltage(bench, band, preset, f_preset):
    """Vcn for 800 MHz in the band and the local gain, from a quadratic through the three settled
    points closest to 800 MHz. The first three lie around a guess from the band search's point at
    the preset voltage; more are added towards 800 MHz until they bracket it."""
    estimate = preset + (TARGET - f_preset) / (GAIN_GUESS * TARGET)
    volts, freqs = [], []
    for attempt in range(LOCK_TRIES):
        near = [v for v in (estimate - LOCK_STEP, estimate, estimate + LOCK_STEP)
                if not volts or min(abs(v - u) for u in volts) > 0.005]
        near, more = stepped_session(bench, band, near, f"refine{attempt}", preset)
        volts += near
        freqs += more
        if min(freqs) <= TARGET <= max(freqs):
            break
        # step past the end nearer 800 MHz along the local slope
        order = np.argsort(np.abs(np.array(freqs) - TARGET))[:2]
        (v1, v2), (f1, f2) = np.array(volts)[order], np.array(freqs)[order]
        slope = (f2 - f1) / (v2 - v1) if f2 != f1 and v2 != v1 else GAIN_GUESS * TARGET
        estimate = v1 + (TARGET - f1) / slope
    else:
        raise BenchError(f"band {band}: {LOCK_TRIES} sets of points do not bracket {TARGET / 1e6:.0f} MHz: "
                         f"{np.round(np.array(freqs) / 1e6, 1)} MHz at {np.round(volts, 3)} V")
    vlock, kvco = fit_lock(band, volts, freqs)
    order = np.argsort(volts)
    return vlock, kvco, np.array(volts)[order], np.array(freqs)[order]


def fit_lock(band, volts, freqs):
    order = np.argsort(volts)
    v, f = np.array(volts)[order], np.array(freqs)[order]
    if not np.all(np.diff(f) > 0):
        raise BenchError(f"band {band}: frequency does not rise with vcn: "
                         f"{np.round(f / 1e6, 1)} MHz at {np.round(v, 3)} V")
    pick = np.sort(np.argsort(np.abs(f - TARGET))[:3])
    fit = np.polyfit(v[pick], f[pick], 2)
    grid = np.linspace(v[0] - 0.2, v[-1] + 0.2, 2001)
    rising = np.polyval(np.polyder(fit), grid) > 0
    if not np.any(rising):
        raise BenchError(f"band {band}: no rising stretch near {TARGET / 1e6:.0f} MHz")
    vlock = float(grid[rising][np.argmin(np.abs(np.polyval(fit, grid[rising]) - TARGET))])
    if abs(np.polyval(fit, vlock) - TARGET) > 0.01 * TARGET:
        raise BenchError(f"band {band} does not reach {TARGET / 1e6:.0f} MHz near {np.round(v, 3)} V")
    return vlock, float(np.polyval(np.polyder(fit), vlock))


# divider run

def divider_delay(bench):
    """Latency and delay of kg_div at 800 MHz: input edges to the first output edge, and the
    time from the last of them to the output edge; and one period of the divided clock at kg_pfd
    (times and volts)."""
    period = 1.0 / TARGET
    release = DIVIDER_RELEASE + 0.5 * period
    stop = release + (DIVIDER_PERIODS * RATIO + 2) * period
    values = {"levels": ROOT / "spice", "in_delay": 1e-9, "in_edge": 50e-12, "in_high": period / 2 - 50e-12,
              "in_period": period, "t_release": release, "t_release_done": release + EDGE,
              "stop": stop, "max_step": MAX_STEP}
    bench.run("loop_divider.sp", values, "divider", "divider")
    wave = spice.read_wrdata(bench.folder / "divider.txt", ["din", "dout"])
    inputs = loop.edges(wave["time"], wave["din"], bench.level())
    outputs = loop.edges(wave["time"], wave["dout"], bench.level())
    outputs = outputs[outputs > release]
    if outputs.size < 2:
        raise BenchError(f"the divider gave {outputs.size} edges after its release")
    counts = np.diff(np.searchsorted(inputs, outputs))
    if not np.all(counts == RATIO):
        raise BenchError(f"the divider counted {counts.tolist()} at 800 MHz")
    before = inputs[inputs < outputs[0]]
    latency = int(np.count_nonzero(before > release + EDGE / 2))
    delay = float(np.mean([out - inputs[inputs < out][-1] for out in outputs]))
    # one period of the divided clock from 1 ns before its first edge, for the detector gain run
    inside = (wave["time"] >= outputs[0] - 1e-9) & (wave["time"] <= outputs[0] - 1e-9 + DIVIDED_SPAN)
    divided = (wave["time"][inside], wave["dout"][inside])
    return latency, delay, divided


# closed loop

def mixed_top(blocks):
    """kg_pll with the oscillator and divider taken from the model, read from the present top.

    By default the model oscillator divides its own phase (the instance that kg_pll_model uses,
    without its clk_out waveform), because kg_vco_model with kg_div_model needs a time step at
    every output edge and costs about twice the CPU with the transistor blocks beside it.
    """
    text = (ROOT / "spice" / "kg_pll.spice").read_text()
    match = re.search(r"^\.subckt\s+kg_pll\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError("kg_pll not found")
    body = re.sub(r"^(\.subckt\s+)kg_pll\b", r"\1kg_pll_mixed", match.group(0), flags=re.I | re.M)
    vco = re.search(r"^x\S+[ \t]+(.*)[ \t]kg_vco[ \t]*$", body, re.I | re.M)
    div = re.search(r"^x\S+[ \t]+(.*)[ \t]kg_div[ \t]*$", body, re.I | re.M)
    if not vco or not div or len(re.findall(r"[ \t]kg_(vco|div)[ \t]*$", body, re.I | re.M)) != 2:
        raise BenchError("kg_pll does not hold exactly one kg_vco and one kg_div")
    if blocks:
        body = body.replace(vco.group(0), f"xvco {vco.group(1)} kg_vco_model")
        body = body.replace(div.group(0), f"xdiv {div.group(1)} kg_div_model")
        return body.splitlines()
    vdd, vss, vcn, _, ring_en, *band, clk_out, div_in, strobe = vco.group(1).split()
    oscillator = model_oscillator({"vdd": vdd, "vss": vss, "vcn": vcn, "ring_on": ring_en,
                                   "clk_out": clk_out, "div_clk": div.group(1).split()[-1]})
    lines = []
    for line in body.splitlines():
        if line == vco.group(0):
            # without its waveform the oscillator leaves clk_out with no dc path at the operating point
            # the model oscillator has no strobe, so it is held low as in kg_pll_model
            lines += [oscillator, f"rbleed {clk_out} {vss} 1meg", f"rstrobe {strobe} {vss} 1k"]
        elif line == div.group(0) or (line.split() and line.split()[0].lower().startswith("c")
                                       and div_in in line.split()[1:3]):
            continue
        else:
            lines.append(line)
    return lines


def model_oscillator(nodes):
    """The oscillator line of kg_pll_model, moved onto the nodes of kg_pll and without its waveform."""
    text = re.sub(r"\n\+", " ", model.MODEL.read_text())
    match = re.search(r"^\.subckt\s+kg_pll_model\s.*?^\.ends", text, re.M | re.S | re.I)
    lines = [line.split() for line in match.group(0).splitlines() if line.lower().startswith("nosc")] if match else []
    if len(lines) != 1 or "kgm_oscillator" not in lines[0]:
        raise BenchError("no oscillator line in kg_pll_model")
    fields = lines[0]
    end = fields.index("kgm_oscillator")
    terminals = [nodes.get(name, name) for name in fields[1:end]]
    if "tune" in terminals:
        terminals[terminals.index("tune")] = nodes["vcn"]
    return " ".join([fields[0], *terminals, "kgm_oscillator", "clock=0"])


def filter_node():
    """The C1 node of kg_lf: the node apart from vcn and the rails that holds most MIM area."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    match = re.search(r"^\.subckt\s+kg_lf\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError("kg_lf not found in the netlist")
    area = {}
    for line in re.sub(r"\n\+", " ", match.group(2)).splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and "cap_mim_m3_1" in line.lower():
            width = float(re.search(r"\bW=([\d.eE+-]+)", line, re.I).group(1))
            length = float(re.search(r"\bL=([\d.eE+-]+)", line, re.I).group(1))
            for node in fields[1:3]:
                area[node.lower()] = area.get(node.lower(), 0.0) + width * length
    for node in ("vcn", "vss", "vdd", "0"):
        area.pop(node, None)
    if not area:
        raise BenchError("no MIM capacitor found in kg_lf")
    return f"xpll.xlf.{max(area, key=area.get)}"


def pump_nodes():
    """The nodes of kg_cp one transistor away from its output (above the steering switches, and the dump node).

    A run started from the operating point has them at their idle voltages, so they are started
    from their values in lock instead.
    """
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    match = re.search(r"^\.subckt\s+kg_cp\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError("kg_cp not found in the netlist")
    ports = match.group(1).split()
    output, rails = ports[-1].lower(), {ports[0].lower(), ports[1].lower()}
    nodes = set()
    for line in re.sub(r"\n\+", " ", match.group(2)).splitlines():
        fields = line.lower().split()
        if len(fields) > 5 and fields[0].startswith("x") and "fet" in line.lower():
            drain, source = fields[1], fields[3]
            for here, there in ((drain, source), (source, drain)):
                if here == output and there not in rails and there != output:
                    nodes.add(there)
    if not nodes:
        raise BenchError("kg_cp has no transistor on its output")
    return [f"xpll.xcp.{node}" for node in sorted(nodes)]


class Loop:
    """One kind of closed loop: transistor (kg_pll), mixed (model oscillator and divider) or model."""

    def __init__(self, bench, kind, band, params=None, blocks=False, hold=False):
        self.bench = bench
        self.kind = kind
        self.band = band
        self.blocks = blocks
        # hold: vcn held at its start while the ring starts (HOLD_OPEN, HELD_RELEASE)
        self.hold = hold
        self.release = HELD_RELEASE if hold else RELEASE
        levels = [f".include {ROOT / 'spice' / name}" for name in ("kg_div.spice", "kg_vco.spice", "kg_pll.spice")]
        self.osdi = []
        self.top = []
        if kind == "transistor":
            self.cell, self.filter = "kg_pll", filter_node()
        else:
            levels += model.model_lines(params)
            self.osdi = model.osdi_lines()
            if kind == "mixed":
                self.cell, self.filter, self.top = "kg_pll_mixed", filter_node(), mixed_top(blocks)
            else:
                self.cell, self.filter = "kg_pll_model", "xpll.cap"
        self.levels = levels
        self.max_step, self.reltol = {"mixed": (SETTLING_STEP, SETTLING_RELTOL),
                                      "model": (MODEL_STEP, RELTOL)}.get(kind, (MAX_STEP, RELTOL))
        self.pump = pump_nodes() if kind != "model" else []
        self.saves = ["ref", "div_clk", "vcn", "clk_out", self.filter]
        if kind == "transistor":
            self.saves += ["xpll.up", "xpll.dn", "lockwin", "goodwin"]
        self.saves += self.pump
        self.trial = None

    def deck(self, ref_delay, t_open, vcn, c1, stop, data, supply, held, source="{vdd}", second=None):
        saves = " ".join(f"v({name})" for name in self.saves) + (" i(vsup)" if supply else "")
        start = {"vcn": vcn, self.filter: c1, **(held or {})}
        ring = RING_START + self.bench.ring_shift / TARGET
        hold = []
        if self.hold:
            hold = ["* vcn held at its start while the ring starts",
                    f"vholdset holdset 0 {vcn:.5f}",
                    f"vholdgate holdgate 0 pwl(0 {{vdd}} {HOLD_OPEN:.6e} {{vdd}} {HOLD_OPEN + EDGE:.6e} 0)",
                    "shold vcn holdset holdgate 0 holdswitch",
                    ".model holdswitch sw vt={vdd/2} vh=0 ron=10 roff=1e13"]
        return {"levels": self.levels, "top": self.top, "osdi": self.osdi, "cell": self.cell,
                "band_bits": bits(self.band), "supply": source,
                "ref_source": reference_source(ref_delay, stop, second or ((np.inf, 0.0) if self.hold else None)),
                "t_ring": ring,
                "t_ring_done": ring + EDGE, "t_release": self.release, "t_release_done": self.release + EDGE,
                "t_open": t_open, "t_open_done": t_open + EDGE, "hold": hold,
                "start": " ".join(f"v({node})={value:.5f}" for node, value in start.items()), "stop": stop,
                "max_step": self.max_step, "reltol": self.reltol, "saves": saves, "data": data}

    def read(self, data, supply):
        names = ["ref", "div", "vcn", "clk", "c1"] + (["up", "dn", "lockwin", "goodwin"] if self.kind == "transistor" else [])
        names += self.pump + (["isup"] if supply else [])
        return spice.read_wrdata(self.bench.folder / data, names)

    def plan(self, name, part, vcn, c1, lag, held=None):
        """Trial run to the first divided edge, and the start that puts a reference edge `lag` ahead of it.

        The reference gate stays shut until just before that edge and the pump has nothing to pass
        until then, so the ring and divider run the same way in the trial and in every run of the
        plan, and only the reference source moves. held gives the starting voltages of further nodes.
        The trial's waves and first divided edge are kept in self.trial.
        """
        level = self.bench.level()
        guess = REF_EARLIEST + 1e-9
        far = self.release + TRIAL_SPAN + 1e-9
        # C1 is to be back at its starting voltage at the release
        aim = c1
        for attempt in range(2):
            values = self.deck(guess, far, vcn, c1, self.release + TRIAL_SPAN, f"{name}_trial.txt", False, held)
            self.bench.run("loop_pll.sp", values, f"{name}_trial", part)
            wave = self.read(f"{name}_trial.txt", False)
            drop = aim - float(np.interp(self.release, wave["time"], wave["c1"]))
            if self.kind != "transistor" or self.hold or abs(drop) < C1_DROP or attempt:
                break
            print(f"# {name}: C1 was {drop * 1e3:.2f} mV short at the release, so the run starts that much higher")
            vcn, c1 = vcn + drop, c1 + drop
        divided = loop.edges(wave["time"], wave["div"], level)
        divided = divided[divided > self.release]
        if divided.size == 0:
            raise BenchError(f"{name}: no divided edge within {TRIAL_SPAN * 1e9:.0f} ns of the release")
        refs = loop.edges(wave["time"], wave["ref"], level)
        delay, first = loop.reference_start(refs, guess, REF_PERIOD, divided[0], lag, REF_EARLIEST)
        self.trial = (wave, float(divided[0]))
        return Plan(delay, first, vcn, c1, held)

    def ring_reading(self):
        """Frequency and mean vcn of the ring in the trial, between the release and the first divided edge."""
        if self.trial is None:
            raise BenchError("no trial to read the ring from")
        wave, divided = self.trial
        return loop.ring_reading(wave["time"], wave["clk"], wave["vcn"], self.bench.level(),
                                 self.release + RING_READ_AFTER, divided - RING_READ_BEFORE)

    def closed(self, name, part, plan, cycles, supply=False, source="{vdd}", second=False):
        """The run of a plan for `cycles` reference cycles from its first reference edge. With second,
        the reference source's edges from STEP_CYCLES + 1 cycles after the first come STEP_LAG later."""
        level = self.bench.level()
        stop = plan.first + cycles * REF_PERIOD + REF_PERIOD / 8
        shift = (plan.first + (STEP_CYCLES + 0.5) * REF_PERIOD, STEP_LAG) if second else None
        values = self.deck(plan.delay, plan.first - REF_PERIOD / 4, plan.vcn, plan.c1, stop, f"{name}.txt", supply,
                           plan.held, source, shift)
        self.bench.run("loop_pll.sp", values, name, part)
        wave = self.read(f"{name}.txt", supply)
        refs = loop.edges(wave["time"], wave["ref"], level)
        refs = refs[(refs > plan.first - REF_PERIOD / 2) & (refs < stop - REF_PERIOD / 16)]
        if refs.size != cycles + 1 or abs(refs[0] - plan.first) > 50e-12:
            raise BenchError(f"{name}: {refs.size} reference edges from {refs[0] * 1e9:.3f} ns, "
                             f"{cycles + 1} from {plan.first * 1e9:.3f} ns planned")
        return Closed(wave, refs, loop.edges(wave["time"], wave["div"], level),
                      loop.edges(wave["time"], wave["clk"], level), plan.first, stop)

    def run(self, name, part, vcn, c1, lag, cycles, supply=False, held=None, second=False):
        return self.closed(name, part, self.plan(name, part, vcn, c1, lag, held), cycles, supply, second=second)


def reference_source(delay, stop, shift=None):
    """The reference source: a pulse from `delay` every REF_PERIOD, or with shift = (time, lag) a PWL
    whose edges from `time` on come `lag` later."""
    high = REF_PERIOD / 2 - 80e-12
    if shift is None:
        return f"pulse(0 {{vdd}} {delay:.9e} 80p 80p {high:.6e} {REF_PERIOD:.6e})"
    after, lag = shift
    points = ["0 0"]
    edge = delay
    while edge < stop:
        start = edge + (lag if edge >= after else 0.0)
        points += [f"{start:.9e} 0", f"{start + 80e-12:.9e} {{vdd}}", f"{start + 80e-12 + high:.9e} {{vdd}}",
                   f"{start + 160e-12 + high:.9e} 0"]
        edge += REF_PERIOD
    lines = [" ".join(points[first:first + 8]) for first in range(0, len(points), 8)]
    return "pwl(\n+ " + "\n+ ".join(lines) + "\n+ )"


def half(run, first, last):
    """The reference cycles from edge `first` to edge `last` of a closed run, with the waves up to an
    eighth of a cycle after the last edge."""
    refs = run.refs[first:last + 1]
    stop = refs[-1] + REF_PERIOD / 8
    inside = run.wave["time"] <= stop
    wave = {key: values[inside] for key, values in run.wave.items()}
    return Closed(wave, refs, run.divided[run.divided <= stop], run.outputs[run.outputs <= stop], refs[0], stop)


# figures

def settling_figures(run, outputs=True):
    """Lock over the last 16 reference cycles, settling time, and the filter at the end.

    Without an output waveform (the model oscillator dividing its own phase) every divided cycle
    holds exactly 16 output cycles, so each reference cycle is counted as 16 times its divided edges.
    """
    errors = loop.phase_errors(run.refs, run.divided)
    window = run.refs[-LOCK_CYCLES - 1:]
    if outputs:
        counts = loop.cycle_counts(window, run.outputs)
    else:
        bounds = window - REF_PERIOD / 2
        counts = RATIO * np.histogram(run.divided, bins=bounds)[0]
    last = errors[-LOCK_CYCLES - 1:]
    locked = loop.locked(counts, last, RATIO, WINDOW)
    try:
        settle = loop.settle_time(run.refs, errors, WINDOW)
    except measure.MeasureError:
        settle = None
    ends = {name: float(loop.samples_before(run.wave["time"], run.wave[name], run.refs[-1:], SAMPLE_LEAD)[0])
            for name in run.wave if name == "vcn" or name == "c1" or name.startswith("xpll.")}
    return {"errors": errors, "counts": counts, "locked": locked, "settle": settle, "vcn": ends.pop("vcn"),
            "c1": ends.pop("c1"), "pump": ends, "settled": float(np.mean(last))}


def step_figures(run, settled, gain_sign, vdd):
    errors = loop.phase_errors(run.refs, run.divided)
    counts = loop.cycle_counts(run.refs, run.outputs)
    vcn = loop.samples_before(run.wave["time"], run.wave["vcn"], run.refs, SAMPLE_LEAD)
    c1 = loop.samples_before(run.wave["time"], run.wave["c1"], run.refs, SAMPLE_LEAD)
    means = loop.samples_before(run.wave["time"], run.wave["vcn"], run.refs, SAMPLE_LEAD, SAMPLE_SPAN)
    shrinks, right_way = loop.correction(errors, means, settled, gain_sign)
    holds = int(bool(np.all(counts == RATIO) and shrinks and right_way))
    figures = {"errors": errors, "counts": counts, "vcn": vcn, "c1": c1, "means": means, "shrinks": shrinks,
               "right_way": right_way, "holds": holds}
    if "isup" in run.wave:
        figures["power"] = loop.average_power(run.wave["time"], -run.wave["isup"], vdd, run.refs[0], run.refs[-1])
        # the spur takes the output edges of the counting windows, because an edge can lie on a
        # reference edge while the phase error crosses zero
        period = np.median(np.diff(run.outputs))
        shift = run.outputs[run.outputs >= run.refs[0]][0] - run.refs[0] - period / 2
        inside = run.outputs[(run.outputs >= run.refs[0] + shift) & (run.outputs < run.refs[-1] + shift)]
        figures["spur"] = loop.spur_dbc(inside, RATIO) if inside.size == counts.size * RATIO else None
        figures["duty"] = measure.duty(run.wave["time"], run.wave["clk"], vdd / 2, after=run.refs[0])
    if "up" in run.wave:
        figures["t_pfd"], figures["t_reset"] = loop.detector_delays(
            run.wave["time"], run.wave["up"], run.wave["dn"], run.refs, run.divided, vdd / 2)
    return figures


def table(band, volts, freqs, seen):
    """The model's 16-band table: the selected band as measured, the others scaled by the band
    search's ratio at the preset voltage. Only the selected band is used here."""
    keep = np.argsort(np.abs(volts - np.interp(TARGET, freqs, volts)))[:model.MAX_POINTS]
    grid = np.sort(volts[keep])
    row = np.interp(grid, volts, freqs)
    rows = []
    for code in range(model.BANDS):
        nearest = min(seen, key=lambda measured: abs(measured - code))
        rows.append(row if code == band else row * seen[nearest] / seen[band])
    return [float(v) for v in grid], [[float(f) for f in r] for r in rows]


def model_params(bench, band, vlock, grid, rows, latency, delay, divided):
    """ModelParams at the corner: pump, filter, generator pole and preset from the model's own
    filter measurement, the tuning table and divider timing from this bench's runs. The detector
    delays are typical until the transistor run has measured them. Also returns the phase offset
    at which kg_pfd and kg_cp, with the loop's clocks, pass no net charge."""
    with spice.cpu_into(bench.cpu, "filter"):
        blocks = model.measure_filter(bench.header, bench.folder / "filter", bench.vdd, vlock, band)
    with spice.cpu_into(bench.cpu, "pump"):
        shapes, misses, ratio, balance, found = model.measure_loop_pump(bench.header, bench.folder / "pump",
                                                                        bench.vdd, vlock, divided)
    for side, shape in shapes.items():
        print(f"# pump {side}: {shape.current * 1e6:.2f} uA through {shape.fast * 1e9:.2f} ns, "
              f"{shape.charge * 1e15:.2f} fC a pulse (kick {shape.kick * 1e15:.2f} fC), "
              f"{shape.share:.2f} of the rest through {shape.slow1 * 1e9:.2f} ns and the remainder through "
              f"{shape.slow2 * 1e9:.2f} ns; fit within {misses[side]:.1%}")
    print(f"# kg_pfd's pulses scale the pump's current by {ratio:.3f}")
    print("# kg_pfd and kg_cp with the loop's clocks: " + ", ".join(
        f"{run['charge'] * 1e15:.3f} fC at {run['offset'] * 1e12:.1f} ps (reset {run['reset'] * 1e12:.0f} ps)"
        for run in found.values()) + f", no net charge at {balance * 1e12:.1f} ps")
    typical = model.ModelParams.typical()
    params = model.ModelParams(
        vdd=bench.vdd, grid_v=grid, table_hz=rows, icp_up=blocks["icp_up"], icp_dn=blocks["icp_dn"],
        r=blocks["r"], c1=blocks["c1"], c2=blocks["c2"], pole_hz=blocks["pole_hz"],
        preset_v=blocks["preset_v"], preset_ohms=blocks["preset_ohms"], t_bias=typical.t_bias,
        t_pfd=typical.t_pfd, t_reset=typical.t_reset, t_div=delay, window_s=typical.window_s,
        good_window_s=typical.good_window_s,
        div_start=latency - 0.5, source={"table": "loop bench ring runs", "divider": "loop bench divider run",
                                         "filter": "measure_filter", "pump": "measure_loop_pump"},
        pump_shape=shapes).check()
    return params, balance


def shifted_table(params, band, frequency, vcn):
    """The parameters with the band's row moved so that it gives `frequency` at `vcn`."""
    offset = frequency - params.frequency(band, vcn)
    rows = [list(row) for row in params.table_hz]
    rows[band] = [value + offset for value in rows[band]]
    return params.with_values(table_hz=rows).check(), offset


def plot(settling, step, folder, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = 2 if step is not None else 1
    figure, axes = plt.subplots(rows, 1, figsize=(7, 2.6 * rows), squeeze=False)
    top = axes[0][0]
    start = settling.refs[0]
    top.plot((settling.wave["time"] - start) * 1e6, settling.wave["vcn"], lw=0.6)
    top.set_ylabel("Vcn (V)")
    top.set_xlabel("time from the first reference edge (us)")
    top.set_title(title)
    twin = top.twinx()
    twin.plot((settling.refs - start) * 1e6, loop.phase_errors(settling.refs, settling.divided) * 1e12, ".",
              ms=3, color="C1")
    twin.set_ylabel("phase error (ps)")
    if step is not None:
        bottom = axes[1][0]
        start = step.refs[0]
        bottom.plot((step.wave["time"] - start) * 1e9, step.wave["vcn"], lw=0.6)
        bottom.set_ylabel("Vcn (V)")
        bottom.set_xlabel("time from the first reference edge (ns)")
        bottom.set_title("transistor run, every block on transistors")
        twin = bottom.twinx()
        twin.plot((step.refs - start) * 1e9, loop.phase_errors(step.refs, step.divided) * 1e12, "o-",
                  ms=3, color="C1")
        twin.set_ylabel("phase error (ps)")
    figure.tight_layout()
    path = Path(folder) / "lock.png"
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path


def cpu_lines(bench):
    for part in ("ring", "divider", "filter", "pump", "settling", "transistor", "model", "supply", "strobe", "full",
                 "step"):
        if part in bench.cpu:
            print(f"# cpu {part} {bench.cpu[part] / 60:.2f} min")
    print(f"cpu_s = {sum(bench.cpu.values()):.1f}")


def full_loop(bench, band, preset):
    """The whole loop on transistors from kg_lf's preset voltage on vcn and C1, as the sequencer
    leaves them when it opens the loop, with the first reference edge START_LAG ahead of the
    first divided edge."""
    whole = Loop(bench, "transistor", band)
    run = whole.run("full", "full", preset, preset, START_LAG, FULL_CYCLES, supply=True)
    figures = settling_figures(run)
    window = run.refs[-LOCK_CYCLES - 1:]
    inside = run.outputs[(run.outputs >= window[0]) & (run.outputs < window[-1])]
    spur = loop.spur_dbc(inside, RATIO) if inside.size == LOCK_CYCLES * RATIO else None
    power = loop.average_power(run.wave["time"], -run.wave["isup"], bench.vdd, window[0], window[-1])
    duty = measure.duty(run.wave["time"], run.wave["clk"], bench.level(), after=window[0])
    plot(run, None, bench.folder, f"{bench.corner}, band {band}, whole loop on transistors")

    print(f"# whole loop on transistors from the preset voltage {preset:.3f} V on vcn and C1 and a 2 ns phase error; "
          "every figure comes from this one run")
    print(f"# last 16 counts {figures['counts'].tolist()}")
    print(f"# last 16 phase errors (ps) {np.round(figures['errors'][-LOCK_CYCLES - 1:] * 1e12, 1).tolist()}")
    print(f"locked = {figures['locked']}")
    if figures["settle"] is not None:
        print(f"settle_us = {figures['settle'] * 1e6:.3f}")
    if spur is not None:
        print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"duty_pct = {duty:.2f}")
    cpu_lines(bench)
    return 0 if spur is not None else 1


class Shift(NamedTuple):
    peak: float
    peak_time: float
    end: float
    time: np.ndarray
    shift: np.ndarray


def supply_shift(still, stepped, at, ratio=RATIO):
    """clk_out's rising edges of the stepped run against the run without the step (positive: late).

    Edges are matched by count from the start, and the runs must agree before `at`. Returns the
    largest shift after the step with its sign and time, the mean shift of the last `ratio` edges,
    and each edge's time after the step and shift. A largest shift in the last quarter of the time
    after the step means that the run ended before the excursion had passed.
    """
    try:
        still = np.asarray(still, dtype=float)
        stepped = np.asarray(stepped, dtype=float)
    except (TypeError, ValueError) as error:
        raise BenchError(f"edge times are not numbers: {error}") from error
    if still.ndim != 1 or stepped.ndim != 1:
        raise BenchError("edge times must be 1-d arrays")
    if not (np.all(np.isfinite(still)) and np.all(np.isfinite(stepped))):
        raise BenchError("an edge time is not a finite number")
    if np.any(np.diff(still) <= 0) or np.any(np.diff(stepped) <= 0):
        raise BenchError("edge times must rise")
    count = min(still.size, stepped.size)
    still, shift = still[:count], stepped[:count] - still[:count]
    before = still < at
    if not before.any():
        raise BenchError("no clk_out edge before the step")
    if np.max(np.abs(shift[before])) > SUPPLY_ALIKE:
        raise BenchError(f"the runs differ by {np.max(np.abs(shift[before])) * 1e12:.3g} ps before the step")
    time, shift = still[~before] - at, shift[~before]
    if time.size < 2 * ratio:
        raise BenchError(f"{time.size} clk_out edges after the step in both runs, {2 * ratio} wanted")
    worst = int(np.argmax(np.abs(shift)))
    if time[worst] > 0.75 * time[-1]:
        raise BenchError(f"the largest shift comes {time[worst] * 1e9:.0f} ns after the step in a run that ends "
                         f"{time[-1] * 1e9:.0f} ns after it, so the run is too short")
    return Shift(float(shift[worst]), float(time[worst]), float(np.mean(shift[-ratio:])), time, shift)


def window_flags(time, lockwin, refs, level):
    """lockwin (or goodwin) of each reference cycle, read SAMPLE_LEAD before the next reference edge."""
    refs = np.asarray(refs, dtype=float)
    if refs.size < 2:
        raise BenchError("at least two reference edges wanted")
    return loop.samples_before(time, lockwin, refs[1:], SAMPLE_LEAD) > level


def cycle_shift(refs, time, shift):
    """Mean shift of the edges inside each reference cycle that holds any."""
    inside = np.digitize(time, refs) - 1
    return [float(np.mean(shift[inside == k])) for k in range(refs.size - 1) if np.any(inside == k)]


def supply_source(vdd, at, drop):
    return f"pwl(0 {vdd:.6g} {at:.9e} {vdd:.6g} {at + SUPPLY_EDGE:.9e} {vdd - drop:.6g})"


def supply_step(bench, band, settled):
    whole = Loop(bench, "transistor", band)
    plan = whole.plan("step", "step", settled["vcn"], settled["c1"], settled["settled"], settled["pump"])
    at = plan.first + SUPPLY_BEFORE * REF_PERIOD
    cycles = SUPPLY_BEFORE + SUPPLY_AFTER
    runs = {name: whole.closed(name, "step", plan, cycles, source=supply_source(bench.vdd, at, drop))
            for name, drop in (("still", 0.0), ("stepped", SUPPLY_DROP))}

    figures = {}
    for name, run in runs.items():
        time = run.wave["time"]
        figures[name] = {
            "errors": loop.phase_errors(run.refs, run.divided),
            "vcn": loop.samples_before(time, run.wave["vcn"], run.refs, SAMPLE_LEAD, SAMPLE_SPAN),
            "flags": window_flags(time, run.wave["lockwin"], run.refs, bench.level()),
            "good": window_flags(time, run.wave["goodwin"], run.refs, bench.level()),
            "counts": loop.cycle_counts(run.refs, run.outputs)}
    still, stepped = figures["still"], figures["stepped"]
    if abs(runs["stepped"].refs[SUPPLY_BEFORE] - at) > 50e-12:
        raise BenchError(f"the step at {at * 1e9:.3f} ns is not on the reference edge at "
                         f"{runs['stepped'].refs[SUPPLY_BEFORE] * 1e9:.3f} ns")

    # lock before the step, the same in both runs
    errors = still["errors"][:SUPPLY_BEFORE + 1]
    if not (np.all(still["counts"][:SUPPLY_BEFORE] == RATIO) and np.all(np.abs(errors) <= WINDOW)
            and np.all(still["flags"][SUPPLY_BEFORE // 2:SUPPLY_BEFORE])):
        raise BenchError(f"the loop is not locked before the step: counts {still['counts'][:SUPPLY_BEFORE].tolist()}, "
                         f"phase errors {np.round(errors * 1e12, 1).tolist()} ps, "
                         f"lockwin {still['flags'][:SUPPLY_BEFORE].astype(int).tolist()}")
    if not np.all(stepped["counts"] == RATIO):
        raise BenchError(f"the stepped run counts {stepped['counts'].tolist()}")

    shift = supply_shift(runs["still"].outputs, runs["stepped"].outputs, at)
    np.savetxt(bench.folder / "step_shift.txt", np.column_stack([shift.time, shift.shift]),
               header="time_after_step_s shift_s", fmt="%.9e")
    first = still["vcn"][0]

    print(f"# settling run ends at vcn {settled['vcn']:.4f} V, c1 {settled['c1']:.4f} V, "
          f"phase error {settled['settled'] * 1e12:.1f} ps")
    print(f"# whole loop on transistors from the settling run's lock, {SUPPLY_BEFORE} reference cycles, then vdd "
          f"{SUPPLY_DROP * 1e3:.0f} mV lower through a {SUPPLY_EDGE * 1e9:.0f} ns edge on the reference edge at "
          f"{at * 1e9:.1f} ns and {SUPPLY_AFTER} cycles more; the same deck without the step beside it")
    for name in ("still", "stepped"):
        print(f"# {name} run phase errors (ps) {np.round(figures[name]['errors'] * 1e12, 1).tolist()}")
    for name in ("still", "stepped"):
        print(f"# {name} run vcn (mV from {first:.4f} V) {np.round((figures[name]['vcn'] - first) * 1e3, 3).tolist()}")
    for name in ("still", "stepped"):
        print(f"# {name} run lockwin {figures[name]['flags'].astype(int).tolist()}")
        print(f"# {name} run goodwin {figures[name]['good'].astype(int).tolist()}")
    print(f"# stepped less still, phase error (ps) {np.round((stepped['errors'] - still['errors']) * 1e12, 2).tolist()}")
    print(f"# stepped less still, vcn (mV) {np.round((stepped['vcn'] - still['vcn']) * 1e3, 3).tolist()}")
    refs = runs["still"].refs[SUPPLY_BEFORE:] - at
    print(f"# clk_out shift (ps), mean of each reference cycle after the step "
          f"{np.round(np.array(cycle_shift(refs, shift.time, shift.shift)) * 1e12, 2).tolist()}")
    print("# step_peak_ps is the largest shift of a clk_out rising edge against the run without the step")
    print("# (positive: late), step_peak_ns its time after the step, step_end_ps the mean shift of the last")
    print("# 16 edges, step_window_misses and step_good_misses the cycles after the step with lockwin and")
    print("# goodwin low in the stepped run")
    print(f"step_peak_ps = {shift.peak * 1e12:.2f}")
    print(f"step_peak_ns = {shift.peak_time * 1e9:.1f}")
    print(f"step_end_ps = {shift.end * 1e12:.2f}")
    print(f"step_span_ns = {shift.time[-1] * 1e9:.1f}")
    print(f"step_window_misses = {int(np.count_nonzero(~stepped['flags'][SUPPLY_BEFORE:]))}")
    print(f"step_good_misses = {int(np.count_nonzero(~stepped['good'][SUPPLY_BEFORE:]))}")
    cpu_lines(bench)
    return 0


def millivolts(values):
    return np.round((values - values[0]) * 1e3, 3).tolist()


def model_step(bench, band, params, stepped, model_lag):
    """The model run of the transistor run's two steps, from its first Vcn and C1, its first reference
    edge `model_lag` ahead of the first divided edge."""
    behaviour = Loop(bench, "model", band, params)
    cycles = 2 * STEP_CYCLES + 1
    run = behaviour.run("model", "model", stepped["vcn"][0], stepped["c1"][0], model_lag, cycles, second=True)
    # the model's first divided edge can land several ps off the planned lag (8.5 ps at
    # ss_1v71_m40C), which changes the step by 5 %, so a miss is taken off in a second model run
    missed = float(loop.phase_errors(run.refs[:2], run.divided)[0]) - model_lag
    if abs(missed) > MODEL_LAG_TOLERANCE:
        run = behaviour.run("model", "model", stepped["vcn"][0], stepped["c1"][0], model_lag - missed, cycles,
                            second=True)
    return run


def main():
    args = parse()
    bench = Bench(args)

    # band and lock voltage from the bench's own ring runs, divider timing from its own run
    band, preset, seen = find_band(bench)
    vlock, kvco, volts, freqs = lock_voltage(bench, band, preset, seen[band])
    latency, delay, divided = divider_delay(bench)
    for code in sorted(seen):
        print(f"# band {code}: {seen[code] / 1e6:.1f} MHz at the preset voltage {preset:.3f} V")
    print(f"# band {band}: " + ", ".join(f"{f / 1e6:.1f} MHz at {v:.3f} V" for v, f in zip(volts, freqs)))
    print(f"# divider: first edge {latency} input edges after the release, delay {delay * 1e12:.0f} ps")
    print(f"band = {band}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    if args.full:
        return full_loop(bench, band, preset)

    # settling run: model oscillator and divider at this corner, the other blocks on transistors
    grid, rows = table(band, volts, freqs, seen)
    params, balance = model_params(bench, band, vlock, grid, rows, latency, delay, divided)
    mixed = Loop(bench, "mixed", band, params, blocks=args.blocks)
    settling = mixed.run("settling", "settling", vlock, vlock, START_LAG, SETTLE_CYCLES)
    settled = settling_figures(settling, outputs=args.blocks)
    if args.supply_step:
        return supply_step(bench, band, settled)

    # transistor run, started in lock from the settling run's filter and pump with vcn held at C1 while
    # the ring starts: the step, ten cycles, the opposite step and ten cycles more
    gain_sign = 1 if kvco > 0 else -1
    whole = Loop(bench, "transistor", band, hold=True)
    step = whole.run("transistor", "transistor", settled["c1"], settled["c1"], STEP_LAG, 2 * STEP_CYCLES + 1,
                     supply=True, held=settled["pump"], second=True)
    stepped = step_figures(half(step, 0, STEP_CYCLES), settled["settled"], gain_sign, bench.vdd)
    opposite = step_figures(half(step, STEP_CYCLES + 1, 2 * STEP_CYCLES + 1), settled["settled"], gain_sign,
                            bench.vdd)

    # the model's table takes the ring's frequency as the trial read it at the held vcn; the model run
    # starts from the transistor run's first Vcn and C1 with its detector delays, its first error as far
    # from its pump's balance as the transistor run's is from kg_pfd's and kg_cp's
    try:
        frequency, held_vcn = whole.ring_reading()
    except measure.MeasureError as error:
        raise BenchError(f"transistor trial: {error}") from error
    params, offset = shifted_table(params, band, frequency, held_vcn)
    params = params.with_values(t_pfd=stepped["t_pfd"], t_reset=stepped["t_reset"]).check()
    model_lock = params.pump_shape["up"].lock_error(params.pump_shape["dn"], params.t_reset)
    model_lag = model_lock + float(stepped["errors"][0]) - balance
    behaviour = model_step(bench, band, params, stepped, model_lag)
    modelled = step_figures(half(behaviour, 0, STEP_CYCLES), model_lock, gain_sign, bench.vdd)
    reversed_model = step_figures(half(behaviour, STEP_CYCLES + 1, 2 * STEP_CYCLES + 1), model_lock, gain_sign,
                                  bench.vdd)
    print(f"# model run first error {modelled['errors'][0] * 1e12:.1f} ps against {model_lag * 1e12:.1f} ps planned")
    agree = loop.agreement_pct(stepped["means"], modelled["means"])
    agree_errors = loop.agreement_pct(stepped["errors"], modelled["errors"])
    agree_opposite = loop.agreement_pct(opposite["means"], reversed_model["means"])
    agree_opposite_errors = loop.agreement_pct(opposite["errors"], reversed_model["errors"])
    columns = []
    for transistor, modelled_half, refs in ((stepped, modelled, step.refs[:STEP_CYCLES + 1]),
                                            (opposite, reversed_model, step.refs[STEP_CYCLES + 1:])):
        columns.append(np.column_stack([refs - step.refs[0], transistor["errors"], transistor["means"],
                                        modelled_half["errors"], modelled_half["means"]]))
    np.savetxt(bench.folder / "agreement.txt", np.vstack(columns),
               header="time_s transistor_error_s transistor_vcn_v model_error_s model_vcn_v", fmt="%.9e")

    # the supply step and the clock outputs at this lock point, from the bench's own parameters
    with spice.cpu_into(bench.cpu, "supply"):
        stepping = supply_bench.step_figures(bench.header, bench.folder, bench.vdd, params, band, vlock)
    with spice.cpu_into(bench.cpu, "strobe"):
        clocks = strobe_bench.clock_figures(bench.header, bench.folder / "strobe", bench.vdd, band, vlock)

    locked = int(settled["locked"] and stepped["holds"])
    plot(settling, step, bench.folder, f"{bench.corner}, band {band}, settling run with the model oscillator")

    print(f"# model: Icp {params.icp_up * 1e6:.1f}/{params.icp_dn * 1e6:.1f} uA, R {params.r / 1e3:.2f} kOhm, "
          f"C1 {params.c1 * 1e12:.2f} pF, C2 {params.c2 * 1e12:.3f} pF, pole {params.pole_hz / 1e6:.0f} MHz, "
          f"t_pfd {params.t_pfd * 1e12:.0f} ps, t_reset {params.t_reset * 1e12:.0f} ps")
    print(f"# transistor trial: ring at {frequency / 1e6:.3f} MHz with vcn at {held_vcn:.5f} V, so the "
          f"model's band {band} moves by {offset / 1e6:+.3f} MHz")
    print("# settling run: model oscillator and divider, kg_bias, kg_pfd, kg_cp and kg_lf on transistors")
    print(f"# settling run last 16 counts {settled['counts'].tolist()}")
    print(f"# settling run last 16 phase errors (ps) "
          f"{np.round(settled['errors'][-LOCK_CYCLES - 1:] * 1e12, 1).tolist()}")
    print(f"# settling run ends at vcn {settled['vcn']:.4f} V, c1 {settled['c1']:.4f} V, "
          f"phase error {settled['settled'] * 1e12:.1f} ps")
    print("# transistor run: every block on transistors, ten reference cycles from lock, then the reference "
          f"{STEP_LAG * 1e12:.0f} ps later and ten more")
    for label, transistor, modelled_half in (("", stepped, modelled), (" after the opposite step", opposite,
                                                                       reversed_model)):
        print(f"# transistor run{label} counts {transistor['counts'].tolist()}")
        print(f"# transistor run{label} phase errors (ps) {np.round(transistor['errors'] * 1e12, 1).tolist()}")
        print(f"# transistor run{label} vcn (mV from {transistor['means'][0]:.4f} V) "
              f"{millivolts(transistor['means'])}")
        print(f"# model run{label} phase errors (ps) {np.round(modelled_half['errors'] * 1e12, 1).tolist()}")
        print(f"# model run{label} vcn (mV from {modelled_half['means'][0]:.4f} V) "
              f"{millivolts(modelled_half['means'])}")
    print(f"# transistor run error shrinks {stepped['shrinks']}, vcn moves the right way {stepped['right_way']}")
    print(f"# kg_pfd and kg_cp balance at {balance * 1e12:.1f} ps and the model's pump at {model_lock * 1e12:.1f} ps")
    print("# settle_us comes from the settling run; spur_dbc, power_mw and duty_pct from the transistor run's")
    print("# first ten cycles; locked needs both runs; agree_pct is the largest difference of the Vcn samples")
    print("# of the model and transistor runs (each the mean over the output period that ends 200 ps before a")
    print("# reference edge), each from its own first sample, over the transistor run's peak excursion, for")
    print("# the first ten cycles; agree_errors_pct is the same for the phase errors; agree_opposite_pct and")
    print("# agree_opposite_errors_pct are the same for the ten cycles after the opposite step, and those")
    print("# three gate nothing")
    print(f"locked = {locked}")
    print(f"settling_locked = {settled['locked']}")
    print(f"transistor_holds = {stepped['holds']}")
    if settled["settle"] is not None:
        print(f"settle_us = {settled['settle'] * 1e6:.3f}")
    if stepped["spur"] is not None:
        print(f"spur_dbc = {stepped['spur']:.2f}")
    print(f"power_mw = {stepped['power'] * 1e3:.3f}")
    print(f"duty_pct = {stepped['duty']:.2f}")
    print(f"agree_pct = {agree:.2f}")
    print(f"agree_errors_pct = {agree_errors:.2f}")
    print(f"agree_opposite_pct = {agree_opposite:.2f}")
    print(f"agree_opposite_errors_pct = {agree_opposite_errors:.2f}")
    for name, value in stepping.items():
        print(f"{name} = {value:.6g}")
    for name, value in clocks.items():
        print(f"{name if name.startswith('clock_') else 'strobe_' + name} = {value:.6g}")
    cpu_lines(bench)
    return 0 if stepped["spur"] is not None else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.ModelError, spice.SimulationError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
