#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kagelo import loopgain, measure, model, spice  # noqa: E402

RATIO = 16
TARGET = 800e6
PERIOD = 20e-9
START = 10e-9
RELEASE_EDGE = 2
STEP = "100p"

# tones as multiples of the analysis figure, on a grid that fits whole cycles into the fit window
SPREAD = [0.3, 0.45, 0.6, 0.75, 0.9, 1.0, 1.15, 1.3, 1.6, 2.0, 2.6]
GRID = 0.25e6
WINDOW = 4e-6

# 80 ps a tone on the reference or at the break: large against the solver's tolerances, and the
# sum of all tones small against the detector's range and the tuning table's segments
PHASE_TONE = 80e-12

# the loop with the ideal pump must fall between the analysis without the detector delay and with the
# plan's half-period delay, within these slacks, or the run is not trusted
SLACK_BANDWIDTH = 0.1
SLACK_MARGIN = 3.0


class BenchError(RuntimeError):
    pass


def tones_around(frequency):
    tones = np.unique(np.maximum(np.round(np.array(SPREAD) * frequency / GRID), 1)) * GRID
    return tones[tones < 0.4 / PERIOD]


def release(params, band, vlock):
    """Release time that puts the first divided edge on reference edge RELEASE_EDGE."""
    latency = params.div_start / params.frequency(band, vlock) + params.t_div
    return START + RELEASE_EDGE * PERIOD - latency


def common(params, band, vlock, edges):
    at = release(params, band, vlock)
    return {
        "model": model.model_lines(params),
        "osdi": model.osdi_lines(),
        "vdd": params.vdd,
        "reference": model.reference_lines("vref", "src", "0", edges, params.vdd, PERIOD),
        "release": f"{at:.6e}",
        "release_end": f"{at + 0.1e-9:.6e}",
        "bits": " ".join("on" if band >> bit & 1 else "off" for bit in range(4)),
        "vlock": f"{vlock:.5f}",
        "step": STEP,
    }


def settle_time(bandwidth):
    return max(1.5e-6, 4.0 / bandwidth)


def closed_loop(params, band, vlock, tones, folder):
    after = settle_time(tones[0] / SPREAD[0])
    stop = after + WINDOW + PERIOD
    count = int(stop / PERIOD) + 2
    edges = model.modulated_edges(count, PERIOD, START, tones, PHASE_TONE)
    values = common(params, band, vlock, edges)
    values["stop"] = f"{stop:.6e}"
    spice.run(spice.fill(ROOT / "benches" / "model_loop.sp", values), "loop", folder)
    wave = spice.read_wrdata(folder / "loop.txt", ["div_clk", "vcn"])
    divided = measure.crossings(wave["time"], wave["div_clk"], params.vdd / 2, "rise")
    inside = edges[(edges > after) & (edges < stop - PERIOD)]
    return model.closed_loop_response(inside, divided, START, tones, PHASE_TONE, after)


def open_loop(params, band, vlock, tones, folder):
    after = START + RELEASE_EDGE * PERIOD + settle_time(tones[0] / SPREAD[0])
    stop = after + WINDOW + PERIOD
    edges = START + PERIOD * np.arange(int(stop / PERIOD) + 2)
    values = common(params, band, vlock, edges)
    injection, node = [], "0"
    for index, tone in enumerate(tones):
        following = "shift" if index == len(tones) - 1 else f"shift{index}"
        injection.append(f"vshift{index} {following} {node} sin(0 {PHASE_TONE * 1e9:.4e} {tone:.6e})")
        node = following
    values.update({"injection": injection, "stop": f"{stop:.6e}"})
    spice.run(spice.fill(ROOT / "benches" / "model_break.sp", values), "break", folder)
    wave = spice.read_wrdata(folder / "break.txt", ["div_clk", "vcn"])
    divided = measure.crossings(wave["time"], wave["div_clk"], params.vdd / 2, "rise")
    inside = edges[(edges > after) & (edges < stop - PERIOD)]

    def shift(time):
        return sum(PHASE_TONE * np.sin(2 * np.pi * tone * time) for tone in tones)

    return model.loop_gain_response(inside, divided, shift, START, tones)


