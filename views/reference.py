import argparse
import importlib.util
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kagelo import cosim, model  # noqa: E402

MODEL = ROOT / "views" / "kagelo_model.sv"
BENCH = ROOT / "rtl" / "bench" / "kagelo_model_tb.sv"
BENCH_TOP = "kagelo_model_tb"
REFERENCE = ROOT / "tests" / "cases" / "views_logic_reference.json"
RUNS = ("typical", "no_band")

# times in us may differ by a tenth of the shortest one compared (wake to lock, about
# 1.1 us); every other figure must match exactly
TIME_TOLERANCE = 0.1

CHECK = re.compile(r"^check ([a-z_]+) ([0-9]+) ([0-9]+)$")
FAILURES = re.compile(r"^failures = ([0-9]+)$")
CHECKS = ("locked_clock", "standby", "known_outputs")


class ViewError(RuntimeError):
    pass


def logic_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LOGIC = logic_bench()


def bench_runs():
    """The logic bench's runs that the model repeats, with their table scales."""
    typical = model.ModelParams.typical()
    found = {run.name: run for run in LOGIC.runs(typical)}
    return {name: found[name] for name in RUNS}


def command_lines(run):
    return [" ".join(str(value) for value in command) for command in run.commands]


def figures(name, events):
    """Times (us) and register values of one run's event log, by the logic bench's own rules."""
    time = LOGIC.command_time

    def lock_after(start, end):
        found = cosim.first_time(events, "lock", 1, time(start), time(end))
        return None if found is None else round((found - time(start)) * 1e6, 3)

    def value(signal, cycle):
        return cosim.value_at(events, signal, time(cycle) - 1e-12)

    def searches(start, end):
        return cosim.searches(events, time(start), time(end))

    def fail_wait(start, end):
        """From the last closing of the loop to the first rise of cal_fail after start."""
        failed = cosim.rises(events, "status", LOGIC.CAL_FAIL, time(start), time(end))
        if not failed:
            return None
        closed = [moment for moment, state in cosim.states(events)
                  if state == "closed" and moment < failed[0]]
        return None if not closed else round((failed[0] - closed[-1]) * 1e6, 3)

    if name == "typical":
        return {
            "cold_start_lock_us": lock_after(0, 600),
            "cold_start_searches": searches(0, 600),
            "cold_start_band": value("band", 600),
            "cold_start_status": value("status", 600),
            "bad_div_write_searches": searches(600, 800),
            "bad_div_write_div": value("read1", 800),
            "bad_div_write_status": value("status", 800),
            "div_write_lock_us": lock_after(800, 1400),
            "div_write_searches": searches(800, 1400),
            "div_write_band": value("band", 1400),
            "div_write_div": value("read1", 1400),
            "div_write_status": value("status", 1400),
            "standby_searches": searches(1400, 1500),
            "standby_div": value("read1", 1500),
            "standby_wake_lock_us": lock_after(1500, 2100),
            "standby_wake_searches": searches(1500, 2100),
            "standby_wake_band": value("band", 2100),
            "standby_wake_status": value("status", 2100),
            "wake_lock_us": lock_after(2200, 2400),
            "wake_searches": searches(2100, 2400),
            "wake_band": value("band", 2400),
            "wake_status": value("status", 2400),
        }
    if name == "no_band":
        return {
            "no_band_searches": searches(0, 1500),
            "no_band_band": value("band", 1500),
            "no_band_status": value("status", 1500),
            "no_band_fail_us": fail_wait(0, 1500),
            "no_band_lock_us": lock_after(0, 1500),
            "retry_searches": searches(1500, 2200),
            "retry_band": value("band", 2200),
            "retry_status": value("status", 2200),
            "retry_fail_us": fail_wait(1500, 2200),
            "retry_lock_us": lock_after(1500, 2200),
        }
    raise ViewError(f"no figures for run {name}")


def differences(model_figures, logic_figures):
    """Figures of the model outside their tolerance of the logic bench's, as text."""
    found = []
    for name, expected in logic_figures.items():
        if name not in model_figures:
            found.append(f"{name}: not measured on the model")
            continue
        value = model_figures[name]
        if name.endswith("_us") and expected is not None and value is not None:
            if abs(value - expected) > TIME_TOLERANCE:
                found.append(f"{name}: {value} us, logic bench {expected} us")
        elif value != expected:
            found.append(f"{name}: {value}, logic bench {expected}")
    return found


