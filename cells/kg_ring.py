#!/usr/bin/env python3
import argparse
from pathlib import Path

STAGES = 7
BITS = 4

# widths in um for a slice of weight 1 (the pass pmos is one device in every slice), lengths in um
SIZES = {
    "main_p": 0.84,
    "main_n": 0.84,
    "aux_p": 0.84,
    "aux_n": 0.5,
    "pass_n": 0.55,
    "pass_p": 0.42,
    "pass_l": 0.5,
    "pass_p_l": 0.15,
    "main_l": 0.16,
    "switch_p": 8.0,
    "switch_n": 4.0,
    "unit": 3.5,
    "main_n_model": "nfet_01v8",
    "pass_n_model": "nfet_03v3_nvt",
    "gate_p_model": "pfet_01v8_lvt",
    "gate_p_w": 4.0,
    "gate_p_l": 0.35,
    "gate_n_w": 2.0,
}

REASONS = {
    "main_p": "main pmos, gate three stages back (negative skew), main_l long like the other inverter devices",
    "main_l": "length of the main and auxiliary inverters, 0.16 um: from a 0.89 x vdd rail the 0.97 V threshold of a 0.23 um pfet at ss_1v71_m40C left band 15 at 1.2 V near 725 MHz; at 0.16 um it reaches 1069 MHz and 800 MHz falls in band 12 at 0.81 V. 0.15 um cut the overlap of bands 0 and 1 at ff_1v89_105C to 14 %, 0.17 um put 800 MHz in band 14 at ss, and the pmos alone at 0.15 um (nmos at 0.23) left band 0 at tt_1v80_27C in a slow auxiliary-loop mode after a held start",
    "main_n": "main nmos from the previous stage, twice the auxiliary nmos so the fundamental mode wins over the auxiliary loop",
    "aux_p": "auxiliary inverter on p(i-3), drives the source side of the pass pair",
    "aux_n": "auxiliary nmos",
    "pass_n": "native pass nmos on vcn, conducts over the whole window at every corner, long for flicker; 0.55 um wide (0.45 before) so that with the shorter inverters bands 0 and 1 still overlap by 20 % at ff_1v89_105C (18 % at 0.45)",
    "pass_p": "pass pmos on vcp, one minimum device in every slice, because a long or wide one loads the node as it turns on and the frequency dips",
    "switch_p": "slice supply switch for all seven stages, wide so the top band is not limited",
    "switch_n": "slice ground switch for all seven stages",
    "gate_p": "pmos of the switch that puts vcn on a bit's native pass gates (gn), low-Vt at its minimum 0.35 um length: from a 0.89 x vdd rail at ss_1v71_m40C the nmos of the switch passes vcn only up to about 0.7 V and a standard pmos (0.80 V threshold) only from about 0.85 V, and in that gap the gn lines lagged a moving vcn and the band slices went flat near 0.8 V; pfet_01v8_lvt (0.47 V) closes the gap; 4 um with a 2 um nmos (2 and 1 um before) so that, from the regulated rail, the gn lines follow vcn within about 30 ns of the enable at ss_1v71_m40C; off, it leaks some tens of pA from vcn at ff_1v89_105C",
}


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0
        self.repeats = 0

    def label(self, x, y, net, flip):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def pin(self, kind, x, y, number, net):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{number} lab={net}}}")

    def mos(self, x, y, name, model, drain, gate, source, width, length=0.15, fingers=1):
        body = "vdd" if model.startswith("pfet") else "vss"
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={width:g} L={length:g} "
            f"nf={fingers} mult=1 model={model} spiceprefix=X}}")
        self.label(x - 20, y, gate, 0)
        top, bottom = (source, drain) if model.startswith("pfet") else (drain, source)
        self.label(x + 20, y - 30, top, 1)
        self.label(x + 20, y + 30, bottom, 1)
        self.label(x + 20, y, body, 1)

    def mos_pairs(self, x, y, name, model, drain, gate, source, width, length, fingers):
        # the kit's 0.18 to 0.25 um bins give negative Pclm and Vsat for narrow fingers at nf of 3
        # or more (and under 0.6 um at nf = 2), so a wide device is repeated in small instances
        per_finger = width / fingers
        most = 2 if per_finger >= 0.6 else 1
        count = 0
        while fingers > 0:
            step = min(most, fingers)
            if count:
                # repeats go on a row of their own, so no pin label lands on another device's
                self.repeats += 1
                x, y = -2000 - 200 * self.repeats, 6000
            self.mos(x, y, name if count == 0 else f"{name}_{count}", model, drain, gate, source,
                     round(per_finger * step, 3), length, step)
            fingers -= step
            count += 1

    def inverter(self, x, y, name, source, output, wide=1.0):
        self.mos(x, y, f"M{name}p", "pfet_01v8", output, source, "vdd", round(0.84 * wide, 2))
        self.mos(x, y + 120, f"M{name}n", "nfet_01v8", output, source, "vss", round(0.42 * wide, 2))


