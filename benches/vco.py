#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kagelo import divider, measure, model, spice, vco  # noqa: E402

DECK = ROOT / "benches" / "vco.sp"
BANDS = 16
TARGET_MHZ = 800.0
WINDOW = (0.5, 1.2)
GRID = np.round(np.arange(WINDOW[0], WINDOW[1] + 1e-9, 0.1), 3)
HALF_WIDTH = 0.05
NODES = [f"p{index}" for index in range(vco.STAGES)]
COLUMNS = NODES + ["vcn", "idd", "ibias", "vreg"]

# the operating point is the standby state, so a short record of it is enough for the rail check
STANDBY_NS = 0.5
EDGE_NS = 0.05
SETTLE_CYCLES = 6
# at 0.5 V the ring takes 2.9 to 10.5 ns to start at ss_1v71_m40C (band 0 slowest) and 1.1 to 3.4 ns
# at tt_1v80_27C; the allowance shrinks with the corner's speed, and the settling cycles take the rest
STARTUP_NS = 4.0
SKIP_CYCLES = 3
RAMP_CYCLES = 18
TOP_CYCLES = 5
MODE_CYCLES = 6
CHECK_CYCLES = 3
PUSH_CYCLES = 16
PUSH_STEP = 0.05
# 32 steps a cycle at the top of a ramp read within 0.2 % of 40, which read within 0.2 % of held-point runs at 50
RAMP_STEPS = 32
# the guide lies within 1 % of the bands as they ran, so the steps are planned 3 % finer than 32 a cycle
STEP_MARGIN = 1.03
# the mode checks read edge order, not frequency: at 20 steps a cycle the node phases moved by at most
# 0.04 of a fourteenth of a period against 30, where the check allows half of one
MODE_STEPS = 20
MIN_STEPS = 20

# each corner's curve of the ring (band, MHz at 0.5 V, MHz at 1.2 V), read from the bench's own tuning
# tables and rounded to 5 MHz; it only sizes each run, and a corner not listed takes the slowest
GUIDE = {
    "tt": [(0, 295, 410), (1, 370, 510), (2, 445, 615), (4, 590, 805), (8, 860, 1150), (12, 1100, 1435), (15, 1250, 1610)],
    "ss": [(0, 175, 250), (1, 220, 310), (2, 265, 380), (4, 355, 505), (8, 535, 740), (12, 695, 930), (15, 800, 1050)],
    "ff": [(0, 450, 585), (1, 560, 725), (2, 665, 860), (4, 870, 1115), (8, 1225, 1555), (12, 1515, 1915), (15, 1695, 2135)],
}
SPEED = {"ss": 0.72, "tt": 1.0, "ff": 1.3}


def guide(band, corner):
    bands, low, high = (np.array(column, dtype=float) for column in zip(*GUIDE.get(corner[:2], GUIDE["ss"])))
    return np.interp(band, bands, low) * 1e6, np.interp(band, bands, high) * 1e6


def startup(corner):
    return STARTUP_NS * 1e-9 * SPEED["ss"] / SPEED.get(corner[:2], SPEED["ss"])


def pwl(points):
    return "[ " + " ".join(f"{time * 1e9:.5f}n {value:.5f}" for time, value in points) + " ]"


def band_lines(sequence, vdd):
    """Alter lines for the band sources; sequence is [(time, band)], each change taking EDGE_NS."""
    lines = []
    for bit in range(4):
        points = []
        for time, band in sequence:
            level = vdd if (band >> bit) & 1 else 0.0
            if points:
                points.append((time, points[-1][1]))
            points.append((time + EDGE_NS * 1e-9, level))
        points[0] = (0.0, points[0][1])
        points.append((1.0, points[-1][1]))
        lines.append(f"alter @vband{bit}[pwl] = {pwl(points)}")
    return lines


def run_lines(name, step, stop, enable_at, vdd, bands, control, supply=None):
    enable = [(0.0, 0.0), (enable_at, 0.0), (enable_at + EDGE_NS * 1e-9, vdd), (1.0, vdd)]
    lines = band_lines(bands, vdd)
    lines.append(f"alter @venable[pwl] = {pwl(enable)}")
    lines.append(f"alter @vcontrol[pwl] = {pwl(control + [(1.0, control[-1][1])])}")
    rail = supply or [(0.0, vdd)]
    lines.append(f"alter @vring[pwl] = {pwl(rail + [(1.0, rail[-1][1])])}")
    lines.append(f"tran {step * 1e12:.3f}p {stop * 1e9:.4f}n 0 {step * 1e12:.3f}p")
    lines.append(f"wrdata {name}.txt " + " ".join(f"v(xvco.{node})" for node in NODES)
                 + " v(vcn) i(vring) i(vbiasmeter) v(xvco.vreg)")
    return lines


