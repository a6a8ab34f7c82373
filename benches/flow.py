import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kagelo import cosim, spice  # noqa: E402

FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
CORNERS = ("slow", "fast")
RESET_BENCH = ROOT / "rtl" / "bench" / "kg_ctrl_reset_tb.sv"
TRACE = ROOT / "rtl" / "bench" / "kg_ctrl_trace.sv"
TOOLS = ("make", "openroad", "sta", "magic", "iverilog", "vvp")

NUMBER = r"-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?"
FIGURE = re.compile(rf"^figure (\w+) ({NUMBER})$")
NUMBER_ONLY = re.compile(rf"^{NUMBER}$")
ROUTE_COUNT = re.compile(r"Number of violations = ([0-9]+)\.")
ANTENNA = re.compile(r"^\[INFO ANT-000[12]\] Found ([0-9]+) (net|pin) violations\.$", re.M)

# flops get 100 ps from clock to output and gates none, so the clock tree makes no race
# and the reset settles before the testbench's first look at 1 ns
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.1"]


class FlowError(RuntimeError):
    pass


def run(command, log, cwd=None, env=None):
    """Run one step with its output in log; a failing step stops the bench."""
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed ({result.returncode}), see {log}:\n{text[-1500:]}")
    return text


def require(path):
    if not Path(path).is_file():
        raise FlowError(f"{path} is missing")
    return Path(path)


# report parsing

def figures(text, names, where):
    """The named 'figure NAME VALUE' lines of a tool's output, each exactly once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("figure"):
            continue
        match = FIGURE.match(line)
        if match is None:
            raise FlowError(f"{where}: unparsed line {line!r}")
        if match[1] in found:
            raise FlowError(f"{where} printed {match[1]} twice")
        found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"{where} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def section(text, name, where):
    """Violated rows between the 'NAME begin' and 'NAME end' markers."""
    lines = text.splitlines()
    if lines.count(f"{name} begin") != 1 or lines.count(f"{name} end") != 1:
        raise FlowError(f"{where} printed no single {name} section")
    start = lines.index(f"{name} begin")
    end = lines.index(f"{name} end")
    if end < start:
        raise FlowError(f"{where}: {name} ends before it begins")
    violated = 0
    for line in lines[start + 1:end]:
        if line.rstrip().endswith("(VIOLATED)"):
            violated += 1
        elif sum(bool(NUMBER_ONLY.match(word)) for word in line.split()) >= 2:
            raise FlowError(f"{where}: unparsed line in {name}: {line!r}")
    return violated


def timing_report(text, where):
    """Worst slacks and violated checks of one corner; any warning of the timer fails it."""
    trouble = [line for line in text.splitlines() if line.startswith(("Warning", "Error"))]
    if trouble:
        raise FlowError(f"{where} warned:\n" + "\n".join(trouble[:20]))
    values = figures(text, ["setup_slack", "hold_slack"], where)
    values["electrical_violations"] = section(text, "electrical checks", where)
    values["pulse_violations"] = section(text, "pulse checks", where)
    return values


def route_violations(report, log):
    """Violations in the router's report, which must agree with its last count."""
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise FlowError("the route log gives no violation count")
    if int(counts[-1]) != listed:
        raise FlowError(f"the router counted {counts[-1]} violations and its report lists {listed}")
    return listed


def layout_violations(report):
    """Items of the platform's KLayout deck in the flow's GDS."""
    database = ElementTree.parse(require(report)).getroot()
    if database.find("categories") is None or database.find("items") is None:
        raise FlowError("the KLayout report has no categories or items")
    return len(database.find("items").findall("item"))


def block_report(text):
    """Antennas, unrouted nets, cells and area printed by checks.tcl."""
    antennas = {kind: int(count) for count, kind in ANTENNA.findall(text)}
    if set(antennas) != {"net", "pin"}:
        raise FlowError("check_antennas gave no net and pin counts")
    values = figures(text, ["unrouted_nets", "cells", "area_um2", "core_area_um2"], "checks.tcl")
    values["antenna_nets"] = antennas["net"]
    values["antenna_pins"] = antennas["pin"]
    return values


def magic_report(text):
    values = figures(text, ["magic_children", "magic_drc"], "magic_drc.tcl")
    if values["magic_children"] < 1:
        raise FlowError("Magic read no cells of kg_ctrl from the GDS")
    return int(values["magic_drc"]), re.findall(r"^rule .*$", text, re.M)


# flow steps

def flow_variables(work, names):
    """Values of the flow's own variables for this configuration."""
    command = ["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make print- failed: {result.stderr.strip()[-1000:]}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow gave no value for {', '.join(missing)}")
    return values


def magic_drc(gds, folder):
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(require(rc)),
               str(FLOW / "magic_drc.tcl")]
    return magic_report(run(command, folder / "magic_drc.log", cwd=folder,
                            env=dict(os.environ, FLOW_GDS=str(require(gds)))))


def block_checks(odb, folder):
    env = dict(os.environ, FLOW_ODB=str(require(odb)))
    return block_report(run(["openroad", "-no_init", "-threads", "2", "-exit",
                             str(FLOW / "checks.tcl")], folder / "checks.log", cwd=folder, env=env))


