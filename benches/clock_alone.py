#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kagelo import clock_alone, spice  # noqa: E402

DECK = ROOT / "benches" / "clock_alone.sp"
OBUF = ROOT / "build" / "sch" / "kg_obuf.spice"

FREQUENCY = 800e6
PERIOD = 1.0 / FREQUENCY
SETTLE_CYCLES = 5
CYCLES = 8
STEPS = 200
# with a node's two input loads this gives an RC of a few ps, small against the edges, so the source's ramp
# sets the edge while the cell's kickback still moves the node
SOURCE_OHMS = 1000
# rising edges of the ring nodes, a seventh of a period apart
ORDER = ["p0", "p2", "p4", "p6", "p1", "p3", "p5"]
# every ring node carries two input loads of kg_obuf's size in kg_vco
LOADS_PER_NODE = 2

# kg_reg's vreg (vreg_v), signoff sim of the reg bench at each corner on commit 8c97c5e
SUPPLY = {"tt_1v80_27C": 1.594, "ss_1v71_m40C": 1.5152, "ff_1v89_105C": 1.673}

# the extracted ring at the strobe bench's lock point (bands 5, 12 and 2 at 800 MHz), signoff sim of the strobe
# bench at each corner on commit 8c97c5e with the ring nodes and both cells' edges written out and 500 steps a
# cycle in the lock-point run; means of the seven nodes: low and high level (V), 20 to 80 % rise and fall (ps),
# and the share of the period above mid-swing
RING = {
    "tt_1v80_27C": (0.0792, 1.3120, 211.8, 112.5, 0.5351),
    "ss_1v71_m40C": (0.0233, 1.3142, 210.9, 100.9, 0.5327),
    "ff_1v89_105C": (0.1595, 1.2829, 210.7, 128.5, 0.5419),
}

# the cells' set and reset edges in the same runs: rising and falling edge at mid-vreg in periods after
# p0's rising edge at its mid-swing, and 20 to 80 % rise and fall (ps); they swing from 0 to vreg
CROSS = {
    "tt_1v80_27C": {"clock_set": (0.1720, 0.7310, 57.2, 54.0), "clock_reset": (0.6822, 0.2077, 56.1, 50.7),
                    "strobe_set": (0.4166, 0.9403, 55.4, 51.9), "strobe_reset": (0.9453, 0.4683, 55.8, 52.1)},
    "ss_1v71_m40C": {"clock_set": (0.2199, 0.8162, 71.9, 69.1), "clock_reset": (0.7329, 0.2947, 70.7, 65.4),
                     "strobe_set": (0.4734, 0.0314, 70.5, 66.1), "strobe_reset": (0.9852, 0.5507, 70.1, 67.0)},
    "ff_1v89_105C": {"clock_set": (0.1493, 0.6834, 58.7, 54.7), "clock_reset": (0.6578, 0.1664, 56.7, 45.7),
                     "strobe_set": (0.3906, 0.8983, 55.3, 46.4), "strobe_reset": (0.9205, 0.4280, 58.1, 47.7)},
}

# ring inputs in port order, and the other cell's edges on the stop inputs, as kg_vco connects them
CELLS = {
    "edge": {"name": "kg_edge", "inputs": ["p5", "p0", "p2", "p6", "p1"],
             "set_stop": "strobe_set", "reset_stop": "strobe_reset"},
    "strobe": {"name": "kg_strobe", "inputs": ["p2", "p4", "p5", "p3"],
               "set_stop": "clock_reset", "reset_stop": "clock_set"},
}

# inputs as delivered against the tables
PHASE_TOLERANCE = 2e-12
CROSS_TOLERANCE = 4e-12
EDGE_TOLERANCE = 0.1
LEVEL_TOLERANCE = 0.03

COLUMNS = ["out", *(f"p{node}" for node in range(7)), "set_stop", "reset_stop"]
FIRST_RISE = 0.5 * PERIOD


class BenchError(RuntimeError):
    pass


def corner_tables(corner):
    if corner not in SUPPLY or corner not in RING or corner not in CROSS:
        raise BenchError(f"no ring or supply figures for corner {corner!r}")
    return SUPPLY[corner], RING[corner], CROSS[corner]


def phase_lines(ring, cell):
    low, high, rise, fall, high_share = ring
    lines = []
    for node in ORDER:
        found = clock_alone.pulse(FIRST_RISE + ORDER.index(node) / 7 * PERIOD, high_share * PERIOD, PERIOD,
                                  rise * 1e-12, fall * 1e-12, low, high)
        lines += [f"vphase_{node} source_{node} 0 {clock_alone.pulse_text(found)}",
                  f"rphase_{node} source_{node} {node} {SOURCE_OHMS}"]
        for load in range(LOADS_PER_NODE - cell["inputs"].count(node)):
            lines.append(f"xload_{node}_{load} vdd vss {node} load_{node}_{load} kg_obuf")
    return lines