def ramp_plan(band, low, high, vdd, allowance, name=None):
    enable_at = STANDBY_NS * 1e-9
    start = enable_at + allowance + SETTLE_CYCLES / low
    stop_ramp = start + RAMP_CYCLES / (0.5 * (low + high))
    # the hold at the top is timed for a band a fifth slower than planned, because vcn lags a fast ramp:
    # with three cycles timed for a tenth, bands 14 and 15 at ff_1v89_105C ended with vcn near 1.17 V
    # and the top of the table had no cycles
    stop = stop_ramp + TOP_CYCLES / (0.8 * high)
    control = [(0.0, WINDOW[0]), (start, WINDOW[0]), (stop_ramp, WINDOW[1])]
    step = 1.0 / (RAMP_STEPS * STEP_MARGIN * high)
    return run_lines(name or f"ramp{band}", step, stop, enable_at, vdd, [(0.0, band)], control), enable_at, high


def mode_plan(band, top, vdd, allowance):
    """Held start at the top of the window in band, then a change to the complement code while running.

    top holds each band's measured frequency at the top of the window, in Hz.
    """
    other = BANDS - 1 - band
    first, second = top[band], top[other]
    enable_at = STANDBY_NS * 1e-9
    change = enable_at + allowance + MODE_CYCLES / first
    stop = change + MODE_CYCLES / second
    step = 1.0 / (MODE_STEPS * 1.15 * max(first, second))
    lines = run_lines(f"mode{band}", step, stop, enable_at, vdd, [(0.0, band), (change, other)],
                      [(0.0, WINDOW[1])])
    return lines, enable_at, change


def read(folder, name):
    wave = spice.read_wrdata(folder / f"{name}.txt", COLUMNS)
    return wave["time"], [wave[node] for node in NODES], wave


def at_rails(time, nodes, enable_at, rail):
    """True when every node sits within 5 % of ground or of the ring's own supply (kg_reg's vreg) in standby."""
    before = time < enable_at
    if not np.any(before):
        raise vco.VcoError("no sample in standby")
    top = float(np.mean(rail[before]))
    return all(np.all((node[before] < 0.05 * top) | (node[before] > 0.95 * top)) for node in nodes)


def modes_hold(time, nodes, vdd, since, until=None, cycles=CHECK_CYCLES):
    """True when the last `cycles` whole cycles between since and until are all in the fundamental mode."""
    until = time[-1] if until is None else until
    starts, good = vco.cycle_modes(time, nodes, 0.5 * vdd)
    keep = (starts >= since) & (starts < until)
    starts, good = starts[keep], good[keep]
    # the last cycle before `until` may straddle it
    if starts.size < cycles + 1:
        return False
    return bool(np.all(good[-cycles - 1:-1]))


class RampShort(vco.VcoError):
    pass


def analyse_ramp(folder, name, band, enable_at, planned, vdd):
    """Per-cycle control and frequency of one ramp, and whether every cycle was in the fundamental mode.

    Raises RampShort, with the ramp's frequency range, when the run had too few cycles or steps
    for the band as it ran, so the ramp can be run again planned from that range.
    """
    time, nodes, wave = read(folder, name)
    level = 0.5 * vdd
    starts, frequency, control = vco.cycle_frequencies(time, nodes[0], wave["vcn"], level)
    keep = starts > enable_at
    starts, frequency, control = starts[keep][SKIP_CYCLES:], frequency[keep][SKIP_CYCLES:], control[keep][SKIP_CYCLES:]
    if starts.size < RAMP_CYCLES or frequency.max() > RAMP_STEPS * STEP_MARGIN * planned / MIN_STEPS:
        error = RampShort(f"band {band}: {starts.size} cycles up to {frequency.max() / 1e6:.0f} MHz")
        error.range = (frequency.min(), frequency.max()) if starts.size else (0.5 * planned, planned)
        raise error

    # a band much slower than planned, as band 0 at ff_1v89_m40C against the ff guide, holds too
    # few cycles near the bottom of the window
    try:
        vco.ramp_table(control, frequency / 1e6, GRID, HALF_WIDTH)
    except vco.VcoError as cause:
        error = RampShort(f"band {band}: {cause}")
        error.range = (frequency.min(), frequency.max())
        raise error from cause

    mode_starts, good = vco.cycle_modes(time, nodes, level)
    settled = mode_starts >= starts[0]
    mode = at_rails(time, nodes, enable_at, wave["vreg"]) and bool(np.all(good[settled][:-1]))
    return control, frequency / 1e6, mode


