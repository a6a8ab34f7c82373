v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=set_a}
C {devices/ipin.sym} -400 -160 0 0 {name=p4 lab=set_b}
C {devices/ipin.sym} -400 -200 0 0 {name=p5 lab=set_c}
C {devices/ipin.sym} -400 -240 0 0 {name=p6 lab=reset_a}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=reset_b}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=set_stop}
C {devices/ipin.sym} -400 -360 0 0 {name=p9 lab=reset_stop}
C {devices/opin.sym} -400 -400 0 0 {name=p10 lab=set_edge}
C {devices/opin.sym} -400 -440 0 0 {name=p11 lab=reset_edge}
C {devices/opin.sym} -400 -480 0 0 {name=p12 lab=out}
T {clk_out from two edges built from ring phases: the set edge interpolates p5, p0 and p2 with weights 1, 2 and 1, so it stays centred on p0's rising edge whatever the skew of rise and fall; the reset edge interpolates p6 and p1 half a period later} -400 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=set_p5_top}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {0.3 um long rail of one unit (0.42 um) sets the input's weight and limits its current} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l5 lab=set_a}
C {devices/lab_pin.sym} 20 120 0 1 {name=l6 lab=set_p5_top}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=set_node}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=vdd}
T {kg_obuf's input size (0.84/0.42 um), so each ring node sees the same gate load} 40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 lab=set_a}
C {devices/lab_pin.sym} 20 270 0 1 {name=l10 lab=set_node}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 lab=set_p5_bottom}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M4 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 450 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 20 420 0 1 {name=l14 lab=set_p5_bottom}
C {devices/lab_pin.sym} 20 480 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 450 0 1 {name=l16 lab=vss}
T {one unit, p5's weight} 40 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M5 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 1 {name=l19 lab=set_p0_top}
C {devices/lab_pin.sym} 320 0 0 1 {name=l20 lab=vdd}
T {two units, p0 counts twice} 340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 150 0 0 {name=l21 lab=set_b}
C {devices/lab_pin.sym} 320 120 0 1 {name=l22 lab=set_p0_top}
C {devices/lab_pin.sym} 320 180 0 1 {name=l23 lab=set_node}
C {devices/lab_pin.sym} 320 150 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 300 0 0 {name=l25 lab=set_b}
C {devices/lab_pin.sym} 320 270 0 1 {name=l26 lab=set_node}
C {devices/lab_pin.sym} 320 330 0 1 {name=l27 lab=set_p0_bottom}
C {devices/lab_pin.sym} 320 300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=M8 W=0.84 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 320 420 0 1 {name=l30 lab=set_p0_bottom}
C {devices/lab_pin.sym} 320 480 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 320 450 0 1 {name=l32 lab=vss}
T {two units} 340 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M9 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l35 lab=set_p2_top}
C {devices/lab_pin.sym} 620 0 0 1 {name=l36 lab=vdd}
T {one unit, p2's weight} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 150 0 0 {name=l37 lab=set_c}
C {devices/lab_pin.sym} 620 120 0 1 {name=l38 lab=set_p2_top}
C {devices/lab_pin.sym} 620 180 0 1 {name=l39 lab=set_node}
C {devices/lab_pin.sym} 620 150 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 300 0 0 {name=l41 lab=set_c}
C {devices/lab_pin.sym} 620 270 0 1 {name=l42 lab=set_node}
C {devices/lab_pin.sym} 620 330 0 1 {name=l43 lab=set_p2_bottom}
C {devices/lab_pin.sym} 620 300 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=M12 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 450 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 620 420 0 1 {name=l46 lab=set_p2_bottom}
C {devices/lab_pin.sym} 620 480 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 620 450 0 1 {name=l48 lab=vss}
T {one unit} 640 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M13 W=0.714 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 0 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l51 lab=reset_p6_top}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l52 lab=vdd}
T {1.7 units for p6 against 2.3 for p1, swept at tt_1v80_27C until clk_out's duty read 50 %; they partly cancel the latch's fixed offset} 1040 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 150 0 0 {name=l53 lab=reset_a}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l54 lab=reset_p6_top}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l55 lab=reset_node}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 300 0 0 {name=l57 lab=reset_a}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l58 lab=reset_node}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l59 lab=reset_p6_bottom}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 450 0 0 {name=M16 W=0.714 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 450 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l62 lab=reset_p6_bottom}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l64 lab=vss}
T {1.7 units, as its pmos} 1040 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M17 W=0.966 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l67 lab=reset_p1_top}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l68 lab=vdd}
T {2.3 units for p1} 1340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 150 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l69 lab=reset_b}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l70 lab=reset_p1_top}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l71 lab=reset_node}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l73 lab=reset_b}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l74 lab=reset_node}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l75 lab=reset_p1_bottom}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 450 0 0 {name=M20 W=0.966 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1320 420 0 1 {name=l78 lab=reset_p1_bottom}
C {devices/lab_pin.sym} 1320 480 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l80 lab=vss}
T {2.3 units} 1340 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l81 lab=set_node}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l83 lab=set_edge}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l84 lab=vdd}
T {complement of the set edge, one input load for the other output's pulse term} 1840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l85 lab=set_node}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l86 lab=set_edge}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l89 lab=reset_node}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l91 lab=reset_edge}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l92 lab=vdd}
T {complement of the reset edge} 2140 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l93 lab=reset_node}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l94 lab=reset_edge}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=M25 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l97 lab=set_stop}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l99 lab=set_pulse_mid}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l100 lab=vdd}
T {pmos in series, twice the nmos-only inverter's width} 1840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 550 0 0 {name=M26 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 550 0 0 {name=l101 lab=set_node}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l102 lab=set_pulse_mid}
C {devices/lab_pin.sym} 1820 580 0 1 {name=l103 lab=set_pulse}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l105 lab=set_node}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l106 lab=set_pulse}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l108 lab=vss}
T {high from the set edge until the other output's edge a quarter period later} 1840 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l109 lab=set_stop}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l110 lab=set_pulse}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 400 0 0 {name=M29 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l113 lab=reset_stop}
C {devices/lab_pin.sym} 2320 370 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 2320 430 0 1 {name=l115 lab=reset_pulse_mid}
C {devices/lab_pin.sym} 2320 400 0 1 {name=l116 lab=vdd}
T {as the set term} 2340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 550 0 0 {name=M30 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 550 0 0 {name=l117 lab=reset_node}
C {devices/lab_pin.sym} 2320 520 0 1 {name=l118 lab=reset_pulse_mid}
C {devices/lab_pin.sym} 2320 580 0 1 {name=l119 lab=reset_pulse}
C {devices/lab_pin.sym} 2320 550 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 700 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 700 0 0 {name=l121 lab=reset_node}
C {devices/lab_pin.sym} 2320 670 0 1 {name=l122 lab=reset_pulse}
C {devices/lab_pin.sym} 2320 730 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2320 700 0 1 {name=l124 lab=vss}
T {high from the reset edge for a quarter period} 2340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 700 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 700 0 0 {name=l125 lab=reset_stop}
C {devices/lab_pin.sym} 2520 670 0 1 {name=l126 lab=reset_pulse}
C {devices/lab_pin.sym} 2520 730 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2520 700 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l129 lab=reset_pulse}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l131 lab=reset_delay}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l132 lab=vdd}
T {two inverters on the reset term, kept from the deck in which the reset weights were tuned} 2840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 150 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 150 0 0 {name=l133 lab=reset_pulse}
C {devices/lab_pin.sym} 2820 120 0 1 {name=l134 lab=reset_delay}
C {devices/lab_pin.sym} 2820 180 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2820 150 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 0 0 0 {name=M35 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l137 lab=reset_delay}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l139 lab=reset_late}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l140 lab=vdd}
T {second inverter of the reset term} 3140 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 150 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 150 0 0 {name=l141 lab=reset_delay}
C {devices/lab_pin.sym} 3120 120 0 1 {name=l142 lab=reset_late}
C {devices/lab_pin.sym} 3120 180 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 3120 150 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=M37 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l145 lab=qb}
C {devices/lab_pin.sym} 2820 370 0 1 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l147 lab=q_mid}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l148 lab=vdd}
T {NOR latch, series pmos twice the nmos width} 2840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 550 0 0 {name=M38 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 550 0 0 {name=l149 lab=reset_late}
C {devices/lab_pin.sym} 2820 520 0 1 {name=l150 lab=q_mid}
C {devices/lab_pin.sym} 2820 580 0 1 {name=l151 lab=q}
C {devices/lab_pin.sym} 2820 550 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 700 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 700 0 0 {name=l153 lab=reset_late}
C {devices/lab_pin.sym} 2820 670 0 1 {name=l154 lab=q}
C {devices/lab_pin.sym} 2820 730 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2820 700 0 1 {name=l156 lab=vss}
T {minimum nmos} 2840 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 700 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 700 0 0 {name=l157 lab=qb}
C {devices/lab_pin.sym} 3020 670 0 1 {name=l158 lab=q}
C {devices/lab_pin.sym} 3020 730 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 3020 700 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3300 400 0 0 {name=M41 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 400 0 0 {name=l161 lab=q}
C {devices/lab_pin.sym} 3320 370 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 3320 430 0 1 {name=l163 lab=qb_mid}
C {devices/lab_pin.sym} 3320 400 0 1 {name=l164 lab=vdd}
T {as q} 3340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 550 0 0 {name=M42 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 550 0 0 {name=l165 lab=set_pulse}
C {devices/lab_pin.sym} 3320 520 0 1 {name=l166 lab=qb_mid}
C {devices/lab_pin.sym} 3320 580 0 1 {name=l167 lab=qb}
C {devices/lab_pin.sym} 3320 550 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 700 0 0 {name=M43 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 700 0 0 {name=l169 lab=set_pulse}
C {devices/lab_pin.sym} 3320 670 0 1 {name=l170 lab=qb}
C {devices/lab_pin.sym} 3320 730 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 3320 700 0 1 {name=l172 lab=vss}
T {minimum nmos} 3340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 700 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 700 0 0 {name=l173 lab=q}
C {devices/lab_pin.sym} 3520 670 0 1 {name=l174 lab=qb}
C {devices/lab_pin.sym} 3520 730 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 3520 700 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3800 0 0 0 {name=M45 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l177 lab=q}
C {devices/lab_pin.sym} 3820 -30 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 3820 30 0 1 {name=l179 lab=x}
C {devices/lab_pin.sym} 3820 0 0 1 {name=l180 lab=vdd}
T {buffers q into the driver} 3840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 150 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 150 0 0 {name=l181 lab=q}
C {devices/lab_pin.sym} 3820 120 0 1 {name=l182 lab=x}
C {devices/lab_pin.sym} 3820 180 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 3820 150 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4100 0 0 0 {name=M47 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4080 0 0 0 {name=l185 lab=qb}
C {devices/lab_pin.sym} 4120 -30 0 1 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 4120 30 0 1 {name=l187 lab=qb_load}
C {devices/lab_pin.sym} 4120 0 0 1 {name=l188 lab=vdd}
T {same load on qb as on q, so the latch switches alike both ways} 4140 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 150 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4080 150 0 0 {name=l189 lab=qb}
C {devices/lab_pin.sym} 4120 120 0 1 {name=l190 lab=qb_load}
C {devices/lab_pin.sym} 4120 180 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 4120 150 0 1 {name=l192 lab=vss}
C {devices/capa.sym} 4400 80 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 4400 50 0 1 {name=l193 lab=x}
C {devices/lab_pin.sym} 4400 110 0 1 {name=l194 lab=vss}
T {wire between latch and driver} 4420 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 0 0 0 {name=M49 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l195 lab=x}
C {devices/lab_pin.sym} 4620 -30 0 1 {name=l196 lab=vdd}
C {devices/lab_pin.sym} 4620 30 0 1 {name=l197 lab=d2}
C {devices/lab_pin.sym} 4620 0 0 1 {name=l198 lab=vdd}
T {first driver stage, about 3.5 times the latch's output inverter} 4640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 150 0 0 {name=M50 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4580 150 0 0 {name=l199 lab=x}
C {devices/lab_pin.sym} 4620 120 0 1 {name=l200 lab=d2}
C {devices/lab_pin.sym} 4620 180 0 1 {name=l201 lab=vss}
C {devices/lab_pin.sym} 4620 150 0 1 {name=l202 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4900 0 0 0 {name=M51 W=7.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4880 0 0 0 {name=l203 lab=d2}
C {devices/lab_pin.sym} 4920 -30 0 1 {name=l204 lab=vdd}
C {devices/lab_pin.sym} 4920 30 0 1 {name=l205 lab=d3}
C {devices/lab_pin.sym} 4920 0 0 1 {name=l206 lab=vdd}
T {2.5 times the first} 4940 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 150 0 0 {name=M52 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4880 150 0 0 {name=l207 lab=d2}
C {devices/lab_pin.sym} 4920 120 0 1 {name=l208 lab=d3}
C {devices/lab_pin.sym} 4920 180 0 1 {name=l209 lab=vss}
C {devices/lab_pin.sym} 4920 150 0 1 {name=l210 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5200 0 0 0 {name=M53 W=21 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5180 0 0 0 {name=l211 lab=d3}
C {devices/lab_pin.sym} 5220 -30 0 1 {name=l212 lab=vdd}
C {devices/lab_pin.sym} 5220 30 0 1 {name=l213 lab=out}
C {devices/lab_pin.sym} 5220 0 0 1 {name=l214 lab=vdd}
T {drives 100 fF, 2.8 times the second stage} 5240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 150 0 0 {name=M54 W=7 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5180 150 0 0 {name=l215 lab=d3}
C {devices/lab_pin.sym} 5220 120 0 1 {name=l216 lab=out}
C {devices/lab_pin.sym} 5220 180 0 1 {name=l217 lab=vss}
C {devices/lab_pin.sym} 5220 150 0 1 {name=l218 lab=vss}
C {devices/capa.sym} 5500 80 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5500 50 0 1 {name=l219 lab=d2}
C {devices/lab_pin.sym} 5500 110 0 1 {name=l220 lab=vss}
T {wire between stages} 5520 70 0 0 0.2 0.2 {}
C {devices/capa.sym} 5700 80 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5700 50 0 1 {name=l221 lab=d3}
C {devices/lab_pin.sym} 5700 110 0 1 {name=l222 lab=vss}
