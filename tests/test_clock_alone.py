import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from kagelo import clock_alone

ROOT = Path(__file__).resolve().parent.parent

PERIOD = 1.25e-9
SUPPLY = 1.6
LEVEL = SUPPLY / 2


def trapezoid(found, stop, step=0.5e-12):
    """Samples of an ngspice pulse source with the arguments of clock_alone.pulse()."""
    time = np.arange(0.0, stop, step)
    local = (time - found["delay"]) % found["period"]
    rise_end = found["rise"]
    fall_start = rise_end + found["width"]
    fall_end = fall_start + found["fall"]
    swing = found["high"] - found["low"]
    value = np.where(local < rise_end, local / found["rise"],
                     np.where(local < fall_start, 1.0,
                              np.where(local < fall_end, 1.0 - (local - fall_start) / found["fall"], 0.0)))
    value = np.where(time < found["delay"], 0.0, value)
    return time, found["low"] + swing * value


def clock(duty, stop=14e-9, rise=40e-12, fall=60e-12, rise_at=0.3e-9, low=0.0, high=SUPPLY, period=PERIOD):
    found = clock_alone.pulse(rise_at, duty * period, period, rise, fall, low, high)
    return trapezoid(found, stop)


def test_pulse_places_both_edges_and_the_edge_times():
    found = clock_alone.pulse(0.3e-9, 0.4 * PERIOD, PERIOD, 40e-12, 60e-12, 0.05, 1.55)
    time, signal = trapezoid(found, 10e-9)
    rises = clock_alone.measure.crossings(time, signal, 0.8, "rise")
    falls = clock_alone.measure.crossings(time, signal, 0.8, "fall")
    assert rises[0] == pytest.approx(0.3e-9, abs=0.5e-12)
    assert np.diff(rises) == pytest.approx(PERIOD, abs=0.5e-12)
    assert falls[0] - rises[0] == pytest.approx(0.4 * PERIOD, abs=0.5e-12)
    assert clock_alone.levels(time, signal, 0.8) == pytest.approx((0.05, 1.55), abs=1e-6)
    assert clock_alone.edge_times(time, signal, 0.8) == pytest.approx((40e-12, 60e-12), abs=0.5e-12)


def test_pulse_of_a_late_edge_wraps_into_the_first_period():
    found = clock_alone.pulse(6.5 / 7 * PERIOD, PERIOD / 2, PERIOD, 40e-12, 40e-12, 0.0, SUPPLY)
    assert 0 <= found["delay"] < PERIOD
    time, signal = trapezoid(found, 6e-9)
    rises = clock_alone.measure.crossings(time, signal, LEVEL, "rise")
    assert (rises[0] % PERIOD) / PERIOD == pytest.approx(6.5 / 7, abs=1e-3)


def test_pulse_whose_ramps_do_not_fit_fails():
    with pytest.raises(clock_alone.ClockError):
        clock_alone.pulse(0.0, 0.05 * PERIOD, PERIOD, 60e-12, 60e-12, 0.0, SUPPLY)
    with pytest.raises(clock_alone.ClockError):
        clock_alone.pulse(0.0, PERIOD / 2, PERIOD, 40e-12, 40e-12, SUPPLY, 0.0)


def test_pulse_text_reads_in_ngspice_order():
    found = clock_alone.pulse(0.3e-9, PERIOD / 2, PERIOD, 30e-12, 30e-12, 0.0, 1.5)
    words = clock_alone.pulse_text(found)[len("pulse("):-1].split()
    assert [float(word) for word in words] == pytest.approx(
        [0.0, 1.5, 0.3e-9 - 25e-12, 50e-12, 50e-12, PERIOD / 2 - 50e-12, PERIOD], rel=1e-3)


def test_duty_known_answers_in_both_senses():
    time, signal = clock(0.4)
    assert clock_alone.duty(time, signal, LEVEL, PERIOD, after=2e-9) == pytest.approx(40.0, abs=0.05)
    assert clock_alone.duty(time, SUPPLY - signal, LEVEL, PERIOD, after=2e-9) == pytest.approx(60.0, abs=0.05)
    time, signal = clock(0.52)
    assert clock_alone.duty(time, signal, LEVEL, PERIOD, after=2e-9) == pytest.approx(52.0, abs=0.05)


def test_duty_reads_the_first_cycles_after_settling():
    early, late = clock(0.3, stop=6e-9), clock(0.5, stop=14e-9)
    time = np.concatenate([early[0], late[0][late[0] >= 6e-9]])
    signal = np.concatenate([early[1], late[1][late[0] >= 6e-9]])
    assert clock_alone.duty(time, signal, LEVEL, PERIOD, after=6.1e-9, cycles=4) == pytest.approx(50.0, abs=0.05)
    assert clock_alone.duty(time, signal, LEVEL, PERIOD, after=0.1e-9, cycles=4) == pytest.approx(30.0, abs=0.05)


