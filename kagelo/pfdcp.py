import numpy as np

from kagelo.measure import MeasureError, crossings


def held_voltage(v_c1, v_vcn, c1=23e-12, c2=0.66e-12):
    """Charge-weighted filter voltage; it does not move while R redistributes charge between C1 and C2."""
    v_c1 = np.asarray(v_c1, dtype=float)
    v_vcn = np.asarray(v_vcn, dtype=float)
    if v_c1.shape != v_vcn.shape:
        raise MeasureError("C1 and vcn samples differ in length")
    return (c1 * v_c1 + c2 * v_vcn) / (c1 + c2)


def _samples(time, values, what):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise MeasureError(f"time and {what} differ in length")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"non-finite {what}")
    return time, values


def cycle_drifts(time, voltage, reference, level, period, lead=1e-9):
    """Change of the filter voltage over each reference cycle after the first, in volts.

    The voltage is sampled `lead` before the end of each cycle, so every sample sits at the same
    point of the cycle, and the run need not reach the edge that follows its last cycle.
    """
    time, voltage = _samples(time, voltage, "filter voltage")
    ends = crossings(time, reference, level, "rise") + period - lead
    ends = ends[ends <= time[-1]]
    if ends.size < 2:
        raise MeasureError(f"{ends.size} whole reference cycles, 2 needed")
    return np.diff(np.interp(ends, time, voltage))


def next_offset(points, slope_guess, spacing=0.0):
    """Next ref-to-div offset to simulate, from (offset, drift) pairs already run.

    Drift rises with the offset (a later divided edge leaves more up charge). With one point the
    guessed slope is used; afterwards the secant through the bracketing pair, or through the two
    points nearest zero drift when nothing brackets it. Two points closer than `spacing` differ
    by the solver's scatter more than by the pump, so the guessed slope is used from the one
    nearer zero.
    """
    if not points:
        raise MeasureError("no point to start the search from")
    if slope_guess <= 0:
        raise MeasureError("slope guess must be positive")
    for offset, drift in points:
        if not (np.isfinite(offset) and np.isfinite(drift)):
            raise MeasureError("non-finite search point")
    if len(points) == 1:
        offset, drift = points[0]
        return offset - drift / slope_guess

    below = [p for p in points if p[1] < 0]
    above = [p for p in points if p[1] >= 0]
    if below and above:
        first = max(below, key=lambda p: p[1])
        second = min(above, key=lambda p: p[1])
    else:
        first, second = sorted(points, key=lambda p: abs(p[1]))[:2]
    (x0, y0), (x1, y1) = first, second
    if abs(x1 - x0) < spacing:
        offset, drift = min((first, second), key=lambda p: abs(p[1]))
        return offset - drift / slope_guess
    if y1 == y0:
        raise MeasureError("flat drift, the pump does not respond to the offset")
    slope = (y1 - y0) / (x1 - x0)
    if slope <= 0:
        raise MeasureError("drift falls with the offset, up and dn are swapped")
    return x1 - y1 / slope


def search(evaluate, starts, slope_guess, tolerance, rounds, spacing=None, spread=0.0):
    """Zero-drift offset for several operating points at once.

    evaluate takes a list of offsets for each point and returns their drifts (one simulation
    session a round). The first round runs each start and, with a spread, a second offset that
    much later, so that the second round already has a secant. The search stops when every
    estimate is within `tolerance` of an offset of the latest round, and fails after `rounds`
    rounds. Two points closer than `spacing` (default `tolerance`) take the guessed slope
    instead of their secant.
    """
    spacing = tolerance if spacing is None else spacing
    history = [[] for _ in starts]
    offsets = [[start, start + spread] if spread else [start] for start in starts]
    for _ in range(rounds):
        drifts = evaluate(offsets)
        if len(drifts) != len(offsets) or any(len(d) != len(o) for d, o in zip(drifts, offsets)):
            raise MeasureError("evaluate returned the wrong number of drifts")
        for points, tried, found in zip(history, offsets, drifts):
            points.extend(zip(tried, found))
        estimates = [next_offset(points, slope_guess, spacing) for points in history]
        if all(len(p) > 1 and min(abs(e - x) for x in tried) < tolerance
               for p, e, tried in zip(history, estimates, offsets)):
            return estimates, history
        offsets = [[estimate] for estimate in estimates]
    raise MeasureError(f"no zero-drift offset within {rounds} rounds")


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = [float(v) for v in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("no finite phase error")
    return max(values, key=abs)


def pulse_charge(time, current, start, prompt, period, lead, gap=0.5e-9):
    """Charge into the held output within `prompt` and within `period` of start.

    The mean current over the `lead` that ends `gap` before start (leakage, and the buffer's
    offset through the open switch) is taken off both, so only the pulse's own charge is left.
    """
    time, current = _samples(time, current, "output current")
    if start - gap - lead < time[0] or start + period > time[-1]:
        raise MeasureError("pulse window outside the run")

    def integral(first, last):
        inside = (time > first) & (time < last)
        points = np.concatenate(([first], time[inside], [last]))
        values = np.interp(points, time, current)
        return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))

    base = integral(start - gap - lead, start - gap) / lead
    return integral(start, start + prompt) - base * prompt, integral(start, start + period) - base * period


def prompt_share(prompt, whole):
    """Prompt charge as a percentage of the whole; both must have one sign."""
    if whole == 0 or prompt * whole < 0:
        raise MeasureError("pulse charge of no or mixed sign")
    return 100.0 * prompt / whole
