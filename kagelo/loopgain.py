from pathlib import Path

import control
import numpy as np

from kagelo.spice import values


class LoopError(ValueError):
    pass


# the half-period delay as a Pade approximant; order 6 holds its phase to well under 0.1 deg below 20 MHz
PADE_ORDER = 6

# time in microseconds keeps the polynomial coefficients of the delay within range
TIME = 1e-6


def open_loop(icp, r, c1, c2, kvco, ratio=16, ref_period=20e-9, generator_pole=80e6):
    """Open-loop gain of the charge-pump loop in s (rad/us), with the detector's sampling delay of
    half a reference period and the generator's pole."""
    values = np.array([icp, r, c1, c2, kvco, ratio, ref_period, generator_pole], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise LoopError("every loop value must be a positive number")
    s = control.tf("s") / TIME
    series = c1 * c2 / (c1 + c2)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series))
    oscillator = 2 * np.pi * kvco / s / (1 + s / (2 * np.pi * generator_pole))
    delay = control.tf(*control.pade(ref_period / 2 / TIME, PADE_ORDER))
    return icp / (2 * np.pi) * impedance * oscillator / ratio * delay


def margins(icp, r, c1, c2, kvco, ratio=16, ref_period=20e-9, generator_pole=80e6):
    """Crossover (Hz), phase margin (deg) and closed-loop -3 dB bandwidth (Hz) of the delayed loop."""
    loop = open_loop(icp, r, c1, c2, kvco, ratio, ref_period, generator_pole)
    _, margin, _, crossover = control.margin(loop)
    if not (np.isfinite(margin) and np.isfinite(crossover) and crossover > 0):
        raise LoopError("the open loop has no unity-gain crossing")
    closed = control.feedback(loop, 1)
    if not np.all(np.real(control.poles(closed)) < 0):
        raise LoopError("the closed loop is unstable")
    bandwidth = control.bandwidth(closed)
    if not (np.isfinite(bandwidth) and bandwidth > 0):
        raise LoopError("the closed loop has no -3 dB point")
    return crossover / (2 * np.pi * TIME), float(margin), bandwidth / (2 * np.pi * TIME)


def frequency_response(frequency, icp, r, c1, c2, kvco, ratio=16, ref_period=20e-9, generator_pole=80e6):
    """Open-loop and closed-loop responses at the frequencies given in Hz."""
    loop = open_loop(icp, r, c1, c2, kvco, ratio, ref_period, generator_pole)
    s = 2j * np.pi * np.asarray(frequency, dtype=float) * TIME
    gain = loop(s)
    return gain, gain / (1 + gain)


# loop-parameter table from the model bench's printed figures

ROW = ["band", "icp_up_ua", "icp_dn_ua", "r_kohm", "c2_pf", "pole_mhz", "kvco_mhz_v", "vlock_v", "gain_ratio",
       "analysis_bw_mhz", "analysis_pm_deg", "bw_mhz", "pm_deg"]


def read_row(log):
    """The table's figures from one model bench log; every one must be there as a number."""
    log = Path(log)
    if not log.is_file():
        raise LoopError(f"missing {log}")
    try:
        found = values(log.read_text(errors="replace"))
    except ValueError as error:
        raise LoopError(f"{log}: {error}") from error
    missing = [name for name in ROW if name not in found]
    if missing:
        raise LoopError(f"{log}: no {', '.join(missing)}")
    row = {name: found[name] for name in ROW}
    if not all(np.isfinite(value) for value in row.values()):
        raise LoopError(f"{log}: a figure is not a number")
    return row


def table(folder, corners):
    """Rows of the loop-parameter table, one a corner, from a signoff run folder."""
    return {corner: read_row(Path(folder) / "spec" / "model" / corner / "command.log") for corner in corners}
