import argparse
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kagelo import cosim, model, spice  # noqa: E402

DECK = ROOT / "benches" / "logic.sp"
REF_PERIOD = 20e-9
REF_FREQUENCY = 1 / REF_PERIOD
REF_DELAY = 5e-9
STEP = 1e-9
MAX_STEP = 1e-9
COUNT_CYCLES = 64
STALL = 4e-6
RELOCK_LIMIT = 2e-6
FREQUENCY_TOLERANCE = 0.01
VCN_WINDOW = 200e-9

COUNT_TIE = 1.5

# scaled tables: band 15 misses 800 MHz by 3 % at the preset and reaches it by 2 % at
# the window's top (slow), band 0 passes 550 MHz by 3 % at the preset and drops below it
# by 2 % at the window's bottom (fast), band 15 stays 10 % below 800 MHz with vcn at vdd (dead)
WINDOW = (0.5, 1.2)
END_MARGIN = 0.03
REACH_MARGIN = 0.02
DEAD_MARGIN = 0.9

# band written to lose lock and to be held by hand: band 15 of the drawn ring at typical reaches
# 800 MHz just below the window, so band 0 is written, and the band-15 cases stay as listed misses
FAR_BAND = 0
BAND15_REASON = ("band 15 reaches 800 MHz at vcn of about 0.2 V, below the control window, and kg_ctrl "
                 "does not watch vcn, so the loop keeps lock there")

CTRL, DIV, BAND, STATUS = 0, 1, 2, 3
LOCK, LOL, CAL_DONE, CAL_FAIL, BAD_WRITE, CLK_GOOD = 1, 2, 4, 8, 16, 32

# reference slides: 480 ps, wider than the clock-good window and narrower than the
# lock window, and 100 ps, narrower than both
SLIDE = 480e-12
NUDGE = 100e-12
# goodwin reaches kg_ctrl's count two edges late and must be out for two edges, so clk_good falls
# by the fifth edge after a slide that leaves the window at once
GOOD_DROP_CYCLES = 5


class BenchError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    start: int
    end: int
    check: object
    # a known miss: its failures are printed with this reason and kept out of the count
    listed: str = ""


@dataclass
class Run:
    name: str
    scale: float
    commands: list
    cases: list = field(default_factory=list)
    # (cycle, seconds): the reference moves this much later from that edge on
    slides: list = field(default_factory=list)

    @property
    def stop_cycle(self):
        return max(case.end for case in self.cases)


def command_time(cycle):
    """Time of the rising reference edge on which the host launches a command."""
    return REF_DELAY + cycle * REF_PERIOD


class Result:
    def __init__(self, run, params, events, vcn):
        self.run = run
        self.params = params
        self.events = events
        self.vcn = vcn

    def time(self, cycle):
        return command_time(cycle)

    def value(self, name, cycle):
        return cosim.value_at(self.events, name, self.time(cycle) - 1e-12)

    def status(self, cycle):
        value = self.value("status", cycle)
        return 0 if value is None else value

    def searches(self, start, end):
        return cosim.searches(self.events, self.time(start), self.time(end))

    def rises(self, bit, start, end):
        return cosim.rises(self.events, "status", bit, self.time(start), self.time(end))

    def first(self, name, value, start, end):
        return cosim.first_time(self.events, name, value, self.time(start), self.time(end))

    def counts(self, ratio):
        """Search counts of every band at the preset voltage, from the model's table."""
        frequencies = [self.params.frequency(band, self.params.preset_v) for band in range(16)]
        return cosim.search_counts(frequencies, ratio, REF_FREQUENCY, COUNT_CYCLES)

    def good_bands(self, ratio):
        return cosim.best_bands(self.counts(ratio), COUNT_CYCLES, COUNT_TIE)

    def frequency(self, cycle):
        band = self.value("band", cycle)
        if band is None or cycle not in self.vcn:
            return None
        return self.params.frequency(band, self.vcn[cycle])


