import importlib.util
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from kagelo import reg

STEP_AT = 100e-9
STOP = 400e-9
QUIET = 50e-9
BAND = 1e-3
TAU = 20e-9
PERIOD = 10e-9


def ringing(sign=1.0, points=8001):
    """1.6 V, then a step to 1.6 - 4 mV that opens 10 mV further out and rings down."""
    time = np.linspace(0, STOP, points)
    after = np.clip(time - STEP_AT, 0, None)
    ring = 0.010 * np.exp(-after / TAU) * np.cos(2 * np.pi * after / PERIOD)
    value = np.where(time < STEP_AT, 1.6, 1.6 - sign * (0.004 + ring))
    return time, value


def ringing_settle():
    # the envelope passes 1 mV at 46 ns, so the last crossing lies between the peak at 45 ns and the zero after it
    def error(t):
        return 0.010 * np.exp(-t / TAU) * abs(np.cos(2 * np.pi * t / PERIOD)) - BAND
    return brentq(error, 45e-9, 47.5e-9)


def test_ringing_step_reads_its_dip_and_settling():
    time, value = ringing()
    found = reg.step_response(time, value, STEP_AT, STOP, QUIET, BAND)
    assert found["before"] == pytest.approx(1.6, abs=2e-5)
    assert found["final"] == pytest.approx(1.596, abs=1e-6)
    assert found["excursion"] == pytest.approx(-0.014, abs=5e-5)
    assert found["settle"] == pytest.approx(ringing_settle(), abs=0.02e-9)


def test_rising_step_keeps_its_sign():
    time, value = ringing(sign=-1.0)
    found = reg.step_response(time, value, STEP_AT, STOP, QUIET, BAND)
    assert found["excursion"] == pytest.approx(0.014, abs=5e-5)
    assert found["final"] == pytest.approx(1.604, abs=1e-6)
    assert found["settle"] == pytest.approx(ringing_settle(), abs=0.02e-9)


def test_settling_follows_the_band():
    time, value = ringing()
    wide = reg.settle_time(time, value, STEP_AT, STOP, 1.596, 2 * BAND)
    assert wide < 0.75 * ringing_settle()
    assert reg.settle_time(time, value, 300e-9, STOP, 1.596, BAND) == 0.0


def test_a_step_that_never_settles_raises():
    time, value = ringing()
    with pytest.raises(reg.RegError):
        reg.settle_time(time, value, STEP_AT, STOP, 1.590, BAND)
    with pytest.raises(reg.RegError):
        reg.settle_time(time, value, STEP_AT, STOP, 1.596, 0.0)


def test_worst_in_both_orders():
    assert reg.worst([-0.014, 0.009]) == -0.014
    assert reg.worst([0.009, -0.014]) == -0.014
    assert reg.worst([52e-9, 17e-9]) == 52e-9
    assert reg.worst([17e-9, 52e-9]) == 52e-9
    with pytest.raises(reg.RegError):
        reg.worst([])
    with pytest.raises(reg.RegError):
        reg.worst([0.01, float("nan")])


def humps(ratio=0.45, size=0.1, count=8, points=200):
    """Half sines of alternate sign, each ratio times the one before."""
    time, value = [], []
    for k in range(count):
        t = np.linspace(0, PERIOD / 2, points, endpoint=False)
        time.append(k * PERIOD / 2 + t)
        value.append((-1) ** k * size * ratio ** k * np.sin(2 * np.pi * t / PERIOD))
    return np.concatenate(time), 1.6 + np.concatenate(value)


def test_swings_and_their_decay():
    time, value = humps()
    found = reg.swings(time, value, 0, time[-1], 1.6)
    assert len(found) == 8
    assert found[0] == pytest.approx(0.1, rel=1e-3)
    assert found[1] == pytest.approx(-0.045, rel=1e-3)
    assert reg.decay(found, 1e-4) == pytest.approx(0.45, rel=1e-3)


def test_decay_picks_the_largest_ratio_in_both_orders():
    assert reg.decay([0.1, -0.05, 0.04, -0.01], 1e-4) == pytest.approx(0.8)
    assert reg.decay([0.1, -0.08, 0.04, -0.01], 1e-4) == pytest.approx(0.8)


def test_decay_starts_at_the_largest_swing():
    assert reg.decay([0.0005, -0.1, 0.05, -0.02], 1e-4) == pytest.approx(0.5)
    assert reg.decay([-0.03, 0.1, -0.02, 0.01], 1e-4) == pytest.approx(0.5)


