import json
from pathlib import Path

import numpy as np
import pytest

from kagelo import vco

CASES = Path(__file__).parent / "cases"


def load(name):
    case = json.loads((CASES / name).read_text())
    return case, [(case["control"], band) for band in case["bands"]]


def ring_nodes(phases, frequency=500e6, stop=20e-9):
    time = np.linspace(0.0, stop, 20001)
    return time, [0.9 + 0.9 * np.sin(2 * np.pi * (frequency * time - phase)) for phase in phases]


FUNDAMENTAL = [(8 * j % 14) / 14 for j in range(7)]


def test_overlap_known_answer():
    case, curves = load("vco_curves_overlap.json")
    assert vco.rising_overlap(curves) == pytest.approx(case["overlap_pct"])


def test_overlap_gap_is_negative():
    case, curves = load("vco_curves_gap.json")
    assert vco.rising_overlap(curves) == pytest.approx(case["overlap_pct"])


def test_overlap_worst_pair_in_either_order():
    grid = [0.5, 0.85, 1.2]
    second_worse = [(grid, [100, 150, 200]), (grid, [150, 200, 250]), (grid, [240, 290, 340])]
    first_worse = [(grid, [100, 150, 200]), (grid, [190, 240, 290]), (grid, [230, 280, 330])]
    assert vco.rising_overlap(second_worse) == pytest.approx(10.0)
    assert vco.rising_overlap(first_worse) == pytest.approx(10.0)


def test_overlap_uses_the_narrower_span():
    grid = [0.5, 1.2]
    wide_below = [(grid, [100, 300]), (grid, [280, 330])]
    wide_above = [(grid, [100, 150]), (grid, [130, 330])]
    assert vco.rising_overlap(wide_below) == pytest.approx(40.0)
    assert vco.rising_overlap(wide_above) == pytest.approx(40.0)


def test_overlap_falling_code_or_band_fails():
    grid = [0.5, 0.85, 1.2]
    falling_code = [(grid, [100, 150, 200]), (grid, [90, 160, 260])]
    assert vco.rising_overlap(falling_code) == -100.0
    assert vco.rising_overlap(falling_code[::-1]) == -100.0
    falling_band = [(grid, [100, 150, 200]), (grid, [260, 230, 210])]
    assert vco.rising_overlap(falling_band) == -100.0
    flat = [([0.5, 1.2], [100, 100]), ([0.5, 1.2], [90, 200])]
    assert vco.rising_overlap(flat) == -100.0


def test_overlap_garbled_input_raises():
    case = json.loads((CASES / "vco_curves_garbled.json").read_text())
    curves = [(case["control"], [float(value) for value in band]) for band in case["bands"]]
    with pytest.raises(vco.VcoError):
        vco.rising_overlap(curves)
    with pytest.raises(vco.VcoError):
        vco.rising_overlap(curves[:1])
    with pytest.raises(vco.VcoError):
        vco.rising_overlap([([0.5, 1.2], [100, 200]), ([0.5, 1.0], [150, 250])])


def ramp_cycles(count=60, seed=3):
    """Per-cycle readings of f = 500 + 300 (v - 0.5) + 200 (v - 0.5)^2 MHz over 0.5 to 1.2 V, shuffled."""
    control = np.linspace(0.5, 1.2, count)
    frequency = 500 + 300 * (control - 0.5) + 200 * (control - 0.5) ** 2
    order = np.random.default_rng(seed).permutation(count)
    return control[order], frequency[order]


def test_ramp_table_known_answer():
    control, frequency = ramp_cycles()
    grid = np.round(np.arange(0.5, 1.21, 0.1), 2)
    values, slopes = vco.ramp_table(control, frequency, grid, 0.05)
    assert values == pytest.approx(500 + 300 * (grid - 0.5) + 200 * (grid - 0.5) ** 2, abs=0.2)
    # at the ends of the ramp the window is one-sided, so the slope is that of its covered half
    centre = np.clip(grid, 0.525, 1.175)
    assert slopes == pytest.approx(300 + 400 * (centre - 0.5), abs=1.5)
    falling = vco.ramp_table(control, 1000 - frequency, grid, 0.05)[1]
    assert falling == pytest.approx(-(300 + 400 * (centre - 0.5)), abs=1.5)


def test_ramp_table_widens_for_a_slow_band():
    control, frequency = ramp_cycles(count=12)
    values, slopes = vco.ramp_table(control, frequency, [0.85], 0.05)
    assert values[0] == pytest.approx(500 + 300 * 0.35 + 200 * 0.35 ** 2, abs=1.5)
    assert slopes[0] == pytest.approx(300 + 400 * 0.35, abs=2.0)
    with pytest.raises(vco.VcoError):
        vco.ramp_table(*ramp_cycles(count=5), [0.85], 0.05)