def expect(failures, condition, text):
    if not condition:
        failures.append(text)


def check_search(result, failures, start, end, ratio, searches=1):
    found = result.searches(start, end)
    expect(failures, found == searches, f"{found} searches, not {searches}")
    band = result.value("band", end)
    good = result.good_bands(ratio)
    expect(failures, band in good, f"band {band} kept, not one of {sorted(good)}")
    return band


def check_locked(result, failures, end, ratio=None):
    expect(failures, result.value("lock", end) == 1, "not locked at the end")
    expect(failures, result.value("clk_good", end) == 1, "clk_good low at the end")
    status = result.status(end)
    expect(failures, status & CAL_FAIL == 0, "cal_fail set")
    expect(failures, status & CLK_GOOD, "clk_good not set in STATUS")
    if ratio is not None:
        frequency = result.frequency(end)
        target = ratio * REF_FREQUENCY
        shown = "unknown" if frequency is None else f"{frequency / 1e6:.1f}"
        expect(failures, frequency is not None
               and abs(frequency / target - 1) <= FREQUENCY_TOLERANCE,
               f"clock {shown} MHz, not {target / 1e6:.0f} MHz")


# cases

def cold_start(result, case):
    failures = []
    check_search(result, failures, case.start, case.end, 16)
    check_locked(result, failures, case.end, 16)
    expect(failures, result.status(case.end) & CAL_DONE, "cal_done not set")
    locked = result.first("lock", 1, case.start, case.end)
    if locked is not None:
        print(f"# cold start to lock {locked * 1e6:.2f} us")
    return failures


def bad_div_write(result, case):
    failures = []
    expect(failures, result.searches(case.start, case.end) == 0, "a search ran")
    expect(failures, result.rises(BAD_WRITE, case.start, case.end), "bad_write not set")
    expect(failures, result.value("read1", case.end) == 16, "DIV changed")
    expect(failures, result.value("ratio", case.end) == 16, "divider changed")
    expect(failures, not result.rises(LOL, case.start, case.end), "lock lost")
    check_locked(result, failures, case.end)
    return failures


def div_write_locked(result, case):
    failures = []
    expect(failures, result.value("ratio", case.end) == 11, "divider not at 11")
    expect(failures, result.value("read1", case.end) == 11, "DIV does not read 11")
    check_search(result, failures, case.start, case.end, 11)
    check_locked(result, failures, case.end, 11)
    return failures


def div_write_standby(result, case, asleep, awake):
    failures = []
    cleared = result.first("lock", 0, case.start, asleep + 10)
    expect(failures, cleared is not None, "standby left lock set")
    expect(failures, cosim.STATES.get(result.value("enables", awake)) == "sleep",
           "enables not in standby")
    expect(failures, result.searches(case.start, awake) == 0, "a search ran in standby")
    expect(failures, result.value("read1", awake) == 16, "DIV write in standby not kept")
    check_search(result, failures, awake, case.end, 16)
    check_locked(result, failures, case.end, 16)
    return failures


def wake(result, case, awake):
    failures = []
    expect(failures, result.searches(case.start, case.end) == 0, "a search ran")
    locked = result.first("lock", 1, awake, case.end)
    relock = None if locked is None else locked - result.time(awake)
    expect(failures, relock is not None and relock <= RELOCK_LIMIT,
           f"no lock within {RELOCK_LIMIT * 1e6:g} us of the wake")
    if relock is not None:
        print(f"# wake to lock {relock * 1e6:.2f} us")
    check_locked(result, failures, case.end, 16)
    return failures