def cross_lines(cross, cell, supply):
    lines = []
    for port in ("set_stop", "reset_stop"):
        rise_at, fall_at, rise, fall = cross[cell[port]]
        found = clock_alone.pulse(FIRST_RISE + rise_at * PERIOD, (fall_at - rise_at) % 1.0 * PERIOD, PERIOD,
                                  rise * 1e-12, fall * 1e-12, 0.0, supply)
        lines += [f"v{port} source_{port} 0 {clock_alone.pulse_text(found)}",
                  f"r{port} source_{port} {port} {SOURCE_OHMS}"]
    return lines


def check_inputs(wave, ring, cross, cell, supply, after):
    """Worst phase error of the delivered inputs (s); raises where an input is off its table."""
    time = wave["time"]
    low, high, rise, fall, _ = ring
    middle = 0.5 * (low + high)
    worst = 0.0
    for node in ORDER:
        found_low, found_high = clock_alone.levels(time, wave[node], middle, after)
        if max(abs(found_low - low), abs(found_high - high)) > LEVEL_TOLERANCE:
            raise BenchError(f"{node} swings {found_low:.3f} to {found_high:.3f} V, {low:.3f} to {high:.3f} wanted")
        edges = clock_alone.edge_times(time, wave[node], middle, after)
        for found, wanted in zip(edges, (rise, fall)):
            if abs(found * 1e12 / wanted - 1) > EDGE_TOLERANCE:
                raise BenchError(f"{node} has a {found * 1e12:.1f} ps edge, {wanted:.1f} ps wanted")
        slot = ORDER.index(node) / 7
        phase = clock_alone.rise_phase(time, wave[node], middle, wave["p0"], middle, PERIOD, slot, after)
        error = (phase - slot) * PERIOD
        if abs(error) > PHASE_TOLERANCE:
            raise BenchError(f"{node} rises {error * 1e12:+.2f} ps off its slot")
        worst = max(worst, abs(error))
    for port in ("set_stop", "reset_stop"):
        rise_at, _, rise, fall = cross[cell[port]]
        edges = clock_alone.edge_times(time, wave[port], 0.5 * supply, after)
        for found, wanted in zip(edges, (rise, fall)):
            if abs(found * 1e12 / wanted - 1) > EDGE_TOLERANCE:
                raise BenchError(f"{port} has a {found * 1e12:.1f} ps edge, {wanted:.1f} ps wanted")
        phase = clock_alone.rise_phase(time, wave[port], 0.5 * supply, wave["p0"], middle, PERIOD, rise_at, after)
        error = (phase - rise_at) * PERIOD
        if abs(error) > CROSS_TOLERANCE:
            raise BenchError(f"{port} rises {error * 1e12:+.2f} ps off the oscillator's timing")
    return worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", choices=sorted(CELLS), required=True)
    cell = CELLS[parser.parse_args().cell]

    folder = spice.run_dir().resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    supply, ring, cross = corner_tables(os.environ.get("SIGNOFF_CORNER", ""))
    if not OBUF.is_file():
        raise BenchError(f"missing {OBUF}")

    settle = FIRST_RISE + SETTLE_CYCLES * PERIOD
    stop = settle + (CYCLES + 1.5) * PERIOD
    step = PERIOD / STEPS
    ports = " ".join(["vdd vss", *cell["inputs"], "set_stop reset_stop set_edge reset_edge out", cell["name"]])
    values = {"title": cell["name"], "header": spice.header_lines(), "obuf": OBUF, "supply": f"{supply:.4f}",
              "phases": phase_lines(ring, cell), "cross": cross_lines(cross, cell, supply),
              "cell": f"xcell {ports}", "step": f"{step * 1e12:.3f}p", "stop": f"{stop * 1e9:.3f}n",
              "wave": "clock_alone.txt"}
    spice.run(spice.fill(DECK, values), "clock_alone", folder)
    wave = spice.read_wrdata(folder / "clock_alone.txt", COLUMNS)

    worst = check_inputs(wave, ring, cross, cell, supply, settle)
    # read at half of vdd, as the strobe bench reads both outputs in the oscillator
    duty = clock_alone.duty(wave["time"], wave["out"], 0.5 * vdd, PERIOD, settle, CYCLES)
    low, high = clock_alone.levels(wave["time"], wave["out"], 0.5 * vdd, settle)
    figures = {"duty_pct": duty, "low_v": low, "high_v": high, "supply_v": supply,
               "input_phase_ps": worst * 1e12, "cpu_s": spice.children_cpu()}
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"clock_alone bench failed: {error}", file=sys.stderr)
        sys.exit(1)
