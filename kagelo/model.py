import re
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares

from kagelo import spice
from kagelo.loop import phase_errors
from kagelo.measure import MeasureError, crossings

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "kg_model.spice"
OSDI = [ROOT / "build" / "osdi" / f"{name}.osdi" for name in ("kg_vco_va", "kg_cplf_va")]

BANDS = 16
MAX_POINTS = 8

# fixed digital delays inside the XSPICE blocks, taken off the measured ones
BRIDGE = 1e-12
EDGE = 20e-12


class ModelError(ValueError):
    pass


@dataclass
class ModelParams:
    vdd: float
    grid_v: list
    table_hz: list
    icp_up: float
    icp_dn: float
    r: float
    c1: float
    c2: float
    pole_hz: float
    preset_v: float
    preset_ohms: float
    t_bias: float
    t_pfd: float
    t_reset: float
    t_div: float
    window_s: float
    good_window_s: float
    div_start: float = 8.0
    source: dict = field(default_factory=dict)
    # PumpShape of each side, or None for a pump whose current follows its pulse exactly
    pump_shape: dict = None

    @classmethod
    def typical(cls):
        """Values of the present design at tt_1v80_27C, for tests and the logic bench.

        table_hz is the vco bench's ramp table at tt_1v80_27C (one ramp a band, read at each
        0.1 V). icp_up, icp_dn, r, c1, c2, pole_hz, preset_v, t_pfd, t_reset, t_div, window_s,
        good_window_s and div_start are the model bench's figures at tt_1v80_27C, read with the functions of this
        module. preset_ohms and t_bias come from the wake bench's transistor run at tt_1v80_27C
        (C1's preset time constant over C1, and the bias ready delay).
        """
        grid = [0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2]
        table = [
            [229.59, 243.06, 258.45, 274.98, 291.56, 307.15, 320.54, 331.97],
            [287.14, 303.99, 323.35, 343.55, 363.37, 382.41, 399.25, 413.46],
            [344.15, 365.09, 388.38, 412.87, 437.02, 459.84, 480.46, 498.14],
            [397.92, 422.00, 448.65, 475.79, 502.29, 527.83, 550.93, 571.20],
            [454.32, 482.31, 513.68, 545.65, 576.69, 606.44, 633.87, 658.19],
            [505.16, 535.85, 569.73, 603.37, 635.64, 667.14, 696.72, 723.33],
            [556.59, 590.45, 627.40, 663.71, 698.54, 732.29, 764.39, 793.42],
            [604.48, 640.56, 679.57, 716.98, 752.17, 787.50, 821.30, 852.37],
            [658.80, 698.92, 741.91, 783.67, 823.84, 862.43, 901.26, 939.18],
            [703.89, 745.88, 790.48, 832.49, 872.40, 912.33, 952.12, 992.29],
            [750.27, 794.30, 841.46, 885.23, 926.45, 967.83, 1009.70, 1051.85],
            [792.82, 838.39, 886.81, 930.80, 971.60, 1013.77, 1056.89, 1100.49],
            [839.41, 887.88, 938.84, 985.30, 1029.39, 1074.04, 1119.74, 1166.85],
            [879.48, 929.16, 981.07, 1028.12, 1070.90, 1116.30, 1163.24, 1211.76],
            [920.92, 972.52, 1025.98, 1073.91, 1118.16, 1164.50, 1213.05, 1263.41],
            [958.63, 1011.17, 1065.59, 1114.69, 1157.20, 1203.75, 1253.38, 1305.25],
        ]
        return cls(
            vdd=1.8,
            grid_v=grid,
            table_hz=[[value * 1e6 for value in row] for row in table],
            icp_up=25.53e-6,
            icp_dn=25.80e-6,
            r=25.06e3,
            c1=23.18e-12,
            c2=0.757e-12,
            pole_hz=1456e6,
            preset_v=0.850,
            preset_ohms=483.0,
            t_bias=29.1e-9,
            t_pfd=283e-12,
            t_reset=181e-12,
            t_div=984e-12,
            window_s=1.05e-9,
            good_window_s=0.205e-9,
            div_start=13.5,
            source={"typical": "tt_1v80_27C, vco, model and wake bench runs"},
        )

    def check(self):
        grid = np.asarray(self.grid_v, dtype=float)
        if grid.ndim != 1 or not 2 <= grid.size <= MAX_POINTS:
            raise ModelError(f"grid_v needs 2 to {MAX_POINTS} points")
        if not np.all(np.isfinite(grid)) or np.any(np.diff(grid) <= 0):
            raise ModelError("grid_v must be finite and rising")
        table = np.asarray(self.table_hz, dtype=float)
        if table.shape != (BANDS, grid.size):
            raise ModelError(f"table_hz must be {BANDS} bands of {grid.size} points, not {table.shape}")
        if not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise ModelError("every table frequency must be a positive number")
        positive = ("vdd", "icp_up", "icp_dn", "r", "c1", "c2", "pole_hz", "preset_v", "preset_ohms",
                    "t_bias", "t_pfd", "t_reset", "t_div", "window_s", "good_window_s", "div_start")
        for name in positive:
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and np.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be a positive number, not {value!r}")
        if self.t_pfd < 2 * BRIDGE + EDGE / 2 + BRIDGE:
            raise ModelError("t_pfd is shorter than the detector model's fixed delays")
        if self.t_reset < 3 * BRIDGE:
            raise ModelError("t_reset is shorter than the detector model's fixed delays")
        if self.pump_shape is not None:
            if set(self.pump_shape) != {"up", "dn"}:
                raise ModelError("pump_shape needs exactly the sides up and dn")
            for side in self.pump_shape.values():
                side.check()
        return self

    def frequency(self, band, vcn):
        """Table frequency in Hz, interpolated as the oscillator model does."""
        grid = np.asarray(self.grid_v, dtype=float)
        row = np.asarray(self.table_hz[band], dtype=float)
        segment = np.clip(np.searchsorted(grid, vcn, side="left") - 1, 0, grid.size - 2)
        t = (vcn - grid[segment]) / (grid[segment + 1] - grid[segment])
        return float(row[segment] + t * (row[segment + 1] - row[segment]))

    def kvco(self, band, vcn):
        """Slope of the table in Hz/V at vcn, as the oscillator model sees it."""
        grid = np.asarray(self.grid_v, dtype=float)
        row = np.asarray(self.table_hz[band], dtype=float)
        segment = int(np.clip(np.searchsorted(grid, vcn, side="left") - 1, 0, grid.size - 2))
        return float((row[segment + 1] - row[segment]) / (grid[segment + 1] - grid[segment]))

    def with_values(self, **changes):
        return replace(self, **changes)


@dataclass(frozen=True)
class PumpShape:
    """Output current of one side of the pump after a pulse, as the shaped pump model gives it.

    The part that follows the pulse's width is current through a first-order lag (current, fast).
    Each pulse also passes a fixed charge (charge). The switches' edges pass kick of it through
    the same lag (negative: drawn from the output), and the cascode's source node gives up the
    rest slowly, a share through the lag slow1 and the remainder through slow2.
    """
    current: float
    fast: float
    charge: float
    kick: float
    share: float
    slow1: float
    slow2: float

    def check(self):
        values = (self.current, self.fast, self.charge, self.kick, self.share, self.slow1, self.slow2)
        if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in values):
            raise ModelError("every pump shape value must be a finite number")
        if not (self.current > 0 and self.fast > 0 and self.slow1 > 0 and self.slow2 > 0):
            raise ModelError("the pump shape needs a positive current and positive lags")
        if not 0 <= self.share <= 1:
            raise ModelError("the pump shape's share must lie between 0 and 1")
        return self

    def output(self, time, starts, widths):
        """Output current at each time for pulses from starts (at half the supply) of the given widths."""
        time = np.asarray(time, dtype=float)
        current = np.zeros_like(time)
        for start, width in zip(starts, widths):
            since = time - start
            inside = (since >= 0) & (since < width)
            after = since >= width
            current[inside] += self.current * (1 - np.exp(-since[inside] / self.fast))
            current[after] += (self.current * (1 - np.exp(-width / self.fast))
                               * np.exp(-(since[after] - width) / self.fast))
            later = since >= 0
            current[later] += self.kick / self.fast * np.exp(-since[later] / self.fast)
            current[later] += (self.charge - self.kick) * (
                self.share / self.slow1 * np.exp(-since[later] / self.slow1)
                + (1 - self.share) / self.slow2 * np.exp(-since[later] / self.slow2))
        return current

    def lock_error(self, other, reset):
        """Phase error (positive: divided edge late) at which this up side and the other, dn,
        pass equal charge in each cycle, with pulses of width reset plus the error on the leading side."""
        balance = other.charge - self.charge + (other.current - self.current) * reset
        return balance / self.current if balance >= 0 else balance / other.current


def _number(value):
    return f"{value:.6g}"


def detector_delays(params):
    """XSPICE delays of kg_pfd_model that give the measured t_pfd, t_reset, lock window and clock-good window."""
    clock = params.t_pfd - 3 * BRIDGE - EDGE / 2
    reset = params.t_reset - 3 * BRIDGE
    window = params.window_s + clock + reset + 3 * BRIDGE
    good = params.good_window_s + clock + reset + 3 * BRIDGE
    return clock, reset, window, good