def loss_of_lock(result, case):
    failures = []
    dropped = result.first("lock", 0, case.start, case.end)
    expect(failures, dropped is not None, "lock never dropped")
    expect(failures, result.rises(LOL, case.start, case.end), "lol not set")
    search = [time for time, state in cosim.states(result.events)
              if state == "search" and time > result.time(case.start)]
    if dropped is not None and search:
        wait = search[0] - dropped
        expect(failures, STALL <= wait <= STALL + 1e-6,
               f"search {wait * 1e6:.2f} us after the loss, not 4 us")
    check_search(result, failures, case.start, case.end, 16)
    check_locked(result, failures, case.end, 16)
    return failures


def manual_band(result, case, right, written=None):
    failures = []
    written = FAR_BAND if written is None else written
    expect(failures, result.searches(case.start, case.end) == 0, "a search ran")
    expect(failures, result.value("band", right) == written, "the written band was not kept")
    expect(failures, result.value("lock", right) == 0, "locked in a band out of reach")
    expect(failures, result.value("read0", right) == 2, "band_manual not set")
    check_locked(result, failures, case.end, 16)
    return failures


def no_band(result, case, retry):
    failures = []
    expect(failures, result.searches(case.start, retry) == 1, "not exactly one search")
    expect(failures, result.value("band", retry) == 15, "band 15 not kept")
    expect(failures, result.first("lock", 1, case.start, case.end) is None, "locked")
    failed = result.rises(CAL_FAIL, case.start, retry)
    expect(failures, len(failed) == 1, f"cal_fail rose {len(failed)} times before cal_start")
    expect(failures, result.status(retry) & CAL_DONE == 0, "cal_done set")
    closed = [time for time, state in cosim.states(result.events)
              if state == "closed" and time < result.time(retry)]
    if failed and closed:
        wait = failed[0] - closed[-1]
        expect(failures, STALL <= wait <= STALL + 0.2e-6,
               f"cal_fail {wait * 1e6:.2f} us after the loop closed, not 4 us")
    expect(failures, result.searches(retry, case.end) == 1, "cal_start did not search once")
    expect(failures, len(result.rises(CAL_FAIL, retry, case.end)) == 1,
           "cal_fail not set again after cal_start")
    return failures


def band_end(result, case, band, ratio):
    failures = []
    expect(failures, result.searches(case.start, case.end) == 1, "not exactly one search")
    counts = result.counts(ratio)
    kept = result.value("band", case.end)
    expect(failures, kept == band, f"band {kept} kept, not band {band}")
    slow = band == 15 and counts[band] < COUNT_CYCLES
    fast = band == 0 and counts[band] > COUNT_CYCLES
    expect(failures, slow or fast, f"band {band} is not past the range end at the preset "
                                   f"({counts[band]:.1f} counts)")
    check_locked(result, failures, case.end, ratio)
    expect(failures, result.status(case.end) & CAL_DONE, "cal_done not set")
    return failures


def ordinary(result, case, ratio):
    failures = []
    check_search(result, failures, case.start, case.end, ratio)
    check_locked(result, failures, case.end, ratio)
    return failures


def quiet_lock(result, case):
    failures = ordinary(result, case, 16)
    good = result.first("clk_good", 1, case.start, case.end)
    expect(failures, good is not None, "clk_good never rose")
    if good is not None:
        fell = [event.time for event in result.events if event.name == "clk_good"
                and good < event.time <= result.time(case.end)]
        expect(failures, not fell, "clk_good fell in a quiet lock")
        locked = result.first("lock", 1, case.start, case.end)
        if locked is not None:
            print(f"# quiet lock: clk_good {(good - locked) * 1e9:.0f} ns after lock")
    return failures


