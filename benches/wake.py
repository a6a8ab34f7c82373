import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kagelo import cosim, fastlock, loop, measure, model, spice, wake  # noqa: E402

LEVELS = ROOT / "spice"
TARGET = 800e6
RATIO = 16
REF_PERIOD = 20e-9
REF_DELAY = 5e-9
REF_EDGE = 80e-12
PRESET_CYCLES = 8
# the sequencer's flops and clock gate, from the reference edge to an enable
CLOCK_TO_OUTPUT = 0.5e-9
EDGE = 100e-12
SOURCE_OHMS = 1000
COMPARES = 2
# 50 ps reads the ring about 1 % slow against 25 ps and costs two thirds of the CPU
MAX_STEP = 50e-12

BIAS_NODES = ("vbp", "vbn", "vbpc", "vbnc")
BIAS_TOLERANCE = 5e-3
PRESET_TOLERANCE = 5e-3
PRESET_STEP = 10e-3
PRESET_TAU_TOLERANCE = 0.2
# divided-clock edges the search counts in band over 64 reference cycles at 800 MHz
SEARCH_COUNT = 64
TIE_COUNTS = 1.5
FREQUENCY_TOLERANCE = 0.04
WINDOW_TOP = 1.2
RING_CYCLES = 8
ENABLES = ("bias_en", "ring_en", "preset", "div_rst", "ref_en", "cp_en")
PROBES = {"ref": "ref", "div_clk": "div_clk", "clk_out": "clk_out", "vcn": "vcn",
          "c1": "xpll.xlf.c1", "tap": "xpll.xlf.tap", "up": "xpll.up", "dn": "xpll.dn",
          **{name: name for name in ENABLES},
          **{name: f"xpll.{name}" for name in BIAS_NODES},
          **{f"p{index}": f"xpll.xvco.p{index}" for index in range(7)}}

# loop model with kg_ctrl
RESET_CYCLE = 2
# standby comes after the cold start's limit, so a cold start up to 20 us is seen whole
STANDBY_CYCLE = 1010
WAKE_CYCLE = 1110
END_CYCLES = 200
MODEL_STEP = 1e-9
WIRE_OHMS = 1000
WIRE_LOAD = 5e-15


class BenchError(RuntimeError):
    pass


def bits(band):
    return " ".join("on" if band >> bit & 1 else "off" for bit in range(4))


def transistor_deck(band):
    # the wake follows the first reference edge: a reference cycle of standby before it moved the
    # figures by under 1 % (preset settling by 0.35 ns) and cost 4 % of the run's iterations
    wake_at = REF_DELAY + CLOCK_TO_OUTPUT
    preset_off = wake_at + PRESET_CYCLES * REF_PERIOD
    release = preset_off + REF_PERIOD
    # vcn's peak and dip come within 1.7 ns of the last compared reference edge at the three corners
    stop = release + COMPARES * REF_PERIOD + 3e-9
    saves = " ".join(f"v({node})" for node in PROBES.values())
    fields = {
        "header": spice.header_lines(),
        "levels": LEVELS,
        "ref_delay": f"{REF_DELAY:.4g}",
        "ref_high": f"{REF_PERIOD / 2 - REF_EDGE:.4g}",
        "ref_period": f"{REF_PERIOD:.4g}",
        "t_enable": f"{wake_at:.5g}",
        "t_enable_done": f"{wake_at + EDGE:.5g}",
        "t_preset_off": f"{preset_off:.5g}",
        "t_preset_off_done": f"{preset_off + EDGE:.5g}",
        "t_release": f"{release:.5g}",
        "t_release_done": f"{release + EDGE:.5g}",
        "t_open": f"{release + REF_PERIOD / 2:.5g}",
        "t_open_done": f"{release + REF_PERIOD / 2 + EDGE:.5g}",
        "source_ohms": SOURCE_OHMS,
        "band_bits": bits(band),
        "saves": saves,
        "stop": f"{stop:.5g}",
        "max_step": f"{MAX_STEP:.4g}",
    }
    return spice.fill(ROOT / "benches" / "wake_pll.sp", fields)


