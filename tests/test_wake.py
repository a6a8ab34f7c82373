from pathlib import Path

import numpy as np
import pytest

from kagelo import cosim, wake
from kagelo.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = 1.25e-9


def settling(tau=10e-9, start=20e-9, stop=300e-9, low=0.2, high=0.9, points=30001):
    time = np.linspace(0, stop, points)
    value = np.where(time < start, low, high - (high - low) * np.exp(-(time - start) / tau))
    return time, value


def ring(phases, frequency=1 / PERIOD, stop=40e-9, points=40001):
    time = np.linspace(0, stop, points)
    nodes = [0.9 + 0.9 * np.sin(2 * np.pi * (frequency * time - phase)) for phase in phases]
    return time, nodes


def test_value_at_interpolates():
    time = np.array([0.0, 1e-9, 2e-9])
    assert wake.value_at(time, [0.0, 1.0, 3.0], 1.5e-9) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        wake.value_at(time, [0.0, 1.0, 3.0], 3e-9)


def test_first_edge_picks_the_direction():
    time = np.linspace(0, 10e-9, 1001)
    square = np.where((time % 4e-9) < 2e-9, 1.8, 0.0)
    assert wake.first_edge(time, square, 0.9, 1e-9, "rise") == pytest.approx(4e-9, abs=1e-11)
    assert wake.first_edge(time, square, 0.9, 1e-9, "fall") == pytest.approx(2e-9, abs=1e-11)
    assert wake.first_edge(time, square, 0.9, 4.5e-9, "rise") == pytest.approx(8e-9, abs=1e-11)
    with pytest.raises(MeasureError):
        wake.first_edge(time, square, 0.9, 8.5e-9, "rise")


def test_settle_time_of_an_exponential():
    # 0.7 V step with tau = 10 ns enters a 7 mV band after tau ln(100) = 46.05 ns
    time, value = settling()
    assert wake.settle_time(time, value, 20e-9, 280e-9, 7e-3) == pytest.approx(46.05e-9, rel=2e-3)
    assert wake.settle_time(time, value, 20e-9, 280e-9, 70e-3) == pytest.approx(23.03e-9, rel=2e-3)


def test_settle_time_of_a_falling_signal():
    time, value = settling(tau=20e-9, low=1.5, high=0.5)
    assert wake.settle_time(time, value, 20e-9, 280e-9, 10e-3) == pytest.approx(92.10e-9, rel=2e-3)


def test_settle_time_is_zero_inside_the_band():
    time = np.linspace(0, 100e-9, 101)
    assert wake.settle_time(time, np.full(101, 0.7), 10e-9, 90e-9, 1e-3) == 0.0


def test_settle_time_rejects_a_moving_signal():
    time = np.linspace(0, 100e-9, 1001)
    ramp = 0.5 + 1e7 * time
    with pytest.raises(MeasureError):
        wake.settle_time(time, ramp, 10e-9, 90e-9, 5e-3)


def test_settle_time_rejects_bad_input():
    time, value = settling()
    with pytest.raises(MeasureError):
        wake.settle_time(time, value, 20e-9, 280e-9, 0.0)
    with pytest.raises(MeasureError):
        wake.settle_time(time, value, 20e-9, 400e-9, 5e-3)
    with pytest.raises(MeasureError):
        wake.settle_time(time, value[:-1], 20e-9, 280e-9, 5e-3)
    broken = value.copy()
    broken[500] = np.nan
    with pytest.raises(MeasureError):
        wake.settle_time(time, broken, 20e-9, 280e-9, 5e-3)


def test_ring_state_of_the_fundamental_mode():
    # node j rises (8 j mod 14) / 14 of a period after node 0
    phases = [(8 * index % 14) / 14 for index in range(7)]
    time, nodes = ring(phases)
    frequency, fundamental = wake.ring_state(time, nodes, 0.9, 30e-9)
    assert frequency == pytest.approx(800e6, rel=1e-4)
    assert fundamental


