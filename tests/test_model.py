from pathlib import Path

import numpy as np
import pytest

from kagelo import model, spice
from kagelo.measure import crossings

CASES = Path(__file__).parent / "cases"


def typical_at_grid():
    """Typical values with the preset on a grid point, so the free-running frequency is a table entry."""
    params = model.ModelParams.typical()
    return params.with_values(preset_v=params.grid_v[3])


def free_run(tmp_path, params, band, ratio):
    bits, ext = {16: ((0, 0, 0), 0), 11: ((1, 1, 0), 1), 13: ((1, 0, 1), 1)}[ratio]
    vdd = params.vdd
    level = {1: vdd, 0: 0}
    text = spice.fill(CASES / "model_free.sp", {
        "model": model.model_lines(params),
        "osdi": model.osdi_lines(),
        "vdd": vdd,
        "ext": level[ext],
        "p0": level[bits[0]],
        "p1": level[bits[1]],
        "p2": level[bits[2]],
        "bits": " ".join("on" if band >> bit & 1 else "off" for bit in range(4)),
        "stop": "400n",
    })
    spice.run(text, "free", tmp_path)
    wave = spice.read_wrdata(tmp_path / "free.txt", ["clk_out", "div_clk", "vcn"])
    start = params.t_bias + 65e-9
    out = crossings(wave["time"], wave["clk_out"], vdd / 2)
    div = crossings(wave["time"], wave["div_clk"], vdd / 2)
    # the ring waits for the bias, enabled at 5 ns
    assert 5e-9 + params.t_bias < out[0] < 5e-9 + params.t_bias + 2e-9
    out, div = out[out > start], div[div > start]
    return (out.size - 1) / (out[-1] - out[0]), (div.size - 1) / (div[-1] - div[0]), div


@pytest.mark.parametrize("band", [3, 12])
def test_free_running_frequency_is_the_table_entry(tmp_path, band):
    params = typical_at_grid()
    out, div, _ = free_run(tmp_path, params, band, 16)
    assert out == pytest.approx(params.table_hz[band][3], rel=2e-4)
    assert div == pytest.approx(params.table_hz[band][3] / 16, rel=2e-4)


@pytest.mark.parametrize("ratio", [11, 13])
def test_divided_frequency_follows_the_ratio_pins(tmp_path, ratio):
    params = typical_at_grid()
    out, div, _ = free_run(tmp_path, params, 3, ratio)
    assert div == pytest.approx(out / ratio, rel=2e-4)


OFFSETS = [0.0, 0.6e-9, -0.6e-9, 0.8e-9, -0.8e-9, 1.2e-9, -1.2e-9]


def detector(tmp_path, params):
    stages, vectors = [], []
    for index, offset in enumerate(OFFSETS):
        stages += [f"vdiv{index} div{index} 0 pulse(0 {params.vdd} {5e-9 + offset:.4e} 50p 50p 9.95n 20n)",
                   f"xpfd{index} vdd 0 ref div{index} on rst up{index} upb{index} dn{index} dnb{index} "
                   f"lock{index} good{index} kg_pfd_model"]
        vectors += [f"v(up{index})", f"v(dn{index})", f"v(lock{index})", f"v(good{index})"]
    text = spice.fill(CASES / "model_pfd.sp", {
        "model": model.model_lines(params), "osdi": model.osdi_lines(), "vdd": params.vdd,
        "stages": stages, "vectors": " ".join(vectors)})
    spice.run(text, "pfd", tmp_path)
    names = [f"{kind}{index}" for index in range(len(OFFSETS)) for kind in ("up", "dn", "lock", "good")]
    return spice.read_wrdata(tmp_path / "pfd.txt", names)


def test_detector_delays_and_window(tmp_path):
    params = model.ModelParams.typical().with_values(t_pfd=230e-12, t_reset=310e-12, window_s=0.7e-9,
                                                     good_window_s=0.3e-9)
    wave = detector(tmp_path, params)
    time, level = wave["time"], params.vdd / 2
    ref = 5e-9 + 25e-12 + 20e-9 * np.arange(5)

    # matched edges: both outputs pulse for the reset delay
    rise = crossings(time, wave["up0"], level, "rise")
    fall = crossings(time, wave["up0"], level, "fall")
    assert rise[:5] - ref == pytest.approx(np.full(5, 230e-12), abs=3e-12)
    assert fall[:5] - rise[:5] == pytest.approx(np.full(5, 310e-12), abs=3e-12)

    # a late divided edge widens up by the offset, an early one widens dn
    late = crossings(time, wave["up1"], level, "fall") - crossings(time, wave["up1"], level, "rise")
    early = crossings(time, wave["dn2"], level, "fall") - crossings(time, wave["dn2"], level, "rise")
    assert late[:5] == pytest.approx(np.full(5, 0.91e-9), abs=3e-12)
    assert early[:5] == pytest.approx(np.full(5, 0.91e-9), abs=3e-12)

    # lockwin after the second cycle: inside at 0.6 ns of either sign, outside at 0.8 and 1.2 ns
    after = np.searchsorted(time, 60e-9)
    inside = [wave[f"lock{index}"][after] > level for index in range(len(OFFSETS))]
    assert inside == [True, True, True, False, False, False, False]
    good = [wave[f"good{index}"][after] > level for index in range(len(OFFSETS))]
    assert good == [True, False, False, False, False, False, False]


