import numpy as np
from scipy.optimize import least_squares

from kagelo import measure


class RegError(ValueError):
    pass


def _wave(time, values):
    try:
        return measure.waveform(time, values)
    except measure.MeasureError as error:
        raise RegError(str(error)) from error


def _inside(time, first, last):
    if not last > first:
        raise RegError(f"empty window {first:g}..{last:g} s")
    if first < time[0] or last > time[-1]:
        raise RegError(f"window {first:g}..{last:g} s lies outside the record {time[0]:g}..{time[-1]:g} s")


def value_at(time, values, at):
    """values at the time at, interpolated between samples."""
    time, values = _wave(time, values)
    if not time[0] <= at <= time[-1]:
        raise RegError(f"{at:g} s lies outside the record {time[0]:g}..{time[-1]:g} s")
    return float(np.interp(at, time, values))


def integral(time, values, first, last):
    """Integral of values over [first, last] by the trapezoid rule."""
    time, values = _wave(time, values)
    _inside(time, first, last)
    grid = np.concatenate(([first], time[(time > first) & (time < last)], [last]))
    samples = np.interp(grid, time, values)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2))


def mean_between(time, values, first, last):
    """Time average of values over [first, last]."""
    return integral(time, values, first, last) / (last - first)


def excursion(time, values, first, last, level):
    """The sample of values - level with the largest magnitude in [first, last], with its sign."""
    time, values = _wave(time, values)
    _inside(time, first, last)
    window = (time >= first) & (time <= last)
    if window.sum() < 2:
        raise RegError(f"fewer than two samples in {first:g}..{last:g} s")
    deviation = values[window] - level
    return float(deviation[np.argmax(np.abs(deviation))])


def settle_time(time, values, start, stop, final, band):
    """Time after start until values stay within band of final up to stop.

    The crossing into the band is interpolated between the last sample outside it and the next.
    Values still outside the band at stop never settled, and that raises.
    """
    time, values = _wave(time, values)
    _inside(time, start, stop)
    if not band > 0:
        raise RegError("the band must be positive")
    window = np.nonzero((time >= start) & (time <= stop))[0]
    if window.size < 2:
        raise RegError(f"fewer than two samples in {start:g}..{stop:g} s")
    error = np.abs(values[window] - final)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == window.size - 1:
        raise RegError(f"still {error[-1] * 1e3:.3f} mV from the final value at {stop:g} s")
    before, after = window[last], window[last + 1]
    share = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[before] + share * (time[after] - time[before]) - start)


def step_response(time, values, start, stop, quiet, band):
    """Level before, final level, signed largest excursion from the level before, and settling time.

    The levels are the means over the quiet time before start and before stop, and the settling
    time runs from start until values stay within band of the final level.
    """
    before = mean_between(time, values, start - quiet, start)
    final = mean_between(time, values, stop - quiet, stop)
    peak = excursion(time, values, start, stop, before)
    settle = settle_time(time, values, start, stop - quiet, final, band)
    return {"before": before, "final": final, "excursion": peak, "settle": settle}


def swings(time, values, first, last, level):
    """The largest deviation from level of each run of one sign in [first, last], in order."""
    time, values = _wave(time, values)
    _inside(time, first, last)
    deviation = values[(time >= first) & (time <= last)] - level
    if not np.any(deviation):
        return []

    # a sample exactly on the level joins the run before it, or the first run
    signs = np.sign(deviation)
    for index in np.nonzero(signs == 0)[0]:
        signs[index] = signs[index - 1] if index > 0 else signs[np.nonzero(signs)[0][0]]

    found = []
    start = 0
    for index in range(1, deviation.size + 1):
        if index == deviation.size or signs[index] != signs[start]:
            piece = deviation[start:index]
            found.append(float(piece[np.argmax(np.abs(piece))]))
            start = index
    return found


def decay(found, floor):
    """Largest ratio of a swing to the one before it, from the largest swing on, over the swings above floor.

    Swings before the largest are the level before the step, not its ringing. Swings that fall
    under the floor are solver noise and end the count. Fewer than two swings above it is a
    response with no ringing to judge, and reads zero.
    """
    if not floor > 0:
        raise RegError("the floor must be positive")
    if not all(np.isfinite(found)):
        raise RegError("non-finite swing")
    if not found:
        return 0.0
    sizes = []
    for value in found[int(np.argmax(np.abs(found))):]:
        if abs(value) < floor:
            break
        sizes.append(abs(value))
    if len(sizes) < 2:
        return 0.0
    return max(later / earlier for earlier, later in zip(sizes, sizes[1:]))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values:
        raise RegError("nothing to pick a worst from")
    if not all(np.isfinite(values)):
        raise RegError("non-finite value")
    return max(values, key=abs)


