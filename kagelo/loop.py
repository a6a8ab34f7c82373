import numpy as np

from kagelo.measure import MeasureError, crossings


def _edges(values, name, least=2):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise MeasureError(f"{name}: at least {least} edge times wanted")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name}: edge times must be finite and rising")
    return values


def edges(time, signal, level):
    """Rising-edge times of a waveform."""
    return crossings(time, signal, level, "rise")


def last_cycles(ref_edges, cycles):
    """The last `cycles` + 1 reference edges, bounding `cycles` whole reference cycles."""
    ref_edges = _edges(ref_edges, "reference")
    if ref_edges.size < cycles + 1:
        raise MeasureError(f"only {ref_edges.size - 1} reference cycles, {cycles} wanted")
    return ref_edges[-cycles - 1:]


def cycle_counts(ref_edges, out_edges):
    """Output cycles held by each reference cycle.

    The windows are moved from the reference edges to half an output period before the first
    output edge, so that an output edge lying on a reference edge can't flip a count between
    N - 1 and N + 1 while the loop is locked.
    """
    ref_edges = _edges(ref_edges, "reference")
    out_edges = _edges(out_edges, "output", 3)
    if out_edges[0] > ref_edges[0] or out_edges[-1] < ref_edges[-1]:
        raise MeasureError("output edges do not cover the reference cycles")
    first = out_edges[out_edges >= ref_edges[0]][0]
    period = np.median(np.diff(out_edges))
    bounds = ref_edges + (first - ref_edges[0]) - period / 2
    counts = np.histogram(out_edges, bins=bounds)[0]
    return counts


def phase_errors(ref_edges, div_edges):
    """Divided edge minus its nearest reference edge, for each reference edge (positive: late)."""
    ref_edges = _edges(ref_edges, "reference")
    div_edges = _edges(div_edges, "divided clock")
    index = np.clip(np.searchsorted(div_edges, ref_edges), 1, div_edges.size - 1)
    before = div_edges[index - 1]
    after = div_edges[index]
    nearest = np.where(np.abs(after - ref_edges) < np.abs(ref_edges - before), after, before)
    period = np.median(np.diff(ref_edges))
    error = nearest - ref_edges
    if np.any(np.abs(error) > period / 2):
        raise MeasureError("a reference edge has no divided edge within half a cycle")
    return error


def locked(counts, errors, ratio, window):
    """1 when every reference cycle holds exactly `ratio` output cycles and every error is in the window."""
    counts = np.asarray(counts)
    errors = np.asarray(errors, dtype=float)
    if counts.size == 0 or errors.size == 0:
        raise MeasureError("no cycles to judge")
    return int(bool(np.all(counts == ratio) and np.all(np.abs(errors) <= window)))


def spur_dbc(out_edges, ratio):
    """Reference spur in dBc from the rising-edge times of the output.

    The edge-time deviation from a straight line is read at the reference rate (one cycle in
    `ratio` output edges) as a sine of amplitude a. Phase modulation of beta = 2 pi a / T puts
    (beta / 2)^2 of the carrier into each sideband.
    """
    out_edges = _edges(out_edges, "output", 2 * ratio)
    count = out_edges.size - (out_edges.size % ratio)
    out_edges = out_edges[-count:]
    index = np.arange(count)
    slope, offset = np.polyfit(index, out_edges, 1)
    deviation = out_edges - (offset + slope * index)
    amplitude = 2.0 * np.abs(np.sum(deviation * np.exp(-2j * np.pi * index / ratio))) / count
    beta = 2.0 * np.pi * amplitude / slope
    if beta <= 0:
        raise MeasureError("no reference-rate modulation found; the edge times are too coarse")
    return 20.0 * np.log10(beta / 2.0)