def test_reset_holds_the_detector(tmp_path):
    params = model.ModelParams.typical()
    wave = detector(tmp_path, params)
    held = wave["time"] < 2e-9
    for index in range(len(OFFSETS)):
        assert np.all(wave[f"up{index}"][held] < 0.1) and np.all(wave[f"lock{index}"][held] < 0.1)


def wake(tmp_path, params, band, clock=0, stop="3u"):
    text = spice.fill(CASES / "model_lock.sp", {
        "model": model.model_lines(params), "osdi": model.osdi_lines(), "vdd": params.vdd,
        "bits": " ".join("on" if band >> bit & 1 else "off" for bit in range(4)),
        "clock": clock, "stop": stop})
    spice.run(text, "lock", tmp_path)
    return spice.read_wrdata(tmp_path / "lock.txt", ["ref", "div_clk", "vcn", "lockwin", "clk_out"])


def test_loop_locks_where_the_table_gives_sixteen_times_the_reference(tmp_path):
    params = model.ModelParams.typical()
    wave = wake(tmp_path, params, 8)
    time, level = wave["time"], params.vdd / 2
    ref = crossings(time, wave["ref"], level)
    div = crossings(time, wave["div_clk"], level)
    last = ref[-11:-1]
    nearest = div[np.searchsorted(div, last - 10e-9)]
    assert np.max(np.abs(nearest - last)) < 50e-12

    # vcn settles where the table reads 800 MHz in band 8
    grid, row = np.array(params.grid_v), np.array(params.table_hz[8])
    vlock = np.interp(800e6, row, grid)
    assert wave["vcn"][-1] == pytest.approx(vlock, abs=3e-3)
    assert wave["lockwin"][-1] > level
    assert np.all(wave["clk_out"] < 0.1)


def test_loop_out_of_band_stays_unlocked(tmp_path):
    params = model.ModelParams.typical()
    slow = [[0.6 * value for value in params.table_hz[0]]] + params.table_hz[1:]
    params = params.with_values(table_hz=slow)
    wave = wake(tmp_path, params, 0)
    assert wave["lockwin"][-1] < params.vdd / 2
    assert wave["vcn"][-1] > params.vdd - 0.3


@pytest.mark.parametrize("change", [
    {"table_hz": [[800e6] * 8] * 15},
    {"grid_v": [0.5, 0.6, 0.6, 0.8, 0.9, 1.0, 1.1, 1.2]},
    {"icp_up": -40e-6},
    {"r": float("nan")},
    {"t_pfd": 5e-12},
])
def test_garbled_values_fail(change):
    with pytest.raises(model.ModelError):
        model.model_lines(model.ModelParams.typical().with_values(**change))


def test_model_lines_carry_the_values():
    params = model.ModelParams.typical().with_values(icp_up=41.5e-6, r=15.2e3)
    text = "\n".join(model.model_lines(params))
    assert ".param kgm_icp_up=4.15e-05" in text
    assert ".param kgm_r=15200" in text
    assert f"f15_5={params.table_hz[15][5]:.6g}" in text


# measurement functions on signals with known answers

def test_ring_frequency_and_unsettled_ring():
    time = np.linspace(0, model.RING_SETTLE + 10e-9, 24001)
    clock = 0.9 + 0.9 * np.sin(2 * np.pi * 812.5e6 * time)
    assert model.ring_frequency(time, clock, 0.9) == pytest.approx(812.5e6, rel=1e-4)
    chirp = 0.9 + 0.9 * np.sin(2 * np.pi * (600e6 * time + 2e16 * time ** 2))
    with pytest.raises(model.ModelError):
        model.ring_frequency(time, chirp, 0.9)
    with pytest.raises(model.ModelError):
        short = time < model.RING_SETTLE + 2e-9
        model.ring_frequency(time[short], clock[short], 0.9)


@pytest.mark.parametrize("low, high, pick", [(790e6, 815e6, 5), (785e6, 803e6, 6)])
def test_closest_band_takes_the_closer_neighbour(low, high, pick):
    table = {band: 600e6 + 40e6 * band for band in range(16)}
    table[5], table[6] = low, high
    calls = []

    def measure(bands):
        calls.append(bands)
        return [table[band] for band in bands]

    band, seen = model.closest_band(measure, 800e6)
    assert band == pick
    assert len(calls) == 2
    assert set(model.search_trials(lambda code: table[code] > 800e6)) <= set(seen)


