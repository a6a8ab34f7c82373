from pathlib import Path

import numpy as np
import pytest

from kagelo import fastlock, model, spice

CASES = Path(__file__).parent / "cases"

CARD = """.subckt pair a b
npump a b pumpfilter
.model pumpfilter kg_cplf_va icp_up=1 icp_dn=1
+ r=2 c1=3
xother a b other
.ends
"""


def test_boost_goes_on_every_pump_card():
    text = fastlock.boosted_model(CARD + CARD.replace("pair", "twin"), 2.0, 0.5e-9)
    assert text.count("+ boost=2 boost_after=5e-10\n") == 2
    assert "+ r=2 c1=3\n+ boost=2" in text
    assert text.index("boost=2") < text.index("xother")


def test_boost_needs_a_pump_card():
    with pytest.raises(fastlock.FastlockError):
        fastlock.boosted_model(".subckt none a\n.ends\n", 1.0, 1e-9)
    with pytest.raises(fastlock.FastlockError):
        fastlock.boosted_model(CARD, -1.0, 1e-9)
    with pytest.raises(fastlock.FastlockError):
        fastlock.boosted_model(CARD, 1.0, 0.0)


def test_model_lines_inline_the_boosted_model():
    params = model.ModelParams.typical()
    lines = fastlock.model_lines(params, 2.0)
    assert not any(line.startswith(".include") and "kg_model" in line for line in lines)
    assert sum("boost=2 boost_after=" in line for line in lines) == 3
    assert any(line.startswith(".param kgm_icp_up=") for line in lines)


def test_boost_after_is_half_the_delay_line_less_the_clock():
    params = model.ModelParams.typical()
    # (1.05 + 0.181 - 0.283) / 2 ns at tt_1v80_27C, a phase error of about 0.29 ns
    assert fastlock.boost_after(params) == pytest.approx(0.474e-9, rel=1e-3)
    assert fastlock.boost_after(params) - params.t_reset == pytest.approx(0.293e-9, rel=1e-2)


@pytest.mark.parametrize("boost", [0, 2])
def test_pump_model_boosts_only_past_the_threshold(tmp_path, boost):
    text = spice.fill(CASES / "fastlock_pump.sp", {"boost": boost, "osdi": model.osdi_lines()})
    spice.run(text, "pump", tmp_path)
    wave = spice.read_wrdata(tmp_path / "pump.txt", ["short", "long", "down"])
    second = wave["time"] >= 20e-9
    charge = {name: np.trapezoid(wave[name][second], wave["time"][second]) for name in ("short", "long", "down")}

    # pulses are 20 ps longer at half the supply than their flat tops
    assert charge["short"] == pytest.approx(25e-6 * 0.32e-9, rel=0.02)
    assert charge["long"] == pytest.approx(25e-6 * (2.02e-9 + boost * 1.52e-9), rel=0.02)
    assert charge["down"] == pytest.approx(-20e-6 * (2.02e-9 + boost * 1.52e-9), rel=0.02)