def fit_exponential(time, values, first, last):
    """(tau, final, amplitude) of values = final + amplitude * exp(-(t - first) / tau) over [first, last].

    A fit whose residual is above 2 % of the amplitude, or whose time constant is over five times
    the record, raises.
    """
    time, values = _wave(time, values)
    _inside(time, first, last)
    window = (time >= first) & (time <= last)
    if window.sum() < 10:
        raise RegError("fewer than ten samples to fit")
    t = time[window] - first
    y = values[window]

    # means over thirds of the record fall by the same ratio for an exponential
    span = last - first
    third = span / 3
    means = [mean_between(time, values, first + k * third, first + (k + 1) * third) for k in range(3)]
    early, middle = means[0] - means[1], means[1] - means[2]
    if early == 0 or not 0 < middle / early < 1:
        raise RegError("the record does not decay like an exponential")
    ratio = middle / early
    guess = third / np.log(1 / ratio)
    share = guess / third * (1 - ratio)
    amplitude = early / (share * (1 - ratio))
    final = means[2] - amplitude * ratio ** 2 * share

    def residual(p):
        return p[1] + p[2] * np.exp(-t / p[0]) - y

    found = least_squares(residual, [guess, final, amplitude], x_scale=[guess, abs(amplitude), abs(amplitude)])
    tau, final, amplitude = (float(v) for v in found.x)
    if not found.success or not tau > 0:
        raise RegError("the exponential fit failed")
    if tau > 5 * span:
        raise RegError(f"time constant {tau:g} s is over five times the record of {span:g} s")
    spread = float(np.sqrt(np.mean(residual(found.x) ** 2)))
    if spread > 0.02 * abs(amplitude):
        raise RegError(f"residual {spread:g} is over 2 % of the amplitude {amplitude:g}")
    return tau, final, amplitude


def resistor_length(lengths, volts, currents, target):
    """Length of the load's resistor that draws target at volts, from two lengths and their currents.

    The load's resistance, switch included, is taken as linear in the resistor's length.
    """
    (short, long), (first, second) = lengths, currents
    if not (long > short > 0 and volts > 0 and target > 0):
        raise RegError("lengths, voltage and target must be positive, the second length the longer")
    if not (first > second > 0):
        raise RegError(f"currents {first:g} and {second:g} A do not fall with the length")
    low, high = volts / first, volts / second
    length = short + (volts / target - low) * (long - short) / (high - low)
    if not 0.5 * short <= length <= 2 * long:
        raise RegError(f"length {length:g} um lies far outside the calibrated {short:g}..{long:g} um")
    return float(length)


def peak_of(frequency, magnitude):
    """(largest magnitude, its frequency) of a sweep."""
    frequency, magnitude = _wave(frequency, magnitude)
    index = int(np.argmax(magnitude))
    if index in (0, magnitude.size - 1):
        raise RegError("the peak lies at an end of the sweep")
    return float(magnitude[index]), float(frequency[index])


def at_frequency(frequency, magnitude, at):
    """magnitude at the frequency at, interpolated on logarithmic axes."""
    frequency, magnitude = _wave(frequency, magnitude)
    if np.any(frequency <= 0) or np.any(magnitude <= 0):
        raise RegError("a sweep must be positive to read on logarithmic axes")
    if not frequency[0] <= at <= frequency[-1]:
        raise RegError(f"{at:g} Hz lies outside the sweep")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(magnitude))))


def flag_changes(time, flag, after):
    """Changes of a logic flag from time after on, beyond the one rise that a wake expects.

    The flag must be low at after. A flag that never rises counts as one change, so a rise that
    is missed fails as a toggle does.
    """
    time = np.asarray(time, dtype=float)
    flag = np.asarray(flag)
    if time.ndim != 1 or flag.shape != time.shape or time.size < 2:
        raise RegError("time and flag must be one-dimensional records of one length")
    if flag.dtype != bool:
        raise RegError("the flag must be a record of booleans")
    if not np.all(np.diff(time) > 0):
        raise RegError("time must rise")
    if not time[0] <= after < time[-1]:
        raise RegError(f"{after:g} s lies outside the record {time[0]:g}..{time[-1]:g} s")
    window = flag[time >= after]
    if window[0]:
        raise RegError(f"the flag is already high at {after:g} s")
    edges = int(np.count_nonzero(np.diff(window.astype(int))))
    return abs(edges - 1)
