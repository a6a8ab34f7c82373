#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kagelo import loopgain, measure, model, noise, spice  # noqa: E402

VCO = ROOT / "spice" / "kg_vco.spice"
BENCHES = ROOT / "benches"
TARGET = 800e6
RATIO = 16
PERIOD = 20e-9

# ring runs at 100 steps a cycle; the kicks' shifts are differences between stretches of the same run
STEP = 12.5e-12

# with kg_vcp and kg_reg starting beside it, the ring's period at ss_1v71_m40C is still 8 ps long at
# 24 ns and within 0.01 ps only from about 55 ns, so the fit starts at 60 ns; an unsettled first
# stretch skews every kick's shift
SETTLE = 60e-9
FIRST_KICK = 72e-9

# kicked stage node, and the frozen points of its cycle
NODE = 3
NODES = 7
FROZEN = 14

# 20 phases, each kicked with +q and -q, then two of them with twice the charge. Phases 10 and 15 lie
# under 0.3 of the peak sensitivity, where the linearity check does not read them, so they are not kicked.
# Against kicks 4 periods apart, 3 periods moved no phase's sensitivity by more than 0.16 mrad/fC
# (3 % of the peak) and the random jitter by 1.6 % at ss_1v71_m40C.
CHARGE = 2e-15
PHASES = 20
DOUBLED = (0, 5)
SPACING = 3
SETTLE_PERIODS = 2.0
KICK_WIDTH = 10e-12
LINEARITY = 0.1

# noise read at this frequency; flicker as K/f from the kit's 1/f part there
NOISE_AT = 1e5

# integration band and plot range
LOW, HIGH = 10e3, 25e6
REFERENCE_FLOOR = -150.0
REFERENCE_CLOSE = -130.0


class BenchError(RuntimeError):
    pass


