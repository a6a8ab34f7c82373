#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kagelo import reg, spice  # noqa: E402

OP_DECK = ROOT / "benches" / "reg_op.sp"
TRAN_DECK = ROOT / "benches" / "reg_tran.sp"
DRIFT_DECK = ROOT / "benches" / "reg_drift.sp"
SWEEP_DECK = ROOT / "benches" / "reg_sweep.sp"

# the ring group in the top band at the top of the control window
LOAD_AMPS = 6e-3
LOAD_UNITS = 8
LOAD_WIDTH = 2.85
CALIBRATION_LENGTHS = (12.0, 24.0)
SWITCH = "sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 mult=16 m=16"
GATE_OHMS = 500
# about 20 pF, the ring group's own decoupling
DECAP = "sky130_fd_pr__nfet_01v8 L=10 W=10 nf=1 mult=24 m=24"

ENABLE_AT = 50e-9
ENABLE_EDGE = 1e-9
LOAD_EDGE = 0.5e-9
OFF_AT = 550e-9
BACK_AT = 1050e-9
SUPPLY_AT = 1550e-9
SUPPLY_EDGE = 1e-9
SUPPLY_STEP = 0.01
AREA_WINDOW = 100e-9
CHANGE_AFTER = 1e-6
STOP = SUPPLY_AT + CHANGE_AFTER + 100e-9
TSTEP = 0.1e-9
TMAX = 0.5e-9
QUIET = 50e-9
BAND = 1e-3
# swings under a fifth of the band are too close to the final level's own error to compare
SWING_FLOOR = 0.2e-3
# the wake leaves the reference filter a few mV off its dc level, and it decays with the filter
WAKE_LIMIT = 10e-3
# the two copies are one circuit until the supply step
TWIN_LIMIT = 2e-6

DRIFT_AT = 1e-6
DRIFT_STOP = 250e-6
DRIFT_STEP = 0.1e-6
DRIFT_MAX = 1e-6
# the fast loop has long settled by then
FIT_FROM = DRIFT_AT + 5e-6
AC_START, AC_STOP, AC_POINTS = 1e3, 10e9, 20
AC_AT = 1e6

# the ring group at 800 MHz, about 450 Ohm on vreg at tt_1v80_27C
SWEEP_LOAD_UNITS = 4
SWEEP_LOAD_LENGTH = 14.2
SUPPLY_LOW, SUPPLY_HIGH = 1.71, 1.89
TEMPERATURE_LOW, TEMPERATURE_HIGH = -40, 105
SWEEP_WAKE = 100e-9
SWEEP_HOLD = 2e-6
# a full-range ramp over four of the reference filter's time constants, so ref lags 0.45 vdd by about
# 20 mV and the follower keeps its headroom when vdd falls to 1.71 V at ff; a 10 us ramp drops it out
SWEEP_RAMP = 400e-6
SWEEP_STEP = 1e-9
SWEEP_MAX = 500e-9
# regulation is read once the wake has settled, well after reg_ready's 160 ns
SWEEP_SETTLED = 1e-6

# the loop must hold fb on ref, and the bias must be on or off as asked
LOOP_LIMIT = 5e-3
BIAS_ON_DROP = 0.3
PARKED_LIMIT = 0.01


class BenchError(RuntimeError):
    pass


def pump_gates(copy, supply):
    """kg_cp's gates on kg_bias's four lines, the bias's other load."""
    gates = [("vbp", "pfet", 8, 4), ("vbpc", "pfet", 8, 8), ("vbn", "nfet", 4, 4), ("vbnc", "nfet", 4, 8)]
    lines = []
    for line, kind, width, count in gates:
        rail = supply if kind == "pfet" else "0"
        lines.append(f"xpump{line}{copy} {rail} {line}{copy} {rail} {rail} sky130_fd_pr__{kind}_01v8 "
                     f"L=0.5 W={width} nf=1 mult={count} m={count}")
    return lines