def test_ring_state_finds_the_short_loop_mode():
    # each node lagging the one before by 5/7 of a period, at half the frequency
    phases = [(5 * index / 7) % 1 for index in range(7)]
    time, nodes = ring(phases, frequency=400e6)
    frequency, fundamental = wake.ring_state(time, nodes, 0.9, 30e-9)
    assert frequency == pytest.approx(400e6, rel=1e-4)
    assert not fundamental


def test_ring_state_needs_cycles_before_the_instant():
    phases = [(8 * index % 14) / 14 for index in range(7)]
    time, nodes = ring(phases)
    with pytest.raises(MeasureError):
        wake.ring_state(time, nodes, 0.9, 3e-9, cycles=4)
    with pytest.raises(MeasureError):
        wake.ring_state(time, nodes[:6], 0.9, 30e-9)


def test_excursion_both_ways():
    time = np.linspace(0, 10e-9, 1001)
    value = 0.85 + 0.1 * np.sin(2 * np.pi * time / 10e-9)
    low, high = wake.excursion(time, value, 0.0, 10e-9)
    assert (low, high) == (pytest.approx(0.75, abs=1e-5), pytest.approx(0.95, abs=1e-5))
    low, high = wake.excursion(time, value, 0.0, 5e-9)
    assert (low, high) == (pytest.approx(0.85, abs=1e-5), pytest.approx(0.95, abs=1e-5))
    with pytest.raises(MeasureError):
        wake.excursion(time, value, 5e-9, 11e-9)


def test_lock_voltage_interpolates_one_band():
    grid = [0.5, 0.7, 0.9, 1.1]
    curve = [600e6, 700e6, 900e6, 1000e6]
    assert wake.lock_voltage(grid, curve, 800e6) == pytest.approx(0.8)
    assert wake.lock_voltage(grid, curve, 650e6) == pytest.approx(0.6)


def test_lock_voltage_needs_a_rising_curve_through_the_target():
    grid = [0.5, 0.7, 0.9, 1.1]
    with pytest.raises(MeasureError):
        wake.lock_voltage(grid, [600e6, 700e6, 750e6, 790e6], 800e6)
    with pytest.raises(MeasureError):
        wake.lock_voltage(grid, [900e6, 850e6, 800e6, 750e6], 800e6)
    with pytest.raises(MeasureError):
        wake.lock_voltage(grid, [600e6, np.nan, 900e6, 1000e6], 800e6)
    with pytest.raises(MeasureError):
        wake.lock_voltage(grid[:3], [600e6, 700e6, 900e6, 1000e6], 800e6)


def test_search_rows_scale_the_measured_curve():
    grid = [0.5, 0.85, 1.2]
    row = [600e6, 800e6, 900e6]
    rows = wake.search_rows(row, grid, 0.85, {4: 800e6, 8: 1200e6, 2: 600e6})
    assert len(rows) == 16
    assert rows[4] == pytest.approx(row)
    assert rows[8] == pytest.approx([900e6, 1200e6, 1350e6])
    assert rows[2][1] == pytest.approx(600e6)
    # geometric steps between measured bands, the nearest ratio beyond them
    assert rows[6][1] == pytest.approx(np.sqrt(800e6 * 1200e6))
    assert rows[3][1] == pytest.approx(np.sqrt(600e6 * 800e6))
    assert rows[0][1] == pytest.approx(600e6)
    assert rows[15][1] == pytest.approx(1200e6)


def test_search_rows_reject_bad_input():
    grid = [0.5, 0.85, 1.2]
    row = [600e6, 800e6, 900e6]
    with pytest.raises(MeasureError):
        wake.search_rows(row, grid, 0.85, {4: 800e6, 8: 700e6})
    with pytest.raises(MeasureError):
        wake.search_rows(row, grid, 1.5, {4: 800e6})
    with pytest.raises(MeasureError):
        wake.search_rows(row, grid, 0.85, {})
    with pytest.raises(MeasureError):
        wake.search_rows(row, grid, 0.85, {16: 800e6})
    with pytest.raises(MeasureError):
        wake.search_rows(row[:2], grid, 0.85, {4: 800e6})