def model_lines(params):
    """SPICE lines that define kg_pll_model and the separate model blocks with these values.

    The deck must also load the Verilog-A with the lines of osdi_lines() in its control block.
    """
    params.check()
    clock, reset, window, good = detector_delays(params)
    values = {
        "kgm_vdd": params.vdd,
        "kgm_half": params.vdd / 2,
        "kgm_icp_up": params.icp_up,
        "kgm_icp_dn": params.icp_dn,
        "kgm_r": params.r,
        "kgm_c1": params.c1,
        "kgm_c2": params.c2,
        "kgm_preset_v": params.preset_v,
        "kgm_preset_ohms": params.preset_ohms,
        "kgm_t_bias": params.t_bias,
        "kgm_pfd_clock": clock,
        "kgm_pfd_reset": reset,
        "kgm_pfd_window": window,
        "kgm_pfd_good": good,
        "kgm_edge": EDGE,
        "kgm_div_delay": max(params.t_div - 3 * BRIDGE - EDGE / 2, BRIDGE),
        "kgm_div_count": 1,
        "kgm_shape": 0 if params.pump_shape is None else 1,
    }
    for side in ("up", "dn"):
        shape = params.pump_shape[side] if params.pump_shape else PumpShape(1e-6, 1e-9, 0.0, 0.0, 0.5, 1e-9, 1e-9)
        values.update({f"kgm_{name}_{side}": getattr(shape, name)
                       for name in ("current", "fast", "charge", "kick", "share", "slow1", "slow2")})
    lines = [f".param {name}={_number(value)}" for name, value in values.items()]

    grid = list(params.grid_v)
    table = [f"points={len(grid)}"] + [f"v{k}={_number(v)}" for k, v in enumerate(grid)]
    for band, row in enumerate(params.table_hz):
        table += [f"f{band}_{k}={_number(f)}" for k, f in enumerate(row)]
    table += [f"pole={_number(params.pole_hz)}", f"start={_number(params.div_start)}",
              f"tdiv={_number(params.t_div)}"]
    lines.append(".model kgm_oscillator kg_vco_va")
    for first in range(0, len(table), 8):
        lines.append("+ " + " ".join(table[first:first + 8]))
    lines.append(f".include {MODEL}")
    return lines


def osdi_lines():
    """Control-block lines that load the compiled Verilog-A of the model."""
    missing = [str(path) for path in OSDI if not path.is_file()]
    if missing:
        raise ModelError(f"missing {', '.join(missing)}; run make models")
    return [f"pre_osdi {path}" for path in OSDI]


# block measurements on the corner's netlist

BENCHES = ROOT / "benches"
RING_STEP = 25e-12
# the drawn ring's vcp line settles about 12 ns after the enable at ss_1v71_m40C (band 4, 0.806 V)
RING_SETTLE = 14e-9
RING_PERIODS = 4
RING_SLOWEST = 500e6


def _deck(name, values):
    return spice.fill(BENCHES / name, values)


def _run(text, name, folder):
    return spice.run(text, name, folder)


def _wave(folder, name, columns):
    return spice.read_wrdata(Path(folder) / name, columns)


def ring_frequency(time, clock, level):
    """Mean frequency of the last RING_PERIODS periods after RING_SETTLE, which must agree within 3 %."""
    edges = crossings(time, clock, level, "rise")
    edges = edges[edges > RING_SETTLE]
    if edges.size < RING_PERIODS + 1:
        raise ModelError(f"the ring made {max(edges.size - 1, 0)} periods, {RING_PERIODS} wanted")
    periods = np.diff(edges[-RING_PERIODS - 1:])
    if np.ptp(periods) > 0.03 * np.mean(periods):
        raise ModelError("the ring period has not settled")
    return float(1.0 / np.mean(periods))


def measure_oscillator(header, folder, vdd, points, name="ring", vco=ROOT / "spice" / "kg_vco.spice"):
    """clk_out frequency in Hz of kg_vco with kg_bias at each (band, vcn), one ngspice session.

    Each run is long enough for a ring at RING_SLOWEST; a slower one is run again twice as long.
    """
    points = [(int(band), float(vcn)) for band, vcn in points]
    if not points or any(not 0 <= band < BANDS for band, _ in points):
        raise ModelError("bands must be 0 to 15")
    result = [None] * len(points)
    slowest = RING_SLOWEST
    for attempt in range(3):
        todo = [index for index, value in enumerate(result) if value is None]
        if not todo:
            break
        stop = RING_SETTLE + (RING_PERIODS + 1.5) / slowest
        runs = []
        for index in todo:
            band, vcn = points[index]
            runs += [f"alter vband{bit} dc = {vdd if band >> bit & 1 else 0}" for bit in range(4)]
            runs += [f"alter vcontrol dc = {vcn:.4f}",
                     f"tran {RING_STEP * 1e12:.1f}p {stop * 1e9:.2f}n 0 {RING_STEP * 1e12:.1f}p",
                     f"wrdata {name}_{attempt}_{index}.txt v(clk_out)", "destroy all"]
        text = _deck("model_ring.sp", {"header": list(header), "vco": vco, "runs": runs})
        _run(text, f"{name}_{attempt}", folder)
        for index in todo:
            wave = _wave(folder, f"{name}_{attempt}_{index}.txt", ["clk_out"])
            try:
                result[index] = ring_frequency(wave["time"], wave["clk_out"], vdd / 2)
            except ModelError as error:
                if attempt == 2 or "periods" not in str(error):
                    band, vcn = points[index]
                    raise ModelError(f"band {band} at {vcn:.3f} V: {error}") from error
        slowest /= 2
    return result


def _bits(band, vdd):
    return [f"vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(4)]


def fit_filter(frequency, admittance):
    """R, C1 and C2 of the series R-C1 branch shunted by C2 that best fits the admittance on vcn."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size < 6 or frequency.shape != admittance.shape:
        raise ModelError("too few admittance points to fit the filter")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise ModelError("non-finite admittance")
    omega = 2 * np.pi * frequency
    total = admittance[0].imag / omega[0]
    c2 = admittance[-1].imag / omega[-1]
    conductance = admittance[-1].real
    if not (total > 0 and c2 > 0 and conductance > 0 and total > c2):
        raise ModelError("the admittance is not that of a series R-C1 shunted by C2")
    start = np.log([1 / conductance, total - c2, c2])

    def residual(logs):
        r, c1, c2 = np.exp(logs)
        s = 1j * omega
        model = s * c2 + 1 / (r + 1 / (s * c1))
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, start, x_scale=1.0)
    r, c1, c2 = np.exp(fit.x)
    if np.max(np.abs(residual(fit.x))) > 0.05:
        raise ModelError(f"the filter fit misses the admittance by {np.max(np.abs(residual(fit.x))):.1%}")
    return float(r), float(c1), float(c2)


def pole_frequency(frequency, gain):
    """-3 dB frequency of a low-pass transfer, relative to its lowest-frequency value."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain, dtype=complex))
    if frequency.size < 3 or not np.all(np.isfinite(magnitude)) or magnitude[0] <= 0:
        raise ModelError("no generator transfer to read")
    relative = magnitude / magnitude[0]
    below = np.nonzero(relative < 1 / np.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("the generator transfer has no -3 dB point in the sweep")
    k = below[0]
    x = np.log([frequency[k - 1], frequency[k]])
    y = [relative[k - 1], relative[k]]
    return float(np.exp(np.interp(1 / np.sqrt(2), y[::-1], x[::-1])))


def preset_resistance(r, thevenin):
    """Preset resistance p of the model, which puts p on C1 and on vcn, from the resistance seen at C1: p || (r + p)."""
    if not (r > 0 and thevenin > 0):
        raise ModelError("preset resistance needs positive r and thevenin")
    b = r - 2 * thevenin
    return float((-b + np.sqrt(b * b + 4 * thevenin * r)) / 2)


def stopped_vco(text):
    """kg_vco as kg_vco_stopped, whose ring takes its enable from an added last port ring_run.

    The generator keeps ring_en, so the ring's load on vcn and vcp can be read with the ring stopped.
    """
    match = re.search(r"^\.subckt\s+kg_vco\b(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ModelError("no kg_vco subcircuit in the oscillator file")
    body, count = re.subn(r"^(x\w*\s.*?)\bring_en\b(.*\bkg_ring\s*)$", r"\1ring_run\2", match.group(2),
                          flags=re.M | re.I)
    if count != 1:
        raise ModelError("kg_vco has no single kg_ring instance on ring_en")
    return f".subckt kg_vco_stopped{match.group(1)} ring_run{body}.ends kg_vco_stopped\n"


PUMP_PERIOD = 20e-9
PUMP_START = 2e-9
# one pulse: a lone pulse and the fourth of four 20 ns apart gave the same fitted current within
# 0.04 %, lag within 0.3 ps and charge within 0.001 fC at the three corners
PUMP_CYCLES = 1
PUMP_WIDTHS = (150e-12, 300e-12)
PUMP_STEP = 10e-12
# the charge is counted from just before the last cycle's pulse and fitted from 1 ns after its
# start, because the switches' edges draw about 2 fC from the output within the first 0.5 ns and
# give it back later, which the model passes as one kick
PUMP_COUNT = -0.2e-9
PUMP_FIT = (1e-9, 19.7e-9)
PUMP_FIT_LIMIT = 0.05


def pump_lines(vdd, vlock, sides=("up", "dn")):
    """One kg_cp for each side and width, each with its own kg_bias and its output held at vlock."""
    lines, currents = [], []
    for side in sides:
        for index, width in enumerate(PUMP_WIDTHS):
            name = f"{side}{index}"
            pulse = (f"{PUMP_START - EDGE / 2:.4e} {EDGE:.4e} {EDGE:.4e} {width - EDGE:.4e} {PUMP_PERIOD:.4e}")
            switches = f"s{name} sb{name} off on" if side == "up" else f"off on s{name} sb{name}"
            lines += [f"xbias{name} vdd vss on vbp{name} vbn{name} vbpc{name} vbnc{name} kg_bias",
                      f"vs{name} s{name} 0 pulse(0 {vdd} {pulse})",
                      f"vsb{name} sb{name} 0 pulse({vdd} 0 {pulse})",
                      f"xcp{name} vdd vss on {switches} vbp{name} vbn{name} vbpc{name} vbnc{name} out{name} kg_cp",
                      f"vhold{name} out{name} 0 {vlock:.5f}"]
            currents.append(f"i(vhold{name})")
    return lines, currents


def fit_pump_shape(time, currents, starts):
    """PumpShape that gives the measured output currents, one array for each width of PUMP_WIDTHS,
    fitted on the charge passed since the start of the last cycle."""
    time = np.asarray(time, dtype=float)
    last = starts[-1]
    grid = last + np.linspace(PUMP_COUNT, PUMP_FIT[1], 800)
    fitted = grid >= last + PUMP_FIT[0]

    def passed(values):
        return np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))])

    measured = [passed(np.interp(grid, time, current)) for current in currents]
    scale = max(np.max(np.abs(charge)) for charge in measured)
    if not scale > 0:
        raise ModelError("the pump passed no charge")

    def shape(x):
        return PumpShape(x[0] * 1e-6, x[1] * 1e-9, x[2] * 1e-15, x[3] * 1e-15, x[4], x[5] * 1e-9, x[6] * 1e-9)

    def residual(x):
        pump = shape(x)
        errors = [(passed(pump.output(grid, starts, [width] * len(starts))) - charge)[fitted]
                  for width, charge in zip(PUMP_WIDTHS, measured)]
        return np.concatenate(errors) / scale

    slope = (measured[1][-1] - measured[0][-1]) / (PUMP_WIDTHS[1] - PUMP_WIDTHS[0])
    offset = measured[0][-1] - slope * PUMP_WIDTHS[0]
    start = [max(slope * 1e6, 1.0), 0.5, offset * 1e15, 0.0, 0.5, 1.0, 8.0]
    # the kick is part of the fixed charge, so it has the same bounds
    fit = least_squares(residual, start, bounds=([0.1, 0.005, -50, -50, 0, 0.05, 1], [200, 5, 50, 50, 1, 10, 100]))
    miss = float(np.max(np.abs(residual(fit.x))))
    if miss > PUMP_FIT_LIMIT:
        raise ModelError(f"the pump shape misses the measured charge by {miss:.1%} of its largest value")
    return shape(fit.x).check(), miss


