import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kagelo import spice  # noqa: E402
from kagelo.measure import MeasureError  # noqa: E402
from kagelo.pfdcp import (cycle_drifts, held_voltage, prompt_share, pulse_charge, search,  # noqa: E402
                          worst)

PERIOD = 20e-9
FIRST_EDGE = 5e-9
# the first cycle of a run only settles the pump from the operating point; the cycles after it
# are read at the offsets that the search asks for
SAMPLE_LEAD = 1e-9
POINTS = {"low": 0.5, "mid": 0.85, "high": 1.2}

# drift in volts per cycle for each second of offset, by process: the search's own secants over ten
# samples at ss_1v71_m40C, tt_1v80_27C and ff_1v89_105C before kg_cp drove its switches through
# inverters, times the 0.85 that a run at tt_1v80_27C with the output held gave with them against
# without; used only where two points are too close for a secant
SLOPE_GUESS = {"ss": 1.06e6, "tt": 1.22e6, "ff": 1.40e6}
TOLERANCE = 3e-12
# near zero drift the solver scatters by 1 to 2 uV, so a secant through points closer than this
# can be off by half; the guessed slope is used there instead
SPACING = 10e-12
ROUNDS = 5
# the first round reads two offsets a point, START and SPREAD later, in one run, so that the
# second round starts from their secant. The pair is centred on the mean zero-drift offsets of
# thirty samples over the three corners (7, 4 and -1 ps), and every one lay within 40 ps of it.
START = {"low": -13e-12, "mid": -16e-12, "high": -21e-12}
SPREAD = 40e-12
# the quiet part of each cycle takes 1 ns steps: the drifts agree with 200 ps steps to 0.01 uV
MAX_STEP = "1n"

DRIVER = """\
.subckt driver y a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
"""

NETLIST = """\
* pfdcp static phase error
{includes}
* the drift is a few uV a cycle, so the default reltol leaves a step-size error of tens of ps
* KLU gives the same drifts to 1e-6 uV as the default solver at 14 % less CPU
.options reltol=1e-4 klu
.param vcn0=0.85 {edges}
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}

* 50 MHz clocks through 100 Ohm and a kit inverter, the divided edge of each cycle set on its own
vref refs 0 pulse({{vdd}} 0 {first_edge} 80p 80p {high} {period})
vdiv divs 0 pwl({divided})
rref refs refr 100
rdiv divs divr 100
xdref ref refr vdrv 0 driver
xddiv div divr vdrv 0 driver
{driver}
ven en 0 {{vdd}}
vrefen ref_en 0 {{vdd}}
* kg_pfd starts from reset: the operating point alone left up half asserted in two samples at
* ss_1v71_m40C, and the pump's bias then moved the drift for about five cycles
vrst rst 0 pwl(0 {{vdd}} 3n {{vdd}} 3.1n 0)
vpreset preset 0 0
xbias vdd 0 en vbp vbn vbpc vbnc kg_bias
xpfd vdd 0 ref div ref_en rst up upb dn dnb lockwin goodwin kg_pfd
xcp vdd 0 en up upb dn dnb vbp vbn vbpc vbnc vcn kg_cp
xlf vdd 0 vcn preset kg_lf
.ic v(vcn)={{vcn0}} v(xlf.c1)={{vcn0}}
"""


def divided_wave(cycles):
    """PWL points of the divided clock's source, as a pulse source of the reference's shape
    whose edge in each cycle falls at the parameter d0, d1 and so on."""
    high = PERIOD / 2 - 80e-12
    points = ["0 {vdd}"]
    for index in range(cycles):
        edge = f"d{index}"
        points += [f"{{{edge}}} {{vdd}}", f"{{{edge}+8e-11}} 0", f"{{{edge}+{80e-12 + high:.6e}}} 0",
                   f"{{{edge}+{160e-12 + high:.6e}}} {{vdd}}"]
    return " ".join(points)


