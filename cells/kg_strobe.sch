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
C {devices/ipin.sym} -400 -200 0 0 {name=p5 lab=reset_a}
C {devices/ipin.sym} -400 -240 0 0 {name=p6 lab=reset_b}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=set_stop}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=reset_stop}
C {devices/opin.sym} -400 -360 0 0 {name=p9 lab=set_edge}
C {devices/opin.sym} -400 -400 0 0 {name=p10 lab=reset_edge}
C {devices/opin.sym} -400 -440 0 0 {name=p11 lab=out}
T {quarter-cycle strobe built as kg_edge builds clk_out: the set edge interpolates p2 and p4 one to three (90 deg), the reset edge p5 and p3 one to three (270 deg)} -400 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=set_p2_top}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {0.3 um long rail of one unit (0.42 um), p2's weight} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l5 lab=set_a}
C {devices/lab_pin.sym} 20 120 0 1 {name=l6 lab=set_p2_top}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=set_node}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=vdd}
T {kg_obuf's input size (0.84/0.42 um), so each ring node sees the same gate load} 40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 lab=set_a}
C {devices/lab_pin.sym} 20 270 0 1 {name=l10 lab=set_node}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 lab=set_p2_bottom}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M4 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 450 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 20 420 0 1 {name=l14 lab=set_p2_bottom}
C {devices/lab_pin.sym} 20 480 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 450 0 1 {name=l16 lab=vss}
T {one unit} 40 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M5 W=1.26 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 1 {name=l19 lab=set_p4_top}
C {devices/lab_pin.sym} 320 0 0 1 {name=l20 lab=vdd}
T {three units, p4's weight: 51.4 deg plus three quarters of 51.4 deg} 340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 150 0 0 {name=l21 lab=set_b}
C {devices/lab_pin.sym} 320 120 0 1 {name=l22 lab=set_p4_top}
C {devices/lab_pin.sym} 320 180 0 1 {name=l23 lab=set_node}
C {devices/lab_pin.sym} 320 150 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 300 0 0 {name=l25 lab=set_b}
C {devices/lab_pin.sym} 320 270 0 1 {name=l26 lab=set_node}
C {devices/lab_pin.sym} 320 330 0 1 {name=l27 lab=set_p4_bottom}
C {devices/lab_pin.sym} 320 300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=M8 W=1.26 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 320 420 0 1 {name=l30 lab=set_p4_bottom}
C {devices/lab_pin.sym} 320 480 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 320 450 0 1 {name=l32 lab=vss}
T {three units} 340 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M9 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 720 30 0 1 {name=l35 lab=reset_p5_top}
C {devices/lab_pin.sym} 720 0 0 1 {name=l36 lab=vdd}
T {one unit, p5's weight} 740 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 150 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 150 0 0 {name=l37 lab=reset_a}
C {devices/lab_pin.sym} 720 120 0 1 {name=l38 lab=reset_p5_top}
C {devices/lab_pin.sym} 720 180 0 1 {name=l39 lab=reset_node}
C {devices/lab_pin.sym} 720 150 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 300 0 0 {name=l41 lab=reset_a}
C {devices/lab_pin.sym} 720 270 0 1 {name=l42 lab=reset_node}
C {devices/lab_pin.sym} 720 330 0 1 {name=l43 lab=reset_p5_bottom}
C {devices/lab_pin.sym} 720 300 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 450 0 0 {name=M12 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 450 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 720 420 0 1 {name=l46 lab=reset_p5_bottom}
C {devices/lab_pin.sym} 720 480 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 720 450 0 1 {name=l48 lab=vss}
T {one unit} 740 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M13 W=1.26 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 0 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l51 lab=reset_p3_top}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l52 lab=vdd}
T {three units, p3's weight} 1040 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=M14 W=0.74 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 150 0 0 {name=l53 lab=reset_b}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l54 lab=reset_p3_top}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l55 lab=reset_node}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l56 lab=vdd}
T {0.74/0.52 um, swept at tt_1v80_27C against the latch's offset; at kg_obuf's 0.84/0.42 the heavy early half was held back by its 0.42 um nmos. Same gate area as kg_obuf's input} 1040 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M15 W=0.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 300 0 0 {name=l57 lab=reset_b}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l58 lab=reset_node}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l59 lab=reset_p3_bottom}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 450 0 0 {name=M16 W=1.26 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 450 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l62 lab=reset_p3_bottom}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l64 lab=vss}
T {three units} 1040 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l65 lab=set_node}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l67 lab=set_edge}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l68 lab=vdd}
T {complement of the set edge, one input load for the other output's pulse term} 1540 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l69 lab=set_node}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l70 lab=set_edge}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l73 lab=reset_node}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l75 lab=reset_edge}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l76 lab=vdd}
T {complement of the reset edge} 1840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l77 lab=reset_node}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l78 lab=reset_edge}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=M21 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l81 lab=set_stop}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l83 lab=set_pulse_mid}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l84 lab=vdd}
T {pmos in series, twice the nmos-only inverter's width} 1540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 550 0 0 {name=M22 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 550 0 0 {name=l85 lab=set_node}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l86 lab=set_pulse_mid}
C {devices/lab_pin.sym} 1520 580 0 1 {name=l87 lab=set_pulse}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l89 lab=set_node}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l90 lab=set_pulse}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1520 700 0 1 {name=l92 lab=vss}
T {high from the set edge until the other output's edge a quarter period later} 1540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 700 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l93 lab=set_stop}
C {devices/lab_pin.sym} 1720 670 0 1 {name=l94 lab=set_pulse}
C {devices/lab_pin.sym} 1720 730 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1720 700 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=M25 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l97 lab=reset_stop}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l99 lab=reset_pulse_mid}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l100 lab=vdd}
T {as the set term} 2040 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 550 0 0 {name=M26 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 550 0 0 {name=l101 lab=reset_node}
C {devices/lab_pin.sym} 2020 520 0 1 {name=l102 lab=reset_pulse_mid}
C {devices/lab_pin.sym} 2020 580 0 1 {name=l103 lab=reset_pulse}
C {devices/lab_pin.sym} 2020 550 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l105 lab=reset_node}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l106 lab=reset_pulse}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l108 lab=vss}
T {high from the reset edge for a quarter period} 2040 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 700 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l109 lab=reset_stop}
C {devices/lab_pin.sym} 2220 670 0 1 {name=l110 lab=reset_pulse}
C {devices/lab_pin.sym} 2220 730 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2220 700 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l113 lab=reset_pulse}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l115 lab=reset_delay}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l116 lab=vdd}
T {two inverters on the reset term, kept from the deck in which the reset weights were tuned} 2540 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 150 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 150 0 0 {name=l117 lab=reset_pulse}
C {devices/lab_pin.sym} 2520 120 0 1 {name=l118 lab=reset_delay}
C {devices/lab_pin.sym} 2520 180 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2520 150 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M31 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l121 lab=reset_delay}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l123 lab=reset_late}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l124 lab=vdd}
T {second inverter of the reset term} 2840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 150 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 150 0 0 {name=l125 lab=reset_delay}
C {devices/lab_pin.sym} 2820 120 0 1 {name=l126 lab=reset_late}
C {devices/lab_pin.sym} 2820 180 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2820 150 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 400 0 0 {name=M33 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 400 0 0 {name=l129 lab=qb}
C {devices/lab_pin.sym} 2520 370 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 2520 430 0 1 {name=l131 lab=q_mid}
C {devices/lab_pin.sym} 2520 400 0 1 {name=l132 lab=vdd}
T {NOR latch, series pmos twice the nmos width} 2540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 550 0 0 {name=M34 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 550 0 0 {name=l133 lab=reset_late}
C {devices/lab_pin.sym} 2520 520 0 1 {name=l134 lab=q_mid}
C {devices/lab_pin.sym} 2520 580 0 1 {name=l135 lab=q}
C {devices/lab_pin.sym} 2520 550 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 700 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 700 0 0 {name=l137 lab=reset_late}
C {devices/lab_pin.sym} 2520 670 0 1 {name=l138 lab=q}
C {devices/lab_pin.sym} 2520 730 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 2520 700 0 1 {name=l140 lab=vss}
T {minimum nmos} 2540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 700 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 700 0 0 {name=l141 lab=qb}
C {devices/lab_pin.sym} 2720 670 0 1 {name=l142 lab=q}
C {devices/lab_pin.sym} 2720 730 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2720 700 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=M37 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l145 lab=q}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l147 lab=qb_mid}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l148 lab=vdd}
T {as q} 3040 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 550 0 0 {name=M38 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 550 0 0 {name=l149 lab=set_pulse}
C {devices/lab_pin.sym} 3020 520 0 1 {name=l150 lab=qb_mid}
C {devices/lab_pin.sym} 3020 580 0 1 {name=l151 lab=qb}
C {devices/lab_pin.sym} 3020 550 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 700 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 700 0 0 {name=l153 lab=set_pulse}
C {devices/lab_pin.sym} 3020 670 0 1 {name=l154 lab=qb}
C {devices/lab_pin.sym} 3020 730 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 3020 700 0 1 {name=l156 lab=vss}
T {minimum nmos} 3040 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 700 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 700 0 0 {name=l157 lab=q}
C {devices/lab_pin.sym} 3220 670 0 1 {name=l158 lab=qb}
C {devices/lab_pin.sym} 3220 730 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 3220 700 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=M41 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l161 lab=q}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l163 lab=x}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l164 lab=vdd}
T {buffers q into the driver} 3540 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 150 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 150 0 0 {name=l165 lab=q}
C {devices/lab_pin.sym} 3520 120 0 1 {name=l166 lab=x}
C {devices/lab_pin.sym} 3520 180 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 3520 150 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3800 0 0 0 {name=M43 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l169 lab=qb}
C {devices/lab_pin.sym} 3820 -30 0 1 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 3820 30 0 1 {name=l171 lab=qb_load}
C {devices/lab_pin.sym} 3820 0 0 1 {name=l172 lab=vdd}
T {same load on qb as on q, so the latch switches alike both ways} 3840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 150 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 150 0 0 {name=l173 lab=qb}
C {devices/lab_pin.sym} 3820 120 0 1 {name=l174 lab=qb_load}
C {devices/lab_pin.sym} 3820 180 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 3820 150 0 1 {name=l176 lab=vss}
C {devices/capa.sym} 4100 80 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 4100 50 0 1 {name=l177 lab=x}
C {devices/lab_pin.sym} 4100 110 0 1 {name=l178 lab=vss}
T {wire between latch and driver} 4120 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 0 0 0 {name=M45 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4280 0 0 0 {name=l179 lab=x}
C {devices/lab_pin.sym} 4320 -30 0 1 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 4320 30 0 1 {name=l181 lab=d2}
C {devices/lab_pin.sym} 4320 0 0 1 {name=l182 lab=vdd}
T {first driver stage, about 3.5 times the latch's output inverter} 4340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 150 0 0 {name=M46 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4280 150 0 0 {name=l183 lab=x}
C {devices/lab_pin.sym} 4320 120 0 1 {name=l184 lab=d2}
C {devices/lab_pin.sym} 4320 180 0 1 {name=l185 lab=vss}
C {devices/lab_pin.sym} 4320 150 0 1 {name=l186 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4600 0 0 0 {name=M47 W=7.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l187 lab=d2}
C {devices/lab_pin.sym} 4620 -30 0 1 {name=l188 lab=vdd}
C {devices/lab_pin.sym} 4620 30 0 1 {name=l189 lab=d3}
C {devices/lab_pin.sym} 4620 0 0 1 {name=l190 lab=vdd}
T {2.5 times the first} 4640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 150 0 0 {name=M48 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4580 150 0 0 {name=l191 lab=d2}
C {devices/lab_pin.sym} 4620 120 0 1 {name=l192 lab=d3}
C {devices/lab_pin.sym} 4620 180 0 1 {name=l193 lab=vss}
C {devices/lab_pin.sym} 4620 150 0 1 {name=l194 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4900 0 0 0 {name=M49 W=21 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4880 0 0 0 {name=l195 lab=d3}
C {devices/lab_pin.sym} 4920 -30 0 1 {name=l196 lab=vdd}
C {devices/lab_pin.sym} 4920 30 0 1 {name=l197 lab=out}
C {devices/lab_pin.sym} 4920 0 0 1 {name=l198 lab=vdd}
T {drives 100 fF, 2.8 times the second stage} 4940 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 150 0 0 {name=M50 W=7 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4880 150 0 0 {name=l199 lab=d3}
C {devices/lab_pin.sym} 4920 120 0 1 {name=l200 lab=out}
C {devices/lab_pin.sym} 4920 180 0 1 {name=l201 lab=vss}
C {devices/lab_pin.sym} 4920 150 0 1 {name=l202 lab=vss}
C {devices/capa.sym} 5200 80 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5200 50 0 1 {name=l203 lab=d2}
C {devices/lab_pin.sym} 5200 110 0 1 {name=l204 lab=vss}
T {wire between stages} 5220 70 0 0 0.2 0.2 {}
C {devices/capa.sym} 5400 80 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5400 50 0 1 {name=l205 lab=d3}
C {devices/lab_pin.sym} 5400 110 0 1 {name=l206 lab=vss}
