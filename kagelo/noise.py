import re
from pathlib import Path

import control
import numpy as np

from kagelo.loopgain import PADE_ORDER, TIME, open_loop

BOLTZMANN = 1.380649e-23

# ring device groups; the first three repeat in every stage, the rest are shared by the seven stages
STAGE_GROUPS = ("main", "auxiliary", "pass")
SHARED_GROUPS = ("switches", "generator", "loads", "regulator")
GROUPS = STAGE_GROUPS + SHARED_GROUPS
STAGES = 7


class NoiseError(ValueError):
    pass


# ngspice ascii raw files

def read_raw(path):
    """Vectors of one plot of an ngspice ascii raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"missing noise output {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split("\t")[2].lower() for k in range(count)]
        body = " ".join(lines[lines.index("Values:", start + count) + 1:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise NoiseError(f"{path}: not an ngspice ascii raw file") from error
    if count < 2 or points < 1 or len(body) != points * (count + 1):
        raise NoiseError(f"{path}: expected {points} points of {count} values, got {len(body)} words")
    try:
        table = np.array(body, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise NoiseError(f"{path}: unreadable value") from error
    if not np.all(table[:, 0] == np.arange(points)):
        raise NoiseError(f"{path}: point numbers out of order")
    values = table[:, 1:]
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: non-finite value")
    return {name: values[:, k] for k, name in enumerate(names)}


def _noise_part(name):
    """(device, part) of an ngspice noise vector name, part total or flicker, else None.

    A transistor is onoise.m.PATH.MODEL with .1overf for its flicker part, a resistor
    onoise_r.PATH with _1overf; a resistor's _thermal part is left out, as the total holds it.
    """
    match = re.fullmatch(r"onoise\.(m\.[^ ]+?\.m[^.]+)(\.1overf)?", name)
    if match:
        return match.group(1), "flicker" if match.group(2) else "total"
    match = re.fullmatch(r"onoise_r\.([^ ]+?)(_1overf|_thermal)?", name)
    if match and match.group(2) != "_thermal":
        return f"r.{match.group(1)}", "flicker" if match.group(2) else "total"
    return None


def device_noise(raw):
    """Per device, the input-referred total and flicker noise current densities (A^2/Hz) at each frequency.

    ngspice gives each device's share of the output noise density in V/sqrt(Hz); the input
    transfer is the ratio of the output and input spectra, the same for every device.
    Transistors are named m.PATH.MODEL and resistors r.PATH.
    """
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in raw:
            raise NoiseError(f"noise output has no {name}")
    output, referred = raw["onoise_spectrum"], raw["inoise_spectrum"]
    if np.any(output <= 0) or np.any(referred <= 0):
        raise NoiseError("noise spectrum is not positive")
    scale = (referred / output) ** 2
    devices = {}
    for name, value in raw.items():
        found = _noise_part(name)
        if found is None:
            continue
        entry = devices.setdefault(found[0], {})
        entry[found[1]] = value ** 2 * scale
    if not devices:
        raise NoiseError("noise output has no device contributions")
    for name, entry in devices.items():
        if set(entry) != {"total", "flicker"}:
            raise NoiseError(f"{name} lacks its total or flicker part")
        if np.any(entry["total"] < 0) or np.any(entry["flicker"] < 0):
            raise NoiseError(f"{name} has negative noise")
    summed = sum(entry["total"] for entry in devices.values())
    if np.any(np.abs(summed / referred ** 2 - 1) > 0.02):
        raise NoiseError("device contributions do not add up to the total noise")
    return devices


def white_and_flicker(frequency, total, flicker, at):
    """White density (A^2/Hz) at frequency `at` and flicker coefficient K (A^2) of K/f at `at`."""
    frequency = np.asarray(frequency, dtype=float)
    k = int(np.argmin(np.abs(np.log(frequency / at))))
    if abs(np.log(frequency[k] / at)) > 0.01:
        raise NoiseError(f"no noise point at {at:g} Hz")
    white = total[k] - flicker[k]
    if white < -1e-3 * total[k]:
        raise NoiseError("flicker part exceeds the total")
    return max(white, 0.0), flicker[k] * frequency[k]


# device groups from the netlists

def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip() if not line.startswith("*") else ""
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist, lower case."""
    found, current = {}, None
    for line in _logical_lines(text.lower()):
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = found[words[1]] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current[1].append(words)
    return found


