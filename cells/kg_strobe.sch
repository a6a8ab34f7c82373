v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=early}
C {devices/ipin.sym} -300 -160 0 0 {name=p4 lab=late}
C {devices/opin.sym} -300 -200 0 0 {name=p5 lab=out}
T {kg_odrv with its first stage split into a late and an early half, weighted three to one towards late by always-on rail devices} -300 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=late_top}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {three input units, the late half's weight} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l5 lab=late}
C {devices/lab_pin.sym} 20 120 0 1 {name=l6 lab=late_top}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=mid}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=vdd}
T {kg_obuf's input, same ring load as every buffer} 40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 lab=late}
C {devices/lab_pin.sym} 20 270 0 1 {name=l10 lab=mid}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 lab=late_bottom}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {kg_obuf's input} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M4 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 450 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 20 420 0 1 {name=l14 lab=late_bottom}
C {devices/lab_pin.sym} 20 480 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 450 0 1 {name=l16 lab=vss}
T {three input units, the late half's weight} 40 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M5 W=0.61 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 1 {name=l19 lab=early_top}
C {devices/lab_pin.sym} 420 0 0 1 {name=l20 lab=vdd}
T {early half's weight on the falling edge of out} 440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 150 0 0 {name=l21 lab=early}
C {devices/lab_pin.sym} 420 120 0 1 {name=l22 lab=early_top}
C {devices/lab_pin.sym} 420 180 0 1 {name=l23 lab=mid}
C {devices/lab_pin.sym} 420 150 0 1 {name=l24 lab=vdd}
T {kg_obuf's input} 440 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l25 lab=early}
C {devices/lab_pin.sym} 420 270 0 1 {name=l26 lab=mid}
C {devices/lab_pin.sym} 420 330 0 1 {name=l27 lab=early_bottom}
C {devices/lab_pin.sym} 420 300 0 1 {name=l28 lab=vss}
T {kg_obuf's input} 440 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 450 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 420 420 0 1 {name=l30 lab=early_bottom}
C {devices/lab_pin.sym} 420 480 0 1 {name=l31 lab=early_foot3}
C {devices/lab_pin.sym} 420 450 0 1 {name=l32 lab=vss}
T {early half's weight on the rising edge of out} 440 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 600 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 420 570 0 1 {name=l34 lab=early_foot3}
C {devices/lab_pin.sym} 420 630 0 1 {name=l35 lab=early_foot2}
C {devices/lab_pin.sym} 420 600 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 750 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 420 720 0 1 {name=l38 lab=early_foot2}
C {devices/lab_pin.sym} 420 780 0 1 {name=l39 lab=early_foot1}
C {devices/lab_pin.sym} 420 750 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 900 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 420 870 0 1 {name=l42 lab=early_foot1}
C {devices/lab_pin.sym} 420 930 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 420 900 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 0 0 0 {name=l101 lab=mid}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 1 {name=l103 lab=d2}
C {devices/lab_pin.sym} 920 0 0 1 {name=l104 lab=vdd}
T {kg_odrv's output stages from its second on, so the strobe's path after mid matches clk_out's} 940 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 150 0 0 {name=l105 lab=mid}
C {devices/lab_pin.sym} 920 120 0 1 {name=l106 lab=d2}
C {devices/lab_pin.sym} 920 180 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 920 150 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M14 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l109 lab=d2}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l111 lab=d3}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M15 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l113 lab=d2}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l114 lab=d3}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M16 W=14 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l117 lab=d3}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l119 lab=out}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l120 lab=vdd}
T {drives 100 fF} 1540 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=M17 W=7 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l121 lab=d3}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l122 lab=out}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l124 lab=vss}
T {a stack of short devices moves 4.7 deg from ss to ff, one 0.8 um long device 9.0 deg} 440 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 80 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 50 0 1 {name=l53 lab=mid}
C {devices/lab_pin.sym} 1200 110 0 1 {name=l54 lab=vss}
T {kg_odrv's wire between stages} 1220 70 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 280 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1800 250 0 1 {name=l201 lab=d2}
C {devices/lab_pin.sym} 1800 310 0 1 {name=l202 lab=vss}
C {devices/capa.sym} 2000 280 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 250 0 1 {name=l203 lab=d3}
C {devices/lab_pin.sym} 2000 310 0 1 {name=l204 lab=vss}