def deck(runs):
    """runs: (name, vcn, offsets), the first offset for the settling cycle and one for each read."""
    cycles = len(runs[0][2])
    if any(len(offsets) != cycles for _, _, offsets in runs):
        raise ValueError("every run of a session must have as many cycles")
    includes = "\n".join(spice.header_lines())
    edges = " ".join(f"d{index}={FIRST_EDGE + index * PERIOD:.6e}" for index in range(cycles))
    text = NETLIST.format(includes=includes, driver=DRIVER, first_edge=FIRST_EDGE, period=PERIOD,
                          high=PERIOD / 2 - 80e-12, edges=edges, divided=divided_wave(cycles))
    # stop before the reference edge after the last cycle's sample
    stop = FIRST_EDGE + cycles * PERIOD - SAMPLE_LEAD / 2
    control = [".control", "set num_threads=1", "set wr_singlescale"]
    for name, vcn, offsets in runs:
        control.append(f"alterparam vcn0={vcn}")
        for index, offset in enumerate(offsets):
            control.append(f"alterparam d{index}={FIRST_EDGE + index * PERIOD + offset:.6e}")
        control += ["reset", f"tran 200p {stop:.6e} 0 {MAX_STEP}",
                    f"wrdata {name}.txt v(ref) v(vcn) v(xlf.c1)", "destroy all"]
    control += [".endc", ".end", ""]
    return text + "\n".join(control)


class Session:
    def __init__(self, folder):
        self.folder = folder
        self.round = 0

    def __call__(self, offsets):
        runs = [(f"r{self.round}_{key}", POINTS[key], [tried[0], *tried]) for key, tried in zip(POINTS, offsets)]
        spice.run(deck(runs), f"pfdcp_{self.round}", self.folder)
        self.round += 1
        vdd = float(os.environ["SIGNOFF_VDD"])
        drifts = []
        for (name, _, _), tried in zip(runs, offsets):
            wave = spice.read_wrdata(self.folder / f"{name}.txt", ["ref", "vcn", "c1"])
            held = held_voltage(wave["c1"], wave["vcn"])
            found = cycle_drifts(wave["time"], held, wave["ref"], vdd / 2, PERIOD, SAMPLE_LEAD)
            if found.size != len(tried):
                raise MeasureError(f"{name}: {found.size} cycles read, {len(tried)} asked for")
            drifts.append(list(found))
        return drifts


# pump pulses into an output held by an ideal source: up alone, down alone, then both at once, one
# reference period apart; each share is the charge within PROMPT of the pulse's start (where its
# drivers' inputs begin to move) against the charge over the whole reference period from there
# the first pulse's leakage is read from 1.5 ns, because nothing switches before it
PULSE_WIDTH = 200e-12
EDGE = 80e-12
PROMPT = 2e-9
LEAD = 4e-9
PULSE_STARTS = {"up": 6e-9, "down": 26e-9, "both": 46e-9}
PULSE_LEVELS = {"low": 0.5, "mid": 0.85, "high": 1.2}
# the net charge of simultaneous pulses is read at these levels only
NET_LEVELS = ("low", "high")

PULSES = """\
* kg_cp pulses into a held output
{includes}
.options reltol=1e-4 klu
.param vhold=0.85
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
ven en 0 {{vdd}}

* each switch line through 100 Ohm and a kit inverter, as the clocks of the drift runs
vupi upi 0 pwl({up})
vupbi upbi 0 pwl({upb})
vdni dni 0 pwl({dn})
vdnbi dnbi 0 pwl({dnb})
rupi upi upr 100
rupbi upbi upbr 100
rdni dni dnr 100
rdnbi dnbi dnbr 100
xdup up upr vdrv 0 driver
xdupb upb upbr vdrv 0 driver
xddn dn dnr vdrv 0 driver
xddnb dnb dnbr vdrv 0 driver
{driver}
vhold out 0 {{vhold}}
xbias vdd 0 en vbp vbn vbpc vbnc kg_bias
xcp vdd 0 en up upb dn dnb vbp vbn vbpc vbnc out kg_cp
"""


