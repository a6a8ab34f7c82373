v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -960 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -920 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -880 0 0 {name=p3 lab=en}
C {devices/opin.sym} -400 -840 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -400 -800 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -400 -760 0 0 {name=p6 lab=vbpc}
C {devices/opin.sym} -400 -720 0 0 {name=p7 lab=vbnc}
T {the core sets I = Vgs/R with the filter's resistor, so Icp R stays near 0.4 V over corners where a beta multiplier's does not} -400 -1100 0 0 0.3 0.3 {}
T {vbp: a pfet_01v8 of W=8 L=0.5 carries 6.25 uA at typical, vbn: an nfet_01v8 of W=4 L=0.5 carries 6.25 uA} -400 -1060 0 0 0.3 0.3 {}
T {repeat unit devices rather than widening them, because the models are binned by total width} -400 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l3 lab=enb}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l4 lab=vdd}
T {enable inverter} 240 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -600 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} 520 -630 0 1 {name=l6 lab=enb}
C {devices/lab_pin.sym} 520 -570 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 -600 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -600 0 0 {name=M3_0 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l9 lab=sense}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l10 lab=drive}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l12 lab=vss}
T {sense, wide and weakly inverted, which spreads the loop gain least over corners} 840 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -600 0 0 {name=M3_1 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l13 lab=sense}
C {devices/lab_pin.sym} 1120 -630 0 1 {name=l14 lab=drive}
C {devices/lab_pin.sym} 1120 -570 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1120 -600 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -600 0 0 {name=M3_2 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l17 lab=sense}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l18 lab=drive}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -600 0 0 {name=M3_3 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l21 lab=sense}
C {devices/lab_pin.sym} 1720 -630 0 1 {name=l22 lab=drive}
C {devices/lab_pin.sym} 1720 -570 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1720 -600 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -600 0 0 {name=M4 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l25 lab=drive}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l26 lab=pgate}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l27 lab=sense}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l28 lab=vss}
T {follower, wide for drain headroom at ss} 2040 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 -600 0 0 {name=R1_0 W=1 L=48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 -630 0 1 {name=l29 lab=sense}
C {devices/lab_pin.sym} 2300 -570 0 1 {name=l30 lab=rtap1}
C {devices/lab_pin.sym} 2280 -600 0 0 {name=l31 lab=vss}
T {three filter-resistor units, so Icp R tracks the filter} 2340 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -400 0 0 {name=R1_1 W=1 L=48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -430 0 1 {name=l32 lab=rtap1}
C {devices/lab_pin.sym} 200 -370 0 1 {name=l33 lab=rtap2}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 -400 0 0 {name=R1_2 W=1 L=48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -430 0 1 {name=l35 lab=rtap2}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=M5_0 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l38 lab=pgate}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l40 lab=pgate}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l41 lab=vdd}
T {lvt: a regular pmos diode leaves the follower no headroom at ss} 840 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -400 0 0 {name=M5_1 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l42 lab=pgate}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l44 lab=pgate}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l45 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -400 0 0 {name=M5_2 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l46 lab=pgate}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l48 lab=pgate}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l49 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -400 0 0 {name=M5_3 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l50 lab=pgate}
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l52 lab=pgate}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l53 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -400 0 0 {name=M6_0 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l54 lab=pgate}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l56 lab=drive}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l57 lab=vdd}
T {sense load, equal to the diode} 2040 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -400 0 0 {name=M6_1 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l58 lab=pgate}
C {devices/lab_pin.sym} 2320 -430 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2320 -370 0 1 {name=l60 lab=drive}
C {devices/lab_pin.sym} 2320 -400 0 1 {name=l61 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M6_2 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l62 lab=pgate}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l64 lab=drive}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l65 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=M6_3 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l66 lab=pgate}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l68 lab=drive}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l69 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M7 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l70 lab=enb}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l72 lab=kick}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l73 lab=vdd}
T {weak pull-up, about 1 uA while running} 840 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=M8 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l74 lab=vbn}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l75 lab=kick}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l77 lab=vss}
T {releases the kick once vbn is up} 1140 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l78 lab=kick}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l79 lab=pgate}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l81 lab=vss}
T {pulls the core out of zero current} 1440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l82 lab=enb}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l83 lab=kick}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l85 lab=vss}
T {holds the kick low while off} 1740 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -200 0 0 {name=M11_0 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l86 lab=pgate}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l88 lab=vbn}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l89 lab=vdd}
T {copy of the core, 12.5 uA at typical} 2040 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -200 0 0 {name=M11_1 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l90 lab=pgate}
C {devices/lab_pin.sym} 2320 -230 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2320 -170 0 1 {name=l92 lab=vbn}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=l93 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M11_2 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l94 lab=pgate}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 1 {name=l96 lab=vbn}
C {devices/lab_pin.sym} 220 0 0 1 {name=l97 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=M11_3 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l98 lab=pgate}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 520 30 0 1 {name=l100 lab=vbn}
C {devices/lab_pin.sym} 520 0 0 1 {name=l101 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M12 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l102 lab=vbnc}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l103 lab=vbn}
C {devices/lab_pin.sym} 820 30 0 1 {name=l104 lab=nmid1}
C {devices/lab_pin.sym} 820 0 0 1 {name=l105 lab=vss}
T {cascode, drain feeds vbn} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M12_1 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l106 lab=vbnc}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l107 lab=vbn}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l108 lab=nmid1}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l109 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M13 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l110 lab=vbn}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l111 lab=nmid1}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l112 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l113 lab=vss}
T {nmos unit, 6.25 uA} 1440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M13_1 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l114 lab=vbn}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l115 lab=nmid1}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l116 lab=vss}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l117 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M14 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l118 lab=vbnc}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l119 lab=vbp}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l120 lab=nmid2}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l121 lab=vss}
T {cascode, drain feeds vbp} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M14_1 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l122 lab=vbnc}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l123 lab=vbp}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l124 lab=nmid2}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l125 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M15 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 200 0 0 {name=l126 lab=vbn}
C {devices/lab_pin.sym} 220 170 0 1 {name=l127 lab=nmid2}
C {devices/lab_pin.sym} 220 230 0 1 {name=l128 lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l129 lab=vss}
T {two units, 12.5 uA into vbp} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M15_1 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 200 0 0 {name=l130 lab=vbn}
C {devices/lab_pin.sym} 520 170 0 1 {name=l131 lab=nmid2}
C {devices/lab_pin.sym} 520 230 0 1 {name=l132 lab=vss}
C {devices/lab_pin.sym} 520 200 0 1 {name=l133 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M16 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 200 0 0 {name=l134 lab=vbpc}
C {devices/lab_pin.sym} 820 170 0 1 {name=l135 lab=pmid}
C {devices/lab_pin.sym} 820 230 0 1 {name=l136 lab=vbp}
C {devices/lab_pin.sym} 820 200 0 1 {name=l137 lab=vdd}
T {cascode, drain feeds vbp} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=M16_1 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l138 lab=vbpc}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l139 lab=pmid}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l140 lab=vbp}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l141 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=M17 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l142 lab=vbp}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l144 lab=pmid}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l145 lab=vdd}
T {pmos unit, 6.25 uA} 1440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=M17_1 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l146 lab=vbp}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l148 lab=pmid}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l149 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 200 0 0 {name=M18_0 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l150 lab=pgate}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l152 lab=vbnc}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l153 lab=vdd}
T {half copy, one unit's current} 2040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 200 0 0 {name=M18_1 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l154 lab=pgate}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l156 lab=vbnc}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l157 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M19 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 400 0 0 {name=l158 lab=vbnc}
C {devices/lab_pin.sym} 220 370 0 1 {name=l159 lab=vbnc}
C {devices/lab_pin.sym} 220 430 0 1 {name=l160 lab=nmid4}
C {devices/lab_pin.sym} 220 400 0 1 {name=l161 lab=vss}
T {copy of the cascode} 240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=M29 W=0.6 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 400 0 0 {name=l162 lab=vbnc}
C {devices/lab_pin.sym} 520 370 0 1 {name=l163 lab=nmid4}
C {devices/lab_pin.sym} 520 430 0 1 {name=l164 lab=nfoot}
C {devices/lab_pin.sym} 520 400 0 1 {name=l165 lab=vss}
T {triode, sets the source drain voltage} 540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 400 0 0 {name=l166 lab=en}
C {devices/lab_pin.sym} 820 370 0 1 {name=l167 lab=nfoot}
C {devices/lab_pin.sym} 820 430 0 1 {name=l168 lab=vss}
C {devices/lab_pin.sym} 820 400 0 1 {name=l169 lab=vss}
T {off: opens the stack while vbnc sits at vdd} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=M20 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l170 lab=vbnc}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l171 lab=vbpc}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l172 lab=nmid3}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l173 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M21 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l174 lab=vbn}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l175 lab=nmid3}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l176 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l177 lab=vss}
T {one unit into vbpc} 1440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 400 0 0 {name=M22 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l178 lab=vbpc}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l179 lab=pmid4}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l180 lab=vbpc}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l181 lab=vdd}
T {copy of the cascode} 1740 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=M30 W=0.6 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l182 lab=vbpc}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l183 lab=phead}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l184 lab=pmid4}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l185 lab=vdd}
T {triode, sets the source drain voltage} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 400 0 0 {name=M32 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l186 lab=enb}
C {devices/lab_pin.sym} 2320 370 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 2320 430 0 1 {name=l188 lab=phead}
C {devices/lab_pin.sym} 2320 400 0 1 {name=l189 lab=vdd}
T {off: opens the stack while vbpc sits at vss} 2340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 600 0 0 {name=l190 lab=en}
C {devices/lab_pin.sym} 220 570 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 220 630 0 1 {name=l192 lab=pgate}
C {devices/lab_pin.sym} 220 600 0 1 {name=l193 lab=vdd}
T {off: pmos gates to vdd} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 600 0 0 {name=l194 lab=en}
C {devices/lab_pin.sym} 520 570 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 520 630 0 1 {name=l196 lab=vbp}
C {devices/lab_pin.sym} 520 600 0 1 {name=l197 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l198 lab=enb}
C {devices/lab_pin.sym} 820 570 0 1 {name=l199 lab=drive}
C {devices/lab_pin.sym} 820 630 0 1 {name=l200 lab=vss}
C {devices/lab_pin.sym} 820 600 0 1 {name=l201 lab=vss}
T {off: nmos gates to vss} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l202 lab=enb}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l203 lab=vbn}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l204 lab=vss}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l205 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l206 lab=enb}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l207 lab=vbpc}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l208 lab=vss}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l209 lab=vss}
T {off: cascode gates to the far rail, so the cascodes already conduct when the sources start} 1440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l210 lab=en}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l212 lab=vbnc}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l213 lab=vdd}
C {devices/capa.sym} 2000 600 0 0 {name=C1 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 570 0 1 {name=l214 lab=vbp}
C {devices/lab_pin.sym} 2000 630 0 1 {name=l215 lab=vdd}
T {wire, about 50 um of met1 to the pump} 2040 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 600 0 0 {name=C2 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 570 0 1 {name=l216 lab=vbn}
C {devices/lab_pin.sym} 2300 630 0 1 {name=l217 lab=vss}
T {wire, about 50 um of met1 to the pump} 2340 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 800 0 0 {name=C3 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 770 0 1 {name=l218 lab=vbpc}
C {devices/lab_pin.sym} 200 830 0 1 {name=l219 lab=vdd}
T {wire, about 25 um of met1} 240 740 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 800 0 0 {name=C4 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 500 770 0 1 {name=l220 lab=vbnc}
C {devices/lab_pin.sym} 500 830 0 1 {name=l221 lab=vss}
T {wire, about 25 um of met1} 540 740 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 800 0 0 {name=C5 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 770 0 1 {name=l222 lab=pgate}
C {devices/lab_pin.sym} 800 830 0 1 {name=l223 lab=vdd}
T {wire, about 10 um of met1} 840 740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 800 0 0 {name=C6 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 770 0 1 {name=l224 lab=drive}
C {devices/lab_pin.sym} 1100 830 0 1 {name=l225 lab=vss}
T {wire, about 10 um of met1} 1140 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=M33 W=6 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l226 lab=drive}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l228 lab=vss}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l229 lab=vss}
T {gate capacitor, about 0.3 pF on the core's high-impedance node: without it the Vgs/R loop rings for over 50 ns at ss after a kick} 1440 740 0 0 0.2 0.2 {}
