from pathlib import Path

import control
import numpy as np
import pytest

from kagelo import noise
from kagelo.loopgain import TIME, LoopError

CASES = "tests/cases"
PLAN = dict(icp=40e-6, r=16e3, c1=23e-12, c2=0.66e-12, kvco=250e6)


def first_order(crossover):
    s = control.tf("s") / TIME
    return {"ring": control.feedback(control.tf(1, 1), 2 * np.pi * crossover / s)}


def ring_jitter(crossover):
    frequency = np.logspace(4, np.log10(25e6), 4000)
    outputs = noise.output_noise(frequency, first_order(crossover), {"ring": 1e-2 / frequency ** 2})
    return noise.integrated_jitter(frequency, outputs["ring"], 800e6)


def test_white_ring_noise_through_a_first_order_loop():
    # S_phi = A/f^2 with A = 1e-2 rad^2 Hz, high-passed by |f/(f + j fc)|^2 with fc = 1 MHz, gives
    # A/(f^2 + fc^2); from 10 kHz to 25 MHz that integrates to (A/fc)(atan 25 - atan 0.01)
    # = 1e-8 (1.530818 - 0.010000) = 1.520818e-8 rad^2, so 1.233214e-4 rad rms and
    # 1.233214e-4 / (2 pi 800 MHz) = 24.534 fs
    assert ring_jitter(1e6) == pytest.approx(24.534e-15, rel=0.01)


def test_doubled_loop_gain_moves_the_answer():
    # fc = 2 MHz gives (A/fc)(atan 12.5 - atan 0.005) = 5e-9 (1.490966 - 0.005000), so 17.35 fs
    assert ring_jitter(2e6) == pytest.approx(17.35e-15, rel=0.01)
    assert ring_jitter(2e6) < 0.75 * ring_jitter(1e6)


def test_swapped_sign_is_refused():
    with pytest.raises(LoopError):
        noise.transfers(**{**PLAN, "kvco": -250e6})
    # a positive feedback loop has the same magnitude as the negative one, and must not pass for it
    s = control.tf("s") / TIME
    positive = {"ring": control.feedback(control.tf(1, 1), -2 * np.pi * 1e6 / s)}
    frequency = np.logspace(4, np.log10(25e6), 400)
    with pytest.raises(noise.NoiseError):
        noise.output_noise(frequency, positive, {"ring": 1e-2 / frequency ** 2})


def test_loop_transfers_have_their_limits():
    systems = noise.transfers(**PLAN)
    low, high = 1e3, 200e6
    assert noise.magnitude_squared(systems["ring"], low) < 1e-4
    assert noise.magnitude_squared(systems["ring"], high) == pytest.approx(1, rel=0.02)
    assert noise.magnitude_squared(systems["reference"], low) == pytest.approx(256, rel=0.01)
    assert noise.magnitude_squared(systems["reference"], high) < 1


def test_isf_weighting():
    grid = np.arange(280) / 280
    flat = np.full(grid.size, 2e12)
    points = np.arange(14) / 14
    white = np.full((1, 14), 1e-23)
    flicker = np.full((1, 14), 1e-16)
    stage = noise.ring_coefficients((grid, flat), {"main": (points, white, flicker)})["main"]
    assert stage == pytest.approx((7 * 4e24 * 1e-23, 7 * 4e24 * 1e-16))
    shared = noise.ring_coefficients((grid, flat), {"switches": (points, white, flicker)})["switches"]
    assert shared == pytest.approx((49 * 4e24 * 1e-23, 49 * 4e24 * 1e-16))
    # the regulator's rail drives all seven stages at once, as the switches do
    rail = noise.ring_coefficients((grid, flat), {"regulator": (points, white, flicker)})["regulator"]
    assert rail == pytest.approx(shared)
    # a sensitivity with no mean takes up no flicker from a steady source
    odd = 2e12 * np.sin(2 * np.pi * grid)
    assert noise.ring_coefficients((grid, odd), {"main": (points, white, flicker)})["main"][1] < 1e-6


def test_phase_steps_recover_known_shifts():
    period = 1.25e-9
    shifts = np.array([2e-12, -2e-12, 5e-13, -3e-12, 1e-12])
    kicks = 30e-9 + period * (4 * np.arange(shifts.size) + 0.3)
    edges = []
    for offset in np.arange(14) * period / 14:
        times = 20e-9 + offset + period * np.arange(60)
        times = times + 1e-6 * (times - 20e-9) ** 2 * 1e-3
        times = times + np.array([shifts[kicks < t].sum() for t in times])
        edges.append(times)
    found, spread = noise.phase_steps(edges, kicks, period, 1.6, 20e-9)
    assert found == pytest.approx(shifts, abs=1e-15)
    assert spread < 1e-15


def test_phase_steps_need_settled_edges():
    period = 1.25e-9
    edges = [20e-9 + period * np.arange(40)]
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(edges, np.array([30e-9, 31e-9]), period, 1.6, 20e-9)


def raw_text(values):
    names = list(values)
    points = len(values["frequency"])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{values[names[0]][point]:.9e}")
        lines += [f"\t{values[name][point]:.9e}" for name in names[1:]]
    return "\n".join(lines) + "\n"