def pump_shapes(header, folder, vdd, vlock):
    """PumpShape of each side of kg_cp at vlock, from pulses of each width in PUMP_WIDTHS, and the
    largest miss of each fit as a share of the charge."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stop = PUMP_START + PUMP_CYCLES * PUMP_PERIOD - 0.1e-9
    starts = PUMP_START + PUMP_PERIOD * np.arange(PUMP_CYCLES)
    shapes, misses = {}, {}
    for side, sign in (("up", 1.0), ("dn", -1.0)):
        # one session a side: ngspice reads a deck in a time that grows faster than its size,
        # and two halves cost about a fifth less than the whole
        lines, currents = pump_lines(vdd, vlock, (side,))
        text = _deck("model_pump.sp", {"header": list(header), "pumps": lines, "currents": " ".join(currents),
                                       "stop": f"{stop:.4e}", "step": f"{PUMP_STEP:.4e}", "data": f"pump_{side}.txt"})
        _run(text, f"pump_{side}", folder)
        names = [f"{side}{index}" for index in range(len(PUMP_WIDTHS))]
        wave = _wave(folder, f"pump_{side}.txt", names)
        measured = [sign * wave[f"{side}{index}"] for index in range(len(PUMP_WIDTHS))]
        try:
            shapes[side], misses[side] = fit_pump_shape(wave["time"], measured, starts)
        except ModelError as error:
            raise ModelError(f"pump {side} side: {error}") from error
    return shapes, misses


def measure_pump(header, folder, vdd, vlock):
    """PumpShape of each side of kg_cp at vlock, from pulses of each width in PUMP_WIDTHS, the
    largest miss of each fit as a share of the charge, and the ratio by which kg_pfd's pulses
    scale the shapes' currents (with_detector_gain)."""
    shapes, misses = pump_shapes(header, folder, vdd, vlock)

    # kg_pfd's pulses near lock change their widths by more than the phase offset, and the model's
    # detector passes the offset one for one, so the difference goes into the pump's current
    gain, _ = detector_gain(header, folder, vdd, vlock)
    shapes, ratio, _ = with_detector_gain(shapes, gain)
    return shapes, misses, ratio


GAIN_PERIOD = 20e-9
GAIN_START = 5e-9
# the second cycle's charge matched the third's to 0.001 fC at the three corners (loop bench runs)
GAIN_CYCLES = 2
GAIN_OFFSET = 40e-12
GAIN_STEP = 10e-12
# the last cycle's charge is counted from 1 ns before its reference edge to 1 ns before the next
GAIN_LEAD = 1e-9
# the replayed divided clock follows the recorded one within this
DIVIDED_TOLERANCE = 2e-3
# the loop's reference reaches kg_pfd about this long after its source's edge starts (two kit inverters)
LOOP_REFERENCE_DELAY = 0.12e-9


GAIN_RUNS = (("early", -GAIN_OFFSET), ("late", GAIN_OFFSET))


def gain_lines(vdd, vlock, runs=GAIN_RUNS):
    """kg_pfd driving kg_cp for a divided edge GAIN_OFFSET early and late, each with its own bias
    and its output held at vlock."""
    lines, currents = [], []
    high = GAIN_PERIOD / 2 - 80e-12
    for name, offset in runs:
        lines += [f"vref{name} refs{name} 0 pulse({vdd} 0 {GAIN_START:.4e} 80p 80p {high:.4e} {GAIN_PERIOD:.4e})",
                  f"rref{name} refs{name} refr{name} 100",
                  f"xdref{name} ref{name} refr{name} drive vss driver",
                  f"vdiv{name} divs{name} 0 pulse({vdd} 0 {GAIN_START + offset:.4e} 80p 80p {high:.4e} "
                  f"{GAIN_PERIOD:.4e})",
                  f"rdiv{name} divs{name} divr{name} 100",
                  f"xddiv{name} div{name} divr{name} drive vss driver",
                  *_detector_and_pump(name, vlock)]
        currents.append(f"i(vhold{name})")
    return lines, currents


def _detector_and_pump(name, vlock):
    return [f"xbias{name} vdd vss on vbp{name} vbn{name} vbpc{name} vbnc{name} kg_bias",
            f"xpfd{name} vdd vss ref{name} div{name} on off up{name} upb{name} dn{name} dnb{name} "
            f"lockwin{name} goodwin{name} kg_pfd",
            f"xcp{name} vdd vss on up{name} upb{name} dn{name} dnb{name} vbp{name} vbn{name} "
            f"vbpc{name} vbnc{name} out{name} kg_cp",
            f"vhold{name} out{name} 0 {vlock:.5f}"]