def _mos(words):
    """(drain, gate, source) and model of a transistor line, or None."""
    model = next((word for word in words[1:] if "fet" in word and "=" not in word), None)
    if model is None or len(words) < 6:
        return None
    if words[0][0] not in "xm":
        return None
    return words[1:4], model


def ring_groups(ring_text, stage_nodes):
    """Group of every transistor of kg_ring by where it connects, not by its name.

    main: drain or source on a stage node, gate on a stage node. pass: drain or source on a
    stage node, the other on an inner node, gate elsewhere. auxiliary: gate on a stage node and
    neither drain nor source on one. Every other transistor is a switch or part of the band logic.
    """
    rings = subcircuits(ring_text)
    if "kg_ring" not in rings:
        raise NoiseError("no kg_ring subcircuit in the netlist")
    ports, body = rings["kg_ring"]
    nodes = {ports[k] for k in stage_nodes}
    rails = {ports[0], ports[1]}
    groups = {}
    for words in body:
        device = _mos(words)
        if device is None:
            continue
        (drain, gate, source), _ = device
        channel = {drain, source}
        on_node = bool(channel & nodes)
        if on_node and gate in nodes:
            group = "main"
        elif on_node and not (channel - nodes) & rails and not channel <= nodes:
            group = "pass"
        elif gate in nodes and not on_node:
            group = "auxiliary"
        else:
            group = "switches"
        groups[words[0]] = group
    if set(groups.values()) != {"main", "pass", "auxiliary", "switches"}:
        raise NoiseError(f"kg_ring's transistors fall into {sorted(set(groups.values()))}, not four groups")
    return groups


def vco_instances(vco_text):
    """{instance: subcircuit} of kg_vco's subcircuit calls."""
    vco = subcircuits(vco_text).get("kg_vco")
    if vco is None:
        raise NoiseError("no kg_vco subcircuit")
    return {words[0]: words[-1] for words in vco[1] if words[0].startswith("x")}


def group_of(device, vco_name, instances, ring):
    """Group of a device name of device_noise, such as m.xvco.xring.xmmp3u.msky130_fd_pr__pfet_01v8
    or r.xvco.xreg.xr7.rbody, or None for a device outside kg_vco."""
    parts = device.split(".")
    if len(parts) < 4 or parts[0] not in ("m", "r") or parts[1] != vco_name:
        return None
    block = instances.get(parts[2])
    if block == "kg_ring":
        if len(parts) != 5 or parts[3] not in ring:
            raise NoiseError(f"{device} is not a transistor of kg_ring's netlist")
        return ring[parts[3]]
    if block == "kg_vcp":
        return "generator"
    if block in ("kg_obuf", "kg_edge", "kg_strobe"):
        return "loads"
    if block == "kg_reg":
        return "regulator"
    raise NoiseError(f"{device} lies in no known block of kg_vco")


def grouped(devices, classify, frequency, at):
    """{group: {device: (white A^2/Hz, flicker K in A^2)}} of the devices that classify places."""
    result = {group: {} for group in GROUPS}
    for name, entry in devices.items():
        group = classify(name)
        if group is None:
            continue
        result[group][name] = white_and_flicker(frequency, entry["total"], entry["flicker"], at)
    return result


# impulse sensitivity from charge kicks in one transient

def kick_lines(name, node, times, charges, width):
    """A PWL current source of triangular pulses into node, each of charge q centred on its time."""
    points = [(0.0, 0.0)]
    for time, charge in zip(times, charges):
        peak = charge / width
        points += [(time - width, 0.0), (time, peak), (time + width, 0.0)]
    if np.any(np.diff([t for t, _ in points]) <= 0):
        raise NoiseError("kicks overlap or are out of order")
    lines = [f"{name} 0 {node} pwl("]
    for first in range(0, len(points), 6):
        lines.append("+ " + " ".join(f"{t:.6e} {v:.6e}" for t, v in points[first:first + 6]))
    lines.append("+ )")
    return lines


