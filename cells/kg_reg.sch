v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} -200 -160 0 0 {name=p4 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M0 W=8 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=bon}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {half the pump current, on while kg_bias runs, so kg_reg starts with the bias and needs no enable of its own} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M29 W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l6 lab=bon}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=bsnk}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {weak pull-down with M38, 2 to 5 uA and only while the bias runs, at most a quarter of M0's current at every corner so bon sits at a rail} 340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l9 lab=bon}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=enb}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {two inverters, so the detector drives one small gate and the switches switch within a few ns} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 0 0 0 {name=l13 lab=bon}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l14 lab=enb}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M30 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l17 lab=enb}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=en}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M31 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l21 lab=enb}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l22 lab=en}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R1 W=0.35 L=463 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l26 lab=px}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l27 lab=vss}
T {reference chain of 1.2 MOhm, 1.5 uA, on in standby so the filter holds its level; res_high_po, because res_xhigh_po's voltage coefficient lets a series chain settle at hundreds of volts in a failed operating point} 1840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=R2 W=0.35 L=121 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l28 lab=px}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l29 lab=po1}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=vss}
T {tap at 0.58 of vdd, between the second stage output's levels at no load and full load, for its precharge at wake} 2140 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=R3 W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 220 0 1 {name=l31 lab=po1}
C {devices/lab_pin.sym} 0 280 0 1 {name=l32 lab=ndiv}
C {devices/lab_pin.sym} -20 250 0 0 {name=l33 lab=vss}
T {tap at 0.47 of vdd, the first stage output's level, for its precharge at wake} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 250 0 0 {name=R4 W=0.35 L=495 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 220 0 1 {name=l34 lab=ndiv}
C {devices/lab_pin.sym} 300 280 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 280 250 0 0 {name=l36 lab=vss}
T {0.45 of vdd, high enough that the input pair and its tail stay saturated at ff_1v89_105C} 340 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 250 0 0 {name=R5 W=0.35 L=678 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 220 0 1 {name=l37 lab=ndiv}
C {devices/lab_pin.sym} 600 280 0 1 {name=l38 lab=ref}
C {devices/lab_pin.sym} 580 250 0 0 {name=l39 lab=vss}
T {5 MOhm, with C1 a 100 us filter, so vreg follows vdd slower than the loop can track} 640 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=C1 W=10 L=10 nf=1 mult=24 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 250 0 0 {name=l40 lab=ref}
C {devices/lab_pin.sym} 920 220 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 920 280 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 920 250 0 1 {name=l43 lab=vss}
T {20 pF in accumulation to vss} 940 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l44 lab=enb}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l45 lab=ndiv}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l46 lab=ref}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l47 lab=vss}
T {shorts R5 in standby, so C1 sits at the divider level through standby and is ready at every wake} 1240 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 250 0 0 {name=C13 model=cap_mim_m3_1 W=5.24 L=5.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 220 0 1 {name=l48 lab=ref}
C {devices/lab_pin.sym} 1500 280 0 1 {name=l49 lab=gob}
T {55 fF from gob, which falls as the tail rises at wake: it takes back the charge that the tail puts on ref through M12, which left vreg 15 mV high for the filter's 100 us} 1540 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l50 lab=enb}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l52 lab=nrs}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l53 lab=vdd}
T {local reference of about 7 uA through R9, on with the enable; a mirror of vbp made the operating point fail to converge beside kg_bias's own start-up} 1840 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 250 0 0 {name=R9 W=0.35 L=140 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 220 0 1 {name=l54 lab=nrs}
C {devices/lab_pin.sym} 2100 280 0 1 {name=l55 lab=nr}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l56 lab=vss}
T {150 kOhm} 2140 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 500 0 0 {name=l57 lab=enb}
C {devices/lab_pin.sym} 20 470 0 1 {name=l58 lab=nr}
C {devices/lab_pin.sym} 20 530 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l60 lab=vss}
T {nr held at ground in standby, so no mirror leaks into the precharged nodes and moves the reference chain} 40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M5 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 500 0 0 {name=l61 lab=nr}
C {devices/lab_pin.sym} 320 470 0 1 {name=l62 lab=nr}
C {devices/lab_pin.sym} 320 530 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 320 500 0 1 {name=l64 lab=vss}
T {local reference diode, small so the bias is up within 30 ns of the enable} 340 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M6 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 500 0 0 {name=l65 lab=nr}
C {devices/lab_pin.sym} 620 470 0 1 {name=l66 lab=pb}
C {devices/lab_pin.sym} 620 530 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 620 500 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=M7 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 500 0 0 {name=l69 lab=pb}
C {devices/lab_pin.sym} 920 470 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 920 530 0 1 {name=l71 lab=pb}
C {devices/lab_pin.sym} 920 500 0 1 {name=l72 lab=vdd}
T {bias for the tail and the second stage load} 940 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M8 W=2 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l73 lab=nr}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l74 lab=pl}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l76 lab=vss}
T {eight units, so pl follows the enable within a few ns} 1240 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 500 0 0 {name=M9 W=10 L=1 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l77 lab=pl}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l79 lab=pl}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l80 lab=vdd}
T {low threshold, so the level shifter's source keeps its current 0.1 V below vdd} 1540 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=M10 W=4 L=0.5 nf=1 mult=24 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l81 lab=pb}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l83 lab=tail}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l84 lab=vdd}
T {tail, about 170 uA, for the pair's thermal noise: at 40 uA the amplifier set 75 nV/rtHz on vreg at 1 MHz and 25 ps of jitter at ss} 1840 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 500 0 0 {name=M11 W=10 L=1 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l85 lab=fb}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l86 lab=tail}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l87 lab=d1}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l88 lab=tail}
T {input pair, low threshold for the 0.8 V input level, well on the tail} 2140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 750 0 0 {name=M12 W=10 L=1 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 750 0 0 {name=l89 lab=ref}
C {devices/lab_pin.sym} 20 720 0 1 {name=l90 lab=tail}
C {devices/lab_pin.sym} 20 780 0 1 {name=l91 lab=o1}
C {devices/lab_pin.sym} 20 750 0 1 {name=l92 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=M13 W=10 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 750 0 0 {name=l93 lab=d1}
C {devices/lab_pin.sym} 320 720 0 1 {name=l94 lab=d1}
C {devices/lab_pin.sym} 320 780 0 1 {name=l95 lab=s13}
C {devices/lab_pin.sym} 320 750 0 1 {name=l96 lab=vss}
T {mirror, degenerated by R10 and R11 (gm R about 4), which cuts its noise, the largest on vreg before} 340 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=M14 W=10 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 750 0 0 {name=l97 lab=d1}
C {devices/lab_pin.sym} 620 720 0 1 {name=l98 lab=o1}
C {devices/lab_pin.sym} 620 780 0 1 {name=l99 lab=s14}
C {devices/lab_pin.sym} 620 750 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 750 0 0 {name=R10 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 720 0 1 {name=l101 lab=s13}
C {devices/lab_pin.sym} 900 780 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 880 750 0 0 {name=l103 lab=vss}
T {2 kOhm, 0.17 V} 940 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 750 0 0 {name=R11 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 720 0 1 {name=l104 lab=s14}
C {devices/lab_pin.sym} 1200 780 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l107 lab=gob}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l108 lab=o1}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l109 lab=po1}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l110 lab=vss}
T {o1 held near its working level until the loop starts, so no step through the Miller capacitor} 1540 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 750 0 0 {name=M16 W=4 L=0.5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l111 lab=o1}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l112 lab=x}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l113 lab=css}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l114 lab=vss}
T {second stage, sized so that its gate sits at the mirror diode's level and the first stage has no systematic offset} 1840 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 750 0 0 {name=M17 W=10 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 750 0 0 {name=l115 lab=go}
C {devices/lab_pin.sym} 2120 720 0 1 {name=l116 lab=css}
C {devices/lab_pin.sym} 2120 780 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l118 lab=vss}
T {off until the loop starts} 2140 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M18 W=4 L=0.5 nf=1 mult=21 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l119 lab=pb}
C {devices/lab_pin.sym} 20 970 0 1 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l121 lab=x}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l122 lab=vdd}
T {load, about 150 uA, for the slew of x at wake} 40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1000 0 0 {name=R6 W=1 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 970 0 1 {name=l123 lab=x}
C {devices/lab_pin.sym} 300 1030 0 1 {name=l124 lab=xz}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l125 lab=vss}
T {6 kOhm nulling resistor} 340 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=C2 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 970 0 1 {name=l126 lab=xz}
C {devices/lab_pin.sym} 600 1030 0 1 {name=l127 lab=o1}
T {1 pF Miller capacitor, 45 to 80 MHz of loop bandwidth and 60 degrees of margin at no load} 640 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l128 lab=gob}
C {devices/lab_pin.sym} 920 970 0 1 {name=l129 lab=x}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l130 lab=px}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l131 lab=vss}
T {x held near its working level until the loop starts, so the follower gate starts near its own} 940 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=M20 W=10 L=1 nf=1 mult=64 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l132 lab=pl}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l134 lab=gate}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l135 lab=vdd}
T {level shifter source, about 220 uA} 1240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1000 0 0 {name=M21 W=10 L=0.5 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l136 lab=x}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l137 lab=gate}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l138 lab=sfd}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l139 lab=gate}
T {source follower from x up to the follower gate, own well} 1540 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=M22 W=10 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l140 lab=go}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l141 lab=sfd}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l143 lab=vss}
T {the follower pulls only once its source has current} 1840 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1000 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l144 lab=rdy}
C {devices/lab_pin.sym} 2120 970 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=l146 lab=gob}
C {devices/lab_pin.sym} 2120 1000 0 1 {name=l147 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=M33 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l148 lab=rdy}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l149 lab=gob}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l151 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1250 0 0 {name=M34 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l152 lab=gob}
C {devices/lab_pin.sym} 320 1220 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 320 1280 0 1 {name=l154 lab=go}
C {devices/lab_pin.sym} 320 1250 0 1 {name=l155 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=M35 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l156 lab=gob}
C {devices/lab_pin.sym} 620 1220 0 1 {name=l157 lab=go}
C {devices/lab_pin.sym} 620 1280 0 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} 620 1250 0 1 {name=l159 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1250 0 0 {name=M23 W=10 L=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 1250 0 0 {name=l160 lab=pl}
C {devices/lab_pin.sym} 920 1220 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 920 1280 0 1 {name=l162 lab=rdy}
C {devices/lab_pin.sym} 920 1250 0 1 {name=l163 lab=vdd}
T {ready detector, twice nr's unit against one, so rdy goes to a rail with margin over mismatch and the mirrors' output conductance} 940 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1250 0 0 {name=M24 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l164 lab=nr}
C {devices/lab_pin.sym} 1220 1220 0 1 {name=l165 lab=rdy}
C {devices/lab_pin.sym} 1220 1280 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 1220 1250 0 1 {name=l167 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1250 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1250 0 0 {name=l168 lab=enb}
C {devices/lab_pin.sym} 1520 1220 0 1 {name=l169 lab=rdy}
C {devices/lab_pin.sym} 1520 1280 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 1520 1250 0 1 {name=l171 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1250 0 0 {name=C3 W=10 L=12 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1250 0 0 {name=l172 lab=gate}
C {devices/lab_pin.sym} 1820 1220 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 1820 1280 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 1820 1250 0 1 {name=l175 lab=vss}
T {2 pF at the follower gate against the drain's coupling} 1840 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1250 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 1250 0 0 {name=l176 lab=en}
C {devices/lab_pin.sym} 2120 1220 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 2120 1280 0 1 {name=l178 lab=gate}
C {devices/lab_pin.sym} 2120 1250 0 1 {name=l179 lab=vdd}
T {gate parked at vdd in standby, no current} 2140 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1500 0 0 {name=M27 W=10 L=0.5 nf=1 mult=300 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l180 lab=gate}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l182 lab=vreg}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l183 lab=vss}
T {native follower, 3 mm wide so its gate stays 0.1 V below vdd at ss} 40 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1500 0 0 {name=R7 W=1 L=7.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1470 0 1 {name=l184 lab=vreg}
C {devices/lab_pin.sym} 300 1530 0 1 {name=l185 lab=fb}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l186 lab=vss}
T {feedback divider, also the 0.3 mA minimum load that keeps the follower's pole high} 340 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1500 0 0 {name=R8 W=1 L=7.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1470 0 1 {name=l187 lab=fb}
C {devices/lab_pin.sym} 600 1530 0 1 {name=l188 lab=fsw}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l189 lab=vss}
T {vreg at twice the reference, 0.885 of vdd} 640 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=M28 W=10 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l190 lab=en}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l191 lab=fsw}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l192 lab=vss}
C {devices/lab_pin.sym} 920 1500 0 1 {name=l193 lab=vss}
T {off in standby} 940 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=C4 W=10 L=10 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l194 lab=vreg}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l196 lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l197 lab=vss}
T {10 pF at vreg} 1240 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=M37 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l214 lab=gob}
C {devices/lab_pin.sym} 1520 1470 0 1 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l216 lab=rdy}
C {devices/lab_pin.sym} 1520 1500 0 1 {name=l217 lab=vdd}
T {holds rdy high once go has risen, so go rises once a wake; weak, so M25 clears it at the next standby} 1540 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=M38 W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l219 lab=bsnk}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l220 lab=vss}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l221 lab=vss}
C {devices/capa.sym} 0 1750 0 0 {name=C5 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 1720 0 1 {name=l198 lab=vreg}
C {devices/lab_pin.sym} 0 1780 0 1 {name=l199 lab=vss}
T {vreg rail to the ring, about 100 um of met2} 40 1700 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1750 0 0 {name=C6 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 1720 0 1 {name=l200 lab=gate}
C {devices/lab_pin.sym} 300 1780 0 1 {name=l201 lab=vss}
T {follower gate across its fingers} 340 1700 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1750 0 0 {name=C7 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 1720 0 1 {name=l202 lab=x}
C {devices/lab_pin.sym} 600 1780 0 1 {name=l203 lab=vss}
C {devices/capa.sym} 900 1750 0 0 {name=C8 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 1720 0 1 {name=l204 lab=o1}
C {devices/lab_pin.sym} 900 1780 0 1 {name=l205 lab=vss}
C {devices/capa.sym} 1200 1750 0 0 {name=C9 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 1720 0 1 {name=l206 lab=en}
C {devices/lab_pin.sym} 1200 1780 0 1 {name=l207 lab=vss}
T {enable across the cell} 1240 1700 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1750 0 0 {name=C12 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1500 1720 0 1 {name=l208 lab=bon}
C {devices/lab_pin.sym} 1500 1780 0 1 {name=l209 lab=vss}
C {devices/capa.sym} 1800 1750 0 0 {name=C10 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1800 1720 0 1 {name=l210 lab=enb}
C {devices/lab_pin.sym} 1800 1780 0 1 {name=l211 lab=vss}
C {devices/capa.sym} 2100 1750 0 0 {name=C11 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2100 1720 0 1 {name=l212 lab=rdy}
C {devices/lab_pin.sym} 2100 1780 0 1 {name=l213 lab=vss}
