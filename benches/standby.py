import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kagelo import spice, standby  # noqa: E402

REF_PERIOD = 20e-9
REF_EDGE = 100e-12
SOURCE_OHMS = 50
SETTLE_CYCLES = 3
CYCLES = 4
MAX_STEP = 200e-12
OUT_LOAD = 100e-15

# band 0101 and N = 16 (ext low, p = 000) held from the registers
HELD = {"bias_en": 0, "cp_en": 0, "ring_en": 0, "preset": 0, "ref_en": 0, "div_rst": 1,
        "band0": 1, "band1": 0, "band2": 1, "band3": 0,
        "div_p0": 0, "div_p1": 0, "div_p2": 0, "div_ext": 0}
PLL_PORTS = ("ref ref_en bias_en cp_en ring_en preset div_rst band0 band1 band2 band3 "
             "div_p0 div_p1 div_p2 div_ext clk_out div_clk lockwin goodwin vcn strobe").split()
CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__dfrtp_1",
         "sky130_fd_sc_hd__dfstp_1", "sky130_fd_sc_hd__dfrtn_1", "sky130_fd_sc_hd__and2_1")


class BenchError(RuntimeError):
    pass


def kit_cells(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    library = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise BenchError(f"missing {library}")
    path = folder / "standby_cells.spice"
    path.write_text(standby.extract_subckts(library.read_text(), CELLS))
    return path


def deck(vdd, cells):
    levels = [ROOT / "spice" / name for name in ("kg_div.spice", "kg_vco.spice", "kg_pll.spice")]
    for path in levels:
        if not path.is_file():
            raise BenchError(f"missing {path}")

    lines = ["* kagelo standby current", *spice.header_lines()]
    lines += [f".include {path}" for path in levels]
    lines += [f".include {cells}", ""]

    # separate supplies so that the analog share can be read
    lines += [f"vdda vdda 0 {vdd}", f"vddl vddl 0 {vdd}", ""]

    # reference through its source impedance into the input buffer
    high = REF_PERIOD / 2 - REF_EDGE
    lines += [f"vref refsrc 0 pulse(0 {vdd} {REF_PERIOD / 4} {REF_EDGE} {REF_EDGE} {high} {REF_PERIOD})",
              f"rref refsrc refpad {SOURCE_OHMS}",
              "xrefbuf refpad 0 0 vddl vddl ref_clk sky130_fd_sc_hd__clkbuf_2", ""]

    # kg_ctrl's flops that run in standby: reset release, standby request, and the
    # falling-edge enable of the clock gate, which stays closed
    lines += ["xreset1 ref_clk vddl vddl 0 0 vddl vddl reset_first sky130_fd_sc_hd__dfrtp_1",
              "xreset2 ref_clk reset_first vddl 0 0 vddl vddl reset_n sky130_fd_sc_hd__dfrtp_1",
              "xsync1 ref_clk vddl reset_n 0 0 vddl vddl sync1 sky130_fd_sc_hd__dfstp_1",
              "xsync2 ref_clk sync1 reset_n 0 0 vddl vddl asleep sky130_fd_sc_hd__dfstp_1",
              "xopen ref_clk 0 reset_n 0 0 vddl vddl open sky130_fd_sc_hd__dfrtn_1",
              "xgate ref_clk open 0 0 vddl vddl gated_clk sky130_fd_sc_hd__and2_1",
              "xload1 asleep 0 0 vddl vddl asleep_load sky130_fd_sc_hd__buf_1",
              "xload2 gated_clk 0 0 vddl vddl gated_load sky130_fd_sc_hd__buf_1", ""]

    # register outputs that hold the analog top in standby
    for name, level in HELD.items():
        source = "vddl" if level else "0"
        lines.append(f"xhold_{name} {source} 0 0 vddl vddl {name} sky130_fd_sc_hd__buf_1")
    lines.append("")

    ports = ["ref_clk" if port == "ref" else port for port in PLL_PORTS]
    lines += [f"xpll vdda 0 {' '.join(ports)} kg_pll",
              f"cout clk_out 0 {OUT_LOAD}",
              f"cstrobe strobe 0 {OUT_LOAD}",
              "xload3 div_clk 0 0 vddl vddl div_clk_load sky130_fd_sc_hd__buf_1",
              "xload4 lockwin 0 0 vddl vddl lockwin_load sky130_fd_sc_hd__buf_1",
              "xload5 goodwin 0 0 vddl vddl goodwin_load sky130_fd_sc_hd__buf_1", ""]

    # the filter starts from the operating point, which is its settled state; a 20 ps step gives the
    # same average within 0.1% at five times the run time
    stop = (SETTLE_CYCLES + CYCLES + 1) * REF_PERIOD
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              f"tran {REF_EDGE / 5} {stop} 0 {MAX_STEP}",
              "wrdata standby.txt i(vdda) i(vddl)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise BenchError("SIGNOFF_VDD is not set")
    folder = spice.run_dir()
    text = deck(float(vdd), kit_cells(folder))
    spice.run(text, "standby", folder)
    wave = spice.read_wrdata(folder / "standby.txt", ["analog", "logic"])

    # whole reference cycles, starting on the quiet half of the period
    start = SETTLE_CYCLES * REF_PERIOD + REF_PERIOD / 4
    stop = start + CYCLES * REF_PERIOD
    analog = -standby.average(wave["time"], wave["analog"], start, stop)
    logic = -standby.average(wave["time"], wave["logic"], start, stop)
    print(f"idd_ua = {(analog + logic) * 1e6:.4f}")
    print(f"idd_analog_ua = {analog * 1e6:.4f}")
    print(f"idd_logic_ua = {logic * 1e6:.4f}")
    print(f"cpu_s = {spice.children_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, standby.StandbyError) as error:
        print(f"standby: {error}", file=sys.stderr)
        sys.exit(1)
