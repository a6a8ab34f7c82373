import numpy as np

from kagelo import measure, vco
from kagelo.measure import MeasureError


def value_at(time, signal, instant):
    time, signal = measure.waveform(time, signal)
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:.4g} s lies outside the record")
    return float(np.interp(instant, time, signal))


def first_edge(time, signal, level, after, edge="rise"):
    """Time of the first crossing of level after `after`."""
    times = measure.crossings(time, signal, level, edge)
    times = times[times > after]
    if times.size == 0:
        raise MeasureError(f"no {edge} through {level:.3g} after {after:.4g} s")
    return float(times[0])


def settle_time(time, signal, start, end, tolerance):
    """Delay from start until the signal stays within tolerance of its value at end.

    The signal must also have stopped moving, so its value a tenth of the interval before
    end must lie inside the same band. A signal that never leaves the band settles at once.
    """
    time, signal = measure.waveform(time, signal)
    if not tolerance > 0:
        raise MeasureError("tolerance must be positive")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("settling interval outside the record")
    final = value_at(time, signal, end)
    earlier = value_at(time, signal, end - 0.1 * (end - start))
    if abs(earlier - final) > tolerance:
        raise MeasureError(f"still moving at the end: {earlier:.4g} then {final:.4g}")
    inside = (time >= start) & (time <= end)
    span, values = time[inside], signal[inside]
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= span.size:
        raise MeasureError("outside the band at the end")

    # interpolate the entry into the band
    bound = final + np.sign(values[last] - final) * tolerance
    t0, t1 = span[last], span[last + 1]
    v0, v1 = values[last], values[last + 1]
    entry = t0 + (bound - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return float(entry - start)


def ring_state(time, nodes, level, before, cycles=4):
    """Frequency and mode of the ring over the last whole cycles before `before`.

    nodes are the seven ring nodes p0 to p6. The result is (frequency in Hz, True when each
    node is the inverted copy of the one before, a fourteenth of a period late).
    """
    time = np.asarray(time, dtype=float)
    keep = time <= before
    if np.count_nonzero(keep) < 2:
        raise MeasureError("no samples before the instant")
    cut = [np.asarray(node, dtype=float)[keep] for node in nodes]
    try:
        phases, period = vco.mode_phases(time[keep], cut, level, cycles)
    except vco.VcoError as error:
        raise MeasureError(f"ring: {error}") from error
    return 1.0 / period, vco.fundamental_mode(phases)


def excursion(time, signal, start, end):
    """Lowest and highest value over [start, end], interpolated at the ends."""
    time, signal = measure.waveform(time, signal)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("interval outside the record")
    inside = (time > start) & (time < end)
    values = np.concatenate(([value_at(time, signal, start)], signal[inside],
                             [value_at(time, signal, end)]))
    return float(values.min()), float(values.max())


def lock_voltage(grid, frequencies, target):
    """Control voltage at which one band's tuning curve reaches target, by linear interpolation.

    The curve must rise through the target; a band that misses it has no lock voltage.
    """
    grid = np.asarray(grid, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if grid.ndim != 1 or grid.shape != frequencies.shape or grid.size < 2:
        raise MeasureError("need equal 1-d grid and frequency lists")
    if not (np.all(np.isfinite(grid)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("non-finite point in the tuning curve")
    if np.any(np.diff(grid) <= 0):
        raise MeasureError("the grid must rise")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the frequency must rise with the control voltage")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise MeasureError(f"{target / 1e6:.1f} MHz lies outside the band "
                           f"({frequencies[0] / 1e6:.1f} to {frequencies[-1] / 1e6:.1f} MHz)")
    return float(np.interp(target, frequencies, grid))


def command_time(time, reference, level, cycle):
    """Falling reference edge after the cycle-th rising edge, where the register host acts."""
    if cycle < 1:
        raise MeasureError("cycles count from 1")
    rises = measure.crossings(time, reference, level, "rise")
    if rises.size < cycle:
        raise MeasureError(f"only {rises.size} reference edges, {cycle} wanted")
    return first_edge(time, reference, level, rises[cycle - 1], "fall")


def lock_delay(events, start):
    """Time from start to the first assertion of lock after it, from the logic's event log.

    Lock must be low at start, because a lock left over from before would hide a failed wake.
    """
    before = [event for event in events if event.name == "lock" and event.time <= start]
    if before and before[-1].value != 0:
        raise MeasureError(f"lock is still asserted at {start * 1e6:.3f} us")
    for event in events:
        if event.name == "lock" and event.time > start and event.value == 1:
            return event.time - start
    raise MeasureError(f"lock never asserted after {start * 1e6:.3f} us")


def search_rows(row, grid, preset, seen):
    """Tuning rows for all sixteen bands from one measured row and the bands' frequencies at the preset.

    row is the measured band's curve on grid, and seen maps each band measured at the preset
    voltage to its frequency there. Every band's row is the measured curve scaled to its own
    frequency at the preset. Bands between measured ones take the ratio interpolated on a log
    scale, and bands beyond them the ratio of the nearest measured band.
    """
    grid = np.asarray(grid, dtype=float)
    row = np.asarray(row, dtype=float)
    if grid.ndim != 1 or grid.shape != row.shape or grid.size < 2:
        raise MeasureError("need equal 1-d grid and row")
    if not (np.all(np.isfinite(row)) and np.all(row > 0)) or np.any(np.diff(grid) <= 0):
        raise MeasureError("the row must be positive and the grid rising")
    if not grid[0] <= preset <= grid[-1]:
        raise MeasureError("the preset voltage lies outside the grid")
    if not seen or any(not 0 <= band < 16 for band in seen):
        raise MeasureError("need measured bands from 0 to 15")
    bands = np.array(sorted(seen))
    values = np.array([seen[band] for band in bands], dtype=float)
    if not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise MeasureError("every measured frequency must be positive")
    if np.any(np.diff(values) <= 0):
        raise MeasureError("the measured bands must rise with the code")
    reference = np.interp(preset, grid, row)
    ratios = np.exp(np.interp(np.arange(16), bands, np.log(values / reference)))
    return [list(row * ratio) for ratio in ratios]


def time_constant(time, signal, start, end, least):
    """Time constant of a settling signal, from its error falling from a half to a tenth.

    The error is taken against the value at end, and the step from start must be at least
    `least`, so that a signal already at its final value gives no reading.
    """
    time, signal = measure.waveform(time, signal)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("interval outside the record")
    final = value_at(time, signal, end)
    step = abs(value_at(time, signal, start) - final)
    if step < least:
        raise MeasureError(f"a step of {step * 1e3:.1f} mV is too small to read a time constant")
    inside = (time >= start) & (time <= end)
    span, error = time[inside], np.abs(signal[inside] - final)

    def last_above(share):
        index = np.nonzero(error > share * step)[0]
        if index.size == 0 or index[-1] + 1 >= span.size:
            raise MeasureError("the error does not fall through the interval")
        k = index[-1]
        e0, e1 = error[k], error[k + 1]
        return span[k] + (e0 - share * step) * (span[k + 1] - span[k]) / (e0 - e1)

    half, tenth = last_above(0.5), last_above(0.1)
    if not tenth > half:
        raise MeasureError("the error does not settle like a single time constant")
    return float((tenth - half) / np.log(5.0))
