import numpy as np

from kagelo import measure

# edge times are read between these fractions of the swing
LOW_MARK = 0.2
HIGH_MARK = 0.8


class ClockError(ValueError):
    pass


def _cycle_starts(time, signal, level, after):
    try:
        rises = measure.crossings(time, signal, level, "rise")
    except measure.MeasureError as error:
        raise ClockError(str(error)) from error
    rises = rises[rises >= after]
    if rises.size < 2:
        raise ClockError(f"{rises.size} rising edges after {after * 1e9:.3f} ns, 2 wanted")
    return rises


def levels(time, signal, level, after=0.0):
    """Low and high level, the means of each whole cycle's minimum and maximum after `after`."""
    time, signal = measure.waveform(time, signal)
    rises = _cycle_starts(time, signal, level, after)
    lows, highs = [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = signal[(time >= start) & (time < stop)]
        lows.append(np.min(inside))
        highs.append(np.max(inside))
    return float(np.mean(lows)), float(np.mean(highs))


def edge_times(time, signal, level, after=0.0):
    """Mean 20 to 80 % rise and fall times of the whole cycles after `after`, on the levels() swing."""
    time, signal = measure.waveform(time, signal)
    low, high = levels(time, signal, level, after)
    if high - low <= 0:
        raise ClockError("no swing")
    marks = {mark: low + mark * (high - low) for mark in (LOW_MARK, HIGH_MARK)}
    crossed = {}
    for mark, value in marks.items():
        for edge in ("rise", "fall"):
            found = measure.crossings(time, signal, value, edge)
            crossed[mark, edge] = found[found >= after]

    def spans(edge, first, second):
        found = []
        for start in crossed[first, edge]:
            later = crossed[second, edge][crossed[second, edge] > start]
            if later.size:
                found.append(later[0] - start)
        if not found:
            raise ClockError(f"no whole {edge} edge after {after * 1e9:.3f} ns")
        return float(np.mean(found))

    return spans("rise", LOW_MARK, HIGH_MARK), spans("fall", HIGH_MARK, LOW_MARK)


def duty(time, signal, level, period, after=0.0, cycles=8, tolerance=0.02):
    """High time over period in percent, averaged over the first `cycles` whole cycles after `after`.

    Every one of those cycles must hold one falling edge and last within `tolerance` of `period`, so an
    output at another frequency, or one that misses an edge, fails instead of reading a duty.
    """
    time, signal = measure.waveform(time, signal)
    rises = _cycle_starts(time, signal, level, after)
    if rises.size < cycles + 1:
        raise ClockError(f"only {rises.size - 1} whole cycles after {after * 1e9:.3f} ns, {cycles} wanted")
    falls = measure.crossings(time, signal, level, "fall")
    high = []
    for start, stop in zip(rises[:cycles], rises[1:cycles + 1]):
        if abs(stop - start - period) > tolerance * period:
            raise ClockError(f"cycle at {start * 1e9:.3f} ns lasts {(stop - start) * 1e12:.1f} ps, "
                             f"{period * 1e12:.1f} ps wanted")
        fall = falls[(falls > start) & (falls < stop)]
        if fall.size != 1:
            raise ClockError(f"{fall.size} falling edges in the cycle at {start * 1e9:.3f} ns")
        high.append((fall[0] - start) / (stop - start))
    return 100.0 * float(np.mean(high))


def rise_phase(time, signal, level, reference, reference_level, period, expected, after=0.0):
    """Mean delay of the signal's rising edges after the reference's, in periods, within half a period of
    `expected`.

    Each signal is read at its own level. Every reference cycle after `after` whose window lies in the
    record must hold one rising edge of the signal.
    """
    time, signal = measure.waveform(time, signal)
    rises = _cycle_starts(time, signal, level, after)
    starts = _cycle_starts(time, reference, reference_level, after)
    delays = []
    for start in starts:
        window = start + (expected - 0.5) * period, start + (expected + 0.5) * period
        if window[0] < after or window[1] > time[-1]:
            continue
        inside = rises[(rises >= window[0]) & (rises < window[1])]
        if inside.size != 1:
            raise ClockError(f"{inside.size} rising edges near {expected:.3f} periods after the reference's "
                             f"at {start * 1e9:.3f} ns")
        delays.append(inside[0] - start)
    if not delays:
        raise ClockError("no reference cycle to read a phase in")
    return float(np.mean(delays)) / period


def pulse(rise_at, high_time, period, rise, fall, low, high):
    """Arguments of an ngspice pulse source whose edges cross mid-swing at rise_at and high_time later,
    once a period, with 20 to 80 % times rise and fall.

    The ramps are linear, so each one lasts its 20 to 80 % time over 0.6. The first rising edge is put
    into the first period that holds its whole ramp.
    """
    if min(period, rise, fall, high - low) <= 0:
        raise ClockError("period, edges and swing must be positive")
    span = HIGH_MARK - LOW_MARK
    rise_ramp, fall_ramp = rise / span, fall / span
    flat = high_time - rise_ramp / 2 - fall_ramp / 2
    gap = period - high_time - rise_ramp / 2 - fall_ramp / 2
    if flat <= 0 or gap <= 0:
        raise ClockError(f"ramps of {rise_ramp * 1e12:.1f} and {fall_ramp * 1e12:.1f} ps don't fit "
                         f"{high_time * 1e12:.1f} ps high in {period * 1e12:.1f} ps")
    delay = (rise_at - rise_ramp / 2) % period
    return {"low": low, "high": high, "delay": delay, "rise": rise_ramp, "fall": fall_ramp,
            "width": flat, "period": period}


def pulse_text(found):
    """ngspice's pulse() of the pulse() arguments."""
    return ("pulse({low:.4f} {high:.4f} {delay:.4e} {rise:.4e} {fall:.4e} {width:.4e} {period:.4e})"
            .format(**found))
