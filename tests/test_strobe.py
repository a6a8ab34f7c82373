import re
from pathlib import Path

import numpy as np
import pytest

from kagelo import strobe

FREQUENCY = 800e6
VDD = 1.8
ROOT = Path(__file__).resolve().parent.parent


def clock_wave(time, phase_deg, frequency=FREQUENCY, duty=0.5, edge=30e-12):
    """Clock between 0 and VDD whose edges cross VDD / 2 at phase_deg and duty of each period later."""
    period = 1 / frequency
    points, levels = [], []
    for cycle in range(-1, int(time[-1] / period) + 2):
        rise = (cycle + phase_deg / 360.0) * period
        fall = rise + duty * period
        points += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, points, levels)


def waves(strobe_phase=90.0, strobe_fall_phase=None, frequency=FREQUENCY, cycles=12, clock_duty=0.5):
    time = np.linspace(0, cycles / FREQUENCY, cycles * 1000 + 1)
    clock = clock_wave(time, 0.0, duty=clock_duty)
    fall = strobe_phase + 180.0 if strobe_fall_phase is None else strobe_fall_phase
    duty = ((fall - strobe_phase) % 360.0) / 360.0
    return time, clock, clock_wave(time, strobe_phase, frequency, duty)


def test_known_quarter():
    time, clock, late = waves(92.0)
    found = strobe.figures(time, clock, late, VDD, after=1e-9)
    assert found["phase_error_deg"] == pytest.approx(2.0, abs=0.05)
    assert found["phase_error_ps"] == pytest.approx(2.0 / 360 * 1250, abs=0.2)
    assert found["rise_error_deg"] == pytest.approx(2.0, abs=0.05)
    assert found["fall_error_deg"] == pytest.approx(2.0, abs=0.05)
    assert found["duty_pct"] == pytest.approx(50.0, abs=0.1)
    assert found["frequency_mhz"] == pytest.approx(800.0, rel=1e-4)


def test_falling_edge_is_read_against_the_clock_rising_edge():
    time, clock, quarter = waves(90.0, clock_duty=0.405)
    found = strobe.figures(time, clock, quarter, VDD, after=1e-9)
    assert found["phase_error_deg"] < 0.05
    assert found["clock_duty_pct"] == pytest.approx(40.5, abs=0.1)
    assert found["duty_pct"] == pytest.approx(50.0, abs=0.1)

    # the released strobe: its fall followed clk_out's fall a quarter period later
    time, clock, released = waves(89.1, strobe_fall_phase=235.9, clock_duty=0.405)
    found = strobe.figures(time, clock, released, VDD, after=1e-9)
    assert found["rise_error_deg"] == pytest.approx(-0.9, abs=0.05)
    assert found["fall_error_deg"] == pytest.approx(-34.1, abs=0.05)
    assert found["phase_error_deg"] == pytest.approx(34.1, abs=0.05)


def test_duties_of_both_outputs():
    time, clock, quarter = waves(90.0, strobe_fall_phase=264.0, clock_duty=0.52)
    clock_duty, strobe_duty = strobe.duties(time, clock, quarter, VDD / 2, after=1e-9)
    assert clock_duty == pytest.approx(52.0, abs=0.1)
    assert strobe_duty == pytest.approx(100 * 174 / 360, abs=0.1)
    with pytest.raises(strobe.StrobeError):
        strobe.duties(time, clock, np.zeros_like(time), VDD / 2, after=1e-9)


def test_early_strobe_reads_negative():
    time, clock, early = waves(85.0)
    found = strobe.figures(time, clock, early, VDD, after=1e-9)
    assert found["worst_signed_deg"] == pytest.approx(-5.0, abs=0.05)
    assert found["phase_error_deg"] == pytest.approx(5.0, abs=0.05)


def test_swapped_edges_move_the_answer():
    time, clock, quarter = waves(90.0)
    inverted = VDD - quarter
    assert strobe.figures(time, clock, quarter, VDD, after=1e-9)["phase_error_deg"] < 0.05
    assert strobe.figures(time, clock, inverted, VDD, after=1e-9)["phase_error_deg"] == pytest.approx(180.0, abs=0.05)


def test_doubled_frequency_fails():
    time, clock, fast = waves(90.0, frequency=2 * FREQUENCY)
    with pytest.raises(strobe.StrobeError):
        strobe.figures(time, clock, fast, VDD, after=1e-9)