def corner_timing(corner, liberty, results, folder):
    env = dict(os.environ, FLOW_LIBERTY=liberty, FLOW_SDC=str(SDC),
               FLOW_NETLIST=str(require(results / "6_final.v")),
               FLOW_SPEF=str(require(results / "6_final.spef")))
    text = run(["sta", "-no_init", "-exit", str(FLOW / "sta.tcl")], folder / f"sta_{corner}.log",
               env=env)
    return timing_report(text, f"sta at {corner}")


# gate-level reset test

def cell_models():
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [require(models / "primitives.v"), require(models / "sky130_fd_sc_hd.v")]


def reset_run(name, sources, defines, folder):
    """Unknown outputs, report lines and output trace of the reset testbench."""
    vvp = folder / f"{name}.vvp"
    command = (["iverilog", "-g2012"] + defines + ["-o", str(vvp), "-s", "kg_ctrl_reset_tb",
               "-s", "kg_ctrl_trace"] + [str(require(path)) for path in sources]
               + [str(RESET_BENCH), str(TRACE)])
    run(command, folder / f"{name}_compile.log")
    text = cosim.run_vvp(vvp, folder)
    (folder / f"{name}.log").write_text(text)
    found = cosim.UNKNOWN.findall(text)
    if len(found) != 1:
        raise FlowError(f"the {name} reset test printed no single unknown_outputs line")
    lines = text.splitlines()
    trace = [line for line in lines if line.startswith("trace ")]
    if not trace:
        raise FlowError(f"the {name} reset test printed no trace")
    return int(found[0]), [line for line in lines if line.startswith("#")], trace


def trace_mismatches(rtl, gates):
    """Sample points where the netlist's outputs differ from the RTL's."""
    return sum(a != b for a, b in zip(rtl, gates)) + abs(len(rtl) - len(gates))


def parse():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", help="run folder, default $SIGNOFF_DIR")
    return parser.parse_args()


def main():
    args = parse()
    folder = Path(args.folder or spice.run_dir()).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")

    # the flow, from synthesis
    start = time.monotonic()
    work = folder / "work"
    run([str(FLOW / "run.sh"), str(work)], folder / "flow.log")
    variables = flow_variables(work, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES",
                                      "FAST_LIB_FILES"])
    results = Path(variables["RESULTS_DIR"])
    reports = Path(variables["REPORTS_DIR"])
    logs = Path(variables["LOG_DIR"])

    # violations
    block = block_checks(results / "6_final.odb", folder)
    route = route_violations(require(reports / "5_route_drc.rpt").read_text(),
                             require(logs / "5_2_route.log").read_text())
    layout = layout_violations(reports / "6_drc.lyrdb")
    magic, rules = magic_drc(results / "6_final.gds", folder)
    for line in rules:
        print(f"# magic {line}")

    # timing, one library corner at a time
    slack = {}
    for corner in CORNERS:
        libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"{corner} has {len(libraries)} Liberty files, not one")
        print(f"# {corner}: {Path(libraries[0]).name}, parasitics from the flow's extraction, "
              "derate 0.95 early and 1.05 late from the constraints")
        slack[corner] = corner_timing(corner, libraries[0], results, folder)
    timer = sum(slack[corner]["electrical_violations"] + slack[corner]["pulse_violations"]
                for corner in CORNERS)
    violations = (route + layout + magic + block["antenna_nets"] + block["antenna_pins"]
                  + block["unrouted_nets"] + timer)

    # the reset testbench on the routed netlist, and its outputs against the RTL's
    unknown, lines, gate_trace = reset_run("gate_reset", cell_models() + [results / "6_final.v"],
                                           GATE_DEFINES, folder)
    for line in lines:
        print(line)
    _, _, rtl_trace = reset_run("rtl_reset", cosim.design_sources(), [], folder)
    mismatches = trace_mismatches(rtl_trace, gate_trace)

    wall = time.monotonic() - start
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[corner]['setup_slack']:.4f}")
        print(f"hold_slack_{corner}_ns = {slack[corner]['hold_slack']:.4f}")
        print(f"electrical_violations_{corner} = {slack[corner]['electrical_violations']}")
        print(f"pulse_violations_{corner} = {slack[corner]['pulse_violations']}")
    print(f"route_drc = {route}")
    print(f"klayout_drc = {layout}")
    print(f"magic_drc = {magic}")
    print(f"antenna_nets = {block['antenna_nets']}")
    print(f"antenna_pins = {block['antenna_pins']}")
    print(f"unrouted_nets = {block['unrouted_nets']:.0f}")
    print(f"setup_slack_ns = {min(value['setup_slack'] for value in slack.values()):.4f}")
    print(f"hold_slack_ns = {min(value['hold_slack'] for value in slack.values()):.4f}")
    print(f"violations = {violations:.0f}")
    print(f"gate_unknown_outputs = {unknown}")
    print(f"gate_trace_points = {len(gate_trace)}")
    print(f"gate_mismatches = {mismatches}")
    print(f"cells = {block['cells']:.0f}")
    print(f"area_um2 = {block['area_um2']:.1f}")
    print(f"core_area_um2 = {block['core_area_um2']:.1f}")
    print(f"wall_s = {wall:.1f}")
    print(f"cpu_s = {cpu:.1f}")

    if unknown or mismatches:
        print("flow bench failed: the routed netlist leaves outputs unknown after reset or "
              "differs from the RTL", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, cosim.CosimError, OSError, ElementTree.ParseError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
