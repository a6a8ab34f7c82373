#!/usr/bin/env python3
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kagelo import spice  # noqa: E402

DECK = ROOT / "benches" / "bias.sp"
RAMP = 10e-6
ENABLE_AT = 100e-9
EDGE = 1e-9
STEP_AT = 1.5e-6
STEP_VOLTS = 0.09
KICK_AT = 3e-6
KICK = 2e-6
KICK_WIDTH = 2.2e-9
RING_WINDOW = 100e-9
# swings under this share of the current are solver noise
RING_FLOOR = 1e-4
STOP = RAMP + 4e-6
VOUT = 0.8
# four units of the pump's up leg (pfet_01v8, W=8 L=0.5)
LEG_UNITS = 4
# the current must sit within this share of its final value to count as ready or settled
BAND = 0.01


class BenchError(RuntimeError):
    pass


def settle_time(time, values, start, final):
    """Time after start until values stay within BAND of final."""
    after = time >= start
    outside = np.nonzero(after & (np.abs(values - final) > BAND * abs(final)))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == time.size - 1:
        raise BenchError("the current never settles")
    return float(time[outside[-1] + 1] - start)


def peaks(values):
    """The largest excursion of each run of one sign, in order."""
    found = []
    start = 0
    signs = np.sign(values)
    for index in range(1, values.size + 1):
        if index == values.size or signs[index] != signs[start]:
            piece = values[start:index]
            found.append(float(piece[np.argmax(np.abs(piece))]))
            start = index
    return found


def mean_between(time, values, first, last):
    window = (time >= first) & (time <= last)
    if not window.any():
        raise BenchError("no samples in a window")
    return float(np.mean(values[window]))


def copy_lines(name, supply, gate):
    return [f"xcopy{name}{unit} copy{name} {gate} {supply} {supply} sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1"
            for unit in range(LEG_UNITS)]


def main():
    folder = spice.run_dir().resolve()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    data = folder / "bias.txt"
    fields = {
        "header": spice.header_lines(),
        "copy_a": copy_lines("a", "vdda", "vbpa"), "copy_b": copy_lines("b", "vddb", "vbpb"),
        "ramp": RAMP, "vdd": vdd, "vdd_high": vdd + STEP_VOLTS, "vout": VOUT,
        "step_at": STEP_AT, "step_end": STEP_AT + 10e-9,
        "enable_at": ENABLE_AT, "enable_end": ENABLE_AT + EDGE,
        "kick": KICK, "kick_at": KICK_AT, "tstep": "1n", "stop": STOP, "data": data,
    }
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(spice.fill(DECK, fields), "bias", folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wave = spice.read_wrdata(data, ["pump_a", "pump_b"])
    time, ramped, enabled = wave["time"], wave["pump_a"], wave["pump_b"]

    # b: enabled at a steady supply
    icp = mean_between(time, enabled, STEP_AT - 200e-9, STEP_AT - 10e-9)
    ready = settle_time(time[time < STEP_AT], enabled[time < STEP_AT], ENABLE_AT, icp)
    stepped = mean_between(time, enabled, KICK_AT - 200e-9, KICK_AT - 10e-9)
    supply = 100.0 * (stepped - icp) / icp / STEP_VOLTS
    kicked = enabled[time >= KICK_AT]
    overshoot = 100.0 * float(np.max(np.abs(kicked - stepped))) / stepped
    settle = settle_time(time, enabled, KICK_AT + 2e-9, stepped)

    # ringing after the kick, as the ratio of each swing to the one before, once the kick has ended
    window = (time >= KICK_AT + KICK_WIDTH) & (time <= KICK_AT + RING_WINDOW)
    swings = [abs(value) for value in peaks((enabled[window] - stepped) / stepped)]
    swings = [value for value in swings if value > RING_FLOOR]
    if len(swings) < 2:
        raise BenchError("too few swings after the kick to judge the ringing")
    decay = max(later / earlier for earlier, later in zip(swings[1:], swings[2:])) if len(swings) > 2 else 0.0

    # a: ramped supply with the enable tied high, read against b at the same supply
    if time[-1] < STOP * 0.999:
        raise BenchError("the run ended early")
    ratio = float(ramped[-1]) / icp

    print(f"# up-leg copy {icp * 1e6:.2f} uA, after a {STEP_VOLTS * 1e3:.0f} mV supply step {stepped * 1e6:.2f} uA")
    print(f"# slow ramp of {RAMP * 1e6:.0f} us with the enable tied high ends at {ramped[-1] * 1e6:.2f} uA")
    print(f"icp_ua = {icp * 1e6:.3f}")
    print(f"ready_ns = {ready * 1e9:.1f}")
    print(f"supply_pct_v = {supply:.2f}")
    print(f"kick_peak_pct = {overshoot:.2f}")
    print(f"kick_settle_ns = {settle * 1e9:.1f}")
    print(f"# swings after the kick (share of the current): {', '.join(f'{value:.4f}' for value in swings[:6])}")
    print(f"kick_decay = {decay:.3f}")
    print(f"ramp_start_ratio = {ratio:.4f}")
    print(f"cpu_s = {(after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SimulationError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
