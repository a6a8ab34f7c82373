import resource
from pathlib import Path

import pytest

from kagelo import cosim, spice

LOG = """0.000 commands 2
5.071 enables 1
5.071 band 0
125.052 enables 23
285.071 enables 22
325.071 band 8
5765.070 enables 21
5785.070 enables 60
6105.071 lock 1
14005.070 read2 15
"""


def write_log(folder, text):
    path = Path(folder) / "events.txt"
    path.write_text(text)
    return path


def test_events_read_in_seconds_with_states(tmp_path):
    events = cosim.read_events(write_log(tmp_path, LOG))
    assert events[-1] == cosim.Event(14005.07e-9, "read2", 15)
    assert [name for _, name in cosim.states(events)] == [
        "sleep", "prepare", "search", "release", "closed"]
    assert cosim.value_at(events, "band", 5e-6) == 8
    assert cosim.value_at(events, "band", 300e-9) == 0
    assert cosim.value_at(events, "lock", 6e-6) is None
    times, values = zip(*cosim.trace(events, "band", 100e-9))
    assert times == pytest.approx((100e-9, 325.071e-9))
    assert values == (0, 8)


@pytest.mark.parametrize("text", ["", "0.000 commands 2\n5.071 enables\n",
                                  "5.071 band 0\n", "0.000 commands 1\n1.0 unknown_command 0\n"])
def test_garbled_or_empty_log_fails(tmp_path, text):
    with pytest.raises(cosim.CosimError):
        cosim.read_events(write_log(tmp_path, text))