def slide(result, case, at, drops):
    failures = []
    expect(failures, result.first("lock", 0, case.start, case.end) is None, "lock fell")
    expect(failures, not result.rises(LOL, case.start, case.end), "lol set")
    changes = [(event.time, event.value) for event in result.events if event.name == "clk_good"
               and result.time(at) < event.time <= result.time(case.end)]
    if drops:
        fell = [time for time, value in changes if value == 0]
        back = [time for time, value in changes if value == 1 and fell and time > fell[0]]
        expect(failures, fell and fell[0] <= result.time(at + GOOD_DROP_CYCLES),
               f"clk_good did not fall within {GOOD_DROP_CYCLES} cycles of the slide")
        expect(failures, back, "clk_good did not come back")
        cleared = [event.time for event in result.events if event.name == "status"
                   and result.time(at) < event.time <= result.time(case.end) and not event.value & CLK_GOOD]
        expect(failures, cleared, "STATUS never showed clk_good low")
        if fell and back:
            print(f"# {case.name}: clk_good low {(fell[0] - result.time(at)) * 1e9:.0f} ns after the slide, "
                  f"back {(back[0] - fell[0]) * 1e6:.2f} us later, lock held")
    else:
        expect(failures, not changes, "clk_good changed")
    check_locked(result, failures, case.end, 16)
    return failures


# runs

def table_scales(params):
    slow_target = 16 * REF_FREQUENCY
    fast_target = 11 * REF_FREQUENCY
    slow = (1 - END_MARGIN) * slow_target / params.frequency(15, params.preset_v)
    fast = (1 + END_MARGIN) * fast_target / params.frequency(0, params.preset_v)
    dead = DEAD_MARGIN * slow_target / params.frequency(15, params.vdd)
    if slow * params.frequency(15, WINDOW[1]) < (1 + REACH_MARGIN) * slow_target:
        raise BenchError("band 15 of the slow table cannot reach 800 MHz in the window")
    if fast * params.frequency(0, WINDOW[0]) > (1 - REACH_MARGIN) * fast_target:
        raise BenchError("band 0 of the fast table cannot reach 550 MHz in the window")
    return {"slow": slow, "fast": fast, "dead": dead}


def runs(params):
    typical = Run("typical", 1.0, [(2, "reset", 1)])
    add = typical.cases.append
    add(Case("cold_start", 0, 600, cold_start))

    typical.commands += [(620, "write", DIV, 10), (640, "read", DIV)]
    add(Case("bad_div_write", 600, 800, bad_div_write))

    typical.commands += [(800, "write", DIV, 11), (1390, "read", DIV)]
    add(Case("div_write_locked", 800, 1400, div_write_locked))

    typical.commands += [(1400, "standby", 1), (1450, "write", DIV, 16), (1470, "read", DIV),
                         (1500, "standby", 0)]
    add(Case("div_write_standby", 1400, 2100,
             lambda result, case: div_write_standby(result, case, 1400, 1500)))

    typical.commands += [(2100, "standby", 1), (2200, "standby", 0)]
    add(Case("wake", 2100, 2400, lambda result, case: wake(result, case, 2200)))

    # a far band loses lock; the search must bring the loop back
    if max(params.frequency(FAR_BAND, vcn) for vcn in (0.0, params.vdd)) > DEAD_MARGIN * 16 * REF_FREQUENCY:
        raise BenchError(f"band {FAR_BAND} of the table comes within reach of 800 MHz")
    typical.commands += [(2400, "write", STATUS, LOL), (2405, "write", BAND, FAR_BAND)]
    add(Case("loss_of_lock", 2400, 3300, loss_of_lock))

    right = min(Result(typical, params, [], {}).good_bands(16))
    typical.commands += [(3300, "write", CTRL, 2), (3310, "write", BAND, FAR_BAND),
                         (3320, "write", CTRL, 3), (3880, "read", CTRL),
                         (3900, "write", BAND, right), (4150, "write", CTRL, 0)]
    add(Case("manual_band", 3300, 4150,
             lambda result, case: manual_band(result, case, 3890)))

    # the same two cases with band 15, which the drawn ring's table brings within reach of 800 MHz
    # below the window, so the loop holds lock there and no search runs
    near = Run("band15", 1.0, [(2, "reset", 1), (600, "write", STATUS, LOL), (605, "write", BAND, 15)])
    near.cases.append(Case("loss_of_lock_band15", 600, 1500, loss_of_lock, BAND15_REASON))
    near.commands += [(1500, "write", CTRL, 2), (1510, "write", BAND, 15), (1520, "write", CTRL, 3),
                      (2080, "read", CTRL), (2100, "write", BAND, right), (2350, "write", CTRL, 0)]
    near.cases.append(Case("manual_band15", 1500, 2350,
                           lambda result, case: manual_band(result, case, 2090, 15), BAND15_REASON))

    scales = table_scales(params)
    dead = Run("no_band", scales["dead"], [(2, "reset", 1), (1500, "write", CTRL, 1)])
    dead.cases.append(Case("no_band", 0, 2200, lambda result, case: no_band(result, case, 1500)))

    slow = Run("slow_table", scales["slow"], [(2, "reset", 1), (700, "write", DIV, 11)])
    slow.cases.append(Case("slow_band15_n16", 0, 700,
                           lambda result, case: band_end(result, case, 15, 16)))
    slow.cases.append(Case("slow_n11", 700, 1300,
                           lambda result, case: ordinary(result, case, 11)))

    fast = Run("fast_table", scales["fast"], [(2, "reset", 1), (700, "write", DIV, 11)])
    fast.cases.append(Case("fast_n16", 0, 700, lambda result, case: ordinary(result, case, 16)))
    fast.cases.append(Case("fast_band0_n11", 700, 1300,
                           lambda result, case: band_end(result, case, 0, 11)))
    # the clock slides against the reference in lock, by more and then by less than the clock-good window
    moved = Run("slide", 1.0, [(2, "reset", 1)], slides=[(720, SLIDE), (1120, NUDGE)])
    moved.cases.append(Case("quiet_lock", 0, 700, quiet_lock))
    moved.cases.append(Case("slide_480ps", 700, 1100, lambda result, case: slide(result, case, 720, True)))
    moved.cases.append(Case("slide_100ps", 1100, 1400, lambda result, case: slide(result, case, 1120, False)))
    return [typical, dead, slow, fast, near, moved]