def slices(sizes):
    """(suffix, weight, p switch gate, n switch gate, vcn line, vcp line) for the unit slice and each bit."""
    rows = [("u", sizes["unit"], "enb", "ensw", "vcn", "vcp")]
    rows += [(str(bit), 2 ** bit, f"swp{bit}", f"swn{bit}", f"gn{bit}", f"gp{bit}") for bit in range(BITS)]
    return rows


def schematic(sizes):
    sheet = Sheet()
    ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "vcn"), ("ipin", "vcp"), ("ipin", "en")]
    ports += [("ipin", f"band{bit}") for bit in range(BITS)]
    ports += [("opin", f"p{node}") for node in range(STAGES)]
    for number, (kind, net) in enumerate(ports, 1):
        sheet.pin(kind, -200, -40 * number, number, net)
    sheet.text(-200, -40 * len(ports) - 80, "generated by cells/kg_ring.py from its size table; edit the script, not this sheet")

    # enable and band logic
    sheet.text(40, -1250, "enable inverters")
    sheet.inverter(0, -1200, "en1", "en", "enb", 4)
    sheet.inverter(200, -1200, "en2", "enb", "ensw", 4)
    sheet.inverter(400, -1200, "en3", "ensw", "enbd", 1)
    sheet.text(440, -1280, "p0 is released two gate delays after the other nodes so the ring leaves the all-low state asymmetrically")
    for bit in range(BITS):
        x = 700 + 400 * bit
        sheet.text(x + 40, -1250, f"bit {bit}: slice switches on when band{bit} and en are high")
        sheet.mos(x, -1200, f"Mnd{bit}a", "pfet_01v8", f"swp{bit}", f"band{bit}", "vdd", 2)
        sheet.mos(x + 100, -1200, f"Mnd{bit}b", "pfet_01v8", f"swp{bit}", "en", "vdd", 2)
        sheet.mos(x, -1080, f"Mnd{bit}c", "nfet_01v8", f"swp{bit}", f"band{bit}", f"nd{bit}", 2)
        sheet.mos(x, -960, f"Mnd{bit}d", "nfet_01v8", f"nd{bit}", "en", "vss", 2)
        sheet.inverter(x + 200, -1200, f"sw{bit}", f"swp{bit}", f"swn{bit}", 2 + 2 * bit)

    # control lines of each bit, pulled off when the slice is off
    for bit in range(BITS):
        x = 700 + 400 * bit
        sheet.text(x + 40, -850, f"vcn and vcp onto bit {bit}'s pass gates, rails when off")
        if bit == 0:
            sheet.text(x + 40, -890, REASONS["gate_p"])
        sheet.mos(x, -800, f"Mgn{bit}a", "nfet_01v8", f"gn{bit}", f"swn{bit}", "vcn", sizes["gate_n_w"])
        sheet.mos(x + 100, -800, f"Mgn{bit}b", sizes["gate_p_model"], f"gn{bit}", f"swp{bit}", "vcn",
                  sizes["gate_p_w"], sizes["gate_p_l"])
        sheet.mos(x + 200, -800, f"Mgn{bit}c", "nfet_01v8", f"gn{bit}", f"swp{bit}", "vss", 0.42)
        sheet.mos(x, -650, f"Mgp{bit}a", "nfet_01v8", f"gp{bit}", f"swn{bit}", "vcp", 1)
        sheet.mos(x + 100, -650, f"Mgp{bit}b", "pfet_01v8", f"gp{bit}", f"swp{bit}", "vcp", 2)
        sheet.mos(x + 200, -650, f"Mgp{bit}c", "pfet_01v8", f"gp{bit}", f"swn{bit}", "vdd", 0.84)

    # stages
    for node in range(STAGES):
        x0 = 700 * node
        back = f"p{(node - 3) % STAGES}"
        previous = f"p{(node - 1) % STAGES}"
        out = f"p{node}"
        for row, (suffix, weight, pgate, ngate, ncontrol, pcontrol) in enumerate(slices(sizes)):
            y0 = 500 * row
            tag = f"{node}{suffix}"
            rail_p, rail_n, aux = f"vp{suffix}", f"vn{suffix}", f"a{tag}"
            fingers = max(1, int(weight))

            def width(key):
                return round(sizes[key] * weight, 3)

            if node == 0:
                sheet.mos(x0 - 300, y0, f"Msp{suffix}", "pfet_01v8", rail_p, pgate, "vdd", width("switch_p"),
                          fingers=2 * fingers)
                sheet.mos(x0 - 300, y0 + 420, f"Msn{suffix}", "nfet_01v8", rail_n, ngate, "vss", width("switch_n"),
                          fingers=2 * fingers)
            sheet.mos_pairs(x0, y0 + 150, f"Mmp{tag}", "pfet_01v8", out, back, rail_p, width("main_p"), sizes["main_l"],
                      fingers)
            sheet.mos_pairs(x0 + 200, y0 + 150, f"Map{tag}", "pfet_01v8", aux, back, rail_p, width("aux_p"), sizes["main_l"],
                      fingers)
            sheet.mos_pairs(x0, y0 + 300, f"Mmn{tag}", sizes["main_n_model"], out, previous, rail_n, width("main_n"),
                      sizes["main_l"], fingers)
            sheet.mos_pairs(x0 + 200, y0 + 300, f"Man{tag}", "nfet_01v8", aux, back, rail_n, width("aux_n"), sizes["main_l"],
                      fingers)
            sheet.mos(x0 + 400, y0 + 150, f"Mqn{tag}", sizes["pass_n_model"], out, ncontrol, aux, width("pass_n"),
                      sizes["pass_l"], fingers)
            sheet.mos(x0 + 400, y0 + 300, f"Mqp{tag}", "pfet_01v8", out, pcontrol, aux, sizes["pass_p"],
                      sizes["pass_p_l"], 1)
            if node == 0:
                what = "unit slice, always on" if suffix == "u" else f"band slice, weight {weight}"
                sheet.text(x0 + 40, y0 - 50, what)
                if suffix == "u":
                    sheet.text(x0 + 40, y0 - 90, REASONS["main_l"])
                for key, dy, dx in (("switch_p", 0, -300), ("main_p", 150, 0), ("aux_p", 150, 200),
                                    ("main_n", 300, 0), ("pass_n", 150, 400), ("pass_p", 300, 400),
                                    ("switch_n", 420, -300)):
                    if suffix == "u":
                        sheet.text(x0 + dx + 40, y0 + dy - 45, REASONS[key])

        y0 = 500 * len(slices(sizes))
        sheet.mos(x0, y0, f"Mrst{node}", "nfet_01v8", out, "enbd" if node == 0 else "enb", "vss", 0.42)
        if node == 0:
            sheet.text(x0 + 40, y0 - 50, "holds the node low in standby")
            sheet.text(x0 + 40, y0 + 80, "the slice rails and auxiliary nodes float in standby, and they drive no gate")
    return "\n".join(sheet.lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write the kg_ring schematic from the size table")
    parser.add_argument("--output", type=Path, default=Path(__file__).with_name("kg_ring.sch"))
    args = parser.parse_args()
    args.output.write_text(schematic(SIZES))


if __name__ == "__main__":
    main()