def test_missing_log_fails(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.read_events(tmp_path / "events.txt")


@pytest.mark.parametrize("command", [(3, "write", 1), (3, "poke", 1), (-1, "reset", 1),
                                     (3, "read", 2, 5)])
def test_bad_command_fails(tmp_path, command):
    with pytest.raises(cosim.CosimError):
        cosim.write_commands(tmp_path / "commands.txt", [command])


def test_log_of_a_logic_that_did_not_start_fails():
    text = ("Using SPARSE 1.3 as Direct Linear Solver\n"
            "/x/run_c/host.vvp: Unable to open input file.\n"
            "Instance: actrl   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.\n")
    with pytest.raises(cosim.CosimError):
        cosim.check_log(text)
    cosim.check_log("Using SPARSE 1.3 as Direct Linear Solver\n")


def test_upper_case_vvp_name_is_refused():
    with pytest.raises(cosim.CosimError):
        cosim.element_lines("ctrl", "run/Host.vvp", ["a"], ["b"], 1.8)
    lines = cosim.element_lines("ctrl", "Run_C/host.vvp", ["a"], ["b"], 1.8)
    assert 'sim_args=["host.vvp"]' in "\n".join(lines)


def test_host_outputs_must_all_be_placed():
    outputs = {pin: pin for pin in cosim.HOST_PINS if pin != "band2"}
    with pytest.raises(cosim.CosimError):
        cosim.host_lines("host.vvp", 1.8, "ref", "div_clk", "lockwin", "goodwin", outputs)


def test_cold_start_in_ngspice_with_a_slow_divided_clock(tmp_path):
    # a divided clock of 45.45 MHz counts 58 in every band, so the search ends on band 15
    # still slow, closes the loop there and locks on the steady window flag
    vvp = cosim.compile_host(tmp_path / "host.vvp")
    cosim.write_commands(tmp_path / "commands.txt",
                         [(2, "reset", 1), (700, "read", 2), (710, "write", 1, 10)])
    outputs = {pin: f"n_{pin}" for pin in cosim.HOST_PINS}
    deck = "\n".join(["* kg_ctrl co-simulation probe",
                      "vref ref 0 pulse(0 1.8 5n 100p 100p 9.9n 20n)",
                      "vdiv div_clk 0 pulse(0 1.8 3n 100p 100p 10.9n 22n)",
                      "vwin lockwin 0 1.8", "vgood goodwin 0 1.8"]
                     + cosim.host_lines(vvp, 1.8, "ref", "div_clk", "lockwin", "goodwin", outputs)
                     + [".control", "set num_threads=1", "tran 1n 15u",
                        "meas tran band3 find v(n_band3) at=14u",
                        "meas tran ref_en find v(n_ref_en) at=14u", ".endc", ".end"])
    log = spice.run(deck, "probe", tmp_path)
    cosim.check_log(log)
    events = cosim.read_events(tmp_path / "events.txt")
    bands = [value for _, value in cosim.trace(events, "band")]
    assert bands == [0, 8, 12, 14, 15]
    assert [name for _, name in cosim.states(events)] == [
        "sleep", "prepare", "search", "release", "opening", "closed"]
    assert cosim.value_at(events, "lock", 14e-6) == 1
    assert cosim.value_at(events, "read2", 15e-6) == 15
    assert cosim.value_at(events, "clk_good", 14e-6) == 1
    assert cosim.value_at(events, "status", 15e-6) == 1 + 4 + 16 + 32
    figures = spice.values(log)
    assert figures["band3"] == pytest.approx(1.8, abs=0.01)
    assert figures["ref_en"] == pytest.approx(1.8, abs=0.01)


def lock_log(lock_rise, lock_fall):
    edge = 20.0
    lines = ["0.000 commands 0", f"{50 * edge:.3f} enables 60", f"{100 * edge:.3f} window 1",
             f"{lock_rise * edge:.3f} lock 1", f"{200 * edge:.3f} window 0",
             f"{lock_fall * edge:.3f} lock 0", f"{260 * edge:.3f} enables 1"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("rise, fall, misses", [
    (117, 205, []), (118, 205, [117]), (116, 205, [116]), (117, 207, [205, 206]),
    (117, 204, [204])])
def test_lock_follows_sixteen_in_and_four_out(tmp_path, rise, fall, misses):
    events = cosim.read_events(write_log(tmp_path, lock_log(rise, fall)))
    assert cosim.lock_misses(events, 0.0, 20e-9, 0, 300) == misses


def test_lock_left_high_with_the_loop_open_is_a_miss(tmp_path):
    text = lock_log(117, 205).replace("0 lock 0", "0 lock 1").replace(
        "enables 1", "enables 1\n5400.000 enables 60")
    events = cosim.read_events(write_log(tmp_path, text))
    misses = cosim.lock_misses(events, 0.0, 20e-9, 0, 300)
    assert misses and misses[0] == 205


STATUS_LOG = """0.000 commands 0
100.000 status 0
200.000 status 1
300.000 status 9
400.000 status 1
500.000 status 8
600.000 enables 22
700.000 enables 60
800.000 enables 22
"""


def test_status_bit_rises_and_searches(tmp_path):
    events = cosim.read_events(write_log(tmp_path, STATUS_LOG))
    assert cosim.rises(events, "status", 8, 0, 1e-6) == pytest.approx([300e-9, 500e-9])
    assert cosim.rises(events, "status", 1, 0, 1e-6) == pytest.approx([200e-9])
    assert cosim.rises(events, "status", 1, 250e-9, 1e-6) == []
    assert cosim.rises(events, "status", 8, 0, 450e-9) == pytest.approx([300e-9])
    assert cosim.searches(events, 0, 1e-6) == 2
    assert cosim.searches(events, 650e-9, 1e-6) == 1
    assert cosim.first_time(events, "status", 1, 250e-9, 1e-6) == pytest.approx(400e-9)
    assert cosim.first_time(events, "status", 2, 0, 1e-6) is None


def test_search_counts_and_best_bands():
    counts = cosim.search_counts([700e6, 780e6, 825e6, 900e6], 16, 50e6, 64)
    assert counts == pytest.approx([56.0, 62.4, 66.0, 72.0])
    assert cosim.best_bands(counts, 64, 1.5) == {1, 2}
    assert cosim.best_bands(counts, 64, 0.3) == {1}
    assert cosim.best_bands(counts[::-1], 64, 0.3) == {2}
    assert cosim.best_bands([40.0, 50.0], 64, 1.5) == {1}
    assert cosim.best_bands([90.0, 70.0], 64, 1.5) == {1}
    with pytest.raises(cosim.CosimError):
        cosim.best_bands([])
