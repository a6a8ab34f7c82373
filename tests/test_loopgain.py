import subprocess
import sys
from pathlib import Path

import pytest

from kagelo.loopgain import LoopError, frequency_response, margins, read_row, table

PLAN = dict(icp=40e-6, r=16e3, c1=23e-12, c2=0.66e-12, kvco=250e6)


def test_plan_values():
    cross, margin, bandwidth = margins(**PLAN)
    assert cross == pytest.approx(1.59e6, rel=0.02)
    assert margin == pytest.approx(62.1, abs=0.5)
    assert bandwidth == pytest.approx(2.50e6, rel=0.02)


def test_first_plan_resistor_gives_wider_loop():
    bandwidth = margins(**{**PLAN, "r": 21e3})[2]
    assert bandwidth == pytest.approx(3.44e6, rel=0.02)


def test_doubled_gain_moves_the_answer():
    cross, margin, bandwidth = margins(**PLAN)
    double = margins(**{**PLAN, "icp": 80e-6})
    assert double[0] > 1.5 * cross
    assert double[2] > 1.5 * bandwidth
    assert margins(**{**PLAN, "kvco": 500e6}) == pytest.approx(double, rel=1e-6)


def test_swapped_sign_is_refused():
    # a falling tuning curve turns the feedback positive, which has no margin to report
    with pytest.raises(LoopError):
        margins(**{**PLAN, "kvco": -250e6})
    with pytest.raises(LoopError):
        margins(**{**PLAN, "icp": -40e-6})


def test_delay_costs_phase():
    short = margins(**PLAN, ref_period=2e-9)[1]
    assert short > margins(**PLAN)[1] + 5


def test_pole_costs_phase():
    assert margins(**PLAN, generator_pole=20e6)[1] < margins(**PLAN)[1] - 3


def test_closed_loop_is_unity_at_low_frequency():
    _, closed = frequency_response([1e3, 100e6], **PLAN)
    assert abs(closed[0]) == pytest.approx(1.0, abs=1e-3)
    assert abs(closed[1]) < 0.05


@pytest.mark.parametrize("bad", [{"icp": 0.0}, {"kvco": -250e6}, {"c1": float("nan")}])
def test_bad_values_fail(bad):
    with pytest.raises(LoopError):
        margins(**{**PLAN, **bad})


ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def table_run(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "loopgain.py"), str(folder)],
                          capture_output=True, text=True)


def test_table_reads_every_corner():
    rows = table(CASES / "model_run", ["tt_1v80_27C", "ss_1v71_m40C", "ff_1v89_105C"])
    assert rows["ss_1v71_m40C"]["kvco_mhz_v"] == 180
    assert rows["ff_1v89_105C"]["band"] == 1
    result = table_run(CASES / "model_run")
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("| ")]
    assert len(lines) == 4
    assert lines[2].startswith("| ss_1v71_m40C | 9 | 25.4 | 24.8 |")


def test_table_fails_on_a_garbled_or_missing_run(tmp_path):
    with pytest.raises(LoopError):
        read_row(CASES / "model_run_garbled" / "spec" / "model" / "ss_1v71_m40C" / "command.log")
    assert table_run(CASES / "model_run_garbled").returncode == 1
    assert table_run(tmp_path).returncode == 1