def divided_source(name, node, minus, time, volts, first, cycles):
    """PWL lines that repeat one recorded period of the divided clock (time from its start, volts)
    every GAIN_PERIOD from `first`, as the divider drove it."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 20 or np.any(np.diff(time) <= 0):
        raise ModelError("the divided clock's period needs rising times and one voltage each")
    if time[-1] - time[0] > GAIN_PERIOD:
        raise ModelError("the divided clock's recorded period is longer than the reference period")
    # every point is a breakpoint, so the period is cut to the points that straight lines need
    time, volts = simplified(time, volts, DIVIDED_TOLERANCE)
    points = [(0.0, float(volts[0]))]
    for cycle in range(cycles):
        start = first + cycle * GAIN_PERIOD
        points += [(start + t - time[0], float(v)) for t, v in zip(time, volts)]
    return pwl_lines(name, node, minus, points, "{:.6e} {:.5g}")


def simplified(time, volts, tolerance):
    """The fewest points, in order, whose straight lines stay within tolerance of every point."""
    keep = [0]
    start = 0
    for end in range(2, time.size):
        span = slice(start + 1, end)
        line = np.interp(time[span], [time[start], time[end]], [volts[start], volts[end]])
        if np.max(np.abs(line - volts[span])) > tolerance:
            keep.append(end - 1)
            start = end - 1
    keep.append(time.size - 1)
    return time[keep], volts[keep]


def loop_gain_lines(vdd, vlock, divided, runs=GAIN_RUNS):
    """kg_pfd driving kg_cp as in the loop: the reference through the loop bench's two kit inverters
    and the divided clock replayed as kg_div drove it, early and late, the outputs held at vlock."""
    time, volts = divided
    level = vdd / 2
    rise = crossings(time, volts, level, "rise")
    if rise.size != 1:
        raise ModelError("the divided clock's recorded period must hold exactly one rising edge")
    lines, currents = [], []
    high = GAIN_PERIOD / 2 - 80e-12
    for name, offset in runs:
        first = GAIN_START + LOOP_REFERENCE_DELAY + offset - (rise[0] - time[0])
        lines += [f"vsrc{name} src{name} 0 pulse(0 {vdd} {GAIN_START:.4e} 80p 80p {high:.4e} {GAIN_PERIOD:.4e})",
                  f"xn1{name} srcb{name} src{name} 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 "
                  "pd=2.58 ps=2.58",
                  f"xp1{name} srcb{name} src{name} vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 "
                  "pd=4.58 ps=4.58",
                  f"xn2{name} ref{name} srcb{name} 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 "
                  "pd=2.58 ps=2.58",
                  f"xp2{name} ref{name} srcb{name} vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 "
                  "pd=4.58 ps=4.58",
                  f"cref{name} ref{name} 0 10f",
                  *divided_source(f"vdiv{name}", f"div{name}", "0", time, volts, first, GAIN_CYCLES),
                  *_detector_and_pump(name, vlock),
                  # the wire loads of kg_pll between the detector and the pump
                  *[f"cw{pin}{name} {pin}{name} 0 2f" for pin in ("up", "upb", "dn", "dnb")]]
        currents.append(f"i(vhold{name})")
    return lines, currents


def detector_gain(header, folder, vdd, vlock, divided=None):
    """Net charge that kg_pfd and kg_cp pass into vlock for each second of phase offset, in amperes,
    from a reference cycle with the divided edge GAIN_OFFSET early and one with it as late.

    With divided (one recorded period of kg_div's output, times and volts) the clocks reach kg_pfd
    as in the loop (loop_gain_lines), and the offsets are read from the clocks' crossings at kg_pfd.
    Returns the gain and a dict with the charge, the offset and the reset width of each run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    last = GAIN_START + (GAIN_CYCLES - 1) * GAIN_PERIOD
    stop = last + GAIN_PERIOD - GAIN_LEAD
    found = {}
    for run in GAIN_RUNS:
        # one session an offset, which costs less than both in one deck (pump_shapes)
        name = run[0]
        if divided is None:
            lines, currents = gain_lines(vdd, vlock, [run])
        else:
            lines, currents = loop_gain_lines(vdd, vlock, divided, [run])
        pins = [f"v({pin}{name})" for pin in ("ref", "div", "up", "dn")]
        text = _deck("model_gain.sp", {"header": list(header), "detectors": lines,
                                       "currents": " ".join(currents + pins), "stop": f"{stop:.4e}",
                                       "step": f"{GAIN_STEP:.4e}", "data": f"gain_{name}.txt"})
        _run(text, f"gain_{name}", folder)
        wave = _wave(folder, f"gain_{name}.txt", [name, *[f"{pin}_{name}" for pin in ("ref", "div", "up", "dn")]])
        inside = wave["time"] >= last - GAIN_LEAD
        if np.count_nonzero(inside) < 100:
            raise ModelError(f"too few samples in the last cycle of the detector gain's {name} run")
        charge = float(np.trapezoid(wave[name][inside], wave["time"][inside]))
        offset, reset = gain_pulses(wave["time"], wave[f"ref_{name}"], wave[f"div_{name}"], wave[f"up_{name}"],
                                    wave[f"dn_{name}"], vdd / 2, last)
        if divided is None:
            offset = GAIN_OFFSET if name == "late" else -GAIN_OFFSET
        found[name] = {"charge": charge, "offset": offset, "reset": reset}
    span = found["late"]["offset"] - found["early"]["offset"]
    if not span > GAIN_OFFSET:
        raise ModelError(f"the late and early runs' offsets differ by {span * 1e12:.1f} ps")
    gain = (found["late"]["charge"] - found["early"]["charge"]) / span
    if not gain > 0:
        raise ModelError(f"kg_pfd and kg_cp pass {gain * 1e6:.2f} uA for each second of offset")
    return gain, found


def gain_pulses(time, ref, div, up, dn, level, last):
    """Phase offset (divided edge less reference edge) of the cycle at `last` and the width of its
    trailing pulse, which is kg_pfd's reset delay."""
    refs = crossings(time, ref, level, "rise")
    divs = crossings(time, div, level, "rise")
    refs = refs[refs > last - GAIN_LEAD]
    divs = divs[divs > last - GAIN_LEAD]
    if refs.size == 0 or divs.size == 0:
        raise ModelError("no reference or divided edge in the detector gain run's last cycle")
    offset = float(divs[0] - refs[0])
    trailing = dn if offset > 0 else up
    rises = crossings(time, trailing, level, "rise")
    falls = crossings(time, trailing, level, "fall")
    start = max(refs[0], divs[0])
    rises = rises[(rises > start) & (rises < start + 2e-9)]
    if rises.size == 0:
        raise ModelError("no trailing pulse in the detector gain run's last cycle")
    ends = falls[falls > rises[0]]
    if ends.size == 0:
        raise ModelError("the trailing pulse in the detector gain run does not end")
    return offset, float(ends[0] - rises[0])


def shapes_charge(shapes, offset, reset):
    """Net charge that the model's pump passes in a cycle with this phase offset and reset width."""
    up, dn = shapes["up"], shapes["dn"]
    return (up.current * (reset + max(offset, 0.0)) + up.charge
            - dn.current * (reset + max(-offset, 0.0)) - dn.charge)


def with_detector_gain(shapes, gain, found=None):
    """Pump shapes whose width-following current gives `gain` between the two sides' mean and the
    measured charge for each second of phase offset. The fixed charge of each pulse is kept.

    With found (detector_gain's runs) the model's pump also passes the measured charge at the two
    offsets, q = gain * offset + q0: the difference from the kept fixed charges goes to the side
    that it favours as a charge passed with the width-following current (the kick). Returns the
    shapes, the ratio and the phase offset at which the measured charge is zero.
    """
    ratio = gain / (0.5 * (shapes["up"].current + shapes["dn"].current))
    scaled = {side: replace(shape, current=shape.current * ratio).check() for side, shape in shapes.items()}
    if found is None:
        return scaled, ratio, None
    early, late = found["early"], found["late"]
    balance = early["offset"] - early["charge"] / gain
    reset = 0.5 * (early["reset"] + late["reset"])
    missing = 0.5 * sum(run["charge"] - shapes_charge(scaled, run["offset"], reset) for run in (early, late))
    side = "up" if missing > 0 else "dn"
    shape = scaled[side]
    scaled[side] = replace(shape, charge=shape.charge + abs(missing), kick=shape.kick + abs(missing)).check()
    return scaled, ratio, float(balance)


def measure_loop_pump(header, folder, vdd, vlock, divided):
    """measure_pump for the loop's own clocks: the detector run takes the reference through the
    loop's inverters and the divided clock as kg_div drove it (divided: one recorded period, times
    and volts), and the model's pump passes the measured charge at both offsets. Returns the shapes,
    the fits' misses, the current ratio, the offset at which kg_pfd and kg_cp pass no net charge,
    and the runs' figures."""
    folder = Path(folder)
    shapes, misses = pump_shapes(header, folder, vdd, vlock)
    gain, found = detector_gain(header, folder, vdd, vlock, divided)
    shapes, ratio, balance = with_detector_gain(shapes, gain, found)
    return shapes, misses, ratio, balance, found


PRESET_INPUT_TOLERANCE = 1e-3
PRESET_TOLERANCE = 2e-3
TEST_CURRENT = 10e-6


def measure_filter(header, folder, vdd, vlock, band, vco=ROOT / "spice" / "kg_vco.spice", preset=None):
    """Pump currents at vlock, R, C1, C2 (with every load on vcn), generator pole and preset divider.

    The model's preset resistance comes from the resistance seen at C1, because kg_lf presets C1
    through its large switch and vcn through a small one, and C1's path sets the settling. When
    preset is given (kg_lf's preset voltage alone), the filter run must read the same voltage.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stopped = folder / "kg_vco_stopped.spice"
    stopped.write_text(stopped_vco(Path(vco).read_text()))
    text = _deck("model_filter.sp", {"header": list(header), "vco": stopped, "vlock": f"{vlock:.4f}",
                                     "bands": _bits(band, vdd), "vdd": vdd})
    log = _run(text, "filter", folder)
    found = spice.values(log)
    names = ("pump_up", "pump_dn", "hold_vcn", "preset_in", "preset_vcn", "preset_c1", "preset_load",
             "preset_c1_load")
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"filter run printed no {missing}")
    if abs(found["hold_vcn"] - vlock) > 0.01:
        raise ModelError(f"vcn sat at {found['hold_vcn']:.3f} V in the filter run, not at {vlock:.3f} V")
    if abs(found["preset_in"] - vdd) > PRESET_INPUT_TOLERANCE:
        raise ModelError(f"the preset input read {found['preset_in']:.3f} V in the filter run, not {vdd:.3f} V")
    if preset is not None and abs(found["preset_vcn"] - preset) > PRESET_TOLERANCE:
        raise ModelError(f"the filter run read the preset at {found['preset_vcn']:.4f} V, "
                         f"kg_lf alone at {preset:.4f} V")
    data = np.loadtxt(Path(folder) / "filter.txt", ndmin=2)
    if data.shape[1] != 5 or data.shape[0] < 20:
        raise ModelError(f"filter.txt: expected 5 columns of ac data, got {data.shape}")
    frequency = data[:, 0]
    vcn = data[:, 1] + 1j * data[:, 2]
    vcp = data[:, 3] + 1j * data[:, 4]
    loop = (frequency >= 1e4) & (frequency <= 1e9)
    r, c1, c2 = fit_filter(frequency[loop], 1 / vcn[loop])
    at_vcn = (found["preset_load"] - found["preset_vcn"]) / TEST_CURRENT
    at_c1 = (found["preset_c1_load"] - found["preset_c1"]) / TEST_CURRENT
    return {
        "icp_up": found["pump_up"],
        "icp_dn": found["pump_dn"],
        "r": r,
        "c1": c1,
        "c2": c2,
        "pole_hz": pole_frequency(frequency, vcp / vcn),
        "preset_v": found["preset_vcn"],
        "preset_ohms": preset_resistance(r, at_c1),
        "preset_c1_ohms": at_c1,
        "preset_vcn_ohms": at_vcn,
    }


def measure_preset(header, folder, vdd):
    """Voltage that kg_lf's preset divider puts on vcn."""
    log = _run(_deck("model_preset.sp", {"header": list(header)}), "preset", folder)
    found = spice.values(log)
    if "preset_vcn" not in found:
        raise ModelError("the preset run printed no preset_vcn")
    if not 0.2 * vdd < found["preset_vcn"] < 0.8 * vdd:
        raise ModelError(f"the preset voltage {found['preset_vcn']:.3f} V is outside the control range")
    return found["preset_vcn"]


PFD_PERIOD = 8e-9
PFD_START = 5e-9
PFD_SWEEP = 80e-12
PFD_FIRST = 0.45e-9
PFD_CYCLES = 24


def detector_run(header, folder, period, delay, sweep, cycles, max_step):
    """Waves of kg_pfd loaded by kg_cp, with the divided edge at delay and sweep later every cycle."""
    divided = period + sweep
    text = _deck("model_pfd.sp", {
        "header": list(header), "start": f"{PFD_START:.4e}", "high": f"{period / 2 - 80e-12:.4e}",
        "period": f"{period:.4e}", "delay": f"{delay:.4e}",
        "divided_high": f"{divided / 2 - 80e-12:.4e}", "divided_period": f"{divided:.4e}",
        "stop": f"{PFD_START + cycles * period:.4e}", "max_step": max_step})
    _run(text, "pfd", folder)
    return _wave(folder, "pfd.txt", ["ref", "div", "up", "lockwin", "goodwin"])


def measure_detector(header, folder, vdd):
    """t_pfd, t_reset and the lock window of kg_pfd loaded by kg_cp.

    The divided edge lags a little more every cycle, so one run gives the delays and the lock
    window for a late divided edge. The model's window is symmetric, and the early side is taken
    to match (the two sides differed by about 14 ps at tt_1v80_27C).
    """
    wave = detector_run(header, folder, PFD_PERIOD, PFD_START + PFD_FIRST, PFD_SWEEP, PFD_CYCLES, "100p")
    return detector_figures(wave, vdd)


# the clock-good window is a few hundred ps, so the divided edge walks through it in fine steps,
# from early to late in one run. A 100 ps time step reads the early side 19 ps narrow at
# tt_1v80_27C, and 40 ps the late side 10 ps narrow; 20 ps and 10 ps agree. The walk starts
# 20 ps beyond the widest window that the rows accept, so a wider one fails as too wide.
GOOD_PERIOD = 4e-9
GOOD_STEP = 10e-12
GOOD_REACH = 0.32e-9
GOOD_MAX_STEP = "20p"


def measure_good_window(header, folder, vdd):
    """Clock-good window of kg_pfd loaded by kg_cp, for an early and for a late divided edge."""
    # two cycles more than the span, so that the last one read is as far late as the first is early
    cycles = int(round(2 * GOOD_REACH / GOOD_STEP)) + 2
    wave = detector_run(header, folder, GOOD_PERIOD, PFD_START - GOOD_REACH, GOOD_STEP, cycles, GOOD_MAX_STEP)
    return good_window_figures(wave, vdd)


def paired_edges(wave, level, run):
    """Rising reference edges and the divided edges' offsets from them, paired in order."""
    ref = crossings(wave["time"], wave["ref"], level, "rise")
    div = crossings(wave["time"], wave["div"], level, "rise")
    count = min(ref.size, div.size)
    if count < 10:
        raise ModelError(f"too few edges in the {run} run")
    return ref[:count], div[:count] - ref[:count]


def good_window_figures(wave, vdd):
    """Early and late clock-good window from a run whose divided edge moves from early to late."""
    time, level = wave["time"], vdd / 2
    ref, error = paired_edges(wave, level, "clock-good")
    if np.any(np.diff(error) <= 0) or error[0] >= 0 or error[-1] <= 0:
        raise ModelError("the divided edge must move from early to late")

    # goodwin of each cycle, read before the next reference edge
    samples = np.interp(ref[1:] - 0.2e-9, time, wave["goodwin"]) > level
    error = error[:-1]
    inside = np.nonzero(samples)[0]
    if inside.size == 0:
        raise ModelError("goodwin never rose in the run")
    if inside[0] == 0 or inside[-1] == samples.size - 1:
        raise ModelError(f"goodwin is not low at both ends of the run: the window is wider than "
                         f"{-error[0] * 1e12:.0f} ps early or {error[-1] * 1e12:.0f} ps late")
    first, last = inside[0], inside[-1]
    if not np.all(samples[first:last + 1]):
        raise ModelError("goodwin does not open and close exactly once")
    return {"good_early_s": float(-0.5 * (error[first - 1] + error[first])),
            "good_late_s": float(0.5 * (error[last] + error[last + 1]))}


def detector_figures(wave, vdd):
    """t_pfd, t_reset and window_s from a run whose divided edge lags more every cycle."""
    time, level = wave["time"], vdd / 2
    ref, error = paired_edges(wave, level, "detector")
    if np.any(error <= 0) or np.any(np.diff(error) <= 0):
        raise ModelError("the divided edge must lag more every cycle")

    # delay from the reference pin to up, and the reset delay, over the first nanosecond of lag
    rise = crossings(time, wave["up"], level, "rise")
    fall = crossings(time, wave["up"], level, "fall")
    early = error < 1e-9
    if np.count_nonzero(early) < 3 or rise.size < 3:
        raise ModelError("too few up pulses")
    index = np.clip(np.searchsorted(rise, ref[early]), 0, rise.size - 1)
    delay = rise[index] - ref[early]
    if np.any(delay <= 0) or np.any(delay > 2e-9):
        raise ModelError("up does not follow the reference edge")
    ends = fall[np.clip(np.searchsorted(fall, rise[index]), 0, fall.size - 1)]
    reset = ends - rise[index] - error[early]

    # lockwin of each cycle, read before the next edge, after the first two cycles
    samples = np.interp(ref[1:] - 0.2e-9, time, wave["lockwin"]) > level
    samples, lag = samples[2:], error[:-1][2:]
    if not (samples.any() and (~samples).any()):
        raise ModelError("lockwin never changes")
    last = np.nonzero(samples)[0][-1]
    if not np.all(samples[:last + 1]) or np.any(samples[last + 1:]):
        raise ModelError("lockwin does not close exactly once as the lag grows")
    return {"t_pfd": float(np.median(delay)), "t_reset": float(np.median(reset)),
            "window_s": float(0.5 * (lag[last] + lag[last + 1]))}


DIV_PERIOD = 1.25e-9
DIV_RELEASE = 5.3e-9


def measure_divider(header, folder, vdd):
    """kg_div's delay t_div from its input edge and div_start, input cycles from release to the first edge."""
    stop = DIV_RELEASE + 3.2 * 16 * DIV_PERIOD
    text = _deck("model_div.sp", {"header": list(header), "divider": ROOT / "spice" / "kg_div.spice",
                                  "high": f"{DIV_PERIOD / 2 - 50e-12:.4e}", "period": f"{DIV_PERIOD:.4e}",
                                  "release": f"{DIV_RELEASE:.4e}", "release_end": f"{DIV_RELEASE + 0.1e-9:.4e}",
                                  "step": f"{DIV_PERIOD / 25 * 1e12:.1f}p", "stop": f"{stop:.4e}"})
    _run(text, "div", folder)
    wave = _wave(folder, "div.txt", ["fin", "fout"])
    return divider_figures(wave["time"], wave["fin"], wave["fout"], vdd, DIV_RELEASE + 0.05e-9, 16)


def divider_figures(time, fin, fout, vdd, release, ratio):
    inputs = crossings(time, fin, vdd / 2, "rise")
    outputs = crossings(time, fout, vdd / 2, "rise")
    outputs = outputs[outputs > release]
    if outputs.size < 3:
        raise ModelError(f"the divider gave {outputs.size} edges after release, 3 wanted")
    counts = np.diff(np.searchsorted(inputs, outputs))
    if not np.all(counts == ratio):
        raise ModelError(f"the divider counted {counts.tolist()}, not {ratio}")
    before = inputs[np.searchsorted(inputs, outputs[1:]) - 1]
    t_div = float(np.mean(outputs[1:] - before))
    first = np.count_nonzero((inputs > release) & (inputs <= outputs[0] - t_div + 1e-12))
    return {"t_div": t_div, "div_start": first - 0.5}


# tuning points beside the preset voltage, on the side of the target
CURVE = (0.04, 0.12)
FIRST_BANDS = (4, 8, 12)
# a quadratic through bands 4, 8 and 12 put every other band that the search measured within
# 2.3 % of its frequency at the preset voltage at the three corners, so a band predicted closer
# than this to the target is planned both ways
BAND_MARGIN = 0.05


class _Unsure(Exception):
    def __init__(self, band):
        super().__init__(band)
        self.band = band


def search_trials(fast):
    """Bands in the order kg_search tries them, where fast(band) tells whether the band runs above the target.

    One bit is set a step from the top and cleared again when the band is fast; the fourth band's
    neighbour on the side of the target is tried last.
    """
    trial, tried = 8, []
    for step in range(4):
        tried.append(trial)
        above = fast(trial)
        if step < 3:
            mask = 8 >> step
            trial = (trial & ~mask if above else trial) | mask >> 1
        elif above:
            trial -= 1
        elif trial < BANDS - 1:
            trial += 1
        else:
            return tried
    tried.append(trial)
    return tried


def planned_bands(seen, predict, target):
    """Every band that kg_search can try, given the measured bands and a prediction for the rest.

    A band whose prediction lies within BAND_MARGIN of the target is followed both ways.
    """
    found, pending = set(), [{}]
    while pending:
        forced = pending.pop()

        def fast(band):
            if band in seen:
                return seen[band] > target
            if band in forced:
                return forced[band]
            guess = predict(band)
            if abs(guess - target) > BAND_MARGIN * target:
                return guess > target
            raise _Unsure(band)

        try:
            found.update(search_trials(fast))
        except _Unsure as unsure:
            pending += [{**forced, unsure.band: True}, {**forced, unsure.band: False}]
    return found


def _rising(seen):
    order = sorted(seen)
    if np.any(np.diff([seen[band] for band in order]) <= 0):
        raise ModelError("the frequency at the preset voltage does not rise with the band: "
                         + ", ".join(f"{band}: {seen[band] / 1e6:.1f}" for band in order))


def closest_band(measure, target):
    """Band whose frequency at the preset voltage is closest to target, in two ngspice sessions.

    measure(bands) gives the frequencies of a list of bands at the preset voltage. Bands 4, 8 and 12
    come first. A quadratic through them predicts the others, and the second session runs every
    band that kg_search can then try, which holds the bands on both sides of the target. Only a
    prediction that misses by more than BAND_MARGIN calls measure a third time.
    """
    seen = dict(zip(FIRST_BANDS, measure(list(FIRST_BANDS))))
    _rising(seen)
    fit = np.polyfit(FIRST_BANDS, [seen[band] for band in FIRST_BANDS], 2)
    rest = sorted(planned_bands(seen, lambda band: np.polyval(fit, band), target) - set(seen))
    while rest:
        seen.update(zip(rest, measure(rest)))
        _rising(seen)
        rest = sorted(planned_bands(seen, lambda band: np.polyval(fit, band), target) - set(seen))
    band = min(seen, key=lambda code: abs(seen[code] - target))
    other = band + 1 if seen[band] < target else band - 1
    if 0 <= other < BANDS and other not in seen:
        raise ModelError(f"band {other} beside the closest band {band} was not measured")
    return band, seen


def curve_volts(preset, frequency, target):
    """Control voltages of the tuning points for a band that runs at frequency at the preset voltage."""
    side = 1.0 if frequency < target else -1.0
    return [preset + side * step for step in CURVE]


def measure_tuning(header, folder, vdd, preset, target=800e6, vco=ROOT / "spice" / "kg_vco.spice"):
    """Band closest to target at the preset voltage, the bands measured there, that band's tuning
    table (grid and frequencies) and its lock voltage, in three ngspice sessions."""
    def ring(points, name):
        return measure_oscillator(header, Path(folder) / "ring", vdd, points, name=name, vco=vco)

    sessions = iter(("search", "bracket", "bracket_2", "bracket_3"))
    band, seen = closest_band(lambda bands: ring([(b, preset) for b in bands], next(sessions)), target)
    volts = curve_volts(preset, seen[band], target)
    curve = dict(zip(volts, ring([(band, v) for v in volts], "curve")))
    curve[preset] = seen[band]
    vlock = lock_voltage(list(curve), list(curve.values()), target)
    grid = sorted(curve)
    return band, seen, grid, [curve[v] for v in grid], vlock


def lock_voltage(volts, freqs, target):
    """Control voltage for target on the table segment that brackets it.

    The segment is bent by a quadratic through a rising neighbour where there is one. Only the
    points next to the lock voltage must rise; a falling stretch elsewhere is left to the
    oscillator bench.
    """
    volts, freqs = np.asarray(volts, dtype=float), np.asarray(freqs, dtype=float)
    order = np.argsort(volts)
    volts, freqs = volts[order], freqs[order]
    if volts.size < 2:
        raise ModelError("two points are needed for the lock voltage")
    rising = np.diff(freqs) > 0
    brackets = [k for k in range(volts.size - 1) if rising[k] and freqs[k] <= target <= freqs[k + 1]]
    if brackets:
        segment = brackets[0]
    elif target < freqs[0] and rising[0]:
        segment = 0
    elif target > freqs[-1] and rising[-1]:
        segment = volts.size - 2
    else:
        raise ModelError(f"no rising stretch of the table reaches {target / 1e6:.0f} MHz: "
                         f"{np.round(freqs / 1e6, 1)} MHz at {np.round(volts, 3)} V")
    pick = [segment, segment + 1]
    for extra in (segment - 1, segment + 2):
        trial = sorted(pick + [extra])
        if 0 <= extra < volts.size and np.all(np.diff(freqs[trial]) > 0):
            pick = trial
            break
    low, high = volts[segment], volts[segment + 1]
    if len(pick) == 2:
        return float(low + (target - freqs[segment]) * (high - low) / (freqs[segment + 1] - freqs[segment]))
    fit = np.polyfit(volts[pick], freqs[pick], 2)
    span = high - low
    grid = np.linspace(low - span, high + span, 3001)
    slope = np.polyval(np.polyder(fit), grid) > 0
    if not np.any(slope):
        raise ModelError("no rising stretch in the fitted curve")
    curve = np.polyval(fit, grid[slope])
    return float(grid[slope][np.argmin(np.abs(curve - target))])


def measure_parameters(header, folder, vdd, target=800e6, vco=ROOT / "spice" / "kg_vco.spice", good=True):
    """ModelParams of the corner's netlist for the band closest to target at the preset voltage.

    The table is measured in that band only, at the preset voltage and at the offsets in CURVE
    from it towards the target. The other bands' rows repeat that row and must not be used;
    source["bands"] names the measured band. Returns the parameters and a dict of the figures read on the way.
    Without good the clock-good window is the typical one (source["good_window_s"] says so), for
    benches whose figures do not read goodwin.
    """
    folder = Path(folder)
    preset = measure_preset(header, folder / "preset", vdd)
    band, seen, grid, row, vlock = measure_tuning(header, folder, vdd, preset, target, vco)
    blocks = measure_filter(header, folder / "filter", vdd, vlock, band, vco, preset)
    detector = measure_detector(header, folder / "pfd", vdd)
    if good:
        window = measure_good_window(header, folder / "good", vdd)
    else:
        typical = ModelParams.typical().good_window_s
        window = {"good_early_s": typical, "good_late_s": typical}
    divider = measure_divider(header, folder / "div", vdd)
    params = ModelParams(
        vdd=vdd, grid_v=grid, table_hz=[list(row) for _ in range(BANDS)],
        icp_up=blocks["icp_up"], icp_dn=blocks["icp_dn"], r=blocks["r"], c1=blocks["c1"], c2=blocks["c2"],
        pole_hz=blocks["pole_hz"], preset_v=preset, preset_ohms=blocks["preset_ohms"],
        t_bias=ModelParams.typical().t_bias, t_pfd=detector["t_pfd"], t_reset=detector["t_reset"],
        t_div=divider["t_div"], window_s=detector["window_s"],
        good_window_s=0.5 * (window["good_early_s"] + window["good_late_s"]), div_start=divider["div_start"],
        source={"bands": [band], "t_bias": "typical", "good_window_s": "measured" if good else "typical"},
    ).check()
    info = {"band": band, "vlock": vlock, "preset": preset, "seen": seen, "kvco": params.kvco(band, vlock),
            "preset_c1_ohms": blocks["preset_c1_ohms"], "preset_vcn_ohms": blocks["preset_vcn_ohms"],
            **detector, **window, **divider}
    return params, info


# loop responses from the behavioural runs

def modulated_edges(count, period, start, tones, amplitude):
    """Rising reference edge times, phase-modulated by a sine of `amplitude` seconds at each tone."""
    times = start + period * np.arange(count)
    offset = sum(amplitude * np.sin(2 * np.pi * tone * (times - start)) for tone in tones)
    return times + offset


def reference_lines(name, plus, minus, edges, vdd, period, ramp=50e-12):
    """A PWL source whose rising edges cross vdd/2 exactly at `edges`, on a breakpoint 1 mV above it."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - ramp / 2, 0.0), (edge, vdd / 2 + 1e-3), (edge + ramp / 2, vdd),
                   (edge + period / 2 - ramp / 2, vdd), (edge + period / 2 + ramp / 2, 0.0)]
    return pwl_lines(name, plus, minus, points, "{:.6e} {:.4g}")


def pwl_lines(name, plus, minus, points, form):
    """A PWL voltage source over (time, value) points, six to a continuation line, each written with form."""
    lines = [f"{name} {plus} {minus} pwl("]
    for first in range(0, len(points), 6):
        lines.append("+ " + " ".join(form.format(t, v) for t, v in points[first:first + 6]))
    lines.append("+ )")
    return lines


def tone_fit(time, values, tones):
    """Complex amplitude of each tone (sin as the real axis) by least squares with an offset and a drift."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 4 * len(tones) + 2:
        raise ModelError("too few samples for the tones")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ModelError("non-finite samples")
    columns = [np.ones_like(time), time - time.mean()]
    for tone in tones:
        columns += [np.sin(2 * np.pi * tone * time), np.cos(2 * np.pi * tone * time)]
    solution = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)[0]
    return solution[2::2] + 1j * solution[3::2]