@pytest.mark.parametrize("target, pick", [(500e6, 0), (1300e6, 15), (875e6, 7)])
def test_closest_band_at_the_ends(target, pick):
    table = [600e6 + 40e6 * band for band in range(16)]
    band, seen = model.closest_band(lambda bands: [table[b] for b in bands], target)
    assert band == pick
    assert set(model.search_trials(lambda code: table[code] > target)) <= set(seen)


@pytest.mark.parametrize("fast, tried", [
    ({8, 6}, [8, 4, 6, 5, 6]),
    ({12}, [8, 12, 10, 11, 12]),
    ({8, 4, 2, 1}, [8, 4, 2, 1, 0]),
    (set(), [8, 12, 14, 15]),
])
def test_search_trials_follow_the_logic(fast, tried):
    assert model.search_trials(lambda band: band in fast) == tried


def test_closest_band_runs_the_predicted_search_only():
    # frequencies at the preset voltage of the tt_1v80_27C model bench, in MHz
    table = {4: 709.0, 5: 782.5, 6: 860.7, 7: 927.7, 8: 1022.9, 12: 1286.0}
    calls = []

    def measure(bands):
        calls.append(bands)
        return [table[band] * 1e6 for band in bands]

    band, seen = model.closest_band(measure, 800e6)
    assert band == 5
    assert calls == [[4, 8, 12], [5, 6]]


def test_closest_band_measures_again_when_the_prediction_misses():
    table = {band: 600e6 + 40e6 * band for band in range(16)}
    table[5], table[6], table[7] = 765e6, 770e6, 880e6
    calls = []

    def measure(bands):
        calls.append(bands)
        return [table[band] for band in bands]

    band, seen = model.closest_band(measure, 780e6)
    assert band == 6
    assert calls == [[4, 8, 12], [5, 6], [7]]


@pytest.mark.parametrize("frequency, side", [(780e6, 1), (820e6, -1)])
def test_curve_volts_lie_towards_the_target(frequency, side):
    volts = model.curve_volts(0.85, frequency, 800e6)
    assert volts == pytest.approx([0.85 + side * step for step in model.CURVE])


def test_closest_band_refuses_a_falling_code():
    table = [600e6 + 40e6 * band for band in range(16)]
    table[6] = 500e6
    with pytest.raises(model.ModelError):
        model.closest_band(lambda bands: [table[b] for b in bands], 800e6)


def test_lock_voltage_on_a_known_curve_and_a_falling_one():
    volts = [0.75, 0.85, 0.95, 0.81, 0.89]
    freqs = [700e6 + 1e9 * (v - 0.75) + 5e8 * (v - 0.75) ** 2 for v in volts]
    expected = 0.75 + (-1e9 + np.sqrt(1e18 + 4 * 5e8 * 100e6)) / (2 * 5e8)
    assert model.lock_voltage(volts, freqs, 800e6) == pytest.approx(expected, abs=1e-3)
    with pytest.raises(model.ModelError):
        model.lock_voltage([0.75, 0.85, 0.95], [820e6, 800e6, 780e6], 800e6)

    # a dip away from the target is left to the oscillator bench
    volts = [0.686, 0.766, 0.806, 0.846, 0.926]
    freqs = [794.7e6, 835.8e6, 831.3e6, 841.6e6, 851.9e6]
    assert 0.686 < model.lock_voltage(volts, freqs, 800e6) < 0.70
    assert 0.846 < model.lock_voltage(volts, freqs, 845e6) < 0.926
    with pytest.raises(model.ModelError):
        model.lock_voltage(volts, [851e6, 840e6, 830e6, 820e6, 810e6], 833e6)


def admittance(frequency, r, c1, c2):
    s = 2j * np.pi * frequency
    return s * c2 + 1 / (r + 1 / (s * c1))


def test_filter_fit_known_answer():
    frequency = np.logspace(4, 9, 51)
    r, c1, c2 = model.fit_filter(frequency, admittance(frequency, 16.5e3, 22.7e-12, 0.71e-12))
    assert (r, c1, c2) == pytest.approx((16.5e3, 22.7e-12, 0.71e-12), rel=1e-3)


def test_filter_fit_refuses_a_wrong_network():
    frequency = np.logspace(4, 9, 51)
    with pytest.raises(model.ModelError):
        model.fit_filter(frequency, 1e-4 + 2j * np.pi * frequency * 20e-12)
    with pytest.raises(model.ModelError):
        model.fit_filter(frequency[:3], admittance(frequency[:3], 16e3, 23e-12, 0.66e-12))