def load_fields(length):
    return {"load_width": LOAD_WIDTH, "load_length": f"{length:.4f}", "load_units": LOAD_UNITS,
            "switch": SWITCH, "gate_ohms": GATE_OHMS, "decap": DECAP}


def operating_points(header, folder, vdd):
    short, long = CALIBRATION_LENGTHS
    fields = {"header": header, "vdd": vdd, "pump_a": pump_gates("a", "vdda"), "pump_b": pump_gates("b", "vddb"),
              "load_width": LOAD_WIDTH, "load_units": LOAD_UNITS, "switch": SWITCH, "short": short, "long": long}
    found = spice.values(spice.run(spice.fill(OP_DECK, fields), "reg_op", folder))
    names = ("standby_a standby_gate standby_en standby_vbp standby_vreg active_a active_vreg active_en "
             "active_vbp active_ref active_fb short_a long_a").split()
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"operating point lacks {', '.join(missing)}")

    if found["standby_gate"] < vdd - PARKED_LIMIT or found["standby_en"] > PARKED_LIMIT:
        raise BenchError(f"standby state wrong: gate {found['standby_gate']:.4f} V, en {found['standby_en']:.4f} V")
    if found["standby_vbp"] < vdd - PARKED_LIMIT:
        raise BenchError(f"kg_bias runs with its enable low: vbp {found['standby_vbp']:.4f} V")
    check_active("active", found["active_vbp"], found["active_ref"], found["active_fb"], vdd)
    if found["active_en"] < vdd - PARKED_LIMIT:
        raise BenchError(f"kg_reg's detector misses the bias: en {found['active_en']:.4f} V")
    return found


def check_active(name, vbp, ref, fb, vdd):
    if vbp > vdd - BIAS_ON_DROP:
        raise BenchError(f"{name}: kg_bias is off, vbp {vbp:.4f} V")
    if abs(fb - ref) > LOOP_LIMIT:
        raise BenchError(f"{name}: loop out of regulation, fb {fb:.4f} V against ref {ref:.4f} V")


def transient(header, folder, vdd, length):
    data = folder / "reg_tran.txt"
    fields = {"header": header, "vdd": vdd, "vdd_low": vdd - SUPPLY_STEP,
              "pump_a": pump_gates("a", "vdda"), "pump_b": pump_gates("b", "vddb"),
              "enable_at": ENABLE_AT, "enable_end": ENABLE_AT + ENABLE_EDGE, "on_end": ENABLE_AT + LOAD_EDGE,
              "off_at": OFF_AT, "off_end": OFF_AT + LOAD_EDGE, "back_at": BACK_AT, "back_end": BACK_AT + LOAD_EDGE,
              "supply_at": SUPPLY_AT, "supply_end": SUPPLY_AT + SUPPLY_EDGE,
              "tstep": TSTEP, "stop": STOP, "tmax": TMAX, "data": data, **load_fields(length)}
    spice.run(spice.fill(TRAN_DECK, fields), "reg_tran", folder)
    return spice.read_wrdata(data, ["stepped", "steady", "load", "en", "gate"])


def drift(header, folder, vdd, length):
    impedance, data = folder / "reg_zout.txt", folder / "reg_drift.txt"
    fields = {"header": header, "vdd": vdd, "vdd_low": vdd - SUPPLY_STEP,
              "pump_a": pump_gates("a", "vdda"), "pump_b": pump_gates("b", "vddb"),
              "supply_at": DRIFT_AT, "supply_end": DRIFT_AT + SUPPLY_EDGE,
              "ac_points": AC_POINTS, "ac_start": AC_START, "ac_stop": AC_STOP, "impedance": impedance,
              "drift_step": DRIFT_STEP, "drift_stop": DRIFT_STOP, "drift_max": DRIFT_MAX, "drift": data,
              **load_fields(length)}
    found = spice.values(spice.run(spice.fill(DRIFT_DECK, fields), "reg_drift", folder))
    for copy in ("full", "none"):
        names = [f"{copy}_{part}" for part in ("vbp", "ref", "fb")]
        if any(name not in found for name in names):
            raise BenchError(f"drift deck's operating point lacks {copy}")
        check_active(f"drift deck, {copy} load", *(found[name] for name in names), vdd)
    return found, spice.read_wrdata(impedance, ["full", "none"]), spice.read_wrdata(data, ["vreg", "ref"])