def cycle_power(folder, name, band, vdd, control_point):
    """Supply power over the cycles whose control voltage lies within twice HALF_WIDTH of control_point."""
    time, nodes, wave = read(folder, name)
    starts, _, control = vco.cycle_frequencies(time, nodes[0], wave["vcn"], 0.5 * vdd)
    edges = measure.crossings(time, nodes[0], 0.5 * vdd, "rise")
    near = np.nonzero(np.abs(control - control_point) <= 2 * HALF_WIDTH)[0]
    if near.size < 2:
        raise vco.VcoError(f"band {band}: too few cycles near {control_point:.3f} V for power")
    first, last = edges[near[0]], edges[near[-1] + 1]
    inside = (time >= first) & (time <= last)
    # kg_bias's own current is left out, so the figure is kg_vco's
    supply = wave["idd"][inside] - wave["ibias"][inside]
    return -vdd * np.trapezoid(supply, time[inside]) / (last - first) * 1e3


def divides_at(folder, frequency_mhz):
    """Both ratios counted right; a trial whose edges can't be counted has not divided."""
    for ratio in (16, 11):
        try:
            if not divider.trial(spice.header_lines, folder, frequency_mhz, ratio):
                return False
        except divider.DividerError:
            return False
    return True


def divider_reach(folder, highest, steps=2):
    """Highest passing divider trial of a short bisection above the highest frequency reached.

    The result is a lower bound within highest / 2**steps. When the divider fails at the
    highest frequency itself, the bisection moves below it, so the margin reads negative.
    """
    passed, failed = highest, 2.0 * highest
    for _ in range(steps):
        middle = 0.5 * (passed + failed)
        if divides_at(folder, middle):
            passed = middle
        else:
            failed = middle
    if passed > highest or divides_at(folder, highest):
        return passed
    passed, failed = 0.5 * highest, highest
    if not divides_at(folder, passed):
        raise vco.VcoError(f"the divider fails at {passed:.0f} MHz, half the highest frequency reached")
    for _ in range(steps):
        middle = 0.5 * (passed + failed)
        if divides_at(folder, middle):
            passed = middle
        else:
            failed = middle
    return passed


def fill(header, runs):
    return spice.fill(DECK, {"header": header, "vco": ROOT / "spice" / "kg_vco.spice", "runs": runs})