def test_pole_known_answer():
    frequency = np.logspace(6, 10, 41)
    gain = -2.0 / (1 + 1j * frequency / 150e6)
    assert model.pole_frequency(frequency, gain) == pytest.approx(150e6, rel=0.02)
    with pytest.raises(model.ModelError):
        model.pole_frequency(frequency[:10], gain[:10])


def test_preset_resistance_known_answer():
    p, r = 2.5e3, 16e3
    thevenin = p * (r + p) / (r + 2 * p)
    assert model.preset_resistance(r, thevenin) == pytest.approx(p, rel=1e-9)


def test_divider_figures_known_answer():
    period = 1.25e-9
    time = np.arange(0, 80e-9, 5e-12)
    fin = 0.9 + 0.9 * np.sin(2 * np.pi * (time - 0.2e-9) / period - np.pi / 2 + np.pi / 2)
    rises = measure_rises(time, fin)
    release = 5.3e-9
    first = rises[rises > release][9]
    outputs = first + 0.43e-9 + 16 * period * np.arange(4)
    fout = np.zeros_like(time)
    for edge in outputs:
        fout[(time >= edge) & (time < edge + 8 * period)] = 1.8
    figures = model.divider_figures(time, fin, fout, 1.8, release, 16)
    assert figures["t_div"] == pytest.approx(0.43e-9, abs=6e-12)
    assert figures["div_start"] == 9.5
    with pytest.raises(model.ModelError):
        model.divider_figures(time, fin, fout, 1.8, release, 15)


def measure_rises(time, signal):
    return crossings(time, signal, 0.9, "rise")


def test_tone_fit_known_answer():
    time = np.linspace(0, 4e-6, 200)
    signal = 3e-12 + 1e-6 * time + 40e-12 * np.sin(2 * np.pi * 1e6 * time + 0.5) \
        + 10e-12 * np.sin(2 * np.pi * 2.25e6 * time - 1.0)
    found = model.tone_fit(time, signal, [1e6, 2.25e6])
    assert abs(found[0]) == pytest.approx(40e-12, rel=1e-6)
    assert np.angle(found[0]) == pytest.approx(0.5, abs=1e-6)
    assert abs(found[1]) == pytest.approx(10e-12, rel=1e-6)
    assert np.angle(found[1]) == pytest.approx(-1.0, abs=1e-6)


def test_closed_loop_response_known_answer():
    period, start = 20e-9, 10e-9
    ref = model.modulated_edges(300, period, start, [1e6, 3e6], 80e-12)
    nominal = start + period * np.arange(300)
    div = nominal + 0.5 * 80e-12 * np.sin(2 * np.pi * 1e6 * (nominal - start) - np.pi / 6) \
        + 1.2 * 80e-12 * np.sin(2 * np.pi * 3e6 * (nominal - start) + 0.2)
    response = model.closed_loop_response(ref, div, start, [1e6, 3e6], 80e-12, after=1e-6)
    assert abs(response[0]) == pytest.approx(0.5, rel=1e-6)
    assert np.angle(response[0]) == pytest.approx(-np.pi / 6, abs=1e-6)
    assert abs(response[1]) == pytest.approx(1.2, rel=1e-6)


def test_loop_gain_response_known_answer():
    period, start, tone = 20e-9, 10e-9, 2e6
    ref = start + period * np.arange(300)

    def shift(time):
        return 80e-12 * np.sin(2 * np.pi * tone * time)

    # the loop answers the seen phase with gain 2 at -120 deg: own = -2 e^(-j 120) seen
    own = 2 * 30e-12 * np.sin(2 * np.pi * tone * (ref - start) + np.radians(60))
    seen = own + shift(ref)
    gain = model.loop_gain_response(ref, ref + seen, shift, start, [tone])
    assert abs(gain[0]) == pytest.approx(2 * 30e-12 / abs(model.tone_fit(ref - start, seen, [tone])[0]), rel=1e-3)


def test_bandwidth_and_margin_known_answers():
    tones = np.array([0.5, 1, 1.5, 2, 3, 4, 6, 8]) * 1e6
    first_order = 1 / (1 + 1j * tones / 2.5e6)
    assert model.bandwidth_from(tones, first_order) == pytest.approx(2.5e6, rel=0.05)
    with pytest.raises(model.ModelError):
        model.bandwidth_from(tones[::-1], first_order[::-1])
    with pytest.raises(model.ModelError):
        model.bandwidth_from(tones, np.ones_like(first_order))

    # k (1 + s/wz) / s^2 with its crossover at 2 MHz: margin is atan(2 / 0.5) = 76 deg
    s = 2j * np.pi * tones
    wz = 2 * np.pi * 0.5e6
    w = 2 * np.pi * 2e6
    k = w ** 2 / abs(1 + 1j * w / wz)
    crossover, margin = model.margin_from(tones, k * (1 + s / wz) / s ** 2)
    assert crossover == pytest.approx(2e6, rel=0.03)
    assert margin == pytest.approx(np.degrees(np.arctan(4)), abs=1.5)