def pulse_wave(starts, vdd, rising):
    """PWL points of a line that sits at one rail and swings to the other for each pulse.

    Each pulse's first edge begins at its start, and the width is PULSE_WIDTH between the
    half-swing points of its edges.
    """
    rest, active = (0.0, vdd) if rising else (vdd, 0.0)
    points = [(0.0, rest)]
    for begin in sorted(starts):
        end = begin + PULSE_WIDTH
        points += [(begin, rest), (begin + EDGE, active), (end, active), (end + EDGE, rest)]
    return " ".join(f"{time:.4e} {level:g}" for time, level in points)


def pulse_deck(vdd):
    up = [PULSE_STARTS["up"], PULSE_STARTS["both"]]
    down = [PULSE_STARTS["down"], PULSE_STARTS["both"]]
    # the drivers invert, so the sources of up and dn fall for a pulse
    text = PULSES.format(includes="\n".join(spice.header_lines()), driver=DRIVER, up=pulse_wave(up, vdd, False),
                         upb=pulse_wave(up, vdd, True), dn=pulse_wave(down, vdd, False),
                         dnb=pulse_wave(down, vdd, True))
    control = [".control", "set num_threads=1", "set wr_singlescale"]
    for key, level in PULSE_LEVELS.items():
        last = "both" if key in NET_LEVELS else "down"
        # a little past the last period, so that rounding leaves its end inside the run
        stop = PULSE_STARTS[last] + PERIOD + 0.1e-9
        control += [f"alterparam vhold={level}", "reset", f"tran 5p {stop:.6e}",
                    f"wrdata pulse_{key}.txt i(vhold)", "destroy all"]
    control += [".endc", ".end", ""]
    return text + "\n".join(control)


def pulses():
    folder = spice.run_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    spice.run(pulse_deck(vdd), "pulses", folder)
    shares = {"up": [], "down": []}
    nets = {}
    for key in PULSE_LEVELS:
        wave = spice.read_wrdata(folder / f"pulse_{key}.txt", ["i"])
        for side in ("up", "down"):
            prompt, whole = pulse_charge(wave["time"], wave["i"], PULSE_STARTS[side], PROMPT, PERIOD, LEAD)
            share = prompt_share(prompt, whole)
            shares[side].append(share)
            print(f"{side}_{key}_fc = {whole * 1e15:.3f}")
            print(f"{side}_prompt_{key}_pct = {share:.2f}")
        if key in NET_LEVELS:
            _, nets[key] = pulse_charge(wave["time"], wave["i"], PULSE_STARTS["both"], PROMPT, PERIOD, LEAD)
            print(f"net_{key}_signed_fc = {nets[key] * 1e15:+.4f}")
    print(f"up_prompt_pct = {min(shares['up']):.2f}")
    print(f"down_prompt_pct = {min(shares['down']):.2f}")
    print(f"net_low_fc = {abs(nets['low']) * 1e15:.4f}")
    print(f"net_high_fc = {abs(nets['high']) * 1e15:.4f}")
    print(f"cpu_s = {spice.children_cpu():.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pulses", action="store_true", help="charge of single pulses instead of the phase error")
    if parser.parse_args().pulses:
        pulses()
        return
    folder = spice.run_dir()
    session = Session(folder)
    slope = SLOPE_GUESS.get(os.environ.get("SIGNOFF_CORNER", "")[:2], SLOPE_GUESS["tt"])
    estimates, history = search(session, [START[key] for key in POINTS], slope, TOLERANCE, ROUNDS, SPACING,
                                 SPREAD)
    for key, points in zip(POINTS, history):
        trail = ", ".join(f"{offset * 1e12:.1f} ps: {drift * 1e6:+.2f} uV" for offset, drift in points)
        print(f"* {key}: {trail}")
    errors = dict(zip(POINTS, (e * 1e12 for e in estimates)))
    for key, value in errors.items():
        print(f"phase_error_{key}_ps = {value:.2f}")
    print(f"phase_error_ps = {abs(worst(errors.values())):.2f}")
    print(f"rounds = {session.round}")
    print(f"cpu_s = {spice.children_cpu():.1f}")


if __name__ == "__main__":
    main()