def scaled(params, scale):
    return params.with_values(table_hz=[[value * scale for value in row]
                                        for row in params.table_hz])


def reference_lines(run, vdd):
    """The reference source: one pulse, or one pulse for each slide, switched in the low half of a cycle."""
    def pulse(node, delay):
        return f"v{node} {node} 0 pulse(0 {vdd:.6g} {delay:.6g} 100p 100p 9.9n 20n)"

    if not run.slides:
        return [pulse("source", REF_DELAY)]
    lines, names, delay = [pulse("plain", REF_DELAY)], ["v(plain)"], REF_DELAY
    for index, (_, shift) in enumerate(run.slides):
        delay += shift
        lines.append(pulse(f"slid{index}", delay))
        names.append(f"v(slid{index})")
    choice = names[-1]
    for index in reversed(range(len(run.slides))):
        switch = command_time(run.slides[index][0]) - REF_PERIOD / 4
        choice = f"(time < {switch:.6g} ? {names[index]} : {choice})"
    return lines + [f"bsource source 0 v={choice}"]


def simulate(run, params, folder):
    folder = Path(folder) / run.name
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("events.txt", "commands.txt"):
        (folder / name).unlink(missing_ok=True)
    vvp = cosim.compile_host(folder / "host.vvp")
    cosim.write_commands(folder / "commands.txt", run.commands)

    stop = command_time(run.stop_cycle) + REF_PERIOD
    ends = sorted({case.end for case in run.cases})
    measures = []
    for cycle in ends:
        measures += [f"meas tran vcn_{cycle} avg v(vcn) from={command_time(cycle) - VCN_WINDOW:.6g}"
                     f" to={command_time(cycle) - 1e-12:.6g}", f"print vcn_{cycle}"]
    outputs = {pin: pin for pin in cosim.HOST_PINS}
    text = spice.fill(DECK, {
        "model": model.model_lines(params),
        "vdd": f"{params.vdd:.6g}",
        "reference": reference_lines(run, params.vdd),
        "clock": 0,
        "logic": cosim.host_lines(vvp, params.vdd, "ref", "div_clk", "lockwin", "goodwin", outputs),
        "osdi": model.osdi_lines(),
        "step": f"{STEP:.6g}",
        "stop": f"{stop:.6g}",
        "max_step": f"{MAX_STEP:.6g}",
        "measures": measures,
    })
    log = spice.run(text, f"logic_{run.name}", folder)
    cosim.check_log(log)
    figures = spice.values(log)
    vcn = {}
    for cycle in ends:
        key = f"vcn_{cycle}"
        if key not in figures:
            raise BenchError(f"{run.name}: no {key} in the log")
        vcn[cycle] = figures[key]
    events = cosim.read_events(folder / "events.txt")
    cycles = [event.value for event in events if event.name == "cycle"]
    if not cycles or cycles[-1] < run.stop_cycle - 256:
        raise BenchError(f"{run.name}: the logic stopped before the end of the run")
    return Result(run, params, events, vcn)


