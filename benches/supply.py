#!/usr/bin/env python3
"""Supply step in lock: the loop model driven by kg_vco's measured answer to a 10 mV drop of vdd."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kagelo import measure, model, spice  # noqa: E402

TARGET = 800e6


class BenchError(RuntimeError):
    pass


def step_figures(header, folder, vdd, params, band, vlock):
    """Figures of the supply step in lock, for ModelParams that carry the pump's measured shape.

    The ring's frequency after vdd drops is read on transistors, then drives the loop model.
    """
    folder = Path(folder)
    # the loop starts in lock, so the bias start-up is left out, as in the model bench
    params = params.with_values(t_bias=1e-9).check()
    supply = model.supply_response(header, folder / "supply", vdd, band, vlock)
    offset_time, offset_hz = model.tail_offset(supply)
    step = model.supply_step(params, band, vlock, offset_time, offset_hz, folder / "supply_loop",
                             settle=model.SUPPLY_SETTLE, after=model.SUPPLY_AFTER)
    early = supply.offset[supply.time < 20e-9]

    print(f"# supply step of {model.SUPPLY_DROP * 1e3:.0f} mV: the ring's offset (MHz) "
          + ", ".join(f"{t * 1e9:.0f} ns {f / 1e6:+.3f}" for t, f in zip(supply.time[::8], supply.offset[::8])))
    print("# supply step: clk_out moves (ps) "
          + ", ".join(f"{t * 1e9:.0f} ns {d * 1e12:+.1f}" for t, d in zip(step.time[::64], step.shift[::64])))
    print("# step_ps is the largest movement of clk_out in the loop model driven by the ring's measured "
          "offset, then by an exponential with the reference filter's time constant towards the offset with "
          "vdd lower from the start")
    figures = {
        "step_ps": abs(step.peak) * 1e12,
        "step_signed_ps": step.peak * 1e12,
        "step_peak_us": float(step.time[np.argmax(np.abs(step.shift))]) * 1e6,
        "step_early_mhz": float(early[np.argmax(np.abs(early))]) / 1e6 if early.size else float("nan"),
        "step_end_mhz": float(np.mean(supply.offset[-model.SUPPLY_END_CYCLES:])) / 1e6,
        "step_final_mhz": supply.final / 1e6,
        "step_tau_us": supply.tau * 1e6,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not a number")
    return figures


def main():
    folder = spice.run_dir()
    header = spice.header_lines()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # band, lock voltage, filter, detector, divider and pump shape, as the model bench measures them
    params, info = model.measure_parameters(header, folder, vdd, TARGET, good=False)
    band, vlock = info["band"], info["vlock"]
    shapes, _, _ = model.measure_pump(header, folder / "pump", vdd, vlock)
    measured = spice.children_cpu()
    print(f"# band {band}, lock voltage {vlock:.4f} V, kvco {params.kvco(band, vlock) / 1e6:.1f} MHz/V")

    figures = {"band": band, "vlock_v": vlock,
               **step_figures(header, folder, vdd, params.with_values(pump_shape=shapes), band, vlock),
               "measure_cpu_s": measured, "cpu_s": spice.children_cpu()}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, spice.SimulationError, measure.MeasureError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        sys.exit(1)