def test_reference_edges_sit_on_breakpoints():
    edges = [10e-9, 30.05e-9]
    lines = model.reference_lines("vref", "src", "0", edges, 1.8, 20e-9)
    numbers = " ".join(line.lstrip("+").strip() for line in lines[1:-1]).split()
    points = np.array(numbers, dtype=float).reshape(-1, 2)
    for edge in edges:
        at = points[np.argmin(np.abs(points[:, 0] - edge))]
        assert at[0] == pytest.approx(edge, abs=1e-18) and at[1] == pytest.approx(0.901)
    assert np.all(np.diff(points[:, 0]) > 0)


@pytest.mark.parametrize("ratio", [16, 13])
def test_separate_blocks_lock(tmp_path, ratio):
    params = model.ModelParams.typical()
    bits, ext = {16: ((0, 0, 0), 0), 13: ((1, 0, 1), 1)}[ratio]
    level = {1: params.vdd, 0: 0}
    target = 50e6 * ratio
    band = next(b for b in range(16) if params.table_hz[b][1] < target < params.table_hz[b][-2])
    vstart = float(np.interp(target, params.table_hz[band], params.grid_v))
    text = spice.fill(CASES / "model_blocks.sp", {
        "model": model.model_lines(params), "osdi": model.osdi_lines(), "vdd": params.vdd, "ratio": ratio,
        "ext": level[ext], "p0": level[bits[0]], "p1": level[bits[1]], "p2": level[bits[2]],
        "bits": " ".join("on" if band >> bit & 1 else "off" for bit in range(4)), "vstart": f"{vstart:.4f}"})
    spice.run(text, "blocks", tmp_path)
    wave = spice.read_wrdata(tmp_path / "blocks.txt", ["ref", "div_clk", "vcn", "lockwin", "clk_out"])
    time, half = wave["time"], params.vdd / 2
    out = crossings(time, wave["clk_out"], half)
    div = crossings(time, wave["div_clk"], half)
    ref = crossings(time, wave["ref"], half)
    last = ref[-6:-1]
    counts = [np.count_nonzero((out > a) & (out <= b)) for a, b in zip(last[:-1], last[1:])]
    assert counts == [ratio] * 4
    assert np.min(np.abs(div[:, None] - last[None, :]), axis=0).max() < 100e-12
    assert wave["lockwin"][-1] > half


OSCILLATOR = """* kg_vco
.subckt kg_vco vdd vss vcn vbp ring_en band0 band1 band2 band3 clk_out div_in
xring vdd vss vcn vcp vbp ring_en band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 kg_ring
xvcp vdd vss ring_en vcn vcp kg_vcp
xout vdd vss p0 clk_out kg_obuf
.ends kg_vco
"""


def test_stopped_oscillator_moves_only_the_ring_enable():
    text = model.stopped_vco(OSCILLATOR)
    assert text.startswith(".subckt kg_vco_stopped vdd vss vcn vbp ring_en band0 band1 band2 band3 clk_out div_in "
                           "ring_run\n")
    assert "xring vdd vss vcn vcp vbp ring_run band0" in text
    assert "xvcp vdd vss ring_en vcn vcp kg_vcp" in text
    with pytest.raises(model.ModelError):
        model.stopped_vco(OSCILLATOR.replace("ring_en band0 band1 band2 band3 p0", "en band0 band1 band2 band3 p0"))
    with pytest.raises(model.ModelError):
        model.stopped_vco(OSCILLATOR.replace(".subckt kg_vco ", ".subckt kg_osc "))


def detector_wave(window=1.05e-9, t_pfd=0.28e-9, t_reset=0.18e-9, stuck=None):
    time = np.arange(0, 200e-9, 1e-12)
    ref = 5e-9 + 8e-9 * np.arange(24)
    div = ref + 0.45e-9 + 80e-12 * np.arange(24)
    wave = {"time": time, "ref": np.zeros_like(time), "div": np.zeros_like(time), "up": np.zeros_like(time),
            "lockwin": np.zeros_like(time)}
    for k, (r, d) in enumerate(zip(ref, div)):
        wave["ref"][(time >= r) & (time < r + 4e-9)] = 1.8
        wave["div"][(time >= d) & (time < d + 4e-9)] = 1.8
        wave["up"][(time >= r + t_pfd) & (time < d + t_pfd + t_reset)] = 1.8
        inside = (d - r < window) if stuck is None else stuck
        wave["lockwin"][(time >= d + 1.5e-9) & (time < d + 9.5e-9)] = 1.8 if inside else 0.0
    return wave