def transistor_wake(cpu, folder, vdd, band, table_frequency, vlock):
    """Figures of one wake of kg_pll on transistors, and the readiness faults found."""
    with spice.cpu_into(cpu, "transistors"):
        spice.run(transistor_deck(band), "wake_pll", folder)
    wave = spice.read_wrdata(folder / "wake.txt", list(PROBES))
    time, level = wave["time"], vdd / 2
    switch = {name: wake.first_edge(time, wave[name], level, 0.0, "fall" if name == "div_rst" else "rise")
              for name in ENABLES}
    preset_off = wake.first_edge(time, wave["preset"], level, switch["preset"], "fall")
    release = switch["div_rst"]
    enable = switch["bias_en"]
    faults = []
    figures = {}

    # bias
    ready = []
    for node in BIAS_NODES:
        try:
            ready.append(wake.settle_time(time, wave[node], enable, preset_off, BIAS_TOLERANCE))
        except measure.MeasureError as error:
            faults.append(f"bias node {node} not settled before the preset release: {error}")
    if ready:
        figures["bias_ready_ns"] = max(ready) * 1e9

    # ring
    start = wake.first_edge(time, wave["clk_out"], level, switch["ring_en"])
    figures["ring_start_ns"] = (start - switch["ring_en"]) * 1e9
    nodes = [wave[f"p{index}"] for index in range(7)]
    frequency, fundamental = wake.ring_state(time, nodes, level, release, RING_CYCLES)
    figures["ring_release_mhz"] = frequency / 1e6
    expected = table_frequency(band, wake.value_at(time, wave["vcn"], release))
    figures["ring_table_error_pct"] = 100 * (frequency / expected - 1)
    if not fundamental:
        faults.append("the ring is not in its fundamental mode at the release")
    if abs(frequency / expected - 1) > FREQUENCY_TOLERANCE:
        faults.append(f"the ring runs at {frequency / 1e6:.1f} MHz at the release, "
                      f"{expected / 1e6:.1f} MHz expected from the tuning table")

    # preset
    tap = wake.value_at(time, wave["tap"], preset_off)
    figures["preset_tap_v"] = tap
    for node in ("vcn", "c1"):
        error = wake.value_at(time, wave[node], preset_off) - tap
        figures[f"preset_{node}_error_mv"] = error * 1e3
        if abs(error) > PRESET_TOLERANCE:
            faults.append(f"{node} is {error * 1e3:.1f} mV from the preset tap at the preset release")
    try:
        figures["preset_settle_ns"] = 1e9 * wake.settle_time(time, wave["vcn"], switch["preset"],
                                                             preset_off, PRESET_TOLERANCE)
    except measure.MeasureError as error:
        faults.append(f"vcn not settled before the preset release: {error}")
    try:
        figures["preset_tau_ns"] = 1e9 * wake.time_constant(time, wave["c1"], switch["preset"],
                                                            preset_off, PRESET_STEP)
    except measure.MeasureError as error:
        print(f"# no preset time constant from C1: {error}")

    # release and the first detector cycles
    figures["vcn_release_v"] = wake.value_at(time, wave["vcn"], release)
    figures["c1_release_v"] = wake.value_at(time, wave["c1"], release)
    figures["vlock_v"] = vlock
    figures["preset_error_mv"] = (figures["c1_release_v"] - vlock) * 1e3
    low, high = wake.excursion(time, wave["vcn"], switch["cp_en"], time[-1])
    figures["vcn_peak_v"] = high
    figures["vcn_dip_v"] = low
    if high > WINDOW_TOP:
        faults.append(f"vcn reaches {high:.3f} V after the pump starts, above the control window")
    refs = loop.edges(time, wave["ref"], level)
    refs = refs[refs > release]
    divided = loop.edges(time, wave["div_clk"], level)
    if divided.size == 0:
        faults.append("the divider gave no edge after its release")
    else:
        figures["first_error_ns"] = (divided[0] - refs[0]) * 1e9
    figures["release_ns"] = (release - enable) * 1e9
    return figures, faults


def model_table(params, info):
    """The measured band's row, and every band the search tried scaled to its frequency at the preset."""
    row = params.table_hz[info["band"]]
    rows = wake.search_rows(row, params.grid_v, info["preset"], info["seen"])
    return params.with_values(table_hz=rows)


def near_tie(seen, kept, best):
    """A search counts whole edges, so a band within 1.5 counts of the closest band is a right answer."""
    if kept not in seen:
        return False
    counts = {code: abs(seen[code] - TARGET) / TARGET * SEARCH_COUNT for code in (kept, best)}
    return counts[kept] <= counts[best] + TIE_COUNTS