def main():
    folder = spice.run_dir()
    header = spice.header_lines()
    vdd = float(os.environ["SIGNOFF_VDD"])

    params, info = model.measure_parameters(header, folder, vdd, TARGET, good=False)
    band, vlock = info["band"], info["vlock"]
    measured = spice.children_cpu()
    # the loop starts in lock, so the bias start-up is left out of these runs
    params = params.with_values(t_bias=1e-9)

    kvco = params.kvco(band, vlock)
    icp = 0.5 * (params.icp_up + params.icp_dn)
    loop_values = dict(icp=icp, r=params.r, c1=params.c1, c2=params.c2, kvco=kvco, ratio=RATIO,
                       ref_period=PERIOD, generator_pole=params.pole_hz)
    crossover, margin, bandwidth = loopgain.margins(**loop_values)
    _, margin_free, bw_free = loopgain.margins(**{**loop_values, "ref_period": 1e-12})

    # ideal pump, which the analysis describes
    response_ideal = closed_loop(params, band, vlock, tones_around(bandwidth), folder / "closed")
    bw_ideal = model.bandwidth_from(tones_around(bandwidth), response_ideal)
    gain_ideal = open_loop(params, band, vlock, tones_around(crossover), folder / "open")
    cross_ideal, pm_ideal = model.margin_from(tones_around(crossover), gain_ideal)

    # measured pump, which gives the gated figures
    shapes, misses, ratio = model.measure_pump(header, folder / "pump", vdd, vlock)
    shaped = params.with_values(pump_shape=shapes).check()
    # the measured pump's current a second of offset differs from its dc current, so these tones are
    # centred on the analysis with that current, where the tone spacing is finest
    current = 0.5 * (shapes["up"].current + shapes["dn"].current)
    crossover_pump, margin_pump, bandwidth_pump = loopgain.margins(**{**loop_values, "icp": current})
    response = closed_loop(shaped, band, vlock, tones_around(bandwidth_pump), folder / "closed_pump")
    bw = model.bandwidth_from(tones_around(bandwidth_pump), response)
    gain = open_loop(shaped, band, vlock, tones_around(crossover_pump), folder / "open_pump")
    cross_sim, pm = model.margin_from(tones_around(crossover_pump), gain)

    for code in sorted(info["seen"]):
        print(f"# band {code}: {info['seen'][code] / 1e6:.1f} MHz at the preset voltage {info['preset']:.3f} V")
    row = np.array(params.table_hz[band])
    for low, high, f_low, f_high in zip(params.grid_v, params.grid_v[1:], row, row[1:]):
        if f_high <= f_low:
            print(f"# the table falls from {f_low / 1e6:.1f} to {f_high / 1e6:.1f} MHz between {low:.3f} and {high:.3f} V")
    print("# table (V, MHz): " + ", ".join(f"{v:.3f} {f / 1e6:.1f}"
                                           for v, f in zip(params.grid_v, params.table_hz[band])))
    for tone, value in zip(tones_around(bandwidth_pump), response):
        print(f"# closed loop {tone / 1e6:.2f} MHz: {20 * np.log10(abs(value)):+.2f} dB")
    for tone, value in zip(tones_around(crossover_pump), gain):
        print(f"# open loop {tone / 1e6:.2f} MHz: {20 * np.log10(abs(value)):+.2f} dB, "
              f"{np.degrees(np.angle(value)):.1f} deg")
    for side, shape in shapes.items():
        print(f"# pump {side}: {shape.current * 1e6:.2f} uA through {shape.fast * 1e9:.2f} ns, "
              f"{shape.charge * 1e15:.2f} fC a pulse, fit within {misses[side]:.1%}")
    print("# bw_mhz and pm_deg come from the loop with the pump's measured shape, bw_ideal_mhz and "
          "pm_ideal_deg from the same loop with a pump that passes its dc current exactly during each pulse")
    figures = {
        "bw_mhz": bw / 1e6,
        "pm_deg": pm,
        "bw_ideal_mhz": bw_ideal / 1e6,
        "pm_ideal_deg": pm_ideal,
        "pump_up_ua": shapes["up"].current * 1e6,
        "pump_dn_ua": shapes["dn"].current * 1e6,
        "detector_gain": ratio,
        "pump_up_fc": shapes["up"].charge * 1e15,
        "pump_dn_fc": shapes["dn"].charge * 1e15,
        "crossover_mhz": cross_sim / 1e6,
        "crossover_ideal_mhz": cross_ideal / 1e6,
        "band": band,
        "vlock_v": vlock,
        "preset_v": params.preset_v,
        "icp_up_ua": params.icp_up * 1e6,
        "icp_dn_ua": params.icp_dn * 1e6,
        "r_kohm": params.r / 1e3,
        "c1_pf": params.c1 * 1e12,
        "c2_pf": params.c2 * 1e12,
        "pole_mhz": params.pole_hz / 1e6,
        "kvco_mhz_v": kvco / 1e6,
        "gain_ratio": icp * params.r * kvco / (40e-6 * 16e3 * 250e6),
        "gain_ratio_pump": current * params.r * kvco / (40e-6 * 16e3 * 250e6),
        "analysis_bw_mhz": bandwidth / 1e6,
        "analysis_pm_deg": margin,
        "analysis_crossover_mhz": crossover / 1e6,
        "analysis_undelayed_bw_mhz": bw_free / 1e6,
        "analysis_undelayed_pm_deg": margin_free,
        "analysis_pump_bw_mhz": bandwidth_pump / 1e6,
        "analysis_pump_pm_deg": margin_pump,
        "t_pfd_ps": params.t_pfd * 1e12,
        "t_reset_ps": params.t_reset * 1e12,
        "window_ns": params.window_s * 1e9,
        "t_div_ps": params.t_div * 1e12,
        "div_start": params.div_start,
        "preset_kohm": params.preset_ohms / 1e3,
        "preset_c1_kohm": info["preset_c1_ohms"] / 1e3,
        "preset_vcn_kohm": info["preset_vcn_ohms"] / 1e3,
        "measure_cpu_s": measured,
        "cpu_s": spice.children_cpu(),
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")

    if not (bw_free * (1 - SLACK_BANDWIDTH) < bw_ideal < bandwidth * (1 + SLACK_BANDWIDTH)
            and margin - SLACK_MARGIN < pm_ideal < margin_free + SLACK_MARGIN):
        raise BenchError(f"the simulated loop with the ideal pump ({bw_ideal / 1e6:.2f} MHz, {pm_ideal:.1f} deg) "
                         f"lies outside the analysis "
                         f"without and with the detector delay ({bw_free / 1e6:.2f} to {bandwidth / 1e6:.2f} MHz, "
                         f"{margin_free:.1f} to {margin:.1f} deg)")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, spice.SimulationError, loopgain.LoopError, measure.MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