def test_detector_figures_known_answer():
    figures = model.detector_figures(detector_wave(), 1.8)
    assert figures["t_pfd"] == pytest.approx(0.28e-9, abs=2e-12)
    assert figures["t_reset"] == pytest.approx(0.18e-9, abs=2e-12)
    assert figures["window_s"] == pytest.approx(1.05e-9, abs=41e-12)
    assert model.detector_figures(detector_wave(window=1.4e-9), 1.8)["window_s"] == pytest.approx(1.4e-9, abs=41e-12)


def good_wave(early=0.2e-9, late=0.25e-9, open_again=False):
    time = np.arange(0, 360e-9, 1e-12)
    ref = 5e-9 + 4e-9 * np.arange(84)
    div = ref - 0.4e-9 + 10e-12 * np.arange(84)
    wave = {"time": time, "ref": np.zeros_like(time), "div": np.zeros_like(time), "up": np.zeros_like(time),
            "lockwin": np.zeros_like(time), "goodwin": np.zeros_like(time)}
    for r, d in zip(ref, div):
        wave["ref"][(time >= r) & (time < r + 2e-9)] = 1.8
        wave["div"][(time >= d) & (time < d + 2e-9)] = 1.8
        inside = -early < d - r < late or (open_again and abs(d - r - 0.35e-9) < 5e-12)
        wave["goodwin"][(time >= r + 1e-9) & (time < r + 5e-9)] = 1.8 if inside else 0.0
    return wave


def test_good_window_figures_known_answer():
    figures = model.good_window_figures(good_wave(), 1.8)
    assert figures["good_early_s"] == pytest.approx(0.2e-9, abs=6e-12)
    assert figures["good_late_s"] == pytest.approx(0.25e-9, abs=6e-12)


def test_good_window_figures_refuse_a_second_opening():
    with pytest.raises(model.ModelError):
        model.good_window_figures(good_wave(open_again=True), 1.8)


def test_good_window_figures_refuse_a_window_wider_than_the_walk():
    with pytest.raises(model.ModelError, match="wider than 400 ps early or 420 ps late"):
        model.good_window_figures(good_wave(late=0.5e-9), 1.8)


def test_good_window_walk_reaches_past_the_widest_window_accepted():
    # the rows accept up to 300 ps on either side
    assert model.GOOD_REACH >= 0.3e-9 + 2 * model.GOOD_STEP


def test_detector_figures_refuse_a_stuck_lockwin():
    with pytest.raises(model.ModelError):
        model.detector_figures(detector_wave(stuck=True), 1.8)
    with pytest.raises(model.ModelError):
        model.detector_figures(detector_wave(stuck=False), 1.8)


def fake_filter_run(monkeypatch, preset_in=1.8, preset_vcn=0.85, r=16e3, c1=23e-12, c2=0.68e-12,
                    at_c1=470.0, at_vcn=3.0e3):
    """measure_filter's ngspice run replaced by a log and an ac record of a known filter."""
    frequency = np.logspace(3, 10, 71)
    vcn = 1 / admittance(frequency, r, c1, c2)
    vcp = vcn / (1 + 1j * frequency / 1.2e9)

    def run(text, name, folder):
        record = np.column_stack([frequency, vcn.real, vcn.imag, vcp.real, vcp.imag])
        np.savetxt(Path(folder) / "filter.txt", record)
        found = {"pump_up": 25e-6, "pump_dn": 25.5e-6, "hold_vcn": 0.78, "preset_in": preset_in,
                 "preset_vcn": preset_vcn, "preset_c1": preset_vcn, "preset_load": preset_vcn + 10e-6 * at_vcn,
                 "preset_c1_load": preset_vcn + 10e-6 * at_c1}
        return "\n".join(f"{key} = {value:.10e}" for key, value in found.items())

    monkeypatch.setattr(model, "_run", run)


def test_filter_preset_resistance_is_read_at_c1(tmp_path, monkeypatch):
    fake_filter_run(monkeypatch)
    (tmp_path / "kg_vco.spice").write_text(OSCILLATOR)
    blocks = model.measure_filter(["* header"], tmp_path, 1.8, 0.78, 4, tmp_path / "kg_vco.spice", 0.85)
    assert blocks["r"] == pytest.approx(16e3, rel=1e-3)
    assert blocks["preset_c1_ohms"] == pytest.approx(470.0, rel=1e-6)
    assert blocks["preset_vcn_ohms"] == pytest.approx(3.0e3, rel=1e-6)
    p = blocks["preset_ohms"]
    assert p * (blocks["r"] + p) / (blocks["r"] + 2 * p) == pytest.approx(470.0, rel=1e-6)