def test_decay_stops_at_the_floor():
    assert reg.decay([0.1, -0.01, 1e-5, -1e-5], 1e-4) == pytest.approx(0.1)
    assert reg.decay([0.1, -1e-5], 1e-4) == 0.0
    with pytest.raises(reg.RegError):
        reg.decay([0.1, -0.05], 0.0)
    with pytest.raises(reg.RegError):
        reg.decay([0.1, float("nan")], 1e-4)
    with pytest.raises(reg.RegError):
        reg.decay([float("nan"), 0.1, -0.05], 1e-4)


def drift(tau=95e-6, step_at=1e-6, stop=250e-6, change=-0.009):
    # uneven steps, as a simulator writes them
    time = np.concatenate(([0.0], np.geomspace(1e-9, stop, 3000)))
    after = np.clip(time - step_at, 0, None)
    return time, 1.6 + change * (1 - np.exp(-after / tau))


def test_exponential_of_known_time_constant():
    time, value = drift()
    tau, final, amplitude = reg.fit_exponential(time, value, 6e-6, 250e-6)
    assert tau == pytest.approx(95e-6, rel=1e-3)
    assert final == pytest.approx(1.591, abs=1e-6)
    assert amplitude == pytest.approx(0.009 * np.exp(-5 / 95), rel=1e-3)


def test_rising_exponential():
    time, value = drift(tau=40e-6, change=0.005)
    tau, final, amplitude = reg.fit_exponential(time, value, 6e-6, 250e-6)
    assert tau == pytest.approx(40e-6, rel=1e-3)
    assert final == pytest.approx(1.605, abs=1e-6)
    assert amplitude < 0


def test_records_that_are_not_an_exponential_raise():
    time, value = drift()
    with pytest.raises(reg.RegError):
        reg.fit_exponential(time, np.full_like(value, 1.6), 6e-6, 250e-6)
    with pytest.raises(reg.RegError):
        reg.fit_exponential(time, 1.6 - 10 * time, 6e-6, 250e-6)
    slow, slow_value = drift(tau=10e-3)
    with pytest.raises(reg.RegError):
        reg.fit_exponential(slow, slow_value, 6e-6, 250e-6)
    with pytest.raises(reg.RegError):
        reg.fit_exponential(time, value + 0.002 * np.sin(time / 3e-6), 6e-6, 250e-6)
    with pytest.raises(reg.RegError):
        reg.fit_exponential(time, value, 6e-6, 300e-6)


def test_garbled_records_raise():
    time, value = ringing()
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(reg.RegError):
        reg.step_response(time, broken, STEP_AT, STOP, QUIET, BAND)
    with pytest.raises(reg.RegError):
        reg.step_response(time[::-1], value, STEP_AT, STOP, QUIET, BAND)
    with pytest.raises(reg.RegError):
        reg.excursion(time, value[:-1], STEP_AT, STOP, 1.6)
    with pytest.raises(reg.RegError):
        reg.step_response(time, value, STEP_AT, 2 * STOP, QUIET, BAND)
    with pytest.raises(reg.RegError):
        reg.integral(time, value, STOP, STEP_AT)
    with pytest.raises(reg.RegError):
        reg.value_at(time, value, -1e-9)
    with pytest.raises(reg.RegError):
        reg.swings([], [], 0, 1, 0)


def test_area_and_value_of_a_dip():
    time = np.linspace(0, 200e-9, 2001)
    # triangle of -4 mV, 20 ns wide at its base, from 50 ns
    dip = -0.004 * np.clip(1 - np.abs(time - 60e-9) / 10e-9, 0, None)
    assert reg.integral(time, dip, 0, 200e-9) == pytest.approx(-0.004 * 10e-9, rel=1e-6)
    assert reg.integral(time, dip, 60e-9, 200e-9) == pytest.approx(-0.002 * 10e-9, rel=1e-6)
    assert reg.value_at(time, dip, 55e-9) == pytest.approx(-0.002, rel=1e-6)
    assert reg.excursion(time, dip, 0, 200e-9, 0.0) == pytest.approx(-0.004)
    assert reg.mean_between(time, dip, 50e-9, 70e-9) == pytest.approx(-0.002, rel=1e-6)


def test_resistor_length_from_two_lengths():
    def current(length):
        # a 10 Ohm switch and 15 Ohm a micron, at 1.6 V
        return 1.6 / (10 + 15 * length)
    found = reg.resistor_length((12.0, 24.0), 1.6, (current(12.0), current(24.0)), 6e-3)
    assert found == pytest.approx((1.6 / 6e-3 - 10) / 15, rel=1e-9)
    with pytest.raises(reg.RegError):
        reg.resistor_length((12.0, 24.0), 1.6, (current(24.0), current(12.0)), 6e-3)
    with pytest.raises(reg.RegError):
        reg.resistor_length((24.0, 12.0), 1.6, (current(12.0), current(24.0)), 6e-3)
    with pytest.raises(reg.RegError):
        reg.resistor_length((12.0, 24.0), 1.6, (current(12.0), current(24.0)), 0.6e-3)