def events(name):
    return cosim.read_events(CASES / name)


def test_lock_delay_from_the_event_log():
    log = events("wake_events.txt")
    # cold start from the reset release at 35 ns, wake from the standby fall at 22.195 us
    assert wake.lock_delay(log, 35e-9) == pytest.approx(7.910075e-6, abs=1e-12)
    assert wake.lock_delay(log, 22.195e-6) == pytest.approx(1.050052e-6, abs=1e-12)


def test_lock_delay_refuses_a_stale_lock():
    log = events("wake_events_stale_lock.txt")
    with pytest.raises(MeasureError):
        wake.lock_delay(log, 22e-6)
    # the same log read before the first lock is an ordinary cold start
    assert wake.lock_delay(log, 35e-9) == pytest.approx(7.910075e-6, abs=1e-12)


def test_lock_delay_without_a_lock():
    log = events("wake_events.txt")
    with pytest.raises(MeasureError):
        wake.lock_delay(log, 23.3e-6)


def test_command_time_is_the_falling_edge_after_the_count():
    time = np.linspace(0, 100e-9, 10001)
    reference = np.where(((time - 5e-9) % 20e-9 < 10e-9) & (time >= 5e-9), 1.8, 0.0)
    assert wake.command_time(time, reference, 0.9, 1) == pytest.approx(15e-9, abs=2e-11)
    assert wake.command_time(time, reference, 0.9, 3) == pytest.approx(55e-9, abs=2e-11)
    with pytest.raises(MeasureError):
        wake.command_time(time, reference, 0.9, 6)
    with pytest.raises(MeasureError):
        wake.command_time(time, reference, 0.9, 0)


def test_time_constant_of_an_exponential():
    time, value = settling(tau=10e-9)
    assert wake.time_constant(time, value, 20e-9, 280e-9, 10e-3) == pytest.approx(10e-9, rel=5e-3)
    time, value = settling(tau=25e-9, low=1.5, high=0.8)
    assert wake.time_constant(time, value, 20e-9, 280e-9, 10e-3) == pytest.approx(25e-9, rel=5e-3)


def test_time_constant_needs_a_step():
    time, value = settling(tau=10e-9, low=0.8, high=0.805)
    with pytest.raises(MeasureError):
        wake.time_constant(time, value, 20e-9, 280e-9, 10e-3)
    time, value = settling(tau=10e-9)
    with pytest.raises(MeasureError):
        wake.time_constant(time, value, 20e-9, 320e-9, 10e-3)


def wake_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("wake_bench", Path(__file__).parents[1] / "benches" / "wake.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_search_band_near_tie():
    bench = wake_bench()
    seen = {13: 779.3e6, 14: 817.8e6, 12: 746.5e6}
    assert bench.near_tie(seen, 13, 14)
    assert not bench.near_tie(seen, 12, 14)
    assert not bench.near_tie(seen, 11, 14)


def test_fastlock_study_runs_only_on_request(monkeypatch):
    bench = wake_bench()
    monkeypatch.setattr("sys.argv", ["wake.py"])
    assert not bench.parse().fastlock
    monkeypatch.setattr("sys.argv", ["wake.py", "--fastlock"])
    assert bench.parse().fastlock


def test_fastlock_study_is_outside_the_sign_off():
    import tomllib
    root = Path(__file__).parents[1]
    signoff = tomllib.loads((root / "signoff" / "kagelo.toml").read_text())
    long = tomllib.loads((root / "runs" / "kagelo_long.toml").read_text())
    signed = next(bench for bench in signoff["bench"] if bench["name"] == "wake")
    study = next(bench for bench in long["bench"] if bench["name"] == "wake_fastlock")
    assert "--fastlock" not in signed["command"]
    assert study["command"] == signed["command"] + " --fastlock"
    assert study["cell"] == signed["cell"]
    assert "wake_fastlock" in (root / "Makefile").read_text()