def test_device_noise_is_referred_to_the_node(tmp_path):
    frequency = np.array([1e4, 1e5, 1e6])
    first, second = np.array([3e-6, 1e-6, 4e-7]), np.array([4e-6, 2e-6, 3e-7])
    output = np.hypot(first, second)
    values = {"frequency": frequency, "inoise_spectrum": output / 1e5,
              "onoise.m.xvco.xring.xa.msky130_fd_pr__nfet_01v8": first,
              "onoise.m.xvco.xring.xa.msky130_fd_pr__nfet_01v8.1overf": first * 0.5,
              "onoise.m.xvco.xring.xb.msky130_fd_pr__pfet_01v8": second,
              "onoise.m.xvco.xring.xb.msky130_fd_pr__pfet_01v8.1overf": second * 0.0,
              "onoise_spectrum": output}
    path = tmp_path / "frozen.raw"
    path.write_text(raw_text(values))
    devices = noise.device_noise(noise.read_raw(path))
    entry = devices["m.xvco.xring.xa.msky130_fd_pr__nfet_01v8"]
    assert entry["total"] == pytest.approx((first / 1e5) ** 2)
    white, flicker = noise.white_and_flicker(frequency, entry["total"], entry["flicker"], 1e5)
    assert white == pytest.approx(0.75 * 1e-22)
    assert flicker == pytest.approx(0.25 * 1e-22 * 1e5)

    # a device missing from the sum is caught
    del values["onoise.m.xvco.xring.xb.msky130_fd_pr__pfet_01v8"]
    del values["onoise.m.xvco.xring.xb.msky130_fd_pr__pfet_01v8.1overf"]
    path.write_text(raw_text(values))
    with pytest.raises(noise.NoiseError):
        noise.device_noise(noise.read_raw(path))


def test_resistor_noise_is_read(tmp_path):
    frequency = np.array([1e4, 1e5, 1e6])
    transistor, resistor = np.array([3e-6, 1e-6, 4e-7]), np.array([4e-6, 2e-6, 3e-7])
    output = np.hypot(transistor, resistor)
    values = {"frequency": frequency, "inoise_spectrum": output / 1e5,
              "onoise.m.xvco.xreg.xm27.msky130_fd_pr__nfet_03v3_nvt": transistor,
              "onoise.m.xvco.xreg.xm27.msky130_fd_pr__nfet_03v3_nvt.1overf": transistor * 0.5,
              "onoise_r.xvco.xreg.xr7.rbody": resistor,
              "onoise_r.xvco.xreg.xr7.rbody_1overf": resistor * 0.6,
              "onoise_r.xvco.xreg.xr7.rbody_thermal": resistor * 0.8,
              "onoise_spectrum": output}
    path = tmp_path / "frozen.raw"
    path.write_text(raw_text(values))
    devices = noise.device_noise(noise.read_raw(path))
    assert set(devices) == {"m.xvco.xreg.xm27.msky130_fd_pr__nfet_03v3_nvt", "r.xvco.xreg.xr7.rbody"}
    entry = devices["r.xvco.xreg.xr7.rbody"]
    white, flicker = noise.white_and_flicker(frequency, entry["total"], entry["flicker"], 1e5)
    assert white == pytest.approx(0.64 * 4e-22)
    assert flicker == pytest.approx(0.36 * 4e-22 * 1e5)

    # a resistor without its flicker part, or one left out of the sum, is caught
    del values["onoise_r.xvco.xreg.xr7.rbody_1overf"]
    path.write_text(raw_text(values))
    with pytest.raises(noise.NoiseError, match="lacks"):
        noise.device_noise(noise.read_raw(path))
    del values["onoise_r.xvco.xreg.xr7.rbody"]
    del values["onoise_r.xvco.xreg.xr7.rbody_thermal"]
    path.write_text(raw_text(values))
    with pytest.raises(noise.NoiseError, match="add up"):
        noise.device_noise(noise.read_raw(path))


def test_missing_or_garbled_noise_output_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "frozen_0.raw")
    garbled = Path(f"{CASES}/noise_garbled.raw")
    assert garbled.is_file()
    with pytest.raises(noise.NoiseError, match="expected 3 points"):
        noise.read_raw(garbled)
    path = tmp_path / "totals.raw"
    path.write_text(raw_text({"frequency": np.array([1e4]), "inoise_spectrum": np.array([1e-12]),
                              "onoise_spectrum": np.array([1e-6])}))
    with pytest.raises(noise.NoiseError):
        noise.device_noise(noise.read_raw(path))


RING = """
.subckt kg_ring vdd vss vcn vcp en p0 p1 p2
xmain p1 p0 rail vss sky130_fd_pr__nfet_01v8 l=0.23 w=0.84
xaux aux p2 rail vss sky130_fd_pr__nfet_01v8 l=0.23
+ w=0.5
xpass p1 vcn aux vss sky130_fd_pr__nfet_03v3_nvt l=0.5 w=0.45
xswitch rail en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4
xreset p1 enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
c1 p1 vss 7f
.ends
"""


