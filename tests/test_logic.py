import re
import shutil
from pathlib import Path

import pytest

from kagelo import cosim

ROOT = Path(__file__).resolve().parent.parent
UNIT_BENCH = ROOT / "tests" / "cases" / "logic_unit_tb.sv"


def changed_design(folder, name, old, new):
    copy = Path(folder) / "rtl"
    copy.mkdir()
    for path in cosim.design_sources():
        shutil.copy(path, copy / path.name)
    text = (copy / name).read_text()
    assert text.count(old) == 1
    (copy / name).write_text(text.replace(old, new))
    return sorted(copy.glob("*.sv"))


def run_unit_bench(folder, sources=None):
    vvp = cosim.compile_design(Path(folder) / "unit.vvp", "logic_unit_tb",
                               [UNIT_BENCH] + list(sources or cosim.design_sources()))
    text = cosim.run_vvp(vvp, folder, limit=300)
    found = re.findall(r"^failures = ([0-9]+)$", text, re.M)
    assert len(found) == 1, text[-2000:]
    return int(found[0]), text


def test_reset_leaves_no_unknown_output(tmp_path):
    unknown, lines = cosim.reset_test(tmp_path)
    assert unknown == 0, lines


def test_reset_test_finds_a_flop_without_reset(tmp_path):
    sources = changed_design(tmp_path, "kg_regs.sv", "            band <= 4'd0;\n", "")
    unknown, lines = cosim.reset_test(tmp_path, sources)
    assert unknown == 8
    assert all("after reset" in line for line in lines)


def test_sequences_around_a_loop_stand_in(tmp_path):
    failures, text = run_unit_bench(tmp_path)
    assert failures == 0, text
    assert len(re.findall(r"^ok ", text, re.M)) == 30
    relock = float(re.search(r"^relock ([0-9.]+) us", text, re.M).group(1))
    cold = float(re.search(r"^cold start ([0-9.]+) us", text, re.M).group(1))
    assert 1.0 < relock < 1.5
    assert 6.0 < cold < 10.0


def test_stand_in_bench_catches_a_reversed_neighbour_choice(tmp_path):
    sources = changed_design(tmp_path, "kg_search.sv", "if (error < last_error ||",
                             "if (error > last_error ||")
    failures, text = run_unit_bench(tmp_path, sources)
    assert failures > 0
    assert "FAIL cold start keeps band 8" in text


def test_lock_drops_after_four_cycles_out_of_the_window(tmp_path):
    sources = changed_design(tmp_path, "kg_lock_detect.sv", "3'(OUT_CYCLES - 1)",
                             "3'(OUT_CYCLES + 2)")
    failures, text = run_unit_bench(tmp_path, sources)
    assert "FAIL upset drops lock" in text


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.compile_design(tmp_path / "x.vvp", "kg_ctrl", [tmp_path / "nothing.sv"])