def test_worst_edge_in_either_order():
    time, clock, rise_worse = waves(94.0, strobe_fall_phase=272.0)
    found = strobe.figures(time, clock, rise_worse, VDD, after=1e-9)
    assert found["rise_error_deg"] == pytest.approx(4.0, abs=0.05)
    assert found["fall_error_deg"] == pytest.approx(2.0, abs=0.05)
    assert found["phase_error_deg"] == pytest.approx(4.0, abs=0.05)

    time, clock, fall_worse = waves(88.0, strobe_fall_phase=275.0)
    found = strobe.figures(time, clock, fall_worse, VDD, after=1e-9)
    assert found["rise_error_deg"] == pytest.approx(-2.0, abs=0.05)
    assert found["fall_error_deg"] == pytest.approx(5.0, abs=0.05)
    assert found["phase_error_deg"] == pytest.approx(5.0, abs=0.05)

    time, clock, early_worse = waves(84.0, strobe_fall_phase=275.0)
    found = strobe.figures(time, clock, early_worse, VDD, after=1e-9)
    assert found["worst_signed_deg"] == pytest.approx(-6.0, abs=0.05)
    assert found["phase_error_deg"] == pytest.approx(6.0, abs=0.05)


def test_worst_cycle_is_kept():
    time, clock, quarter = waves(90.0)
    shifted = np.interp(time - np.where((time > 5e-9) & (time < 6e-9), 10e-12, 0.0), time, quarter)
    found = strobe.figures(time, clock, shifted, VDD, after=1e-9)
    assert found["phase_error_ps"] == pytest.approx(10.0, abs=0.3)


def test_too_few_cycles_fail():
    time, clock, quarter = waves(90.0, cycles=4)
    with pytest.raises(strobe.StrobeError):
        strobe.figures(time, clock, quarter, VDD, after=1e-9, cycles=8)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(strobe.StrobeError):
        strobe.read(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.0 0.0 0.0\n1e-12 0.1 nonsense\n")
    with pytest.raises(strobe.StrobeError):
        strobe.read(garbled)
    short = tmp_path / "short.txt"
    short.write_text("0.0 0.0\n1e-12 0.1\n")
    with pytest.raises(strobe.StrobeError):
        strobe.read(short)


def subckt_ports(path, name):
    text = re.sub(r"\n\+", " ", (ROOT / path).read_text())
    found = re.findall(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    assert len(found) == 1, name
    return [word for word in found[0].split() if "=" not in word]


def test_strobe_is_the_last_port_of_the_oscillator_and_the_top():
    for path, name in (("spice/kg_vco.spice", "kg_vco"), ("spice/kg_pll.spice", "kg_pll"),
                       ("model/kg_model.spice", "kg_vco_model"), ("model/kg_model.spice", "kg_pll_model")):
        assert subckt_ports(path, name)[-1] == "strobe", name
    assert subckt_ports("model/kg_model.spice", "kg_vco_model") == subckt_ports("spice/kg_vco.spice", "kg_vco")
    assert subckt_ports("model/kg_model.spice", "kg_pll_model") == subckt_ports("spice/kg_pll.spice", "kg_pll")
    calls = re.findall(r"^x\S+\s+(.*)\skg_strobe\s*$", (ROOT / "spice" / "kg_vco.spice").read_text(), re.M)
    assert [call.split()[:6] + call.split()[-1:] for call in calls] == [["vreg", "vss", "p2", "p4", "p5", "p3", "strobe"]]


def test_every_ring_node_carries_two_input_loads():
    # ring inputs of each cell that kg_vco calls, by port position after vdd and vss
    inputs = {"kg_obuf": slice(2, 3), "kg_edge": slice(2, 7), "kg_strobe": slice(2, 6)}
    body = re.search(r"^\.subckt kg_vco .*?^\.ends", (ROOT / "spice" / "kg_vco.spice").read_text(), re.M | re.S)
    loads = {f"p{node}": 0 for node in range(7)}
    for words in (line.split() for line in body.group(0).splitlines() if line.startswith("x")):
        for net in words[1:-1][inputs.get(words[-1], slice(0, 0))]:
            loads[net] += 1
    assert loads == {f"p{node}": 2 for node in range(7)}
