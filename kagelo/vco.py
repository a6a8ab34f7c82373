import numpy as np

from kagelo import measure

STAGES = 7


class VcoError(ValueError):
    pass


def _curve(control, frequency):
    control = np.asarray(control, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if control.ndim != 1 or control.shape != frequency.shape or control.size < 2:
        raise VcoError("a band needs equal 1-d control and frequency lists of two points or more")
    if not (np.all(np.isfinite(control)) and np.all(np.isfinite(frequency))):
        raise VcoError("non-finite point in a tuning curve")
    if np.any(np.diff(control) <= 0):
        raise VcoError("control voltages must rise")
    return control, frequency


def band_for(frequency_at_preset, target):
    """Code whose frequency at the preset voltage is nearest the target, as the band search keeps."""
    values = np.asarray(frequency_at_preset, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise VcoError("need one finite frequency per band")
    return int(np.argmin(np.abs(values - target)))


def mode_phases(time, nodes, level, cycles=4):
    """Phase of each node's rising edge after node 0's, in cycles, averaged over the last cycles."""
    if len(nodes) != STAGES:
        raise VcoError(f"need {STAGES} node waveforms")
    reference = measure.crossings(time, nodes[0], level, "rise")
    if reference.size < cycles + 2:
        raise VcoError(f"only {reference.size} rising edges on node 0")
    starts = reference[-cycles - 1:-1]
    period = float(np.mean(np.diff(reference[-cycles - 1:])))
    phases = [0.0]
    for node in nodes[1:]:
        edges = measure.crossings(time, node, level, "rise")
        offsets = []
        for start in starts:
            later = edges[(edges >= start) & (edges < start + period)]
            if later.size != 1:
                raise VcoError("not one rising edge a cycle on a ring node")
            offsets.append((later[0] - start) / period)
        phases.append(float(np.mean(offsets)))
    return np.array(phases), period


def fundamental_mode(phases, tolerance=0.5 / (2 * STAGES)):
    """True when each node is the inverted copy of the one before, a fourteenth of a period late.

    Node j then rises (8 j mod 14) / 14 of a period after node 0.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.shape != (STAGES,) or not np.all(np.isfinite(phases)):
        raise VcoError(f"need {STAGES} finite phases")
    expected = ((STAGES + 1) * np.arange(STAGES) % (2 * STAGES)) / (2 * STAGES)
    error = (phases - expected + 0.5) % 1.0 - 0.5
    return bool(np.all(np.abs(error) < tolerance))


def cycle_frequencies(time, node, control, level):
    """Frequency and mean control voltage of each whole cycle, from the node's rising edges.

    Returns (start, frequency, control), one entry a cycle, with the control voltage averaged
    over the cycle so that a ramp is read at the middle of each period.
    """
    time = np.asarray(time, dtype=float)
    control = np.asarray(control, dtype=float)
    if control.shape != time.shape or not np.all(np.isfinite(control)):
        raise VcoError("control must be a finite list as long as time")
    edges = measure.crossings(time, node, level, "rise")
    if edges.size < 3:
        raise VcoError(f"only {edges.size} rising edges")
    starts, stops = edges[:-1], edges[1:]
    area = np.concatenate([[0.0], np.cumsum(0.5 * (control[1:] + control[:-1]) * np.diff(time))])
    mean = (np.interp(stops, time, area) - np.interp(starts, time, area)) / (stops - starts)
    return starts, 1.0 / (stops - starts), mean


def ramp_table(control, frequency, grid, half_width, min_cycles=4):
    """Frequency and slope at each grid voltage from a straight-line fit to the cycles near it.

    control and frequency are the per-cycle readings of one ramp, in any order. The window is
    half_width either side of the point, widened in steps up to twice that where fewer than
    min_cycles fall inside or they span less than half of half_width (a band slower than planned,
    or the cycles held at the start of a ramp). At the ends of a ramp the window is
    one-sided, so the slope there is that of the half window it covers.
    """
    control = np.asarray(control, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if control.ndim != 1 or control.shape != frequency.shape:
        raise VcoError("control and frequency must be equal 1-d lists")
    if not (np.all(np.isfinite(control)) and np.all(np.isfinite(frequency)) and np.all(np.isfinite(grid))):
        raise VcoError("non-finite reading")
    if grid.ndim != 1 or grid.size < 1 or np.any(np.diff(grid) <= 0) or half_width <= 0:
        raise VcoError("the grid must rise and the fit window must be positive")
    values, slopes = [], []
    for point in grid:
        width = half_width
        inside = np.abs(control - point) <= width
        while width < 2 * half_width and (np.count_nonzero(inside) < min_cycles
                                          or np.ptp(control[inside]) < 0.5 * half_width):
            width = min(1.25 * width, 2 * half_width)
            inside = np.abs(control - point) <= width
        if np.count_nonzero(inside) < min_cycles or np.ptp(control[inside]) < 0.5 * half_width:
            raise VcoError(f"too few cycles near {point:.3f} V")
        slope, offset = np.polyfit(control[inside] - point, frequency[inside], 1)
        values.append(offset)
        slopes.append(slope)
    return np.array(values), np.array(slopes)


def rising_overlap(curves):
    """Least overlap of adjacent bands, in percent of the narrower band's rising range.

    Each band's rising range runs from its frequency at the bottom of the window to its frequency
    at the top. A band that does not rise across the window, or a code whose range is not above
    the one below it, gives -100, so the figure fails instead of the bench.
    """
    if len(curves) < 2:
        raise VcoError("need two bands or more")
    bands = [_curve(*curve) for curve in curves]
    for (control, _), (other, _) in zip(bands[:-1], bands[1:]):
        if control.shape != other.shape or np.any(control != other):
            raise VcoError("bands must share one control grid")
    worst = None
    for (_, low), (_, high) in zip(bands[:-1], bands[1:]):
        spans = (low[-1] - low[0], high[-1] - high[0])
        if min(spans) <= 0 or high[0] <= low[0] or high[-1] <= low[-1]:
            share = -100.0
        else:
            share = 100.0 * (low[-1] - high[0]) / min(spans)
        worst = share if worst is None else min(worst, share)
    return float(worst)


def cycle_modes(time, nodes, level):
    """For each whole cycle of node 0, True when every node rises where the fundamental mode puts it.

    Node j must rise (8 j mod 14) / 14 of that cycle after node 0, within half a fourteenth.
    """
    if len(nodes) != STAGES:
        raise VcoError(f"need {STAGES} node waveforms")
    reference = measure.crossings(time, nodes[0], level, "rise")
    if reference.size < 2:
        raise VcoError("fewer than two rising edges on node 0")
    starts, periods = reference[:-1], np.diff(reference)
    expected = ((STAGES + 1) * np.arange(STAGES) % (2 * STAGES)) / (2 * STAGES)
    good = np.ones(starts.size, dtype=bool)
    for index, node in enumerate(nodes[1:], 1):
        edges = measure.crossings(time, node, level, "rise")
        for cycle, (start, period) in enumerate(zip(starts, periods)):
            later = edges[(edges >= start) & (edges < start + period)]
            if later.size != 1:
                good[cycle] = False
                continue
            error = ((later[0] - start) / period - expected[index] + 0.5) % 1.0 - 0.5
            if abs(error) >= 0.5 / (2 * STAGES):
                good[cycle] = False
    return starts, good


def crossing_voltage(control, frequency, target):
    """Control voltage where a rising curve reaches target, held to the curve's ends outside it."""
    control, frequency = _curve(control, frequency)
    if np.any(np.diff(frequency) <= 0):
        raise VcoError("the curve must rise to be inverted")
    return float(np.interp(target, frequency, control))
