import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kagelo import spice  # noqa: E402
from kagelo.pfdcp import drift_per_cycle, held_voltage, search, worst  # noqa: E402

PERIOD = 20e-9
FIRST_EDGE = 5e-9
CYCLES = 4
POINTS = {"low": 0.5, "mid": 0.85, "high": 1.2}

# about 25 uA into 23.66 pF: drift in volts per cycle for each second of offset
SLOPE_GUESS = 25e-6 / 23.66e-12
TOLERANCE = 3e-12
ROUNDS = 5

NETLIST = """\
* pfdcp static phase error
{includes}
* the drift is a few uV a cycle, so the default reltol leaves a step-size error of tens of ps
.options reltol=1e-4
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
xpfd vdd 0 ref div ref_en rst up upb dn dnb lockwin kg_pfd
xcp vdd 0 en up upb dn dnb vbp vbn vbpc vbnc vcn kg_cp
xlf vdd 0 vcn preset kg_lf
.ic v(vcn)={{vcn0}} v(xlf.c1)={{vcn0}}
"""


def deck(runs):
    includes = "\n".join(spice.header_lines())
    text = NETLIST.format(includes=includes, first_edge=FIRST_EDGE, period=PERIOD,
                          high=PERIOD / 2 - 80e-12)
    stop = FIRST_EDGE + CYCLES * PERIOD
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
    estimates, history = search(session, [0.0] * len(POINTS), SLOPE_GUESS, TOLERANCE, ROUNDS)
    for key, points in zip(POINTS, history):
        trail = ", ".join(f"{offset * 1e12:.1f} ps: {drift * 1e6:+.2f} uV" for offset, drift in points)
        print(f"* {key}: {trail}")
    errors = dict(zip(POINTS, (e * 1e12 for e in estimates)))
    for key, value in errors.items():
        print(f"phase_error_{key}_ps = {value:.2f}")
    print(f"phase_error_ps = {abs(worst(errors.values())):.2f}")


if __name__ == "__main__":
    main()