def phase_steps(edges, kicks, period, settle, start):
    """Edge shift (s) caused by each kick, from every edge series of the ring.

    edges is a list of arrays of crossing times (one a node and direction). Edges from `start`
    to the first kick and from `settle` periods after each kick to the next are fitted with one
    offset for each stretch between kicks, one base for each series and a common quadratic drift,
    so an error in the period or a slow settling of the ring cannot pass as a shift.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 2 or np.any(np.diff(kicks) <= settle * period):
        raise NoiseError("kicks must be at least the settling time apart")
    rows, targets = [], []
    bounds = np.concatenate([[start], kicks, [np.inf]])
    center = 0.5 * (start + kicks[-1])
    for series, times in enumerate(edges):
        times = np.asarray(times, dtype=float)
        times = times[times >= start]
        stretch = np.searchsorted(bounds, times, side="right") - 1
        last_kick = np.where(stretch > 0, bounds[np.maximum(stretch, 0)], -np.inf)
        # a kick near the threshold can add a glitch crossing, so unsettled edges go before counting
        keep = (times - last_kick) >= settle * period
        times, stretch = times[keep], stretch[keep]
        if times.size < 2:
            raise NoiseError("an edge series has fewer than two settled edges")
        cycles = np.round((times - times[0]) / period)
        residual = times - times[0] - cycles * period
        if np.any(np.diff(cycles) < 1) or np.any(np.abs(residual) > 0.25 * period):
            raise NoiseError("an edge series repeats a cycle or drifts from the period")
        for time, value, index in zip(times, residual, stretch):
            row = np.zeros(kicks.size + 1 + len(edges) + 2)
            row[index] = 1.0
            row[kicks.size + 1 + series] = 1.0
            scaled = (time - center) / (kicks[-1] - start)
            row[-2], row[-1] = scaled, scaled ** 2
            rows.append(row)
            targets.append(value)
    matrix = np.array(rows)
    # the first stretch's offset is the reference, so its column goes
    matrix = np.delete(matrix, 0, axis=1)
    counts = np.count_nonzero(matrix[:, :kicks.size], axis=0)
    if np.any(counts < 3):
        raise NoiseError("a stretch between kicks has fewer than three settled edges")
    solution, *_ = np.linalg.lstsq(matrix, np.array(targets), rcond=None)
    offsets = np.concatenate([[0.0], solution[:kicks.size]])
    fit = matrix @ solution
    spread = float(np.std(np.array(targets) - fit))
    return np.diff(offsets), spread


def kick_phases(kicks, rises, period):
    """Phase (0 to 1) of each kick after the kicked node's last rising crossing before it."""
    rises = np.asarray(rises, dtype=float)
    index = np.searchsorted(rises, kicks) - 1
    if np.any(index < 0):
        raise NoiseError("a kick comes before the kicked node's first rising crossing")
    return ((np.asarray(kicks) - rises[index]) / period) % 1.0


def isf_grid(phases, sensitivity, points=280):
    """Sensitivity (rad/C) on a uniform grid of phases, interpolated linearly around the cycle."""
    phases = np.asarray(phases, dtype=float) % 1.0
    sensitivity = np.asarray(sensitivity, dtype=float)
    if phases.size < 8 or phases.shape != sensitivity.shape:
        raise NoiseError("at least eight kicks are needed for the ISF")
    order = np.argsort(phases)
    grid = np.arange(points) / points
    return grid, np.interp(grid, phases[order], sensitivity[order], period=1.0)


# cyclostationary device noise, weighted with the ISF

def ring_coefficients(isf, frozen, stage_groups=STAGE_GROUPS, stages=STAGES):
    """White and flicker coefficients (rad^2/s^2/Hz and rad^2/s^2) of the phase rate, per group.

    isf is (grid, rad/C) and frozen is {group: (phases, white, flicker)} with one row a device
    and one column a frozen point of the cycle (A^2/Hz, and K of K/f in A^2). Every device is a
    source of its own. A device that repeats in every stage adds in power over the stages; a
    shared one (rails, control lines) drives every stage at once and adds in amplitude, which
    keeps only its mean over the cycle. A device's noise is taken with one sign over the cycle,
    which overstates flicker for a device whose current reverses.
    """
    grid, sensitivity = isf
    result = {}
    for group, (phases, white, flicker) in frozen.items():
        phases = np.asarray(phases, dtype=float) % 1.0
        white = np.atleast_2d(np.asarray(white, dtype=float))
        flicker = np.atleast_2d(np.asarray(flicker, dtype=float))
        if white.shape != flicker.shape or white.shape[1] != phases.size:
            raise NoiseError(f"group {group}: noise table does not match its {phases.size} points")
        if np.any(white < 0) or np.any(flicker < 0):
            raise NoiseError(f"negative noise in group {group}")
        order = np.argsort(phases)
        white_rate = flicker_rate = 0.0
        for w_row, k_row in zip(white, flicker):
            w = np.interp(grid, phases[order], w_row[order], period=1.0)
            k = np.interp(grid, phases[order], k_row[order], period=1.0)
            if group in stage_groups:
                white_rate += stages * np.mean(sensitivity ** 2 * w)
                flicker_rate += stages * np.mean(sensitivity * np.sqrt(k)) ** 2
            else:
                white_rate += (stages * np.mean(sensitivity * np.sqrt(w))) ** 2
                flicker_rate += (stages * np.mean(sensitivity * np.sqrt(k))) ** 2
        result[group] = (float(white_rate), float(flicker_rate))
    return result


