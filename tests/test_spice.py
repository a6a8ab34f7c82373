import os
import re
from pathlib import Path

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


RING = """* two subcircuits
.subckt one a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.84 l=0.23
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.1 ps=1 w=0.84 l=0.23
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.23
X3 a b b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.23
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.5 l=0.23
.ends
.subckt two a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.23
.ends
"""


def test_merge_parallel_joins_like_fingers_either_way_round():
    lines = spice.merge_parallel(RING).splitlines()
    merged = [line for line in lines if " m=3 " in line + " "]
    assert len(merged) == 1
    words = dict(word.split("=") for word in merged[0].split()[6:])
    assert merged[0].split()[:6] == ["X0", "a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    # drain on a: 0.1, 0.1 (X1's source) and 0.2; source on b: 0.2, 0.3 and 0.2
    assert float(words["ad"]) == pytest.approx(0.4 / 3, rel=1e-5)
    assert float(words["as"]) == pytest.approx(0.7 / 3, rel=1e-5)
    assert words["m"] == words["mult"] == "3"


def test_merge_parallel_keeps_unlike_and_other_blocks():
    lines = spice.merge_parallel(RING).splitlines()
    # another gate, another width, and the same nets in another subcircuit stay as they were
    for kept in (RING.splitlines()[5], RING.splitlines()[6], RING.splitlines()[9]):
        assert kept in lines
    assert len([line for line in lines if line.startswith("X")]) == 4


def test_merge_parallel_leaves_continued_and_odd_calls():
    text = (".subckt one a b g vss\n"
            "X0 a g b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.23 m=2 mult=1\n"
            "X1 a g b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.23\n"
            "+ ad=0.1\n"
            "X2 a g b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.23 ad={a}\n"
            ".ends\n")
    assert spice.merge_parallel(text) == text


def test_merged_fingers_carry_the_same_current(tmp_path, monkeypatch):
    """Three fingers against their merged call in the kit's model, at one bias point."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        pytest.fail("PDK_ROOT is not set")
    models = Path(kit) / "sky130A" / "libs.tech" / "combined"
    cell = (".subckt pair d g s vss\n"
            "X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.1 as=0.24 ps=2.3 w=0.84 l=0.23\n"
            "X1 s g d vss sky130_fd_pr__nfet_01v8 ad=0.24 pd=2.3 as=0.12 ps=1.1 w=0.84 l=0.23\n"
            "X2 d g s vss sky130_fd_pr__nfet_01v8 ad=0.24 pd=2.3 as=0.24 ps=2.3 w=0.84 l=0.23\n"
            ".ends\n")
    currents = []
    for name, text in (("fingers", cell), ("merged", spice.merge_parallel(cell))):
        deck = "\n".join([f"* {name}", f".lib {models / 'sky130.lib.spice'} tt", text,
                          "vd d 0 1.1", "vg g 0 0.9", "vs s 0 0", "x1 d g s 0 pair",
                          ".control", "op", "print -i(vd)", ".endc", ".end", ""])
        (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
        monkeypatch.setenv("HOME", str(tmp_path))
        log = spice.run(deck, name, tmp_path)
        found = re.findall(r"-i\(vd\)\s*=\s*([-+0-9.eE]+)", log)
        assert found, log[-500:]
        currents.append(float(found[-1]))
    assert currents[0] > 1e-5
    assert currents[1] == pytest.approx(currents[0], rel=1e-6)


def test_an_operating_point_that_no_method_finds_voids_the_run():
    for line in ("Warning: source stepping failed", "Note: Starting source stepping"):
        assert bool(spice.FATAL.match(line)) == ("failed" in line)


KLU_DECK = """* divider with klu
v1 a 0 dc 1
r1 a b 1k
r2 b 0 1k
.control
option klu
op
let half = v(b)
print half
.endc
.end
"""


def test_a_deck_that_asks_for_klu_runs_on_it(tmp_path):
    log = spice.run(KLU_DECK, "klu", tmp_path)
    assert "Using KLU" in log
    assert spice.values(log)["half"] == pytest.approx(0.5)
    assert not (tmp_path / "klu_klu.log").exists()


def test_a_failed_klu_deck_runs_again_on_the_sparse_solver_and_still_fails(tmp_path):
    deck = KLU_DECK.replace("r2 b 0 1k", "r2 b 0 nosuchmodel")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, "bad", tmp_path)
    assert "option klu" in (tmp_path / "bad_klu.sp").read_text()
    assert "option sparse" in (tmp_path / "bad.sp").read_text()
    assert "Using KLU" not in (tmp_path / "bad.log").read_text()


def test_a_failed_deck_without_klu_runs_once(tmp_path):
    deck = KLU_DECK.replace("option klu\n", "").replace("r2 b 0 1k", "r2 b 0 nosuchmodel")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, "bad", tmp_path)
    assert not (tmp_path / "bad_klu.sp").exists()


SHARED_DECK = """* divider from an included value
.include {include}
v1 a 0 dc 1
r1 a b 1k
r2 b 0 {{rlow}}
.control
op
let half = v(b)
print half
wrdata half.txt v(b)
.endc
.end
"""


def bench_run(tmp_path, monkeypatch, bench, value):
    folder = tmp_path / "out" / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    include = folder / "values.spice"
    include.write_text(f"* written for bench {bench}\n.param rlow={value}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    log = spice.run(SHARED_DECK.format(include=include), "divider", folder)
    return folder, spice.values(log)["half"]


def test_the_same_deck_in_two_benches_is_simulated_in_each(tmp_path, monkeypatch):
    first, half = bench_run(tmp_path, monkeypatch, "one", "1k")
    second, again = bench_run(tmp_path, monkeypatch, "two", "1k")
    assert half == again == pytest.approx(0.5)
    for folder in (first, second):
        assert "doing analysis" in (folder / "divider.log").read_text().lower()
        assert (folder / "divider.cpu").read_text().startswith("cpu_s = ")
        assert (folder / "half.txt").is_file()
    outside = {path.relative_to(tmp_path / "out") for path in (tmp_path / "out").rglob("*") if path.is_file()}
    assert all(path.parts[0] == "spec" for path in outside)