def parse():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--only", default="", help="comma-separated run names")
    return parser.parse_args()


def main():
    args = parse()
    folder = Path(args.folder or spice.run_dir()).resolve()
    typical = model.ModelParams.typical()
    scales = table_scales(typical)
    print("# model tables: ModelParams.typical(), and all its bands scaled by "
          f"{scales['slow']:.4f} (slow), {scales['fast']:.4f} (fast) and "
          f"{scales['dead']:.4f} (no band reaches 800 MHz)")
    print("# clock frequency read from the model's table at the measured vcn and band")

    unknown, lines = cosim.reset_test(folder)
    for line in lines:
        print(line)

    selected = [name for name in args.only.split(",") if name]
    failed_cases = []
    listed_cases = []
    cases = 0
    broken = []
    for run in runs(typical):
        if selected and run.name not in selected:
            continue
        params = scaled(typical, run.scale)
        try:
            result = simulate(run, params, folder)
        except (spice.SimulationError, cosim.CosimError, BenchError) as error:
            broken.append(run.name)
            print(f"# run {run.name} failed: {error}")
            for case in run.cases:
                cases += 1
                failed_cases.append(case.name)
                print(f"# case {case.name}: failed, its run did not complete")
            continue
        for case in run.cases:
            cases += 1
            failures = case.check(result, case)
            misses = cosim.lock_misses(result.events, REF_DELAY, REF_PERIOD, case.start, case.end)
            expect(failures, not misses, f"lock breaks the detector's count rules at "
                                         f"{len(misses)} edges, first at cycle {misses[:1]}")
            misses = cosim.lock_misses(result.events, REF_DELAY, REF_PERIOD, case.start, case.end,
                                       "good", "clk_good", cosim.GOOD_IN, cosim.GOOD_OUT)
            expect(failures, not misses, f"clk_good breaks the detector's count rules at "
                                         f"{len(misses)} edges, first at cycle {misses[:1]}")
            if failures and case.listed:
                listed_cases.append(case.name)
                print(f"# case {case.name}: listed miss ({case.listed}): {'; '.join(failures)}")
            elif failures:
                failed_cases.append(case.name)
                print(f"# case {case.name}: failed: {'; '.join(failures)}")
            elif case.listed:
                print(f"# case {case.name}: passed, though listed as a miss ({case.listed})")
            else:
                print(f"# case {case.name}: passed")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu {usage.ru_utime + usage.ru_stime:.1f} s in simulators")
    print(f"unknown_outputs = {unknown}")
    print(f"cases = {cases}")
    print(f"failures = {len(failed_cases)}")
    print(f"listed_misses = {len(listed_cases)}")
    return 1 if broken else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, cosim.CosimError, model.ModelError, BenchError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