@pytest.mark.parametrize("change", [{"preset_in": 0.0}, {"preset_vcn": 0.776}])
def test_filter_run_without_the_preset_fails(tmp_path, monkeypatch, change):
    fake_filter_run(monkeypatch, **change)
    (tmp_path / "kg_vco.spice").write_text(OSCILLATOR)
    with pytest.raises(model.ModelError):
        model.measure_filter(["* header"], tmp_path, 1.8, 0.78, 4, tmp_path / "kg_vco.spice", 0.85)


def pulse_train_currents(shape, time):
    starts = model.PUMP_START + model.PUMP_PERIOD * np.arange(model.PUMP_CYCLES)
    return starts, [shape.output(time, starts, [width] * len(starts)) for width in model.PUMP_WIDTHS]


def test_pump_shape_fit_recovers_the_charge():
    known = model.PumpShape(20e-6, 0.8e-9, 4e-15, -1e-15, 0.6, 2e-9, 12e-9).check()
    time = np.arange(0, model.PUMP_START + model.PUMP_CYCLES * model.PUMP_PERIOD, 10e-12)
    starts, currents = pulse_train_currents(known, time)
    fitted, miss = model.fit_pump_shape(time, currents, starts)
    assert miss < 0.01
    for width, current in zip(model.PUMP_WIDTHS, currents):
        late = time > starts[-1] + 1e-9
        again = fitted.output(time, starts, [width] * len(starts))
        assert np.max(np.abs(again[late] - current[late])) < 0.02 * np.max(current[late])
    # equal sides balance at zero error, and a larger up charge wants the divided edge early
    assert known.lock_error(known, 180e-12) == pytest.approx(0.0)
    stronger = model.PumpShape(20e-6, 0.8e-9, 5e-15, -1e-15, 0.6, 2e-9, 12e-9)
    assert stronger.lock_error(known, 180e-12) == pytest.approx(-50e-12)


def test_pump_shape_fit_refuses_a_pump_it_cannot_follow():
    time = np.arange(0, model.PUMP_START + model.PUMP_CYCLES * model.PUMP_PERIOD, 10e-12)
    starts = model.PUMP_START + model.PUMP_PERIOD * np.arange(model.PUMP_CYCLES)
    # a current that grows through each cycle, which no lag gives
    ramp = 1e-6 * ((time - model.PUMP_START) % model.PUMP_PERIOD) / model.PUMP_PERIOD
    with pytest.raises(model.ModelError):
        model.fit_pump_shape(time, [ramp, 2 * ramp], starts)


def test_shaped_pump_model_passes_the_described_charge(tmp_path):
    up = model.PumpShape(20e-6, 0.8e-9, 4e-15, -1e-15, 0.6, 2e-9, 12e-9)
    dn = model.PumpShape(17e-6, 0.5e-9, 3.5e-15, -1e-15, 0.6, 2.5e-9, 15e-9)
    params = model.ModelParams.typical().with_values(pump_shape={"up": up, "dn": dn}).check()
    width, period, start = 200e-12, 20e-9, 2e-9
    text = spice.fill(CASES / "model_pump_shape.sp", {
        "model": model.model_lines(params), "osdi": model.osdi_lines(), "vdd": params.vdd,
        "start": f"{start - model.EDGE / 2:.4e}", "edge": f"{model.EDGE:.4e}", "high": f"{width - model.EDGE:.4e}",
        "period": f"{period:.4e}", "stop": f"{start + 3 * period:.4e}"})
    spice.run(text, "shaped", tmp_path)
    wave = spice.read_wrdata(tmp_path / "shaped.txt", ["current"])
    time, sourced = wave["time"], wave["current"]
    starts = start + period * np.arange(3)
    expected = up.output(time, starts, [width] * 3)
    late = time > starts[-1] + 1e-9
    assert np.max(np.abs(sourced[late] - expected[late])) < 0.05 * np.max(expected[late])
    last = time > starts[-1] - 0.1e-9
    charge = np.trapezoid(sourced[last], time[last])
    assert charge == pytest.approx(np.trapezoid(expected[last], time[last]), rel=0.05)


def gain_runs(up, dn, gain, zero, reset):
    """detector_gain's runs for a detector and pump that pass gain * (offset - zero) a cycle."""
    return {name: {"charge": gain * (offset - zero), "offset": offset, "reset": reset}
            for name, offset in (("early", -38e-12), ("late", 43e-12))}