def band_lines(band, vdd):
    return [f"vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(4)]


def node(index):
    return f"xvco.p{index}"


def ring_run(header, folder, vdd, band, vcn, stop, kicks, name):
    values = {"header": list(header), "vco": VCO, "vcn": f"{vcn:.5f}", "bands": band_lines(band, vdd),
              "kicks": kicks or ["* no kicks"], "step": f"{STEP * 1e12:.2f}p", "stop": f"{stop * 1e9:.3f}n",
              "name": name, "nodes": " ".join(f"v({node(k)})" for k in range(NODES))}
    spice.run(spice.fill(BENCHES / "noise_ring.sp", values), name, folder)
    wave = spice.read_wrdata(Path(folder) / f"{name}.txt", [f"p{k}" for k in range(NODES)])
    return wave


def settled_period(wave, vdd, after):
    rises = measure.crossings(wave["time"], wave[f"p{NODE}"], vdd / 2, "rise")
    rises = rises[rises > after]
    if rises.size < 6:
        raise BenchError(f"the ring made {rises.size} rising edges after {after * 1e9:.0f} ns")
    periods = np.diff(rises[-6:])
    if np.ptp(periods) > 0.01 * np.mean(periods):
        raise BenchError("the ring period has not settled")
    return float(np.mean(periods)), rises


def oscillator(header, folder, vdd):
    """Band and lock voltage for TARGET, with the tuning slope there, as the model bench finds them."""
    preset = model.measure_preset(header, folder / "preset", vdd)
    band, _, grid, row, vlock = model.measure_tuning(header, folder, vdd, preset, TARGET, VCO)
    return band, vlock, ModelTable(grid, row).kvco(vlock)


class ModelTable:
    """One band's tuning table, with the slope read as the loop model reads it."""

    def __init__(self, grid, row):
        self.params = model.ModelParams.typical().with_values(
            grid_v=list(grid), table_hz=[list(row) for _ in range(model.BANDS)])

    def kvco(self, vcn):
        return self.params.kvco(0, vcn)


def frozen_noise(header, folder, vdd, band, vcn, wave, period, rise, classify):
    """Noise current into the kicked node by group, at FROZEN points of one cycle after `rise`."""
    times = rise + period * np.arange(FROZEN) / FROZEN
    levels = np.array([np.interp(times, wave["time"], wave[f"p{k}"]) for k in range(NODES)])
    holds, runs = [], []
    for k in range(NODES):
        if k == NODE:
            holds += [f"vhold{k} held{k} 0 {levels[k, 0]:.5f}", f"lhold{k} held{k} {node(k)} 1e6"]
        else:
            holds.append(f"vhold{k} {node(k)} 0 {levels[k, 0]:.5f}")
    for point in range(FROZEN):
        runs += [f"alter vhold{k} dc = {levels[k, point]:.5f}" for k in range(NODES)]
        runs += [f"noise v({node(NODE)}) iinject dec 1 10k 10meg 1", f"setplot noise{2 * point + 1}",
                 f"write frozen_{point}.raw"]
    text = spice.fill(BENCHES / "noise_dev.sp", {"header": list(header), "vco": VCO, "vcn": f"{vcn:.5f}",
                                                 "bands": band_lines(band, vdd), "holds": holds,
                                                 "node": node(NODE), "runs": runs})
    spice.run(text, "frozen", folder)
    phases = np.arange(FROZEN) / FROZEN
    points = []
    for point in range(FROZEN):
        raw = noise.read_raw(Path(folder) / f"frozen_{point}.raw")
        points.append(noise.grouped(noise.device_noise(raw), classify, raw["frequency"], NOISE_AT))
    frozen = {}
    for group in noise.GROUPS:
        names = sorted(points[0][group])
        if any(sorted(point[group]) != names for point in points):
            raise BenchError(f"the frozen points list different devices in group {group}")
        if not names:
            raise BenchError(f"no device of group {group} in the noise output")
        white = np.array([[point[group][name][0] for point in points] for name in names])
        flicker = np.array([[point[group][name][1] for point in points] for name in names])
        frozen[group] = (phases, white, flicker)
    return frozen, levels


def kick_schedule(rise, period):
    plan = [(j, sign, 1) for j in range(PHASES) for sign in (+1, -1)]
    plan += [(j, sign, 2) for j in DOUBLED for sign in (+1, -1)]
    times, charges = [], []
    first = rise + period * np.ceil((FIRST_KICK - rise) / period)
    cycle, last = 0, 0
    for index, (j, sign, scale) in enumerate(plan):
        # a kick at an earlier phase than the one before waits a period more, so every kick keeps
        # SPACING periods of settled edges
        if index:
            cycle += SPACING + (j < last)
        times.append(first + period * (cycle + j / PHASES))
        charges.append(sign * scale * CHARGE)
        last = j
    return plan, np.array(times), np.array(charges)


def isf(header, folder, vdd, band, vcn, period, rise):
    plan, times, charges = kick_schedule(rise, period)
    stop = times[-1] + (SPACING + 1) * period
    kicks = noise.kick_lines("ikick", node(NODE), times, charges, KICK_WIDTH)
    wave = ring_run(header, folder, vdd, band, vcn, stop, kicks, "kicks")
    edges = [measure.crossings(wave["time"], wave[f"p{k}"], vdd / 2, edge)
             for k in range(NODES) for edge in ("rise", "fall")]
    run_period, rises = settled_period(wave, vdd, SETTLE)
    shifts, spread = noise.phase_steps(edges, times, run_period, SETTLE_PERIODS, SETTLE)
    phase_shift = -2 * np.pi * shifts / run_period
    phases = noise.kick_phases(times, measure.crossings(wave["time"], wave[f"p{NODE}"], vdd / 2, "rise"),
                               run_period)

    single = {}
    for (j, sign, scale), shift, phase in zip(plan, phase_shift, phases):
        single.setdefault((j, scale), {})[sign] = (shift, phase)
    odd = {key: (pair[+1][0] - pair[-1][0]) / 2 for key, pair in single.items()}
    even = {key: (pair[+1][0] + pair[-1][0]) / 2 for key, pair in single.items()}
    at = np.array([0.5 * (single[(j, 1)][+1][1] + single[(j, 1)][-1][1]) for j in range(PHASES)])
    spread_phase = max(abs(((single[(j, 1)][+1][1] - single[(j, 1)][-1][1]) + 0.5) % 1 - 0.5)
                       for j in range(PHASES))
    sensitivity = np.array([odd[(j, 1)] / CHARGE for j in range(PHASES)])
    peak = np.max(np.abs(sensitivity))
    ratios = [odd[(j, 2)] / odd[(j, 1)] for j in DOUBLED if abs(sensitivity[j]) > 0.3 * peak]
    if not ratios:
        raise BenchError("no doubled kick lands where the sensitivity is large")
    if any(abs(ratio - 2) > 2 * LINEARITY for ratio in ratios):
        raise BenchError(f"doubling the charge moved the phase by {', '.join(f'{r:.3f}' for r in ratios)} times")
    nonlinear = max(abs(value) for key, value in even.items() if key[1] == 1) / max(abs(v) for v in odd.values())
    return {"phases": at, "sensitivity": sensitivity, "ratios": ratios, "even": nonlinear,
            "spread": spread, "phase_spread": spread_phase, "period": run_period, "kicks": len(plan)}


def pump_noise(header, folder, vlock, t_on):
    text = spice.fill(BENCHES / "noise_cp.sp", {"header": list(header), "vlock": f"{vlock:.5f}"})
    spice.run(text, "pump", folder)
    raw = noise.read_raw(Path(folder) / "pump_noise.raw")
    devices = noise.device_noise(raw)
    white = flicker = 0.0
    for entry in devices.values():
        w, k = noise.white_and_flicker(raw["frequency"], entry["total"], entry["flicker"], NOISE_AT)
        white += w
        flicker += k
    # white noise gated at this duty keeps duty times its density, while the slow flicker part is
    # averaged over the cycle and keeps duty squared
    duty = t_on / PERIOD
    return duty * white, duty ** 2 * flicker, duty


def ring_source():
    text = Path(os.environ.get("SIGNOFF_NETLIST", "")).read_text() if os.environ.get("SIGNOFF_NETLIST") else ""
    return "extracted ring" if re.search(r"^\* kg_ring, extracted", text, re.M) else "schematic"


def plot(path, frequency, free, outputs, parts):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.6, 3.6), dpi=90)
    axes.semilogx(frequency, noise.dbc(free), "k:", label="ring, free-running")
    for name, value in outputs.items():
        axes.semilogx(frequency, noise.dbc(value), label=name)
    for name, value in parts.items():
        axes.semilogx(frequency, noise.dbc(value), "--", label=name)
    axes.semilogx(frequency, noise.dbc(sum(outputs.values())), "k", lw=2, label="total in loop")
    axes.axvspan(LOW, HIGH, color="0.93", zorder=0)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -60)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"800 MHz, {os.environ.get('SIGNOFF_CORNER', '')}, {ring_source()}, estimate", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main():
    folder = spice.run_dir()
    header = spice.header_lines()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    vco_text = VCO.read_text()
    instances = noise.vco_instances(vco_text)
    ring_ports = noise.subcircuits(netlist)["kg_ring"][0] if "kg_ring" in noise.subcircuits(netlist) else None
    if ring_ports is None:
        raise BenchError("the netlist has no kg_ring")
    stage_nodes = [ring_ports.index(f"p{k}") for k in range(NODES)]
    ring = noise.ring_groups(netlist, stage_nodes)

    def classify(name):
        return noise.group_of(name, "xvco", instances, ring)

    # band, lock voltage and the loop's blocks at this corner
    band, vlock, kvco = oscillator(header, folder, vdd)
    blocks = model.measure_filter(header, folder / "filter", vdd, vlock, band, VCO)
    detector = model.measure_detector(header, folder / "pfd", vdd)
    fitted = spice.children_cpu()

    # the ring at the lock voltage, then frozen points of its cycle and the kicks
    wave = ring_run(header, folder, vdd, band, vlock, FIRST_KICK, [], "settle")
    period, rises = settled_period(wave, vdd, SETTLE)
    rise = rises[rises < FIRST_KICK - 2 * period][-1]
    frozen, _ = frozen_noise(header, folder, vdd, band, vlock, wave, period, rise, classify)
    frozen_cpu = spice.children_cpu()
    kicked = isf(header, folder, vdd, band, vlock, period, rise)
    kicked_cpu = spice.children_cpu()
    grid = noise.isf_grid(kicked["phases"], kicked["sensitivity"])
    rates = noise.ring_coefficients(grid, frozen)

    # pump noise while both sources are on, for the detector's reset pulse each reference cycle
    pump_white, pump_flicker, duty = pump_noise(header, folder / "pump", vlock, detector["t_reset"])

    frequency = np.logspace(np.log10(LOW), np.log10(HIGH), 600)
    carrier = 1 / kicked["period"]
    free_groups = {group: noise.phase_noise(frequency, *rate) for group, rate in rates.items()}
    free = sum(free_groups.values())
    # the loop's gain takes kg_cp's measured charge a second of pulse width, not its dc current,
    # as the model bench's gated figures do
    shapes, _, _ = model.measure_pump(header, folder / "pump_shape", vdd, vlock)
    icp = 0.5 * (shapes["up"].current + shapes["dn"].current)
    icp_dc = 0.5 * (blocks["icp_up"] + blocks["icp_dn"])
    loop = dict(icp=icp, r=blocks["r"], c1=blocks["c1"], c2=blocks["c2"], kvco=kvco, ratio=RATIO,
                ref_period=PERIOD, generator_pole=blocks["pole_hz"])
    crossover, margin, bandwidth = loopgain.margins(**loop)
    systems = noise.transfers(**loop)
    inputs = {"ring": free,
              "pump": pump_white + pump_flicker / frequency,
              "resistor": np.full_like(frequency, noise.resistor_density(blocks["r"], temperature)),
              "reference": noise.reference_density(frequency, REFERENCE_FLOOR, REFERENCE_CLOSE)}
    outputs = noise.output_noise(frequency, systems, inputs)
    total = sum(outputs.values())
    jitter = noise.integrated_jitter(frequency, total, carrier, LOW, HIGH)
    powers = {name: noise.integrated_jitter(frequency, value, carrier, LOW, HIGH) ** 2
              for name, value in outputs.items()}
    ring_powers = {group: noise.integrated_jitter(frequency, outputs["ring"] * value / free, carrier, LOW, HIGH) ** 2
                   for group, value in free_groups.items()}

    white = sum(rate[0] for rate in rates.values())
    flicker = sum(rate[1] for rate in rates.values())
    at_1mhz = float(noise.dbc(noise.phase_noise(1e6, white, flicker)))
    span = np.logspace(3, 8, 300)
    free_span = noise.phase_noise(span, white, flicker)
    in_loop = noise.output_noise(span, systems, {
        "ring": free_span,
        "pump": pump_white + pump_flicker / span,
        "resistor": np.full(span.size, noise.resistor_density(blocks["r"], temperature)),
        "reference": noise.reference_density(span, REFERENCE_FLOOR, REFERENCE_CLOSE)})
    regulator_part = in_loop["ring"] * noise.phase_noise(span, *rates["regulator"]) / free_span
    plot(folder / "phase_noise.png", span, free_span, in_loop, {"regulator, part of ring": regulator_part})

    print("# random jitter and phase noise are estimates: the ring's sensitivity from charge kicks in one "
          "transient, device noise from .noise at frozen points of the cycle, the loop from python-control")
    print(f"# reference assumed at {REFERENCE_FLOOR:.0f} dBc/Hz floor, {REFERENCE_CLOSE:.0f} dBc/Hz at 1 kHz "
          "falling 30 dB a decade")
    print(f"# isf from {kicked['kicks']} kicks of {CHARGE * 1e15:.0f} fC on p{NODE}; doubled kicks gave "
          + ", ".join(f"{r:.3f}" for r in kicked["ratios"]) + " times the shift")
    for phase, value in sorted(zip(kicked["phases"], kicked["sensitivity"])):
        print(f"# isf {phase:.3f} cycle: {value * 1e-15 * 1e3:+.3f} mrad/fC")
    print("# kg_reg's noise reaches the ring through vreg, so share_regulator_pct is a part of share_ring_pct")
    for group, (phases, w, k) in frozen.items():
        print(f"# {group}: {w.shape[0]} devices, white {np.mean(w.sum(0)):.3e} A2/Hz, flicker K "
              f"{np.mean(k.sum(0)):.3e} A2 (cycle means into p{NODE}); "
              f"phase rate {rates[group][0]:.3e} rad2/s2/Hz + {rates[group][1]:.3e}/f")
    figures = {
        "rj_ps": jitter * 1e12,
        "l1mhz_dbc": at_1mhz,
        "flicker_corner_khz": flicker / white / 1e3,
        "share_ring_pct": 100 * powers["ring"] / jitter ** 2,
        "share_pump_pct": 100 * powers["pump"] / jitter ** 2,
        "share_resistor_pct": 100 * powers["resistor"] / jitter ** 2,
        "share_reference_pct": 100 * powers["reference"] / jitter ** 2,
        "share_regulator_pct": 100 * ring_powers["regulator"] / jitter ** 2,
        **{f"ring_{group}_pct": 100 * value / powers["ring"] for group, value in ring_powers.items()},
        "ring_mhz": carrier / 1e6,
        "band": band,
        "vlock_v": vlock,
        "kvco_mhz_v": kvco / 1e6,
        "icp_ua": icp * 1e6,
        "icp_dc_ua": icp_dc * 1e6,
        "r_kohm": blocks["r"] / 1e3,
        "c1_pf": blocks["c1"] * 1e12,
        "c2_pf": blocks["c2"] * 1e12,
        "pole_mhz": blocks["pole_hz"] / 1e6,
        "analysis_bw_mhz": bandwidth / 1e6,
        "analysis_pm_deg": margin,
        "pump_duty_pct": 100 * duty,
        "isf_peak_mrad_fc": float(np.max(np.abs(kicked["sensitivity"]))) * 1e-12,
        "isf_dc_mrad_fc": float(np.mean(grid[1])) * 1e-12,
        "isf_even_pct": 100 * kicked["even"],
        "isf_fit_fs": kicked["spread"] * 1e15,
        "fit_cpu_s": fitted,
        "frozen_cpu_s": frozen_cpu - fitted,
        "isf_cpu_s": kicked_cpu - frozen_cpu,
        "cpu_s": spice.children_cpu(),
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