def test_ring_groups_follow_the_connections():
    groups = noise.ring_groups(RING, [5, 6, 7])
    assert groups == {"xmain": "main", "xaux": "auxiliary", "xpass": "pass", "xswitch": "switches",
                      "xreset": "switches"}
    with pytest.raises(noise.NoiseError):
        noise.ring_groups(RING.replace("xpass p1 vcn aux", "xpass rail vcn aux"), [5, 6, 7])
    with pytest.raises(noise.NoiseError):
        noise.ring_groups(RING.replace("kg_ring", "kg_other"), [5, 6, 7])


VCO = """
.subckt kg_vco vdd vss vcn vbp ring_en band0 band1 band2 band3 clk_out div_in strobe
xring vdd vss vcn vcp ring_en band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 kg_ring
xvcp vdd vss ring_en vcn vcp kg_vcp
xedge vdd vss p5 p0 p2 p6 p1 strobe_set strobe_reset clock_set clock_reset clk_out kg_edge
xdiv vdd vss p4 div_in kg_obuf
xstrobe vdd vss p2 p4 strobe kg_strobe
xreg vdd vss vbp vreg kg_reg
xextra vdd vss p1 spare kg_other
.ends kg_vco
"""


def test_vco_devices_fall_into_their_blocks():
    instances = noise.vco_instances(VCO)
    ring = {"xmain": "main"}
    device = "m.xvco.{}.msky130_fd_pr__nfet_01v8"
    assert noise.group_of(device.format("xring.xmain"), "xvco", instances, ring) == "main"
    assert noise.group_of(device.format("xvcp.xm1"), "xvco", instances, ring) == "generator"
    assert noise.group_of(device.format("xedge.xm3"), "xvco", instances, ring) == "loads"
    assert noise.group_of(device.format("xdiv.xm3"), "xvco", instances, ring) == "loads"
    assert noise.group_of(device.format("xstrobe.xm8"), "xvco", instances, ring) == "loads"
    assert noise.group_of(device.format("xedge.xm3").replace("xvco", "xpfd"), "xvco", instances, ring) is None
    with pytest.raises(noise.NoiseError, match="no known block"):
        noise.group_of(device.format("xextra.xm1"), "xvco", instances, ring)


def test_regulator_devices_form_their_own_group():
    instances = noise.vco_instances(VCO)
    ring = {"xmain": "main"}
    assert noise.group_of("m.xvco.xreg.xm27.msky130_fd_pr__nfet_03v3_nvt", "xvco", instances, ring) == "regulator"
    assert noise.group_of("r.xvco.xreg.xr7.rbody", "xvco", instances, ring) == "regulator"
    assert noise.group_of("r.xvco.xreg.xc2.rs1", "xvco", instances, ring) == "regulator"
    # kg_bias lies outside kg_vco and is no source of the ring
    assert noise.group_of("r.xbias.xr1_0.rbody", "xvco", instances, ring) is None
    assert noise.group_of("m.xbias.xm1.msky130_fd_pr__pfet_01v8", "xvco", instances, ring) is None
    with pytest.raises(noise.NoiseError, match="no known block"):
        noise.group_of("r.xvco.xextra.xr1.rbody", "xvco", instances, ring)
    with pytest.raises(noise.NoiseError, match="not a transistor"):
        noise.group_of("r.xvco.xring.xr1.rbody", "xvco", instances, ring)
    assert "regulator" in noise.SHARED_GROUPS and "regulator" in noise.GROUPS


def test_jitter_needs_the_whole_band():
    frequency = np.logspace(5, 7, 50)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(frequency, 1e-12 / frequency ** 2, 800e6)


def test_phase_steps_with_kicks_three_periods_apart():
    period = 1.25e-9
    shifts = np.array([2e-12, -2e-12, 5e-13, -3e-12, 1e-12, 1.5e-12])
    kicks = 30e-9 + period * (3 * np.arange(shifts.size) + 0.3)
    edges = []
    for offset in np.arange(14) * period / 14:
        times = 20e-9 + offset + period * np.arange(60)
        times = times + np.array([shifts[kicks < t].sum() for t in times])
        edges.append(times)
    found, spread = noise.phase_steps(edges, kicks, period, 2.0, 20e-9)
    assert found == pytest.approx(shifts, abs=1e-15)
    assert spread < 1e-15


def noise_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("noise_bench", Path(__file__).parents[1] / "benches" / "noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_kick_schedule_pairs_each_phase():
    bench = noise_bench()
    period = 1.24e-9
    plan, times, charges = bench.kick_schedule(60e-9, period)
    assert len(plan) == 2 * bench.PHASES + 2 * len(bench.DOUBLED)
    phases = ((times - 60e-9) / period) % 1.0
    for (j, sign, scale), phase, charge in zip(plan, phases, charges):
        assert (phase - j / bench.PHASES + 0.5) % 1.0 - 0.5 == pytest.approx(0, abs=1e-6)
        assert charge == pytest.approx(sign * scale * bench.CHARGE)
    assert np.all(np.diff(times) >= bench.SPACING * period * (1 - 1e-9))