def resonance(frequency, peak=60e6, quality=2.0, base=2.0):
    ratio = frequency / peak
    return base * ratio / np.sqrt((1 - ratio ** 2) ** 2 + (ratio / quality) ** 2) * quality


def test_impedance_peak_and_value_at_one_megahertz():
    frequency = np.logspace(3, 10, 20 * 7 + 1)
    magnitude = resonance(frequency)
    peak, where = reg.peak_of(frequency, magnitude)
    assert where == pytest.approx(60e6, rel=0.06)
    assert peak == pytest.approx(2.0 * 2.0 ** 2, rel=0.05)
    rising = 3e-6 * frequency
    assert reg.at_frequency(frequency, rising, 1e6) == pytest.approx(3.0, rel=1e-9)
    assert reg.at_frequency(frequency, rising, 1.3e6) == pytest.approx(3.9, rel=1e-9)


def test_impedance_sweeps_that_cannot_be_read_raise():
    frequency = np.logspace(3, 10, 141)
    with pytest.raises(reg.RegError):
        reg.peak_of(frequency, frequency)
    with pytest.raises(reg.RegError):
        reg.at_frequency(frequency, 1e-6 * frequency, 1e11)
    with pytest.raises(reg.RegError):
        reg.at_frequency(frequency, -frequency, 1e6)
    with pytest.raises(reg.RegError):
        reg.peak_of(frequency, resonance(frequency)[:-1])


# ready flag after a wake

def flag_record(edges, stop=10e-6, points=1001):
    time = np.linspace(0, stop, points)
    flag = np.zeros(points, dtype=bool)
    for at in edges:
        flag[time >= at] = ~flag[time >= at]
    return time, flag


def test_one_rise_after_the_wake_is_no_change():
    time, flag = flag_record([0.2e-6])
    assert reg.flag_changes(time, flag, 0.1e-6) == 0


def test_each_edge_after_the_rise_counts():
    time, flag = flag_record([0.2e-6, 3e-6, 4e-6])
    assert reg.flag_changes(time, flag, 0.1e-6) == 2
    time, flag = flag_record([0.2e-6, 3e-6])
    assert reg.flag_changes(time, flag, 0.1e-6) == 1


def test_a_flag_that_never_rises_counts_once():
    time, flag = flag_record([])
    assert reg.flag_changes(time, flag, 0.1e-6) == 1


def test_edges_before_the_wake_are_not_counted():
    time, flag = flag_record([0.02e-6, 0.05e-6, 0.2e-6])
    assert reg.flag_changes(time, flag, 0.1e-6) == 0


def test_flag_records_that_cannot_be_read_raise():
    time, flag = flag_record([0.2e-6])
    with pytest.raises(reg.RegError):
        reg.flag_changes(time, flag, 0.3e-6)
    with pytest.raises(reg.RegError):
        reg.flag_changes(time, flag.astype(float), 0.1e-6)
    with pytest.raises(reg.RegError):
        reg.flag_changes(time[:-1], flag, 0.1e-6)
    with pytest.raises(reg.RegError):
        reg.flag_changes(time[::-1], flag, 0.1e-6)
    with pytest.raises(reg.RegError):
        reg.flag_changes(time, flag, 20e-6)


# supply sweep of the bench

def bench():
    spec = importlib.util.spec_from_file_location("reg_bench", Path(__file__).parents[1] / "benches" / "reg.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_sweep_reaches_both_ends_and_returns():
    module = bench()
    for vdd in (1.71, 1.80, 1.89):
        points = module.supply_sweep(vdd)
        levels = [level for _, level in points]
        times = [time for time, _ in points]
        assert levels[0] == pytest.approx(vdd) and levels[-1] == pytest.approx(vdd)
        assert min(levels) == pytest.approx(1.71) and max(levels) == pytest.approx(1.89)
        assert all(later >= earlier for earlier, later in zip(times, times[1:]))
        assert times[1] == pytest.approx(module.SWEEP_HOLD)
    # from the low end the first ramp rises, from the high end it falls
    assert module.supply_sweep(1.71)[2][1] == pytest.approx(1.89)
    assert module.supply_sweep(1.89)[2][1] == pytest.approx(1.71)


def test_sweep_temperatures_add_the_far_end():
    module = bench()
    assert module.sweep_temperatures(-40) == [-40, 105]
    assert module.sweep_temperatures(105) == [105, -40]
    assert module.sweep_temperatures(27) == [27]
