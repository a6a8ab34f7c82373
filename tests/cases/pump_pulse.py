"""Writes pump_pulse.txt: a 25 uA, 200 ps pulse at 10 ns on a 1 nA leak, with 1 fC given up after it, half of it by 2 ns."""
from pathlib import Path

import numpy as np

lag = 1.8e-9 / np.log(2)
coarse = np.arange(0, 40e-9, 50e-12)
fine = np.arange(9.9e-9, 10.5e-9, 5e-12)
time = np.unique(np.round(np.concatenate((coarse, fine, [40e-9])), 15))
current = np.where((time >= 10e-9) & (time < 10.2e-9), 25e-6, 0.0) + 1e-9
after = time >= 10.2e-9
current[after] += 1e-15 / lag * np.exp(-(time[after] - 10.2e-9) / lag)
lines = ["# time current; synthetic 5 fC pulse with a 1 fC tail on a 1 nA leak, written by pump_pulse.py"]
lines += [f"{t:.4e} {i:.6e}" for t, i in zip(time, current)]
(Path(__file__).parent / "pump_pulse.txt").write_text("\n".join(lines) + "\n")