def plot(table, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4.5))
    for band in range(BANDS):
        axes.plot(GRID, table[band], marker=".", label=str(band))
    axes.set_xlabel("Vcn (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"kg_vco tuning, {corner}")
    axes.grid(True, alpha=0.3)
    axes.legend(title="band", fontsize=6, ncol=2, loc="upper left")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    # the held starts and band changes of every band, about a third of the bench's CPU time, gate no
    # row and run outside CI (make modes)
    parser.add_argument("--modes", action="store_true", help="also start every band from a held node and change band")
    args = parser.parse_args()
    folder = spice.run_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    header = spice.header_lines()

    # kg_lf alone for the preset voltage, so the ramps don't carry it
    preset = model.measure_preset(header, folder / "preset", vdd)
    if not WINDOW[0] < preset < WINDOW[1]:
        raise vco.VcoError(f"preset voltage {preset:.3f} V is outside the window")

    # ramps
    runs, plans = [], {}
    for band in range(BANDS):
        lines, enable_at, planned = ramp_plan(band, *guide(band, corner), vdd, startup(corner))
        runs += lines
        plans[band] = (f"ramp{band}", enable_at, planned)
    spice.run(fill(header, runs), "curves", folder)
    spent = {"curves": spice.children_cpu()}

    # a band far from the guide is ramped again, planned from how it ran
    short = {}
    for band in range(BANDS):
        try:
            analyse_ramp(folder, plans[band][0], band, *plans[band][1:], vdd)
        except RampShort as error:
            short[band] = error.range
    spent["again"] = spice.children_cpu()
    if short:
        runs = []
        for band, (low, high) in short.items():
            lines, enable_at, planned = ramp_plan(band, low, 1.2 * high, vdd, startup(corner), f"again{band}")
            runs += lines
            plans[band] = (f"again{band}", enable_at, planned)
        spice.run(fill(header, runs), "again", folder)
        spent["again"] = spice.children_cpu()

    table, slopes, at_preset, readings = [], [], [], []
    modes = []
    for band in range(BANDS):
        control, frequency, mode = analyse_ramp(folder, plans[band][0], band, *plans[band][1:], vdd)
        values, slope = vco.ramp_table(control, frequency, GRID, HALF_WIDTH)
        table.append(values)
        slopes.append(slope)
        at_preset.append(vco.ramp_table(control, frequency, [preset], HALF_WIDTH)[0][0])
        readings.append((control, frequency))
        modes.append(mode)
    table, slopes = np.array(table), np.array(slopes)

    band = vco.band_for(at_preset, TARGET_MHZ)
    control, frequency = readings[band]
    try:
        lock = vco.crossing_voltage(GRID, table[band], TARGET_MHZ)
    except vco.VcoError:
        # a band that does not rise has no single lock voltage, so its nearest grid point stands in
        lock = float(GRID[np.argmin(np.abs(table[band] - TARGET_MHZ))])
    kvco = vco.ramp_table(control, frequency, [lock], HALF_WIDTH)[1][0]
    power = cycle_power(folder, plans[band][0], band, vdd, lock)

    # pushing at the lock voltage and the selected band with vcn at the pump's upper rail, with the
    # held starts and band changes when asked for, each planned from the measured curves
    runs, changes = [], {}
    for each in range(BANDS if args.modes else 0):
        lines, enable_at, change = mode_plan(each, table[:, -1] * 1e6, vdd, startup(corner))
        runs += lines
        changes[each] = (enable_at, change)
    low, high = table[band, 0] * 1e6, table[band, -1] * 1e6
    enable_at = STANDBY_NS * 1e-9
    step_at = enable_at + (SETTLE_CYCLES + PUSH_CYCLES) / low
    stop = step_at + PUSH_CYCLES / low
    supply = [(0.0, vdd - PUSH_STEP), (step_at, vdd - PUSH_STEP), (step_at + EDGE_NS * 1e-9, vdd + PUSH_STEP)]
    runs += run_lines("push", 1.0 / (RAMP_STEPS * 1.15 * high), stop, enable_at, vdd, [(0.0, band)],
                      [(0.0, lock)], supply)
    top = 1.5 * high
    rail_stop = enable_at + (SETTLE_CYCLES + MODE_CYCLES) / high
    runs += run_lines("rail", 1.0 / (RAMP_STEPS * top), rail_stop, enable_at, vdd, [(0.0, band)], [(0.0, vdd)])
    spice.run(fill(header, runs), "push", folder)
    spent["modes"] = spice.children_cpu()

    held, changed = [], []
    for each in changes:
        time, nodes, wave = read(folder, f"mode{each}")
        enable_at, change = changes[each]
        held.append(at_rails(time, nodes, enable_at, wave["vreg"]) and modes_hold(time, nodes, vdd, enable_at, change))
        changed.append(modes_hold(time, nodes, vdd, change))

    time, nodes, _ = read(folder, "push")
    edges = measure.crossings(time, nodes[0], 0.5 * vdd, "rise")
    before = edges[(edges > step_at - PUSH_CYCLES * 0.6 / low) & (edges < step_at)]
    after = edges[edges > step_at + 0.4 * PUSH_CYCLES / low]
    if before.size < 4 or after.size < 4:
        raise vco.VcoError("too few cycles either side of the supply step")
    pushing = (1.0 / np.mean(np.diff(after)) - 1.0 / np.mean(np.diff(before))) / 1e6 / (2 * PUSH_STEP)

    time, nodes, wave = read(folder, "rail")
    rail_frequency = measure.frequency(time, nodes[0], 0.5 * vdd, after=enable_at, cycles=CHECK_CYCLES) / 1e6
    rail_mode = at_rails(time, nodes, enable_at, wave["vreg"]) and modes_hold(time, nodes, vdd, enable_at)

    highest = max(at_preset[-1], rail_frequency)
    # one step halfway to twice the highest frequency: the divider must run above the ring, and the
    # margin is a lower bound either way
    divider_limit = divider_reach(folder / "divider", highest, steps=1)
    spent["divider"] = spice.children_cpu()

    plot(table, folder / "tuning.png", corner)
    np.savetxt(folder / "tuning.txt", np.column_stack([np.arange(BANDS), table]),
               header="band " + " ".join(f"{value:.2f}" for value in GRID) + " (MHz at each Vcn in V)", fmt="%.2f")

    figures = {
        "fmin_mhz": table[0, 0],
        "fmax_mhz": table[-1, -1],
        "overlap_pct": vco.rising_overlap([(GRID, row) for row in table]),
        "min_slope_mhz_v": slopes.min(),
        "f_band0_preset_mhz": at_preset[0],
        "f_band15_preset_mhz": at_preset[-1],
        "preset_v": preset,
        "band_800": band,
        "lock_v": lock,
        "kvco_mhz_v": kvco,
        "pushing_mhz_v": pushing,
        "power_800_mw": power,
        "f_rail_mhz": rail_frequency,
        "mode_standby_ok": int(all(modes)),
        "mode_rail_ok": int(rail_mode),
        "div_max_mhz": divider_limit,
        "div_margin_pct": 100.0 * (divider_limit / highest - 1.0),
        "cpu_s": spice.children_cpu(),
    }
    if args.modes:
        figures.update(mode_held_ok=int(all(held)), mode_change_ok=int(all(changed)),
                       mode_ok=int(all(modes) and all(held) and all(changed) and rail_mode))
    previous = 0.0
    for part, total in spent.items():
        print(f"# {part} cpu {total - previous:.1f} s")
        previous = total
    for name, value in figures.items():
        if not np.isfinite(value):
            raise vco.VcoError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
