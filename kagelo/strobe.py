from pathlib import Path

import numpy as np

from kagelo import measure, spice

RISE_DEG = 90.0
FALL_DEG = 270.0
COLUMNS = ["clk_out", "strobe"]


class StrobeError(ValueError):
    pass


def read(path):
    """clk_out and strobe columns of a wrdata file."""
    try:
        return spice.read_wrdata(Path(path), COLUMNS)
    except (spice.SimulationError, ValueError) as error:
        raise StrobeError(f"unreadable waveform file: {error}") from error


def edge_errors(time, clock, strobe, level, edge, target_deg, after=0.0):
    """Strobe edge of the kind minus the clock's rising edge before it, minus target_deg, in degrees, one a cycle.

    Both strobe edges are read against the clock's rising edge, so the clock's own duty does not move the
    answer. The period is the mean of the clock's cycles after `after`. Every clock cycle must hold exactly
    one strobe edge of the kind, so a strobe at another frequency fails instead of reading a phase.
    """
    try:
        clock_edges = measure.crossings(time, clock, level, "rise")
        strobe_edges = measure.crossings(time, strobe, level, edge)
    except measure.MeasureError as error:
        raise StrobeError(str(error)) from error
    clock_edges = clock_edges[clock_edges >= after]
    if clock_edges.size < 3:
        raise StrobeError(f"{clock_edges.size} rising edges of the clock after {after * 1e9:.2f} ns, 3 wanted")
    period = float(np.mean(np.diff(clock_edges)))
    errors = []
    for start, stop in zip(clock_edges[:-1], clock_edges[1:]):
        inside = strobe_edges[(strobe_edges >= start) & (strobe_edges < stop)]
        if inside.size != 1:
            raise StrobeError(f"{inside.size} strobe {edge} edges in the clock cycle at {start * 1e9:.3f} ns")
        phase = 360.0 * (inside[0] - start) / period - target_deg
        errors.append((phase + 180.0) % 360.0 - 180.0)
    return np.array(errors), period


def duties(time, clock, strobe, level, after=0.0):
    """clk_out's and the strobe's duty in percent over whole cycles after `after`."""
    try:
        return measure.duty(time, clock, level, after), measure.duty(time, strobe, level, after)
    except measure.MeasureError as error:
        raise StrobeError(str(error)) from error


def figures(time, clock, strobe, vdd, after=0.0, cycles=None):
    """Error of the strobe's rising edge against 90 deg and of its falling edge against 270 deg of the
    clock's rising edge (worst magnitude, and each edge's signed mean), and both outputs' duty.

    The last `cycles` clock cycles after `after` are read, all of them when cycles is None.
    """
    level = 0.5 * vdd
    found = {}
    for edge, target in (("rise", RISE_DEG), ("fall", FALL_DEG)):
        errors, period = edge_errors(time, clock, strobe, level, edge, target, after)
        if cycles is not None:
            if errors.size < cycles:
                raise StrobeError(f"only {errors.size} clock cycles with {edge} edges, {cycles} wanted")
            errors = errors[-cycles:]
        found[edge] = (errors, period)
    worst = max((found[edge][0] for edge in found), key=lambda errors: np.max(np.abs(errors)))
    worst = float(worst[np.argmax(np.abs(worst))])
    period = found["rise"][1]
    clock_duty, duty = duties(time, clock, strobe, level, after)
    return {
        "phase_error_deg": abs(worst),
        "phase_error_ps": abs(worst) / 360.0 * period * 1e12,
        "worst_signed_deg": worst,
        "rise_error_deg": float(np.mean(found["rise"][0])),
        "fall_error_deg": float(np.mean(found["fall"][0])),
        "duty_pct": duty,
        "clock_duty_pct": clock_duty,
        "frequency_mhz": 1e-6 / period,
    }