def supply_sweep(vdd):
    """(time, vdd) corners: held after the wake, then ramped to each end of the range in turn and back."""
    ends = [level for level in (SUPPLY_HIGH, SUPPLY_LOW) if abs(level - vdd) > 1e-6]
    levels = [vdd, *ends, vdd]
    points = [(0.0, vdd)]
    time = SWEEP_HOLD
    for start, end in zip(levels, levels[1:]):
        points.append((time, start))
        time += SWEEP_RAMP * abs(end - start) / (SUPPLY_HIGH - SUPPLY_LOW)
        points.append((time, end))
        time += SWEEP_HOLD
    points.append((time, levels[-1]))
    return points


def sweep_temperatures(temperature):
    """The corner's own temperature, and the other end of the range where the corner sits at one."""
    if temperature <= TEMPERATURE_LOW:
        return [temperature, TEMPERATURE_HIGH]
    if temperature >= TEMPERATURE_HIGH:
        return [temperature, TEMPERATURE_LOW]
    return [temperature]


def sweep(header, folder, vdd, temperatures):
    points = supply_sweep(vdd)
    stop = points[-1][0]
    data = folder / "reg_sweep"
    fields = {"header": header, "supply": " ".join(f"{t:.6g} {v:.4f}" for t, v in points),
              "enable_at": SWEEP_WAKE, "enable_end": SWEEP_WAKE + ENABLE_EDGE, "pump": pump_gates("", "vdd"),
              "load_width": LOAD_WIDTH, "load_length": SWEEP_LOAD_LENGTH, "load_units": SWEEP_LOAD_UNITS,
              "decap": DECAP, "temperatures": " ".join(f"{t:g}" for t in temperatures),
              "tstep": SWEEP_STEP, "stop": stop, "tmax": SWEEP_MAX, "data": data}
    spice.run(spice.fill(SWEEP_DECK, fields), "reg_sweep", folder)
    names = ["vdd", "vreg", "go", "rdy", "fb", "ref", "gate"]
    records = {}
    for temperature in temperatures:
        wave = spice.read_wrdata(folder / f"reg_sweep_{temperature:g}.txt", names)
        if wave["time"][-1] < stop * 0.999:
            raise BenchError(f"the sweep at {temperature:g} C ended early")
        records[temperature] = wave
    return records