def model_wake(cpu, folder, params, lines=None):
    """Cold start, standby and wake of kg_ctrl around the loop model; returns the figures and faults.

    lines replaces the model lines of params, for a variant of the loop model.
    """
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("events.txt", "commands.txt"):
        (folder / name).unlink(missing_ok=True)
    vvp = cosim.compile_host(folder / "host.vvp")
    cosim.write_commands(folder / "commands.txt", [(RESET_CYCLE, "reset", 1),
                                                   (STANDBY_CYCLE, "standby", 1),
                                                   (WAKE_CYCLE, "standby", 0)])
    outputs = {pin: f"s_{pin}" for pin in cosim.HOST_PINS}
    wiring = []
    for pin in cosim.HOST_PINS:
        wiring += [f"r{pin} s_{pin} {pin} {WIRE_OHMS}", f"c{pin} {pin} 0 {WIRE_LOAD}"]
    stop = REF_DELAY + (WAKE_CYCLE + END_CYCLES) * REF_PERIOD
    text = spice.fill(ROOT / "benches" / "wake_model.sp", {
        "model": model.model_lines(params) if lines is None else lines,
        "vdd": f"{params.vdd:.6g}",
        "ref_delay": f"{REF_DELAY:.6g}",
        "ref_high": f"{REF_PERIOD / 2 - 100e-12:.6g}",
        "ref_period": f"{REF_PERIOD:.6g}",
        "logic": cosim.host_lines(vvp, params.vdd, "ref", "div_clk", "lockwin", "goodwin", outputs),
        "wiring": wiring,
        "osdi": model.osdi_lines(),
        "step": f"{MODEL_STEP:.6g}",
        "stop": f"{stop:.6g}",
        "max_step": f"{MODEL_STEP:.6g}",
    })
    with spice.cpu_into(cpu, "model"):
        spice.run(text, "wake_model", folder)
    events = cosim.read_events(folder / "events.txt")
    wave = spice.read_wrdata(folder / "wake_model.txt", ["ref", "vcn"])
    time, level = wave["time"], params.vdd / 2

    figures, faults = {}, []
    reset = wake.command_time(time, wave["ref"], level, RESET_CYCLE)
    asleep = wake.command_time(time, wave["ref"], level, STANDBY_CYCLE)
    awake = wake.command_time(time, wave["ref"], level, WAKE_CYCLE)

    # bands tried by the search, which must all be measured ones
    states = cosim.states(events)
    search = next((at for at, state in states if state == "search"), None)
    release = next((at for at, state in states if state == "release"), None)
    if search is None or release is None:
        raise BenchError("the logic did not search and release the loop after the cold start")
    tried = sorted({value for at, value in cosim.trace(events, "band", search)[1:] if at <= release})
    kept = cosim.value_at(events, "band", release)

    # the preset must hold vcn at its voltage when the search ends
    error = wake.value_at(time, wave["vcn"], release) - params.preset_v
    figures["search_preset_error_mv"] = error * 1e3
    if abs(error) > PRESET_TOLERANCE:
        faults.append(f"the model's vcn is {error * 1e3:.1f} mV from the preset voltage after the search")
    figures["search_band"] = kept
    figures["tried"] = tried

    # cold start, from the reset release through the search to lock
    try:
        figures["coldstart_us"] = wake.lock_delay(events, reset) * 1e6
    except measure.MeasureError as error:
        faults.append(f"cold start: {error}")
    if "coldstart_us" in figures and reset + figures["coldstart_us"] * 1e-6 > asleep:
        faults.append("cold start: lock came only after the standby request")
        del figures["coldstart_us"]

    # wake with the band and divide ratio kept
    if cosim.value_at(events, "band", awake) != kept:
        faults.append("the band was not kept through standby")
    if cosim.value_at(events, "ratio", awake) != RATIO:
        faults.append(f"the divide ratio is not {RATIO} at the wake")
    try:
        relock = wake.lock_delay(events, awake)
        figures["relock_us"] = relock * 1e6
        closed = [at for at, state in cosim.states(events) if state == "closed" and at > awake]
        if closed:
            figures["vcn_peak_v"] = wake.excursion(time, wave["vcn"], closed[0], awake + relock)[1]
            error = wake.value_at(time, wave["vcn"], closed[0]) - params.preset_v
            figures["wake_preset_error_mv"] = error * 1e3
            if abs(error) > PRESET_TOLERANCE:
                faults.append(f"the model's vcn is {error * 1e3:.1f} mV from the preset voltage "
                              "when the wake releases the loop")
    except measure.MeasureError as error:
        faults.append(f"wake: {error}")
    return figures, faults


