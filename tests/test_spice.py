import pytest

from kagelo import spice


def test_values_takes_last_of_each_name():
    log = "fmin_mhz = 3.1e2\nnoise line\nFMIN_MHZ = 320\nlocked = 1\n"
    assert spice.values(log) == {"fmin_mhz": 320.0, "locked": 1.0}


def test_values_skips_text_that_is_not_a_number():
    assert spice.values("state = high\n") == {}


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 2\n1 1 2\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, ["v(a)"])


def test_failed_deck_raises(tmp_path):
    deck = "bad deck\nv1 a 0 dc 1\nr1 a 0 nosuchmodel\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, "bad", tmp_path)


def test_fill_replaces_every_field():
    text = spice.fill("* title\nv1 a 0 @volts@\n@body@\n", {"volts": 1.5, "body": ["r1 a 0 1k", "c1 a 0 1p"]})
    assert text == "* title\nv1 a 0 1.5\nr1 a 0 1k\nc1 a 0 1p\n"


def test_fill_refuses_a_missing_or_unused_field():
    with pytest.raises(spice.SimulationError):
        spice.fill("* title\nv1 a 0 @volts@\n", {})
    with pytest.raises(spice.SimulationError):
        spice.fill("* title\nv1 a 0 1\n", {"volts": 1})


def test_fill_needs_a_title_line():
    with pytest.raises(spice.SimulationError):
        spice.fill("v1 a 0 @volts@\n", {"volts": 1})
