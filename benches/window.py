#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kagelo import measure, model, spice  # noqa: E402


def main():
    folder = spice.run_dir()
    header = spice.header_lines()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # kg_pfd loaded by kg_cp, the divided edge walking from early to late in 10 ps steps
    window = model.measure_good_window(header, folder / "good", vdd)
    figures = {
        "good_window_early_ps": window["good_early_s"] * 1e12,
        "good_window_late_ps": window["good_late_s"] * 1e12,
        "cpu_s": spice.children_cpu(),
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise model.ModelError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, spice.SimulationError, measure.MeasureError) as error:
        print(f"window bench failed: {error}", file=sys.stderr)
        sys.exit(1)