def test_duty_at_another_frequency_fails():
    time, signal = clock(0.5, period=PERIOD / 2)
    with pytest.raises(clock_alone.ClockError):
        clock_alone.duty(time, signal, LEVEL, PERIOD, after=2e-9)
    time, signal = clock(0.5, period=2 * PERIOD, stop=30e-9)
    with pytest.raises(clock_alone.ClockError):
        clock_alone.duty(time, signal, LEVEL, PERIOD, after=2e-9)


def test_too_few_cycles_fail():
    time, signal = clock(0.5, stop=8e-9)
    with pytest.raises(clock_alone.ClockError):
        clock_alone.duty(time, signal, LEVEL, PERIOD, after=2e-9, cycles=8)


def test_missing_or_garbled_output_fails():
    time, signal = clock(0.5)
    with pytest.raises(clock_alone.ClockError):
        clock_alone.duty(time, np.zeros_like(signal), LEVEL, PERIOD, after=2e-9)
    garbled = signal.copy()
    garbled[len(garbled) // 2] = np.nan
    with pytest.raises(clock_alone.measure.MeasureError):
        clock_alone.duty(time, garbled, LEVEL, PERIOD, after=2e-9)
    with pytest.raises(clock_alone.measure.MeasureError):
        clock_alone.duty(time[:-1], signal, LEVEL, PERIOD, after=2e-9)
    # a swing that stops short of mid-supply has no edge to read
    with pytest.raises(clock_alone.ClockError):
        clock_alone.duty(time, 0.4 * signal, LEVEL, PERIOD, after=2e-9)


def test_rise_phase_of_a_later_phase():
    time, reference = clock(0.5, rise_at=0.3e-9)
    _, later = clock(0.5, rise_at=0.3e-9 + 2 / 7 * PERIOD)

    def phase(signal, against, expected):
        return clock_alone.rise_phase(time, signal, LEVEL, against, LEVEL, PERIOD, expected, after=2e-9)

    assert phase(later, reference, 2 / 7) == pytest.approx(2 / 7, abs=1e-3)
    assert phase(reference, later, 5 / 7) == pytest.approx(5 / 7, abs=1e-3)
    assert phase(reference, later, -2 / 7) == pytest.approx(-2 / 7, abs=1e-3)
    assert phase(reference, reference, 0.0) == pytest.approx(0.0, abs=1e-6)


def test_rise_phase_reads_each_signal_at_its_own_level():
    time, reference = clock(0.5, rise_at=0.3e-9, low=0.1, high=1.3)
    _, later = clock(0.5, rise_at=0.3e-9 + PERIOD / 7)
    found = clock_alone.rise_phase(time, later, LEVEL, reference, 0.7, PERIOD, 1 / 7, after=2e-9)
    assert found == pytest.approx(1 / 7, abs=1e-3)


def test_rise_phase_of_a_missing_or_doubled_input_fails():
    time, reference = clock(0.5)
    _, doubled = clock(0.5, period=PERIOD / 2)
    for signal in (np.zeros_like(reference), doubled):
        with pytest.raises(clock_alone.ClockError):
            clock_alone.rise_phase(time, signal, LEVEL, reference, LEVEL, PERIOD, 0.3, after=2e-9)


def test_edge_times_in_either_order():
    for rise, fall in ((30e-12, 70e-12), (70e-12, 30e-12)):
        time, signal = clock(0.5, rise=rise, fall=fall)
        assert clock_alone.edge_times(time, signal, LEVEL, after=2e-9) == pytest.approx((rise, fall), abs=0.5e-12)


def bench():
    spec = importlib.util.spec_from_file_location("clock_alone_bench", ROOT / "benches" / "clock_alone.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_drives_each_cell_as_the_oscillator_does():
    found = bench()
    text = (ROOT / "spice" / "kg_vco.spice").read_text()
    for cell in found.CELLS.values():
        calls = re.findall(rf"^x\S+ (.*) {cell['name']}\s*$", text, re.M)
        assert len(calls) == 1, cell["name"]
        nets = calls[0].split()[2:]
        count = len(cell["inputs"])
        assert nets[:count] == cell["inputs"]
        assert nets[count:count + 2] == [cell["set_stop"], cell["reset_stop"]]


def test_bench_ring_order_and_loads():
    found = bench()
    # a rising edge at p(k) is followed a seventh of a period later by one at p(k + 2)
    for first, second in zip(found.ORDER, found.ORDER[1:]):
        assert int(second[1:]) == (int(first[1:]) + 2) % 7
    assert sorted(found.ORDER) == [f"p{node}" for node in range(7)]
    for cell in found.CELLS.values():
        lines = found.phase_lines(found.RING["tt_1v80_27C"], cell)
        for node in found.ORDER:
            loads = [line for line in lines if line.startswith("xload_") and line.split()[3] == node]
            assert len(loads) + cell["inputs"].count(node) == found.LOADS_PER_NODE


def test_bench_of_an_unknown_corner_fails():
    found = bench()
    with pytest.raises(found.BenchError):
        found.corner_tables("nokit_1v80_27C")