@pytest.mark.parametrize("zero, side", [(6e-12, "dn"), (-9e-12, "up")])
def test_detector_gain_matches_both_offsets(zero, side):
    up = model.PumpShape(30e-6, 0.1e-9, -0.8e-15, -0.9e-15, 0.2, 2e-9, 2e-9)
    dn = model.PumpShape(29e-6, 0.1e-9, -0.4e-15, -0.5e-15, 0.4, 2e-9, 2e-9)
    found = gain_runs(up, dn, 33e-6, zero, 190e-12)
    shapes, ratio, balance = model.with_detector_gain({"up": up, "dn": dn}, 33e-6, found)
    assert ratio == pytest.approx(33e-6 / 29.5e-6)
    assert balance == pytest.approx(zero, abs=1e-15)
    for run in found.values():
        assert model.shapes_charge(shapes, run["offset"], 190e-12) == pytest.approx(run["charge"], abs=0.02e-15)
    # the difference goes to the side that the measured charge favours, as a prompt charge
    kept = "up" if side == "dn" else "dn"
    assert shapes[kept].charge == pytest.approx({"up": up, "dn": dn}[kept].charge)
    assert shapes[side].kick - {"up": up, "dn": dn}[side].kick == pytest.approx(
        shapes[side].charge - {"up": up, "dn": dn}[side].charge)
    assert shapes[side].charge > {"up": up, "dn": dn}[side].charge
    assert shapes["up"].lock_error(shapes["dn"], 190e-12) == pytest.approx(zero, abs=1e-12)


def test_detector_gain_without_runs_keeps_the_fixed_charges():
    up = model.PumpShape(30e-6, 0.1e-9, -0.8e-15, -0.9e-15, 0.2, 2e-9, 2e-9)
    shapes, ratio, balance = model.with_detector_gain({"up": up, "dn": up}, 60e-6)
    assert ratio == pytest.approx(2.0)
    assert balance is None
    assert shapes["up"].charge == up.charge and shapes["up"].current == pytest.approx(60e-6)


def detector_waves(offset, reset, delay=0.3e-9):
    time = np.arange(0, 30e-9, 2e-12)
    ref_edge, div_edge = 20e-9, 20e-9 + offset

    def step(at):
        return np.clip((time - at) / 40e-12 + 0.5, 0, 1) * 1.8

    def pulse(start, stop):
        return step(start) - step(stop)

    late = max(ref_edge, div_edge) + delay
    up = pulse(ref_edge + delay, late + reset)
    dn = pulse(div_edge + delay, late + reset)
    return time, step(ref_edge), step(div_edge), up, dn


@pytest.mark.parametrize("offset", [45e-12, -70e-12])
def test_gain_pulses_known_answer(offset):
    time, ref, div, up, dn = detector_waves(offset, 190e-12)
    found, reset = model.gain_pulses(time, ref, div, up, dn, 0.9, 19.5e-9)
    assert found == pytest.approx(offset, abs=0.1e-12)
    assert reset == pytest.approx(190e-12, abs=0.5e-12)


def test_gain_pulses_need_a_trailing_pulse():
    time, ref, div, up, _ = detector_waves(45e-12, 190e-12)
    with pytest.raises(model.ModelError):
        model.gain_pulses(time, ref, div, up, np.zeros_like(time), 0.9, 19.5e-9)


def test_divided_source_repeats_the_period():
    time = np.linspace(0, 19e-9, 200)
    volts = np.clip((time - 1e-9) / 0.2e-9, 0, 1) * 1.8
    lines = model.divided_source("vdiv", "div", "0", time, volts, 5e-9, 3)
    values = [float(x) for line in lines[1:-1] for x in line[2:].split()]
    points = np.array(values).reshape(-1, 2)
    assert np.all(np.diff(points[:, 0]) > 0)
    assert points[1, 0] == pytest.approx(5e-9)
    per_cycle = (points.shape[0] - 1) // 3
    assert per_cycle < 20
    assert points[1 + per_cycle, 0] == pytest.approx(5e-9 + model.GAIN_PERIOD)
    # the edge crosses half the supply where the recorded one does
    rising = points[1:1 + int(np.argmax(points[1:, 1]))]
    crossing = np.interp(0.9, rising[:, 1], rising[:, 0])
    assert crossing == pytest.approx(5e-9 + 1.1e-9, abs=1e-12)
    with pytest.raises(model.ModelError):
        model.divided_source("vdiv", "div", "0", np.linspace(0, 21e-9, 200), volts, 5e-9, 3)
    with pytest.raises(model.ModelError):
        model.divided_source("vdiv", "div", "0", time[::-1], volts, 5e-9, 3)


def test_simplified_keeps_the_shape():
    time = np.linspace(0, 10e-9, 1001)
    volts = np.clip((time - 2e-9) / 0.3e-9, 0, 1) * 1.8 - 0.1 * np.exp(-time / 3e-9)
    fewer, values = model.simplified(time, volts, 2e-3)
    assert fewer.size < 60
    assert np.max(np.abs(np.interp(time, fewer, values) - volts)) <= 2e-3 + 1e-12
    assert fewer[0] == time[0] and fewer[-1] == time[-1]
