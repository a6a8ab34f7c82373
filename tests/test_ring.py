import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("ring", Path(__file__).parents[1] / "benches" / "ring.py")
ring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring)


def wave(periods):
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    time = np.linspace(0.0, edges[-1], 200 * len(periods) + 1)
    phase = np.interp(time, edges, np.arange(edges.size))
    return time, 0.9 - 0.9 * np.cos(2 * np.pi * phase)


def test_steady_ring():
    time, node = wave(np.full(40, 1e-9))
    assert ring.settled_frequency(time, node, 0.9, 0.0) == pytest.approx(1e9, rel=1e-3)


def test_drifting_ring_has_not_settled():
    time, node = wave(np.linspace(1e-9, 1.1e-9, 40))
    with pytest.raises(ring.RingError, match="spread"):
        ring.settled_frequency(time, node, 0.9, 0.0)


def test_short_record():
    time, node = wave(np.full(20, 1e-9))
    with pytest.raises(ring.RingError, match="periods after start"):
        ring.settled_frequency(time, node, 0.9, 0.0)