def sweep_main(vdd, temperature, folder, header):
    temperatures = sweep_temperatures(temperature)
    records = sweep(header, folder, vdd, temperatures)
    changes, regulation = [], []
    for temperature, wave in records.items():
        time = wave["time"]
        flag = wave["go"] > wave["vdd"] / 2
        if flag[0]:
            raise BenchError(f"the ready flag is high in standby at {temperature:g} C")
        found = reg.flag_changes(time, flag, SWEEP_WAKE)
        # the amplifier's own offset under mismatch is a level, not a loss of regulation
        settled = time >= SWEEP_WAKE + SWEEP_SETTLED
        error = wave["fb"] - wave["ref"]
        offset = reg.value_at(time, error, SWEEP_WAKE + SWEEP_SETTLED)
        worst_error = reg.worst(error[settled] - offset)
        changes.append(found)
        regulation.append(worst_error)
        edges = time[1:][np.diff(flag.astype(int)) != 0]
        print(f"# {temperature:g} C: ready flag edges at {', '.join(f'{t * 1e6:.3f}' for t in edges) or 'none'} us, "
              f"vreg {wave['vreg'][settled].min():.4f} to {wave['vreg'][settled].max():.4f} V, "
              f"fb - ref {offset * 1e3:+.3f} mV after the wake and {worst_error * 1e3:+.3f} mV from it at worst")
    print(f"flag_changes = {max(changes)}")
    print(f"regulation_mv = {max(abs(value) for value in regulation) * 1e3:.3f}")
    print(f"cpu_s = {spice.children_cpu():.1f}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", action="store_true",
                        help="wake, then vdd across the supply range and back, at the corner's temperature and the far end")
    options = parser.parse_args()
    if not os.environ.get("SIGNOFF_VDD"):
        raise BenchError("SIGNOFF_VDD is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = spice.run_dir().resolve()
    header = spice.header_lines()
    if options.sweep:
        if not os.environ.get("SIGNOFF_TEMP"):
            raise BenchError("SIGNOFF_TEMP is not set")
        return sweep_main(vdd, float(os.environ["SIGNOFF_TEMP"]), folder, header)

    # operating points, and the load sized for LOAD_AMPS at the regulated voltage
    op = operating_points(header, folder, vdd)
    length = reg.resistor_length(CALIBRATION_LENGTHS, op["active_vreg"], (op["short_a"], op["long_a"]), LOAD_AMPS)

    # wake with the load on, load off and back on, then the supply step on a
    wave = transient(header, folder, vdd, length)
    time, steady = wave["time"], wave["steady"]
    if time[-1] < STOP * 0.999:
        raise BenchError("the run ended early")
    if wave["gate"][0] < vdd - PARKED_LIMIT or wave["en"][0] > PARKED_LIMIT:
        raise BenchError("the transient does not start in standby")
    if wave["en"][-1] < vdd - PARKED_LIMIT:
        raise BenchError("kg_reg's enable is not high at the end")
    full = reg.mean_between(time, steady, OFF_AT - QUIET, OFF_AT)
    ready = reg.settle_time(time, steady, ENABLE_AT, OFF_AT, full, BAND)
    unload = reg.step_response(time, steady, OFF_AT, BACK_AT, QUIET, BAND)
    load = reg.step_response(time, steady, BACK_AT, SUPPLY_AT, QUIET, BAND)
    decays = {name: reg.decay(reg.swings(time, steady, start, stop - QUIET, step["final"]), SWING_FLOOR)
              for name, step, start, stop in (("unload", unload, OFF_AT, BACK_AT), ("load", load, BACK_AT, SUPPLY_AT))}
    current = reg.mean_between(time, wave["load"], SUPPLY_AT - QUIET, SUPPLY_AT)
    wake_offset = unload["final"] - op["active_vreg"]
    if abs(wake_offset) > WAKE_LIMIT:
        raise BenchError(f"no-load vreg {unload['final']:.4f} V in the transient against "
                         f"{op['active_vreg']:.4f} V at the operating point")

    difference = wave["stepped"] - steady
    twins = float(np.max(np.abs(difference[time < SUPPLY_AT])))
    if twins > TWIN_LIMIT:
        raise BenchError(f"the two copies differ by {twins * 1e6:.1f} uV before the supply step")
    supply_peak = reg.excursion(time, difference, SUPPLY_AT, SUPPLY_AT + AREA_WINDOW, 0.0)
    supply_area = reg.integral(time, difference, SUPPLY_AT, SUPPLY_AT + AREA_WINDOW)
    supply_change = reg.value_at(time, difference, SUPPLY_AT + CHANGE_AFTER)

    # output impedance and the reference filter's slow drift
    levels, impedance, slow = drift(header, folder, vdd, length)
    peaks = {copy: reg.peak_of(impedance["time"], impedance[copy]) for copy in ("full", "none")}
    at_one = {copy: reg.at_frequency(impedance["time"], impedance[copy], AC_AT) for copy in ("full", "none")}
    before = reg.mean_between(slow["time"], slow["vreg"], DRIFT_AT - 0.5e-6, DRIFT_AT)
    tau, settled, _ = reg.fit_exponential(slow["time"], slow["vreg"], FIT_FROM, DRIFT_STOP)
    ref_tau, _, _ = reg.fit_exponential(slow["time"], slow["ref"], FIT_FROM, DRIFT_STOP)

    print(f"# load {LOAD_UNITS} x res_high_po W={LOAD_WIDTH} L={length:.3f} through {SWITCH.split()[0]}, "
          f"{current * 1e3:.3f} mA at full load")
    print(f"# op: standby vreg {op['standby_vreg']:.4f} V with the follower gate at {op['standby_gate']:.4f} V, "
          f"active fb - ref {(op['active_fb'] - op['active_ref']) * 1e3:+.3f} mV")
    print(f"# unload: {unload['excursion'] * 1e3:+.2f} mV, settles in {unload['settle'] * 1e9:.1f} ns")
    print(f"# load: {load['excursion'] * 1e3:+.2f} mV, settles in {load['settle'] * 1e9:.1f} ns")
    print(f"# supply step of -{SUPPLY_STEP * 1e3:.0f} mV: peak {supply_peak * 1e3:+.3f} mV, "
          f"copies before it within {twins * 1e6:.2f} uV")
    for copy, name in (("full", "full load"), ("none", "no load")):
        print(f"# zout {name}: peak {peaks[copy][0]:.3f} Ohm at {peaks[copy][1] / 1e6:.1f} MHz, "
              f"{at_one[copy]:.4f} Ohm at 1 MHz")
    print(f"# after the wake: vreg {unload['final']:.4f} V with no load and {load['final']:.4f} V with the load, "
          f"{(unload['final'] - load['final']) * 1e3:.3f} mV apart")
    print(f"# reference filter fitted at ref: tau {ref_tau * 1e6:.1f} us")
    print(f"load_ma = {current * 1e3:.3f}")
    print(f"unload_excursion_mv = {abs(unload['excursion']) * 1e3:.3f}")
    print(f"unload_settle_ns = {unload['settle'] * 1e9:.1f}")
    print(f"load_excursion_mv = {abs(load['excursion']) * 1e3:.3f}")
    print(f"load_settle_ns = {load['settle'] * 1e9:.1f}")
    print(f"unload_decay = {decays['unload']:.3f}")
    print(f"load_decay = {decays['load']:.3f}")
    print(f"ring_decay = {reg.worst(decays.values()):.3f}")
    print(f"overshoot_mv = {abs(reg.worst([unload['excursion'], load['excursion']])) * 1e3:.3f}")
    print(f"settle_ns = {reg.worst([unload['settle'], load['settle']]) * 1e9:.1f}")
    print(f"vreg_v = {op['active_vreg']:.4f}")
    print(f"vreg_full_v = {levels['full_vreg']:.4f}")
    print(f"load_reg_mv = {(op['active_vreg'] - levels['full_vreg']) * 1e3:.3f}")
    print(f"dropout_mv = {(vdd - levels['full_vreg']) * 1e3:.1f}")
    print(f"ready_ns = {ready * 1e9:.1f}")
    print(f"wake_offset_mv = {wake_offset * 1e3:.3f}")
    print(f"standby_ua = {op['standby_a'] * 1e6:.3f}")
    print(f"quiescent_ua = {op['active_a'] * 1e6:.1f}")
    print(f"supply_peak_mv = {abs(supply_peak) * 1e3:.3f}")
    print(f"supply_area_mv_ns = {supply_area * 1e12:.2f}")
    print(f"supply_1us_mv = {supply_change * 1e3:.4f}")
    print(f"supply_hold_mv = {abs(supply_change) * 1e3:.4f}")
    print(f"drift_mv = {(settled - before) * 1e3:.3f}")
    print(f"tau_us = {tau * 1e6:.1f}")
    peak, frequency = max(peaks.values())
    print(f"zout_peak_ohm = {peak:.3f}")
    print(f"zout_peak_mhz = {frequency / 1e6:.1f}")
    print(f"zout_1mhz_ohm = {max(at_one.values()):.4f}")
    print(f"cpu_s = {spice.children_cpu():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, reg.RegError, spice.SimulationError) as error:
        print(f"reg bench failed: {error}", file=sys.stderr)
        sys.exit(1)