def read_reference(path=REFERENCE):
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"missing reference {path}")
    data = json.loads(path.read_text())
    if set(data.get("runs", {})) != set(RUNS):
        raise ViewError(f"{path}: runs {sorted(data.get('runs', {}))}, not {list(RUNS)}")
    return data


def write_reference(folder, path=REFERENCE):
    """Figures of the logic bench's event logs in folder (one subfolder a run) into path."""
    folder = Path(folder)
    runs = {}
    for name, run in bench_runs().items():
        commands = folder / name / "commands.txt"
        if not commands.is_file():
            raise ViewError(f"missing {commands}")
        if commands.read_text().split("\n")[:-1] != command_lines(run):
            raise ViewError(f"{commands} is not the logic bench's present sequence")
        events = cosim.read_events(folder / name / "events.txt")
        runs[name] = {
            "scale": run.scale,
            "stop_cycle": run.stop_cycle,
            "commands": command_lines(run),
            "figures": figures(name, events),
        }
    data = {
        "generated_by": "views/reference.py from the logic bench's event logs",
        "runs": runs,
    }
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
    return data


def compile_bench(folder, scale, stop_cycle, model_file=MODEL):
    vvp = Path(folder) / "model.vvp"
    design = [BENCH, cosim.COMMANDS, model_file] + cosim.design_sources()
    return cosim.compile_design(vvp, BENCH_TOP, design, {
        "COMMANDS": "commands.txt",
        "EVENTS": "events.txt",
        "TABLE_SCALE": scale,
        "STOP_CYCLE": stop_cycle,
    })


def parse_output(text):
    """The bench's checks as {name: (count, misses)} and its failure count.

    Lines starting with # are the bench's remarks. Any other line that is not a check, the
    failure count or Icarus' own end line, a missing check or a missing count is an error.
    """
    checks = {}
    failures = None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#") or "$finish called" in line:
            continue
        check = CHECK.match(line)
        count = FAILURES.match(line)
        if check:
            checks[check.group(1)] = (int(check.group(2)), int(check.group(3)))
        elif count and failures is None:
            failures = int(count.group(1))
        else:
            raise ViewError(f"unreadable line from the model bench: {line!r}")
    missing = [name for name in CHECKS if name not in checks]
    if missing or failures is None:
        raise ViewError(f"the model bench printed no {missing or 'failure count'}")
    return checks, failures


def run_model(name, folder, reference=None, model_file=MODEL):
    """Run one of the logic bench's sequences on the model; return checks, failures, figures.

    model_file defaults to the model; a test passes a changed copy.
    """
    reference = reference or read_reference()
    run = reference["runs"][name]
    folder = Path(folder).resolve() / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "events.txt").unlink(missing_ok=True)
    (folder / "commands.txt").write_text("\n".join(run["commands"]) + "\n")
    vvp = compile_bench(folder, run["scale"], run["stop_cycle"], model_file)
    text = cosim.run_vvp(vvp, folder, limit=300)
    checks, failures = parse_output(text)
    events = cosim.read_events(folder / "events.txt")
    cycles = [event.value for event in events if event.name == "cycle"]
    if not cycles or cycles[-1] < run["stop_cycle"] - 256:
        raise ViewError(f"{name}: the model bench stopped before the end of the run")
    return checks, failures, figures(name, events), text


def main():
    parser = argparse.ArgumentParser(
        description="write the logic bench's figures for the model test")
    parser.add_argument("folder", help="the logic bench's run folder, with typical/ and no_band/")
    parser.add_argument("--output", default=str(REFERENCE))
    args = parser.parse_args()
    data = write_reference(args.folder, args.output)
    for name, run in data["runs"].items():
        for figure, value in run["figures"].items():
            print(f"{name} {figure} {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ViewError, cosim.CosimError) as error:
        print(f"reference failed: {error}", file=sys.stderr)
        sys.exit(1)
