v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -200 -160 0 0 {name=p4 lab=vcn}
C {devices/opin.sym} -200 -200 0 0 {name=p5 lab=vcp}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=9 L=0.3 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=vcp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vcp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {diode, sized so vcp tracks vdd - vcn, six units with M2 and M3 (three before kg_reg) so vcp settles within 20 ns at ss_1v71_m40C, where the regulated ring locks with vcn near 0.7 V and the input passes little current} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2 W=3 L=0.3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l5 lab=vcn}
C {devices/lab_pin.sym} 20 120 0 1 {name=l6 lab=vcp}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=ns}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
T {vcn input} 40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3 W=4 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 lab=en}
C {devices/lab_pin.sym} 20 270 0 1 {name=l10 lab=ns}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {off in standby, no current} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l13 lab=en}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 1 {name=l15 lab=vcp}
C {devices/lab_pin.sym} 320 0 0 1 {name=l16 lab=vdd}
T {vcp to vdd in standby turns the p pass devices off} 340 -50 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 200 0 0 {name=C1 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 170 0 1 {name=l17 lab=vcp}
C {devices/lab_pin.sym} 300 230 0 1 {name=l18 lab=vss}
T {wire, vcp across the seven stages, about 150 um of met2} 320 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M1b W=9 L=0.3 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l19 lab=vcp}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l21 lab=vcp}
C {devices/lab_pin.sym} 620 0 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M1c W=9 L=0.3 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l23 lab=vcp}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 1 {name=l25 lab=vcp}
C {devices/lab_pin.sym} 820 0 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M2b W=3 L=0.3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 150 0 0 {name=l27 lab=vcn}
C {devices/lab_pin.sym} 620 120 0 1 {name=l28 lab=vcp}
C {devices/lab_pin.sym} 620 180 0 1 {name=l29 lab=ns}
C {devices/lab_pin.sym} 620 150 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=M2c W=3 L=0.3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 150 0 0 {name=l31 lab=vcn}
C {devices/lab_pin.sym} 820 120 0 1 {name=l32 lab=vcp}
C {devices/lab_pin.sym} 820 180 0 1 {name=l33 lab=ns}
C {devices/lab_pin.sym} 820 150 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M3b W=4 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 300 0 0 {name=l35 lab=en}
C {devices/lab_pin.sym} 620 270 0 1 {name=l36 lab=ns}
C {devices/lab_pin.sym} 620 330 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 620 300 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M3c W=4 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l39 lab=en}
C {devices/lab_pin.sym} 820 270 0 1 {name=l40 lab=ns}
C {devices/lab_pin.sym} 820 330 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 820 300 0 1 {name=l42 lab=vss}