def fastlock_study(cpu, folder, fed, behaviour):
    """The model's wake again with the fast-lock boost. kg_cp has no boost leg, so the study's
    figures gate nothing and a fault of its run is printed without failing the bench."""
    after = fastlock.boost_after(fed)
    print(f"# fast-lock study (model only): {1 + fastlock.BOOST:g} times the pump current on pulses "
          f"over {after * 1e9:.3f} ns")
    boosted, found = model_wake(cpu, folder, fed, fastlock.model_lines(fed))
    for fault in found:
        print(f"# fast-lock study: {fault}")
    if found:
        boosted = {}
    for name in ("relock_us", "coldstart_us", "vcn_peak_v"):
        if name in boosted:
            print(f"fastlock_{name} = {boosted[name]:.4f}")
    if "relock_us" in boosted and "relock_us" in behaviour:
        print(f"fastlock_relock_gain = {behaviour['relock_us'] / boosted['relock_us']:.4f}")


def parse():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fastlock", action="store_true",
                        help="also run the model's wake with the fast-lock boost (make fastlock)")
    return parser.parse_args()


def main(study=False):
    vdd = float(os.environ.get("SIGNOFF_VDD", "0") or 0)
    if not vdd:
        raise BenchError("SIGNOFF_VDD is not set")
    folder = spice.run_dir()
    cpu = {}
    faults = []

    # loop model at the corner, with the band chosen for 800 MHz
    with spice.cpu_into(cpu, "blocks"):
        # the wake's figures do not read clk_good, so the model keeps the typical clock-good window
        params, info = model.measure_parameters(spice.header_lines(), folder / "blocks", vdd, TARGET,
                                                vco=LEVELS / "kg_vco.spice", good=False)
    band, vlock = info["band"], info["vlock"]
    print(f"# band {band} for {TARGET / 1e6:.0f} MHz, lock voltage {vlock:.4f} V, "
          f"preset {info['preset']:.4f} V")
    print("# bands at the preset: " + ", ".join(f"{code}: {value / 1e6:.1f} MHz"
                                                for code, value in sorted(info["seen"].items())))

    # kg_pll on transistors
    pll, found = transistor_wake(cpu, folder / "transistors", vdd, band, params.frequency, vlock)
    faults += found
    for name, value in pll.items():
        print(f"pll_{name} = {value:.4f}")

    # kg_ctrl with the model, fed the transistor wake
    ready = max(pll.get("bias_ready_ns", 0.0), pll["ring_start_ns"]) * 1e-9
    fed = model_table(params, info).with_values(t_bias=ready, preset_v=pll["c1_release_v"])

    print(f"# model fed t_bias {ready * 1e9:.1f} ns and preset {fed.preset_v:.4f} V from the transistor wake")

    # the model's preset on C1 against C1's own settling on transistors
    seen = fed.preset_ohms * (fed.r + fed.preset_ohms) / (fed.r + 2 * fed.preset_ohms)
    model_tau = seen * (fed.c1 + fed.c2)
    print(f"model_preset_tau_ns = {model_tau * 1e9:.4f}")
    if "preset_tau_ns" not in pll:
        faults.append("no preset time constant from C1 on transistors to check the model's against")
    elif abs(model_tau / (pll["preset_tau_ns"] * 1e-9) - 1) > PRESET_TAU_TOLERANCE:
        faults.append(f"the model presets C1 with {model_tau * 1e9:.1f} ns, the transistors with "
                      f"{pll['preset_tau_ns']:.1f} ns")
    behaviour, found = model_wake(cpu, folder / "model", fed)
    faults += found
    unmeasured = sorted(set(behaviour["tried"]) - set(info["seen"]))
    if unmeasured:
        faults.append(f"the search tried bands {unmeasured}, which were not measured")
    kept = behaviour["search_band"]
    if kept != band and not near_tie(info["seen"], kept, band):
        faults.append(f"the search kept band {kept}, the transistor wake ran band {band}")
    print(f"# search tried bands {behaviour['tried']} and kept band {behaviour['search_band']}")
    for name in ("relock_us", "coldstart_us"):
        if name in behaviour:
            print(f"{name} = {behaviour[name]:.4f}")
    for name in ("vcn_peak_v", "search_preset_error_mv", "wake_preset_error_mv"):
        if name in behaviour:
            print(f"model_{name} = {behaviour[name]:.4f}")

    # outside CI (make fastlock)
    if study:
        fastlock_study(cpu, folder / "fastlock", fed, behaviour)

    for fault in faults:
        print(f"# fault: {fault}")
    for part, seconds in cpu.items():
        print(f"# {part} cpu {seconds:.1f} s")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    return 1 if faults else 0


if __name__ == "__main__":
    try:
        sys.exit(main(parse().fastlock))
    except (BenchError, spice.SimulationError, measure.MeasureError, model.ModelError,
            cosim.CosimError) as error:
        print(f"wake: {error}", file=sys.stderr)
        sys.exit(1)
