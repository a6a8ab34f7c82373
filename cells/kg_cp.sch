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
T {the switches follow the cascodes, so the node above each pair is held in both states and a pulse's charge reaches out at once} -400 -1140 0 0 0.3 0.3 {}
T {the dump node is kept at out by a folded buffer with a native input pair, whose input range reaches 0.5 to 1.2 V at ss_1v71_m40C} -400 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l2 lab=enb}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l4 lab=vdd}
T {enable inverter} 240 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -600 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} 520 -630 0 1 {name=l6 lab=enb}
C {devices/lab_pin.sym} 520 -570 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 -600 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=M40 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l9 lab=up}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l10 lab=gout}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l12 lab=vdd}
T {a local inverter on each switch gate: the switches turn at a quarter of the swing, so the detector's own slow edges would set their time on} 840 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -600 0 0 {name=M41 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l13 lab=up}
C {devices/lab_pin.sym} 1120 -630 0 1 {name=l14 lab=gout}
C {devices/lab_pin.sym} 1120 -570 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1120 -600 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=M42 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l17 lab=upb}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l18 lab=gdump}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -600 0 0 {name=M43 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l21 lab=upb}
C {devices/lab_pin.sym} 1720 -630 0 1 {name=l22 lab=gdump}
C {devices/lab_pin.sym} 1720 -570 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1720 -600 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=M44 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l25 lab=dnb}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l26 lab=hout}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -600 0 0 {name=M45 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -600 0 0 {name=l29 lab=dnb}
C {devices/lab_pin.sym} 2320 -630 0 1 {name=l30 lab=hout}
C {devices/lab_pin.sym} 2320 -570 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2320 -600 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M46 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l33 lab=dn}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l34 lab=hdump}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=M47 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l37 lab=dn}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l38 lab=hdump}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M9 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l41 lab=vbp}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l42 lab=pleg}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l44 lab=vdd}
T {four bias units, 25 uA} 840 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=M9_1 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l45 lab=vbp}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l46 lab=pleg}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=M9_2 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l49 lab=vbp}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l50 lab=pleg}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=M9_3 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l53 lab=vbp}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l54 lab=pleg}
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l57 lab=enb}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l58 lab=psrc}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l59 lab=pleg}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l60 lab=vdd}
T {off: opens the leg, so the bias lines see no charge} 2040 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -400 0 0 {name=M12 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l61 lab=vbpc}
C {devices/lab_pin.sym} 2320 -370 0 1 {name=l62 lab=pc}
C {devices/lab_pin.sym} 2320 -430 0 1 {name=l63 lab=psrc}
C {devices/lab_pin.sym} 2320 -400 0 1 {name=l64 lab=vdd}
T {cascode units, same as the bias} 2340 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M12_1 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l65 lab=vbpc}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l66 lab=pc}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l67 lab=psrc}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M12_2 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l69 lab=vbpc}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l70 lab=pc}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l71 lab=psrc}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M12_3 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l73 lab=vbpc}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l74 lab=pc}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l75 lab=psrc}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=M10 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l77 lab=gout}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l78 lab=out}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l79 lab=pc}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l80 lab=vdd}
T {steers to out; 8 um keeps pc low enough at Vcn 1.2 V that the up current holds at ss_1v71_m40C} 1140 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M11 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l81 lab=gdump}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l82 lab=dump}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l83 lab=pc}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l84 lab=vdd}
T {steers to the dump node, the same size, so pc sits at one level in both states} 1440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=M14 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l85 lab=vbn}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l86 lab=nleg}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l88 lab=vss}
T {four bias units, 25 uA} 1740 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=M14_1 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l89 lab=vbn}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l90 lab=nleg}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -200 0 0 {name=M14_2 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l93 lab=vbn}
C {devices/lab_pin.sym} 2320 -230 0 1 {name=l94 lab=nleg}
C {devices/lab_pin.sym} 2320 -170 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M14_3 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l97 lab=vbn}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l98 lab=nleg}
C {devices/lab_pin.sym} 220 30 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l101 lab=en}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l102 lab=nsrc}
C {devices/lab_pin.sym} 520 30 0 1 {name=l103 lab=nleg}
C {devices/lab_pin.sym} 520 0 0 1 {name=l104 lab=vss}
T {2 um, small nsrc load} 540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M17 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l105 lab=vbnc}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l106 lab=nc}
C {devices/lab_pin.sym} 820 30 0 1 {name=l107 lab=nsrc}
C {devices/lab_pin.sym} 820 0 0 1 {name=l108 lab=vss}
T {cascode units, same as the bias} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M17_1 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l109 lab=vbnc}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l110 lab=nc}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l111 lab=nsrc}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M17_2 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l113 lab=vbnc}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l114 lab=nc}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l115 lab=nsrc}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M17_3 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l117 lab=vbnc}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l118 lab=nc}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l119 lab=nsrc}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l121 lab=hout}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l122 lab=out}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l123 lab=nc}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l124 lab=vss}
T {steers from out; an nmos of 2 um carries 25 uA with under 30 mV at Vcn 0.5 V} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l125 lab=hdump}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l126 lab=dump}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l127 lab=nc}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l128 lab=vss}
T {steers from the dump node, the same size} 2340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M20 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 200 0 0 {name=l129 lab=vbp}
C {devices/lab_pin.sym} 220 230 0 1 {name=l130 lab=fa}
C {devices/lab_pin.sym} 220 170 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 220 200 0 1 {name=l132 lab=vdd}
T {five bias units a side, above the tail} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=M20_1 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 200 0 0 {name=l133 lab=vbp}
C {devices/lab_pin.sym} 520 230 0 1 {name=l134 lab=fa}
C {devices/lab_pin.sym} 520 170 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 520 200 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M20_2 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 200 0 0 {name=l137 lab=vbp}
C {devices/lab_pin.sym} 820 230 0 1 {name=l138 lab=fa}
C {devices/lab_pin.sym} 820 170 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 820 200 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=M20_3 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l141 lab=vbp}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l142 lab=fa}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=M20_4 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l145 lab=vbp}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l146 lab=fa}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=M21 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l149 lab=vbp}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l150 lab=fb}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=M21_1 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l153 lab=vbp}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l154 lab=fb}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 200 0 0 {name=M21_2 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l157 lab=vbp}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l158 lab=fb}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M21_3 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 400 0 0 {name=l161 lab=vbp}
C {devices/lab_pin.sym} 220 430 0 1 {name=l162 lab=fb}
C {devices/lab_pin.sym} 220 370 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 220 400 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=M21_4 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 400 0 0 {name=l165 lab=vbp}
C {devices/lab_pin.sym} 520 430 0 1 {name=l166 lab=fb}
C {devices/lab_pin.sym} 520 370 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 520 400 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 400 0 0 {name=M22 W=5 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 780 400 0 0 {name=l169 lab=out}
C {devices/lab_pin.sym} 820 370 0 1 {name=l170 lab=fa}
C {devices/lab_pin.sym} 820 430 0 1 {name=l171 lab=tail}
C {devices/lab_pin.sym} 820 400 0 1 {name=l172 lab=vss}
T {native pair: conducts at 0.5 V in and leaves the fold 0.2 V at 1.2 V in, at ss_1v71_m40C; 0.9 um is the longest bin} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1100 400 0 0 {name=M22_1 W=5 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l173 lab=out}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l174 lab=fa}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l175 lab=tail}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 400 0 0 {name=M23 W=5 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l177 lab=dump}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l178 lab=fb}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l179 lab=tail}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1700 400 0 0 {name=M23_1 W=5 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l181 lab=dump}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l182 lab=fb}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l183 lab=tail}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M24 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l185 lab=vbn}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l186 lab=tail1}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l188 lab=vss}
T {five bias units, 31 uA, so the buffer can carry the idle side's current through a lone pulse} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=M24_1 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l189 lab=vbn}
C {devices/lab_pin.sym} 2320 370 0 1 {name=l190 lab=tail1}
C {devices/lab_pin.sym} 2320 430 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 2320 400 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M24_2 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 600 0 0 {name=l193 lab=vbn}
C {devices/lab_pin.sym} 220 570 0 1 {name=l194 lab=tail1}
C {devices/lab_pin.sym} 220 630 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 220 600 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=M24_3 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 600 0 0 {name=l197 lab=vbn}
C {devices/lab_pin.sym} 520 570 0 1 {name=l198 lab=tail1}
C {devices/lab_pin.sym} 520 630 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 520 600 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M24_4 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l201 lab=vbn}
C {devices/lab_pin.sym} 820 570 0 1 {name=l202 lab=tail1}
C {devices/lab_pin.sym} 820 630 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 820 600 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=M25 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l205 lab=en}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l206 lab=tail}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l207 lab=tail1}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l208 lab=vss}
T {off in standby} 1140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=M26 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l209 lab=vbpc}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l210 lab=ca}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l211 lab=fa}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l212 lab=vdd}
T {fold cascodes, same as the bias} 1440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=M26_1 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l213 lab=vbpc}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l214 lab=ca}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l215 lab=fa}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=M26_2 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l217 lab=vbpc}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l218 lab=ca}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l219 lab=fa}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 600 0 0 {name=M26_3 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l221 lab=vbpc}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l222 lab=ca}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l223 lab=fa}
C {devices/lab_pin.sym} 2320 600 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M26_4 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 800 0 0 {name=l225 lab=vbpc}
C {devices/lab_pin.sym} 220 830 0 1 {name=l226 lab=ca}
C {devices/lab_pin.sym} 220 770 0 1 {name=l227 lab=fa}
C {devices/lab_pin.sym} 220 800 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=M27 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 800 0 0 {name=l229 lab=vbpc}
C {devices/lab_pin.sym} 520 830 0 1 {name=l230 lab=dump}
C {devices/lab_pin.sym} 520 770 0 1 {name=l231 lab=fb}
C {devices/lab_pin.sym} 520 800 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M27_1 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 800 0 0 {name=l233 lab=vbpc}
C {devices/lab_pin.sym} 820 830 0 1 {name=l234 lab=dump}
C {devices/lab_pin.sym} 820 770 0 1 {name=l235 lab=fb}
C {devices/lab_pin.sym} 820 800 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=M27_2 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l237 lab=vbpc}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l238 lab=dump}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l239 lab=fb}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l240 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=M27_3 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l241 lab=vbpc}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l242 lab=dump}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l243 lab=fb}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 800 0 0 {name=M27_4 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l245 lab=vbpc}
C {devices/lab_pin.sym} 1720 830 0 1 {name=l246 lab=dump}
C {devices/lab_pin.sym} 1720 770 0 1 {name=l247 lab=fb}
C {devices/lab_pin.sym} 1720 800 0 1 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=M28 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l249 lab=ca}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l250 lab=ca}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l252 lab=vss}
T {4 um long, so that ca against dump costs the buffer under 3 mV} 2040 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 800 0 0 {name=M29 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l253 lab=ca}
C {devices/lab_pin.sym} 2320 770 0 1 {name=l254 lab=dump}
C {devices/lab_pin.sym} 2320 830 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 2320 800 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l257 lab=enb}
C {devices/lab_pin.sym} 220 970 0 1 {name=l258 lab=dump}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l259 lab=out}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l260 lab=vss}
T {ties dump to out in standby, so the buffer starts there} 240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l261 lab=en}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l262 lab=dump}
C {devices/lab_pin.sym} 520 970 0 1 {name=l263 lab=out}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l264 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=C6 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 970 0 1 {name=l265 lab=dump}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l266 lab=vss}
T {0.5 pF: the buffer's dominant pole, and a reservoir for a lone pulse} 840 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 1000 0 0 {name=C1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 970 0 1 {name=l267 lab=out}
C {devices/lab_pin.sym} 1100 1030 0 1 {name=l268 lab=vss}
T {wire, about 30 um of met2 to the filter} 1140 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1000 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 970 0 1 {name=l269 lab=psrc}
C {devices/lab_pin.sym} 1400 1030 0 1 {name=l270 lab=vss}
T {wire, about 10 um of met1} 1440 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 1000 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1700 970 0 1 {name=l271 lab=nsrc}
C {devices/lab_pin.sym} 1700 1030 0 1 {name=l272 lab=vss}
T {wire, about 10 um of met1} 1740 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1000 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 970 0 1 {name=l273 lab=pleg}
C {devices/lab_pin.sym} 2000 1030 0 1 {name=l274 lab=vss}
T {wire, about 5 um of met1} 2040 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 1000 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 970 0 1 {name=l275 lab=nleg}
C {devices/lab_pin.sym} 2300 1030 0 1 {name=l276 lab=vss}
T {wire, about 5 um of met1} 2340 940 0 0 0.2 0.2 {}