def average_power(time, supply_current, vdd, start, stop):
    """Mean supply power over [start, stop] from the current drawn from the supply (positive)."""
    time = np.asarray(time, dtype=float)
    supply_current = np.asarray(supply_current, dtype=float)
    if time.shape != supply_current.shape or time.size < 2:
        raise MeasureError("time and current must be equal arrays")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("power window outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    current = np.interp(grid, time, supply_current)
    power = vdd * np.trapezoid(current, grid) / (stop - start)
    if not power > 0:
        raise MeasureError("the supply delivers no power; check the sign of the current")
    return power


def samples_before(time, signal, ref_edges, lead, span=0.0):
    """A waveform read `lead` seconds before each reference edge, or its mean over the `span`
    seconds that end there."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    ref_edges = _edges(ref_edges, "reference", 1)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal arrays")
    if span < 0:
        raise MeasureError("the span must not be negative")
    points = ref_edges - lead
    if points[0] - span < time[0] or points[-1] > time[-1]:
        raise MeasureError("a sample falls outside the waveform")
    if span == 0:
        return np.interp(points, time, signal)
    means = []
    for point in points:
        inside = (time > point - span) & (time < point)
        grid = np.concatenate(([point - span], time[inside], [point]))
        means.append(np.trapezoid(np.interp(grid, time, signal), grid) / span)
    return np.array(means)


def agreement_pct(reference, model):
    """Largest difference of two responses as a share of the reference's peak excursion.

    Each response is taken from its own first sample, so a small offset at the start is not
    counted twice.
    """
    reference = np.asarray(reference, dtype=float)
    model = np.asarray(model, dtype=float)
    if reference.ndim != 1 or reference.shape != model.shape or reference.size < 3:
        raise MeasureError("two responses of at least three equal samples wanted")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(model))):
        raise MeasureError("non-finite sample")
    excursion = reference - reference[0]
    peak = np.max(np.abs(excursion))
    if peak <= 0:
        raise MeasureError("the reference response does not move")
    return 100.0 * float(np.max(np.abs((model - model[0]) - excursion)) / peak)


def settle_time(ref_edges, errors, window):
    """Time from the first reference edge until the phase error stays within the window."""
    ref_edges = _edges(ref_edges, "reference", 1)
    errors = np.asarray(errors, dtype=float)
    if errors.shape != ref_edges.shape:
        raise MeasureError("one phase error a reference edge wanted")
    outside = np.nonzero(np.abs(errors) > window)[0]
    if outside.size and outside[-1] == errors.size - 1:
        raise MeasureError("the phase error ends outside the window")
    first = outside[-1] + 1 if outside.size else 0
    return float(ref_edges[first] - ref_edges[0])


def correction(errors, vcn, settled, gain_sign):
    """Whether a phase step is corrected: (error shrinks, vcn moves the right way).

    errors are the phase errors at successive reference edges (positive: divided edge late),
    settled is the error that the loop settles to, and gain_sign the sign of the oscillator's
    gain. A late divided edge wants a faster oscillator. vcn's direction is read at its largest
    excursion from the start, because after a phase step vcn returns to its start and a loop that
    damps within the run can end a little past it.
    """
    errors = np.asarray(errors, dtype=float)
    vcn = np.asarray(vcn, dtype=float)
    if errors.size < 3 or vcn.size < 3:
        raise MeasureError("at least three cycles wanted")
    if gain_sign not in (1, -1):
        raise MeasureError("gain_sign must be 1 or -1")
    start = errors[0] - settled
    if start == 0:
        raise MeasureError("no phase step to correct")
    shrinks = bool(abs(np.mean(errors[-3:]) - settled) < abs(start))
    peak = vcn[np.argmax(np.abs(vcn - vcn[0]))]
    right_way = bool(np.sign(peak - vcn[0]) == np.sign(start) * gain_sign)
    return shrinks, right_way


def reference_start(ref_edges, source_delay, period, divided, lag, earliest):
    """Source delay that puts a reference edge `lag` ahead of the first divided edge.

    ref_edges come from a run with the reference source delayed by source_delay, so their
    offset from the source is the driver's delay. Returns the new source delay and the time of
    that reference edge.
    """
    ref_edges = _edges(ref_edges, "reference", 1)
    driver = (ref_edges[0] - source_delay) % period
    target = divided - lag
    delay = (target - driver) % period
    while delay < earliest:
        delay += period
    if delay + driver > target + 1e-3 * period:
        raise MeasureError("the divided edge comes too early for a reference edge ahead of it")
    return float(delay), float(target)


def detector_delays(time, up, dn, ref_edges, div_edges, level):
    """Median detector delay and reset delay from the detector's pins in a closed-loop run.

    The delay runs from each input edge to the rise of its output, and the reset delay is the
    leading output's width less the phase error between the inputs.
    """
    ref_edges = _edges(ref_edges, "reference", 3)
    errors = phase_errors(ref_edges, div_edges)
    rises = {name: crossings(time, wave, level, "rise") for name, wave in (("up", up), ("dn", dn))}
    falls = {name: crossings(time, wave, level, "fall") for name, wave in (("up", up), ("dn", dn))}
    delays, resets = [], []
    for edge, error in zip(ref_edges, errors):
        starts = {"up": edge, "dn": edge + error}
        found = {}
        for name, start in starts.items():
            after = rises[name][(rises[name] > start) & (rises[name] < start + 2e-9)]
            if after.size == 0:
                raise MeasureError(f"no {name} pulse after the edge at {start * 1e9:.3f} ns")
            ends = falls[name][falls[name] > after[0]]
            if ends.size == 0:
                raise MeasureError(f"the {name} pulse at {after[0] * 1e9:.3f} ns does not end")
            found[name] = (after[0], ends[0])
            delays.append(after[0] - start)
        leading = "up" if error > 0 else "dn"
        rise, fall = found[leading]
        resets.append(fall - rise - abs(error))
    delay, reset = float(np.median(delays)), float(np.median(resets))
    if not (0 < delay < 2e-9 and 0 < reset < 2e-9):
        raise MeasureError(f"detector delay {delay * 1e12:.0f} ps or reset {reset * 1e12:.0f} ps out of range")
    return delay, reset


def ring_reading(time, clock, vcn, level, start, stop):
    """Frequency of the clock over its whole periods between start and stop, and vcn's mean over them."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    vcn = np.asarray(vcn, dtype=float)
    if time.ndim != 1 or time.shape != clock.shape or time.shape != vcn.shape or time.size < 2:
        raise MeasureError("time, clock and vcn must be equal arrays")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("the reading window lies outside the waveform")
    rises = crossings(time, clock, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 5:
        raise MeasureError(f"{rises.size} clock edges in the reading window, at least 5 wanted")
    inside = (time > rises[0]) & (time < rises[-1])
    grid = np.concatenate(([rises[0]], time[inside], [rises[-1]]))
    mean = np.trapezoid(np.interp(grid, time, vcn), grid) / (rises[-1] - rises[0])
    return float((rises.size - 1) / (rises[-1] - rises[0])), float(mean)