def closed_loop_response(ref_edges, div_edges, start, tones, amplitude, after):
    """Divided-edge phase over reference-edge phase at each tone, from edges after `after`."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    ref_edges = ref_edges[ref_edges > after]
    errors = phase_errors(ref_edges, div_edges)
    divided = ref_edges + errors
    period = np.median(np.diff(ref_edges))
    nominal = start + period * np.round((ref_edges - start) / period)
    return tone_fit(nominal - start, divided - nominal, tones) / amplitude


def loop_gain_response(ref_edges, div_edges, shift, start, tones):
    """Open-loop gain at each tone with the loop broken at the detector's divided input.

    The detector sees the divided edges; shift(t) is the delay added to them at the break, so the
    loop's own edges are the seen ones less the shift, and the gain is minus their ratio.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    seen = phase_errors(ref_edges, div_edges)
    own = seen - shift(ref_edges + seen)
    times = ref_edges - start
    after = tone_fit(times, seen, tones)
    before = tone_fit(times, own, tones)
    if np.any(np.abs(after) == 0):
        raise ModelError("no injection seen at the detector")
    return -before / after


def falling_through(tones, magnitude, level):
    """Frequency where magnitude first falls through level going up in frequency, log-interpolated."""
    tones = np.asarray(tones, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if tones.size < 2 or np.any(np.diff(tones) <= 0):
        raise ModelError("tones must be at least two and rising")
    above = magnitude >= level
    if not above[0]:
        raise ModelError(f"the response is already below {level:.3f} at the lowest tone")
    fall = np.nonzero(above[:-1] & ~above[1:])[0]
    if fall.size == 0:
        raise ModelError(f"the response does not fall through {level:.3f} within the tones")
    k = fall[0]
    x = np.log(tones[k:k + 2])
    y = np.log(magnitude[k:k + 2])
    return float(np.exp(x[0] + (np.log(level) - y[0]) * (x[1] - x[0]) / (y[1] - y[0]))), k


def bandwidth_from(tones, response):
    """-3 dB bandwidth (Hz) from the closed-loop response at the tones."""
    return falling_through(tones, np.abs(response), 1 / np.sqrt(2))[0]


def margin_from(tones, gain):
    """Crossover (Hz) and phase margin (deg) from the open-loop gain at the tones."""
    crossover, k = falling_through(tones, np.abs(gain), 1.0)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    x = np.log(tones[k:k + 2])
    at = np.interp(np.log(crossover), x, phase[k:k + 2])
    at = (at + 360.0) % 360.0 - 360.0
    return crossover, float(180.0 + at)


# clk_out after a supply step, from the ring's frequency offset on the push input

# kg_vco_va's push scale
PUSH_HZ_PER_V = 1e6
SUPPLY_PERIOD = 20e-9
SUPPLY_START = 10e-9
SUPPLY_RELEASE_EDGE = 2
SUPPLY_MAX_STEP = 100e-12
SUPPLY_RISE = 1e-12
# the runs are the same deck up to the step, so their edges there must agree within a femtosecond
SUPPLY_ALIKE = 1e-15
SUPPLY_LOCK_CYCLES = 10
SUPPLY_LATE_MARGIN = 1.01


class SupplyStep(NamedTuple):
    peak: float
    time: np.ndarray
    shift: np.ndarray


def offset_samples(offset_time, offset_hz):
    """offset_time and offset_hz as float arrays, after checking that they describe one offset."""
    try:
        time = np.asarray(offset_time, dtype=float)
        value = np.asarray(offset_hz, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"the offset is not numbers: {error}") from error
    if time.ndim != 1 or time.shape != value.shape or time.size == 0:
        raise ModelError(f"offset_time and offset_hz must be equal 1-d arrays, not {time.shape} and {value.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ModelError("the offset holds a sample that is not a finite number")
    if time[0] < 0 or np.any(np.diff(time) <= 0):
        raise ModelError("offset_time must start at 0 or later and rise at every sample")
    return time, value


def push_lines(name, plus, minus, at, offset_time, offset_hz, scale=1.0):
    """A PWL source for the push input, zero up to the step at `at` and then the samples times scale.

    A first sample at the step itself is reached SUPPLY_RISE before it, so that the offset jumps on the step.
    """
    time, value = offset_samples(offset_time, offset_hz)
    points = [(0.0, 0.0), (at - SUPPLY_RISE if time[0] == 0 else at, 0.0)]
    points += [(at + t, scale * v / PUSH_HZ_PER_V) for t, v in zip(time, value)]
    return pwl_lines(name, plus, minus, points, "{:.9e} {:.6e}")


def edge_shift(still, pushed, at):
    """Edge-by-edge shift of the pushed run's clk_out against the run without the step (positive: late).

    Edges are matched by count from the start. Before `at` the runs must agree, and the largest
    shift after it, with its sign, must come before the last quarter of the edges, or the run
    ended before the excursion had passed.
    """
    still = np.asarray(still, dtype=float)
    pushed = np.asarray(pushed, dtype=float)
    if still.ndim != 1 or pushed.ndim != 1:
        raise ModelError("edge times must be 1-d arrays")
    count = min(still.size, pushed.size)
    if not (np.all(np.isfinite(still[:count])) and np.all(np.isfinite(pushed[:count]))):
        raise ModelError("an edge time is not a finite number")
    if np.any(np.diff(still) <= 0) or np.any(np.diff(pushed) <= 0):
        raise ModelError("edge times must rise")
    still, shift = still[:count], pushed[:count] - still[:count]
    before = still < at
    if not before.any():
        raise ModelError("no clk_out edge before the step")
    if np.max(np.abs(shift[before])) > SUPPLY_ALIKE:
        raise ModelError(f"the runs differ by {np.max(np.abs(shift[before])) * 1e12:.3g} ps before the step")
    edges, shift = still[~before], shift[~before]
    if edges.size < 8:
        raise ModelError(f"{edges.size} clk_out edges after the step in both runs, 8 wanted")
    worst = int(np.argmax(np.abs(shift)))
    # the reference filter's tail holds the shift nearly flat for many microseconds, so a late
    # sample only counts when it lies clearly above the earlier ones
    late = int(0.75 * edges.size)
    if np.max(np.abs(shift[late:])) > SUPPLY_LATE_MARGIN * np.max(np.abs(shift[:late])):
        raise ModelError(f"the largest shift comes at {(edges[worst] - at) * 1e9:.0f} ns of "
                         f"{(edges[-1] - at) * 1e9:.0f} ns after the step, so the run ends too soon")
    return SupplyStep(float(shift[worst]), edges - at, shift)


def supply_step(params, band, vlock, offset_time, offset_hz, folder, settle=1.5e-6, after=3e-6):
    """clk_out's movement in the loop model at n = 16 when the oscillator's frequency moves by offset_hz.

    offset_hz(offset_time) is the ring's frequency offset in Hz against the time after the step, and
    it holds its last value beyond the last sample. The loop starts in lock with vcn and C1 at vlock
    and the divider released on a reference edge. The offset begins on the first reference edge
    `settle` or more after the release, and the run ends `after` past the step. The same deck runs
    again with the offset at zero and the same breakpoints. Returns a SupplyStep with the largest
    shift of the divided clock's rising edges against that run, in seconds with its sign (positive
    when late), the time of each edge after the step and the shift of each edge. The divided clock is
    the oscillator's phase over n, so its edges move by the same time as clk_out's, and the model
    runs without drawing clk_out, which costs about ten times the CPU.
    """
    time, value = offset_samples(offset_time, offset_hz)
    if not (isinstance(band, (int, np.integer)) and 0 <= band < BANDS):
        raise ModelError(f"band must be 0 to {BANDS - 1}, not {band!r}")
    if not (settle > 0 and after > 0):
        raise ModelError("settle and after must be positive")
    if time[-1] > after:
        raise ModelError(f"the offset's last sample at {time[-1] * 1e6:.3g} us lies beyond the run's "
                         f"{after * 1e6:.3g} us after the step")
    folder = Path(folder)
    latency = params.div_start / params.frequency(band, vlock) + params.t_div
    released = SUPPLY_START + SUPPLY_RELEASE_EDGE * SUPPLY_PERIOD
    release = released - latency
    at = SUPPLY_START + SUPPLY_PERIOD * np.ceil((released + settle - SUPPLY_START) / SUPPLY_PERIOD - 1e-9)
    stop = at + after
    ref_edges = SUPPLY_START + SUPPLY_PERIOD * np.arange(int(stop / SUPPLY_PERIOD) + 2)
    values = {
        "model": model_lines(params),
        "osdi": osdi_lines(),
        "vdd": params.vdd,
        "reference": reference_lines("vref", "src", "0", ref_edges, params.vdd, SUPPLY_PERIOD),
        "release": f"{release:.6e}",
        "release_end": f"{release + 0.1e-9:.6e}",
        "bits": " ".join("on" if band >> bit & 1 else "off" for bit in range(4)),
        "vlock": f"{vlock:.5f}",
        "stop": f"{stop:.6e}",
        "step": f"{SUPPLY_MAX_STEP:.4e}",
    }
    edges = {}
    for name, scale in (("still", 0.0), ("pushed", 1.0)):
        values.update(push=push_lines("vpush", "push", "0", at, time, value, scale), data=f"{name}.txt")
        _run(spice.fill(BENCHES / "model_supply.sp", values), name, folder)
        wave = _wave(folder, f"{name}.txt", ["div_clk"])
        divided = crossings(wave["time"], wave["div_clk"], params.vdd / 2, "rise")
        edges[name] = divided
        last = ref_edges[ref_edges < at][-SUPPLY_LOCK_CYCLES:]
        try:
            errors = phase_errors(last, divided)
        except MeasureError as error:
            raise ModelError(f"the {name} run: {error}") from error
        if np.max(np.abs(errors)) > params.window_s:
            raise ModelError(f"the {name} run is not locked at the step: the divided edge is "
                             f"{np.max(np.abs(errors)) * 1e9:.2f} ns off the reference")
    return edge_shift(edges["still"], edges["pushed"], at)


# the ring's frequency after the supply step, on transistors

SUPPLY_DROP = 10e-3
SUPPLY_EDGE = 1e-9
# the ring starts at 1 ns on a regulator already settled with the bias; its load step leaves a tail
# on vreg that still speeds the ring up by 3e-4 between 40-60 ns and 60-80 ns at ss_1v71_m40C (band
# 12, 0.76 V) and has died out by 70 ns, so the ring's own frequency is read from 70 ns and the step
# comes at 110 ns
SUPPLY_RING_SETTLED = 70e-9
SUPPLY_RING_AT = 110e-9
SUPPLY_RING_AFTER = 60e-9
# the run with vdd lower from the start only needs its frequency once the ring has settled
SUPPLY_RING_LOWERED = 100e-9
SUPPLY_RING_STEP = 25e-12
SUPPLY_SMOOTH = 4
SUPPLY_END_CYCLES = 16
# the two halves of a settled ring's steady window agree within 2e-4 (0.16 MHz at 800 MHz), against
# final offsets of several MHz; single cycles alternate by up to 1.4e-3 with the divider's state and
# the 25 ps steps, so only means are compared
SUPPLY_STEADY = 2e-4
# kg_reg alone, for its reference filter's time constant
SUPPLY_REG_AT = 1e-6
SUPPLY_REG_STOP = 400e-6
SUPPLY_REG_MAX_STEP = 200e-9
SUPPLY_REG_FIT_FROM = 5e-6
SUPPLY_TAIL_POINTS = 40
# the largest movement comes within 50 ns of the step at every corner; the reference filter's tail
# then holds the shift below it (tt_1v80_27C: 6.1 and 6.6 ps at 1.3 and 2.6 us after a 10.0 ps peak,
# ss_1v71_m40C: 8.4 and 11.1 ps after 22.2 ps), so 2 us shows the peak, and edge_shift stops the bench
# if the last quarter rises above it. The loop starts in lock at the lock voltage and is locked
# (SUPPLY_LOCK_CYCLES) 0.4 us after the release; the run without the step takes out what is left
# of its start.
SUPPLY_AFTER = 2e-6
SUPPLY_SETTLE = 0.4e-6


class SupplyResponse(NamedTuple):
    time: np.ndarray
    offset: np.ndarray
    final: float
    tau: float


def _rising_edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ModelError("edge times must be a 1-d array")
    if not np.all(np.isfinite(edges)):
        raise ModelError("an edge time is not a finite number")
    if np.any(np.diff(edges) <= 0):
        raise ModelError("edge times must rise")
    return edges


def steady_frequency(edges, since, until):
    """Mean frequency of the cycles that start at or after `since` and end before `until`.

    There must be SUPPLY_END_CYCLES of them, and the means of their two halves must agree within
    SUPPLY_STEADY, or the ring has not settled.
    """
    edges = _rising_edges(edges)
    if not 0 <= since < until:
        raise ModelError("the steady window must start at 0 or later and end after it starts")
    inside = (edges[:-1] >= since) & (edges[1:] < until)
    if np.count_nonzero(inside) < SUPPLY_END_CYCLES:
        raise ModelError(f"{np.count_nonzero(inside)} steady cycles, {SUPPLY_END_CYCLES} wanted")
    frequency = 1.0 / np.diff(edges)[inside]
    mean = float(np.mean(frequency))
    half = frequency.size // 2
    if abs(np.mean(frequency[half:]) - np.mean(frequency[:half])) > SUPPLY_STEADY * mean:
        raise ModelError("the ring's frequency still moves in its steady window")
    return mean


def frequency_offset(stepped, since, at, smooth=SUPPLY_SMOOTH):
    """Per-cycle frequency of the stepped run less its own steady frequency over [since, at).

    Returns the time after `at` at which each cycle ends and the offset in Hz, as a running mean over
    `smooth` cycles.
    """
    stepped = _rising_edges(stepped)
    base = steady_frequency(stepped, since, at)
    offset = 1.0 / np.diff(stepped) - base
    ends = stepped[1:]
    after = ends > at
    if np.count_nonzero(after) < smooth + SUPPLY_END_CYCLES:
        raise ModelError(f"{np.count_nonzero(after)} cycles after the step, "
                         f"{smooth + SUPPLY_END_CYCLES} wanted")
    offset = np.convolve(offset, np.ones(smooth) / smooth, mode="full")[:offset.size]
    return ends[after] - at, offset[after]


def fit_exponential(time, value):
    """(final, step, tau) of value = final - step * exp(-time / tau), by least squares."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 8:
        raise ModelError("an exponential needs at least 8 samples in equal 1-d arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise ModelError("the samples must be finite and in rising time")
    span = time[-1] - time[0]
    guess = [value[-1], value[-1] - value[0], span / 3]

    def residual(x):
        return x[0] - x[1] * np.exp(-(time - time[0]) / x[2]) - value

    fit = least_squares(residual, guess, bounds=([-np.inf, -np.inf, span / 1e3], [np.inf, np.inf, span * 1e3]))
    scale = max(np.ptp(value), 1e-12)
    if not fit.success or np.max(np.abs(fit.fun)) > 0.05 * scale:
        raise ModelError("the samples do not follow one exponential")
    final, step, tau = fit.x
    return float(final), float(step * np.exp(time[0] / tau)), float(tau)


def tail_offset(response, after=SUPPLY_AFTER, points=SUPPLY_TAIL_POINTS):
    """The measured offset, then an exponential from its last cycles' mean to the final offset.

    The transistor run is short against the reference filter, so beyond it the offset moves as
    the filter does, with the time constant measured on kg_reg alone.
    """
    time, offset = offset_samples(response.time, response.offset)
    if not (response.tau > 0 and np.isfinite(response.final)):
        raise ModelError("the tail needs a positive time constant and a finite final offset")
    if after <= time[-1]:
        raise ModelError("the tail must reach past the measured offset")
    end = float(np.mean(offset[-SUPPLY_END_CYCLES:]))
    later = time[-1] + np.geomspace(1e-9, after - time[-1], points)
    tail = end + (response.final - end) * (1.0 - np.exp(-(later - time[-1]) / response.tau))
    return np.concatenate([time, later]), np.concatenate([offset, tail])


def supply_response(header, folder, vdd, band, vlock, vco=ROOT / "spice" / "kg_vco.spice"):
    """SupplyResponse of kg_vco at (band, vlock) to a SUPPLY_DROP step of vdd with a SUPPLY_EDGE edge.

    Two runs of one session: the step at SUPPLY_RING_AT, read against the same run's own frequency
    from SUPPLY_RING_SETTLED to the step, and a run with vdd lower by the drop from the start, whose
    regulator and reference have settled there, for the final offset. kg_reg alone gives the
    reference filter's time constant.
    """
    folder = Path(folder)
    stop = SUPPLY_RING_AT + SUPPLY_RING_AFTER
    at, edge = SUPPLY_RING_AT, SUPPLY_RING_AT + SUPPLY_EDGE
    supplies = {"stepped": f"pwl(0 {vdd} {at:.4e} {vdd} {edge:.4e} {vdd - SUPPLY_DROP} 1 {vdd - SUPPLY_DROP})",
                "lowered": f"pwl(0 {vdd - SUPPLY_DROP} {at:.4e} {vdd - SUPPLY_DROP} 1 {vdd - SUPPLY_DROP})"}
    runs = []
    for name, supply in supplies.items():
        end = SUPPLY_RING_LOWERED if name == "lowered" else stop
        runs += [f"alter @vsupply[pwl] = [ {supply[4:-1]} ]",
                 f"tran {SUPPLY_RING_STEP * 1e12:.1f}p {end * 1e9:.2f}n 0 {SUPPLY_RING_STEP * 1e12:.1f}p",
                 f"wrdata {name}.txt v(clk_out)", "destroy all"]
    bands = [f"vband{bit} bandin{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(4)]
    bands += [f"rband{bit} bandin{bit} band{bit} 1k" for bit in range(4)]
    text = _deck("model_supply_ring.sp", {"header": list(header), "vco": vco, "vcn": f"{vlock:.5f}",
                                          "bands": bands, "runs": runs})
    _run(text, "supply_ring", folder)
    edges = {}
    for name in supplies:
        wave = _wave(folder, f"{name}.txt", ["clk_out"])
        edges[name] = crossings(wave["time"], wave["clk_out"], vdd / 2, "rise")
    time, offset = frequency_offset(edges["stepped"], SUPPLY_RING_SETTLED, at)
    final = (steady_frequency(edges["lowered"], SUPPLY_RING_SETTLED, SUPPLY_RING_LOWERED)
             - steady_frequency(edges["stepped"], SUPPLY_RING_SETTLED, at))

    values = {"header": list(header), "at": f"{SUPPLY_REG_AT:.4e}", "at_end": f"{SUPPLY_REG_AT + SUPPLY_EDGE:.4e}",
              "drop": f"{SUPPLY_DROP}", "load_l": "1.5", "stop": f"{SUPPLY_REG_STOP:.4e}",
              "max_step": f"{SUPPLY_REG_MAX_STEP:.4e}"}
    _run(_deck("model_supply_reg.sp", values), "supply_reg", folder)
    wave = _wave(folder, "reg.txt", ["vreg"])
    keep = wave["time"] >= SUPPLY_REG_AT + SUPPLY_REG_FIT_FROM
    _, _, tau = fit_exponential(wave["time"][keep] - SUPPLY_REG_AT, wave["vreg"][keep])
    return SupplyResponse(time, offset, float(final), tau)