def test_ramp_table_bad_input_raises():
    control, frequency = ramp_cycles()
    with pytest.raises(vco.VcoError):
        vco.ramp_table(control, frequency, [0.4, 0.5], 0.05)
    with pytest.raises(vco.VcoError):
        vco.ramp_table(control, frequency, [0.8, 0.6], 0.05)
    garbled = frequency.copy()
    garbled[7] = np.nan
    with pytest.raises(vco.VcoError):
        vco.ramp_table(control, garbled, [0.8], 0.05)
    with pytest.raises(vco.VcoError):
        vco.ramp_table(control[:-1], frequency, [0.8], 0.05)
    with pytest.raises(vco.VcoError):
        vco.ramp_table([], [], [0.8], 0.05)


def test_cycle_frequencies_follow_a_chirp():
    time = np.linspace(0.0, 100e-9, 200001)
    # frequency rises from 400 to 600 MHz while the control rises from 0.5 to 1.2 V
    rate = 200e6 / 100e-9
    node = 0.9 + 0.9 * np.sin(2 * np.pi * (400e6 * time + 0.5 * rate * time ** 2))
    control = 0.5 + 0.7 * time / 100e-9
    starts, frequency, mean = vco.cycle_frequencies(time, node, control, 0.9)
    middle = starts + 0.5 / frequency
    assert frequency == pytest.approx(400e6 + rate * middle, rel=2e-3)
    assert mean == pytest.approx(0.5 + 0.7 * middle / 100e-9, abs=2e-3)
    with pytest.raises(vco.VcoError):
        vco.cycle_frequencies(time, node, control[:-1], 0.9)
    with pytest.raises(vco.VcoError):
        vco.cycle_frequencies(time, np.zeros_like(time), control, 0.9)


def test_crossing_voltage():
    grid = np.linspace(0.5, 1.2, 8)
    assert vco.crossing_voltage(grid, 600 + 250 * grid, 800) == pytest.approx(0.8)
    assert vco.crossing_voltage(grid, 600 + 250 * grid, 2000) == pytest.approx(1.2)
    with pytest.raises(vco.VcoError):
        vco.crossing_voltage(grid, 1000 - 250 * grid, 800)


def test_cycle_modes():
    time, nodes = ring_nodes(FUNDAMENTAL)
    starts, good = vco.cycle_modes(time, nodes, 0.9)
    assert starts.size >= 8 and np.all(good)
    backward = [(6 * j % 14) / 14 for j in range(7)]
    assert not np.any(vco.cycle_modes(*ring_nodes(backward), 0.9)[1])
    auxiliary_loop = [(12 * j % 14) / 14 for j in range(7)]
    assert not np.any(vco.cycle_modes(*ring_nodes(auxiliary_loop), 0.9)[1])
    with pytest.raises(vco.VcoError):
        vco.cycle_modes(time, nodes[:6], 0.9)


def test_band_for_picks_nearest():
    assert vco.band_for([500, 700, 820, 950], 800) == 2
    assert vco.band_for([950, 820, 700, 500], 800) == 1
    with pytest.raises(vco.VcoError):
        vco.band_for([], 800)


def test_fundamental_mode_known_answer():
    time, nodes = ring_nodes(FUNDAMENTAL)
    phases, period = vco.mode_phases(time, nodes, 0.9)
    assert period == pytest.approx(2e-9, rel=1e-3)
    assert phases == pytest.approx(FUNDAMENTAL, abs=2e-3)
    assert vco.fundamental_mode(phases)


def test_other_modes_are_caught():
    backward = [(6 * j % 14) / 14 for j in range(7)]
    assert not vco.fundamental_mode(vco.mode_phases(*ring_nodes(backward), 0.9)[0])
    third = [(10 * j % 14) / 14 for j in range(7)]
    assert not vco.fundamental_mode(vco.mode_phases(*ring_nodes(third), 0.9)[0])
    # each node a copy of the one before instead of its inverse
    uninverted = [(j % 14) / 14 for j in range(7)]
    assert not vco.fundamental_mode(vco.mode_phases(*ring_nodes(uninverted), 0.9)[0])


def test_mode_garbled_input_raises():
    time, nodes = ring_nodes(FUNDAMENTAL)
    with pytest.raises(vco.VcoError):
        vco.mode_phases(time, nodes[:6], 0.9)
    with pytest.raises(vco.VcoError):
        vco.mode_phases(time, [np.zeros_like(time)] * 7, 0.9)
    with pytest.raises(vco.VcoError):
        vco.fundamental_mode([0.0] * 6)
