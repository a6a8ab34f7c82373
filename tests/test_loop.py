import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kagelo import loop, spice
from kagelo.measure import MeasureError

spec = importlib.util.spec_from_file_location("loop_bench", Path(__file__).parents[1] / "benches" / "loop.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PERIOD = 1.25e-9
REF = 16 * PERIOD


def modulated(amplitude, harmonic=1, cycles=16, phase=0.3):
    index = np.arange(cycles * 16 + 1)
    return 5e-9 + index * PERIOD + amplitude * np.sin(2 * np.pi * harmonic * index / 16 + phase)


def test_spur_known_answer():
    # 1 ps at the reference rate on 1.25 ns: beta = 5.03 mrad, sideband 20 log10(beta / 2)
    assert loop.spur_dbc(modulated(1e-12), 16) == pytest.approx(-51.99, abs=0.05)
    assert loop.spur_dbc(modulated(2e-12), 16) == pytest.approx(-45.97, abs=0.05)


def test_spur_ignores_other_rates_and_drift():
    edges = modulated(1e-12, harmonic=2) + np.arange(257) * 1e-15
    assert loop.spur_dbc(edges, 16) < -100


def test_spur_rejects_short_input():
    with pytest.raises(MeasureError):
        loop.spur_dbc(np.arange(20) * PERIOD, 16)
    with pytest.raises(MeasureError):
        loop.spur_dbc(np.zeros(64), 16)


def test_counts_and_lock():
    ref = 1e-9 + np.arange(17) * REF
    out = np.arange(-2, 16 * 17 + 2) * PERIOD + 1e-9
    counts = loop.cycle_counts(ref, out)
    assert counts.tolist() == [16] * 16
    # one dropped edge shows as 15 in its cycle
    counts = loop.cycle_counts(ref, np.delete(out, 100))
    assert sorted(counts.tolist()) == [15] + [16] * 15


def test_phase_error_sign_and_window():
    ref = np.arange(17) * REF + 10e-9
    late = ref + 60e-12
    early = ref - 140e-12
    assert np.allclose(loop.phase_errors(ref, late), 60e-12)
    assert np.allclose(loop.phase_errors(ref, early), -140e-12)
    counts = np.full(16, 16)
    assert loop.locked(counts, loop.phase_errors(ref, late), 16, 100e-12) == 1
    assert loop.locked(counts, loop.phase_errors(ref, early), 16, 100e-12) == 0
    assert loop.locked(np.r_[counts[:-1], 17], np.zeros(16), 16, 100e-12) == 0


def test_phase_error_needs_divided_edges():
    ref = np.arange(17) * REF
    with pytest.raises(MeasureError):
        loop.phase_errors(ref, ref[:3] + 9e-9)
    with pytest.raises(MeasureError):
        loop.phase_errors(ref, [1e-9])


def test_power_known_answer():
    time = np.linspace(0, 40e-9, 4001)
    current = 2e-3 + 1e-3 * np.sign(np.sin(2 * np.pi * time / 20e-9))
    assert loop.average_power(time, current, 1.8, 0, 40e-9) == pytest.approx(3.6e-3, rel=1e-3)
    assert loop.average_power(time, current, 1.8, 0, 10e-9) == pytest.approx(5.4e-3, rel=1e-2)
    assert loop.average_power(time, current, 1.8, 10e-9, 20e-9) == pytest.approx(1.8e-3, rel=1e-2)


def test_power_rejects_bad_input():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(MeasureError):
        loop.average_power(time, -np.ones_like(time) * 1e-3, 1.8, 0, 40e-9)
    with pytest.raises(MeasureError):
        loop.average_power(time, np.ones_like(time), 1.8, 0, 50e-9)
    with pytest.raises(MeasureError):
        loop.average_power(time, np.ones(3), 1.8, 0, 10e-9)


def test_last_cycles():
    ref = np.arange(30) * REF
    assert loop.last_cycles(ref, 16).size == 17
    assert loop.last_cycles(ref, 16)[0] == pytest.approx(13 * REF)
    with pytest.raises(MeasureError):
        loop.last_cycles(ref[:10], 16)


def read_case():
    rows = {}
    for line in (Path(__file__).parent / "cases" / "loop_model_edges.txt").read_text().splitlines():
        if line and not line.startswith("#"):
            name, *numbers = line.split()
            rows[name] = np.array([float(x) for x in numbers])
    return rows["ref"], rows["div_clk"], rows["clk_out"]


def test_model_run_locks():
    ref, div, out = read_case()
    counts = loop.cycle_counts(ref, out)
    errors = loop.phase_errors(ref, div)
    assert loop.locked(counts, errors, 16, 100e-12) == 1
    assert np.max(np.abs(errors)) < 30e-12
    inside = out[(out >= ref[0]) & (out < ref[-1])]
    assert inside.size == 256
    assert -90 < loop.spur_dbc(inside, 16) < -60


def test_model_run_faults_unlock():
    ref, div, out = read_case()
    assert loop.locked(loop.cycle_counts(ref, out), loop.phase_errors(ref, div + 120e-12), 16, 100e-12) == 0
    assert loop.locked(loop.cycle_counts(ref, out), loop.phase_errors(ref, div - 120e-12), 16, 100e-12) == 0
    dropped = np.delete(out, 40)
    assert loop.locked(loop.cycle_counts(ref, dropped), loop.phase_errors(ref, div), 16, 100e-12) == 0


def test_samples_before_edges():
    time = np.linspace(0, 100e-9, 1001)
    ramp = 0.5 + 1e6 * time
    ref = np.array([20e-9, 40e-9, 60e-9])
    assert np.allclose(loop.samples_before(time, ramp, ref, 200e-12), [0.5198, 0.5398, 0.5598])
    with pytest.raises(MeasureError):
        loop.samples_before(time, ramp, np.array([0.1e-9, 20e-9]), 200e-12)
    with pytest.raises(MeasureError):
        loop.samples_before(time, ramp[:-1], ref, 200e-12)


def test_samples_over_a_span_cancel_the_ripple():
    # 1 mV of ring ripple at 800 MHz on a slow ramp, read over one ring period
    time = np.linspace(0, 100e-9, 40001)
    wave = 0.5 + 1e6 * time + 1e-3 * np.sin(2 * np.pi * 800e6 * time + 0.3)
    ref = np.array([20e-9, 40e-9, 60e-9])
    means = loop.samples_before(time, wave, ref, 200e-12, span=1.25e-9)
    assert np.allclose(means, 0.5 + 1e6 * (ref - 200e-12 - 0.625e-9), atol=2e-6)
    with pytest.raises(MeasureError):
        loop.samples_before(time, wave, np.array([1e-9, 20e-9]), 200e-12, span=1.25e-9)


def test_agreement_known_answer():
    transistor = np.array([0.80, 0.801, 0.803, 0.804, 0.804])
    # largest difference 0.4 mV against a 4 mV excursion, placed last and then first
    late = np.array([0.80, 0.801, 0.803, 0.804, 0.8044])
    early = np.array([0.80, 0.8014, 0.803, 0.804, 0.804])
    assert loop.agreement_pct(transistor, late) == pytest.approx(10.0)
    assert loop.agreement_pct(transistor, early) == pytest.approx(10.0)
    # an offset at the start is not a difference in the response
    assert loop.agreement_pct(transistor, transistor + 0.002) == pytest.approx(0.0, abs=1e-9)
    # a response of twice the size reads 100 %
    assert loop.agreement_pct(transistor, 0.8 + 2 * (transistor - 0.8)) == pytest.approx(100.0)


def test_agreement_rejects_bad_input():
    with pytest.raises(MeasureError):
        loop.agreement_pct([0.8, 0.8, 0.8], [0.8, 0.81, 0.82])
    with pytest.raises(MeasureError):
        loop.agreement_pct([0.8, 0.81, 0.82], [0.8, 0.81])
    with pytest.raises(MeasureError):
        loop.agreement_pct([0.8, np.nan, 0.82], [0.8, 0.81, 0.82])


def test_settle_time():
    ref = 10e-9 + np.arange(8) * REF
    errors = np.array([2000, 900, -300, 120, 80, -60, 20, 10]) * 1e-12
    assert loop.settle_time(ref, errors, 100e-12) == pytest.approx(4 * REF)
    assert loop.settle_time(ref, errors / 100, 100e-12) == 0.0
    with pytest.raises(MeasureError):
        loop.settle_time(ref, errors[::-1], 100e-12)
    with pytest.raises(MeasureError):
        loop.settle_time(ref, errors[:-1], 100e-12)


def test_correction_sign():
    late = np.array([100, 70, 40, 20, 5, -10]) * 1e-12
    rising = 0.80 + np.arange(6) * 1e-4
    assert loop.correction(late, rising, -20e-12, 1) == (True, True)
    assert loop.correction(late, rising[::-1], -20e-12, 1) == (True, False)
    assert loop.correction(late, rising, -20e-12, -1) == (True, False)
    assert loop.correction(late[::-1], rising, -20e-12, 1) == (False, True)
    early = -late
    assert loop.correction(early, rising[::-1], 20e-12, 1) == (True, True)
    with pytest.raises(MeasureError):
        loop.correction(late[:2], rising[:2], 0.0, 1)
    with pytest.raises(MeasureError):
        loop.correction(late, rising, 100e-12, 1)


def test_correction_reads_vcn_at_its_peak():
    late = np.array([100, 70, 40, 10, -10, -25]) * 1e-12
    # vcn rises, comes back and ends just below its start, as a damped phase step does
    returning = 0.80 + np.array([0.0, 1.1, 1.3, 0.8, 0.1, -0.06]) * 1e-3
    assert loop.correction(late, returning, -20e-12, 1) == (True, True)
    assert loop.correction(late, 1.6 - returning, -20e-12, 1) == (True, False)


def test_reference_start():
    ref = 3e-9 + 150e-12 + np.arange(2) * 20e-9
    delay, first = loop.reference_start(ref, 3e-9, 20e-9, 31.0e-9, 100e-12, 2e-9)
    assert delay == pytest.approx(10.75e-9)
    assert first == pytest.approx(30.9e-9)
    # a lead of 2 ns moves the source 1.9 ns earlier
    delay, first = loop.reference_start(ref, 3e-9, 20e-9, 31.0e-9, 2e-9, 2e-9)
    assert delay == pytest.approx(8.85e-9)
    # the source may start no earlier than 12 ns, which still leaves the edge at 30.9 ns
    assert loop.reference_start(ref, 3e-9, 20e-9, 31.0e-9, 100e-12, 12e-9)[0] == pytest.approx(30.75e-9)
    with pytest.raises(MeasureError):
        loop.reference_start(ref, 3e-9, 20e-9, 31.0e-9, 100e-12, 31e-9)


def pulses(time, starts, widths):
    wave = np.zeros_like(time)
    for start, width in zip(starts, widths):
        wave[(time >= start) & (time < start + width)] = 1.8
    return wave


def test_detector_delays_known_answer():
    time = np.arange(0, 80e-9, 1e-12)
    ref = 10e-9 + np.arange(3) * 20e-9
    for lag in (100e-12, -60e-12):
        div = ref + lag
        # 150 ps from each input to its output, both cleared 220 ps after the later one rises
        later = np.maximum(ref, div) + 150e-12
        up = pulses(time, ref + 150e-12, later + 220e-12 - (ref + 150e-12))
        dn = pulses(time, div + 150e-12, later + 220e-12 - (div + 150e-12))
        delay, reset = loop.detector_delays(time, up, dn, ref, div, 0.9)
        assert delay == pytest.approx(150e-12, abs=2e-12)
        assert reset == pytest.approx(220e-12, abs=2e-12)


def test_detector_delays_need_pulses():
    time = np.arange(0, 80e-9, 1e-12)
    ref = 10e-9 + np.arange(3) * 20e-9
    with pytest.raises(MeasureError):
        loop.detector_delays(time, np.zeros_like(time), np.zeros_like(time), ref, ref + 1e-10, 0.9)


def read_agreement():
    blocks, name = {}, None
    for line in (Path(__file__).parent / "cases" / "loop_agree_shift.txt").read_text().splitlines():
        if not line or line.startswith("#"):
            continue
        if line[0].isalpha():
            name = line.strip()
            blocks[name] = []
        else:
            blocks[name].append([float(x) for x in line.split()])
    return {key: np.array(rows) for key, rows in blocks.items()}


@pytest.mark.parametrize("transistor, model", [(1, 3), (2, 4)], ids=["phase error", "vcn"])
def test_agreement_ignores_the_ring_start(transistor, model):
    # the same bench with the ring started half a ring period later
    runs = read_agreement()
    planned = loop.agreement_pct(runs["planned"][:, transistor], runs["planned"][:, model])
    shifted = loop.agreement_pct(runs["shifted"][:, transistor], runs["shifted"][:, model])
    assert abs(planned - shifted) <= 5.0
    assert runs["planned"].shape == runs["shifted"].shape == (11, 5)


def test_cpu_into_adds_child_time():
    seconds = {"ring": 1.0}
    with spice.cpu_into(seconds, "ring"):
        subprocess.run([sys.executable, "-c", "sum(range(3000000))"], check=True)
    with spice.cpu_into(seconds, "model"):
        pass
    assert seconds["ring"] > 1.0
    assert seconds["model"] == pytest.approx(0.0, abs=1e-3)


def stepped_edges(shift, at_edge, edges=600):
    """Edges at 800 MHz from 10 ns, and the same edges with `shift` added from edge at_edge on."""
    still = 10e-9 + PERIOD * np.arange(edges)
    moved = still.copy()
    moved[at_edge:] += shift[:edges - at_edge]
    return still, moved, still[at_edge] - PERIOD / 2


def hump(size, rise, count):
    x = np.arange(count) / rise
    return size * x * np.exp(1 - x)


def test_supply_shift_known_answer():
    shift = hump(25e-12, 120, 500) + 3e-12
    still, moved, at = stepped_edges(shift, 100)
    found = bench.supply_shift(still, moved, at)
    assert found.peak == pytest.approx(28e-12, rel=1e-6)
    assert found.peak_time == pytest.approx(120 * PERIOD + PERIOD / 2)
    assert found.end == pytest.approx(np.mean(shift[-16:]), rel=1e-9)
    assert found.time.size == found.shift.size == 500
    # the stepped run may end an edge early
    assert bench.supply_shift(still, moved[:-1], at).peak == pytest.approx(28e-12, rel=1e-6)


@pytest.mark.parametrize("low, high", [(-30e-12, 20e-12), (-20e-12, 30e-12)])
def test_supply_shift_keeps_the_larger_side_and_its_sign(low, high):
    shift = np.zeros(500)
    shift[60], shift[150] = low, high
    still, moved, at = stepped_edges(shift, 100)
    found = bench.supply_shift(still, moved, at)
    assert found.peak == pytest.approx(low if abs(low) > abs(high) else high, rel=1e-9)
    assert found.peak_time == pytest.approx((60 if abs(low) > abs(high) else 150) * PERIOD + PERIOD / 2)


def test_supply_shift_fails_a_peak_in_the_last_quarter():
    shift = hump(25e-12, 420, 500)
    still, moved, at = stepped_edges(shift, 100)
    with pytest.raises(bench.BenchError, match="too short"):
        bench.supply_shift(still, moved, at)


def test_supply_shift_fails_runs_that_differ_before_the_step():
    still, moved, at = stepped_edges(hump(25e-12, 120, 500), 100)
    moved[:100] += 1e-13
    with pytest.raises(bench.BenchError, match="before the step"):
        bench.supply_shift(still, moved, at)


def test_supply_shift_rejects_bad_input():
    still, moved, at = stepped_edges(hump(25e-12, 120, 500), 100)
    with pytest.raises(bench.BenchError):
        bench.supply_shift(still, moved, still[0] - 1e-9)
    with pytest.raises(bench.BenchError):
        bench.supply_shift(still, moved[:110], at)
    with pytest.raises(bench.BenchError):
        bench.supply_shift(still, np.where(np.arange(600) == 300, np.nan, moved), at)
    with pytest.raises(bench.BenchError):
        bench.supply_shift(still, moved[::-1], at)
    with pytest.raises(bench.BenchError):
        bench.supply_shift(still, ["edge"] * 600, at)


def test_window_flags_read_each_cycle_before_the_next_edge():
    refs = 10e-9 + np.arange(6) * REF
    time = np.linspace(0, refs[-1] + 1e-9, 20001)
    # low through the third cycle, high again from 1.5 ns after the fourth edge
    lockwin = np.where((time > refs[2] + 1.5e-9) & (time < refs[3] + 1.5e-9), 0.0, 1.8)
    assert bench.window_flags(time, lockwin, refs, 0.9).tolist() == [True, True, False, True, True]
    with pytest.raises(bench.BenchError):
        bench.window_flags(time, lockwin, refs[:1], 0.9)
    with pytest.raises(MeasureError):
        bench.window_flags(time[:10], lockwin[:10], refs, 0.9)


def ring_wave(frequency, vcn, span=60e-9, step=5e-12):
    time = np.arange(0, span, step)
    clock = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * time)
    return time, clock, vcn + 1e-3 * np.sin(2 * np.pi * 8 * frequency * time)


