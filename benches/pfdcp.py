import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kagelo import spice  # noqa: E402
from kagelo.pfdcp import drift_per_cycle, held_voltage, search, worst  # noqa: E402

PERIOD = 20e-9
FIRST_EDGE = 5e-9
# the drift is sampled 1 ns before each of the last three of four reference edges, so each run
# stops just after the fourth edge
CYCLES = 4
TAIL = 1e-9
POINTS = {"low": 0.5, "mid": 0.85, "high": 1.2}

# drift in volts per cycle for each second of offset, by process; the search's own secants over ten
# samples averaged these at ss_1v71_m40C, tt_1v80_27C and ff_1v89_105C, against 1.06e6 from 25 uA
# into 23.66 pF, and a guess that far off costs a third round
SLOPE_GUESS = {"ss": 0.80e6, "tt": 0.89e6, "ff": 1.07e6}
TOLERANCE = 3e-12
# near zero drift the solver scatters by 1 to 2 uV, so a secant through points closer than this
# can be off by half; the guessed slope is used there instead
SPACING = 10e-12
ROUNDS = 5
# the divided edge settles 40 to 65 ps early without mismatch, so a start there usually saves a
# round against a start at zero
START = -50e-12

NETLIST = """\
* pfdcp static phase error
{includes}
* the drift is a few uV a cycle, so the default reltol leaves a step-size error of tens of ps
* KLU gives the same drifts to 1e-6 uV as the default solver at 14 % less CPU
.options reltol=1e-4 klu
.param vcn0=0.85 tdiv={first_edge}
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}

* 50 MHz clocks through 100 Ohm and a kit inverter
vref refs 0 pulse({{vdd}} 0 {first_edge} 80p 80p {high} {period})
vdiv divs 0 pulse({{vdd}} 0 {{tdiv}} 80p 80p {high} {period})
rref refs refr 100
rdiv divs divr 100
xdref ref refr vdrv 0 driver
xddiv div divr vdrv 0 driver
.subckt driver y a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

ven en 0 {{vdd}}
vrefen ref_en 0 {{vdd}}
vrst rst 0 0
vpreset preset 0 0
xbias vdd 0 en vbp vbn vbpc vbnc kg_bias
xpfd vdd 0 ref div ref_en rst up upb dn dnb lockwin goodwin kg_pfd
xcp vdd 0 en up upb dn dnb vbp vbn vbpc vbnc vcn kg_cp
xlf vdd 0 vcn preset kg_lf
.ic v(vcn)={{vcn0}} v(xlf.c1)={{vcn0}}
"""


def deck(runs):
    includes = "\n".join(spice.header_lines())
    text = NETLIST.format(includes=includes, first_edge=FIRST_EDGE, period=PERIOD,
                          high=PERIOD / 2 - 80e-12)
    stop = FIRST_EDGE + (CYCLES - 1) * PERIOD + TAIL
    control = [".control", "set num_threads=1", "set wr_singlescale"]
    for name, vcn, offset in runs:
        control += [f"alterparam vcn0={vcn}", f"alterparam tdiv={FIRST_EDGE + offset:.6e}", "reset",
                    f"tran 200p {stop:.6e}",
                    f"wrdata {name}.txt v(ref) v(vcn) v(xlf.c1)", "destroy all"]
    control += [".endc", ".end", ""]
    return text + "\n".join(control)


class Session:
    def __init__(self, folder):
        self.folder = folder
        self.round = 0

    def __call__(self, offsets):
        runs = [(f"r{self.round}_{key}", POINTS[key], offset) for key, offset in zip(POINTS, offsets)]
        spice.run(deck(runs), f"pfdcp_{self.round}", self.folder)
        self.round += 1
        vdd = float(os.environ["SIGNOFF_VDD"])
        drifts = []
        for name, _, _ in runs:
            wave = spice.read_wrdata(self.folder / f"{name}.txt", ["ref", "vcn", "c1"])
            held = held_voltage(wave["c1"], wave["vcn"])
            drifts.append(drift_per_cycle(wave["time"], held, wave["ref"], vdd / 2, skip=1))
        return drifts


def main():
    folder = spice.run_dir()
    session = Session(folder)
    slope = SLOPE_GUESS.get(os.environ.get("SIGNOFF_CORNER", "")[:2], SLOPE_GUESS["tt"])
    estimates, history = search(session, [START] * len(POINTS), slope, TOLERANCE, ROUNDS, SPACING)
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
