import re
from pathlib import Path

import control
import numpy as np
import pytest

from kagelo import loopgain, model, spice
from kagelo.measure import crossings

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PERIOD = 1.25e-9
BAND = 8


def joined(path):
    return re.sub(r"\n\+", " ", (ROOT / path).read_text())


def oscillator_terminals():
    match = re.search(r"^module\s+kg_vco_va\s*\((.*?)\);", (ROOT / "model" / "kg_vco_va.va").read_text(), re.M | re.S)
    return [name.strip() for name in match.group(1).split(",")]


def subckt(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    assert match, name
    ports = [word for word in match.group(1).split() if "=" not in word]
    lines = [line.split() for line in match.group(2).splitlines() if line.strip() and not line.startswith("*")]
    return ports, lines


def test_push_model_is_the_loop_model_with_push_on_a_port():
    text = joined("model/kg_model.spice")
    plain_ports, plain = subckt(text, "kg_pll_model")
    push_ports, pushed = subckt(text, "kg_pll_push_model")
    assert push_ports == plain_ports + ["push"]
    assert len(plain) == len(pushed)
    slot = 1 + oscillator_terminals().index("push")
    for before, after in zip(plain, pushed):
        if before[0].lower() == "nosc":
            assert before[slot] == "vss" and after[slot] == "push"
            assert before[:slot] + before[slot + 1:] == after[:slot] + after[slot + 1:]
        else:
            assert before == after


def test_every_oscillator_instance_has_push_on_vss():
    count = len(oscillator_terminals())
    slot = 1 + oscillator_terminals().index("push")
    found = 0
    for path in [ROOT / "model" / "kg_model.spice", *sorted((ROOT / "benches").glob("*.sp")),
                 *sorted(CASES.glob("*.sp"))]:
        text = joined(path.relative_to(ROOT)).replace("@bits@", "band0 band1 band2 band3")
        for block in re.split(r"^\.ends", text, flags=re.M | re.I):
            named = re.search(r"^\.subckt\s+(\S+)", block, re.M | re.I)
            for line in block.splitlines():
                words = line.split()
                if "kgm_oscillator" not in words or words[0].startswith("*") or words[0].lower() == ".model":
                    continue
                assert words.index("kgm_oscillator") == count + 1, (path.name, line)
                wanted = "push" if named and named.group(1) == "kg_pll_push_model" else words[2]
                assert words[slot] == wanted, (path.name, line)
                found += 1
    assert found >= 4


def test_push_moves_the_free_running_frequency_at_one_megahertz_a_volt(tmp_path):
    params = model.ModelParams.typical()
    params = params.with_values(preset_v=params.grid_v[3])
    text = spice.fill(CASES / "model_push_free.sp", {
        "model": model.model_lines(params), "osdi": model.osdi_lines(), "vdd": params.vdd,
        "bits": " ".join("on" if BAND >> bit & 1 else "off" for bit in range(4)),
        "up": 12.5, "down": -7.25, "stop": "300n"})
    spice.run(text, "push_free", tmp_path)
    names = ["plain", "faster", "slower", "plain_div", "faster_div", "slower_div"]
    wave = spice.read_wrdata(tmp_path / "push_free.txt", names)

    def frequency(name):
        edges = crossings(wave["time"], wave[name], params.vdd / 2)
        edges = edges[edges > params.t_bias + 65e-9]
        return (edges.size - 1) / (edges[-1] - edges[0])

    plain = frequency("plain")
    assert plain == pytest.approx(params.table_hz[BAND][3], rel=2e-4)
    assert frequency("faster") - plain == pytest.approx(12.5 * model.PUSH_HZ_PER_V, rel=0.01)
    assert frequency("slower") - plain == pytest.approx(-7.25 * model.PUSH_HZ_PER_V, rel=0.01)
    assert frequency("faster_div") - frequency("plain_div") == pytest.approx(12.5 * model.PUSH_HZ_PER_V / 16, rel=0.02)


def excursion(shift, peak_at, edges):
    """Edges at 800 MHz from a start of 10 ns, with `shift` applied after edge `peak_at`."""
    still = 10e-9 + PERIOD * np.arange(edges)
    pushed = still.copy()
    pushed[peak_at:] += shift[:edges - peak_at]
    return still, pushed


def bump(size, rise, count):
    x = np.arange(count) / rise
    return size * x * np.exp(1 - x)


def test_edge_shift_known_answer():
    shift = bump(-40e-12, 60, 500)
    still, pushed = excursion(shift, 100, 600)
    at = still[100] - PERIOD / 2
    found = model.edge_shift(still, pushed, at)
    assert found.peak == pytest.approx(-40e-12, rel=1e-9)
    assert found.time[60] == pytest.approx(60 * PERIOD + PERIOD / 2)
    assert found.shift == pytest.approx(shift, abs=1e-20)

    # the pushed run may end an edge early
    assert model.edge_shift(still, pushed[:-1], at).peak == pytest.approx(-40e-12, rel=1e-9)


@pytest.mark.parametrize("low, high", [(-30e-12, 20e-12), (-20e-12, 30e-12)])
def test_edge_shift_keeps_the_larger_side_and_its_sign(low, high):
    shift = np.zeros(500)
    shift[40], shift[240] = low, high
    still, pushed = excursion(shift, 50, 550)
    found = model.edge_shift(still, pushed, still[50] - PERIOD / 2)
    larger = low if abs(low) > abs(high) else high
    assert found.peak == pytest.approx(larger, rel=1e-6)


def test_edge_shift_refuses_runs_it_cannot_trust():
    shift = bump(-40e-12, 60, 500)
    still, pushed = excursion(shift, 100, 600)
    at = still[100] - PERIOD / 2
    early = pushed.copy()
    early[20] += 1e-13
    with pytest.raises(model.ModelError):
        model.edge_shift(still, early, at)
    # the excursion still growing at the end
    with pytest.raises(model.ModelError):
        model.edge_shift(still[:170], pushed[:170], at)
    with pytest.raises(model.ModelError):
        model.edge_shift(still, pushed, still[0] - 1e-9)
    with pytest.raises(model.ModelError):
        model.edge_shift(still, pushed, still[-4])
    with pytest.raises(model.ModelError):
        model.edge_shift(still[::-1], pushed, at)


def test_push_source_jumps_on_the_step_and_holds():
    lines = model.push_lines("vpush", "push", "0", 1e-6, [0.0, 50e-9], [2e6, -1e6])
    assert lines[0] == "vpush push 0 pwl("
    numbers = " ".join(line.lstrip("+").strip() for line in lines[1:-1]).split()
    points = np.array(numbers, dtype=float).reshape(-1, 2)
    assert points == pytest.approx(np.array([[0, 0], [1e-6 - model.SUPPLY_RISE, 0], [1e-6, 2.0], [1.05e-6, -1.0]]))
    still = model.push_lines("vpush", "push", "0", 1e-6, [0.0, 50e-9], [2e6, -1e6], scale=0.0)
    numbers = " ".join(line.lstrip("+").strip() for line in still[1:-1]).split()
    assert np.array(numbers, dtype=float).reshape(-1, 2)[:, 0] == pytest.approx(points[:, 0])
    assert np.all(np.array(numbers, dtype=float).reshape(-1, 2)[:, 1] == 0)

    # a first sample after the step ramps from zero at the step
    lines = model.push_lines("vpush", "push", "0", 1e-6, [10e-9], [1e6])
    numbers = " ".join(line.lstrip("+").strip() for line in lines[1:-1]).split()
    assert np.array(numbers, dtype=float).reshape(-1, 2) == pytest.approx(np.array([[0, 0], [1e-6, 0], [1.01e-6, 1.0]]))


@pytest.mark.parametrize("time, hertz", [
    ([0.0, 1e-9, 2e-9], [1e6, 1e6]),
    ([0.0, 1e-9], [1e6, np.nan]),
    ([0.0, np.inf], [1e6, 1e6]),
    ([0.0, 2e-9, 1e-9], [1e6, 1e6, 1e6]),
    ([0.0, 1e-9, 1e-9], [1e6, 1e6, 1e6]),
    ([-1e-9, 1e-9], [1e6, 1e6]),
    ([], []),
    ([[0.0, 1e-9]], [[1e6, 1e6]]),
    (["zero", "one"], [1e6, 1e6]),
])
def test_garbled_offset_fails_before_any_run(tmp_path, time, hertz):
    with pytest.raises(model.ModelError):
        model.supply_step(model.ModelParams.typical(), BAND, 0.84, time, hertz, tmp_path)
    assert not list(tmp_path.iterdir())


def test_offset_beyond_the_run_or_a_wrong_band_fails(tmp_path):
    params = model.ModelParams.typical()
    with pytest.raises(model.ModelError):
        model.supply_step(params, BAND, 0.84, [0.0, 2e-6], [1e6, 0.0], tmp_path, after=1e-6)
    for band in (16, -1, 8.0):
        with pytest.raises(model.ModelError):
            model.supply_step(params, band, 0.84, [0.0], [1e6], tmp_path)
    assert not list(tmp_path.iterdir())


def analysis_peak(params, vlock, step):
    """Largest clk_out shift in seconds after a frequency step, from the loop's transfer with the
    detector's half-period delay."""
    icp = 0.5 * (params.icp_up + params.icp_dn)
    loop = loopgain.open_loop(icp, params.r, params.c1, params.c2, params.kvco(BAND, vlock), 16, 20e-9,
                              params.pole_hz)
    phase = control.feedback(1, loop) / control.tf("s")
    time = np.linspace(0, 1.0, 4001)
    cycles = step * loopgain.TIME * np.squeeze(control.step_response(phase, time).outputs)
    return float(-cycles[np.argmax(np.abs(cycles))] * PERIOD)


# short runs, each step once for every test below
STEPS = {"up": 1e6, "twice": 2e6, "down": -1e6}


@pytest.fixture(scope="module")
def stepped(tmp_path_factory):
    params = model.ModelParams.typical()
    vlock = float(np.interp(800e6, params.table_hz[BAND], params.grid_v))
    found = {}
    for name, step in STEPS.items():
        folder = tmp_path_factory.mktemp(name)
        found[name] = model.supply_step(params, BAND, vlock, [0.0], [step], folder, settle=0.3e-6, after=0.6e-6)
    return params, vlock, found


def test_frequency_step_matches_the_loop_analysis(stepped):
    params, vlock, found = stepped
    expected = analysis_peak(params, vlock, STEPS["up"])
    assert expected < -50e-12
    assert found["up"].peak == pytest.approx(expected, rel=0.1)
    assert 60e-9 < found["up"].time[np.argmax(np.abs(found["up"].shift))] < 200e-9


def test_twice_the_step_gives_twice_the_shift(stepped):
    _, _, found = stepped
    assert found["twice"].peak == pytest.approx(2 * found["up"].peak, rel=0.02)


def test_a_falling_step_gives_the_opposite_shift(stepped):
    # the shift is read at the divided edges, 20 ns apart, so each peak is a sample near the true one
    _, _, found = stepped
    assert found["down"].peak == pytest.approx(-found["up"].peak, rel=0.04)
    count = min(found["down"].shift.size, found["up"].shift.size)
    assert count > 20
    assert found["down"].shift[:count] == pytest.approx(-found["up"].shift[:count], abs=0.04 * abs(found["up"].peak))


# the ring's offset after the step, from transistor edges

def ring_edges(frequency, start=0.0, stop=300e-9):
    """Rising edges of a clock whose frequency is frequency(t), by integrating its phase."""
    time = np.linspace(start, stop, 300001)
    phase = np.concatenate([[0.0], np.cumsum(frequency(time[1:]) * np.diff(time))])
    return np.interp(np.arange(1, int(phase[-1])), phase, time)


def test_frequency_offset_reads_a_step_of_known_size_and_sign():
    at = 150e-9
    for size in (-2e6, 3e6):
        stepped = ring_edges(lambda t: 800e6 + size * (t > at))
        time, offset = model.frequency_offset(stepped, 40e-9, at, smooth=1)
        assert np.all(time > 0)
        late = time > 10e-9
        assert np.allclose(offset[late], size, rtol=0.01)


def test_steady_frequency_reads_the_mean_and_refuses_a_ring_still_moving():
    steady = ring_edges(lambda t: np.full_like(t, 800e6))
    assert model.steady_frequency(steady, 40e-9, 100e-9) == pytest.approx(800e6, rel=1e-6)
    higher = ring_edges(lambda t: np.full_like(t, 812e6))
    assert model.steady_frequency(higher, 40e-9, 100e-9) - model.steady_frequency(steady, 40e-9, 100e-9) \
        == pytest.approx(12e6, rel=1e-3)
    # 2 MHz of drift over the window, so its halves differ by 1 MHz against an allowance of 0.16 MHz
    drifting = ring_edges(lambda t: 800e6 + 2e6 * (t - 40e-9) / 60e-9)
    with pytest.raises(model.ModelError, match="still moves"):
        model.steady_frequency(drifting, 40e-9, 100e-9)
    # cycles that alternate by 1 MHz about a steady mean are a settled ring
    alternating = np.cumsum(np.tile([1 / 799.5e6, 1 / 800.5e6], 120))
    assert model.steady_frequency(alternating, 40e-9, 150e-9) == pytest.approx(800e6, rel=1e-5)


def test_frequency_offset_fails_on_a_moving_base_or_too_short_a_run():
    base = ring_edges(lambda t: np.full_like(t, 800e6))
    drifting = ring_edges(lambda t: 800e6 + 3e6 * t / 150e-9)
    with pytest.raises(model.ModelError):
        model.frequency_offset(drifting, 40e-9, 150e-9)
    with pytest.raises(model.ModelError):
        model.frequency_offset(base, 40e-9, 295e-9)
    with pytest.raises(model.ModelError):
        model.frequency_offset(base[::-1], 40e-9, 150e-9)
    with pytest.raises(model.ModelError):
        model.frequency_offset(np.where(base > 200e-9, np.nan, base), 40e-9, 150e-9)
    with pytest.raises(model.ModelError):
        model.frequency_offset(base, 150e-9, 40e-9)


def test_fit_exponential_finds_the_time_constant_and_both_ends():
    time = np.linspace(5e-6, 400e-6, 200)
    for tau, final, step in ((100e-6, 1.59, 8.9e-3), (30e-6, 1.51, -4e-3)):
        value = final - step * np.exp(-time / tau)
        found = model.fit_exponential(time, value)
        assert found[0] == pytest.approx(final, abs=1e-6)
        assert found[1] == pytest.approx(step, rel=0.02)
        assert found[2] == pytest.approx(tau, rel=0.02)


def test_fit_exponential_fails_on_a_ramp_or_too_few_samples():
    time = np.linspace(0, 1e-3, 100)
    with pytest.raises(model.ModelError):
        model.fit_exponential(time, np.where(time < 0.5e-3, 0.0, 1.0))
    with pytest.raises(model.ModelError):
        model.fit_exponential(time[:5], time[:5])


def test_tail_offset_moves_from_the_measured_end_to_the_final_offset():
    time = np.linspace(1e-9, 150e-9, 120)
    offset = np.full_like(time, -0.1e6)
    response = model.SupplyResponse(time, offset, -5e6, 100e-6)
    tail_time, tail = model.tail_offset(response, after=4e-6)
    assert np.all(np.diff(tail_time) > 0)
    assert tail[:time.size] == pytest.approx(offset)
    expected = -0.1e6 + (-4.9e6) * (1 - np.exp(-(4e-6 - 150e-9) / 100e-6))
    assert tail[-1] == pytest.approx(expected, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.tail_offset(response._replace(tau=0.0))
    with pytest.raises(model.ModelError):
        model.tail_offset(response, after=100e-9)
