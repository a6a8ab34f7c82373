import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from kagelo import spice
from kagelo.measure import MeasureError
from kagelo.pfdcp import (cycle_drifts, held_voltage, next_offset, prompt_share, pulse_charge, search,
                          worst)

CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("pfdcp_bench", Path(__file__).parents[1] / "benches" / "pfdcp.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def clock(time, period=20e-9, first=5e-9, vdd=1.8):
    phase = np.mod(time - first, period)
    return np.where((time >= first) & (phase < period / 2), vdd, 0.0)


def pump(offset, zero=-37e-12, up=42e-6, dn=38e-6, c=23.66e-12):
    """Drift in volts per cycle of an ideal pump with unequal currents around a known zero."""
    x = offset - zero
    return (up if x >= 0 else dn) * x / c


def test_drift_known_ramp():
    time = np.linspace(0, 145e-9, 14501)
    ramp = 0.85 + 3e-6 * (time / 20e-9)
    ripple = 2e-3 * np.exp(-np.mod(time - 5e-9, 20e-9) / 3e-9)
    drifts = cycle_drifts(time, ramp + ripple, clock(time), 0.9, 20e-9)
    assert drifts.size == 6
    assert drifts == pytest.approx(np.full(6, 3e-6), rel=0.02)


def test_drift_sign():
    time = np.linspace(0, 145e-9, 14501)
    falling = 0.5 - 5e-6 * time / 20e-9
    assert cycle_drifts(time, falling, clock(time), 0.9, 20e-9) == pytest.approx(np.full(6, -5e-6), rel=0.02)


def test_drift_needs_no_edge_after_the_last_cycle():
    # stopped half a nanosecond before the third edge: two samples, one drift
    time = np.linspace(0, 44.5e-9, 4451)
    drifts = cycle_drifts(time, 0.85 + 2e-6 * time / 20e-9, clock(time), 0.9, 20e-9)
    assert drifts == pytest.approx([2e-6], rel=0.02)


def test_drift_follows_each_cycle():
    # a step of 7 uV in the third cycle only
    time = np.linspace(0, 84.5e-9, 8451)
    voltage = 0.85 + np.where(time > 46e-9, 7e-6, 0.0)
    assert cycle_drifts(time, voltage, clock(time), 0.9, 20e-9) == pytest.approx([0.0, 7e-6, 0.0], abs=1e-9)


def test_drift_from_case_file():
    data = np.loadtxt(CASES / "pfdcp_drift.txt")
    drifts = cycle_drifts(data[:, 0], data[:, 2], data[:, 1], 0.9, 20e-9)
    assert drifts == pytest.approx(np.full(drifts.size, -4e-6), rel=0.05)


def test_drift_too_few_edges():
    time = np.linspace(0, 24e-9, 2401)
    with pytest.raises(MeasureError):
        cycle_drifts(time, np.full_like(time, 0.85), clock(time), 0.9, 20e-9)


def test_drift_garbled():
    time = np.linspace(0, 145e-9, 1001)
    voltage = np.full_like(time, 0.85)
    voltage[500] = np.nan
    with pytest.raises(MeasureError):
        cycle_drifts(time, voltage, clock(time), 0.9, 20e-9)
    with pytest.raises(MeasureError):
        cycle_drifts(time, voltage[:-1], clock(time), 0.9, 20e-9)


def test_held_voltage_weights_c1():
    assert held_voltage([1.0], [0.0])[0] == pytest.approx(23 / 23.66)
    with pytest.raises(MeasureError):
        held_voltage([1.0, 1.0], [0.0])


def test_search_finds_known_zero():
    def evaluate(offsets):
        return [[pump(x) for x in tried] for tried in offsets]

    estimates, history = search(evaluate, [0.0], 40e-6 / 23.66e-12, 0.5e-12, 5)
    assert estimates[0] == pytest.approx(-37e-12, abs=0.5e-12)
    assert len(history[0]) <= 4


def test_search_sign_follows_pump():
    def evaluate(offsets):
        return [[pump(x, zero=+60e-12) for x in tried] for tried in offsets]

    estimates, _ = search(evaluate, [0.0], 40e-6 / 23.66e-12, 0.5e-12, 5)
    assert estimates[0] == pytest.approx(60e-12, abs=0.5e-12)


def test_search_gives_up():
    with pytest.raises(MeasureError):
        search(lambda offsets: [[1e-6 + 1e-9 * np.sin(x * 1e12) for x in tried] for tried in offsets], [0.0],
               1e6, 1e-15, 3)


def test_next_offset_rejects_swapped_pump():
    with pytest.raises(MeasureError):
        next_offset([(0.0, 1e-6), (10e-12, -1e-6)], 1e6)


def test_next_offset_missing_input():
    with pytest.raises(MeasureError):
        next_offset([], 1e6)
    with pytest.raises(MeasureError):
        next_offset([(0.0, float("nan"))], 1e6)


def test_worst_both_orders():
    assert worst([-20.0, 35.0, 10.0]) == 35.0
    assert worst([35.0, -20.0, 10.0]) == 35.0
    assert worst([12.0, -48.0]) == -48.0
    assert worst([-48.0, 12.0]) == -48.0


def test_worst_missing():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")])


def test_next_offset_close_points_take_the_guessed_slope():
    # 0.002 ps apart, the solver's scatter makes the secant fall; the guess must be used instead
    points = [(10e-12, 3e-7), (10.002e-12, 2e-7)]
    assert next_offset(points, 1e6, 1e-12) == pytest.approx(10.002e-12 - 2e-7 / 1e6)
    with pytest.raises(MeasureError):
        next_offset([(0.0, 1e-6), (10e-12, -1e-6)], 1e6, 1e-12)


def test_search_near_zero_ignores_a_scattered_secant():
    # started 8 ps from the zero, 6 uV of scatter in the first round flattens the secant of two points 4 ps apart
    def evaluate_with(scatter):
        values = iter(scatter)
        return lambda offsets: [[pump(x) + next(values) for x in tried] for tried in offsets]

    estimates, _ = search(evaluate_with([6e-6, 0.0, 0.0]), [-45e-12], 40e-6 / 23.66e-12, 3e-12, 3,
                          spacing=10e-12)
    assert estimates[0] == pytest.approx(-37e-12, abs=1e-12)
    with pytest.raises(MeasureError):
        search(evaluate_with([6e-6, 0.0, 0.0]), [-45e-12], 40e-6 / 23.66e-12, 3e-12, 3)


def pump_current(time, start, width, current=25e-6, tail=0.0, lag=5e-9, leak=0.0):
    """A pulse of current, plus `tail` of charge given up with time constant lag after it, on a leak."""
    out = np.where((time >= start) & (time < start + width), current, 0.0) + leak
    after = time >= start + width
    out[after] += tail / lag * np.exp(-(time[after] - start - width) / lag)
    return out


def test_pulse_charge_prompt_and_whole():
    time = np.linspace(0, 40e-9, 40001)
    current = pump_current(time, 10e-9, 200e-12)
    prompt, whole = pulse_charge(time, current, 10e-9, 2e-9, 20e-9, 4e-9)
    assert prompt == pytest.approx(5e-15, rel=0.01)
    assert whole == pytest.approx(5e-15, rel=0.01)
    assert prompt_share(prompt, whole) == pytest.approx(100, abs=1)


def test_pulse_charge_late_tail():
    # 3 fC given up over 5 ns after the pulse: exp(-1.8/5) of it is still to come at 2 ns
    time = np.linspace(0, 40e-9, 40001)
    current = pump_current(time, 10e-9, 200e-12, tail=3e-15)
    prompt, whole = pulse_charge(time, current, 10e-9, 2e-9, 20e-9, 4e-9)
    assert whole == pytest.approx(8e-15, rel=0.01)
    assert prompt == pytest.approx(5e-15 + 3e-15 * (1 - np.exp(-1.8 / 5)), rel=0.01)
    assert prompt_share(prompt, whole) < 90


def test_pulse_charge_takes_off_the_leak():
    time = np.linspace(0, 40e-9, 40001)
    current = pump_current(time, 10e-9, 200e-12, current=-25e-6, leak=2e-9)
    prompt, whole = pulse_charge(time, current, 10e-9, 2e-9, 20e-9, 4e-9)
    assert whole == pytest.approx(-5e-15, rel=0.01)
    assert prompt_share(prompt, whole) == pytest.approx(100, abs=1)


def test_pulse_charge_from_case_file():
    data = np.loadtxt(CASES / "pump_pulse.txt")
    prompt, whole = pulse_charge(data[:, 0], data[:, 1], 10e-9, 2e-9, 20e-9, 4e-9)
    assert whole == pytest.approx(6e-15, rel=0.02)
    assert prompt_share(prompt, whole) == pytest.approx(100 * 5.5 / 6, abs=1)


def test_pulse_charge_bad_input():
    time = np.linspace(0, 40e-9, 401)
    current = np.zeros_like(time)
    with pytest.raises(MeasureError):
        pulse_charge(time, current[:-1], 10e-9, 2e-9, 20e-9, 4e-9)
    with pytest.raises(MeasureError):
        pulse_charge(time, current, 30e-9, 2e-9, 20e-9, 4e-9)
    current[100] = np.nan
    with pytest.raises(MeasureError):
        pulse_charge(time, current, 10e-9, 2e-9, 20e-9, 4e-9)


def test_prompt_share_needs_one_sign():
    with pytest.raises(MeasureError):
        prompt_share(1e-15, 0.0)
    with pytest.raises(MeasureError):
        prompt_share(-1e-15, 2e-15)


def test_search_pair_first_round():
    # the pair's secant lands on the zero of a linear pump, and the second round confirms it
    calls = []

    def evaluate(offsets):
        calls.append(offsets)
        return [[pump(x, zero=z) for x in tried] for tried, z in zip(offsets, (-37e-12, 25e-12))]

    estimates, history = search(evaluate, [-20e-12, -20e-12], 40e-6 / 23.66e-12, 3e-12, 5, 10e-12, 40e-12)
    assert calls[0] == [[-20e-12, 20e-12], [-20e-12, 20e-12]]
    assert all(len(tried) == 1 for tried in calls[1])
    assert len(calls) == 2
    assert estimates[0] == pytest.approx(-37e-12, abs=0.5e-12)
    assert estimates[1] == pytest.approx(25e-12, abs=0.5e-12)
    assert [len(points) for points in history] == [3, 3]


def test_search_rejects_a_short_answer():
    with pytest.raises(MeasureError):
        search(lambda offsets: [[1e-6] for _ in offsets], [0.0], 1e6, 3e-12, 3, spread=40e-12)


def session_deck(monkeypatch, runs):
    monkeypatch.setattr(spice, "header_lines", lambda: ["* header"])
    return bench.deck(runs)


def test_deck_sets_each_divided_edge_and_stops_before_the_next_reference_edge(monkeypatch):
    text = session_deck(monkeypatch, [("a", 0.5, [8e-12, 8e-12, 48e-12]), ("b", 1.2, [-2e-12, -2e-12, 38e-12])])
    assert "alterparam d0=5.008000e-09" in text
    assert "alterparam d2=4.504800e-08" in text
    assert "alterparam d2=4.503800e-08" in text
    stops = [float(value) for value in re.findall(r"^tran 200p (\S+) 0 1n$", text, re.M)]
    assert stops == [pytest.approx(64.5e-9)] * 2
    assert "{d2+8e-11} 0" in text


def test_deck_starts_the_detector_from_reset(monkeypatch):
    text = session_deck(monkeypatch, [("a", 0.85, [0.0, 0.0])])
    assert re.search(r"^vrst rst 0 pwl\(0 \{vdd\} 3n \{vdd\} 3.1n 0\)$", text, re.M)
    stops = [float(value) for value in re.findall(r"^tran 200p (\S+) 0 1n$", text, re.M)]
    assert stops == [pytest.approx(44.5e-9)]


def test_deck_refuses_runs_of_unlike_length(monkeypatch):
    with pytest.raises(ValueError):
        session_deck(monkeypatch, [("a", 0.5, [0.0, 0.0]), ("b", 1.2, [0.0, 0.0, 1e-12])])


def test_pulse_deck_reads_the_net_charge_at_both_ends_only(monkeypatch):
    monkeypatch.setattr(spice, "header_lines", lambda: ["* header"])
    stops = [float(value) for value in re.findall(r"^tran 5p (\S+)$", bench.pulse_deck(1.8), re.M)]
    assert stops == [pytest.approx(66.1e-9), pytest.approx(46.1e-9), pytest.approx(66.1e-9)]
    assert bench.NET_LEVELS == ("low", "high")