def phase_noise(frequency, white_rate, flicker_rate):
    """Single-sided phase noise S_phi (rad^2/Hz) of a free-running oscillator from its phase-rate noise."""
    frequency = np.asarray(frequency, dtype=float)
    return (white_rate + flicker_rate / frequency) / (2 * np.pi * frequency) ** 2


def dbc(s_phi):
    """L(f) in dBc/Hz from the single-sided phase noise."""
    return 10 * np.log10(np.asarray(s_phi) / 2)


# the loop's transfers from each source to the output phase

def transfers(icp, r, c1, c2, kvco, ratio=16, ref_period=20e-9, generator_pole=80e6):
    """Transfer functions (s in rad/us) to the output phase: from the free-running ring's phase,
    from the reference phase, from the pump current (rad/A) and from the filter resistor's
    series noise voltage (rad/V)."""
    loop = open_loop(icp, r, c1, c2, kvco, ratio, ref_period, generator_pole)
    s = control.tf("s") / TIME
    series = c1 * c2 / (c1 + c2)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series))
    oscillator = 2 * np.pi * kvco / s / (1 + s / (2 * np.pi * generator_pole))
    resistor = c1 / (c1 + c2) / (1 + s * r * series)
    detector = icp / (2 * np.pi * ratio) * control.tf(*control.pade(ref_period / 2 / TIME, PADE_ORDER))

    # each source's path closed by feedback() rather than multiplied by 1/(1 + loop), because a
    # product keeps the integrators' poles at zero beside the zeros that cancel them
    closed = control.feedback(control.tf(1, 1), loop)
    if not np.all(np.real(control.poles(closed)) < 0):
        raise NoiseError("the closed loop is unstable")
    return {
        "ring": closed,
        "reference": ratio * control.feedback(loop, 1),
        "pump": control.feedback(impedance * oscillator, detector),
        "resistor": control.feedback(resistor * oscillator, detector * (1 + s * r * c1) / (s * c1)),
    }


def magnitude_squared(system, frequency):
    return np.abs(system(2j * np.pi * np.asarray(frequency, dtype=float) * TIME)) ** 2


def output_noise(frequency, systems, inputs):
    """Output phase noise (rad^2/Hz) of each source: its input density times its transfer squared.

    An unstable transfer has no noise spectrum, although its magnitude can look like a stable one.
    """
    for name in inputs:
        if not np.all(np.real(control.poles(systems[name])) < 0):
            raise NoiseError(f"the transfer from {name} is unstable")
    return {name: magnitude_squared(systems[name], frequency) * inputs[name] for name in inputs}


def integrated_jitter(frequency, s_phi, carrier, low=10e3, high=25e6):
    """rms jitter (s) of a single-sided phase noise integrated from low to high, on a log grid."""
    frequency = np.asarray(frequency, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise NoiseError("the noise does not span the integration band")
    if np.any(s_phi < 0) or not np.all(np.isfinite(s_phi)):
        raise NoiseError("phase noise must be finite and not negative")
    inside = (frequency >= low * 0.9999) & (frequency <= high * 1.0001)
    power = np.trapezoid(s_phi[inside] * frequency[inside], np.log(frequency[inside]))
    return float(np.sqrt(power) / (2 * np.pi * carrier))


def resistor_density(r, temperature_c):
    return 4 * BOLTZMANN * (temperature_c + 273.15) * r


def reference_density(frequency, floor_dbc=-150.0, close_dbc=-130.0, close_at=1e3):
    """Single-sided phase noise (rad^2/Hz) of the reference: a floor and a 1/f^3 part."""
    frequency = np.asarray(frequency, dtype=float)
    return 2 * (10 ** (floor_dbc / 10) + 10 ** (close_dbc / 10) * (close_at / frequency) ** 3)