@pytest.mark.parametrize("frequency", [800.1e6, 799.7e6])
def test_ring_reading_known_answer(frequency):
    time, clock, vcn = ring_wave(frequency, 0.898)
    found, mean = loop.ring_reading(time, clock, vcn, 0.9, 10e-9, 50e-9)
    assert found == pytest.approx(frequency, rel=2e-6)
    assert mean == pytest.approx(0.898, abs=2e-5)


def test_ring_reading_refuses_a_short_or_outside_window():
    time, clock, vcn = ring_wave(800e6, 0.898)
    with pytest.raises(MeasureError):
        loop.ring_reading(time, clock, vcn, 0.9, 10e-9, 13e-9)
    with pytest.raises(MeasureError):
        loop.ring_reading(time, clock, vcn, 0.9, 10e-9, 70e-9)
    with pytest.raises(MeasureError):
        loop.ring_reading(time, clock, vcn[:-1], 0.9, 10e-9, 50e-9)


def pwl_edges(text):
    values = [float(word) for word in text.replace("pwl(", " ").replace(")", " ").replace("+", " ")
              .replace("{vdd}", "1").split()]
    points = np.array(values).reshape(-1, 2)
    return points[1::4, 0]


def test_reference_source_moves_the_edges_after_the_time():
    plain = bench.reference_source(3e-9, 100e-9)
    assert plain.startswith("pulse(0 {vdd} 3.000000000e-09")
    edges = pwl_edges(bench.reference_source(3e-9, 100e-9, (50e-9, 100e-12)))
    assert edges.size == 5
    assert np.allclose(np.diff(edges), [20e-9, 20e-9, 20.1e-9, 20e-9])
    assert edges[0] == pytest.approx(3e-9)


def test_half_takes_its_edges_and_waves():
    time = np.arange(0, 100e-9, 10e-12)
    refs = 5e-9 + 20e-9 * np.arange(5)
    run = bench.Closed({"time": time, "vcn": np.ones_like(time)}, refs, refs + 10e-12,
                       np.arange(0, 100e-9, 1.25e-9), refs[0], 100e-9)
    part = bench.half(run, 1, 3)
    assert np.allclose(part.refs, refs[1:4])
    assert part.wave["time"][-1] <= refs[3] + bench.REF_PERIOD / 8
    assert part.divided[-1] == pytest.approx(refs[3] + 10e-12)
    assert part.first == refs[1]
