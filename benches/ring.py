#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kagelo import measure, spice  # noqa: E402

DECK = ROOT / "benches" / "ring.sp"
OBUF = ROOT / "build" / "sch" / "kg_obuf.spice"
ENABLE_NS = 0.5
EDGE_NS = 0.05
# the ring takes up to about 5 ns to start at ss_1v71_m40C
STARTUP_NS = 8.0
SETTLE_CYCLES = 12
CYCLES = 16
STEPS = 50
TOLERANCE = 0.005
ATTEMPTS = 3
GUESS_MHZ = {"ss": 1000.0, "tt": 1400.0, "ff": 1700.0}


class RingError(RuntimeError):
    pass


def settled_frequency(time, node, level, after, settle=SETTLE_CYCLES, cycles=CYCLES, tolerance=TOLERANCE):
    """Mean frequency over the last `cycles` periods, once `settle` periods after `after` have passed.

    Every one of those periods must lie within `tolerance` of their mean, or the ring has not settled.
    """
    edges = measure.crossings(time, node, level, "rise")
    edges = edges[edges >= after]
    periods = np.diff(edges)
    if periods.size < settle + cycles:
        raise RingError(f"only {periods.size} periods after start, {settle + cycles} wanted")
    last = periods[-cycles:]
    mean = float(np.mean(last))
    if np.max(np.abs(last - mean)) > tolerance * mean:
        raise RingError(f"periods spread by {np.ptp(last) / mean * 100:.2f} % over the last {cycles} cycles")
    return 1.0 / mean


def plan(guess_hz):
    step = 1.0 / (STEPS * guess_hz)
    stop = (ENABLE_NS + STARTUP_NS) * 1e-9 + 1.25 * (SETTLE_CYCLES + CYCLES) / guess_hz
    return step, stop


def main():
    folder = spice.run_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    header = spice.header_lines()
    if not OBUF.is_file():
        raise RingError(f"missing {OBUF}")

    guess = GUESS_MHZ.get(corner[:2], 1000.0) * 1e6
    for attempt in range(ATTEMPTS):
        step, stop = plan(guess)
        text = spice.fill(DECK, {"header": "\n".join(header), "obuf": OBUF,
                                 "enable_at": f"{ENABLE_NS}n", "enable_end": f"{ENABLE_NS + EDGE_NS}n",
                                 "step": f"{step * 1e12:.3f}p", "stop": f"{stop * 1e9:.3f}n"})
        spice.run(text, f"ring{attempt}", folder)
        wave = spice.read_wrdata(folder / "ring.txt", ["p0", "p3"])
        start = (ENABLE_NS + STARTUP_NS) * 1e-9
        edges = measure.crossings(wave["time"], wave["p0"], 0.5 * vdd, "rise")
        if edges.size < 3:
            raise RingError("the ring did not start")
        seen = 1.0 / float(np.mean(np.diff(edges[-4:])))
        # a ring far faster than planned has too few steps a cycle, and a slower one too few cycles
        if seen > 1.15 * guess or seen < 0.85 * guess:
            guess = seen
            continue
        frequency = settled_frequency(wave["time"], wave["p0"], 0.5 * vdd, start)
        print(f"fmax_mhz = {frequency / 1e6:.2f}")
        print(f"steps_per_cycle = {1.0 / (frequency * step):.1f}")
        return 0
    raise RingError(f"no run planned within 15 % of the ring's frequency after {ATTEMPTS} attempts")


if __name__ == "__main__":
    sys.exit(main())
