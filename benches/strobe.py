#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kagelo import measure, model, spice, strobe  # noqa: E402

VCO = ROOT / "spice" / "kg_vco.spice"
DECK = ROOT / "benches" / "strobe.sp"
TARGET = 800e6
# second point of the band's curve, on the side of the target
CURVE_STEP = 0.12
FREQUENCY_TOLERANCE = 0.01

# the drawn ring's vcp line settles about 12 ns after the enable at ss_1v71_m40C
SETTLE = 14e-9
CYCLES = 8
# 100 steps a cycle read within 0.02 deg of 200 at tt_1v80_27C and ss_1v71_m40C
STEPS = 100

# duty of both outputs at the ends of the control window, in the band of the lock point
WINDOW = (0.5, 1.2)
WINDOW_CYCLES = 4
# long enough for WINDOW_CYCLES down to half the target frequency
WINDOW_LOWEST = 0.5 * TARGET


class BenchError(RuntimeError):
    pass


def lock_point(header, folder, vdd):
    """Band that the loop's search picks at the preset voltage, and the control voltage for TARGET in it."""
    preset = model.measure_preset(header, folder / "preset", vdd)

    def ring(points, name):
        return model.measure_oscillator(header, folder / "ring", vdd, points, name=name, vco=VCO)

    sessions = iter(("search", "bracket", "bracket_2", "bracket_3"))
    band, seen = model.closest_band(lambda bands: ring([(b, preset) for b in bands], next(sessions)), TARGET)
    other = preset + (CURVE_STEP if seen[band] < TARGET else -CURVE_STEP)
    reached = ring([(band, other)], "curve")[0]
    return band, model.lock_voltage([preset, other], [seen[band], reached], TARGET)


def run(header, folder, vdd, band, points, name="strobe"):
    """Waves of clk_out and strobe at each (vcn, stop) of `points`, one transient each in one session."""
    step = f"{1e12 / (STEPS * TARGET):.3f}p"
    runs = []
    for index, (vcn, stop) in enumerate(points):
        runs += [f"alter vcontrol dc = {vcn:.5f}", f"tran {step} {stop * 1e9:.3f}n 0 {step}",
                 f"wrdata {name}_{index}.txt v(clk_out) v(strobe)"]
    values = {"header": list(header), "vco": VCO, "runs": runs,
              "bands": [f"vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(4)]}
    spice.run(spice.fill(DECK, values), name, folder)
    return [strobe.read(folder / f"{name}_{index}.txt") for index in range(len(points))]


def plot(path, wave, after, period, vdd):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = (wave["time"] >= after) & (wave["time"] <= after + 2 * period)
    time = (wave["time"][shown] - after) * 1e9
    figure, axes = plt.subplots(figsize=(5.6, 3.0), dpi=90)
    axes.plot(time, wave["clk_out"][shown], label="clk_out")
    axes.plot(time, wave["strobe"][shown], label="strobe")

    # the strobe's ideal edges, 90 and 270 deg after each rising edge of clk_out
    rising = measure.crossings(wave["time"], wave["clk_out"], vdd / 2, "rise")
    rising = rising[(rising >= after - period) & (rising <= after + 2 * period)]
    for index, edge in enumerate(rising):
        for quarter in (0.25, 0.75):
            ideal = (edge + quarter * period - after) * 1e9
            if 0 <= ideal <= time[-1]:
                axes.axvline(ideal, color="gray", ls=":", lw=0.8,
                             label="90 and 270 deg of clk_out" if index == 0 and quarter == 0.25 else None)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"kg_vco outputs, {os.environ.get('SIGNOFF_CORNER', '')}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def clock_figures(header, folder, vdd, band, vcn):
    """Strobe phase and both outputs' duty at (band, vcn), and at the window's ends in that band."""
    folder = Path(folder)

    # the lock point and both ends of the window in one session, so that the cells are read in once
    points = [(vcn, SETTLE + (CYCLES + 1.5) / TARGET)]
    points += [(end, SETTLE + (WINDOW_CYCLES + 1.5) / WINDOW_LOWEST) for end in WINDOW]
    wave, *ends = run(header, folder, vdd, band, points)
    found = strobe.figures(wave["time"], wave["clk_out"], wave["strobe"], vdd, after=SETTLE, cycles=CYCLES)
    if abs(found["frequency_mhz"] * 1e6 / TARGET - 1) > FREQUENCY_TOLERANCE:
        raise BenchError(f"the strobe run ran at {found['frequency_mhz']:.1f} MHz in band {band} at {vcn:.4f} V")
    plot(folder / "strobe.png", wave, SETTLE, 1e-6 / found["frequency_mhz"], vdd)

    clock_duties, strobe_duties = [found["clock_duty_pct"]], [found["duty_pct"]]
    for end, edge in zip(WINDOW, ends):
        clock_duty, strobe_duty = strobe.duties(edge["time"], edge["clk_out"], edge["strobe"], 0.5 * vdd, SETTLE)
        print(f"# vcn {end:.2f} V: clk_out {clock_duty:.2f} %, strobe {strobe_duty:.2f} %")
        clock_duties.append(clock_duty)
        strobe_duties.append(strobe_duty)

    figures = {**found, "clock_duty_min_pct": min(clock_duties), "clock_duty_max_pct": max(clock_duties),
               "duty_min_pct": min(strobe_duties), "duty_max_pct": max(strobe_duties)}
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not a number")
    return figures


def main():
    folder = spice.run_dir().resolve()
    header = spice.header_lines()
    vdd = float(os.environ["SIGNOFF_VDD"])

    band, vcn = lock_point(header, folder, vdd)
    found_cpu = spice.children_cpu()
    figures = {**clock_figures(header, folder, vdd, band, vcn), "band": band, "vlock_v": vcn,
               "search_cpu_s": found_cpu, "cpu_s": spice.children_cpu()}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"strobe bench failed: {error}", file=sys.stderr)
        sys.exit(1)
