v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -960 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -920 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -880 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -840 0 0 {name=p4 lab=up}
C {devices/ipin.sym} -400 -800 0 0 {name=p5 lab=upb}
C {devices/ipin.sym} -400 -760 0 0 {name=p6 lab=dn}
C {devices/ipin.sym} -400 -720 0 0 {name=p7 lab=dnb}
C {devices/ipin.sym} -400 -680 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -400 -640 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} -400 -600 0 0 {name=p10 lab=vbpc}
C {devices/ipin.sym} -400 -560 0 0 {name=p11 lab=vbnc}
C {devices/opin.sym} -400 -520 0 0 {name=p12 lab=out}
T {the switches sit between the sources and the cascodes, so the steering nodes never see the output voltage and the dump paths can go to the rails} -400 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l2 lab=enb}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -600 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} 520 -630 0 1 {name=l6 lab=enb}
C {devices/lab_pin.sym} 520 -570 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 -600 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=M9 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l10 lab=pleg}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l12 lab=vdd}
T {four bias units, 25 uA} 840 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -600 0 0 {name=M9_1 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 1120 -570 0 1 {name=l14 lab=pleg}
C {devices/lab_pin.sym} 1120 -630 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1120 -600 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=M9_2 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l18 lab=pleg}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -600 0 0 {name=M9_3 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 1720 -570 0 1 {name=l22 lab=pleg}
C {devices/lab_pin.sym} 1720 -630 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1720 -600 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l25 lab=enb}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l26 lab=psrc}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l27 lab=pleg}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l28 lab=vdd}
T {off: opens the leg, so the bias lines see no charge} 2040 -660 0 0 0.2 0.2 {}
T {4 um: its channel charge shares onto psrc at the up edge, and narrower takes the sources' headroom} 2040 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -600 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -600 0 0 {name=l29 lab=upb}
C {devices/lab_pin.sym} 2320 -570 0 1 {name=l30 lab=pout}
C {devices/lab_pin.sym} 2320 -630 0 1 {name=l31 lab=psrc}
C {devices/lab_pin.sym} 2320 -600 0 1 {name=l32 lab=vdd}
T {steers to the output} 2340 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l33 lab=up}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l34 lab=pdump}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l35 lab=psrc}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l36 lab=vdd}
T {steers to vss} 240 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=M12 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l37 lab=vbpc}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l38 lab=out}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l39 lab=pout}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l40 lab=vdd}
T {cascode units, same as the bias} 540 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M12_1 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l41 lab=vbpc}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l42 lab=out}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l43 lab=pout}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=M12_2 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l45 lab=vbpc}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l46 lab=out}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l47 lab=pout}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=M12_3 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l49 lab=vbpc}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l50 lab=out}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l51 lab=pout}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=M13 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l53 lab=vbpc}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l55 lab=pdump}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=M13_1 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l57 lab=vbpc}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l59 lab=pdump}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -400 0 0 {name=M13_2 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l61 lab=vbpc}
C {devices/lab_pin.sym} 2320 -370 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2320 -430 0 1 {name=l63 lab=pdump}
C {devices/lab_pin.sym} 2320 -400 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M13_3 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l65 lab=vbpc}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l67 lab=pdump}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=M14 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l69 lab=vbn}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l70 lab=nleg}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l72 lab=vss}
T {four bias units, 25 uA} 540 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M14_1 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l73 lab=vbn}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l74 lab=nleg}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=M14_2 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l77 lab=vbn}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l78 lab=nleg}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M14_3 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l81 lab=vbn}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l82 lab=nleg}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l85 lab=en}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l86 lab=nsrc}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l87 lab=nleg}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l88 lab=vss}
T {2 um, small nsrc load} 1740 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l89 lab=dn}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l90 lab=nout}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l91 lab=nsrc}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l92 lab=vss}
T {steers from the output} 2040 -260 0 0 0.2 0.2 {}
T {2 um pair, matched to the up switches} 2040 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -200 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l93 lab=dnb}
C {devices/lab_pin.sym} 2320 -230 0 1 {name=l94 lab=ndump}
C {devices/lab_pin.sym} 2320 -170 0 1 {name=l95 lab=nsrc}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=l96 lab=vss}
T {steers from vdd} 2340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M17 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l97 lab=vbnc}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l98 lab=out}
C {devices/lab_pin.sym} 220 30 0 1 {name=l99 lab=nout}
C {devices/lab_pin.sym} 220 0 0 1 {name=l100 lab=vss}
T {cascode units, same as the bias} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M17_1 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l101 lab=vbnc}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l102 lab=out}
C {devices/lab_pin.sym} 520 30 0 1 {name=l103 lab=nout}
C {devices/lab_pin.sym} 520 0 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M17_2 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l105 lab=vbnc}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l106 lab=out}
C {devices/lab_pin.sym} 820 30 0 1 {name=l107 lab=nout}
C {devices/lab_pin.sym} 820 0 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M17_3 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l109 lab=vbnc}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l110 lab=out}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l111 lab=nout}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M18 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l113 lab=vbnc}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l115 lab=ndump}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M18_1 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l117 lab=vbnc}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l119 lab=ndump}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M18_2 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l121 lab=vbnc}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l123 lab=ndump}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M18_3 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l125 lab=vbnc}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l127 lab=ndump}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l128 lab=vss}
C {devices/capa.sym} 200 200 0 0 {name=C1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 170 0 1 {name=l129 lab=out}
C {devices/lab_pin.sym} 200 230 0 1 {name=l130 lab=vss}
T {wire, about 30 um of met2 to the filter} 240 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 200 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 500 170 0 1 {name=l131 lab=psrc}
C {devices/lab_pin.sym} 500 230 0 1 {name=l132 lab=vss}
T {wire, about 10 um of met1} 540 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 200 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 170 0 1 {name=l133 lab=nsrc}
C {devices/lab_pin.sym} 800 230 0 1 {name=l134 lab=vss}
T {wire, about 10 um of met1} 840 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 200 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l135 lab=pleg}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l136 lab=vss}
T {wire, about 5 um of met1} 1140 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 200 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l137 lab=nleg}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l138 lab=vss}
T {wire, about 5 um of met1} 1440 140 0 0 0.2 0.2 {}
