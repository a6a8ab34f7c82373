import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kagelo import model

ROOT = Path(__file__).resolve().parent.parent
WEAK_PUMP = ROOT / "tests" / "cases" / "views_model_weak_pump.patch"
LATE_STROBE = ROOT / "tests" / "cases" / "views_model_late_strobe.patch"


def load(name):
    spec = importlib.util.spec_from_file_location(f"views_{name}", ROOT / "views" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


symbol = load("symbol")
reference = load("reference")


# symbol

def test_symbol_pins_match_the_datasheet():
    pins, inside = symbol.datasheet_pins()
    drawn = {name: direction for name, (direction, _, _) in symbol.symbol_pins().items()}
    assert drawn == pins
    assert len(pins) == 14
    assert not set(drawn) & set(inside)


def test_port_table_reader_refuses_a_row_it_cannot_read(tmp_path):
    text = symbol.DATASHEET.read_text().replace("     - in, in, in, out", "     - in, out")
    assert text != symbol.DATASHEET.read_text()
    (tmp_path / "datasheet.rst").write_text(text)
    with pytest.raises(symbol.SymbolError, match="directions"):
        symbol.datasheet_pins(tmp_path / "datasheet.rst")


def test_symbol_netlists_in_xschem_and_binds_to_the_model(tmp_path):
    pins, nets = symbol.check(tmp_path)
    widths = sum(int(found.group(1)) - int(found.group(2)) + 1 if found else 1
                 for found in (re.search(r"\[(\d+):(\d+)\]$", name) for name in pins))
    assert len(nets) == widths == 29


def test_symbol_check_finds_a_renamed_pin(tmp_path):
    text = symbol.SYMBOL.read_text()
    assert text.count("name=ref_clk ") == 1
    changed = tmp_path / "kagelo.sym"
    changed.write_text(text.replace("name=ref_clk ", "name=refclk "))
    with pytest.raises(symbol.SymbolError, match="refclk"):
        symbol.check(tmp_path / "run", changed)


# model

def model_text():
    return reference.MODEL.read_text()


def localparam(name):
    found = re.findall(rf"localparam real {name} = ([0-9.e+-]+);", model_text())
    assert len(found) == 1, name
    return float(found[0])


def test_model_holds_the_loop_model_values():
    typical = model.ModelParams.typical()
    body = re.search(r"table_mhz \[0:15\]\[0:POINTS-1\] = '\{(.*?)\n    \};", model_text(), re.S)
    rows = [[float(value) * 1e6 for value in row.split(",")]
            for row in re.findall(r"'\{([^{}]*)\}", body.group(1))]
    assert len(rows) == len(typical.table_hz)
    for row, expected in zip(rows, typical.table_hz):
        assert row == pytest.approx(expected, rel=1e-9)
    grid = [localparam("GRID_START") + index * localparam("GRID_STEP")
            for index in range(len(typical.grid_v))]
    assert grid == pytest.approx(typical.grid_v)
    values = {"SUPPLY": typical.vdd, "ICP_UP": typical.icp_up, "ICP_DN": typical.icp_dn,
              "R": typical.r, "C1": typical.c1, "C2": typical.c2, "PRESET_V": typical.preset_v,
              "PRESET_OHMS": typical.preset_ohms, "T_BIAS": typical.t_bias * 1e9,
              "T_PFD": typical.t_pfd * 1e9, "T_RESET": typical.t_reset * 1e9,
              "T_DIV": typical.t_div * 1e9, "WINDOW": typical.window_s * 1e9,
              "GOOD_WINDOW": typical.good_window_s * 1e9,
              "DIV_START": typical.div_start}
    for name, value in values.items():
        assert localparam(name) == pytest.approx(value, rel=1e-9), name


def test_reference_holds_the_logic_bench_sequences():
    data = reference.read_reference()
    for name, run in reference.bench_runs().items():
        stored = data["runs"][name]
        assert stored["commands"] == reference.command_lines(run)
        assert stored["scale"] == pytest.approx(run.scale, rel=1e-12)
        assert stored["stop_cycle"] == run.stop_cycle
        assert set(stored["figures"]) == set(reference.figures(name, []))


def test_missing_reference_fails(tmp_path):
    with pytest.raises(reference.ViewError, match="missing"):
        reference.read_reference(tmp_path / "views_logic_reference.json")


@pytest.mark.parametrize("name", reference.RUNS)
def test_model_repeats_the_logic_bench(tmp_path, name):
    data = reference.read_reference()
    checks, failures, figures, text = reference.run_model(name, tmp_path, data)
    assert failures == 0, text
    if name == "typical":
        assert checks["locked_clock"][0] >= 10
        assert checks["standby"][0] >= 100
        assert checks["strobe_quarter"][0] >= 1000
    assert reference.differences(figures, data["runs"][name]["figures"]) == []


def test_model_with_a_weak_pump_misses_the_logic_bench(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    copy = tmp_path / "copy"
    (copy / "views").mkdir(parents=True)
    shutil.copy(reference.MODEL, copy / "views" / "kagelo_model.sv")
    result = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(WEAK_PUMP)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = reference.read_reference()
    _, failures, figures, text = reference.run_model("typical", tmp_path / "run", data,
                                                     copy / "views" / "kagelo_model.sv")
    missed = reference.differences(figures, data["runs"]["typical"]["figures"])
    assert any(line.startswith("wake_lock_us") for line in missed), missed


def test_model_with_a_late_strobe_fails_its_check(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    copy = tmp_path / "copy"
    (copy / "views").mkdir(parents=True)
    shutil.copy(reference.MODEL, copy / "views" / "kagelo_model.sv")
    result = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(LATE_STROBE)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    checks, failures, _, _ = reference.run_model("typical", tmp_path / "run", None,
                                                 copy / "views" / "kagelo_model.sv")
    count, misses = checks["strobe_quarter"]
    assert count >= 1000 and misses == count
    assert failures >= misses


@pytest.mark.parametrize("text, message", [
    ("check locked_clock 3 0\ncheck standby 4 0\ncheck known_outputs 9 0\n", "failure count"),
    ("check locked_clock 3 0\ncheck standby 4 0\ncheck known_outputs 9 0\nfailures = 0\n"
     "locked at last\n", "unreadable"),
    ("check locked_clock 3 0\nfailures = 0\n", "standby"),
    ("", "known_outputs"),
])
def test_model_bench_output_must_parse(text, message):
    with pytest.raises(reference.ViewError, match=message):
        reference.parse_output(text)
